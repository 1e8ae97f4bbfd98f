HAZLO QFG gate drift during a burst
* ------------------------------------------------------------------------------
* qfg_drift.spice   Leakage of the QFG gates at +40 nA, extrapolated to 100 ms
* ------------------------------------------------------------------------------
* While the modulator runs, every QFG gate floats, and only its off reset
* switch (drain on the gate, gate on CLR, source and body on the node that it
* shorts the gate to) can move its charge. A gate's voltage is no measure of
* that charge in a transient: the solver loses charge on a floating node at a
* rate set by reltol (66 to 74 mV of p - n difference per 100 ms at 1e-4, 5 to
* 11 mV at 1e-5, about the same with gmin at 1e-15), far above the 0.2 mV row.
* So the bench reads the charge that the switch moves. Each switch has a
* replica of the same size whose terminals are driven, through B sources, to
* the voltages of the real one, and the replica's drain current, the channel,
* junction and GIDL currents of the kit's model at those voltages, is the
* current that leaves the gate. The replicas load nothing in the modulator.
* Their drain and source voltages pass a 50 us low-pass first: the gates and
* their nodes move at every DAC edge, and the replica's own junction and
* overlap capacitance would otherwise carry a capacitive current whose mean
* over a 1 ms window depends on where the bit pattern stands at its ends
* (without the low-pass, the worst pair read 2.5 times more). The leakage is
* near linear in these small voltages (each switch sits within about 11 mV of
* zero bias on average), so the mean of the filtered drive gives the mean
* leakage.
*
* A switch current is averaged over 100 whole periods from 1 ms to 2 ms and
* turned into a gate voltage rate through the gate's total capacitance C_T =
* 2 C_in + C_w + C_gg (QFG input coupling, Section 3, for the loop filter; 3
* C_in for the CMFB gates, whose w is near 1/3 by design). Each pair's p - n
* rate is extrapolated to a 100 ms burst.
*
* ngspice puts gmin (1 pS) across every junction. The budget counts it with
* the kit's leakage (HAZLO architecture, Section 5.9), so <pair>_drift_mv
* holds both, and <pair>_gmin_mv prints gmin's share alone.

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

* ------------------------------------------------------------------------------
* Replica switches, as drawn: W/L = 0.42/0.5, AD = AS = 0.1218 um^2, PD = PS =
* 1.42 um
* ------------------------------------------------------------------------------
bclr r_clr 0 v = v(xdut.clr)
bf_r_inp f_r_inp 0 v = v(inp)
rf_r_inp f_r_inp m_r_inp 50meg
cf_r_inp m_r_inp 0 1p
br_inp r_inp 0 v = v(m_r_inp)
bf_r_inn f_r_inn 0 v = v(inn)
rf_r_inn f_r_inn m_r_inn 50meg
cf_r_inn m_r_inn 0 1p
br_inn r_inn 0 v = v(m_r_inn)
bf_r_it10p f_r_it10p 0 v = v(xdut.it10p)
rf_r_it10p f_r_it10p m_r_it10p 50meg
cf_r_it10p m_r_it10p 0 1p
br_it10p r_it10p 0 v = v(m_r_it10p)
bf_r_it10n f_r_it10n 0 v = v(xdut.it10n)
rf_r_it10n f_r_it10n m_r_it10n 50meg
cf_r_it10n m_r_it10n 0 1p
br_it10n r_it10n 0 v = v(m_r_it10n)
bf_r_it20p f_r_it20p 0 v = v(xdut.it20p)
rf_r_it20p f_r_it20p m_r_it20p 50meg
cf_r_it20p m_r_it20p 0 1p
br_it20p r_it20p 0 v = v(m_r_it20p)
bf_r_it20n f_r_it20n 0 v = v(xdut.it20n)
rf_r_it20n f_r_it20n m_r_it20n 50meg
cf_r_it20n m_r_it20n 0 1p
br_it20n r_it20n 0 v = v(m_r_it20n)
bf_r_it21p f_r_it21p 0 v = v(xdut.it21p)
rf_r_it21p f_r_it21p m_r_it21p 50meg
cf_r_it21p m_r_it21p 0 1p
br_it21p r_it21p 0 v = v(m_r_it21p)
bf_r_it21n f_r_it21n 0 v = v(xdut.it21n)
rf_r_it21n f_r_it21n m_r_it21n 50meg
cf_r_it21n m_r_it21n 0 1p
br_it21n r_it21n 0 v = v(m_r_it21n)
bf_r_ic1 f_r_ic1 0 v = v(xdut.ic1)
rf_r_ic1 f_r_ic1 m_r_ic1 50meg
cf_r_ic1 m_r_ic1 0 1p
br_ic1 r_ic1 0 v = v(m_r_ic1)
bf_r_ic2 f_r_ic2 0 v = v(xdut.ic2)
rf_r_ic2 f_r_ic2 m_r_ic2 50meg
cf_r_ic2 m_r_ic2 0 1p
br_ic2 r_ic2 0 v = v(m_r_ic2)

