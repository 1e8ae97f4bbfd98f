.. ----------------------------------------------------------------------------
.. qfg_coupling.rst   QFG input coupling of the drawn loop filter
.. ----------------------------------------------------------------------------

QFG input coupling of the drawn loop filter
===========================================

1 Coupling
----------

Every QFG device of the loop filter carries two equal MIM inputs, A and B, on
its gate. In weak inversion its drain current is

::

   I = I0 exp((w_A V_A + w_B V_B) / (n U_T))

   w_k = (C_in + C_w,k) / C_T
   C_T = 2 C_in + C_w + C_gg

where C_in is the MIM of one input, C_w is all wiring capacitance that the
extraction puts on the gate, C_w,k is the part of it to the net of input k,
and C_gg is the device's own gate capacitance. Wiring to an input net adds to
that input's coupling, and the rest of C_w, like C_gg, only divides it. The
reset switch adds less than 0.3 fF (its drain junction, which now faces the B
net) and is left out.

The coupling must be equal across the devices of each translinear loop.
A node voltage that two devices read with different w maps onto two current
scales, so the loop returns a power of its input current in place of the
ratio that it is meant to form. Because each integrator's gain also scales
with w, a lower w in one stage slows that integrator and moves the loop
coefficients away from those of the design.

2 Method
--------

The wiring comes from the drawn layout. `signoff extract
signoff/hazlo_loop_filter.toml` extracts build/layout/hazlo_loop_filter.gds
with Magic (capacitance only) into build/extracted/hazlo_loop_filter.spice,
and the figures of Sections 3 and 4 are printed by

::

   tclsh tools/qfg_parasitics.tcl build/extracted/hazlo_loop_filter.spice \
       -cell hazlo_loop_filter \
       -device 'g00 758.7 g10b 706.2 g10o 706.2 g20b 148.3 g20o 148.3 g21b 140.6 g21o 140.6'

The layout and schematic are those of this revision, with the switch bodies
on their B nets and the second-stage inputs trimmed as Section 4 describes.
The figures were first taken with C1P and C1N at 47.6 x 47.6 um. When those
went back to 54.5 x 54.5 um, the same commands were run again, and each w and
C_w of Section 3 came out unchanged. The figures before the trim come from the
same commands on the layout and schematic with 8.3 um inputs. On both, DRC
and LVS pass in `signoff run signoff/hazlo_loop_filter.toml --only drc,lvs`,
and on the trimmed one the planted fault input_unit_net is caught by LVS
(`--only faults`).

C_gg is cgg of the kit's nfet_01v8 model at tt and 27 C, from ngspice
operating points of one drawn finger (W = 10 um and L = 5 um in the first
stage, W = 5 um and L = 2 um in the second) at a quarter of the device's bias
current and V_DS = 0.5 V. That deck is a scratch file and is not kept in the
repository. The table gives the bias current and C_gg of each device, for the
four fingers together.

.. list-table::
   :header-rows: 1

   * - Device
     - Bias current (nA)
     - C_gg (fF)
   * - G00
     - 110, the mean input node current I_B0 + I_DAC/2
     - 758.7
   * - G10B, G10O
     - 50 (I_T10)
     - 706.2
   * - G20B, G20O
     - 90
     - 148.3
   * - G21B, G21O
     - 50
     - 140.6

C_gg grows by about 6.5 % for each doubling of the current, which lowers w by
about 2 %, so the figures hold at the bias currents. V_DS from 0.3 to 0.8 V
moves C_gg by less than 1 %.

3 Coupling of every gate
------------------------

The table lists each gate of the extracted layout after the trim. For G00
the B input is AVSS, so only w_A acts.

