HAZLO first integrator transfer and state limits
* ------------------------------------------------------------------------------
* transfer.spice   Expanded-current transfer and state limits
* ------------------------------------------------------------------------------
* Four copies of the bias block, loop filter, CMFB and DAC, each with its
* states held by bench sources, so that the current each source absorbs is
* the current that the loop filter feeds its state.
*
*   zero, one   DAC held at 0 (into INP) or 1 (into INN), states at V_S, the
*               sensor current stepped from -90 to +90 nA
*   first       X1P at V_S + u and X1N at V_S - u, u stepped from 0 to 0.4 V
*   second      the same on X2P and X2N
*   scale       X1P alone at V_S + u, X1N at V_S
*
* In the first and second copies the sensor's -100 nA cancels the DAC's
* 100 nA on INP, so both input nodes carry I_B0 + 50 nA. While the
* translinear loops hold, the currents into X1P and X1N are zero there for
* every u, because the G10 output and the cross-coupled CMFB discharge both
* scale as exp(-w u / n U_T); a current that appears is a loop leaving its
* region. In the scale copy only the discharge of X1N moves, as
* I_C1 exp(w u / n U_T), which gives n U_T / w of the state devices.
* tools/transfer.tcl reads the windows.

* ------------------------------------------------------------------------------
* Copy: bias, loop filter, CMFB and DAC
* ------------------------------------------------------------------------------
* q is the level of Q: 0 steers the DAC into INP, vdd into INN.
.subckt front en rst clr tie tieb inp inn x1p x1n x2p x2n vs it10p it10n
+ it20p it20n it21p it21n params: q=0
vavdd avdd 0 {vdd}

vq  q_src  0 {q}
vqb qb_src 0 {vdd-q}
rq  q_src  q  1k
rqb qb_src qb 1k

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
.ends front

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

* CLR as the comparator block makes it: high through power-down
vclr clr_src 0 pwl(0 {vdd} 51u {vdd} 51.005u 0)
rclr clr_src clr 1k

* Sensor staircase, half on each pin: -90 to +90 nA in 30 nA steps of 50 us
* from 60 us, long enough for the input node to settle at 15 nA
vsense sense 0 pwl(0u -45n 60u -45n 110u -45n 111u -30n 160u -30n 161u -15n
+ 210u -15n 211u 0n 260u 0n 261u 15n 310u 15n 311u 30n 360u 30n 361u 45n)

* State staircase: 0 to 0.4 V in 50 mV steps of 20 us from 60 us
vswing swing 0 pwl(0 0 80u 0 81u 0.05 100u 0.05 101u 0.1 120u 0.1 121u 0.15
+ 140u 0.15 141u 0.2 160u 0.2 161u 0.25 180u 0.25 181u 0.3 200u 0.3 201u 0.35
+ 220u 0.35 221u 0.4)

* ------------------------------------------------------------------------------
* Copies and their holds
* ------------------------------------------------------------------------------
xzero  en rst clr tie tieb inp_z inn_z x1p_z x1n_z x2p_z x2n_z vs_z
+      it10p_z it10n_z it20p_z it20n_z it21p_z it21n_z front q=0
bsp_z 0 inp_z i = v(sense)
bsn_z inn_z 0 i = v(sense)
bh1p_z h1p_z 0 v = v(vs_z)
bh1n_z h1n_z 0 v = v(vs_z)
bh2p_z h2p_z 0 v = v(vs_z)
bh2n_z h2n_z 0 v = v(vs_z)
va1p_z h1p_z x1p_z 0
va1n_z h1n_z x1n_z 0
va2p_z h2p_z x2p_z 0
va2n_z h2n_z x2n_z 0

xone   en rst clr tie tieb inp_o inn_o x1p_o x1n_o x2p_o x2n_o vs_o
+      it10p_o it10n_o it20p_o it20n_o it21p_o it21n_o front q={vdd}
bsp_o 0 inp_o i = v(sense)
bsn_o inn_o 0 i = v(sense)
bh1p_o h1p_o 0 v = v(vs_o)
bh1n_o h1n_o 0 v = v(vs_o)
bh2p_o h2p_o 0 v = v(vs_o)
bh2n_o h2n_o 0 v = v(vs_o)
va1p_o h1p_o x1p_o 0
va1n_o h1n_o x1n_o 0
va2p_o h2p_o x2p_o 0
va2n_o h2n_o x2n_o 0