bf_g_g00p f_g_g00p 0 v = v(xdut.xlf.g00p)
rf_g_g00p f_g_g00p m_g_g00p 50meg
cf_g_g00p m_g_g00p 0 1p
bg_g00p q_g00p 0 v = v(m_g_g00p)
xs_g00p q_g00p r_clr r_inp r_inp sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29 / 0.42' nrs='0.29 / 0.42' sa=0 sb=0 sd=0
bf_g_g00n f_g_g00n 0 v = v(xdut.xlf.g00n)
rf_g_g00n f_g_g00n m_g_g00n 50meg
cf_g_g00n m_g_g00n 0 1p
bg_g00n q_g00n 0 v = v(m_g_g00n)
xs_g00n q_g00n r_clr r_inn r_inn sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29 / 0.42' nrs='0.29 / 0.42' sa=0 sb=0 sd=0
bf_g_g10bp f_g_g10bp 0 v = v(xdut.xlf.g10bp)
rf_g_g10bp f_g_g10bp m_g_g10bp 50meg
cf_g_g10bp m_g_g10bp 0 1p
bg_g10bp q_g10bp 0 v = v(m_g_g10bp)
xs_g10bp q_g10bp r_clr r_it10p r_it10p sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29 / 0.42' nrs='0.29 / 0.42' sa=0 sb=0 sd=0
bf_g_g10bn f_g_g10bn 0 v = v(xdut.xlf.g10bn)
rf_g_g10bn f_g_g10bn m_g_g10bn 50meg
cf_g_g10bn m_g_g10bn 0 1p
bg_g10bn q_g10bn 0 v = v(m_g_g10bn)
xs_g10bn q_g10bn r_clr r_it10n r_it10n sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29 / 0.42' nrs='0.29 / 0.42' sa=0 sb=0 sd=0
bf_g_g10op f_g_g10op 0 v = v(xdut.xlf.g10op)
rf_g_g10op f_g_g10op m_g_g10op 50meg
cf_g_g10op m_g_g10op 0 1p
bg_g10op q_g10op 0 v = v(m_g_g10op)
xs_g10op q_g10op r_clr r_it10p r_it10p sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29 / 0.42' nrs='0.29 / 0.42' sa=0 sb=0 sd=0
bf_g_g10on f_g_g10on 0 v = v(xdut.xlf.g10on)
rf_g_g10on f_g_g10on m_g_g10on 50meg
cf_g_g10on m_g_g10on 0 1p
bg_g10on q_g10on 0 v = v(m_g_g10on)
xs_g10on q_g10on r_clr r_it10n r_it10n sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29 / 0.42' nrs='0.29 / 0.42' sa=0 sb=0 sd=0
bf_g_g20bp f_g_g20bp 0 v = v(xdut.xlf.g20bp)
rf_g_g20bp f_g_g20bp m_g_g20bp 50meg
cf_g_g20bp m_g_g20bp 0 1p
bg_g20bp q_g20bp 0 v = v(m_g_g20bp)
xs_g20bp q_g20bp r_clr r_it20p r_it20p sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29 / 0.42' nrs='0.29 / 0.42' sa=0 sb=0 sd=0
bf_g_g20bn f_g_g20bn 0 v = v(xdut.xlf.g20bn)
rf_g_g20bn f_g_g20bn m_g_g20bn 50meg
cf_g_g20bn m_g_g20bn 0 1p
bg_g20bn q_g20bn 0 v = v(m_g_g20bn)
xs_g20bn q_g20bn r_clr r_it20n r_it20n sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29 / 0.42' nrs='0.29 / 0.42' sa=0 sb=0 sd=0
bf_g_g20op f_g_g20op 0 v = v(xdut.xlf.g20op)
rf_g_g20op f_g_g20op m_g_g20op 50meg
cf_g_g20op m_g_g20op 0 1p
bg_g20op q_g20op 0 v = v(m_g_g20op)
xs_g20op q_g20op r_clr r_it20p r_it20p sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29 / 0.42' nrs='0.29 / 0.42' sa=0 sb=0 sd=0
bf_g_g20on f_g_g20on 0 v = v(xdut.xlf.g20on)
rf_g_g20on f_g_g20on m_g_g20on 50meg
cf_g_g20on m_g_g20on 0 1p
bg_g20on q_g20on 0 v = v(m_g_g20on)
xs_g20on q_g20on r_clr r_it20n r_it20n sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29 / 0.42' nrs='0.29 / 0.42' sa=0 sb=0 sd=0
bf_g_g21bp f_g_g21bp 0 v = v(xdut.xlf.g21bp)
rf_g_g21bp f_g_g21bp m_g_g21bp 50meg
cf_g_g21bp m_g_g21bp 0 1p
bg_g21bp q_g21bp 0 v = v(m_g_g21bp)
xs_g21bp q_g21bp r_clr r_it21p r_it21p sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29 / 0.42' nrs='0.29 / 0.42' sa=0 sb=0 sd=0
bf_g_g21bn f_g_g21bn 0 v = v(xdut.xlf.g21bn)
rf_g_g21bn f_g_g21bn m_g_g21bn 50meg
cf_g_g21bn m_g_g21bn 0 1p
bg_g21bn q_g21bn 0 v = v(m_g_g21bn)
xs_g21bn q_g21bn r_clr r_it21n r_it21n sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29 / 0.42' nrs='0.29 / 0.42' sa=0 sb=0 sd=0
bf_g_g21op f_g_g21op 0 v = v(xdut.xlf.g21op)
rf_g_g21op f_g_g21op m_g_g21op 50meg
cf_g_g21op m_g_g21op 0 1p
bg_g21op q_g21op 0 v = v(m_g_g21op)
xs_g21op q_g21op r_clr r_it21p r_it21p sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29 / 0.42' nrs='0.29 / 0.42' sa=0 sb=0 sd=0
bf_g_g21on f_g_g21on 0 v = v(xdut.xlf.g21on)
rf_g_g21on f_g_g21on m_g_g21on 50meg
cf_g_g21on m_g_g21on 0 1p
bg_g21on q_g21on 0 v = v(m_g_g21on)
xs_g21on q_g21on r_clr r_it21n r_it21n sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29 / 0.42' nrs='0.29 / 0.42' sa=0 sb=0 sd=0
bf_g_gc1p f_g_gc1p 0 v = v(xdut.xcmfb.gc1p)
rf_g_gc1p f_g_gc1p m_g_gc1p 50meg
cf_g_gc1p m_g_gc1p 0 1p
bg_gc1p q_gc1p 0 v = v(m_g_gc1p)
xs_gc1p q_gc1p r_clr r_ic1 r_ic1 sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29 / 0.42' nrs='0.29 / 0.42' sa=0 sb=0 sd=0
bf_g_gc1n f_g_gc1n 0 v = v(xdut.xcmfb.gc1n)
rf_g_gc1n f_g_gc1n m_g_gc1n 50meg
cf_g_gc1n m_g_gc1n 0 1p
bg_gc1n q_gc1n 0 v = v(m_g_gc1n)
xs_gc1n q_gc1n r_clr r_ic1 r_ic1 sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29 / 0.42' nrs='0.29 / 0.42' sa=0 sb=0 sd=0
bf_g_gc2p f_g_gc2p 0 v = v(xdut.xcmfb.gc2p)
rf_g_gc2p f_g_gc2p m_g_gc2p 50meg
cf_g_gc2p m_g_gc2p 0 1p
bg_gc2p q_gc2p 0 v = v(m_g_gc2p)
xs_gc2p q_gc2p r_clr r_ic2 r_ic2 sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29 / 0.42' nrs='0.29 / 0.42' sa=0 sb=0 sd=0
bf_g_gc2n f_g_gc2n 0 v = v(xdut.xcmfb.gc2n)
rf_g_gc2n f_g_gc2n m_g_gc2n 50meg
cf_g_gc2n m_g_gc2n 0 1p
bg_gc2n q_gc2n 0 v = v(m_g_gc2n)
xs_gc2n q_gc2n r_clr r_ic2 r_ic2 sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29 / 0.42' nrs='0.29 / 0.42' sa=0 sb=0 sd=0

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------
* The currents do not depend on the charge error of the gates, so reltol
* 1e-4 serves. gmin is set to its default here, which the figures use.
.option method=gear klu reltol=1e-4 gmin=1e-12
.control
set num_threads=1
save v(xdut.clr) v(inp) v(inn) v(xdut.it10p) v(xdut.it10n) v(xdut.it20p) v(xdut.it20n) v(xdut.it21p) v(xdut.it21n) v(xdut.ic1) v(xdut.ic2)
save v(xdut.xlf.g00p) i(bg_g00p)
save v(xdut.xlf.g00n) i(bg_g00n)
save v(xdut.xlf.g10bp) i(bg_g10bp)
save v(xdut.xlf.g10bn) i(bg_g10bn)
save v(xdut.xlf.g10op) i(bg_g10op)
save v(xdut.xlf.g10on) i(bg_g10on)
save v(xdut.xlf.g20bp) i(bg_g20bp)
save v(xdut.xlf.g20bn) i(bg_g20bn)
save v(xdut.xlf.g20op) i(bg_g20op)
save v(xdut.xlf.g20on) i(bg_g20on)
save v(xdut.xlf.g21bp) i(bg_g21bp)
save v(xdut.xlf.g21bn) i(bg_g21bn)
save v(xdut.xlf.g21op) i(bg_g21op)
save v(xdut.xlf.g21on) i(bg_g21on)
save v(xdut.xcmfb.gc1p) i(bg_gc1p)
save v(xdut.xcmfb.gc1n) i(bg_gc1n)
save v(xdut.xcmfb.gc2p) i(bg_gc2p)
save v(xdut.xcmfb.gc2n) i(bg_gc2n)
tran 100n 2m

