* ------------------------------------------------------------------------------
* hazlo_overload.spice   Overload detector on runs of equal DOUT bits
* ------------------------------------------------------------------------------
* Each run counter is a switched-capacitor staircase. A small capacitor is
* charged to AVDD while CLK is high and shares its charge with a hold
* capacitor while CLK is low, so the hold capacitor climbs towards AVDD by a
* fixed fraction per equal bit and is cleared by the other bit. An inverter
* on each hold capacitor sets the latch that drives OVL, and a third, faster
* staircase counts the periods of the clear and resets the latch. Nominally
* the detector acts at the 56th equal bit and holds OVL for five periods.

.subckt hazlo_overload AVDD AVSS CLK EN RST DOUT RSTI OVL

* ------------------------------------------------------------------------------
* Clock gate and input inverters
* ------------------------------------------------------------------------------

* Every PMOS has L of at least 0.5. Its off current at the fast corner is then
* 2 pA, against 1.2 nA at L 0.15, which adds half a step a period to a count.
* min size, CLK nearest AVSS, clk_b held high with EN low
XMCKP1   clk_b         EN            AVDD          AVDD  sky130_fd_pr__pfet_01v8  L=0.5  W=0.42  nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
XMCKP2   clk_b         CLK           AVDD          AVDD  sky130_fd_pr__pfet_01v8  L=0.5  W=0.42  nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
XMCKN1   clk_b         EN            clk_stack     AVSS  sky130_fd_pr__nfet_01v8  L=0.15 W=0.42  nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
XMCKN2   clk_stack     CLK           AVSS          AVSS  sky130_fd_pr__nfet_01v8  L=0.15 W=0.42  nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
* min size, logic
XMDIP    dout_b        DOUT          AVDD          AVDD  sky130_fd_pr__pfet_01v8  L=0.5  W=0.42  nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
XMDIN    dout_b        DOUT          AVSS          AVSS  sky130_fd_pr__nfet_01v8  L=0.15 W=0.42  nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
XMRIP    rst_b         RST           AVDD          AVDD  sky130_fd_pr__pfet_01v8  L=0.5  W=0.42  nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
XMRIN    rst_b         RST           AVSS          AVSS  sky130_fd_pr__nfet_01v8  L=0.15 W=0.42  nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
XMEIP    en_b          EN            AVDD          AVDD  sky130_fd_pr__pfet_01v8  L=0.5  W=0.42  nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
XMEIN    en_b          EN            AVSS          AVSS  sky130_fd_pr__nfet_01v8  L=0.15 W=0.42  nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1

* ------------------------------------------------------------------------------
* Run counters of ones and zeros
* ------------------------------------------------------------------------------

* min size, for least charge injection
XMCHG    sample        clk_b         AVDD          AVDD  sky130_fd_pr__pfet_01v8  L=0.5  W=0.42  nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
XMSHR    sample        clk_b         share         AVSS  sky130_fd_pr__nfet_01v8  L=0.15 W=0.42  nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
XMSL1    share         DOUT          count_one     AVSS  sky130_fd_pr__nfet_01v8  L=0.15 W=0.42  nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
XMSL0    share         dout_b        count_zero    AVSS  sky130_fd_pr__nfet_01v8  L=0.15 W=0.42  nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
* L 1 against leakage, still clears 1 pF within 0.1 us
XMDS1    count_one     dout_b        AVSS          AVSS  sky130_fd_pr__nfet_01v8  L=1    W=0.42  nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
XMDS0    count_zero    DOUT          AVSS          AVSS  sky130_fd_pr__nfet_01v8  L=1    W=0.42  nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
XMHD1    share         RSTI          AVSS          AVSS  sky130_fd_pr__nfet_01v8  L=1    W=0.42  nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
XMHD2    share         en_b          AVSS          AVSS  sky130_fd_pr__nfet_01v8  L=1    W=0.42  nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
* 6.7 fF plus about 2 fF of junctions and wire, 56 bits against 1 pF
XCS      sample        AVSS                              sky130_fd_pr__cap_mim_m3_1  W=1.68  L=1.68  MF=1 m=1
XCH1     count_one     AVSS                              sky130_fd_pr__cap_mim_m3_1  W=22    L=22    MF=1 m=1
XCH0     count_zero    AVSS                              sky130_fd_pr__cap_mim_m3_1  W=22    L=22    MF=1 m=1

* ------------------------------------------------------------------------------
* Thresholds and latch
* ------------------------------------------------------------------------------

