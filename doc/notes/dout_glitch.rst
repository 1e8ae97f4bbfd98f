.. ----------------------------------------------------------------------------
.. dout_glitch.rst   DOUT glitch at the falling edge of CLK
.. ----------------------------------------------------------------------------

DOUT glitch at the falling edge of CLK
======================================

Failure
-------

The modulator_dc testbench at the fast corner stopped in its measurement:
DOUT read 0.64 V at the falling edge of CLK at 70.0 us. In the waveform, DOUT
fell from 1.98 V to 0 V and came back within about 1.5 ns at the falling edge
of CLK, which is the instant at which DOUT is sampled. The comparator
testbench did not show it.

Cause
-----

The hold flag of the reset sequence (NOR, inverter and transmission-gate
feedback, all of minimum size with about 1 fF on each node) flipped for a
nanosecond as the clock gate switched, although neither NOR input moved. The
same run with reltol 1e-4 showed no flip, and neither did the run with 5 fF
added on the three nodes of that latch, so the flip is numerical. The output
D-latch was still open at that moment, because it stayed transparent for t_d
after the falling edge, and it passed the glitch to DOUT, Q and QB.

Fix
---

Two changes were made. The D-latch is now open only from t_d after the rising
edge of CLK until the falling edge: the inverter that made its complementary
clock became a NAND of the delayed clock and the internal clock, with a new
inverter for the true clock. On its own this made matters worse, because the
latch then closed on the glitch and stored the wrong bit for the period. The
wire loads of the comparator block were therefore re-estimated at 3 fF for
each net of the static logic and 5 fF for clocks and outputs, which a routed
net of this size carries anyway, in place of 0.5 to 2 fF. With both changes
the fast-corner modulator_dc run (schematic, `signoff sim`, with I_T20 then
at 70 nA) measured -0.55 and +0.17 %FS with no glitch,
and the comparator testbench (schematic) kept its spreads under 1.5 ns at
every corner.
