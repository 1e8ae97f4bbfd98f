HAZLO modulator after an over-range burst
* ------------------------------------------------------------------------------
* burst.spice   Recovery from +150 nA back to +40 nA
* ------------------------------------------------------------------------------
* The input is +40 nA from t = 0, +150 nA from 1 ms to 2 ms, and +40 nA again
* until 5.67 ms, so that 366 periods follow the burst as they follow EN in
* modulator_dc. The overload detector is expected to act during the burst.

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
isp 0 inp pwl(0 20n 1m 20n 1.0001m 75n 2m 75n 2.0001m 20n)
isn inn 0 pwl(0 20n 1m 20n 1.0001m 75n 2m 75n 2.0001m 20n)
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
* See sine.spice for the reltol and trtol of the long runs.
.option method=gear klu reltol=1e-5 trtol=70
.control
set num_threads=1
set numdgt=15
save v(clk) v(dout) v(ovl) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.it10p) v(xdut.it10n) v(xdut.it20p) v(xdut.it20n) v(xdut.it21p) v(xdut.it21n)
tran 100n 5.67m
set wr_singlescale
set wr_vecnames
wrdata burst.txt v(clk) v(dout) v(ovl) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.it10p) v(xdut.it10n) v(xdut.it20p) v(xdut.it20n) v(xdut.it21p) v(xdut.it21n)
.endc

.end
