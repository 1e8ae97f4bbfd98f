.. ----------------------------------------------------------------------------
.. mirror_lag.rst   Ringing of the first integrator through its mirror
.. ----------------------------------------------------------------------------

Ringing of the first integrator through its mirror
==================================================

Failure
-------

The first cut of the G10 output mirror was three pfet_01v8 of 3/20 in series
on each side (strong inversion, for matching), with I_T = 50 nA. In a
schematic run at +40 nA (loop filter and CMFB cells, behavioural comparator,
latch and DAC in the testbench, typical corner) the loop began to oscillate
after about 1.3 ms and then latched with X1P near AVSS and X1N near 1.55 V.

Cause
-----

A log-domain integrator has a local loop of its own: the bias-side device of
G10 reads X1P, so the current that G10 delivers into X1P falls as X1P rises,
with a time constant of (nU_T/w) C1 / I_G10. The mirror's pole sits inside that
loop. With strong-inversion devices the ratio of the two time constants is
about C_mirror / C1, independent of the current, and at the peaks of the G10
current (x/s1 of 3 to 4) the local loop lost its phase margin. Once a state
left the weak-inversion range, the CMFB of the other half held it there.

Fix
---

The G10 pair now runs at 25 nA, the mirror is two 2/20 devices in series on
each side (about 80 um^2, V_ov near 0.3 V) and the second integrator's gains
were halved so that its states swing about +-0.13 V instead of +-0.25 V. With
these the same bench gave +0.27 %FS, a wake-up of 0.66 ms and a 64-period
spread of 0.035. The integrator-path lag that remains is absorbed by the
direct-path coefficient, which is 2.0 (I_T20 / I_T21).
