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
extracted loop filter and the other cells' schematics (`signoff sim
signoff/hazlo.toml qfg_drift --corner fast`):

.. list-table::
   :header-rows: 1

   * - Pair
     - Drift in 100 ms (mV)
     - gmin's share (mV)
   * - G00
     - +0.81
     - +0.27
   * - G10B, G10O
     - +0.35, -0.13
     - +0.10, 0.00
   * - G20B, G20O
     - -3.81, -4.61
     - -1.27, -1.21
   * - G21B, G21O
     - -4.05, -2.11
     - -1.27, -0.70
   * - state-1 CMFB, state-2 CMFB
     - -0.12, +1.62
     - -0.03, +0.52

The worst first-stage pair, G00, is 2.3 nA at the input (1 mV is 110 nA / n
U_T = 2.9 nA at 70 C). The second-stage pairs are about five times worse than
the first, and every pair but two misses the row.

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
signal fully, so at +40 nA the gaps are 0.5 to 11 mV, and they differ between
the halves. A second-stage gate has only 0.53 pF in all (8.8 um inputs),
against 2.4 pF on a first-stage gate, so the same gap moves it four times
further.

Fix, not made yet
-----------------

Even a switch with no channel leakage leaves gmin's share, 1.3 mV on the
second stage, so a longer or thick-oxide switch cannot meet the row alone.
The junction and the channel at the gate must see no voltage. The fix is two
switches in series per gate, the gate side one in a p-well pocket of its own,
with the middle node held at the gate's voltage while they are open: either by
a replica divider (MIM inputs from the same A and B nets at the same w, on a
larger total capacitance so that the replica's own leak moves it less), or
by a buffer. A replica with k times the gate's capacitance leaves roughly
0.3 / k of the present drift, so the second stage needs k near 5 (about 2.6
pF a gate, some 20 pF of MIM for the eight second-stage and CMFB gates) and
the first stage k near 1. It changes the loop filter, the CMFB and the drawn
layout, and stands in signoff/pending until it is built and the testbench
shows it.
