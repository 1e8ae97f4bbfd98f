.. ----------------------------------------------------------------------------
.. offset_shares.rst   Offset share of each device group
.. ----------------------------------------------------------------------------

3 Offset shares
---------------

3.1 Method
~~~~~~~~~~

Each group's share comes from the offset testbench with the kit's own
mismatch switched on for that group alone, over the same 64 seeds as the full
run. The kit divides every fet and MIM mismatch term by sqrt(l w mult), and
mult appears nowhere else in those models, so mult = 1e12 on every instance
outside the group scales its mismatch by 1e-6 and leaves each draw in its
place. The runs are exploratory, on scratch netlists made from
build/netlist/ by a script that is not kept in the repository.

Every figure comes from the schematic at the typical corner, with the cells
of commit dd8a162 and the working tree's changes to the bias block and loop
filter. The full run is `signoff sim signoff/hazlo.toml offset --corner
typical --samples 64 -j 2`. Each group run is the same command on a scratch
configuration whose schematic path selects that group's netlists, with
-D group=NAME, and is not kept either.

3.2 Full run
~~~~~~~~~~~~

The table gives the offset over 64 seeds and over the 16 seeds of the offset
row. The uncertainties are one standard error. With no mismatch the offset is
-0.0001 nA, so the mean is only the draw.

.. list-table::
   :header-rows: 1

   * - Seeds
     - Mean (nA)
     - Sigma (nA)
     - abs(mean) + 3 sigma (nA)
   * - 1 to 64
     - +0.18 ± 0.32
     - 2.53 ± 0.22
     - 7.77
   * - 1 to 16 (offset row)
     - +0.78 ± 0.75
     - 2.98 ± 0.55
     - 9.73
   * - 17 to 32, 33 to 48, 49 to 64
     - +0.41, +0.01, -0.47
     - 2.38, 2.05, 2.68
     - 7.55, 6.17, 8.51

At a true sigma of 2.53 nA, a set of 16 seeds reads more than 8 nA in about
half of the cases (a Monte Carlo of the 16-seed figure on Gaussian draws), so
the row's result depends on which draw each device gets.

3.3 Shares
~~~~~~~~~~

The table gives the offset sigma of each group with the others' mismatch off.
Each sigma has a standard error of 9 %. The share is that group's variance
over the sum of the eight groups' variances (6.55 nA^2). The three G10 rows
in italics split the G10 group.

.. list-table::
   :header-rows: 1
   :widths: 18 30 28 10 8

   * - Group
     - Devices
     - Size
     - Sigma (nA)
     - Share (%)
   * - G00 input diodes
     - XM00P, XM00N
     - nfet_01v8 40/5 (200 um^2)
     - 0.84
     - 10.8
   * - G10 pair and output mirror
     - XM10BP/N, XM10OP/N, XMP10DP0/1, XMP10OP0/1, XMP10DN0/1, XMP10ON0/1
     - nfet_01v8 40/5, pfet_01v8 2/20 two in series on each side
     - 2.09
     - 66.5
   * - *G10 bias side*
     - XM10BP/N
     - nfet_01v8 40/5
     - 1.06
     - 17.1
   * - *G10 input side*
     - XM10OP/N
     - nfet_01v8 40/5
     - 0.81
     - 10.1
   * - *G10 mirror*
     - XMP10* (8)
     - pfet_01v8 2/20
     - 1.57
     - 37.8
   * - State-1 CMFB
     - XMC1B, XMC1P, XMC1N
     - nfet_01v8 40/5
     - 1.10
     - 18.4
   * - I_B0 sources
     - XMIB0P_1 to _5, XMIB0N_1 to _5
     - pfet_01v8 4.4/20, five in series
     - 0.25
     - 0.9
   * - I_T10 sources
     - XMIT10P_1 to _5, XMIT10N_1 to _5
     - pfet_01v8 3.5/20, five in series
     - 0.47
     - 3.4
   * - I_C1 source
     - XMIC1_1 to _5
     - pfet_01v8 3.5/20, five in series
     - below 0.001
     - 0.0
   * - DAC
     - every device of hazlo_dac
     - pfet_01v8
     - below 0.001
     - 0.0
   * - Rest
     - 209 devices, the 46 MIM capacitors among them
     -
     - 0.07
     - 0.1

