HAZLO modulator DC density at -40 nA
* ------------------------------------------------------------------------------
* modulator_dc_minus.spice   Modulator at -40 nA from EN
* ------------------------------------------------------------------------------
* One modulator; tb/modulator_dc.spice is the same bench at +40 nA.
* They are two testbenches, not two modulators in one deck, so that each
* run holds one modulator and the two signs run side by side. The sensor
* current flows from t = 0, and EN, RST and IREF rise together at 1 us.

.include spice/hazlo_modulator.spice

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------
vavdd_neg avdd_neg 0 {vdd}
vdvdd     dvdd     0 {vdd}

vclk clk_src 0 pulse(0 {vdd} 5u 5n 5n 4.995u 10u)
ven  en_src  0 pwl(0 0 1u 0 1.005u {vdd})
vrst rst_src 0 pwl(0 0 1u 0 1.005u {vdd} 51u {vdd} 51.005u 0)

* ------------------------------------------------------------------------------
* Modulator at -40 nA
* ------------------------------------------------------------------------------
rclk_neg clk_src clk_neg 1k
ren_neg  en_src  en_neg  1k
rrst_neg rst_src rst_neg 1k

isp_neg inp_neg 0 20n
isn_neg 0 inn_neg 20n
rsp_neg inp_neg 0 1g
rsn_neg inn_neg 0 1g
csp_neg inp_neg 0 0.25p
csn_neg inn_neg 0 0.25p

iref_neg 0 iref_neg pwl(0 0 1u 0 1.005u 100n)
rref_neg iref_neg 0 1g
cref_neg iref_neg 0 1p

xneg avdd_neg 0 inp_neg inn_neg iref_neg clk_neg en_neg rst_neg dout_neg ovl_neg hazlo_modulator
xload_neg 0 dout_neg 0 0 dvdd dvdd qload_neg sky130_fd_sc_hd__dfxtp_1
cdout_neg dout_neg 0 20f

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
save v(clk_neg) v(dout_neg) v(xneg.q) v(ovl_neg) i(vavdd_neg) v(avdd_neg)
tran 100n 3.665m
meas tran supply_neg avg i(vavdd_neg) from=2.665m to=3.665m
meas tran vdd_neg avg v(avdd_neg) from=2.665m to=3.665m
let run_power_uw = 1e6 * vdd_neg * (100n - supply_neg)
echo "run_power_uw = $&run_power_uw"
set wr_singlescale
set wr_vecnames
wrdata stream.txt v(clk_neg) v(dout_neg) v(xneg.q) v(ovl_neg)
.endc

.end
