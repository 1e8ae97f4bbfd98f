HAZLO loop filter response around a running modulator
* ------------------------------------------------------------------------------
* loop_filter.spice   Loop filter pulse responses on one bit stream
* ------------------------------------------------------------------------------
* Each operating point has one reference slice that runs as a modulator and
* pulsed slices whose DACs, ties and QFG switches are driven by the
* reference's comparator, so every slice sees the same bits. A pulsed slice
* minus the reference is then the open-loop response of the loop filter
* around a real trajectory. Every slice carries its own comparator on X2, so
* that X2 sees the same load and kickback as in the reference. The outputs of
* the pulsed slices' comparators only show whether they decided alike.
*
* The pulse is 0.2 nA differential for one period from a rising CLK edge, 30
* or more periods after RST falls. At 0 nA the bit pattern repeats every four
* periods and four pulse times cover it; at +40 nA it does not repeat and
* six pulse times are averaged, because a pulse whose comparator decides
* otherwise than the reference's is left out. One slice at 0 nA gets 0.4 nA, to show
* that the response is linear. tools/loop_response.tcl defines the figures,
* and its -height must equal pulse in nA.

.param period=10u pulse=0.2n

* ------------------------------------------------------------------------------
* Slice: bias, loop filter, CMFB, DAC and comparator, with its own sources
* ------------------------------------------------------------------------------
* The sensor current is sense (differential), plus height from start for
* one period.
.subckt slice clk en rst clr tie tieb q qb dout clr_out tie_out tieb_out q_out qb_out
+ x1p x1n x2p x2n params: sense=0 start=1 height=0
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}

isp 0 inp pwl(0 {sense/2} {start} {sense/2} {start+5n} {(sense+height)/2}
+ {start+period} {(sense+height)/2} {start+period+5n} {sense/2})
isn inn 0 pwl(0 {sense/2} {start} {sense/2} {start+5n} {(sense+height)/2}
+ {start+period} {(sense+height)/2} {start+period+5n} {sense/2})
rsp inp 0 1g
rsn inn 0 1g
csp inp 0 0.25p
csn inn 0 0.25p

iref 0 iref pwl(0 0 1u 0 1.005u 100n)
rref iref 0 1g
cref iref 0 1p

xbias avdd 0 en rst iref vs vbd vcd inp inn it10p it10n it20p it20n it21p it21n ic1 ic2 hazlo_bias
xlf   avdd 0 clr tie tieb vs inp inn x1p x1n x2p x2n it10p it10n it20p it20n it21p it21n
+     hazlo_loop_filter
xcmfb avdd 0 clr vs x1p x1n x2p x2n ic1 ic2 hazlo_cmfb
xdac  avdd 0 vbd vcd q qb inp inn hazlo_dac
xcmp  avdd 0 clk en rst x2p x2n dout q_out qb_out tie_out tieb_out clr_out hazlo_comparator

xload 0 dout 0 0 dvdd dvdd qload sky130_fd_sc_hd__dfxtp_1
cdout dout 0 20f
.ends slice

* ------------------------------------------------------------------------------
* Controls
* ------------------------------------------------------------------------------
vclk clk_src 0 pulse(0 {vdd} 5u 5n 5n 4.995u 10u)
ven  en_src  0 pwl(0 0 1u 0 1.005u {vdd})
vrst rst_src 0 pwl(0 0 1u 0 1.005u {vdd} 51u {vdd} 51.005u 0)
rclk clk_src clk 1k
ren  en_src  en  1k
rrst rst_src rst 1k

* ------------------------------------------------------------------------------
* 0 nA
* ------------------------------------------------------------------------------
xr0  clk en rst clr0 tie0 tieb0 q0 qb0 dout_r0 clr0 tie0 tieb0 q0 qb0
+    x1p_r0 x1n_r0 x2p_r0 x2n_r0 slice
xa0  clk en rst clr0 tie0 tieb0 q0 qb0 dout_a0 clr_a0 tie_a0 tieb_a0 q_a0 qb_a0
+    x1p_a0 x1n_a0 x2p_a0 x2n_a0 slice start=355u height={pulse}
xb0  clk en rst clr0 tie0 tieb0 q0 qb0 dout_b0 clr_b0 tie_b0 tieb_b0 q_b0 qb_b0
+    x1p_b0 x1n_b0 x2p_b0 x2n_b0 slice start=365u height={pulse}
xc0  clk en rst clr0 tie0 tieb0 q0 qb0 dout_c0 clr_c0 tie_c0 tieb_c0 q_c0 qb_c0
+    x1p_c0 x1n_c0 x2p_c0 x2n_c0 slice start=375u height={pulse}
xd0  clk en rst clr0 tie0 tieb0 q0 qb0 dout_d0 clr_d0 tie_d0 tieb_d0 q_d0 qb_d0
+    x1p_d0 x1n_d0 x2p_d0 x2n_d0 slice start=385u height={pulse}
xw0  clk en rst clr0 tie0 tieb0 q0 qb0 dout_w0 clr_w0 tie_w0 tieb_w0 q_w0 qb_w0
+    x1p_w0 x1n_w0 x2p_w0 x2n_w0 slice start=355u height={2*pulse}

