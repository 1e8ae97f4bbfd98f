HAZLO input node lag against its current
* ------------------------------------------------------------------------------
* lag.spice   Time constant of INP at five node currents
* ------------------------------------------------------------------------------
* Ten copies of the bias block, loop filter, CMFB and DAC, two for each node
* current, run with the DAC held. The sensor current and the DAC state set
* the current of INP: I_B0 minus 50 nA or 35 nA, I_B0 alone, and I_B0 plus
* the DAC's 100 nA minus 35 nA or plus 50 nA. At 200 us one copy of each pair
* gets a step of 2 % of its node current on INP and the other none. The
* states drift once the ties open, because nothing closes the loop, so the
* time constant is read from the difference of the pair: the time from the
* step to 63 % of the change at the end of the run.
*
* The node current of the copy without the step, averaged over the 10 us
* before it, is what I_B0, the DAC and the sensor feed into INP less the
* source's 1 GOhm. Bench ammeters of 0 V between the bias and DAC outputs and
* the node read it, so that the extracted loop filter serves as well.

* ------------------------------------------------------------------------------
* Copy: bias, loop filter, CMFB and DAC, with its own sources
* ------------------------------------------------------------------------------
* q is the level of Q: 0 steers the DAC into INP, vdd into INN.
.subckt node_copy en rst clr tie tieb inp params: sense=0 q=0 step=0 at=200u
vavdd avdd 0 {vdd}

vq  q_src  0 {q}
vqb qb_src 0 {vdd-q}
rq  q_src  q  1k
rqb qb_src qb 1k

isp 0 inp pwl(0 {sense/2} {at} {sense/2} {at+5n} {sense/2+step})
isn inn 0 {sense/2}
rsp inp 0 1g
rsn inn 0 1g
csp inp 0 0.25p
csn inn 0 0.25p

iref 0 iref pwl(0 0 1u 0 1.005u 100n)
rref iref 0 1g
cref iref 0 1p

xbias avdd 0 en rst iref vs vbd vcd b0p b0n it10p it10n it20p it20n it21p it21n ic1 ic2 hazlo_bias
xlf   avdd 0 clr tie tieb vs inp inn x1p x1n x2p x2n it10p it10n it20p it20n it21p it21n
+     hazlo_loop_filter
xcmfb avdd 0 clr vs x1p x1n x2p x2n ic1 ic2 hazlo_cmfb
xdac  avdd 0 vbd vcd q qb dacp dacn hazlo_dac
vb0p  b0p  inp 0
vb0n  b0n  inn 0
vdacp dacp inp 0
vdacn dacn inn 0
.ends node_copy

* ------------------------------------------------------------------------------
* Controls
* ------------------------------------------------------------------------------
ven   en_src   0 pwl(0 0 1u 0 1.005u {vdd})
vrst  rst_src  0 pwl(0 0 1u 0 1.005u {vdd} 51u {vdd} 51.005u 0)
vtie  tie_src  0 pwl(0 {vdd} 55u {vdd} 55.005u 0)
vtieb tieb_src 0 pwl(0 0 55u 0 55.005u {vdd})
ren   en_src   en   1k
rrst  rst_src  rst  1k
rtie  tie_src  tie  1k
rtieb tieb_src tieb 1k

* CLR and TIE as the comparator block makes them: high through power-down
vclr clr_src 0 pwl(0 {vdd} 51u {vdd} 51.005u 0)
rclr clr_src clr 1k

