.. ----------------------------------------------------------------------------
.. overload_latch.rst   Overload latch flipped by the solver
.. ----------------------------------------------------------------------------

Overload latch flipped by the solver
====================================

Failure
-------

In a review run of the modulator at the slow corner (-6 dBFS at 219.7 Hz,
extracted loop filter, reltol 1e-5 with trtol 70), the overload detector's
SR latch went from 0 to 1.5 V in one 3 ns time step at 6.195 ms, 115 ns
after a rising edge of CLK, while both run counters stood near 0 V and both
set inputs at AVDD. OVL then cleared the loop for five periods, and the
run's SNDR fell to 42 dB (58 dB over the bits after the clear). No
testbench checked that a clear had a run of equal bits before it, so such a
clear could hide in any long figure.

Cause
-----

Nothing that drives the latch moved, so the flip is the solver's. The
latch's two nodes (state and state_b) held only their own devices and an
estimated 1 to 2 fF of wire each. The flip came at the step at which the
comparator regenerates and the time steps are short and uneven; over such
a step, Newton's iteration on a bistable pair with so little charge on its
nodes can settle on the other state, as the comparator's own latches did
(notes latch_timestep, dout_glitch and comparator_numerics).

Fix
---

- Each latch node now has a 20 fF MIM capacitor to AVSS (XCL1 and XCL0 in
  spice/hazlo_overload.spice), about ten times the node's own capacitance,
  equal on both sides. A legitimate set or reset still moves the node
  within a few nanoseconds through the minimum-size devices, against the
  5 us half period in which it must, and the overload testbench reads the
  same counts as before (56 / 56 equal bits and five periods of OVL at
  typical).
- Every modulator testbench now fails on a clear that no run of at least 42
  equal bits preceded: tools/bitstream.tcl reads OVL at each sampling edge
  (option -overload, used by modulator_dc, modulator_dc_minus, supply,
  reset_release, the agreement testbench's transistor runs and the long
  runs), and tools/stress.tcl and tools/spectrum.tcl do the same for the
  stress, burst and sine testbenches. The known-answer cases in
  tests/tools.tcl put a clear after 42 equal bits (passes), after 41 (the
  record fails), after alternating bits, from the first edge, and with OVL
  between the logic levels. modulator_dc, modulator_dc_minus, supply,
  the long runs' density records and the sine testbench print how often
  the detector acted (clears), so `make sine` prints it for every corner;
  the stress testbench prints its periods with OVL high (row
  stress_overload, zero).

The flip was not reproduced on the committed cells. Two scratch copies of
tb/sine.spice at -6 dBFS and 219.7 Hz, 6.5 ms at the slow corner and
reltol 1e-5 with trtol 70, one with the latch as it was and one with the
capacitors (both with the comparator of note comparator_en_low), ran side
by side; both read no clear over 640 periods. Any change of the netlist
moves the solver's steps, so the run cannot show that the capacitors
remove the flip; they remove the conditions for it (a bistable pair of
2 fF nodes), and the clear check makes any flip that remains fail the
run that holds it.