.. list-table::
   :header-rows: 1

   * - Gate
     - A
     - B
     - C_in (fF)
     - C_w (fF)
     - C_w to A and B (fF)
     - C_gg (fF)
     - w_A
     - w_B
   * - G00P
     - INP
     - AVSS
     - 743.7
     - 131.9
     - 121.2
     - 758.7
     - 0.3309
     - 0.3455
   * - G00N
     - INN
     - AVSS
     - 743.7
     - 130.7
     - 121.2
     - 758.7
     - 0.3311
     - 0.3457
   * - G10BP
     - X1P
     - IT10P
     - 743.7
     - 130.3
     - 80.8
     - 706.2
     - 0.3362
     - 0.3386
   * - G10BN
     - X1N
     - IT10N
     - 743.7
     - 129.3
     - 80.7
     - 706.2
     - 0.3363
     - 0.3387
   * - G10OP
     - INP
     - IT10P
     - 743.7
     - 129.5
     - 77.7
     - 706.2
     - 0.3363
     - 0.3374
   * - G10ON
     - INN
     - IT10N
     - 743.7
     - 128.7
     - 77.6
     - 706.2
     - 0.3365
     - 0.3374
   * - G20BP
     - X2P
     - IT20P
     - 164.9
     - 52.6
     - 23.3
     - 148.3
     - 0.3301
     - 0.3353
   * - G20BN
     - X2N
     - IT20N
     - 164.9
     - 51.7
     - 23.3
     - 148.3
     - 0.3306
     - 0.3358
   * - G20OP
     - INP
     - IT20P
     - 164.9
     - 52.1
     - 21.6
     - 148.3
     - 0.3302
     - 0.3327
   * - G20ON
     - INN
     - IT20N
     - 164.9
     - 51.6
     - 21.6
     - 148.3
     - 0.3305
     - 0.3329
   * - G21BP
     - X2P
     - IT21P
     - 164.9
     - 52.2
     - 23.1
     - 140.6
     - 0.3352
     - 0.3401
   * - G21BN
     - X2N
     - IT21N
     - 164.9
     - 50.6
     - 23.0
     - 140.6
     - 0.3362
     - 0.3411
   * - G21OP
     - X1P
     - IT21P
     - 164.9
     - 51.5
     - 21.9
     - 140.6
     - 0.3358
     - 0.3382
   * - G21ON
     - X1N
     - IT21N
     - 164.9
     - 50.3
     - 21.9
     - 140.6
     - 0.3365
     - 0.3388

Most of the wiring on each gate goes to AVSS and to the gate's own input nets,
whose top plates and m4 lines lie over and beside its bottom plate.
Neighbouring gates add up to 6 fF each.

The next table gives the p - n difference of each pair, as a share of w.
The P gates carry 0.6 to 1.6 fF more wiring than their N partners, mostly to
neighbouring gates and AVSS.

.. list-table::
   :header-rows: 1

   * - Pair
     - w_A, p - n
     - w_B, p - n
     - C_w, p - n (fF)
   * - G00
     - -0.05 %
     - -0.05 %
     - +1.22
   * - G10B
     - -0.04 %
     - -0.03 %
     - +0.96
   * - G10O
     - -0.03 %
     - -0.02 %
     - +0.74
   * - G20B
     - -0.17 %
     - -0.15 %
     - +0.85
   * - G20O
     - -0.11 %
     - -0.09 %
     - +0.57
   * - G21B
     - -0.29 %
     - -0.29 %
     - +1.62
   * - G21O
     - -0.23 %
     - -0.18 %
     - +1.17

4 Translinear loops and the trim
--------------------------------

Each net that more than one device reads must reach them with the same w.
The input is read by G00, G10O and G20O, state 1 by G10B and G21O, state 2
by G20B and G21B, and each bias node by the two devices of its pair. With
the second-stage inputs at 8.3 x 8.3 um (147.2 fF), the second stage sat
about 4 % below the first, because its wiring is a larger share of its
smaller gate. The second-stage inputs (C20BPA to C21ONB, 16 MIMs) were
therefore trimmed to 8.8 x 8.8 um (164.9 fF) in the schematic, drawn as two
4.4 x 8.8 um units. This brings G20O onto G00 for the input and G21O onto
G10B for state 1. The trim grows the layout from 94407 to 95567 um^2, still
below the 97777 um^2 that it took with the larger C1, and DRC and LVS stay
clean.

