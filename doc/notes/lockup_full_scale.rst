.. ----------------------------------------------------------------------------
.. lockup_full_scale.rst   Loop lock-up near full scale
.. ----------------------------------------------------------------------------

Loop lock-up near full scale
============================

Failure
-------

The first cut locked up when its input came near full scale: DOUT stayed at
one value for the rest of the run, both states ran to the rails and the loop
never came back. Long runs of the first cut at -3 dBFS and 122 Hz locked up
after 15 ms (fast corner) to 79 ms (typical). The stress testbench reproduces
it in about 2 ms. After wake-up at 0 nA its input ramps to +90 nA, holds for
1 ms, ramps to -90 nA in 0.5 ms and holds again. On the netlists of the first
cut, at the fast corner, the loop locked on the negative plateau: longest run
147 periods (the rest of the run), X1 and X2 at 0.01 V and 2.0 V, and the
lowest IT node at -6 mV (`signoff sim` of tb/stress.spice, schematic).

Cause
-----

The runs with the states saved show the order of events. At a peak of the
input, X2P rises by more than 0.25 V above VS. Each IT node sits at the V_GS
of its QFG bias device, about 0.32 V at the fast corner, and falls by as much
as the state on that device's other input rises, because the device must keep
its current. Below about 0.12 V (4 U_T at 70 C) the bias device leaves
saturation. Its output device then no longer divides by the state's expanded
current, and the charging current of X2P stops falling as X2P rises. The
state-2 CMFB discharges each state by a current that grows with the other
state, so for the differential mode it is positive feedback. The translinear
loop normally cancels it, and without that loop the two states latch apart.
X1 follows, because the stuck DOUT drives its input at full scale.

X2 swung so far because the second integrator was fast. Its time constant,
C2 (nU_T/w) / sqrt(I_charge I_C2), was 0.23 T (3 pF with 140 nA of G20 and
G21 current), and a 1-bit quantiser needs only the sign of X2, so the fast
integrator bought nothing but swing.

Fix
---

The second integrator runs four times slower. Every second-stage source is
a stack of four 2/10 PMOS devices in series (about 3.2 nA each at typical),
so I_T20, I_T21 and I_C2 are 22.5, 12.9 and 35.3 nA (dac testbench,
typical), keeping I_T20 / I_T21 = 1.75 for the direct path. C2 grew from 3 to
8 pF (64 x 64 um). The time constant is now about 2.4 T, and the analog
power fell from 4.15 to 2.64 uW (supply testbench, typical).

The attempts, each a `signoff sim` run of the stress stimulus at the fast
corner on the schematic, are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Result
   * - 1
     - Second-stage sources of W/L 1/20 in place of 2/10
     - Not simulated in the loop: the dac testbench read 6.4 nA a unit,
       not the 2.5 nA wanted, because of the narrow-width effect of the
       PMOS devices
   * - 2
     - Stacks of four 2/10 devices, 45 nA in all, C2 of 8 pF
     - No lock-up. At the default reltol one wrong comparator decision
       (note comparator_numerics) led to a run of 59; at reltol 1e-4 the
       longest run was 30, X2 stayed within 0.1 V of VS and the lowest IT
       node read 0.17 V
   * - 3
     - Stacks of four, 35 nA in all (the committed bias block), C2 of 8 pF
     - Longest run 29 at fast, 32 at typical and slow; lowest IT node
       0.199, 0.271 and 0.339 V; no wrong decision

The stress testbench is a row of the project's own at every corner: the
longest run of equal bits at most 40, no wrong decision, and the lowest IT
node at least 0.15 V. An ideal discrete-time second-order loop, with noise
transfer (1 - z^-1)^2, gives runs of up to 38 equal bits for DC inputs
within 90 % of full scale (the overload_limit test counts them). An overload
detector clears the states after a run of about 56 equal bits as a backstop,
and the stress testbench must pass without it acting. Its rows hold the run at
which it acts between 42 and 80 bits at every corner (the overload testbench
read 56, 52 and 58 at typical, slow and fast on the schematic).
