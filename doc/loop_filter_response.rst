.. ----------------------------------------------------------------------------
.. loop_filter_response.rst   Realised loop filter against the specification's
.. ----------------------------------------------------------------------------

Realised loop filter
====================

1 Measurement
-------------

The specification's loop filter is H(s) = (1 + 1.5 sT)/(sT)^2 with no excess
delay and lossless integrators. The loop_filter testbench measures what the
drawn loop filter realises. It holds the bias block, the extracted loop
filter and the CMFB at the operating points of 0 nA and +40 nA, with the DAC
current steered by testbench sources in place of the comparator, and adds a
one-period differential pulse of 0.2 nA to copies of the circuit. X1P - X1N
and X2P - X2N are sampled at each rising CLK edge for 12 periods and
tools/loop_response.tcl fits them to

::

   H(s) = k (1 + a sT) exp(-s tau) / (sT)^2,  first integrator leaking by
   "leak" per period

and prints gain0 (k at 0 nA, in mV of X2 per period and nA), a0 and a40,
delay (tau/T), leak0 and the overshoot of the first state over its trend.

The table gives the figures at each corner, from the loop_filter testbench
on the extracted loop filter in `signoff run signoff/hazlo_loop_filter.toml`
(the command that CI runs). Each is the mean over the pulse times that
were kept, four at 0 nA and up to six at +40 nA; the first value is at 0 nA
and the second at +40 nA. A pulse whose comparator decides otherwise than
the reference's in its first six periods is left out. With four pulse times
at +40 nA, the first run after the change of I_T21 kept only two, and their
mean read an overshoot of 18 % at typical, because two pulse times do not
average out the swing of the state's gain along the bit pattern; with six,
all six were kept and it read 1.1 % (both `signoff sim` at typical, before
the PA start-up capacitor changed). The table comes from the CI run that
the README quotes.

.. list-table::
   :header-rows: 1

   * - Figure
     - Specification
     - Typical
     - Slow
     - Fast
   * - k at 0 nA (mV per period and nA)
     -
     - 0.090
     - 0.075
     - 0.103
   * - a
     - 1.5
     - 2.75, 2.73
     - 2.83, 2.82
     - 2.74, 2.73
   * - Excess delay tau (T)
     - 0
     - 0.35, 0.35
     - 0.34, 0.34
     - 0.37, 0.38
   * - Leak per period
     - 0
     - -0.019, -0.019
     - -0.019, -0.019
     - -0.019, -0.020
   * - First-state overshoot (%)
     -
     - 2.7, 2.4
     - 2.5, 1.9
     - 3.1, 2.7

With I_T20 / I_T21 = 7 / 4, before the change of Section 3, the same
testbench read k = 0.118, 0.099 and 0.134, a = 2.05 / 1.94, 2.06 / 2.01 and
2.07 / 1.98, delays of 0.31 to 0.37 T, leaks of -0.018 to -0.025 and
overshoots of 0.1 to 3.4 % at typical, slow and fast.

The realised loop filter at typical is therefore about

::

   H(s) = k (1 + 2.75 sT) exp(-0.35 sT) / (sT (sT - 0.019))

against the specification's (1 + 1.5 sT)/(sT)^2.

2 Why they differ
-----------------

The excess delay comes from the input node and the G10 output mirror. The
input node's time constant is C_node nU_T / (w I), which at a node current of
60 nA is about 0.25 T (lag testbench), and the mirror adds its own pole inside
the first integrator. The comparator's t_d of 52 to 151 ns adds at most
0.015 T. The direct-path coefficient was raised above 1.5 by setting
I_T20 / I_T21 = 1.75 (7 and 4 units of the second-stage sources), so that the
zero of H(s) takes up part of that lag and the loop wakes up in time (note
wakeup_spread), and then to about 2.7 by I_T20 / I_T21 = 7 / 3 for the SNDR
(Section 3). A negative leak is a slow
growth of the first state after the pulse, which the first integrator's own
local loop and the state-1 CMFB leave; its cause was not isolated further.
The 1-bit quantiser reads only the sign of the comparator input, so k
changes nothing in an ideal loop.

3 Cost in an ideal loop
-----------------------

