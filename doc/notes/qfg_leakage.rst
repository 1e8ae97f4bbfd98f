.. ----------------------------------------------------------------------------
.. qfg_leakage.rst   QFG gates leak apart through their reset switches
.. ----------------------------------------------------------------------------

QFG gates leak apart through their reset switches
=================================================

Failure
-------

The qfg_drift row holds the p - n difference of every QFG pair to 0.2 mV in
a 100 ms burst at +40 nA at the fast corner. The first testbench read the
gates' voltages and could not judge the row: a floating node loses charge to
the solver at a rate set by reltol (66 to 74 mV per 100 ms at 1e-4, 5 to 11
mV at 1e-5, the same with gmin at 1e-15), so every reading was the solver's.
The testbench now reads the charge that each off switch moves, from a replica
switch driven to the real one's voltages (the testbench's header says how),
at reltol 1e-5 with trtol 70, averaged from 1 to 4 ms. With the switches of
this revision it reads, at the fast corner with the extracted loop filter and
the other cells' schematics (`signoff sim signoff/hazlo.toml qfg_drift
--corner fast`; the CI run of commit b87f2c6 read the same figures):

.. list-table::
   :header-rows: 1

   * - Pair
     - Drift in 100 ms (mV)
     - gmin's share (mV)
   * - G00
     - +0.20
     - +0.07
   * - G10B, G10O
     - -0.06, -0.17
     - -0.02, -0.05
   * - G20B, G20O
     - -4.01, -3.46
     - -1.33, -1.04
   * - G21B, G21O
     - -4.31, -2.97
     - -1.34, -0.91
   * - state-1 CMFB, state-2 CMFB
     - +0.02, +1.72
     - +0.01, +0.54

The worst pair reads 4.08 mV over the first half of the window and 4.54 mV
over the second, and G00 the same rate in both halves within 2 %. The worst
first-stage pair, G00, is 0.58 nA at the input (1 mV is 110 nA / n U_T = 2.9
nA at 70 C). The second-stage pairs are about twenty times worse than the
first, and six of the nine pairs miss the row, G00 by 2 %.

The testbench's earlier form ran at reltol 1e-4 and averaged from 1 to 2 ms.
It read 0.49 mV on G00 and 4.61 mV on G21B in the CI run of commit 78a8488
(and 0.81 mV on G00 before the PA start-up capacitor went from 2.9 to 3.9
pF). A 6 ms run of that form showed why it was changed: the solver's charge
error moves the gates and so the gaps, and the first-stage rates grew 2.5
times from the 1-2 ms window to the 5-6 ms one, while single 1 ms windows of
the second stage scattered by about 30 % with the bit pattern. The
attempts below were read with that earlier form.

Testbench with the unfiltered drive
-----------------------------------

The testbench's form above drove each replica through a 50 us low-pass and
so read the leakage at the mean voltage. The gap between a gate and its
node steps by one to two U_T at every DAC edge, where the leakage is far
from linear, so the real switch's mean current is not that. The replicas
now follow the unfiltered voltages. Their current charges a copy of the
gate's capacitance inside the probe, which the solver integrates with the
formula with which it found the replica's displacement current, so the
displacement part is exactly the change of the replica's own charge; the
rate is the mean of that charge over the window's last millisecond less its
mean over the first, over the 2 ms between them. Summing the sampled
current instead (a scratch run of the known-answer case below over 0.1 to
0.4 ms) read 0.155 V/s for a known 0.0224 V/s, and the first try of the
unfiltered drive, with the rate as a B-source voltage, ran past the
testbench's 60 minutes.

A known-answer case runs beside the modulator: a lone replica whose gap is
a square wave of plus and minus one U_T (29.57 mV at 70 C, 10 us period,
node at 0.6 V, CLR at 0), against two replicas held at plus and minus one
U_T, the kit's model at those two voltages. The held replicas carry -67.9
and +112.6 fA, so the square wave must read their mean, +22.4 fA, and not
the 0 fA of the mean voltage. The row qfg_drift_known holds the difference
to 5 %. `signoff sim signoff/hazlo.toml qfg_drift --corner fast`, and the
CI run of commit c2b0437 with the same figures, read on the extracted loop
filter (that commit's comparator still had the clearing device of note
comparator_en_low, since taken out):

- known_error_pct -0.064 %; the earlier, filtered drive in the same case
  reads -99.9 % (known_filtered_pct), that is the current at the mean gap;
- G00 0.31 mV in 100 ms (0.89 nA at the input), G10B -0.04, G10O -0.24;
  G20B -3.97, G20O -4.53, G21B -4.21, G21O -2.93; state-1 CMFB 0.01,
  state-2 CMFB 1.65 mV; gmin's share of the worst pair 1.02 mV;
- the worst pair over the window's halves 4.47 and 4.80 mV.

Against the earlier form's figures in the CI run of commit 11e097b (G00 0.21
mV, worst 4.11 mV; its cells differ only in the comparator's EN-low device
and the overload latch's capacitors), the rectified leakage raises G00 by about half and the
worst pair by about a tenth. The `signoff sim` run took 15 minutes at
fast, beside a few other runs.

Cause
-----

An off switch is a conductance between its gate and the node that it shorts
the gate to at reset: the kit's model gives about 2 pS of its own (channel
and junctions together, read as the replica's current less gmin's over the
gap) at ff and 70 C for W/L = 0.42/0.5 near zero bias, and ngspice adds 1 pS
of gmin across the drain junction, which the budget counts as well (HAZLO
architecture, Section 5.9). With the switch bodies on the node that they
short, the junctions see only the gap between gate and node, which the signal
sets: a gate follows its inputs with w near 1/3 while the node follows the
signal fully, so at +40 nA the gaps are up to about 11 mV, and they differ
between the halves. A second-stage gate has only 0.53 pF in all (8.8 um inputs),
against 2.4 pF on a first-stage gate, so the same gap moves it four times
further.

Fix, not built
--------------

Even a switch with no channel leakage leaves gmin's share, 1.3 mV on the
second stage, so a longer or thick-oxide switch cannot meet the row alone.
The junction and the channel at the gate must see no voltage. The fix is two
switches in series per gate, the gate side one in a p-well pocket of its own
on the middle node M, with M held at the gate's voltage while they are open.

A replica divider can hold M: MIM inputs from the same A and B nets and a
MIM to AVSS in place of C_gg and C_w, all k times the gate's, so that M
follows the signal with the gate's w. M then leaks through the node side
switch as the gate does now, k times slower, and the gate leaks only through
the difference. With a switch conductance g, a gate capacitance C and a gap
that the signal holds for a time t, the gate's drift falls by about
g t / (2 k C): with g = 3 pS and t = 100 ms that is 0.06 / k on the first
stage (C = 2.4 pF) and 0.28 / k on the second (C = 0.53 pF), so the second
stage needs k near 7 (about 3.7 pF a gate, some 37 pF of MIM for its eight
gates and the state-2 CMFB) and the first stage k = 1. The replica's w must
also match the gate's: a mismatch d leaves a gap of d times the signal at
the gate side switch, and on the second stage 1 % of a 0.1 V swing held for
100 ms already moves the gate by about 0.6 mV, so the replica is drawn from
the same unit capacitors and its wiring extracted with the gate's. A buffer
from the gate in place of the replica would need an offset well under 1 mV
between the halves, which small devices do not give without auto-zeroing.

A scratch ngspice deck (not kept in the repository) checked this on one
gate at ff and 70 C: a 0.5 pF gate with w = 1/3 on its node, the node
stepped by 30 mV after the switches open, the drift read over the next
100 ms at reltol 1e-6 (an isolated floating node in the same deck drifted
by 0.0 mV). One switch let the gate drift 9.84 mV. Two switches with a
replica of k = 1, 3, 7 and 14 times the gate's capacitance let it drift
2.06, 0.98, 0.59 and 0.43 mV, while the replica itself drifted 9.0, 3.9,
1.8 and 0.9 mV. The reduction is therefore smaller than the estimate above
at large k, about 23 times at k = 14, and the second stage needs k near 14
or a larger gate capacitance as well.

Attempts in the loop filter
---------------------------

The fix was tried in the circuit on copies of the loop filter's schematic
netlist, with the qfg_drift testbench's replicas moved to the gate-side
switch (terminals on the gate and the middle node) and the loop_filter
testbench for its cost. The copies and their testbench edits are scratch
files, not kept in the repository; the commands were `signoff sim
signoff/hazlo.toml qfg_drift --corner fast --schematic` and `signoff sim
signoff/hazlo_loop_filter.toml loop_filter --corner typical --schematic`,
each once on the committed schematic and once on each copy, with the
earlier form of the testbench (reltol 1e-4, 1 to 2 ms). On the schematic the
committed cells read 0.50 mV on G00 and 5.63 mV on G21B, the worst pair
(against 0.49 and 4.61 mV on the extracted loop filter with that form).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Drift in 100 ms, fast (mV)
     - Loop filter at 0 nA, typical
   * - 1, the committed cells: one switch a gate, its body on the node
     - G00 0.50, G10B -0.17, G10O -0.25, G20B -5.32, G20O -4.45, G21B
       -5.63, G21O -3.92, state-2 CMFB 2.23
     - a 3.13, delay 0.331 T, overshoot 2.39 %, gain 0.0910 mV/nA
   * - 2, G00 only: two switches, a replica of half the gate's capacitance
       (13.4 x 13.4 um MIM from INP, 19 x 19 um MIM to AVSS)
     - G00 0.11, G10B -0.11, G10O -0.17, G20B -4.04, G20O -3.48, G21B
       -4.30, G21O -3.00, state-2 CMFB 1.68
     - a 3.12, delay 0.353 T, overshoot 2.63 %, gain 0.0913 mV/nA
   * - 3, as 2, and every second-stage gate with two switches and a replica
       of three times its capacitance (15.24 um MIMs from A and B, 3 C_gg to
       AVSS)
     - G00 0.09, G10B -0.31, G10O -0.29, G20B 0.04, G20O 0.42, G21B
       -132, G21O -107, state-2 CMFB 2.06
     - a 3.91, delay 0.369 T, overshoot 2.38 %, gain 0.0777 mV/nA

In attempt 2 the middle nodes sit 2.7 and 3.6 mV below their gates (P and
N), from the charge that two switches inject into them against one into the
gate, and 2.8 and 6.5 mV below INP and INN. The testbench extrapolates the
rates of 1 to 2 ms, so it leaves out the middle node's own drift: at about
2.7 pS through the node-side switch and 1.1 pF, the middle nodes move apart
by about 0.9 mV in 100 ms, which adds about 0.05 mV to G00, so G00 would
read about 0.16 mV. The replica adds 0.37 pF to INP and INN, and the loop's
delay grows by 0.022 T. The pairs whose switches did not change moved by 20
to 37 % between attempts 1 and 2, which is the scatter of that form's 1 ms
window (above), so figures of different netlists compare to about that
much.

Attempt 3 fails at reset before it leaks. Each node IT21 starts at 0 V at EN
and is charged by I_T21 (about 10 nA) through all the capacitance of the
gates and replicas shorted to it; the replicas add about 2.7 pF, and at the
fall of RST (50 us) IT21P was still near 0 V, where the committed cells reach
0.25 V by 40 us. The G21 gates and their middle nodes were cleared to a
voltage that the loop leaves, and then stood 0.1 V apart. Even where the
reset settles (G20), the replicas load X2, INP and IT20 so that the loop
gain falls by 15 % and a rises from 3.13 to 3.91.

What is left
------------

The first stage can meet the row with attempt 2 (G00) and the G10 pairs as
they are, at some cost in delay. The second stage cannot with this stage's
capacitance and currents: the drift falls as k s^2, where k is the
replica's size and s the scale of the gate's own capacitance, and 0.1 mV
on G21B needs k s^2 near 13, that is seven times the capacitance on the
IT20, IT21 and X2 nets at least (s = 3.6 and k = 1). To keep the reset's
settling, the integrator's gain and the loop's coefficients, the second
stage's currents and state capacitors must then scale with it. By estimate
(not simulated) that is about 0.5 uA more supply current, some 1 uW against
the 2.60 uW of the CI run and the 12 uW of the specification, and about
70 pF more MIM (26 pF on the eight gates and their replicas, 42 pF on C2P
and C2N). That is a redesign of the
second stage and its layout, not yet made, so the row stands in
signoff/pending with the figures of the committed cells. The second-stage
drift is a drift of the loop's coefficients, not of the input: G20B and G20O
(G21B and G21O) of one half drift by nearly the same amount, and what their
integrator sees is the difference, 0.55 and 1.34 mV in the run above.
