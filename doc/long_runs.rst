.. ----------------------------------------------------------------------------
.. long_runs.rst   Long runs of the modulator, outside CI
.. ----------------------------------------------------------------------------

Long runs of the modulator
==========================

1 Runs
------

The runs below take from half an hour to several hours on one thread, so
they are made by the make targets of tb/long.toml and not in CI. Each uses
the schematic of every cell and samples DOUT at the falling CLK edges with
the density code of the CI testbenches. The cells changed while they ran, so
the table names the netlist of each run.

Runs on netlists A to C were made at reltol 1e-4. At that tolerance the
solver loses the charge of the floating QFG gates at a steady rate (Section
3), so runs on netlists D and E use reltol 1e-5 with trtol 70: Newton's iteration
stops ten times tighter, while the truncation-error test stays where reltol
1e-4 and the default trtol of 7 put it. On 3 ms of the sine at typical this
took 467 s against 420 s at 1e-4 with the same number of time points (1e-5
with the default trtol took 730 s). Read from the gate voltages over 1 to 3
ms at +40 nA at the fast corner (the earlier form of the qfg_drift testbench),
the worst QFG pair drifted 8.8 mV per 100 ms at 1e-5 with trtol 70, 7.2 mV at
1e-5 with the default trtol, and 72 mV at 1e-4 (the last two with gmin at
1e-15; with the default gmin the 1e-4 reading was 74 mV on netlist C).

