HAZLO modulator at +40 nA for 1100 periods
* ------------------------------------------------------------------------------
* dc_long.spice   Modulator at +40 nA for 1100 periods
* ------------------------------------------------------------------------------
* The modulator_dc case run three times as long, to see whether a 64-period
* mean leaves the wake-up band late in the record.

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
* Run
* ------------------------------------------------------------------------------
* See sine.spice for the reltol and trtol of the long runs.
.option method=gear klu reltol=1e-5 trtol=70
.control
set num_threads=1
set numdgt=15
save v(clk) v(dout) v(xdut.q) v(ovl)
tran 100n 11.005m
set wr_singlescale
set wr_vecnames
wrdata stream.txt v(clk) v(dout) v(xdut.q) v(ovl)
.endc

.end
