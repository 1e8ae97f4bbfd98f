HAZLO supply power and power-down current
* ------------------------------------------------------------------------------
* supply.spice   Burst power, then power-down current after EN falls
* ------------------------------------------------------------------------------
* A 0.6 ms burst at +40 nA. Power counts I(AVDD) and the IREF current, both at
* AVDD, over the last 0.2 ms. EN, IREF and the sensor current then go to zero,
* and the power-down current is I(AVDD) from 0.2 ms to 0.3 ms later, so it
* sees the charge that the burst left behind. Before the burst, the operating
* point with EN low gives the current of a part that powers up disabled
* (op_current_na, printed only: the comparator's decision latch has no
* defined state there yet, note comparator_en_low).

.include spice/hazlo_modulator.spice

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}

vclk clk_src 0 pulse(0 {vdd} 5u 5n 5n 4.995u 10u)
ven  en_src  0 pwl(0 0 1u 0 1.005u {vdd} 601u {vdd} 601.005u 0)
vrst rst_src 0 pwl(0 0 1u 0 1.005u {vdd} 51u {vdd} 51.005u 0)
rclk clk_src clk 1k
ren  en_src  en  1k
rrst rst_src rst 1k

* sensor, on until EN falls
isp 0 inp pwl(0 20n 601u 20n 601.005u 0)
isn inn 0 pwl(0 20n 601u 20n 601.005u 0)
rsp inp 0 1g
rsn inn 0 1g
csp inp 0 0.25p
csn inn 0 0.25p

iref 0 iref pwl(0 0 1u 0 1.005u 100n 601u 100n 601.005u 0)
rref iref 0 1g
cref iref 0 1p

xdut avdd 0 inp inn iref clk en rst dout ovl hazlo_modulator
xload 0 dout 0 0 dvdd dvdd qload sky130_fd_sc_hd__dfxtp_1
cdout dout 0 20f

* At the default reltol the solver now and then resolves the comparator's
* regeneration the wrong way (once with 59 mV at its input), so the
* modulator benches run ten times tighter.
.option method=gear klu reltol=1e-4
.control
set num_threads=1
set numdgt=12
op
let op_current_na = -1e9 * i(vavdd)
echo "op_current_na = $&op_current_na"
save i(vavdd) v(avdd) v(clk) v(dout) v(xdut.q) v(ovl)
tran 100n 901u
meas tran supply_on avg i(vavdd) from=401u to=601u
meas tran supply_off avg i(vavdd) from=801u to=901u
meas tran vdd_avg avg v(avdd) from=401u to=601u
let power_uw = 1e6 * vdd_avg * (100n - supply_on)
let pd_current_na = -1e9 * supply_off
echo "power_uw = $&power_uw"
echo "pd_current_na = $&pd_current_na"
set wr_singlescale
set wr_vecnames
wrdata stream.txt v(clk) v(dout) v(xdut.q) v(ovl)
.endc

.end
