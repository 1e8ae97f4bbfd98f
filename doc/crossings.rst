.. ----------------------------------------------------------------------------
.. crossings.rst   Blocks at the crossings of the ranges
.. ----------------------------------------------------------------------------

Blocks at the crossings of the ranges
=====================================

1 Conditions
------------

The three corners of every CI run put the process, the supply, the
temperature and the passives at matching extremes. Each block's shortest
testbench was also run once at the crossings below, outside CI, with

::

   make crossings

which is `signoff sim tb/crossings.toml comparator dac bias_steps cmfb_step
lag overload supply --corner fast_low_supply,slow_low_rc,fast_high_rc
--schematic -j 3` (the runs below used -j 2). Slow and cold (ss, 1.62 V,
0 C) is the slow corner of every CI run and is not repeated. The runs used
the schematic of every cell as committed, netlist E of "Long runs of the
modulator". Earlier sets on netlists B and D are named where they differ.

.. list-table::
   :header-rows: 1

   * - Name
     - Process
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - fast_low_supply
     - ff
     - 1.62
     - 70
     - low
   * - slow_low_rc
     - ss
     - 1.62
     - 0
     - low
   * - fast_high_rc
     - ff
     - 1.98
     - 70
     - high

2 Results
---------

The table gives the figures of each testbench at each crossing, with the
limit of the row that judges it in CI.

.. list-table::
   :header-rows: 1

   * - Testbench, figure
     - Limit
     - fast_low_supply
     - slow_low_rc
     - fast_high_rc
   * - comparator, t_d (ns)
     - at most 200
     - 88.1
     - 125.7
     - 62.3
   * - comparator, DAC-edge and Q-edge spread (ns)
     - at most 5
     - 0.11, 0.93
     - 0.03, 1.40
     - 0.06, 0.60
   * - comparator, wrong decisions and failed reset checks
     - 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - dac, I_DAC against IREF (%)
     - within 1.5
     - -0.20
     - -0.55
     - +0.05
   * - dac, V(IREF) (V)
     - at most 0.5
     - 0.33
     - 0.45
     - 0.33
   * - cmfb_step, largest overshoot (%)
     - at most 10
     - 0.07
     - 0.03
     - 0.04
   * - lag, input node time constant at 10, 60 and 210 nA (us)
     - at most 4 at 60 nA
     - 9.76, 2.82, 0.81
     - 13.66, 2.41, 0.65
     - 13.80, 3.10, 0.87
   * - overload, equal bits at the clear (ones, zeros)
     - 42 to 80
     - 59, 59
     - 57, 58
     - 53, 53
   * - overload, false clears and periods of the clear
     - 0, 4 to 7
     - 0, 5
     - 0, 5
     - 0, 5
   * - supply, analog power (uW)
     - at most 12
     - 2.33
     - 2.31
     - 2.91
   * - supply, power-down current (nA)
     - at most 100
     - 2.87
     - 1.98
     - 3.39
   * - bias_steps, largest overshoot (%)
     - at most 10
     - 1.75
     - 4.39
     - 0.02

Every block works at every crossing, and every figure meets its row.

3 Mended at the crossings
-------------------------

The bias_steps testbench first refused its first step at all three crossings
(netlist B), because V_S was still settling before it: in the 20 us before
the load step at 80 us, V_S moved by 0.18 mV at fast_low_supply, against a
step of 2.8 mV, and the testbench asks for a step 100 times larger than what
moves before it. The steps now come later and the first is larger: RST is
held for 300 us, the V_S load step of 300 nA comes at 160 us and the IREF
step at 200 us.

The testbench then ran at every crossing (netlist D), and the PA start-up
loop overshot by 10.9 % at slow_low_rc (6.5 % at fast_low_supply, 0.8 % at
fast_high_rc) against the row's 10 %: the low capacitance corner takes
compensation away from a loop whose phase margin is set by the 2.9 pF MIM on
its output. That capacitor is now 3.9 pF (44 x 44 um), which gives the
figures above and 0.43, 1.10 and 0.41 % at typical, slow and fast
(`signoff sim signoff/hazlo.toml bias_steps`). The PA start-up loop settles
within 16 us of the step at every crossing, inside the 50 us of RST. The
other figures of the table did not move by more than their last digit
between netlists D and E, except cmfb_step, which read 0.21, 0.02 and 2.97
% on netlist B.
