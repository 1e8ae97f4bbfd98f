HAZLO QFG gate drift during a burst
* ------------------------------------------------------------------------------
* qfg_drift.spice   QFG gate drift at +40 nA, extrapolated to 100 ms
* ------------------------------------------------------------------------------
* The off reset switches leak from every QFG gate, through their junctions
* and the conductance that ngspice puts across each junction. A gate's own
* charge is read as its voltage less a third of each of its two MIM inputs,
* whose w is near 1/3 each; the rest of the gate's capacitance goes to the
* device's channel and bulk. That figure is averaged over 50 periods from 1,
* 1.75 and 2.5 ms, the drift of each pair's p - n difference from the first
* to the last window is extrapolated to a 100 ms burst, and the first-stage
* pairs are referred to the input through I_cm / (n U_T).

.include spice/hazlo_modulator.spice

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}

vclk clk_src 0 pulse(0 {vdd} 5u 5n 5n 4.995u 10u)
ven  en_src  0 pwl(0 0 1u 0 1.005u {vdd})
vrst rst_src 0 pwl(0 0 1u 0 1.005u {vdd} 51u {vdd} 51.005u 0)
rclk clk_src clk 1k
ren  en_src  en  1k
rrst rst_src rst 1k

isp 0 inp 20n
isn inn 0 20n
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

* A floating gate keeps every charge error of the solver. Over 1 to 6 ms at
* the fast corner the input-side gates read 66 to 74 mV in 100 ms at reltol
* 1e-4, and 4 to 6 mV at 1e-5, so this bench runs at 1e-5.
.option method=gear klu reltol=1e-5
.control
set num_threads=1
save v(inn) v(inp) v(xdut.ic1) v(xdut.ic2) v(xdut.it10n) v(xdut.it10p)
save v(xdut.it20n) v(xdut.it20p) v(xdut.it21n) v(xdut.it21p) v(xdut.x1n) v(xdut.x1p)
save v(xdut.x2n) v(xdut.x2p) v(xdut.xcmfb.gc1n) v(xdut.xcmfb.gc1p) v(xdut.xcmfb.gc2n) v(xdut.xcmfb.gc2p)
save v(xdut.xlf.g00n) v(xdut.xlf.g00p) v(xdut.xlf.g10bn) v(xdut.xlf.g10bp) v(xdut.xlf.g10on) v(xdut.xlf.g10op)
save v(xdut.xlf.g20bn) v(xdut.xlf.g20bp) v(xdut.xlf.g20on) v(xdut.xlf.g20op) v(xdut.xlf.g21bn) v(xdut.xlf.g21bp)
save v(xdut.xlf.g21on) v(xdut.xlf.g21op)
tran 100n 3m

* g00
let charge_g00 = (v(xdut.xlf.g00p)-(v(inp)+0)/3)-(v(xdut.xlf.g00n)-(v(inn)+0)/3)
meas tran g00_early avg charge_g00 from=1m to=1.5m
meas tran g00_middle avg charge_g00 from=1.75m to=2.25m
meas tran g00_late avg charge_g00 from=2.5m to=3m
let g00_drift_mv = 1e3 * (g00_late - g00_early) * 0.1 / 1.5m
echo "g00_drift_mv = $&g00_drift_mv"

* g10b
let charge_g10b = (v(xdut.xlf.g10bp)-(v(xdut.x1p)+v(xdut.it10p))/3)-(v(xdut.xlf.g10bn)-(v(xdut.x1n)+v(xdut.it10n))/3)
meas tran g10b_early avg charge_g10b from=1m to=1.5m
meas tran g10b_middle avg charge_g10b from=1.75m to=2.25m
meas tran g10b_late avg charge_g10b from=2.5m to=3m
let g10b_drift_mv = 1e3 * (g10b_late - g10b_early) * 0.1 / 1.5m
echo "g10b_drift_mv = $&g10b_drift_mv"

* g10o
let charge_g10o = (v(xdut.xlf.g10op)-(v(inp)+v(xdut.it10p))/3)-(v(xdut.xlf.g10on)-(v(inn)+v(xdut.it10n))/3)
meas tran g10o_early avg charge_g10o from=1m to=1.5m
meas tran g10o_middle avg charge_g10o from=1.75m to=2.25m
meas tran g10o_late avg charge_g10o from=2.5m to=3m
let g10o_drift_mv = 1e3 * (g10o_late - g10o_early) * 0.1 / 1.5m
echo "g10o_drift_mv = $&g10o_drift_mv"