tools/ideal_loop.tcl simulates a continuous-time loop with the realised
figures and an otherwise ideal NRZ DAC and quantiser: 256 Euler steps a
period, DC at +0.4 of full scale from zero states for the wake-up (in periods
after the first edge) and for the peak distance of a 64-period running mean
from the density (spread), and a -3 dBFS sine at 122.07 Hz
over 8192 periods after 200 for the SNDR, with the same measurement code as
the transistor testbenches. The table gives each run with its options.

.. list-table::
   :header-rows: 1

   * - Loop filter
     - Options
     - Wake-up (periods)
     - Spread from period 64
     - SNDR (dB)
     - HD3 (dBc)
   * - Specification
     - -a 1.5 -delay 0 -leak 0
     - 64
     - 0.025
     - 71.1
     - -81.6
   * - Specification, 0.15 T of delay
     - -a 1.5 -delay 0.15 -leak 0
     - 64
     - 0.038
     - 62.5
     - -76.2
   * - Specification, 0.35 T of delay
     - -a 1.5 -delay 0.35 -leak 0
     - 980
     - 0.069
     - 55.7
     - -68.7
   * - Realised a and delay, typical
     - -a 2.05 -delay 0.35 -leak 0
     - 939
     - 0.056
     - 58.4
     - -75.9
   * - Realised, typical
     - -a 2.05 -delay 0.35 -leak -0.018
     - 958
     - 0.056
     - 56.5
     - -81.2
   * - Realised, slow
     - -a 2.06 -delay 0.32 -leak -0.020
     - 282
     - 0.056
     - 57.3
     - -76.9
   * - Realised, fast
     - -a 2.06 -delay 0.37 -leak -0.019
     - 963
     - 0.069
     - 52.6
     - -74.4
   * - Typical with a raised to 2.5
     - -a 2.5 -delay 0.35 -leak -0.018
     - 64
     - 0.038
     - 60.9
     - -69.2
   * - Typical with a raised to 3.0
     - -a 3.0 -delay 0.35 -leak -0.018
     - 982
     - 0.056
     - 63.2
     - -70.3

Wake-up here is the end of the earliest 64-period window after which every
window stays within 0.05 of the density, so 64 is the least possible, and the
spread is the largest distance of any window that ends after period 63. In
the ideal loop with the realised delay, a later window touches the 0.05 band
and moves the wake-up far out, while the transistor modulator wakes up in
0.67 to 0.72 ms with a spread under 0.045 (modulator_dc). The ideal loop
holds none of the current-dependent lag of the input node, so it judges the
cost of each figure rather than the modulator.

The excess delay costs most: 0.35 T alone takes 15 dB from the
specification's loop, and the realised a of about 2.05 gives 3 dB of it back.
The growth of the first state costs another 2 dB. At the fast corner the
realised figures leave 52.6 dB, under the specification's 54 dB, with no
device noise. Raising a to about 2.5 gave 60.9 dB in one run and a wake-up
at the floor.

One run of the ideal loop is one trajectory, and its SNDR moves by 2 to 3 dB
with small changes of the figures: the same loop at a = 2.5 reads 60.87 dB
with a leak of -0.018 and 57.43 dB with -0.019. The runs below, with a
delay of 0.35 T, show the trend over a that the change follows.

.. list-table::
   :header-rows: 1

   * - a
     - SNDR (dB), leak -0.018
     - leak -0.019
     - leak 0
   * - 2.05
     - 56.48
     - 56.16
     - 58.38
   * - 2.5
     - 60.87
     - 57.43
     - 61.59
   * - 2.75
     - 61.50
     - 60.16
     - 64.44
   * - 3.0
     - 63.20
     - 63.39
     - 63.97

The second-stage sources went from I_T20 / I_T21 = 7 / 4 to 7 / 3 units, and
the loop_filter testbench then read a = 2.75 at 0 nA and 2.71 at +40 nA at
typical (`signoff sim signoff/hazlo_loop_filter.toml loop_filter --corner
typical`, extracted loop filter), with the delay, the leak and the first
state's overshoot unchanged; the table of Section 1 gives every corner. The
ideal loop at a = 2.75, a delay of 0.35 T and a leak of -0.019 reads 60.16
dB and at a delay of 0.37 T 59.78 dB. The transistor sine runs at the new
figures are in "Long runs of the modulator", Section 4.
