.. ----------------------------------------------------------------------------
.. pa_startup_ringing.rst   PA start-up loop rang at ss with low RC
.. ----------------------------------------------------------------------------

PA start-up loop rang at ss with low RC
=======================================

Failure
-------

At the crossing slow_low_rc (ss, 1.62 V, 0 C, low resistors and
capacitors), the bias_steps testbench read 10.9 % overshoot on PA for a 2 %
IREF step during RST, against the bias_stability row's 10 % (6.5 % at
fast_low_supply, 0.8 % at fast_high_rc; `signoff sim tb/crossings.toml
bias_steps --schematic`, schematic of every cell). The CI corners read 3.9 to
5.5 % before, so only the crossing showed it.

Cause
-----

The start-up amplifier that drives PA while RST is high takes its phase
margin from the MIM capacitor CDA (2.9 pF) on its output DA. With the MIM at
its low corner and ss devices that margin was too small. The loop's poles
were not computed; the runs show only that a larger CDA damps it.

Fix
---

CDA is now 3.9 pF (44 x 44 um). The same testbench reads 1.75, 4.39 and
0.02 % at the three crossings and 0.43, 1.10 and 0.41 % at typical, slow and
fast (the last three in the CI run that the README quotes, extracted loop
filter). PA settles within 16 us of the step at every crossing, inside the
50 us of RST, and reset_release and modulator_dc meet their rows at every
corner in the same CI run.
