* ------------------------------------------------------------------------------
* loop_filter_slice.spice   Slice and controls of the loop_filter testbenches
* ------------------------------------------------------------------------------
* tb/loop_filter.spice (0 nA) and tb/loop_filter_40.spice (+40 nA) include
* this file; each operating point is a testbench of its own, so that the two
* run side by side and each run holds six or seven slices.
*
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
