HAZLO bias block step responses
* ------------------------------------------------------------------------------
* bias_steps.spice   V_S follower and PA/PB boost amplifier steps
* ------------------------------------------------------------------------------
* The bias block drives the loop filter, CMFB and a held DAC, as in the
* modulator. RST is held for 300 us so that each loop is stepped with the
* boost on and the states on V_S, and again after the ties open, when PA and
* PB are plain diode mirrors. The first step comes 160 us after EN: V_S still
* moved by 0.18 mV in the 20 us before a step at 80 us at the fast corner with
* a low supply, more than a hundredth of the step.

vavdd avdd 0 {vdd}

ven   en_src   0 pwl(0 0 1u 0 1.005u {vdd})
vrst  rst_src  0 pwl(0 0 1u 0 1.005u {vdd} 300u {vdd} 300.005u 0)
vtie  tie_src  0 pwl(0 {vdd} 304u {vdd} 304.005u 0)
vtieb tieb_src 0 pwl(0 0 304u 0 304.005u {vdd})
ren   en_src   en   1k
rrst  rst_src  rst  1k
rtie  tie_src  tie  1k
rtieb tieb_src tieb 1k

* CLR and TIE as the comparator block makes them: high through power-down
vclr clr_src 0 pwl(0 {vdd} 300u {vdd} 300.005u 0)
rclr clr_src clr 1k

* DAC held into INP
vq  q_src  0 0
vqb qb_src 0 {vdd}
rq  q_src  q  1k
rqb qb_src qb 1k

* sensor impedance
rsp inp 0 1g
rsn inn 0 1g
csp inp 0 0.25p
csn inn 0 0.25p

* IREF, 2 % up during RST and back down after it
iref 0 iref pwl(0 0 1u 0 1.005u 100n 200u 100n 200.1u 102n 560u 102n 560.1u 100n)
rref iref 0 1g
cref iref 0 1p

* Load step on V_S (bench only). The follower's tail is about 100 times
* larger during RST than after it, so each phase gets a step of 5 to 12 %
* of its own tail over the corners. The source's 1 GOhm draws about 1 nA
* throughout.
ivs vs 0 pwl(0 0 160u 0 160.1u 300n 195u 300n 195.1u 0 480u 0 480.1u 2n)
rvs vs 0 1g
cvs vs 0 0.25p

xbias avdd 0 en rst iref vs vbd vcd inp inn it10p it10n it20p it20n it21p it21n ic1 ic2 hazlo_bias
xlf   avdd 0 clr tie tieb vs inp inn x1p x1n x2p x2n it10p it10n it20p it20n it21p it21n hazlo_loop_filter
xcmfb avdd 0 clr vs x1p x1n x2p x2n ic1 ic2 hazlo_cmfb
xdac  avdd 0 vbd vcd q qb inp inn hazlo_dac

* ------------------------------------------------------------------------------
* Linear servo on X2P - X2N (bench only)
* ------------------------------------------------------------------------------
* It closes the two-integrator loop in place of the comparator, as in the
* CMFB step testbench, so the states stay at DC after the ties open.
.param gservo=1.7u
bservo servo 0 v = v(tie) > {vdd/2} ? -100n : -100n - {gservo}*(v(x2p) - v(x2n))
bsp 0 inp i = 0.5*v(servo)
bsn inn 0 i = 0.5*v(servo)

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------
.option method=gear klu
.control
set num_threads=1
save v(vs) v(xbias.pa) v(xbias.pb)
tran 100n 860u

* steps
set tests = ( vs_rst pa_rst   pb_rst   vs_run pa_run   pb_run   )
set nodes = ( vs     xbias.pa xbias.pb vs     xbias.pa xbias.pb )
compose starts values 160e-6 200e-6 200e-6 480e-6 560e-6 560e-6
compose ends   values 194e-6 300e-6 300e-6 560e-6 860e-6 860e-6

* A failed measure reads zero, so every window must lie inside the run.
let t_last = vecmax(time)
if t_last lt vecmax(ends)
  echo "Error: the run stopped at $&t_last s, before the last window"
  quit 1
end

