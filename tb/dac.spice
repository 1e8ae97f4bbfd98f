HAZLO DAC and bias testbench
* ------------------------------------------------------------------------------
* dac.spice   DAC and bias testbench
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------

Vddb   avdd_bias  0  {vdd}
Vddd   avdd_dac   0  {vdd}
Vddl   avdd_load  0  {vdd}

Ven    en_drv     0  pwl(0 0 1u 0 1.005u {vdd})
Ren    en_drv     en       1k
Vrst   rst_drv    0  pwl(0 0 1u 0 1.005u {vdd} 51u {vdd} 51.005u 0)
Rrst   rst_drv    rst      1k
Vrstb  rstb_drv   0  pwl(0 {vdd} 1u {vdd} 1.005u 0 51u 0 51.005u {vdd})
Rrstb  rstb_drv   rstb     1k

* QB falls 20 ns before Q rises, and Q falls 20 ns before QB rises, so both
* switches conduct for a moment at every toggle, as the latch drivers do.
Vq     q_drv      0  pulse(0 {vdd} 20n 5n 5n 9.975u 20u)
Rq     q_drv      q        1k
Vqb    qb_drv     0  pulse({vdd} 0 0 5n 5n 10.015u 20u)
Rqb    qb_drv     qb       1k

* IREF source, 100 nA with its 1 GOhm and 1 pF, on with EN
Iref   0          iref  pwl(0 0 1u 0 1.005u 100n)
Rsrc   iref       0        1G
Csrc   iref       0        1p

* ------------------------------------------------------------------------------
* Devices under test
* ------------------------------------------------------------------------------

Xbias  avdd_bias 0 en rst iref vs vbd vcd
+      ib0p ib0n it10p it10n it20p it20n it21p it21n ic1 ic2  hazlo_bias
Xdac   avdd_dac 0 vbd vcd q qb dinp dinn  hazlo_dac

Vmp    dinp       inp      0
Vmn    dinn       inn      0

* ------------------------------------------------------------------------------
* Input nodes
* ------------------------------------------------------------------------------

* Stand-in for the loop filter's input node until that cell exists: the G00
* diode, I_B0 from the bias block and the source's 0.25 pF.
Vib0p  ib0p       inp      0
Vib0n  ib0n       inn      0
XGP    inp inp 0 0  sky130_fd_pr__nfet_01v8 W=20 L=10 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
XGN    inn inn 0 0  sky130_fd_pr__nfet_01v8 W=20 L=10 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
Cinp   inp        0        0.25p
Cinn   inn        0        0.25p

* ------------------------------------------------------------------------------
* Bias output loads
* ------------------------------------------------------------------------------

.subckt load_diode out
XM out out 0 0  sky130_fd_pr__nfet_01v8 W=10 L=5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
.ends load_diode

Vit10p it10p      lt10p    0
Vit10n it10n      lt10n    0
Vit20p it20p      lt20p    0
Vit20n it20n      lt20n    0
Vit21p it21p      lt21p    0
Vit21n it21n      lt21n    0
Vic1   ic1        lc1      0
Vic2   ic2        lc2      0
XLT10P lt10p  load_diode
XLT10N lt10n  load_diode
XLT20P lt20p  load_diode
XLT20N lt20n  load_diode
XLT21P lt21p  load_diode
XLT21N lt21n  load_diode
XLC1   lc1    load_diode
XLC2   lc2    load_diode

* ------------------------------------------------------------------------------
* State holds on V_S
* ------------------------------------------------------------------------------

* Stand-in for the loop filter's state holds: four 4.5 pF state capacitors
* through transmission gates that open when RST falls, and 1 pF of gates.
.subckt state_hold vs cap rst rstb avdd
XN vs rst cap 0          sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XP vs rstb cap avdd      sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XC cap 0                 sky130_fd_pr__cap_mim_m3_1 W=47.3 L=47.3 MF=1
.ends state_hold

XH1    vs hc1 rst rstb avdd_load  state_hold
XH2    vs hc2 rst rstb avdd_load  state_hold
XH3    vs hc3 rst rstb avdd_load  state_hold
XH4    vs hc4 rst rstb avdd_load  state_hold
Cgate  vs         0        1p

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------

