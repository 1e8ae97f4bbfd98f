.. ----------------------------------------------------------------------------
.. comparator_numerics.rst   Wrong comparator decisions at the default reltol
.. ----------------------------------------------------------------------------

Wrong comparator decisions at the default reltol
================================================

Failure
-------

A stress run of the modulator at the fast corner (input ramped to -90 nA,
second-stage currents at 45 nA, default reltol of 1e-3) gave DOUT = 1 for a
period in which X2P - X2N was -59 mV at the rising edge of CLK. The wrong
bit sent a full-scale pulse the wrong way, and the run that followed was 59
periods long, against 30 in the same run at reltol 1e-4. A second wrong
decision, at -13 mV, came at the start of the same run.

Cause
-----

The StrongARM stage discharges its integration nodes (about 8 fF each) from
AVDD to 30 mV within about 1 ns, because its tail is a 1/0.15 switch and the
8/1 input pair runs in strong inversion. When the cross-coupled pair starts to
regenerate, the integration nodes differ by only about 15 % of the input (9 mV
for 59 mV), and the solver's voltage tolerance at reltol 1e-3 is 2 mV on a
1.98 V node. Its step control then let the regeneration go either way. The
same run at reltol 1e-4, or with the time step held under 10 ns, made no wrong
decision. The comparator testbench never showed it, because it limits the
step to 2 ns.

In silicon the small gain of the integration phase means an input-referred
noise of a few millivolts, which the loop shapes like quantisation error, so
the comparator is kept.

Fix
---

Every testbench that runs the modulator (modulator_dc, reset_release, supply,
stress and the long sine run) uses reltol = 1e-4, which costs about 1.6 times
the run time. The stress testbench counts the periods whose bit is not the
sign of X2P - X2N at the rising edge (when it exceeds 2 mV), and the row
stress_decisions holds that count at zero. The density testbenches also check
that DOUT at the sampling edge equals DOUT 0.5 us after the rising edge and
Q, so that a latch that flips within a period fails the run.

The table gives modulator_dc at the typical corner on the schematic, with the
second-stage currents of the lock-up fix, run once at each tolerance.

.. list-table::
   :header-rows: 1

   * - reltol
     - Density error at +40 / -40 nA (%FS)
     - Wake-up (ms)
     - Spread
     - Run time on one thread
   * - 1e-3
     - -1.12 / +0.91
     - 0.659
     - 0.0487
     - about 10 min
   * - 1e-4
     - -0.36 / +0.27
     - 0.669
     - not printed then
     - about 16 min

Most of the first cut's gain error of 2.2 % was this integration error (note
loop_gain_error). A run of a single modulator at reltol 1e-5 still moved the
density by about 0.3 %FS against 1e-4, so the figures at 1e-4 carry that much
numerical uncertainty.

Again at reltol 1e-4
--------------------

In the CI run of commit b2a2139 (the CMFB change of note
first_integrator_leak, CI at reltol 1e-4), the stress testbench at the slow
corner counted one wrong decision: at the rising edge at 1.755 ms, X2P -
X2N stood at +10.3 mV and stayed between +10.2 and +11.4 mV for the next
half period, and DOUT stayed low. No input moved the comparator that way;
the comparator testbench decides 10 uV to 100 mV correctly at every
corner, at its 2 ns step. The stress testbench now runs at reltol 1e-5, as
the long runs do; its figures at that setting are in the README.
