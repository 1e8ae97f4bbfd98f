.. ----------------------------------------------------------------------------
.. first_integrator_leak.rst   A first integrator that grows by itself
.. ----------------------------------------------------------------------------

A first integrator that grows by itself
=======================================

Failure
-------

The loop_filter testbench read a leak of -0.019 per period at every corner
on the drawn loop filter: after a one-period pulse, X1P - X1N grew by 1.9 %
a period over its trend, a right-half-plane pole near 300 Hz, inside the
band. The model carried it as LEAK, and a first state that grows is what
runs away when the quantiser saturates.

Cause
-----

In a log-domain integrator the bias-side device G10B reads its own state
X1, so the current that it gives falls as X1 rises: a local loss. The
state-1 CMFB is cross-coupled (MC1P, which discharges X1P, reads X1N), so
for the difference it is a negative loss. With I_C1 = I_T10 the two cancel
only if the CMFB device's coupling to the opposite state equals G10B's
coupling to X1. Each input was one 19 x 19 um MIM, but on the drawn loop
filter G10B's X1 input carries its share of the extracted wiring and the
CMFB (a schematic) none, so the cross coupling won.

Each candidate was changed alone on a scratch copy of the netlists and run
through the loop_filter testbench at 0 nA at typical (configurations
outside the repository, one thread a run):

.. list-table::
   :header-rows: 1

   * - Run
     - Leak per period
     - a
   * - Extracted loop filter, as committed (CI's figure)
     - -0.0188
     - 2.75
   * - Schematic loop filter (`--schematic`)
     - -0.0105
     - 3.13
   * - Schematic, CMFB cross inputs 19 x 18.5 um
     - +0.0036
     - 3.32
   * - Schematic, G10B X1 inputs 19 x 19.5 um
     - +0.0095
     - 3.40
   * - Schematic, G10 mirror stacks of three devices in place of two (less
       output conductance, same ratio)
     - -0.0162
     - 2.79
   * - Extracted, CMFB cross inputs 19 x 18.3 um
     - +0.0002
     - 2.94
   * - Extracted, CMFB cross inputs 19 x 18 um
     - +0.0083
     - 3.06

A change of 2.6 % in either input moves the leak by 0.014 to 0.020, so
the leak is the balance of the two differential gains. The G10 mirror's
output conductance is not the cause: it stabilises the state, and less of
it made the leak worse. The extraction alone adds -0.008 to the
schematic's -0.0105.

Fix
---

The CMFB's cross inputs CC1PA and CC1NA are 19 x 18.3 um; the IC1 inputs
and every other capacitor are unchanged, and the loop filter is not
redrawn. A ratio of MIM areas holds at every corner. On the extracted loop
filter the scratch copy read a leak of +0.0002 at typical, -0.0012 at slow
and +0.0006 at fast at 0 nA, and +0.0012 at +40 nA at typical, with a of
2.94, 3.04 and 2.96 and first-integrator overshoots of 2.0, 2.6 and 3.3 %.
The rows first_integrator_leak and first_integrator_leak_40 of
signoff/hazlo_loop_filter.toml hold the leak within +-0.005 per period at
every corner; CI's figures are in the README. The leak over 16 mismatch
seeds has not been run yet.

When the CMFB is drawn, its own wiring lowers the coupling of both of its
inputs, and the cross input has to be set again from the extraction.
