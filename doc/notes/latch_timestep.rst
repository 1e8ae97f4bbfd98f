.. ----------------------------------------------------------------------------
.. latch_timestep.rst   Early latch flips under long time steps
.. ----------------------------------------------------------------------------

Early latch flips under long time steps
=======================================

Failure
-------

After the CLR driver was added to the comparator block, the comparator
testbench read a DAC-edge spread of 4.8 ns at typical and 11.3 ns at the slow
corner, against 0.6 ns and 0.9 ns before the change. The spread did not follow
the overdrive. For a decision of one, the output latch moved 5 to 10 ns before
its delayed clock rose, with the clock still at 0 V.

Cause
-----

The delayed clock comes from a slow ramp, so ngspice took steps of about
10 ns around it. Over such a step the Newton iteration of the bistable output
latch settled on its other state, although the latch was closed. The flip goes
to the value that the latch is about to take anyway, so the bit is right and
only its edge moves. Any change of the netlist moves the steps, which is why a
driver elsewhere in the block brought it back.

Fix
---

The comparator testbench limits the time step to 2 ns (tran 10n 295u 0 2n).
It then reads 2.16 ns at typical, 0.13 ns at slow and 1.2 ns at fast, and the
run takes about 110 s at each corner. The modulator testbenches keep their
longer steps: a flip there moves a DAC edge by a few nanoseconds at most, which
is 0.05 % of a period, and never changes a bit.
