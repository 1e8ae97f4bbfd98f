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
* replica of the same size (qfg_probe below) whose terminals are driven,
* through B sources, to the voltages of the real one, and the replica's drain
* current, the channel, junction and GIDL currents of the kit's model at those
* voltages, is the current that leaves the gate. The replicas load nothing in
* the modulator. They follow the unfiltered voltages: the gap between a gate
* and its node steps by one to two U_T at every DAC edge, where the leakage is
* far from linear, so the mean of the current is not the current at the mean
* voltage. The replica's own junction and overlap capacitance also carries a
* displacement current, whose integral over a window is the change of its
* charge between the window's ends. The replica's current therefore charges
* a copy of the gate's capacitance (v(acc) in qfg_probe), which the solver
* integrates with the formula with which it found the displacement current,
* so that part of the charge is the replica's own charge and nothing more;
* summing the currents as sampled instead read a known answer several times
* too high. The rate is then the mean of that charge over the last
* millisecond of the window less its mean over the first, over the 2 ms
* between them (a trapezoidal weight on the current): the replica's charge
* enters as its mean over 100 periods at each end, in place of its value at
* two instants of the bit pattern.
*
* A known-answer case checks the measurement: a lone replica whose gap is a
* square wave of plus and minus one U_T around zero mean (10 us period, the
* node at 0.6 V, CLR at 0) must read, in the same way, the mean of the
* currents of two replicas held at plus and minus one U_T, which is the kit's
* model at those two voltages; known_error_pct is the difference in percent.
* known_filtered_pct gives what the earlier form of this bench, which drove the
* replicas through a 50 us low-pass, reads in the same case.
*
* The current depends on the gap between gate and node, and the solver's
* charge error moves the gates, so it moves the gaps too: at reltol 1e-4 the
* first-stage rates grew 2.5 times from the 1-2 ms window to the 5-6 ms one.
* The bench therefore runs at reltol 1e-5 with trtol 70, as the long runs do
* (tb/sine.spice says why), and weighs 1 ms to 4 ms as above, because the
* bit pattern moves the rates of single 1 ms windows by about 30 %. It also
* prints the worst pair over each half of the window with 0.5 ms ramps
* (worst_early_mv, worst_late_mv), to show whether the rates still move.
*
* A rate is turned into a gate voltage rate through the gate's total
* capacitance C_T = 2 C_in + C_w + C_gg (QFG input coupling, Section 3, for
* the loop filter; 3 C_in for the CMFB gates, whose w is near 1/3 by design).
* Each pair's p - n rate is extrapolated to a 100 ms burst.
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
* Replica of one reset switch
* ------------------------------------------------------------------------------
* gate, node and clr are only read. v(acc) is the charge that the replica's
* current has moved, as a voltage on the gate's capacitance ct, and
* v(gmin_rate) the gate's voltage rate in V/s that gmin (1 pS, as set below)
* gives across the gap.
.subckt qfg_probe gate node clr ct=1p
bn rn 0 v = v(node)
bc c 0 v = v(clr)
* vam carries the replica's drain current, from its drain to the gate copy:
* the current that the real switch gives to the gate
bq q0 0 v = v(gate)
vam q q0 0
* as drawn: W/L = 0.42/0.5, AD = AS = 0.1218 um^2, PD = PS = 1.42 um
xs q c rn rn sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29 / 0.42' nrs='0.29 / 0.42' sa=0 sb=0 sd=0
* the same current into the gate's capacitance: v(acc) is the charge that
* the switch has moved, as a gate voltage. The solver integrates it with the
* formula with which it found the replica's displacement current, so that
* part telescopes to the change of the replica's charge. 1e13 ohm (10 s
* with 1 pF) gives the node a DC path, and it starts from zero.
facc 0 acc vam 1
cacc acc 0 {ct}
racc acc 0 1e13
.ic v(acc)=0
bgmin gmin_rate 0 v = 1e-12 * (v(node) - v(gate)) / ct
.ends qfg_probe

