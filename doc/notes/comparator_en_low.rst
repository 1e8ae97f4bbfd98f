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

Fix
---

A minimum-size NMOS on decision, driven by en_b, clears the latch while EN
is low (decision low, decision_b high), and an equal NMOS with its gate on
AVSS sits on decision_b so that both nodes keep the same load
(cells/hazlo_comparator.sch, M122 and M123). With EN high the clearing
device is off and the latch works as before.

Scratch operating-point runs of the whole modulator (EN, RST, CLK, IREF and
sensor currents at zero, schematic cells, extracted loop filter): fast
corner 22.8 uA with both nodes at 0.80 V before the change, 1.41 nA with
decision at 0 V and decision_b at 1.98 V after it; typical 0.52 nA after it.
The supply testbench now prints this current as op_current_na, and the
project's row powerdown_op holds it at the power-down limit of 100 nA at
every corner.