* equal 0.42/1 devices, trip point 0.381 to 0.383 AVDD at the three corners
XMT1P    full_one_b    count_one     AVDD          AVDD  sky130_fd_pr__pfet_01v8  L=1    W=0.42  nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
XMT1N    full_one_b    count_one     AVSS          AVSS  sky130_fd_pr__nfet_01v8  L=1    W=0.42  nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
XMT0P    full_zero_b   count_zero    AVDD          AVDD  sky130_fd_pr__pfet_01v8  L=1    W=0.42  nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
XMT0N    full_zero_b   count_zero    AVSS          AVSS  sky130_fd_pr__nfet_01v8  L=1    W=0.42  nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
* set side, min size
XMLSP1   state         full_one_b    AVDD          AVDD  sky130_fd_pr__pfet_01v8  L=0.5  W=0.42  nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
XMLSP2   state         full_zero_b   AVDD          AVDD  sky130_fd_pr__pfet_01v8  L=0.5  W=0.42  nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
XMLSP3   state         state_b       AVDD          AVDD  sky130_fd_pr__pfet_01v8  L=0.5  W=0.42  nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
XMLSN1   state         full_one_b    set_stack1    AVSS  sky130_fd_pr__nfet_01v8  L=0.15 W=0.42  nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
XMLSN2   set_stack1    full_zero_b   set_stack2    AVSS  sky130_fd_pr__nfet_01v8  L=0.15 W=0.42  nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
XMLSN3   set_stack2    state_b       AVSS          AVSS  sky130_fd_pr__nfet_01v8  L=0.15 W=0.42  nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
* reset side, min size
XMLRP1   state_b       clear_done_b  AVDD          AVDD  sky130_fd_pr__pfet_01v8  L=0.5  W=0.42  nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
XMLRP2   state_b       EN            AVDD          AVDD  sky130_fd_pr__pfet_01v8  L=0.5  W=0.42  nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
XMLRP3   state_b       rst_b         AVDD          AVDD  sky130_fd_pr__pfet_01v8  L=0.5  W=0.42  nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
XMLRP4   state_b       state         AVDD          AVDD  sky130_fd_pr__pfet_01v8  L=0.5  W=0.42  nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
XMLRN1   state_b       clear_done_b  reset_stack1  AVSS  sky130_fd_pr__nfet_01v8  L=0.15 W=0.42  nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
XMLRN2   reset_stack1  EN            reset_stack2  AVSS  sky130_fd_pr__nfet_01v8  L=0.15 W=0.42  nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
XMLRN3   reset_stack2  rst_b         reset_stack3  AVSS  sky130_fd_pr__nfet_01v8  L=0.15 W=0.42  nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
XMLRN4   reset_stack3  state         AVSS          AVSS  sky130_fd_pr__nfet_01v8  L=0.15 W=0.42  nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1

* 20 fF on each latch node, against about 2 fF of its own devices and wire:
* with only those, the solver once settled the latch on its other state in
* one 3 ns step while nothing drove it (note overload_latch)
XCL1     state         AVSS                              sky130_fd_pr__cap_mim_m3_1  W=3.2   L=3.2   MF=1 m=1
XCL0     state_b       AVSS                              sky130_fd_pr__cap_mim_m3_1  W=3.2   L=3.2   MF=1 m=1

* ------------------------------------------------------------------------------
* Clear counter
* ------------------------------------------------------------------------------

* six shares cross the threshold, so OVL stays high for five periods
XMCHG3   clear_sample  clk_b         AVDD          AVDD  sky130_fd_pr__pfet_01v8  L=0.5  W=0.42  nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
XMSHR3   clear_sample  clk_b         clear_share   AVSS  sky130_fd_pr__nfet_01v8  L=0.15 W=0.42  nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
XMSL3    clear_share   OVL           clear_count   AVSS  sky130_fd_pr__nfet_01v8  L=0.15 W=0.42  nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
* L 1, so the latch settles before the reset input returns
XMDS3    clear_count   state_b       AVSS          AVSS  sky130_fd_pr__nfet_01v8  L=1    W=0.42  nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
XCS3     clear_sample  AVSS                              sky130_fd_pr__cap_mim_m3_1  W=2.44  L=2.44  MF=1 m=1
XCH3     clear_count   AVSS                              sky130_fd_pr__cap_mim_m3_1  W=9     L=9     MF=1 m=1
* threshold as on the run counters
XMT3P    clear_done_b  clear_count   AVDD          AVDD  sky130_fd_pr__pfet_01v8  L=1    W=0.42  nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
XMT3N    clear_done_b  clear_count   AVSS          AVSS  sky130_fd_pr__nfet_01v8  L=1    W=0.42  nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------

* min size, logic
XMOVP    OVL           state_b       AVDD          AVDD  sky130_fd_pr__pfet_01v8  L=0.5  W=0.42  nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
XMOVN    OVL           state_b       AVSS          AVSS  sky130_fd_pr__nfet_01v8  L=0.15 W=0.42  nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
XMRSP1   RSTI          rst_b         AVDD          AVDD  sky130_fd_pr__pfet_01v8  L=0.5  W=0.42  nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
XMRSP2   RSTI          state_b       AVDD          AVDD  sky130_fd_pr__pfet_01v8  L=0.5  W=0.42  nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
XMRSN1   RSTI          rst_b         rsti_stack    AVSS  sky130_fd_pr__nfet_01v8  L=0.15 W=0.42  nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
XMRSN2   rsti_stack    state_b       AVSS          AVSS  sky130_fd_pr__nfet_01v8  L=0.15 W=0.42  nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1

* ------------------------------------------------------------------------------
* Estimated wire loads, to be replaced by extraction
* ------------------------------------------------------------------------------

Cw1      clk_b         AVSS  5f
Cw2      dout_b        AVSS  2f
Cw3      rst_b         AVSS  2f
Cw4      en_b          AVSS  2f
Cw5      sample        AVSS  1f
Cw6      share         AVSS  1f
Cw7      count_one     AVSS  2f
Cw8      count_zero    AVSS  2f
Cw9      full_one_b    AVSS  1f
Cw10     full_zero_b   AVSS  1f
Cw11     state         AVSS  1f
Cw12     state_b       AVSS  2f
Cw13     clear_sample  AVSS  1f
Cw14     clear_share   AVSS  1f
Cw15     clear_count   AVSS  1f
Cw16     clear_done_b  AVSS  1f
Cw17     OVL           AVSS  3f
Cw18     RSTI          AVSS  3f

.ends hazlo_overload
