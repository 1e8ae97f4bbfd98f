.. ----------------------------------------------------------------------------
.. dout_glitch.rst   DOUT glitch at the falling edge of CLK
.. ----------------------------------------------------------------------------

DOUT glitch at the falling edge of CLK
======================================

Failure
-------

The modulator_dc testbench at the fast corner stopped in its measurement:
DOUT read 0.64 V at the falling edge of CLK at 70.0 us. In the waveform, DOUT
fell from 1.98 V to 0 V and came back within about 1.5 ns at every falling
edge of CLK while it was high, which is the instant at which DOUT is sampled.
The comparator testbench did not show it, because its inputs stand still
around that edge.

Cause
-----

The output D-latch was transparent while the delayed clock was high, which
lasts t_d past the falling edge of CLK. The comparator resets on that edge,
and its reset disturbed the SR latch for a moment, which the still open
D-latch passed on to DOUT, Q and QB.

Fix
---

The inverter that makes the latch's complementary clock is now a NAND of the
delayed clock and the internal clock, and a new inverter gives the latch's
true clock. The D-latch is therefore open from t_d after the rising edge of
CLK until the falling edge, and closes one gate delay after CLK falls, ahead
of the four gates through which the comparator's reset travels.