let gmin = 1e-12

* Charge rate into each gate (C/s): i(bg) is the current that enters the
* gate copy, which is the current that the real switch takes out of the gate
* with the opposite sign, so it is the gate's own rate. gmin's share is
* gmin (V_reset - V_gate).
meas tran rate_g00p avg i(bg_g00p) from=1m to=2m
let gapv_g00p = v(inp) - v(xdut.xlf.g00p)
meas tran gap_g00p avg gapv_g00p from=1m to=2m
meas tran rate_g00n avg i(bg_g00n) from=1m to=2m
let gapv_g00n = v(inn) - v(xdut.xlf.g00n)
meas tran gap_g00n avg gapv_g00n from=1m to=2m
meas tran rate_g10bp avg i(bg_g10bp) from=1m to=2m
let gapv_g10bp = v(xdut.it10p) - v(xdut.xlf.g10bp)
meas tran gap_g10bp avg gapv_g10bp from=1m to=2m
meas tran rate_g10bn avg i(bg_g10bn) from=1m to=2m
let gapv_g10bn = v(xdut.it10n) - v(xdut.xlf.g10bn)
meas tran gap_g10bn avg gapv_g10bn from=1m to=2m
meas tran rate_g10op avg i(bg_g10op) from=1m to=2m
let gapv_g10op = v(xdut.it10p) - v(xdut.xlf.g10op)
meas tran gap_g10op avg gapv_g10op from=1m to=2m
meas tran rate_g10on avg i(bg_g10on) from=1m to=2m
let gapv_g10on = v(xdut.it10n) - v(xdut.xlf.g10on)
meas tran gap_g10on avg gapv_g10on from=1m to=2m
meas tran rate_g20bp avg i(bg_g20bp) from=1m to=2m
let gapv_g20bp = v(xdut.it20p) - v(xdut.xlf.g20bp)
meas tran gap_g20bp avg gapv_g20bp from=1m to=2m
meas tran rate_g20bn avg i(bg_g20bn) from=1m to=2m
let gapv_g20bn = v(xdut.it20n) - v(xdut.xlf.g20bn)
meas tran gap_g20bn avg gapv_g20bn from=1m to=2m
meas tran rate_g20op avg i(bg_g20op) from=1m to=2m
let gapv_g20op = v(xdut.it20p) - v(xdut.xlf.g20op)
meas tran gap_g20op avg gapv_g20op from=1m to=2m
meas tran rate_g20on avg i(bg_g20on) from=1m to=2m
let gapv_g20on = v(xdut.it20n) - v(xdut.xlf.g20on)
meas tran gap_g20on avg gapv_g20on from=1m to=2m
meas tran rate_g21bp avg i(bg_g21bp) from=1m to=2m
let gapv_g21bp = v(xdut.it21p) - v(xdut.xlf.g21bp)
meas tran gap_g21bp avg gapv_g21bp from=1m to=2m
meas tran rate_g21bn avg i(bg_g21bn) from=1m to=2m
let gapv_g21bn = v(xdut.it21n) - v(xdut.xlf.g21bn)
meas tran gap_g21bn avg gapv_g21bn from=1m to=2m
meas tran rate_g21op avg i(bg_g21op) from=1m to=2m
let gapv_g21op = v(xdut.it21p) - v(xdut.xlf.g21op)
meas tran gap_g21op avg gapv_g21op from=1m to=2m
meas tran rate_g21on avg i(bg_g21on) from=1m to=2m
let gapv_g21on = v(xdut.it21n) - v(xdut.xlf.g21on)
meas tran gap_g21on avg gapv_g21on from=1m to=2m
meas tran rate_gc1p avg i(bg_gc1p) from=1m to=2m
let gapv_gc1p = v(xdut.ic1) - v(xdut.xcmfb.gc1p)
meas tran gap_gc1p avg gapv_gc1p from=1m to=2m
meas tran rate_gc1n avg i(bg_gc1n) from=1m to=2m
let gapv_gc1n = v(xdut.ic1) - v(xdut.xcmfb.gc1n)
meas tran gap_gc1n avg gapv_gc1n from=1m to=2m
meas tran rate_gc2p avg i(bg_gc2p) from=1m to=2m
let gapv_gc2p = v(xdut.ic2) - v(xdut.xcmfb.gc2p)
meas tran gap_gc2p avg gapv_gc2p from=1m to=2m
meas tran rate_gc2n avg i(bg_gc2n) from=1m to=2m
let gapv_gc2n = v(xdut.ic2) - v(xdut.xcmfb.gc2n)
meas tran gap_gc2n avg gapv_gc2n from=1m to=2m

