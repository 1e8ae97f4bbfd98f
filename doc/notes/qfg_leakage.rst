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
switch driven to the real one's voltages (the testbench's header says how).
With the switches of this revision it reads, at the fast corner with the
extracted loop filter and the other cells' schematics, in the CI run that the
README quotes:

.. list-table::
   :header-rows: 1

   * - Pair
     - Drift in 100 ms (mV)
     - gmin's share (mV)
   * - G00
     - +0.49
     - +0.19
   * - G10B, G10O
     - +0.20, +0.02
     - +0.06, 0.00
   * - G20B, G20O
     - -4.28, -3.78
     - -1.40, -1.15
   * - G21B, G21O
     - -4.61, -2.68
     - -1.42, -0.85
   * - state-1 CMFB, state-2 CMFB
     - -0.08, +1.84
     - -0.02, +0.57

The worst first-stage pair, G00, is 1.4 nA at the input (1 mV is 110 nA / n
U_T = 2.9 nA at 70 C). The second-stage pairs are about ten times worse than
the first, and seven of the nine pairs miss the row. An earlier `signoff sim`
of the same testbench, with the PA start-up capacitor still at 2.9 pF, read
0.81 mV on G00 and 4.61 mV on G20O: the gaps, and so the figures, depend on
where the loop stands, but the second stage misses by the same margin.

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

Fix, not made yet
-----------------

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

The fix changes the loop filter, the CMFB and the drawn layout, and stands
in signoff/pending until it is built and the testbench shows it.
