HAZLO input-referred offset
* ------------------------------------------------------------------------------
* offset.spice   DAC and first integrator, servoed input offset
* ------------------------------------------------------------------------------
* The bias block, loop filter, CMFB and DAC run without the comparator. The
* DAC is held in one state and then the other, and a servo in the bench finds
* the differential input current that holds X1P - X1N still. The offset is
* the mean of the two currents, so the DAC's own error cancels.

vavdd avdd 0 {vdd}

ven  en_src  0 pwl(0 0 1u 0 1.005u {vdd})
vrst rst_src 0 pwl(0 0 1u 0 1.005u {vdd} 51u {vdd} 51.005u 0)
vtie tie_src 0 pwl(0 {vdd} 55u {vdd} 55.005u 0)
vtieb tieb_src 0 pwl(0 0 55u 0 55.005u {vdd})
ren  en_src  en  1k
rrst rst_src rst 1k
rtie tie_src tie 1k
rtieb tieb_src tieb 1k

* CLR and TIE as the comparator block makes them: high through power-down
vclr clr_src 0 pwl(0 {vdd} 51u {vdd} 51.005u 0)
rclr clr_src clr 1k

* DAC held at 0 (into INP), then at 1 (into INN); both low for 10 ns between
vq  q_src  0 pwl(0 0 505u 0 505.005u {vdd})
vqb qb_src 0 pwl(0 {vdd} 504.99u {vdd} 504.995u 0)
rq  q_src  q  1k
rqb qb_src qb 1k

* sensor impedance
rsp inp 0 1g
rsn inn 0 1g
csp inp 0 0.25p
csn inn 0 0.25p

iref 0 iref pwl(0 0 1u 0 1.005u 100n)
rref iref 0 1g
cref iref 0 1p

xbias avdd 0 en rst iref vs vbd vcd inp inn it10p it10n it20p it20n it21p it21n ic1 ic2 hazlo_bias
xlf   avdd 0 clr tie tieb vs inp inn x1p x1n x2p x2n it10p it10n it20p it20n it21p it21n hazlo_loop_filter
xcmfb avdd 0 clr vs x1p x1n x2p x2n ic1 ic2 hazlo_cmfb
xdac  avdd 0 vbd vcd q qb dacp dacn hazlo_dac

* DAC ammeters (bench only)
vdacp dacp inp 0
vdacn dacn inn 0

* ------------------------------------------------------------------------------
* Servo (bench only)
* ------------------------------------------------------------------------------
* Proportional plus integral on X1P - X1N, held at zero until the ties open,
* closing near 6 kHz, critically damped. The nominal 100 nA is fed forward
* with the DAC state, so the PI part only finds the small remainder, stays
* linear and settles well inside each half.
.param gp=1.68u gi=31.5m
bint 0 integral i = v(x1p) - v(x1n)
cint integral 0 1
shold integral 0 tie 0 swhold
.model swhold sw(vt={vdd/2} vh=0.01 ron=1 roff=1e15)
bservo servo 0 v = 100n*(2*v(q)/{vdd} - 1) - ({gp}*(v(x1p) - v(x1n)) + {gi}*v(integral))
bsp 0 inp i = 0.5*v(servo)
bsn inn 0 i = 0.5*v(servo)

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------
.option method=gear klu
.control
set num_threads=1
save v(servo) v(x1p) v(x1n) i(vdacp) i(vdacn)
tran 100n 1.005m

* A failed measure reads zero, so both windows must lie inside the run.
let t_last = vecmax(time)
if t_last lt 1.005m
  echo "Error: the run stopped at $&t_last s, before the last window"
  quit 1
end

* servo, each window in halves
meas tran zero_early avg v(servo) from=404.9u to=454.9u
meas tran zero_late  avg v(servo) from=454.9u to=504.9u
meas tran one_early  avg v(servo) from=905u   to=955u
meas tran one_late   avg v(servo) from=955u   to=1.005m

* DAC current into the filter, on side minus off side
meas tran zero_dacp avg i(vdacp) from=404.9u to=504.9u
meas tran zero_dacn avg i(vdacn) from=404.9u to=504.9u
meas tran one_dacp  avg i(vdacp) from=905u   to=1.005m
meas tran one_dacn  avg i(vdacn) from=905u   to=1.005m

* fail on an unsettled servo
let zero_drift = 1e9 * abs(zero_late - zero_early)
let one_drift  = 1e9 * abs(one_late - one_early)
let servo_drift_na = (zero_drift gt one_drift) * zero_drift + (zero_drift le one_drift) * one_drift
if servo_drift_na gt 0.05
  echo "Error: the servo moved $&servo_drift_na nA between the halves of a window"
  quit 1
end

let in_zero = (zero_early + zero_late) / 2
let in_one  = (one_early + one_late) / 2
let offset_na   = 1e9 * (in_zero + in_one) / 2
let dac_zero_na = -1e9 * in_zero
let dac_one_na  = 1e9 * in_one
let dac_into_filter_zero_na = 1e9 * (zero_dacp - zero_dacn)
let dac_into_filter_one_na  = 1e9 * (one_dacn - one_dacp)

echo "offset_na               = $&offset_na"
echo "dac_zero_na             = $&dac_zero_na"
echo "dac_one_na              = $&dac_one_na"
echo "dac_into_filter_zero_na = $&dac_into_filter_zero_na"
echo "dac_into_filter_one_na  = $&dac_into_filter_one_na"
echo "servo_drift_na          = $&servo_drift_na"
.endc

.end