* g00: C_T = 2.378pF
let g00_gmin_mv = 1e3 * 0.1 * gmin * (gap_g00p - gap_g00n) / 2.378e-12
let g00_drift_mv = 1e3 * 0.1 * (rate_g00p - rate_g00n) / 2.378e-12
echo "g00_drift_mv = $&g00_drift_mv"
echo "g00_gmin_mv = $&g00_gmin_mv"
* g10b: C_T = 2.324pF
let g10b_gmin_mv = 1e3 * 0.1 * gmin * (gap_g10bp - gap_g10bn) / 2.324e-12
let g10b_drift_mv = 1e3 * 0.1 * (rate_g10bp - rate_g10bn) / 2.324e-12
echo "g10b_drift_mv = $&g10b_drift_mv"
echo "g10b_gmin_mv = $&g10b_gmin_mv"
* g10o: C_T = 2.324pF
let g10o_gmin_mv = 1e3 * 0.1 * gmin * (gap_g10op - gap_g10on) / 2.324e-12
let g10o_drift_mv = 1e3 * 0.1 * (rate_g10op - rate_g10on) / 2.324e-12
echo "g10o_drift_mv = $&g10o_drift_mv"
echo "g10o_gmin_mv = $&g10o_gmin_mv"
* g20b: C_T = 0.530pF
let g20b_gmin_mv = 1e3 * 0.1 * gmin * (gap_g20bp - gap_g20bn) / 0.530e-12
let g20b_drift_mv = 1e3 * 0.1 * (rate_g20bp - rate_g20bn) / 0.530e-12
echo "g20b_drift_mv = $&g20b_drift_mv"
echo "g20b_gmin_mv = $&g20b_gmin_mv"
* g20o: C_T = 0.530pF
let g20o_gmin_mv = 1e3 * 0.1 * gmin * (gap_g20op - gap_g20on) / 0.530e-12
let g20o_drift_mv = 1e3 * 0.1 * (rate_g20op - rate_g20on) / 0.530e-12
echo "g20o_drift_mv = $&g20o_drift_mv"
echo "g20o_gmin_mv = $&g20o_gmin_mv"
* g21b: C_T = 0.521pF
let g21b_gmin_mv = 1e3 * 0.1 * gmin * (gap_g21bp - gap_g21bn) / 0.521e-12
let g21b_drift_mv = 1e3 * 0.1 * (rate_g21bp - rate_g21bn) / 0.521e-12
echo "g21b_drift_mv = $&g21b_drift_mv"
echo "g21b_gmin_mv = $&g21b_gmin_mv"
* g21o: C_T = 0.521pF
let g21o_gmin_mv = 1e3 * 0.1 * gmin * (gap_g21op - gap_g21on) / 0.521e-12
let g21o_drift_mv = 1e3 * 0.1 * (rate_g21op - rate_g21on) / 0.521e-12
echo "g21o_drift_mv = $&g21o_drift_mv"
echo "g21o_gmin_mv = $&g21o_gmin_mv"
* c1: C_T = 2.23pF
let c1_gmin_mv = 1e3 * 0.1 * gmin * (gap_gc1p - gap_gc1n) / 2.23e-12
let c1_drift_mv = 1e3 * 0.1 * (rate_gc1p - rate_gc1n) / 2.23e-12
echo "c1_drift_mv = $&c1_drift_mv"
echo "c1_gmin_mv = $&c1_gmin_mv"
* c2: C_T = 0.44pF
let c2_gmin_mv = 1e3 * 0.1 * gmin * (gap_gc2p - gap_gc2n) / 0.44e-12
let c2_drift_mv = 1e3 * 0.1 * (rate_gc2p - rate_gc2n) / 0.44e-12
echo "c2_drift_mv = $&c2_drift_mv"
echo "c2_gmin_mv = $&c2_gmin_mv"