* The earlier form of the probe, drain and source voltages through a 50 us
* low-pass, for the known-answer case only
.subckt qfg_probe_filtered gate node clr ct=1p
bfg fg 0 v = v(gate)
rfg fg mg 50meg
cfg mg 0 1p
bfn fn 0 v = v(node)
rfn fn mn 50meg
cfn mn 0 1p
bn rn 0 v = v(mn)
bc c 0 v = v(clr)
bq q0 0 v = v(mg)
vam q q0 0
xs q c rn rn sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29 / 0.42' nrs='0.29 / 0.42' sa=0 sb=0 sd=0
facc 0 acc vam 1
cacc acc 0 {ct}
racc acc 0 1e13
.ic v(acc)=0
.ends qfg_probe_filtered

* ------------------------------------------------------------------------------
* Known-answer case
* ------------------------------------------------------------------------------
* U_T at the run's temperature; the gap is node + U_T times sq (square, +-1,
* 5 ns edges, zero mean), or node +- U_T held
vsq   ka_sq    0 pulse(-1 1 0 5n 5n 4.995u 10u)
vkan  ka_node  0 0.6
vkac  ka_clr   0 0
bkag  ka_gate  0 v = v(ka_node) + v(ka_sq) * 8.617333e-5 * (temper + 273.15)
bkap  ka_plus  0 v = v(ka_node) + 8.617333e-5 * (temper + 273.15)
bkam  ka_minus 0 v = v(ka_node) - 8.617333e-5 * (temper + 273.15)
xka_square   ka_gate  ka_node ka_clr qfg_probe ct=1p
xka_filtered ka_gate  ka_node ka_clr qfg_probe_filtered ct=1p
xka_plus     ka_plus  ka_node ka_clr qfg_probe ct=1p
xka_minus    ka_minus ka_node ka_clr qfg_probe ct=1p

* One probe a gate: xp_<half>_<pair> GATE NODE CLR, ct = C_T of the pair
xp_p_g00  xdut.xlf.g00p  inp        xdut.clr qfg_probe ct=2.378p
xp_n_g00  xdut.xlf.g00n  inn        xdut.clr qfg_probe ct=2.378p
xp_p_g10b xdut.xlf.g10bp xdut.it10p xdut.clr qfg_probe ct=2.324p
xp_n_g10b xdut.xlf.g10bn xdut.it10n xdut.clr qfg_probe ct=2.324p
xp_p_g10o xdut.xlf.g10op xdut.it10p xdut.clr qfg_probe ct=2.324p
xp_n_g10o xdut.xlf.g10on xdut.it10n xdut.clr qfg_probe ct=2.324p
xp_p_g20b xdut.xlf.g20bp xdut.it20p xdut.clr qfg_probe ct=0.530p
xp_n_g20b xdut.xlf.g20bn xdut.it20n xdut.clr qfg_probe ct=0.530p
xp_p_g20o xdut.xlf.g20op xdut.it20p xdut.clr qfg_probe ct=0.530p
xp_n_g20o xdut.xlf.g20on xdut.it20n xdut.clr qfg_probe ct=0.530p
xp_p_g21b xdut.xlf.g21bp xdut.it21p xdut.clr qfg_probe ct=0.521p
xp_n_g21b xdut.xlf.g21bn xdut.it21n xdut.clr qfg_probe ct=0.521p
xp_p_g21o xdut.xlf.g21op xdut.it21p xdut.clr qfg_probe ct=0.521p
xp_n_g21o xdut.xlf.g21on xdut.it21n xdut.clr qfg_probe ct=0.521p
* state-1 and state-2 CMFB: 3 C_in
xp_p_c1   xdut.xcmfb.gc1p xdut.ic1  xdut.clr qfg_probe ct=2.23p
xp_n_c1   xdut.xcmfb.gc1n xdut.ic1  xdut.clr qfg_probe ct=2.23p
xp_p_c2   xdut.xcmfb.gc2p xdut.ic2  xdut.clr qfg_probe ct=0.44p
xp_n_c2   xdut.xcmfb.gc2n xdut.ic2  xdut.clr qfg_probe ct=0.44p

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------
* gmin is set to its default here, which the probes' gmin_rate uses.
.option method=gear klu reltol=1e-5 trtol=70 gmin=1e-12
.control
set num_threads=1
set pairs = ( g00 g10b g10o g20b g20o g21b g21o c1 c2 )
save v(xdut.clr)
foreach pair $pairs
  save v(xp_p_{$pair}.acc) v(xp_n_{$pair}.acc) v(xp_p_{$pair}.gmin_rate) v(xp_n_{$pair}.gmin_rate)
