# ------------------------------------------------------------------------------
# synth_overload.tcl   Overload detector synthesis to sky130_fd_sc_hd
# ------------------------------------------------------------------------------

yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# Low-power cells take their own supply pins, and probe cells are no logic
set avoid {-dont_use *lpflow* -dont_use *probe*}

read_liberty -lib $liberty
read_slang rtl/hazlo_overload.sv
synth -flatten -top hazlo_overload

# Mapping
# dfflibmap puts an inverter on the reset of each flip-flop, and opt merges them
dfflibmap -liberty $liberty {*}$avoid
opt -purge
abc -liberty $liberty {*}$avoid
opt_clean -purge

# Constants and port aliases as cells, since the netlist has no assign
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_1 A X

check -assert
stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec build/synth/hazlo_overload.v