let worst_stage1_mv = max(abs(g00_drift_mv), max(abs(g10b_drift_mv), max(abs(g10o_drift_mv), abs(c1_drift_mv))))
let worst_mv = max(worst_stage1_mv, max(abs(g20b_drift_mv), max(abs(g20o_drift_mv), max(abs(g21b_drift_mv), max(abs(g21o_drift_mv), abs(c2_drift_mv))))))
let worst_gmin_mv = max(abs(g00_gmin_mv), max(abs(g10b_gmin_mv), max(abs(g10o_gmin_mv), max(abs(c1_gmin_mv), max(abs(g20b_gmin_mv), max(abs(g20o_gmin_mv), max(abs(g21b_gmin_mv), max(abs(g21o_gmin_mv), abs(c2_gmin_mv)))))))))
* 1 mV of p - n difference on a first-stage gate is a gain error of 1 mV / (n U_T)
* between the halves, which the input sees as that times I_cm = 110 nA;
* n U_T is 38.5 mV at 70 C.
let drift_na = worst_stage1_mv * 110 / 38.5
echo "worst_stage1_mv = $&worst_stage1_mv"
echo "worst_mv = $&worst_mv"
echo "worst_gmin_mv = $&worst_gmin_mv"
echo "drift_na = $&drift_na"
.endc

.end