The table gives the mean of both halves for every shared net, before and
after the trim, from the extraction of each layout with the same C_gg.

.. list-table::
   :header-rows: 1

   * - Net
     - Readers
     - w before
     - Spread before
     - w after
     - Spread after
   * - IN
     - G00, G10O, G20O
     - 0.3310, 0.3364, 0.3180
     - 5.6 %
     - 0.3310, 0.3364, 0.3303
     - 1.8 %
   * - X1
     - G10B, G21O
     - 0.3363, 0.3240
     - 3.7 %
     - 0.3363, 0.3361
     - 0.04 %
   * - X2
     - G20B, G21B
     - 0.3180, 0.3235
     - 1.7 %
     - 0.3303, 0.3357
     - 1.6 %
   * - IT10
     - G10B, G10O
     - 0.3387, 0.3374
     - 0.4 %
     - 0.3387, 0.3374
     - 0.4 %
   * - IT20
     - G20B, G20O
     - 0.3236, 0.3205
     - 0.9 %
     - 0.3356, 0.3328
     - 0.8 %
   * - IT21
     - G21B, G21O
     - 0.3287, 0.3265
     - 0.7 %
     - 0.3406, 0.3385
     - 0.6 %

The spreads that remain come from bias currents, not from wiring. G10O runs
at less than half the current of G00, and G21B at about half that of G20B,
so their C_gg is lower and their w higher. Closing the first gap would take
a larger G00 input, which would load the input node that sets the speed of
the loop, or a smaller G10O input, which would open the same gap on IT10.
Both stay as drawn.

5 Limits
--------

When this section was first written no testbench had been run on the
trimmed layout; every bench of signoff/hazlo.toml and
signoff/hazlo_loop_filter.toml now simulates its extraction, and the
datasheet gives their figures. The coupling figures hold at tt and 27 C
only.

The trim compensates the drawn wiring, so a run on the schematic alone
(`--schematic`) now gives the second stage a w about 4 % above the first
(0.345 and 0.351 against 0.331 and 0.339). Every bench of signoff/hazlo.toml
simulates the extraction, where the stages agree.

The CMFB devices are schematic only. By the same model at their reference
currents of 50 and 140 nA their w is 0.338 and 0.327, and their own wiring
will lower it once they are drawn.

6 Coupling to the control nets
------------------------------

A clocked net that couples unequally into the P and N gate of a pair steps
their difference at every edge. The same extraction, printed with

::

   tclsh tools/qfg_parasitics.tcl build/extracted/hazlo_loop_filter.spice \
       -cell hazlo_loop_filter -nets 'clr tie tieb'

gives each gate's wiring capacitance to CLR, TIE and TIEB (the layout of
this revision, read for this section):

.. list-table::
   :header-rows: 1

   * - Gates
     - To CLR, P and N (fF)
     - To TIE (fF)
     - To TIEB (fF)
     - P - N (fF)
   * - G00, G10B, G10O
     - 0.0314 each
     - 0
     - 0
     - 0
   * - G20B, G20O, G21B, G21O
     - 0.0227 each
     - 0
     - 0
     - 0

The only wire coupling is the CLR tab of each gate's own reset switch, equal
on P and N to the fourth decimal. The reset switch's own gate-to-drain
overlap is device capacitance, which the extraction leaves to the
transistor model and the testbenches simulate; it was not computed for this
table, and it is alike on both halves because the switches are drawn alike. TIE and
TIEB switch the input nodes' ties and reach no QFG gate in the drawn cell.
CLK does not enter the drawn loop filter: it is wired in the comparator and
overload blocks, which are schematic, so its coupling to the gates is not
in this extraction and is not estimated here.