end
save v(xka_square.acc) v(xka_filtered.acc) v(xka_plus.acc) v(xka_minus.acc)
tran 100n 4m

* The rate of a gate over 1 to 4 ms is the mean of its charge (v(acc)) over
* 3 to 4 ms less its mean over 1 to 2 ms, over the 2 ms between them: the
* mean current with a trapezoidal weight that rises over the first
* millisecond and falls over the last. The halves use 0.5 ms ramps, 1 to
* 2.5 ms and 2.5 to 4 ms.
* the known-answer case
foreach probe square filtered plus minus
  meas tran ka_{$probe}_up avg v(xka_{$probe}.acc) from=1m to=2m
  meas tran ka_{$probe}_down avg v(xka_{$probe}.acc) from=3m to=4m
  let ka_{$probe} = (ka_{$probe}_down - ka_{$probe}_up) / 2m
end
let ka_expected = (ka_plus + ka_minus) / 2
let known_error_pct = 100 * (ka_square - ka_expected) / ka_expected
let known_filtered_pct = 100 * (ka_filtered - ka_expected) / ka_expected
let known_plus_fa = 1e15 * 1p * ka_plus
let known_minus_fa = 1e15 * 1p * ka_minus
echo "known_plus_fa = $&known_plus_fa"
echo "known_minus_fa = $&known_minus_fa"
echo "known_error_pct = $&known_error_pct"
echo "known_filtered_pct = $&known_filtered_pct"

* p - n drift of each pair in 100 ms (mV), over the whole window and its halves
let worst_mv = 0
let worst_gmin_mv = 0
let worst_stage1_mv = 0
let worst_early_mv = 0
let worst_late_mv = 0
foreach pair $pairs
  let diff = v(xp_p_{$pair}.acc) - v(xp_n_{$pair}.acc)
  let gmin_diff = v(xp_p_{$pair}.gmin_rate) - v(xp_n_{$pair}.gmin_rate)
  meas tran up_{$pair} avg diff from=1m to=2m
  meas tran down_{$pair} avg diff from=3m to=4m
  meas tran early_up_{$pair} avg diff from=1m to=1.5m
  meas tran early_down_{$pair} avg diff from=2m to=2.5m
  meas tran late_up_{$pair} avg diff from=2.5m to=3m
  meas tran late_down_{$pair} avg diff from=3.5m to=4m
  meas tran gmin_{$pair} avg gmin_diff from=1m to=4m
  let drift_{$pair} = 1e3 * 0.1 * (down_{$pair} - up_{$pair}) / 2m
  let drift = drift_{$pair}
  let share = 1e3 * 0.1 * gmin_{$pair}
  let early = 1e3 * 0.1 * (early_down_{$pair} - early_up_{$pair}) / 1m
  let late = 1e3 * 0.1 * (late_down_{$pair} - late_up_{$pair}) / 1m
  echo "{$pair}_drift_mv = $&drift"
  echo "{$pair}_gmin_mv = $&share"
  let worst_mv = max(worst_mv, abs(drift))
  let worst_gmin_mv = max(worst_gmin_mv, abs(share))
  let worst_early_mv = max(worst_early_mv, abs(early))
  let worst_late_mv = max(worst_late_mv, abs(late))
end

* the first stage's pairs act on the input: 1 mV of p - n difference on a
* first-stage gate is a gain error of 1 mV / (n U_T) between the halves, which
* the input sees as that times I_cm = 110 nA; n U_T is 38.5 mV at 70 C.
foreach pair g00 g10b g10o c1
  let worst_stage1_mv = max(worst_stage1_mv, abs(drift_{$pair}))
end
let drift_na = worst_stage1_mv * 110 / 38.5
echo "worst_stage1_mv = $&worst_stage1_mv"
echo "worst_mv = $&worst_mv"
echo "worst_gmin_mv = $&worst_gmin_mv"
echo "worst_early_mv = $&worst_early_mv"
echo "worst_late_mv = $&worst_late_mv"
echo "drift_na = $&drift_na"
.endc

.end
