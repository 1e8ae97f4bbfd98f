.. ----------------------------------------------------------------------------
.. floating_gates_op.rst   Operating point lost with floating QFG gates
.. ----------------------------------------------------------------------------

Operating point lost with floating QFG gates
============================================

Failure
-------

The offset testbench with mismatch on (16 seeds) did not get past the DC
operating point: ngspice stayed in dynamic gmin stepping for more than
10 minutes on a run that takes 12 s without mismatch.

Cause
-----

The testbenches start in power-down, with EN and RST low. The QFG reset
switches were driven by RST alone, so every QFG gate was then held only by the
junctions of an open switch (and gmin), and with mismatch the solver could not
place them.

Fix
---

The switches are now driven by CLR, which is RST or not EN and comes from the
comparator block. They stay closed through power-down, so each gate sits at
its pair's unbiased diode node, near AVSS. The offset run then takes about
12 s for each seed. Wake-up is unchanged because EN and RST rise together.