* ------------------------------------------------------------------------------
* +40 nA
* ------------------------------------------------------------------------------
xr40 clk en rst clr40 tie40 tieb40 q40 qb40 dout_r40 clr40 tie40 tieb40 q40 qb40
+    x1p_r40 x1n_r40 x2p_r40 x2n_r40 slice sense=40n
xa40 clk en rst clr40 tie40 tieb40 q40 qb40 dout_a40 clr_a40 tie_a40 tieb_a40 q_a40 qb_a40
+    x1p_a40 x1n_a40 x2p_a40 x2n_a40 slice sense=40n start=355u height={pulse}
xb40 clk en rst clr40 tie40 tieb40 q40 qb40 dout_b40 clr_b40 tie_b40 tieb_b40 q_b40 qb_b40
+    x1p_b40 x1n_b40 x2p_b40 x2n_b40 slice sense=40n start=365u height={pulse}
xc40 clk en rst clr40 tie40 tieb40 q40 qb40 dout_c40 clr_c40 tie_c40 tieb_c40 q_c40 qb_c40
+    x1p_c40 x1n_c40 x2p_c40 x2n_c40 slice sense=40n start=375u height={pulse}
xd40 clk en rst clr40 tie40 tieb40 q40 qb40 dout_d40 clr_d40 tie_d40 tieb_d40 q_d40 qb_d40
+    x1p_d40 x1n_d40 x2p_d40 x2n_d40 slice sense=40n start=385u height={pulse}
xe40 clk en rst clr40 tie40 tieb40 q40 qb40 dout_e40 clr_e40 tie_e40 tieb_e40 q_e40 qb_e40
+    x1p_e40 x1n_e40 x2p_e40 x2n_e40 slice sense=40n start=395u height={pulse}
xf40 clk en rst clr40 tie40 tieb40 q40 qb40 dout_f40 clr_f40 tie_f40 tieb_f40 q_f40 qb_f40
+    x1p_f40 x1n_f40 x2p_f40 x2n_f40 slice sense=40n start=405u height={pulse}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.option method=gear klu
.control
set num_threads=1
set numdgt=12
set zero = ( a0 b0 c0 d0 w0 )
set forty = ( a40 b40 c40 d40 e40 f40 )

save v(clk)
foreach copy r0 r40 $zero $forty
  save v(dout_$copy) v(x1p_$copy) v(x1n_$copy) v(x2p_$copy) v(x2n_$copy)
end
tran 100n 560u

* states of the references, and each copy minus its reference
let v1_r0 = v(x1p_r0) - v(x1n_r0)
let v2_r0 = v(x2p_r0) - v(x2n_r0)
let v1_r40 = v(x1p_r40) - v(x1n_r40)
let v2_r40 = v(x2p_r40) - v(x2n_r40)
set columns = ( v(clk) v(dout_r0) v(dout_r40) v1_r0 v2_r0 v1_r40 v2_r40 )
foreach copy $zero
  let d1_$copy = v(x1p_$copy) - v(x1n_$copy) - v1_r0
  let d2_$copy = v(x2p_$copy) - v(x2n_$copy) - v2_r0
  set columns = ( $columns v(dout_$copy) d1_$copy d2_$copy )
end
foreach copy $forty
  let d1_$copy = v(x1p_$copy) - v(x1n_$copy) - v1_r40
  let d2_$copy = v(x2p_$copy) - v(x2n_$copy) - v2_r40
  set columns = ( $columns v(dout_$copy) d1_$copy d2_$copy )
end

set wr_singlescale
set wr_vecnames
wrdata response.txt $columns
.endc

.end
