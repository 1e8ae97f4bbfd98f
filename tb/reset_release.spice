HAZLO reset release with DOUT forced during RST
* ------------------------------------------------------------------------------
* reset_release.spice   Density against the DAC state during RST
* ------------------------------------------------------------------------------
* One modulator, the sensor current (sense, +40 nA as written) flowing from
* t = 0. With force = 0, DOUT is low during RST as the comparator block
* holds it. With force = 1, the bench forces the comparator's output latch
* high while RST is high, so the DAC current enters INN instead of INP. The
* input tie must make the two densities agree. tools/reset_release.tcl runs
* the deck with force = 0 and force = 1 side by side at one sign and
* compares them. The forcing switch is there in both runs, open with force
* = 0, so the two circuits differ only in its control. The voltages of the
* input nodes and of every QFG gate are printed at the fall of RST.

.include spice/hazlo_modulator.spice

.param sense=40n force=0

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}

vclk clk_src 0 pulse(0 {vdd} 5u 5n 5n 4.995u 10u)
ven  en_src  0 pwl(0 0 1u 0 1.005u {vdd})
vrst rst_src 0 pwl(0 0 1u 0 1.005u {vdd} 51u {vdd} 51.005u 0)

rclk clk_src clk 1k
ren  en_src  en  1k
rrst rst_src rst 1k

* ------------------------------------------------------------------------------
* Modulator
* ------------------------------------------------------------------------------
isp 0 inp {sense/2}
isn inn 0 {sense/2}
rsp inp 0 1g
rsn inn 0 1g
csp inp 0 0.25p
csn inn 0 0.25p

iref 0 iref pwl(0 0 1u 0 1.005u 100n)
rref iref 0 1g
cref iref 0 1p

xdut avdd 0 inp inn iref clk en rst dout ovl hazlo_modulator
xload 0 dout 0 0 dvdd dvdd qload sky130_fd_sc_hd__dfxtp_1
cdout dout 0 20f

* bench-only force on the output latch while RST is high and force = 1
vforce force_high 0 {vdd}
eforce force_ctl 0 rst_src 0 {force}
sforce xdut.xcmp.bit force_high force_ctl 0 swforce
.model swforce sw(vt={vdd/2} vh=0.01 ron=100 roff=1e15)

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* See modulator_dc.spice for the reltol.
.option method=gear klu reltol=1e-4
.control
set num_threads=1
set numdgt=12
save v(clk) v(dout) v(xdut.q) v(ovl) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(inp) v(inn)
save v(xdut.xlf.g00p) v(xdut.xlf.g00n) v(xdut.xlf.g10bp) v(xdut.xlf.g10bn) v(xdut.xlf.g10op) v(xdut.xlf.g10on) v(xdut.xlf.g20bp) v(xdut.xlf.g20bn) v(xdut.xlf.g20op) v(xdut.xlf.g20on) v(xdut.xlf.g21bp) v(xdut.xlf.g21bn) v(xdut.xlf.g21op) v(xdut.xlf.g21on) v(xdut.xcmfb.gc1b) v(xdut.xcmfb.gc1p) v(xdut.xcmfb.gc1n) v(xdut.xcmfb.gc2b) v(xdut.xcmfb.gc2p) v(xdut.xcmfb.gc2n)
tran 100n 3.665m
meas tran release_inp_v find v(inp) at=51u
meas tran release_inn_v find v(inn) at=51u
meas tran release_g00p_v find v(xdut.xlf.g00p) at=51u
meas tran release_g00n_v find v(xdut.xlf.g00n) at=51u
meas tran release_g10bp_v find v(xdut.xlf.g10bp) at=51u
meas tran release_g10bn_v find v(xdut.xlf.g10bn) at=51u
meas tran release_g10op_v find v(xdut.xlf.g10op) at=51u
meas tran release_g10on_v find v(xdut.xlf.g10on) at=51u
meas tran release_g20bp_v find v(xdut.xlf.g20bp) at=51u
meas tran release_g20bn_v find v(xdut.xlf.g20bn) at=51u
meas tran release_g20op_v find v(xdut.xlf.g20op) at=51u
meas tran release_g20on_v find v(xdut.xlf.g20on) at=51u
meas tran release_g21bp_v find v(xdut.xlf.g21bp) at=51u
meas tran release_g21bn_v find v(xdut.xlf.g21bn) at=51u
meas tran release_g21op_v find v(xdut.xlf.g21op) at=51u
meas tran release_g21on_v find v(xdut.xlf.g21on) at=51u
meas tran release_gc1b_v find v(xdut.xcmfb.gc1b) at=51u
meas tran release_gc1p_v find v(xdut.xcmfb.gc1p) at=51u
meas tran release_gc1n_v find v(xdut.xcmfb.gc1n) at=51u
meas tran release_gc2b_v find v(xdut.xcmfb.gc2b) at=51u
meas tran release_gc2p_v find v(xdut.xcmfb.gc2p) at=51u
meas tran release_gc2n_v find v(xdut.xcmfb.gc2n) at=51u
* states at the end of RST
meas tran release_x1p_v find v(xdut.x1p) at=51u
meas tran release_x1n_v find v(xdut.x1n) at=51u
meas tran release_x2p_v find v(xdut.x2p) at=51u
meas tran release_x2n_v find v(xdut.x2n) at=51u
set wr_singlescale
set wr_vecnames
wrdata stream.txt v(clk) v(dout) v(xdut.q) v(ovl)
.endc

.end
