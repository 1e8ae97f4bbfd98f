.. ----------------------------------------------------------------------------
.. wakeup_spread.rst   Late wake-up from the 64-period spread
.. ----------------------------------------------------------------------------

Late wake-up from the 64-period spread
======================================

Failure
-------

The wake-up row reads the end of the earliest 64-period window after which
every running mean stays within 0.05 of the final density. Near an input of
0.4 the running mean of a second-order loop swings by almost that much in
steady state, so one late excursion just past the band moves the wake-up to
the end of the record. The attempts below were all modulator_dc runs of the
whole schematic (two modulators, +40 nA and -40 nA).

Attempts
--------

The table lists each attempt with the change and what the run read.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Corner
     - Wake-up at +40 nA
   * - 1
     - I_T20 = I_T21 = 50 nA, so the direct-path coefficient is about 1.9
       by estimate (first integrator at about half gain)
     - typical
     - 2.869 ms, excursions of the running mean above the band up to
       period 270
   * - 2
     - I_T20 = 70 nA, coefficient about 2.6 by estimate
     - typical, slow, fast
     - 0.659 ms, 0.659 ms and 2.949 ms; at the fast corner one window at
       about 2.9 ms lay 0.0508 from the density
   * - 3
     - I_T20 = 90 nA and I_C2 = 140 nA, coefficient about 3.3 by estimate
     - typical, fast
     - 0.659 ms and 0.679 ms

Cause and fix
-------------

The swing of the 64-period mean is the swing of the first integrator's state
over 64 periods, in units of the DAC step. A larger direct-path coefficient
damps the loop and narrows that swing, and it also takes up the lag of the
input node and of the G10 mirror. The third attempt is the design. A larger
coefficient also makes the noise transfer function less steep; what that
costs in SNDR is for the model to show, and the sndr row is pending with it.
