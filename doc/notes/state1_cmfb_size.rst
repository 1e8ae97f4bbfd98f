.. ----------------------------------------------------------------------------
.. state1_cmfb_size.rst   Larger state-1 CMFB devices taken out again
.. ----------------------------------------------------------------------------

Larger state-1 CMFB devices taken out again
===========================================

Failure
-------

To cut the state-1 CMFB's share of the offset, its three QFG devices went
from nfet_01v8 40/5 to 80/10 with 38 x 38 um inputs, and C1P and C1N from
54.5 to 47.6 um to hold the state capacitance. The offset row over seeds 1
to 16 moved only from 9.73 to 9.69 nA. On the extracted loop filter,
`signoff run signoff/hazlo_loop_filter.toml` then failed: at typical and slow
the loop_filter testbench refused its runs, because the pulsed copies drifted
from the reference before the pulse by 2 to 5 uV against responses of 0.13 to
0.2 mV, and at fast the first integrator's overshoot read 10.2 % against the
row's 10 %.

Cause
-----

The 80/10 devices carry four times the gate area, and their inputs load X1
and IC1 four times as much, so the state-1 common-mode loop is slower. The
first integrator's own local loop closes through the CMFB devices, and with
the slower CMFB it is less damped. Its slow mode then lets the identical
copies of the testbench drift apart on the solver's small differences. This
was read from the figures above and was not isolated further.

Fix
---

The state-1 CMFB is back to the first cut's 40/5 devices with 19 x 19 um
inputs, and C1P and C1N are back at 54.5 um in the schematic and the layout.
The same run of the extracted loop filter then passed at every corner, with
overshoots of 2.7 %, 3.4 % and 3.1 % at typical, slow and fast. The offset
row stays open (Offset shares, Section 3.8).
