.. ----------------------------------------------------------------------------
.. comparator_en_low.rst   Decision latch without a state while EN is low
.. ----------------------------------------------------------------------------

Decision latch without a state while EN is low
==============================================

Failure
-------

The operating point of the whole modulator with EN, RST, CLK, IREF and the
sensor current at zero, at the fast corner, put both nodes of the
comparator's decision SR latch (decision and decision_b) at 0.80 V, and the
modulator drew 22.8 uA from AVDD there. The first transient steps resolved
the latch, so no figure of a testbench moved, but a part that powers up
disabled has no defined output state and starts with a crowbar current.
The comparator alone, with the same controls and both inputs at 1.0 V,
found the latch resolved (decision at 0 V, 0.43 nA), so only the whole
modulator's operating point showed it.

Cause
-----

The decision latch is two cross-coupled NOR gates set by the StrongARM
stage's outputs. With EN low the comparator clock is held off, the StrongARM
stage sits in reset with both outputs at AVDD, and neither set input is
active. Nothing else drives the latch, so the operating point may settle at
its metastable point, where both NOR outputs sit at the same voltage and
every device of both gates conducts.

Fix tried
---------

A minimum-size NMOS on decision, driven by en_b, clears the latch while EN
is low (decision low, decision_b high), and an equal NMOS with its gate on
AVSS sits on decision_b so that both nodes keep the same load
(M122 and M123 of cells/hazlo_comparator.sch in commit c2b0437). With EN
high the clearing device is off.

Scratch operating-point runs of the whole modulator (EN, RST, CLK, IREF and
sensor currents at zero, schematic cells, extracted loop filter): fast
corner 22.8 uA with both nodes at 0.80 V before the change, 1.41 nA with
decision at 0 V and decision_b at 1.98 V after it; typical 0.52 nA after it.
The supply testbench printed this current as op_current_na, and a row of
the project's own, powerdown_op, held it to the power-down limit of 100 nA
at every corner: 0.52, 0.41 and 1.41 nA at typical, slow and fast in the
CI run of commit c2b0437.

Taken out again
---------------

The CI run of commit c2b0437, the first with the clearing device, failed
in the loop filter's configuration. Its loop_filter testbench at fast found
the slice with the doubled pulse deciding otherwise than the reference in
one of the first six periods, so the 0 nA figures were not read, and its
loop_filter_40 testbench read a leak of -0.0141 per period at fast and
-0.0061 at slow (+0.0002 at typical), where the same testbench read -0.0007
and -0.0010 in the CI run of commit 11e097b, with gain spreads over the
pulse times of 8.7 % at fast against 2.6 % at typical. The slices of that
testbench hold the loop filter, CMFB, bias and DAC, which did not change,
and a comparator each; the only change in them was the clearing device
and its dummy, off while EN is high. The device therefore moved the
trajectory, from the latch's first decision after EN on, and the leak that
the testbench reads at +40 nA moved with it: either the leak depends on
where the pulses land in the bit pattern, or the measurement does. Which of
the two is not known yet, so the device was taken out again (commit
a447989) and the decision latch's state with EN low stays open in
signoff/pending (comparator_en_low). The supply testbench still prints the
current at the operating point with EN low (op_current_na), without a row.
The converged runs of "Long runs of the modulator", Section 7, and the
figures of the CI run of commit c2b0437 were made with the device in.
