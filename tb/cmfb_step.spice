HAZLO common-mode feedback step
* ------------------------------------------------------------------------------
* cmfb_step.spice   Common-mode input step of +20 % after wake-up
* ------------------------------------------------------------------------------
* The bias block, loop filter, CMFB and DAC run with the DAC held, and a
* linear servo in the bench closes the differential loop in place of the
* comparator, so the states settle to DC and only the CMFB moves. With the
* modulator running, the bit pattern itself modulates the common mode by
* several millivolts from period to period, which hides a 10 mV step. At
* 0.5 ms both inputs get 22 nA more, 20 % of the common-mode current of the
* input nodes (I_B0 plus half of I_DAC).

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

* DAC held into INP
vq  q  0 0
vqb qb 0 {vdd}

* reference clock for the period averages only; nothing in the circuit uses it
vclk clk 0 pulse(0 {vdd} 5u 5n 5n 4.995u 10u)

* sensor impedance and the common-mode step
rsp inp 0 1g
rsn inn 0 1g
csp inp 0 0.25p
csn inn 0 0.25p
istepp 0 inp pwl(0 0 500u 0 500.1u 22n)
istepn 0 inn pwl(0 0 500u 0 500.1u 22n)

iref 0 iref pwl(0 0 1u 0 1.005u 100n)
rref iref 0 1g
cref iref 0 1p

xbias avdd 0 en rst iref vs vbd vcd inp inn it10p it10n it20p it20n it21p it21n ic1 ic2 hazlo_bias
xlf   avdd 0 clr tie tieb vs inp inn x1p x1n x2p x2n it10p it10n it20p it20n it21p it21n hazlo_loop_filter
xcmfb avdd 0 clr vs x1p x1n x2p x2n ic1 ic2 hazlo_cmfb
xdac  avdd 0 vbd vcd q qb inp inn hazlo_dac

* ------------------------------------------------------------------------------
* Linear servo on X2P - X2N (bench only)
* ------------------------------------------------------------------------------
* 1.7 uS of differential current per volt of X2P - X2N makes the linearised
* two-integrator loop critically damped near 1/T. Until the ties open it
* holds the DAC's 100 nA so that the states start balanced.
.param gservo=1.7u
bservo servo 0 v = v(tie) > {vdd/2} ? -100n : -100n - {gservo}*(v(x2p) - v(x2n))
bsp 0 inp i = 0.5*v(servo)
bsn inn 0 i = 0.5*v(servo)

.option method=gear klu
.control
set num_threads=1
set numdgt=12
save v(clk) v(x1p) v(x1n) v(x2p) v(x2n) v(servo)
tran 100n 800u
set wr_singlescale
set wr_vecnames
wrdata states.txt v(clk) v(x1p) v(x1n) v(x2p) v(x2n)
.endc

.end