* ------------------------------------------------------------------------------
* Pairs, stepped (s) and plain (p)
* ------------------------------------------------------------------------------
xs10  en rst clr tie tieb inp_s10  node_copy sense=-100n q={vdd} step=0.2n
xp10  en rst clr tie tieb inp_p10  node_copy sense=-100n q={vdd}
xs25  en rst clr tie tieb inp_s25  node_copy sense=-70n  q={vdd} step=0.5n
xp25  en rst clr tie tieb inp_p25  node_copy sense=-70n  q={vdd}
xs60  en rst clr tie tieb inp_s60  node_copy sense=0     q={vdd} step=1.2n
xp60  en rst clr tie tieb inp_p60  node_copy sense=0     q={vdd}
xs125 en rst clr tie tieb inp_s125 node_copy sense=-70n  q=0     step=2.5n
xp125 en rst clr tie tieb inp_p125 node_copy sense=-70n  q=0
xs210 en rst clr tie tieb inp_s210 node_copy sense=100n  q=0     step=4.2n
xp210 en rst clr tie tieb inp_p210 node_copy sense=100n  q=0

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.option method=gear klu
.control
set num_threads=1
set numdgt=12
save v(inp_s10) v(inp_p10) i(v.xp10.vb0p) i(v.xp10.vdacp)
save v(inp_s25) v(inp_p25) i(v.xp25.vb0p) i(v.xp25.vdacp)
save v(inp_s60) v(inp_p60) i(v.xp60.vb0p) i(v.xp60.vdacp)
save v(inp_s125) v(inp_p125) i(v.xp125.vb0p) i(v.xp125.vdacp)
save v(inp_s210) v(inp_p210) i(v.xp210.vb0p) i(v.xp210.vdacp)
tran 100n 350u

* Every vector name is used once, so that a failed measurement leaves no old
* value to print. The step starts at 200 us, with its midpoint 2.5 ns later.
let step = 200.0025u

let change_10 = v(inp_s10) - v(inp_p10)
meas tran final_10 avg change_10 from=340u to=350u
let level_10 = 0.632 * final_10
meas tran cross_10 when change_10=$&level_10 cross=1 from=200u
let diode_10 = i(v.xp10.vb0p) + i(v.xp10.vdacp) + -100e-9 / 2 - v(inp_p10) / 1e9
meas tran node_10 avg diode_10 from=190u to=200u

let change_25 = v(inp_s25) - v(inp_p25)
meas tran final_25 avg change_25 from=340u to=350u
let level_25 = 0.632 * final_25
meas tran cross_25 when change_25=$&level_25 cross=1 from=200u
let diode_25 = i(v.xp25.vb0p) + i(v.xp25.vdacp) + -70e-9 / 2 - v(inp_p25) / 1e9
meas tran node_25 avg diode_25 from=190u to=200u

let change_60 = v(inp_s60) - v(inp_p60)
meas tran final_60 avg change_60 from=340u to=350u
let level_60 = 0.632 * final_60
meas tran cross_60 when change_60=$&level_60 cross=1 from=200u
let diode_60 = i(v.xp60.vb0p) + i(v.xp60.vdacp) + 0 / 2 - v(inp_p60) / 1e9
meas tran node_60 avg diode_60 from=190u to=200u

let change_125 = v(inp_s125) - v(inp_p125)
meas tran final_125 avg change_125 from=340u to=350u
let level_125 = 0.632 * final_125
meas tran cross_125 when change_125=$&level_125 cross=1 from=200u
let diode_125 = i(v.xp125.vb0p) + i(v.xp125.vdacp) + -70e-9 / 2 - v(inp_p125) / 1e9
meas tran node_125 avg diode_125 from=190u to=200u

let change_210 = v(inp_s210) - v(inp_p210)
meas tran final_210 avg change_210 from=340u to=350u
let level_210 = 0.632 * final_210
meas tran cross_210 when change_210=$&level_210 cross=1 from=200u
let diode_210 = i(v.xp210.vb0p) + i(v.xp210.vdacp) + 100e-9 / 2 - v(inp_p210) / 1e9
meas tran node_210 avg diode_210 from=190u to=200u

let tau_10 = 1e6 * (cross_10 - step)
let tau_25 = 1e6 * (cross_25 - step)
let tau_60 = 1e6 * (cross_60 - step)
let tau_125 = 1e6 * (cross_125 - step)
let tau_210 = 1e6 * (cross_210 - step)

let i_10 = 1e9 * node_10
let i_25 = 1e9 * node_25
let i_60 = 1e9 * node_60
let i_125 = 1e9 * node_125
let i_210 = 1e9 * node_210

echo "tau_10na_us = $&tau_10"
echo "tau_25na_us = $&tau_25"
echo "tau_60na_us = $&tau_60"
echo "tau_125na_us = $&tau_125"
echo "tau_210na_us = $&tau_210"
echo "i_10na = $&i_10"
echo "i_25na = $&i_25"
echo "i_60na = $&i_60"
echo "i_125na = $&i_125"
echo "i_210na = $&i_210"
.endc

.end