* Overshoot is the peak beyond the final value over the step. The final
* value is the mean of the last 20 us, and the step must be at least 100
* times the larger of the ripple before it, the drift between the halves of
* the final window and 1 uV.
let overshoot = vector(6)
let settle = vector(6)
let i = 0
while i lt 6
  let k = i + 1
  set test = $tests[$&k]
  set node = $nodes[$&k]
  let t_step = starts[i]
  let t_end  = ends[i]
  let t_pre  = t_step - 20u
  let t_fin  = t_end - 20u
  let t_mid  = t_end - 10u

  meas tran base     avg v($node) from=$&t_pre  to=$&t_step
  meas tran pre_high max v($node) from=$&t_pre  to=$&t_step
  meas tran pre_low  min v($node) from=$&t_pre  to=$&t_step
  meas tran fin_a    avg v($node) from=$&t_fin  to=$&t_mid
  meas tran fin_b    avg v($node) from=$&t_mid  to=$&t_end
  meas tran high     max v($node) from=$&t_step to=$&t_end
  meas tran low      min v($node) from=$&t_step to=$&t_end

  let final  = (fin_a + fin_b) / 2
  let step   = final - base
  let ripple = pre_high - pre_low
  let drift  = abs(fin_b - fin_a)
  let noise  = (ripple gt drift) * ripple + (ripple le drift) * drift
  let noise  = (noise gt 1u) * noise + (noise le 1u) * 1u
  if abs(step) lt 100 * noise
    echo "Error: $test step of $&step V is not resolved above $&noise V"
    quit 1
  end

  let beyond = (step gt 0) * (high - final) + (step lt 0) * (final - low)
  let overshoot[i] = 100 * beyond / abs(step)

  * settling to 2 % of the step
  let outside = (abs(v($node) - final) gt 0.02 * abs(step)) * (time gt t_step) * (time le t_end)
  let settle[i] = 1e6 * (vecmax(time * outside) - t_step)
  let i = i + 1
end

let vs_rst_overshoot_pct = overshoot[0]
let pa_rst_overshoot_pct = overshoot[1]
let pb_rst_overshoot_pct = overshoot[2]
let vs_run_overshoot_pct = overshoot[3]
let pa_run_overshoot_pct = overshoot[4]
let pb_run_overshoot_pct = overshoot[5]
let pa_overshoot_pct = (overshoot[1] gt overshoot[4]) * overshoot[1] + (overshoot[1] le overshoot[4]) * overshoot[4]
let pb_overshoot_pct = (overshoot[2] gt overshoot[5]) * overshoot[2] + (overshoot[2] le overshoot[5]) * overshoot[5]
let overshoot_pct = vecmax(overshoot)
let vs_rst_settle_us = settle[0]
let pa_rst_settle_us = settle[1]
let pb_rst_settle_us = settle[2]
let vs_run_settle_us = settle[3]
let pa_run_settle_us = settle[4]
let pb_run_settle_us = settle[5]

echo "vs_rst_overshoot_pct = $&vs_rst_overshoot_pct"
echo "vs_run_overshoot_pct = $&vs_run_overshoot_pct"
echo "pa_rst_overshoot_pct = $&pa_rst_overshoot_pct"
echo "pa_run_overshoot_pct = $&pa_run_overshoot_pct"
echo "pb_rst_overshoot_pct = $&pb_rst_overshoot_pct"
echo "pb_run_overshoot_pct = $&pb_run_overshoot_pct"
echo "pa_overshoot_pct     = $&pa_overshoot_pct"
echo "pb_overshoot_pct     = $&pb_overshoot_pct"
echo "overshoot_pct        = $&overshoot_pct"
echo "vs_rst_settle_us     = $&vs_rst_settle_us"
echo "vs_run_settle_us     = $&vs_run_settle_us"
echo "pa_rst_settle_us     = $&pa_rst_settle_us"
echo "pa_run_settle_us     = $&pa_run_settle_us"
echo "pb_rst_settle_us     = $&pb_rst_settle_us"
echo "pb_run_settle_us     = $&pb_run_settle_us"
.endc

.end