xfirst en rst clr tie tieb inp_f inn_f x1p_f x1n_f x2p_f x2n_f vs_f
+      it10p_f it10n_f it20p_f it20n_f it21p_f it21n_f front q=0
isp_f 0 inp_f -50n
isn_f inn_f 0 -50n
bh1p_f h1p_f 0 v = v(vs_f) + v(swing)
bh1n_f h1n_f 0 v = v(vs_f) - v(swing)
bh2p_f h2p_f 0 v = v(vs_f)
bh2n_f h2n_f 0 v = v(vs_f)
va1p_f h1p_f x1p_f 0
va1n_f h1n_f x1n_f 0
va2p_f h2p_f x2p_f 0
va2n_f h2n_f x2n_f 0

xsecond en rst clr tie tieb inp_s inn_s x1p_s x1n_s x2p_s x2n_s vs_s
+      it10p_s it10n_s it20p_s it20n_s it21p_s it21n_s front q=0
isp_s 0 inp_s -50n
isn_s inn_s 0 -50n
bh1p_s h1p_s 0 v = v(vs_s)
bh1n_s h1n_s 0 v = v(vs_s)
bh2p_s h2p_s 0 v = v(vs_s) + v(swing)
bh2n_s h2n_s 0 v = v(vs_s) - v(swing)
va1p_s h1p_s x1p_s 0
va1n_s h1n_s x1n_s 0
va2p_s h2p_s x2p_s 0
va2n_s h2n_s x2n_s 0

xscale en rst clr tie tieb inp_c inn_c x1p_c x1n_c x2p_c x2n_c vs_c
+      it10p_c it10n_c it20p_c it20n_c it21p_c it21n_c front q=0
isp_c 0 inp_c -50n
isn_c inn_c 0 -50n
bh1p_c h1p_c 0 v = v(vs_c) + v(swing)
bh1n_c h1n_c 0 v = v(vs_c)
bh2p_c h2p_c 0 v = v(vs_c)
bh2n_c h2n_c 0 v = v(vs_c)
va1p_c h1p_c x1p_c 0
va1n_c h1n_c x1n_c 0
va2p_c h2p_c x2p_c 0
va2n_c h2n_c x2n_c 0

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.option method=gear klu
.control
set num_threads=1
set numdgt=12
save v(sense) v(swing)
save v(inp_z) v(inn_z) i(v.xzero.vb0p) i(v.xzero.vb0n) i(v.xzero.vdacp) i(v.xzero.vdacn)
save i(va1p_z) i(va1n_z)
save v(inp_o) v(inn_o) i(v.xone.vb0p) i(v.xone.vb0n) i(v.xone.vdacp) i(v.xone.vdacn)
save i(va1p_o) i(va1n_o)
save i(va1p_f) i(va1n_f) v(it10p_f) v(it10n_f)
save i(va2p_s) i(va2n_s) v(it20p_s) v(it20n_s) v(it21p_s) v(it21n_s)
save i(va1n_c)
tran 100n 412u

* Node currents less the 1 GOhm of the source
let node_p_z = i(v.xzero.vb0p) + i(v.xzero.vdacp) + v(sense) - v(inp_z) / 1e9
let node_n_z = i(v.xzero.vb0n) + i(v.xzero.vdacn) - v(sense) - v(inn_z) / 1e9
let node_p_o = i(v.xone.vb0p) + i(v.xone.vdacp) + v(sense) - v(inp_o) / 1e9
let node_n_o = i(v.xone.vb0n) + i(v.xone.vdacn) - v(sense) - v(inn_o) / 1e9

* Currents that the loop filter feeds each state
let feed_p_z = -i(va1p_z)
let feed_n_z = -i(va1n_z)
let feed_p_o = -i(va1p_o)
let feed_n_o = -i(va1n_o)
let feed1_p = -i(va1p_f)
let feed1_n = -i(va1n_f)
let feed2_p = -i(va2p_s)
let feed2_n = -i(va2n_s)
let scale_n = -i(va1n_c)
let dac_z = i(v.xzero.vdacp)
let dac_o = i(v.xone.vdacn)

set wr_singlescale
set wr_vecnames
wrdata transfer.txt v(sense) v(swing) v(inp_z) v(inn_z) node_p_z node_n_z feed_p_z feed_n_z
+ dac_z v(inp_o) v(inn_o) node_p_o node_n_o feed_p_o feed_n_o dac_o
+ feed1_p feed1_n v(it10p_f) v(it10n_f) feed2_p feed2_n v(it20p_s) v(it20n_s) v(it21p_s) v(it21n_s)
+ scale_n
.endc

.end