.. list-table::
   :header-rows: 1

   * - Netlist
     - State-1 CMFB and C1
     - Second-stage QFG inputs
   * - A
     - nfet_01v8 80/10 with 38 x 38 um inputs, C1 47.6 um
     - 8.3 um
   * - B
     - as A
     - 8.8 um
   * - C
     - nfet_01v8 40/5 with 19 x 19 um inputs, C1 54.5 um
     - 8.8 um
   * - D
     - as C, with I_T21 and I_C2 at 3 and 10 units of the second-stage
       source in place of 4 and 11 (a near 2.7)
     - 8.8 um
   * - E (the committed cells)
     - as D, with 3.9 pF in place of 2.9 pF on the output of the PA start-up
       amplifier, which acts only while RST is high ("Blocks at the
       crossings of the ranges", Section 3)
     - 8.8 um

Every netlist has the reset switches' bodies on the nodes that they short and
the overload detector. The transient holds no device noise.

2 Ends of the input range
-------------------------

`make range` runs the modulator at +90 nA and -90 nA, and an over-range burst
(+150 nA from 1 ms to 2 ms, then +40 nA) at the typical and slow corners.
The density error is read over the last 256 periods of each run. For the
burst, the wake-up and spread are read from the end of the burst, the
longest run of equal bits and the overload detector's periods over the
whole record.

.. list-table::
   :header-rows: 1

   * - Run
     - Netlist A, typical
     - Netlist A, slow
     - Netlist D, typical
     - Netlist D, slow
   * - Density error at +90 nA, -90 nA (%FS)
     - -0.33, +0.11
     - -0.19, -0.08
     - +0.41, -0.43
     - +0.58, -0.70
   * - Burst: periods with the detector acting
     - 10
     - 10
     - 10
     - 10
   * - Burst: longest run of equal bits
     - 56
     - 53
     - 56
     - 53
   * - Burst: back within 0.05 of the density after the burst (ms)
     - 0.83
     - 0.77
     - 0.83
     - 0.77
   * - Burst: spread after that
     - 0.049
     - 0.043
     - 0.032
     - 0.032
   * - Burst: density error at +40 nA after the burst (%FS)
     - -0.68
     - -0.53
     - +0.52
     - +0.56

Netlist A ran at reltol 1e-4 and netlist D at 1e-5 with trtol 70 (Section
1), both from `make range` (build/long/range). The density errors on netlist
D lie within +-0.7 %FS and change sign with the input, as a gain error of
the loop would, where netlist A's did not; the difference between the two
runs was not traced further.

The loop converts at +-90 nA with no lock-up and no clear. At +150 nA it
saturates, the detector clears the states twice (five periods each), and the
loop returns to the right density within 0.8 ms of the end of the burst.
The usable input range is therefore +-90 nA (90 % of full scale), with
+-100 nA as the full scale of the DAC. The input node's time constant at
10 nA, the least node current at full scale, is 11 to 17 us (lag testbench
in CI, extracted loop filter), against 2.9 to 3.1 us at 60 nA.

3 Wake-up margin
----------------

`make margin` runs +39 nA and +41 nA at every corner, and 1100 periods at
+40 nA at typical. The table gives the wake-up after EN and the spread (the
largest distance of a 64-period running mean from the density after
wake-up), whose row is 0.045. The netlist E runs were made with the same
two commands as the make target, at once (build/long/margin and
build/long/dc_long).

.. list-table::
   :header-rows: 1

   * - Run
     - Netlist
     - Typical
     - Slow
     - Fast
   * - +39 nA: wake-up (ms), spread
     - B
     - 0.719, 0.021
     - 0.659, 0.020
     - 0.709, 0.039
   * -
     - E
     - 0.679, 0.020
     - 0.679, 0.020
     - 0.679, 0.019
   * - +41 nA: wake-up (ms), spread
     - B
     - 0.709, 0.032
     - 0.669, 0.031
     - 0.659, 0.033
   * -
     - E
     - 0.669, 0.022
     - 0.669, 0.022
     - 0.669, 0.023
   * - +39 nA, +41 nA: density error (%FS)
     - B
     - -0.49, -0.46
     - -0.36, -0.39
     - -0.72, -0.51
   * -
     - E
     - +0.50, +0.53
     - +0.52, +0.55
     - +0.44, +0.42
   * - +40 nA, 1100 periods: wake-up (ms), spread
     - C
     - 4.189, 0.032
     -
     -
   * -
     - E
     - 0.679, 0.038
     -
     -
   * - +40 nA, 1100 periods: density error over the last 256 periods (%FS)
     - C
     - -2.56
     -
     -
   * -
     - E
     - +1.30
     -
     -

On netlist E every spread over +39 and +41 nA stays at 0.023 or less
against the row's 0.045, and every wake-up is 0.669 or 0.679 ms. The long
run on netlist C, at reltol 1e-4, did not hold its density: at 11 ms it read
-2.56 %FS against -0.36 %FS at 3.7 ms in modulator_dc, and a window near
4.1 ms left the band, so the wake-up moved to 4.19 ms. The same run on
netlist E, at reltol 1e-5 with trtol 70, wakes up at 0.679 ms and keeps its
spread at 0.038 over all 1100 periods, but its last 256 periods still read
+1.30 %FS. At 1e-5 the solver still moves the worst QFG pair by 5 to 9 mV
per 100 ms at the fast corner (Section 1), up to 1 mV on a first-stage gate
in 11 ms, and 1 mV there is about 3 nA at the input, or 3 %FS; so this
figure, too, may be largely the solver's. It was not run at a tighter
tolerance.

4 Sine at -3 dBFS
-----------------

`make sine` runs the modulator at 122.07 Hz and -3 dBFS (+-35.36 nA on each
pin, in opposite directions, from t = 0) to 82.93 ms at every corner, one
thread each. tools/spectrum.tcl leaves out the first 100 periods after EN,
takes the next 8192 bits, applies a Hann window and prints the SNDR over the band to 781.25 Hz with HD2 and HD3, and
writes the bits and a plot of the spectrum to build/long/. The transient has
no device noise, so each figure is an upper bound. The table gives the three
recorded attempts, each on the schematic.

.. list-table::
   :header-rows: 1

   * - Attempt and netlist
     - Corner
     - SNDR (dB)
     - HD2, HD3 (dBc)
     - First half, second half (dB)
   * - 1: cells of the lock-up fix (note lockup_full_scale), no overload
       detector, switch bodies on AVSS
     - typical
     - 49.25
     - -62.4, -60.1
     - 55 to 56, 44 to 48
   * -
     - slow
     - 48.47 (locked up at about 81 ms)
     -
     -
   * -
     - fast
     - 44.30
     -
     -
   * - 2: netlist A (switch bodies on their nodes, overload detector)
     - typical
     - 50.44
     - -74.9, -72.3
     - 54.97, 52.82
   * -
     - slow
     - 48.81
     - -58.1, -63.3
     - 54.95, 48.43
   * -
     - fast
     - 29.88 (two overload clears near 76 ms)
     - -51.3, -58.9
     - 50.79, 25.69
   * - 3: netlist E (a at 2.75), reltol 1e-5 with trtol 70
     - typical
     - 58.78
     - -72.6, -59.8
     - 58.48, 58.71
   * -
     - slow
     - 59.03
     - -75.3, -61.2
     - 59.76, 58.20
   * -
     - fast
     - 58.77
     - -70.7, -60.2
     - 59.56, 59.90

The halves are 4096-point Hann transforms of the same bits (tone in bin 5,
band to bin 32), made from the written bit files outside the make target;
for attempt 1 only their range over the corners was kept. The loop held at
every corner in attempt 2: the states stayed within 0.79 to 1.18 V, and
no lock-up occurred. At fast the overload detector acted twice near the end
of the record (runs of 54 and 59 ones from bit 7434), because the mean of
the stream had moved: over blocks of 1024 bits it read +0.12, -0.01, -0.14,
-0.00, +0.15, +0.09, +0.05 and +0.08, where a clean record repeats the first
four. At typical and slow it moved the other way by 0.02 to 0.04.

The first halves reach 55 dB at typical and slow and 51 dB at fast, and every
second half is worse. That is the drift that the dc_long run and the
qfg_drift testbench show at reltol 1e-4 (Section 3), so the next sine runs
must use reltol 1e-5. The ideal loop with the realised loop filter gives
56.5, 57.3 and 52.6 dB at typical, slow and fast ("Realised loop filter",
Section 3), so the loop filter itself leaves no margin at fast either. The
SNDR stood in signoff/pending with these figures until the third attempt. `make sine` also failed
to draw its plots on this machine then, because gnuplot was not installed;
the figures above are printed before the plot.

The third attempt raises a to 2.75 at 0 nA (I_T20 / I_T21 = 7 / 3, netlists
D and E), which the ideal loop puts at 59.8 to 60.2 dB with the delays of the
typical and fast corners, and runs at reltol 1e-5 with trtol 70 (Section 1).
Its first run was stopped half done when a CI run that shared the machine
timed out. The run recorded here is `make sine` on netlist E (commit
b87f2c6's cells), started on an otherwise idle machine, with at most four
short `signoff sim` runs beside it and no CI; each corner took about 3.5
hours of one core. It meets the 54 dB of the specification at every corner
with 4.8 to 5.0 dB to spare, 1.0 to 1.4 dB below the ideal loop with the
realised loop filter. The states stayed within 0.88 to 1.07 V (X1) and 0.93
to 1.05 V (X2), the overload detector never acted, and the run power was
2.61, 2.31 and 2.92 uW at typical, slow and fast. The halves agree within
1.6 dB, and the means over blocks of 1024 bits repeat every four blocks
(+0.129, +0.004, -0.127, 0.000 at typical, within 0.004 at the other
corners), so the stream no longer drifts as it did at reltol 1e-4. HD3 at
-60 dBc is now the largest spur in band, where the first cut had HD2 at
-50.5 dBc; HD2 is -70.7 to -75.3 dBc. The halves and block means come
from the written bit files, outside the make target (4096-point Hann
transforms with tools/spectrum.tcl's figures, tone in bin 5, band to bin
32). The transient has no device noise, so the SNDR with noise is for the
model's .noise figures to give.

The plan's review ran the same sine on the extracted loop filter (the
review's runs, not made here; 4096-point Hann over the band, no device
noise): -3 dBFS at 122 Hz at fast read 59.2 dB (HD2 -68.4 dBc, HD3 -60.2
dBc, longest run of equal bits 8), beside the schematic's 58.8 dB above,
and -1 dBFS at fast 54.4 dB (HD3 -55.5 dBc, longest run 20, no overload
clear). Its -6 dBFS run at 220 Hz at slow is the overload detector's fault
E9 of the review ("HAZLO design review", Section 4).

5 Solver settings and the floating gates' charge, first runs
------------------------------------------------------------

The densities of modulator_dc rest on the charge of the floating QFG
gates, which the solver does not hold exactly (the plan's review, "Review
of the drawn loop filter", E1). These first runs look for a setting at
which the densities converge. Each is tb/modulator_dc.spice at typical on
the extracted loop filter (cells of commit 66e0268), run by `signoff sim`
through a configuration outside the repository with the same
post-processing as CI, with one line of the deck changed as the table
says. They ran five at once, one thread each, on an otherwise idle
machine. The gear 1e-6 row is the review's run, not made here; the gear
1e-5 run made here repeats the review's densities to 0.01 %FS.

.. list-table::
   :header-rows: 1

   * - Setting (the deck's .option line, or its tran line)
     - +40 nA
     - -40 nA
     - Wake-up
     - Spread
   * - gear, reltol 1e-4 (as committed; CI of commit a4a31b2)
     - -0.33 %FS
     - +0.30 %FS
     - 0.679 ms
     - 0.041
   * - gear, reltol 1e-4, maximum step 25 ns (`tran 100n 3.665m 0 25n`)
     - +0.03 %FS
     - +0.02 %FS
     - 0.669 ms
     - 0.037
   * - trap, reltol 1e-4
     - +0.19 %FS
     - -0.13 %FS
     - 0.669 ms
     - 0.036
   * - trap, reltol 1e-5
     - +0.52 %FS
     - -0.55 %FS
     - 0.669 ms
     - 0.032
   * - gear, reltol 1e-5 (here; the review read the same densities)
     - +0.44 %FS
     - -0.49 %FS
     - 0.669 ms
     - 0.033
   * - gear, reltol 1e-6 (review)
     - +0.32 %FS
     - -0.33 %FS
     - 0.669 ms
     - 0.034

No two settings here agree within 0.1 %FS, so none of them is shown to be
converged. The figures at +40 nA span 0.85 %FS, and the sign of the gain
error follows the setting, not a trend with the tolerance: tightening
reltol by ten moves gear from -0.33 to +0.44 %FS and trap from +0.19 to
+0.52 %FS. The wake-up is 0.669 ms in every run but the committed one
(0.679 ms). A run at gear, reltol 3e-6 was started beside these and was
stopped unfinished after 75 minutes; it is not recorded. Trap at 1e-4
took 29 minutes, the 25 ns step 46, trap at 1e-5 48 and gear at 1e-5 64
(the committed setting took 40 minutes in CI, beside CI's other runs).

The spread between settings is not the scatter of the density
measurement: the ideal model (model::ideal) run at +40 nA times
1 + k 1e-4 (k = 0 to 9) through agreement::model_density of
tools/agreement.tcl, called from a script outside the repository, reads
density errors within -0.017 to +0.024 %FS. The solver's share of a modulator_dc figure is
therefore up to about 0.85 %FS, and any density figure quoted to better
than that, the agreement row's among them, rests on the solver until a
converged setting is found.

6 Solver settings and the floating gates' charge, converged runs
----------------------------------------------------------------

modulator_dc is now one testbench a sign, each run holding one modulator
(tb/modulator_dc.spice at +40 nA and tb/modulator_dc_minus.spice at -40
nA). tools/solver.tcl runs either deck with only the reltol of its .option
line changed and measures it as CI does; the benches of tb/solver.toml
(`make solver`) call it. The runs below are at typical on the extracted
loop filter, on the cells before the CMFB change of note
first_integrator_leak (commit 1061675's cells): the gear 1e-6 and 1e-7 runs
through a configuration outside the repository with the same decks and
post-processing (four at once, beside up to ten other runs on the 8
cores), the 1e-5 runs through tb/solver.toml, and the 1e-4 runs are the
agreement testbench's transistor side (`signoff sim signoff/hazlo.toml
agreement --corner typical`), which runs the same two decks. The wall times were taken under different loads:
10 to 16 runs on the 8 cores for 1e-4, 1e-6 and 1e-7, about 7 for 1e-5.

.. list-table::
   :header-rows: 1

   * - Setting
     - +40 nA
     - -40 nA
     - Wake-up
     - Spread
     - Wall time
   * - gear, reltol 1e-4 (CI's setting)
     - -0.50 %FS
     - +0.30 %FS
     - not measured
     -
     - 16 min
   * - gear, reltol 1e-5
     - +0.43 %FS
     - -0.49 %FS
     - 0.669 ms
     - 0.033
     - 17 min
   * - gear, reltol 1e-6
     - +0.31 %FS
     - -0.32 %FS
     - 0.669 ms
     - 0.034
     - 45 min
   * - gear, reltol 1e-7
     - +0.29 %FS
     - -0.29 %FS
     - 0.669 ms
     - 0.035
     - 69 min

Reltol 1e-6 and 1e-7 agree within 0.024 %FS at +40 nA and 0.036 %FS at
-40 nA, with the same wake-up, so gear at reltol 1e-6 is the converged
setting, checked by the run ten times tighter. 1e-5 and 1e-6 still differ
by 0.12 and 0.17 %FS. The two-modulator deck of Section 5 read +0.32 and
-0.33 %FS at 1e-6 (the review's run), within 0.01 %FS of the one-modulator
decks, so at 1e-6 the time grid that the other modulator imposes no
longer moves the figure; at 1e-4 it still does (-0.33 against -0.50 %FS
at +40 nA). The converged figures give the transistors a gain error of
+0.3 %FS at 40 % of full scale and no offset.

At 1e-6 a run takes about three times as long as at 1e-4, which CI cannot
carry for its modulator testbenches (note ci_time). CI therefore runs at
reltol 1e-4, whose densities at typical differ from the converged ones by
-0.81 %FS at +40 nA and +0.62 %FS at -40 nA: that is the solver's share of
every density that CI prints, including the agreement row's transistor
side. Against the converged densities the model's fitted densities of the
same agreement run (0.39777 and -0.39741) give -0.53 %FS at +40 nA and
+0.58 %FS at -40 nA, against CI's +0.28 and -0.04 %FS. On the committed cells, with the CMFB change, `signoff sim tb/solver.toml
dc_plus_r6 dc_minus_r6 --corner typical` read +0.31 %FS at +40 nA and
-0.33 %FS at -40 nA at reltol 1e-6, a wake-up of 0.679 ms and a spread of
0.034 (two runs at once, beside the first 9 minutes of a CI run); the
1e-7 runs were not repeated on these cells. The row of the
project's own that would hold CI's difference from the converged figure
at one corner is not built (signoff/pending), nor have reset_release,
supply and stress been run at 1e-6.


7 Every modulator testbench at the converged setting
----------------------------------------------------

The cells of this section are those of commit c2b0437: the CMFB change of
note first_integrator_leak, the overload latch's capacitors (note
overload_latch), and the comparator's decision latch cleared with EN low
(note comparator_en_low), a device since taken out again, so the committed
comparator differs from these runs' by that device and its dummy, both off
while EN is high. All runs are at typical on the extracted loop filter,
through tb/solver.toml (`make solver`, second command) or, for the
solver_share row, `signoff sim signoff/hazlo.toml solver_share --corner
typical`; they shared the 8 cores with 10 to 15 other runs, so their wall
times are not comparable with each other.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Reltol 1e-4 (CI's setting; stress 1e-5)
     - Reltol 1e-6 (converged)
   * - modulator_dc, +40 nA: density error, wake-up, spread
     - -0.38 %FS, 0.669 ms, 0.041
     - +0.30 %FS, 0.679 ms, 0.035
   * - reset_release, +40 nA: DOUT low / forced high, delta
     - CI of commit c2b0437: -0.44 / -0.36 %FS, +0.08 %FS
     - +0.31 / +0.37 %FS, +0.06 %FS
   * - reset_release, -40 nA: DOUT low / forced high, delta
     - not run on these cells
     - -0.33 / -0.26 %FS, +0.07 %FS
   * - supply: power, power-down current, operating point with EN low
     - 2.607 uW, 2.77 nA, 0.52 nA
     - 2.603 uW, 2.76 nA, 0.52 nA
   * - offset, 16 seeds: lowest and highest seed; largest change of a seed
     - at ngspice's default reltol (1e-3, CI's): -4.70 and +4.05 nA
     - the same within 0.0054 nA for every seed
   * - stress: longest run, wrong decisions, lowest IT node, detector periods
     - CI of commit c2b0437: 25, 0, 0.313 V, 0
     - 25, 0, 0.313 V, 0

The offset testbench has no comparator and runs at ngspice's default
reltol of 1e-3; `signoff sim tb/solver.toml offset_share --corner typical
--samples 16` runs each seed at 1e-3 and 1e-6 side by side, and no seed
moved by more than 0.0054 nA (sigma of the change 0.0026 nA), so its figure
is converged at CI's setting. The 1e-4 column of modulator_dc and the
solver_share figure come from one
run of the solver_share testbench, which runs the +40 nA deck at both
settings side by side: solver_share_pct = -0.68 %FS, inside the row's 1
%FS. The supply row at 1e-4 is `signoff sim signoff/hazlo.toml supply
--corner typical` on the same cells. Between the two settings the power
moves by 0.004 uW, the reset_release delta by 0.02 %FS and the stress
figures not at all, while each density moves by about 0.7 %FS (the
reset_release densities by 0.75 and 0.73 %FS at +40 nA), which is why the
docs quote densities with the solver's share. The reset_release reference density at 1e-6,
+0.31 %FS, agrees with modulator_dc's +0.30 %FS at the same setting.
