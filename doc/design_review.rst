.. ----------------------------------------------------------------------------
.. design_review.rst   Review of the HAZLO plan, findings and coverage
.. ----------------------------------------------------------------------------

HAZLO design review
===================

1 Scope
-------

The plan of HAZLO was reviewed against its requirements before any design
work, by readers who had only the requirements and the plan and worked
concrete cases through it by hand and with idealised behavioural loops. A
second reading of the plan later added four cases (S1 to S4). The table below
gives each finding with its failing case, its severity, the fix and the test
or run that covers it. A run named "typical" was made at that corner only;
the figures come from the schematic.

2 Findings
----------

The findings and their coverage are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With +40 nA flowing before EN, the reset stored the input imbalance in
       the QFG gates, and the density came out at -1.00, +1.00 or 0.00 by the
       DAC state during RST.
     - Serious
     - INP tied to INN, X1P to X1N and X2P to X2N during RST, the states held
       at V_S, every QFG gate shorted to its own pair's diode node, gates
       released at the fall of RST and ties at the next rising CLK edge. The
       input tie is 4/0.15 so that the DAC current crossing it leaves no
       stored drop.
     - reset_release testbench at every corner (row reset_dout_state: DOUT
       forced high during RST against DOUT low, within 1 %FS), which also
       prints INP, INN and every QFG gate at the fall of RST.
   * - R2
     - The offset budget reached the limit and left out the PMOS mirrors, the
       I_T sources and the I_B0 sources.
     - Serious
     - Every unshared device of the first-integrator path is sized for
       matching: the G00, G10 and state-1 CMFB devices are one QFG unit of
       200 um^2, the G10 mirror is 2 x 2/20 in series on each side, and the
       IB0, IT10 and IC1 sources are PMOS stacks of 350 to 440 um^2 near
       V_ov = 0.24 V.
     - offset row (16 seeds), and the share of each device group from runs
       with that group's mismatch alone ("Offset shares").
   * - R3
     - The input node's lag broke the wake-up row and cut the SNDR margin.
     - Serious
     - w near 1/3 for every QFG, 200 um^2 input devices, a small G20 unit on
       the input node, and a direct-path coefficient raised to about 3.3 by
       estimate (I_T20 / I_T21 = 1.8 with the first integrator at about half
       gain), see note wakeup_spread.
     - wakeup row; known-answer tests of the wake-up code (ideal loop at
       0.419, one late excursion). The model carries the lag measured by
       the lag testbench at each corner (K_NODE), and `make sweep` records
       its SNDR over input level ("HAZLO real-number model", Sections 2
       and 6).
   * - R4
     - The IREF source's shunt made I_DAC 7 to 8 % low.
     - Serious
     - IREF diode in weak inversion (W/L 20, cascoded), source of 1 GOhm in
       every bench.
     - dac testbench (rows dac_gain within 1.5 % and iref_voltage at most
       0.5 V) and the dc_density rows.
   * - R5
     - A latch opened by CLK behind the regenerative comparator moved the
       DAC edge with the input and passed the comparator's reset level.
     - Serious
     - SR latch after the comparator, D-latch open from t_d after the rising
       edge of CLK (52 to 151 ns over the corners) until CLK falls (note
       dout_glitch).
     - comparator testbench at every corner (rows dac_edge_spread and
       q_edge_spread under 5 ns over 10 uV to 100 mV, latch_delay under
       200 ns).
   * - R6
     - A weakly-on reset switch in the .noise bench adds noise that the
       product does not have.
     - Serious
     - The .noise bench leaves the switches' own noise out and prints the
       share left out.
     - noise testbench, run by the model at each corner: the switches'
       own noise is left out by the inductors of S3 and its share is
       printed (under 3e-5 % at every corner, "HAZLO real-number model",
       Section 3).
   * - R7
     - NMOS state ties and holds cannot pass 1 V at the slow corner.
     - Minor
     - Transmission gates for every tie and hold.
     - modulator_dc at the slow corner; reset_release prints X1 and X2 at
       the end of RST at every corner.
   * - R8
     - The QFG drift budget ignored gmin and junction leakage.
     - Minor
     - The budget is the difference between the halves.
     - qfg_drift testbench and row (see S4).
   * - R9
     - The power table left out about 840 nA of branches.
     - Minor
     - Full table.
     - power row.
   * - R10
     - The CPU time of the longest run was not known.
     - Minor
     - The modulator_dc run is timed.
     - The time of the modulator_dc run (579 s on one thread, both
       modulators) is recorded in the README.
   * - S1
     - One state-1 CMFB device for both halves gives equal discharge
       currents, and Ic I1P - Ic I1N makes the first integrator leak with a
       corner near 16 kHz. Every density row still passes.
     - Serious
     - X1P is discharged by a QFG device driven by X1N and X1N by one driven
       by X1P, so the product terms cancel in the difference. Both devices
       are counted in the offset row.
     - offset row. The first integrator's leak is measured on the
       transistors by the loop_filter testbench at each corner and is a
       constant of the model (LEAK, "HAZLO real-number model", Section 2).
   * - S2
     - The large G10 output mirror adds half a period or more of lag.
     - Serious
     - The mirror is 2 x 2/20 per side (about 80 um^2), the first
       integrator's capacitor is twice the second's, and the lag that is left
       sits in the integrator path, where the raised direct-path coefficient
       takes it up. A larger, slower mirror made the first integrator's own
       local loop ring (note mirror_lag).
     - modulator_dc and wakeup rows; offset row for the mirror's share.
   * - S3
     - A .noise bench with the reset switches closed shorts the capacitive
       signal path of G10, so the input noise of G00, the I_B0 sources and
       the DAC hardly reaches the output.
     - Serious
     - In the .noise deck only, a very large inductor goes in series with
       each closed QFG switch, and the gain is checked against a transient
       run.
     - noise testbench, run by the model at each corner, with the gain
       against a transient run printed (-1.7 to -2.4 %, "HAZLO real-number
       model", Section 3).
   * - S4
     - Open QFG switches leak by their lower terminal, which follows the
       signal, so the halves can drift apart by more than 0.2 mV in a
       100 ms burst at the fast corner.
     - Serious
     - Each reset switch has its body on the node that it shorts to, so its
       junctions see almost no voltage; the switches sit in deep n-well
       pockets in the layout.
     - qfg_drift testbench at the fast corner (row qfg_drift, 0.2 mV in
       100 ms). Its first form read the gate voltages, which hold the
       solver's charge error (74 mV at reltol 1e-4, 11 mV at 1e-5). It now
       reads the charge that each off switch moves, from a replica switch
       driven to the real one's voltages, with gmin counted as the plan's
       budget asks, at reltol 1e-5 over 1 to 4 ms: 0.20 mV on G00 and up
       to 4.31 mV on the second stage (CI of commit b87f2c6, extracted loop
       filter). The switches with their
       bodies on the node are not enough. The fix, two series switches with
       the middle node held at the gate's voltage by a replica, was tried on
       copies of the schematic: it brings G00 to 0.11 mV, but on the second
       stage its replicas stop IT21 from settling within RST and cut the
       loop gain by 15 %, so the second stage needs a larger scale first.
       It is not built, and the row is pending (note qfg_leakage).

3 Review of the first cut
-------------------------

A review of the first cut found eight more faults (D1 to D8). The table gives
each with its fix and the run that covers it. Figures named "CI" come from
the whole run of `signoff run` on both configurations that the README
quotes, where every testbench simulates the extracted loop filter; the runs
outside CI used the schematic of every cell.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - ID
     - Fault
     - Fix
     - Covered by
   * - D1
     - The realised loop filter was not the specification's, and nothing
       measured it.
     - loop_filter testbench: a one-period pulse on the drawn loop filter,
       sampled at each CLK edge, prints the loop gain, a, the excess delay
       and the first integrator's leak at each corner.
     - loop_filter testbench in CI; the realised H(s), why it differs and
       its cost in an ideal loop are in "Realised loop filter".
   * - D2
     - The input node's lag depends on its current, and the ends of the
       input range were untested.
     - lag testbench (time constant at 10 to 210 nA) with the row
       input_lag_60na; runs at +-90 nA and a +150 nA burst.
     - lag testbench in CI; `make range` at typical and slow, recorded in
       "Long runs of the modulator".
   * - D3
     - The local loops had no stability evidence.
     - Rows first_integrator_overshoot (loop_filter testbench) and
       bias_stability (bias_steps testbench: V_S follower and PA/PB boost
       amplifier stepped during and after RST).
     - Both rows in CI at every corner; bias_steps also at the three
       crossings, where the PA start-up loop rang 10.9 % at slow_low_rc
       and its compensation went from 2.9 to 3.9 pF ("Blocks at the
       crossings of the ranges").
   * - D4
     - The bit streams came from latches that the solver could flip.
     - The density code fails any period in which DOUT at the sampling edge
       differs from DOUT 0.5 us after the rising edge or from Q, with
       known-answer tests; every modulator testbench runs at reltol 1e-4.
     - modulator_dc, reset_release, supply and stress in CI; the two
       tolerances compared in note comparator_numerics.
   * - D5
     - The wake-up figure sat at its structural floor and hid the margin.
     - The spread (peak distance of a 64-period mean from the density after
       wake-up) is printed, with the row wakeup_spread at 0.045.
     - wakeup_spread in CI at every corner; `make margin` (+39 and +41 nA at
       every corner, 1100 periods at +40 nA), recorded in "Long runs of the
       modulator".
   * - D6
     - The offset testbench averaged an unsettled servo, and its DAC current
       disagreed with the DAC testbench.
     - The servo settles within each half, and the testbench fails if the
       halves of a window differ by more than 0.05 nA; the DAC current into
       the loop filter is measured by ammeters.
     - offset testbench in CI; the gain error is traced in note
       loop_gain_error (99.758 nA into the loop filter, and most of the
       2.2 % was integration error at the default tolerance).
   * - D7
     - At -3 dBFS the first cut locked up, and its SNDR was 44 dB.
     - The second integrator runs four times slower (note
       lockup_full_scale), and an overload detector clears the states after
       a run of about 56 equal bits (note overload_detector).
     - stress testbench in CI at every corner (rows stress_run,
       stress_decisions, stress_headroom, stress_overload); the overload
       testbench and its rows; `make sine`, recorded in "Long runs of the
       modulator" (three attempts; the third, with a raised to 2.75 and
       reltol 1e-5, reads 58.78, 59.03 and 58.77 dB at typical, slow and
       fast on the schematic, with no device noise); the model's sndr row
       at every corner in CI, held against those runs ("HAZLO real-number
       model", Section 4), and `make sweep` over input level.
   * - D8
     - The agreement row cannot tell a fitted model from an ideal one.
     - The agreement testbench prints the ideal model's figure beside the
       fitted model's, and the density moved by each constant.
     - agreement testbench in CI at every corner ("HAZLO real-number
       model", Section 5): the fitted model reads +0.11 / -0.04, +0.13 /
       -0.01 and -0.35 / +0.24 %FS against the transistors at typical,
       slow and fast, the ideal model +0.33 / -0.29, +0.27 / -0.13 and
       +0.01 / -0.01 %FS. The fitted model is nearer at typical and slow
       only, so at this size the row still cannot tell the two apart; the
       moves of each constant are printed, and the DAC current and the
       lags move the density most at typical.

4 Review of the drawn loop filter
---------------------------------

A review of the drawn loop filter and the modulator around it found the
faults E1 to E9 below. The table says what covers each today and which run
shows it; signoff/pending lists the parts not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - ID
     - Fault
     - Covered by today
   * - E1
     - Figures that rest on the floating gates' charge rest on the solver:
       modulator_dc at typical moves by 0.65 %FS between reltol 1e-4 and
       1e-6.
     - Converged: gear at reltol 1e-6 and 1e-7 give modulator_dc densities
       within 0.036 %FS and the same wake-up at typical ("Long runs of the
       modulator", Section 6, runs of tb/solver.toml and the agreement
       testbench). CI runs at 1e-4, 0.81 %FS from the converged density at
       +40 nA, and the docs state that share. The row solver_share holds
       that difference at typical in CI (modulator_dc at 1e-4 and 1e-6 side
       by side, within 1 %FS; -0.68 %FS in its first run), and
       reset_release at both signs, supply, stress and offset (16 seeds)
       have run at 1e-6 ("Long runs of the modulator", Section 7).
   * - E2
     - The qfg_drift testbench drives its replica switches through a
       low-pass, so it linearises a leak that the bit pattern rectifies.
     - The replicas follow the unfiltered voltages, their current charges a
       copy of the gate capacitance so that the displacement charge
       telescopes, and the row qfg_drift_known holds a known-answer case
       (a square-wave gap of plus and minus U_T) to 5 % (note
       qfg_leakage). The two-switch fix on G00 is not built, and the
       qfg_drift row stays pending.
   * - E3
     - The first integrator grows by 1.9 % a period, a right-half-plane
       pole near 300 Hz, whose cause is not found.
     - Cause found and removed (note first_integrator_leak): the
       cross-coupled state-1 CMFB's differential gain exceeded G10B's;
       its cross inputs are now 19 x 18.3 um. The rows
       first_integrator_leak and first_integrator_leak_40 of
       signoff/hazlo_loop_filter.toml hold abs(leak) <= 0.005 at every
       corner in CI. The 16-seed print is pending: the loop_filter
       testbench's slices each draw their own mismatch, so it cannot
       read a seed.
   * - E4
     - Wake-up away from +40 nA.
     - Found sound by the review's runs; no change.
   * - E5
     - The offset row is missed, and a 16-seed figure reads over 8 nA in
       about half of the draws.
     - offset row, pending ("Offset shares"); the fourth attempt is not
       made.
   * - E6
     - The main job and CI take over 40 and 50 minutes.
     - modulator_dc is one testbench a sign, reset_release runs its two
       modulators as two runs, the loop_filter testbench is one an
       operating point, and the model's largest block testbench runs
       beside its small ones (note ci_time); `make` runs one modulator
       beside the supply testbench. CI took 121 minutes before and
       89 after (clean clone of commit 11e097b), against the aim of
       60 (pending).
   * - E7
     - The overload detector's count rests on a 6.7 fF capacitor with no
       mismatch run.
     - `make overload-margin` (tb/overload.toml): 16 seeds at typical act
       at 54 to 57 equal bits, and the sample node's parasitic raised by
       half at 48 to 51 over the corners, inside the rows' 42 to 80 (note
       overload_detector).
   * - E8
     - Stale comments, reset_release at +40 nA only, the comparator's SR
       latch undefined with EN low, gate capacitance to the clocks not
       broken out.
     - The three comments say what the circuit does; reset_release at
       -40 nA runs outside CI (tb/solver.toml, pending for CI); the
       coupling of each QFG gate to CLR, TIE and TIEB is broken out ("QFG
       input coupling of the drawn loop filter", Section 6); the review's
       sine runs on the extracted loop filter are in "Long runs of the
       modulator", Section 4. A device that clears the comparator's
       decision latch while EN is low was built and taken out again, since
       with it the loop_filter testbench's leak at +40 nA moved to -0.014
       at fast (note comparator_en_low); the latch stays pending.
   * - E9
     - The overload detector's latch is flipped by the solver in ordinary
       operation at slow, -6 dBFS.
     - 20 fF on each node of the latch (note overload_latch), and every
       modulator testbench fails on a clear without a run of 42 equal bits
       before it, with known-answer cases in tests/tools.tcl; `make sine`
       prints the clears of each corner. The review's case was not
       reproduced on the committed cells with or without the capacitors
       (650 periods at slow, no clear in either).

5 Changes against the plan
--------------------------

The QFG reset switches are driven by CLR, which is RST or not EN, and not by
RST alone. They stay closed through power-down, so no gate floats while the
block is off, the DC operating point of every testbench is defined, and no
charge left from a burst can hold a QFG device on. Wake-up is unchanged,
because EN and RST rise together.
