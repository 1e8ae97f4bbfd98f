HAZLO modulator at 90 % of full scale, both signs
* ------------------------------------------------------------------------------
* stress.spice   Modulator held at +-90 % of full scale
* ------------------------------------------------------------------------------
* After wake-up at 0 nA the input ramps to +90 nA, holds for 1 ms, ramps to
* -90 nA in 0.5 ms (the slope of a 0.9 FS sine at 610 Hz) and holds for 1 ms.
* The first cut locked up on the negative plateau at the fast corner.

.include spice/hazlo_modulator.spice

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}

vclk clk_src 0 pulse(0 {vdd} 5u 5n 5n 4.995u 10u)
ven  en_src  0 pwl(0 0 1u 0 1.005u {vdd})
vrst rst_src 0 pwl(0 0 1u 0 1.005u {vdd} 51u {vdd} 51.005u 0)
rclk clk_src clk 1k
ren  en_src  en  1k
rrst rst_src rst 1k

* ------------------------------------------------------------------------------
* Sensor, half the differential current on each pin
* ------------------------------------------------------------------------------
isp 0 inp pwl(0 0 0.3m 0 0.55m 45n 1.55m 45n 2.05m -45n 3.3m -45n)
isn inn 0 pwl(0 0 0.3m 0 0.55m 45n 1.55m 45n 2.05m -45n 3.3m -45n)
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
* Run
* ------------------------------------------------------------------------------
* Ten times tighter than modulator_dc: at reltol 1e-4 the solver resolved
* one decision at the slow corner against 10.3 mV at the comparator's input
* (note comparator_numerics).
.option method=gear klu reltol=1e-5
.control
set num_threads=1
set numdgt=15
save v(clk) v(dout) v(ovl) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.it10p) v(xdut.it10n) v(xdut.it20p) v(xdut.it20n) v(xdut.it21p) v(xdut.it21n)
tran 100n 3.3m
set wr_singlescale
set wr_vecnames
wrdata stress.txt v(clk) v(dout) v(ovl) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.it10p) v(xdut.it10n) v(xdut.it20p) v(xdut.it20n) v(xdut.it21p) v(xdut.it21n)
.endc

.end
