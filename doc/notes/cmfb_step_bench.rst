.. ----------------------------------------------------------------------------
.. cmfb_step_bench.rst   Common-mode step hidden by the bit pattern
.. ----------------------------------------------------------------------------

Common-mode step hidden by the bit pattern
==========================================

Failure
-------

The first common-mode step testbench ran the whole modulator at +40 nA and
stepped both inputs by 22 nA. The common mode of X1 moved by 9.9 mV, while
its period averages before the step scattered by 3.9 mV (one sigma), so the
overshoot measurement refused the step as unresolved. At 0 nA the pattern is
regular and the step resolved, but a later change of the idle pattern moved
the period averages by several millivolts, and the measurement read 60 % and
84 %, which was the pattern and not the CMFB.

Cause
-----

The CMFB holds the product I1P I1N, so the common-mode voltage of a state
follows the differential swing of the modulator from period to period.

Fix
---

The testbench now holds the DAC and closes the differential loop with a linear
servo on X2P - X2N in the bench, in place of the comparator. The states then
settle to DC and only the CMFB moves, and the step reads 0.09 % overshoot on
both states at typical.