The root-sum-square of the eight groups is 2.56 nA against 2.53 nA measured.
For every seed the sum of the eight group offsets equals the full run's
offset within 0.024 nA rms (0.09 nA at most), so the offset is linear in the
draws. I_C1 is common to both halves, and the DAC's one source is steered to
each input in turn, so the mean of the two DAC states cancels it. The MIM
capacitors alone give 0.001 nA.

3.4 Changes for the aim
~~~~~~~~~~~~~~~~~~~~~~~

The aim of abs(mean) + 3 sigma of 6 nA calls for a sigma of about 1.9 nA.
Three changes away from the input node meet it together. The table gives each
one with its measured effect, from scratch netlists with that group's
mismatch alone, and in the last row with every device's mismatch on.

.. list-table::
   :header-rows: 1
   :widths: 16 34 14 36

   * - Change
     - Proposed sizes
     - Sigma of the group (nA)
     - Cost
   * - G10 mirror at a higher overdrive
     - XMP10* as four pfet_01v8 1/20 in series on each side in place of two
       2/20, which keeps the 80 um^2 of gate and quarters the W/L
     - 1.57 to 0.85
     - M10P falls from 0.63 V to 0.48 V, which takes about 0.15 V from the
       top of the X1 swing by estimate. The mirror's gm halves at the same
       capacitance, and the first integrator's overshoot and delay grow
       (Section 3.5).
   * - Larger state-1 CMFB devices
     - XMC1B, XMC1P and XMC1N as nfet_01v8 80/10 with 38 x 38 um inputs,
       and XC1P and XC1N from 54.5 to 47.4 um to hold the state capacitance.
       This change was in the cells for a time, with XC1P and XC1N at
       47.6 um, and was taken out again (Section 3.8).
     - 1.10 to 0.48
     - About 6900 um^2 more MIM and gate area. IC1 and VS carry four times
       the CMFB input load.
   * - Larger G10 bias-side device
     - XM10BP and XM10BN as two parallel pairs of the 40/5 unit in series
       (800 um^2, in the unit's model bin), 38 x 38 um inputs, and XC1P and
       XC1N down to 39.1 um together with the CMFB change
     - 1.06 to 0.44
     - About 4100 um^2 more. X1 and IT10 carry four times this input, and
       the IT10 node is slower.
   * - All three
     - as above
     - total 2.53 to 1.78 ± 0.16
     - abs(mean) + 3 sigma of 5.57 nA over 64 seeds (mean +0.25 ± 0.22 nA).
       A set of 16 seeds then exceeds 8 nA in about 1 % of cases and 6 nA in
       about a third.

The CMFB and bias-side changes alone leave a sigma of about 2.1 nA by the
shares above, so the mirror change is needed for the aim.

The input-side devices are left at 200 um^2. G00 and the G10 input device
each put about 0.49 pF (two thirds of a 0.73 pF input) on an input node of
about 1.4 pF by estimate. Doubling both would remove 0.68 nA^2 (sigma 1.78 to
about 1.57 nA) and add about 1.0 pF, which lengthens the input node's lag by
about 70 %.

Other mirror sizes were run in the same way. Four 4/20 in series on each side
(320 um^2 at the same W/L) gave 0.73 nA at four times the gate area, more
than the first-cut mirror of 180 um^2 that rang (note mirror_lag).
Four 2/20 on each side (160 um^2, half the W/L) gave 0.81 nA at twice the
gate area. Eight 2/20 and eight 4/20 on each side failed the testbench's own
check without mismatch, because the servo moved by 9.9 nA and 2294 nA between
the halves of a window.

3.5 Effect on the loop filter
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The loop_filter and cmfb_step testbenches were run once on the proposed
netlists without mismatch, at the typical corner. The table gives the
first integrator's figures at 0 nA, from tools/loop_response.tcl run on each
saved response with the options of signoff/hazlo_loop_filter.toml.

.. list-table::
   :header-rows: 1

   * - Netlist
     - Overshoot (%)
     - Delay (T)
     - a
     - Leak per period
   * - current cells
     - 2.4
     - 0.33
     - 2.14
     - -0.010
   * - mirror change alone
     - 8.3
     - 0.45
     - 1.75
     - -0.035
   * - CMFB and bias-side changes
     - not measured
     -
     -
     -
   * - all three
     - not measured
     -
     -
     -

The mirror change alone brings the overshoot to 8.3 % against the 10 % limit
and adds 0.13 T of delay. It costs phase margin in the first integrator's
local loop, and the direct-path coefficient would have to be set again for
the longer delay. With the CMFB and bias-side changes, alone or with the
mirror change, the pulsed copies drifted from the reference before the pulse
(2.6 and 3.3 uV against responses of 0.15 to 0.2 mV), and the measurement
refused them. With the CMFB and bias-side changes alone, the first state's
response 25 us after the pulse start was about 16 % larger than with the
current cells, so the estimate for XC1P and XC1N left too little state
capacitance, and they must be trimmed against this testbench. The CMFB step
on X1 reads 0.36 % with all three changes and 0.09 % with the current cells.

3.6 Not run
~~~~~~~~~~~

The proposed sizes were not run in the stress and modulator_dc testbenches,
nor at the slow and fast corners. XC1P and XC1N were not trimmed.

3.7 Third attempt
~~~~~~~~~~~~~~~~~

The third attempt adds the bias-side change to the current cells, which
already hold the CMFB change, and then the mirror change, because the
bias-side change alone still missed the offset row. Both were made in
cells/hazlo_loop_filter.sch of a scratch copy of the working tree, with the
netlists rebuilt by `make netlist`. Neither change is in the cells.

The bias-side change replaces XM10BP and XM10BN each with four nfet_01v8
40/5 units, all gated by G10BP (G10BN) with bodies on AVSS. XM10BP0 and
XM10BP1 are in parallel from IT10P to a new node S10BP, and XM10BP2 and
XM10BP3 are in parallel from S10BP to AVSS. The N half is the same with
XM10BN0 to XM10BN3 and S10BN. XC10BPA, XC10BPB, XC10BNA and XC10BNB go from
19 x 19 um to 38 x 38 um, and XC1P and XC1N from 47.6 um to 45 um.

The mirror change makes each of the four G10 mirror chains four pfet_01v8
1/20 in series, with bodies on AVDD. In the P half, XMP10DP0 to XMP10DP3 run
from AVDD through S10DP, S10DP1 and S10DP2 to M10P, and XMP10OP0 to XMP10OP3
from AVDD through S10OP, S10OP1 and S10OP2 to X1P, all gated by M10P. The N
half is the same with M10N and X1N.

XC1P and XC1N were set with the bias-side change alone, against the
loop_filter testbench on the current cells. The first state's response is
taken as the mean of dV1 at rising CLK edges 2 to 6 after the pulse start,
the window over which tools/loop_response.tcl fits the gain. One value,
45 um, was run. It gives a response 1.7 % (0 nA) and 0.5 % (+40 nA) below
that of the current cells. The sample at edge 2 alone is 4.8 % and 2.8 %
lower, because the response rises more slowly.

tools/loop_response.tcl refuses all three loop_filter runs, the current
cells included, because every pulsed copy drifts from its reference before
the pulse by more than 1 % of its response. The largest drift is 5.2 uV in
dV2 at +40 nA with the current cells and 8.8 uV in dV2 at 0 nA with all
three changes, against responses of 0.13 to 0.2 mV. The drift grows
linearly in dV2 and is nearly constant in dV1. For the table, a line fitted
to each copy's dV1 and dV2 over the 60 us before its pulse was subtracted
over the whole run, and tools/loop_response.tcl then ran on the corrected
file with the options of signoff/hazlo_loop_filter.toml. Left uncorrected,
with the tracking limit raised to 10 %, all three changes give an overshoot
of 15.9 %.

Every run is on the schematic at the typical corner, with these commands on
the scratch netlists. The current cells' figures come from an unchanged
scratch copy of the working tree, whose offset run used -j 1.

.. code-block:: sh

   signoff sim signoff/hazlo.toml offset --corner typical --samples 16 -j 2 --schematic --out DIR
   signoff sim signoff/hazlo_loop_filter.toml loop_filter --corner typical --schematic --out DIR
   signoff sim signoff/hazlo.toml stress --corner typical --schematic --out DIR
   signoff sim signoff/hazlo.toml modulator_dc --corner typical --schematic --out DIR

The table gives the figures of each netlist. The offsets are over the
tool's seeds 1 to 16, the loop-filter figures are given at 0 nA and at
+40 nA, and the density errors at +40 nA and at -40 nA. Each limit is a
largest magnitude, except that of the lowest IT node, which is a least
value.

.. list-table::
   :header-rows: 1
   :widths: 34 12 18 18 18

   * - Figure
     - Limit
     - Current cells
     - Bias-side change
     - All three changes
   * - Offset mean (nA)
     -
     - +0.69
     - +0.64
     - +0.60
   * - Offset sigma (nA)
     -
     - 3.00
     - 2.58
     - 1.59
   * - abs(mean) + 3 sigma (nA)
     - 8
     - 9.69
     - 8.38
     - 5.37
   * - Offset, lowest to highest seed (nA)
     -
     - -3.40 to +5.42
     - -3.93 to +4.98
     - -1.63 to +3.33
   * - First-integrator overshoot (%)
     - 10
     - 2.4, 2.2
     - 7.8, 7.7
     - 15.7, 9.3
   * - Delay (T)
     -
     - 0.34, 0.36
     - 0.39, 0.40
     - 0.52, 0.49
   * - a
     -
     - 2.18, 2.19
     - 2.26, 2.27
     - 1.95, 1.99
   * - Leak per period
     -
     - -0.014, -0.018
     - -0.006, -0.010
     - -0.041, -0.042
   * - First-state response against the current cells (%)
     -
     -
     - -1.7, -0.5
     - +5.4, +0.2
   * - Stress, longest run of equal bits
     - 40
     - 27
     - not run
     - 31
   * - Stress, lowest IT node (V)
     - 0.15
     - 0.290
     - not run
     - 0.255
   * - DC density error (%FS)
     - 3
     - -0.48, +0.39
     - not run
     - -0.34, +0.33
   * - Wake-up (ms)
     - 1.0
     - 0.669
     - not run
     - 0.709
   * - Wake-up spread
     - 0.045
     - 0.0423
     - not run
     - 0.0409

With all three changes the offset row is met at 5.37 nA, and the stress and
modulator_dc rows hold. The first integrator's overshoot at 0 nA is 15.7 %
against its 10 % limit, so the changes cannot be adopted as they stand. The
bias-side change alone already raises the overshoot to 7.8 %. With both
changes the delay grows to about 0.5 T and a falls to about 1.95, so the
direct-path coefficient would also have to be set again. None of these
netlists was run at the slow or fast corner or after extraction, and the
cmfb_step testbench was not run.

3.8 Outcome
~~~~~~~~~~~

The offset row has had three recorded attempts, each over seeds 1 to 16 at
the typical corner on the schematic: the first cut read 9.73 nA, the CMFB
change 9.69 nA and all three changes 5.37 nA, the last with a first-integrator
overshoot of 15.7 %. The CMFB change was then taken out of the cells. With it,
the loop_filter testbench refused every run at typical and slow because the
pulsed copies drifted from the reference, and at fast it read an overshoot of
10.2 % on the extracted loop filter (`signoff run
signoff/hazlo_loop_filter.toml`), against the 10 % row. The cells now hold the
state-1 CMFB of the first cut, with XC1P and XC1N back at 54.5 um. The offset
row stands in signoff/pending with its figure on the extracted loop filter. Meeting it needs
the bias-side and mirror changes together with a first integrator whose local
loop is damped again, which is left for a later revision.

