HAZLO modulator wake-up at +39 nA and +41 nA
* ------------------------------------------------------------------------------
* wakeup_margin.spice   Modulator at +39 nA and +41 nA from EN
* ------------------------------------------------------------------------------
* Two modulators run side by side, one at each input, sharing the clock and
* control sources but nothing else. The sensor current flows from t = 0, and
* EN, RST and IREF rise together at 1 us.

.include spice/hazlo_modulator.spice

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------
vavdd_low avdd_low 0 {vdd}
vavdd_high avdd_high 0 {vdd}
vdvdd     dvdd     0 {vdd}

vclk clk_src 0 pulse(0 {vdd} 5u 5n 5n 4.995u 10u)
ven  en_src  0 pwl(0 0 1u 0 1.005u {vdd})
vrst rst_src 0 pwl(0 0 1u 0 1.005u {vdd} 51u {vdd} 51.005u 0)

* ------------------------------------------------------------------------------
* Modulator at +39 nA
* ------------------------------------------------------------------------------
rclk_low clk_src clk_low 1k
ren_low  en_src  en_low  1k
rrst_low rst_src rst_low 1k

isp_low 0 inp_low 19.5n
isn_low inn_low 0 19.5n
rsp_low inp_low 0 1g
rsn_low inn_low 0 1g
csp_low inp_low 0 0.25p
csn_low inn_low 0 0.25p

iref_low 0 iref_low pwl(0 0 1u 0 1.005u 100n)
rref_low iref_low 0 1g
cref_low iref_low 0 1p

xlow avdd_low 0 inp_low inn_low iref_low clk_low en_low rst_low dout_low ovl_low hazlo_modulator
xload_low 0 dout_low 0 0 dvdd dvdd qload_low sky130_fd_sc_hd__dfxtp_1
cdout_low dout_low 0 20f

* ------------------------------------------------------------------------------
* Modulator at +41 nA
* ------------------------------------------------------------------------------
rclk_high clk_src clk_high 1k
ren_high  en_src  en_high  1k
rrst_high rst_src rst_high 1k

isp_high 0 inp_high 20.5n
isn_high inn_high 0 20.5n
rsp_high inp_high 0 1g
rsn_high inn_high 0 1g
csp_high inp_high 0 0.25p
csn_high inn_high 0 0.25p

iref_high 0 iref_high pwl(0 0 1u 0 1.005u 100n)
rref_high iref_high 0 1g
cref_high iref_high 0 1p

xhigh avdd_high 0 inp_high inn_high iref_high clk_high en_high rst_high dout_high ovl_high hazlo_modulator
xload_high 0 dout_high 0 0 dvdd dvdd qload_high sky130_fd_sc_hd__dfxtp_1
cdout_high dout_high 0 20f

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* At the default reltol the solver now and then resolves the comparator's
* regeneration the wrong way (once with 59 mV at its input), so the
* modulator benches run ten times tighter.
* See sine.spice for the reltol and trtol of the long runs.
.option method=gear klu reltol=1e-5 trtol=70
.control
set num_threads=1
set numdgt=12
save v(clk_low) v(dout_low) v(dout_high) v(xlow.q) v(xhigh.q) v(ovl_low) v(ovl_high) i(vavdd_low) v(avdd_low)
tran 100n 3.665m
meas tran supply_low avg i(vavdd_low) from=2.665m to=3.665m
meas tran vdd_low avg v(avdd_low) from=2.665m to=3.665m
let run_power_uw = 1e6 * vdd_low * (100n - supply_low)
echo "run_power_uw = $&run_power_uw"
set wr_singlescale
set wr_vecnames
wrdata stream.txt v(clk_low) v(dout_low) v(dout_high) v(xlow.q) v(xhigh.q) v(ovl_low) v(ovl_high)
.endc

.end
