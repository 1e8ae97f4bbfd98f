HAZLO modulator DC density and wake-up at +40 nA
* ------------------------------------------------------------------------------
* modulator_dc.spice   Modulator at +40 nA from EN
* ------------------------------------------------------------------------------
* One modulator; tb/modulator_dc_minus.spice is the same bench at -40 nA.
* They are two testbenches, not two modulators in one deck, so that each
* run holds one modulator and the two signs run side by side. The sensor
* current flows from t = 0, and EN, RST and IREF rise together at 1 us.

.include spice/hazlo_modulator.spice

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------
vavdd_pos avdd_pos 0 {vdd}
vdvdd     dvdd     0 {vdd}

vclk clk_src 0 pulse(0 {vdd} 5u 5n 5n 4.995u 10u)
ven  en_src  0 pwl(0 0 1u 0 1.005u {vdd})
vrst rst_src 0 pwl(0 0 1u 0 1.005u {vdd} 51u {vdd} 51.005u 0)

* ------------------------------------------------------------------------------
* Modulator at +40 nA
* ------------------------------------------------------------------------------
rclk_pos clk_src clk_pos 1k
ren_pos  en_src  en_pos  1k
rrst_pos rst_src rst_pos 1k

isp_pos 0 inp_pos 20n
isn_pos inn_pos 0 20n
rsp_pos inp_pos 0 1g
rsn_pos inn_pos 0 1g
csp_pos inp_pos 0 0.25p
csn_pos inn_pos 0 0.25p

iref_pos 0 iref_pos pwl(0 0 1u 0 1.005u 100n)
rref_pos iref_pos 0 1g
cref_pos iref_pos 0 1p

xpos avdd_pos 0 inp_pos inn_pos iref_pos clk_pos en_pos rst_pos dout_pos ovl_pos hazlo_modulator
xload_pos 0 dout_pos 0 0 dvdd dvdd qload_pos sky130_fd_sc_hd__dfxtp_1
cdout_pos dout_pos 0 20f

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* At the default reltol the solver now and then resolves the comparator's
* regeneration the wrong way (once with 59 mV at its input), so the
* modulator benches run ten times tighter.
.option method=gear klu reltol=1e-4
.control
set num_threads=1
set numdgt=12
save v(clk_pos) v(dout_pos) v(xpos.q) v(ovl_pos) i(vavdd_pos) v(avdd_pos)
tran 100n 3.665m
meas tran supply_pos avg i(vavdd_pos) from=2.665m to=3.665m
meas tran vdd_pos avg v(avdd_pos) from=2.665m to=3.665m
let run_power_uw = 1e6 * vdd_pos * (100n - supply_pos)
echo "run_power_uw = $&run_power_uw"
set wr_singlescale
set wr_vecnames
wrdata stream.txt v(clk_pos) v(dout_pos) v(xpos.q) v(ovl_pos)
.endc

.end