* g20b
let charge_g20b = (v(xdut.xlf.g20bp)-(v(xdut.x2p)+v(xdut.it20p))/3)-(v(xdut.xlf.g20bn)-(v(xdut.x2n)+v(xdut.it20n))/3)
meas tran g20b_early avg charge_g20b from=1m to=1.5m
meas tran g20b_middle avg charge_g20b from=1.75m to=2.25m
meas tran g20b_late avg charge_g20b from=2.5m to=3m
let g20b_drift_mv = 1e3 * (g20b_late - g20b_early) * 0.1 / 1.5m
echo "g20b_drift_mv = $&g20b_drift_mv"

* g20o
let charge_g20o = (v(xdut.xlf.g20op)-(v(inp)+v(xdut.it20p))/3)-(v(xdut.xlf.g20on)-(v(inn)+v(xdut.it20n))/3)
meas tran g20o_early avg charge_g20o from=1m to=1.5m
meas tran g20o_middle avg charge_g20o from=1.75m to=2.25m
meas tran g20o_late avg charge_g20o from=2.5m to=3m
let g20o_drift_mv = 1e3 * (g20o_late - g20o_early) * 0.1 / 1.5m
echo "g20o_drift_mv = $&g20o_drift_mv"

* g21b
let charge_g21b = (v(xdut.xlf.g21bp)-(v(xdut.x2p)+v(xdut.it21p))/3)-(v(xdut.xlf.g21bn)-(v(xdut.x2n)+v(xdut.it21n))/3)
meas tran g21b_early avg charge_g21b from=1m to=1.5m
meas tran g21b_middle avg charge_g21b from=1.75m to=2.25m
meas tran g21b_late avg charge_g21b from=2.5m to=3m
let g21b_drift_mv = 1e3 * (g21b_late - g21b_early) * 0.1 / 1.5m
echo "g21b_drift_mv = $&g21b_drift_mv"

* g21o
let charge_g21o = (v(xdut.xlf.g21op)-(v(xdut.x1p)+v(xdut.it21p))/3)-(v(xdut.xlf.g21on)-(v(xdut.x1n)+v(xdut.it21n))/3)
meas tran g21o_early avg charge_g21o from=1m to=1.5m
meas tran g21o_middle avg charge_g21o from=1.75m to=2.25m
meas tran g21o_late avg charge_g21o from=2.5m to=3m
let g21o_drift_mv = 1e3 * (g21o_late - g21o_early) * 0.1 / 1.5m
echo "g21o_drift_mv = $&g21o_drift_mv"

* c1
let charge_c1 = (v(xdut.xcmfb.gc1p)-(v(xdut.x1n)+v(xdut.ic1))/3)-(v(xdut.xcmfb.gc1n)-(v(xdut.x1p)+v(xdut.ic1))/3)
meas tran c1_early avg charge_c1 from=1m to=1.5m
meas tran c1_middle avg charge_c1 from=1.75m to=2.25m
meas tran c1_late avg charge_c1 from=2.5m to=3m
let c1_drift_mv = 1e3 * (c1_late - c1_early) * 0.1 / 1.5m
echo "c1_drift_mv = $&c1_drift_mv"

* c2
let charge_c2 = (v(xdut.xcmfb.gc2p)-(v(xdut.x2n)+v(xdut.ic2))/3)-(v(xdut.xcmfb.gc2n)-(v(xdut.x2p)+v(xdut.ic2))/3)
meas tran c2_early avg charge_c2 from=1m to=1.5m
meas tran c2_middle avg charge_c2 from=1.75m to=2.25m
meas tran c2_late avg charge_c2 from=2.5m to=3m
let c2_drift_mv = 1e3 * (c2_late - c2_early) * 0.1 / 1.5m
echo "c2_drift_mv = $&c2_drift_mv"

let worst_stage1_mv = max(abs(g00_drift_mv), max(abs(g10b_drift_mv), max(abs(g10o_drift_mv), abs(c1_drift_mv))))
let worst_mv = max(worst_stage1_mv, max(abs(g20b_drift_mv), max(abs(g20o_drift_mv), max(abs(g21b_drift_mv), max(abs(g21o_drift_mv), abs(c2_drift_mv))))))
* 1 mV of p - n difference on a first-stage gate is a gain error of 1 mV / (n U_T)
* between the halves, which the input sees as that times I_cm = 110 nA;
* n U_T is 38.5 mV at 70 C.
let drift_na = worst_stage1_mv * 110 / 38.5
echo "worst_stage1_mv = $&worst_stage1_mv"
echo "worst_mv = $&worst_mv"
echo "drift_na = $&drift_na"
.endc

.end
