HAZLO modulator with a -3 dBFS sine at 122.07 Hz
* ------------------------------------------------------------------------------
* sine.spice   Modulator at -3 dBFS and 122.07 Hz, 8292 periods
* ------------------------------------------------------------------------------
* 122.0703125 Hz is bin 10 of an 8192-point transform at 100 kHz. The sine
* runs from t = 0 with 35.36 nA on each pin (70.71 nA differential peak). The
* first 100 periods cover the wake-up and are left out of the spectrum.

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
* Sensor
* ------------------------------------------------------------------------------
isp 0 inp sin(0 35.355n 122.0703125)
isn inn 0 sin(0 35.355n 122.0703125)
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
* Long runs: Newton at reltol 1e-5 holds the charge of the floating QFG gates
* (the solver loses 66 to 74 mV of a pair's p - n difference per 100 ms at
* 1e-4, 5 to 11 mV at 1e-5), and trtol 70 keeps the truncation-error control
* where reltol 1e-4 with the default trtol of 7 puts it, so a run takes about
* 11 % longer than at 1e-4 and not twice as long (3 ms of the sine at typical:
* 467 s against 420 s, with the same number of time points).
.option method=gear klu reltol=1e-5 trtol=70
.control
set num_threads=1
set numdgt=15
save v(clk) v(dout) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) i(vavdd) v(avdd) v(ovl)
tran 100n 82.93m
meas tran x1_min_v min v(xdut.x1p) from=1.001m to=82.93m
meas tran x1_max_v max v(xdut.x1p) from=1.001m to=82.93m
meas tran x2_min_v min v(xdut.x2p) from=1.001m to=82.93m
meas tran x2_max_v max v(xdut.x2p) from=1.001m to=82.93m
meas tran supply avg i(vavdd) from=1.001m to=82.93m
meas tran vdd_avg avg v(avdd) from=1.001m to=82.93m
let run_power_uw = 1e6 * vdd_avg * (100n - supply)
echo "run_power_uw = $&run_power_uw"
set wr_singlescale
set wr_vecnames
wrdata sine.txt v(clk) v(dout) v(ovl)
.endc

.end
