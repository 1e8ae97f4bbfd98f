HAZLO front-end input-referred noise
* ------------------------------------------------------------------------------
* noise.spice   Front-end noise referred to the sensor current
* ------------------------------------------------------------------------------
* The bias block, loop filter, CMFB and DAC run as after a reset, with the
* DAC held into INP and the sensor drawing the mean 100 nA back, so both input
* nodes carry I_B0 + 50 nA. CLR stays high, so every QFG gate sits at its
* reset level. Run this deck on the netlist from tools/noise.tcl, which puts
* a large inductor between each reset switch and its gate: the gates then
* float in the band as they do in operation.

vavdd avdd 0 {vdd}

* controls, held after the reset
ven   en_src   0 {vdd}
vrst  rst_src  0 0
vclr  clr_src  0 {vdd}
vtie  tie_src  0 0
vtieb tieb_src 0 {vdd}
ren   en_src   en   1k
rrst  rst_src  rst  1k
rclr  clr_src  clr  1k
rtie  tie_src  tie  1k
rtieb tieb_src tieb 1k

* DAC held at 0 (into INP)
vq  q_src  0 0
vqb qb_src 0 {vdd}
rq  q_src  q  1k
rqb qb_src qb 1k

* sensor, -100 nA differential. The .noise gain takes the ac value of every
* source, so 0.5 on each side refers the figures to the differential current.
isp 0 inp dc -50n ac 0.5
isn inn 0 dc -50n ac 0.5
rsp inp 0 1g
rsn inn 0 1g
csp inp 0 0.25p
csn inn 0 0.25p

iref 0 iref 100n
rref iref 0 1g
cref iref 0 1p

xbias avdd 0 en rst iref vs vbd vcd inp inn it10p it10n it20p it20n it21p it21n ic1 ic2 hazlo_bias
xlf   avdd 0 clr tie tieb vs inp inn x1p x1n x2p x2n it10p it10n it20p it20n it21p it21n hazlo_loop_filter
xcmfb avdd 0 clr vs x1p x1n x2p x2n ic1 ic2 hazlo_cmfb
xdac  avdd 0 vbd vcd q qb inp inn hazlo_dac

* ------------------------------------------------------------------------------
* States held at V_S (bench only)
* ------------------------------------------------------------------------------
* The current that the filter drives into X1P and X1N flows through rx1p and
* rx1n, so v(x1p,x1n) is 1 kOhm times the differential output current. The
* second state is held as well, so that it cannot run to a rail.
ehold hold 0 vs 0 1
rx1p  x1p hold 1k noisy=0
rx1n  x1n hold 1k noisy=0
rx2p  x2p hold 1k noisy=0
rx2n  x2n hold 1k noisy=0

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------
* No .option klu here, because KLU breaks .noise.
.control
set num_threads=1
set numdgt=10

* spectrum, ten points a decade from 1 Hz
noise v(x1p,x1n) isp dec 10 1 100k
setplot noise1
let f_20            = frequency[13]
let f_5k            = frequency[37]
let f_gain          = frequency[25]
let gain            = onoise_spectrum / inoise_spectrum / 1k
let gain_noise      = gain[25]
let density_20hz_pa = 1e12 * inoise_spectrum[13]
let density_5khz_pa = 1e12 * inoise_spectrum[37]
let density_1hz_pa  = 1e12 * inoise_spectrum[0]
echo "f_20_hz         = $&f_20"
echo "f_5k_hz         = $&f_5k"
echo "f_gain_hz       = $&f_gain"
echo "gain_noise      = $&gain_noise"
echo "density_1hz_pa  = $&density_1hz_pa"
echo "density_20hz_pa = $&density_20hz_pa"
echo "density_5khz_pa = $&density_5khz_pa"

* band, with each device's total; its integrated plot is noise4
noise v(x1p,x1n) isp dec 20 12.2 781.25 1
setplot noise4
let noise_pa_rms     = 1e12 * inoise_total
let noise_density_pa = noise_pa_rms / sqrt(781.25 - 12.2)
echo "noise_pa_rms     = $&noise_pa_rms"
echo "noise_density_pa = $&noise_density_pa"
echo "begin device totals"
print all
echo "end device totals"
.endc

.end