* Gear integration: the trapezoidal rule leaves a lasting ringing in the
* currents of the small output nodes after each edge, which biases the means.
.options method=gear

.control
set num_threads=1
save v(vs) v(iref) v(hc1) v(hc2) v(hc3) v(hc4)
+ i(vddb) i(vmp) i(vmn) i(vib0p) i(vib0n) i(vit10p) i(vit10n)
+ i(vit20p) i(vit20n) i(vit21p) i(vit21n) i(vic1) i(vic2)
tran 5n 140u
linearize

* whole periods after RST falls, on the uniform time grid
let win    = (time ge 60u) * (time lt 140u)
let span   = mean(win)
let idac   = mean((i(vmp) + i(vmn)) * win) / span
let viref  = mean(v(iref) * win) / span
let vsmean = mean(v(vs) * win) / span

* settling of the held states to the level V_S holds at the end of RST
let hold  = (time ge 45u) * (time lt 50.5u)
let vsrst = mean(v(vs) * hold) / mean(hold)
let e1    = abs(v(hc1) - vsrst)
let e2    = abs(v(hc2) - vsrst)
let e3    = abs(v(hc3) - vsrst)
let e4    = abs(v(hc4) - vsrst)
let e12   = (e1 gt e2) * e1 + (e1 le e2) * e2
let e34   = (e3 gt e4) * e3 + (e3 le e4) * e4
let emax  = (e12 gt e34) * e12 + (e12 le e34) * e34
let late  = time * (emax gt 10m) * (time gt 1u) * (time lt 50.9u)
if vecmax(late) = 0
  echo "the held states never left V_S, so their settling was not measured"
  quit 1
end
let tset = vecmax(late) - 1u

* output currents into their loads
let ib0p  = mean(i(vib0p) * win) / span
let ib0n  = mean(i(vib0n) * win) / span
let it10p = mean(i(vit10p) * win) / span
let it10n = mean(i(vit10n) * win) / span
let it20p = mean(i(vit20p) * win) / span
let it20n = mean(i(vit20n) * win) / span
let it21p = mean(i(vit21p) * win) / span
let it21n = mean(i(vit21n) * win) / span
let ic1   = mean(i(vic1) * win) / span
let ic2   = mean(i(vic2) * win) / span
let iout  = ib0p + ib0n + it10p + it10n + it20p + it20n + it21p + it21n + ic1 + ic2
let isup  = -mean(i(vddb) * win) / span

let idac_na         = idac * 1e9
let dac_error_pct   = 100 * (idac_na / 100 - 1)
let v_iref_v        = viref
let vs_v            = vsmean
let vs_settle_us    = tset * 1e6
let bias_current_na = (isup - iout) * 1e9
let ib0p_na         = ib0p * 1e9
let ib0n_na         = ib0n * 1e9
let it10p_na        = it10p * 1e9
let it10n_na        = it10n * 1e9
let it20p_na        = it20p * 1e9
let it20n_na        = it20n * 1e9
let it21p_na        = it21p * 1e9
let it21n_na        = it21n * 1e9
let ic1_na          = ic1 * 1e9
let ic2_na          = ic2 * 1e9

echo "idac_na         = $&idac_na"
echo "dac_error_pct   = $&dac_error_pct"
echo "v_iref_v        = $&v_iref_v"
echo "vs_v            = $&vs_v"
echo "vs_settle_us    = $&vs_settle_us"
echo "bias_current_na = $&bias_current_na"
echo "ib0p_na         = $&ib0p_na"
echo "ib0n_na         = $&ib0n_na"
echo "it10p_na        = $&it10p_na"
echo "it10n_na        = $&it10n_na"
echo "it20p_na        = $&it20p_na"
echo "it20n_na        = $&it20n_na"
echo "it21p_na        = $&it21p_na"
echo "it21n_na        = $&it21n_na"
echo "ic1_na          = $&ic1_na"
echo "ic2_na          = $&ic2_na"
.endc

.end
