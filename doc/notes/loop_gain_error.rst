.. ----------------------------------------------------------------------------
.. loop_gain_error.rst   Gain error of the modulator's DC density
.. ----------------------------------------------------------------------------

Gain error of the modulator's DC density
========================================

Failure
-------

The modulator_dc testbench (schematic, typical corner) reads -0.97 %FS at
+40 nA and +0.82 %FS at -40 nA. That is a gain 2.24 % short of ideal and an
offset of -0.08 nA. The first offset testbench read the DAC current as
101.0 nA and 101.5 nA in its two states (typical, no mismatch), which would
have explained part of it, but the DAC testbench read 99.76 nA.

All figures below come from the schematic at the typical corner, with the
cells of commit dd8a162. The single-modulator runs used an exploratory deck
that is not kept in the repository. It wires the five cells as
hazlo_modulator does, with 0 V ammeters at the DAC outputs, the I_B0 outputs
and the loop filter's input pins, and feeds one modulator with the sources of
modulator_dc.

Findings
--------

**DAC current.** With its servo settled, the offset testbench reads 99.758 nA
in both DAC states, and its ammeters read 99.760 nA into the selected node and
1.4 pA into the other, 99.758 nA in difference. The DAC testbench's stand-in
diode therefore gave the right figure. The first offset testbench's readings
were the residual of its servo, which was still moving by 0.55 nA and
0.69 nA between the halves of its averaging windows. Raising both DAC outputs
by 100 mV changed the current by 0.1 pA, so the voltage of the stand-in
diode against the real input node does not matter. In the running modulator
the sum of the two DAC outputs is 99.761 nA, and its difference follows the
mean of DOUT to 0.01 %.

**Source shunts.** Each 1 GOhm source takes about 0.41 nA from its node, but
only the difference of the node voltages counts. Its mean is 2.7 to 5.5 mV
in the single-modulator runs, which is 3 to 6 pA, or at most 0.015 % of the
input.

**Integration accuracy.** Because the states stay bounded, a lossless first
integrator balances with zero mean difference between the currents into its
two input pins. The single-modulator runs were repeated at three values of
reltol, and the triangular-weighted mean of that difference over the density
window moves with the tolerance. The table gives the densities and that
imbalance. The imbalance changes by about 0.02 nA when the window is moved
by a few periods.

========  ==============  ==============  ========  ======================
reltol    +40 nA (%FS)    -40 nA (%FS)    gain (%)  imbalance +40/-40 (nA)
========  ==============  ==============  ========  ======================
1e-3      -0.39           +0.21           -0.75     +0.46 / -0.32
1e-4      +0.15           -0.16           +0.40     -0.01 / +0.13
1e-5      +0.24           -0.33           +0.71     -0.14 / +0.25
========  ==============  ==============  ========  ======================

In every run the sensor current, the DAC current, the I_B0 difference and
the shunts account for the imbalance within 0.002 nA, and the DAC current
gives the density within 0.06 %FS of the bitstream measurement. modulator_dc
itself, with two modulators in one deck, reads -0.04 %FS and -0.02 %FS at
reltol 1e-4 (gain -0.03 %, offset -0.03 nA). It took 16.7 minutes on one
thread, against 9.5 minutes at the default tolerance. The single-modulator
runs took about 4.3, 7.4 and 13 to 14 minutes from the loosest tolerance to
the tightest.

Cause
-----

Most of the 2.24 % is an integration error of the transient at the default
reltol of 1e-3, not a property of the circuit. The same circuit reads a gain
of -2.24 % with two modulators in one deck and -0.75 % with one, and both
move to about zero or above at reltol 1e-4. The table shows how each cause
adds to the modulator_dc figure.

=========================================  ==========
Cause                                      gain (%)
=========================================  ==========
DAC current, 99.758 nA                     +0.24
source shunts                              -0.01
integration error, reltol 1e-3 to 1e-4     -2.21
left at reltol 1e-4                        -0.26
=========================================  ==========

The DAC's share has the opposite sign of the failure, because a DAC current
below 100 nA makes the density longer. What is left is not explained. At
reltol 1e-4 the two decks still disagree by 0.42 % in gain, and the single
deck moves by another 0.32 % from 1e-4 to 1e-5, where the gain-like part of
its imbalance is 0.19 nA and still moving. Whether that imbalance belongs
to the loop filter or to the solver is open, and which node carries the
integration error was not isolated. The wrong comparator decisions at reltol
1e-3 (note comparator_numerics) are not this mechanism, because a wrong bit
is fed back like any other and cannot unbalance the integrator's mean input.

Fix
---

Running the modulator testbenches at reltol 1e-4 removes most of the error,
but not all of it, as the two decks show. The density rows also need a
convergence check, in which modulator_dc is rerun at a tighter reltol and
the two results must agree within a stated bound. The model should take
its gain from the DAC current of the offset testbench (99.758 nA at typical)
and not from the density at the default tolerance.
