.. ----------------------------------------------------------------------------
.. ci_time.rst   CI past its time limit
.. ----------------------------------------------------------------------------

CI past its time limit
======================

Failure
-------

The CI run of commit a4a31b2 took 7287 s (121 minutes) on a clean clone, and
a CI with a limit of 7200 s did not finish. Its longest run was the
agreement testbench at typical (44 minutes), the loop filter's
configuration ran its three loop_filter runs one after another for 83
minutes, and the planted faults took the last 37 minutes.

Cause
-----

Runs that hold two or more modulators cost far more than one modulator
each, because every modulator's clock and DAC edges force short time
steps on all of them. In the run of the timing survey below (typical,
extracted loop filter, 8 to 16 runs on the 8 cores), tb/modulator_dc.spice
with its two modulators had used 35 minutes of one core and was not done
when it was stopped, where one modulator of the same 366 periods took
about 14 minutes of one core; reset_release held two modulators as well.
The loop_filter testbench held 13 copies of a slice (4 GB), so the loop
filter's configuration ran one job at a time for memory. The model's
block testbenches ran one after another (15 minutes at typical), in the
model, the agreement testbench and, at every corner, the planted fault
second_stage_units, which ran last.

Fix
---

- modulator_dc is one testbench a sign (tb/modulator_dc.spice at +40 nA,
  with the wake-up, and tb/modulator_dc_minus.spice at -40 nA); the
  specification's dc_density rows read the first and the project's row
  dc_density_minus holds the second to the same limits at every corner.
  The agreement testbench runs the two decks side by side beside its model
  side.
- reset_release runs its two modulators (DOUT low and forced high during
  RST) as two runs side by side (tools/reset_release.tcl); both runs hold
  the forcing switch, open in one of them.
- The loop_filter testbench is one testbench an operating point
  (loop_filter at 0 nA, six slices, and loop_filter_40 at +40 nA, seven),
  about 2 GB each, and the loop filter's configuration runs two jobs.
- The model's loop_filter testbench runs beside its small block
  testbenches and the transfer testbench, and the lag testbench after it,
  so a model run holds at most about 2.6 GB.
- The planted fault second_stage_units is judged on sndr_typical, the
  specification's sndr row at the typical corner, so it reruns the model
  at one corner; the sndr row itself still runs at every corner.
- signoff started the testbenches in the order of the rows that read
  them, so the rows of reset_release, qfg_drift and stress come first among
  the project's own; in the first CI run after these changes qfg_drift
  started last and ran alone for its last 15 minutes.

The timing survey that set these: `signoff sim` of the modulator
testbenches and the model at typical (run folders outside the
repository), then of the split testbenches.

The first CI run with these changes, of commit b2a2139, took 4988 s (83
minutes; the testbenches 4109 s, the planted faults 865 s) and peaked at
16.6 GB; it failed on one stress decision at slow (note
comparator_numerics). The run of commit 11e097b, with the stress
testbench at reltol 1e-5 and the rows reordered, took 5363 s (89
minutes). Both miss the aim of 60 minutes: the modulator testbenches and
the model's block testbenches at three corners come to more work than 8
cores do in an hour at reltol 1e-4.

The run of commit c2b0437 added the solver_share testbench (modulator_dc
at +40 nA at reltol 1e-4 and 1e-6 side by side, typical). It took 4947 s
(82 minutes) and peaked at 17.9 GB; it failed in the loop filter's
configuration (note comparator_en_low). Its longest run was
solver_share's run at 1e-6, 52 minutes, which signoff started about 20
minutes in, after the testbenches of the specification's rows, so it ran
beside the planted faults' runs near the end. That run alone keeps CI
above about 75 minutes unless it starts first.

The run of commit a447989 (the same testbenches, the comparator's device
taken out) passed in 5366 s (89 minutes), peak memory 16.5 GB; solver_share
again started about 20 minutes in and was the longest run.

The run of commit be3988d, whose change was to documents only, passed in
8797 s (147 minutes) on a clean clone with an empty HOME; the
specification's testbenches of signoff/hazlo.toml took 7769 s and the
planted faults 1001 s, and solver_share's run at 1e-6 took about 95
minutes against 52 before. Memory was not sampled. The netlists were those
of commit a447989, so the longer time is the machine's, not the design's;
no timing survey was run to show why.

Two attempts after the run of commit be3988d
--------------------------------------------

A CI with a limit of 7200 s did not finish the run of commit be3988d
either. A timing survey at typical (`signoff sim` on a clean clone of commit
08ed1b6, extracted loop filter, up to 14 runs on the 8 cores) read: modulator_dc 13 minutes; the agreement
testbench 12 minutes with up to four runs at once; the model 12.6 minutes,
of which its loop_filter testbench took 8, transfer 4.7 and lag 2.2; stress
17 minutes at reltol 1e-5; qfg_drift at fast 17; loop_filter 9.6,
loop_filter_40 10.7 and lag 2.3; the 16 offset seeds 3.9; supply 2.3; every
other block testbench under 2 minutes. A 0.4 ms piece of modulator_dc took
78 s at reltol 1e-4 and 258 s at 1e-6, 70 % of it evaluating devices. About
290 of the 380 time points of a period fall within 0.5 us after the two
clock edges, where the comparator, the overload detector and the DAC
switch. A largest step of 1 or 10 us in place of 100 ns removed 22 % of the
time points of that piece but only 1 % of its time, because the points
between the edges are cheap; a clock with smooth edges left the number of
accepted points the same, and a larger itl4 changed no count. The solver's
settings were left as they are.

The first attempt (commits 8864450 and 37ec4a1) let each modulator run
serve every row that reads it. modulator_dc became a command bench running
the reset_release deck with DOUT low and forced high, and at typical a
third run at reltol 1e-6 at raised priority (nice -10); the agreement
testbench's -40 nA run held dc_density_minus. That removed two modulator
runs at each corner and one more at typical, with every row at its limits
and corners. Its CI run (clean clone, empty HOME) was stopped at 74 minutes:
the converged run had kept a core and ended, but signoff starts testbenches
in the order of the rows that read them, so the stress testbench started 38
to 61 minutes in, and at fast it was still running alone at 74 minutes.

The second attempt (commit 4c74f1f) also started the stress and qfg_drift
testbenches inside modulator_dc, so that every long run began in the first
minute. Its CI run (commit 4c74f1f, clean clone, empty HOME) had 20
ngspice runs on the 8 cores for most of its first hour. A model testbench
then took 35 to 42 minutes against 12.6 alone, the agreement testbenches
started 42 to 56 minutes in, and each stress run had used 36 minutes of a
core at 84 minutes against about 17 alone. The run passed in 6362 s (106
minutes; the specification's testbenches of signoff/hazlo.toml 5573 s, the
planted faults 765 s), and memory peaked at 16.8 GB.

The first attempt removed work but left the stress runs to start last, and
at 74 minutes a stress run and the planted faults were still to come, so
it was not shown to beat the 89 minutes of commit a447989. The second
started them first, but with about 20 runs on the 8 cores the runs slowed
each other down (a stress run used about twice the core time that it used
alone), and it took 106 minutes. Both attempts
were taken back, and the testbenches are those of commit a447989
again, whose CI run took 89 minutes. tools/solver.tcl keeps the fix found
on the way: with one reltol it had also started a second run whose
.option line read 'reltol=', which ngspice answers with an error.
