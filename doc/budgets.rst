.. ----------------------------------------------------------------------------
.. budgets.rst   Design against the budgets of the plan
.. ----------------------------------------------------------------------------

Design against the budgets
==========================

1 Sizes
-------

Every QFG device of the first-integrator path (G00, G10, the state-1 CMFB
devices) is one unit: nfet_01v8 of 40/5 um (200 um^2) with two 19 x 19 um
MIM inputs of about 0.75 pF, close to the unit's own gate capacitance, so w is
near 1/3. The second-stage devices (G20, G21, state-2 CMFB) are a smaller unit
of 20/2 um with 8.8 x 8.8 um inputs, sized so that their w after extraction
equals the first stage's ("QFG input coupling of the drawn loop filter").
State 1 has 6 pF of MIM and state 2 has 8 pF. The first integrator runs at
I_T10 = 50 nA, and the second-stage sources are stacks of four 2/10 PMOS
devices, 7, 3 and 10 units of about 3.2 nA giving I_T20, I_T21 and I_C2 of
about 22.5, 9.6 and 32.1 nA (note lockup_full_scale; I_T21 went from 4 units
to 3 to raise the direct-path coefficient, "Realised loop filter"). I_B0 is 60 nA on each input and I_DAC is 100 nA.

2 Budgets
---------

The table compares the design with each budget. Figures come from the CI
runs that the README quotes, on the extracted loop filter, except where the
schematic is named (`signoff sim` runs of the same testbenches).

.. list-table::
   :header-rows: 1

   * - Budget
     - Aim
     - Design
     - Status
   * - Power
     - about 6 uW, limit 12 uW
     - 2.60 uW (supply, typical)
     - met
   * - Offset, abs(mean) + 3 sigma
     - 6 nA, limit 8 nA
     - -8.97 to +7.22 nA on the extracted loop filter (offset, 16 seeds)
     - not met; three attempts are recorded in "Offset shares"
   * - Systematic offset
     - under 0.3 nA
     - not judged on its own; the offset row's mean over 16 seeds is
       -0.88 nA
     - not met by the mean
   * - DC density error at typical
     - 1 %FS
     - -0.33 and +0.30 %FS (modulator_dc)
     - met
   * - DC density error at every corner
     - 2 %FS
     - -0.27 / +0.14 (slow) and -0.02 / +0.02 %FS (fast)
     - met
   * - Wake-up
     - 0.8 ms
     - 0.669 to 0.679 ms
     - met
   * - Input-node lag
     - 0.1 T
     - 2.84 to 3.08 us (0.28 to 0.31 T) at a node current of 60 nA (lag)
     - not met; the raised direct-path coefficient takes it up
       ("Realised loop filter"), and the model is to carry the measured lag
   * - QFG drift between halves in 100 ms
     - 0.2 mV
     - 0.20 mV on the first stage (0.58 nA at the input) and 4.31 mV on the
       second, gmin included, at the fast corner (qfg_drift, from the
       charge that each off switch moves; CI of commit b87f2c6, extracted
       loop filter)
     - not met; the fix is in note qfg_leakage and is not built
