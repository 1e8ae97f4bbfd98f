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
--schematic -j 2`. Slow and cold (ss, 1.62 V, 0 C) is the slow corner of every
CI run and is not repeated. The runs used the schematic of every cell, with
the loop filter's second-stage inputs at 8.8 um and the larger state-1 CMFB
devices that were later taken out (netlist B of "Long runs of the
modulator").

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
     - 0.21
     - 0.02
     - 2.97
   * - lag, input node time constant at 10, 60 and 210 nA (us)
     - at most 4 at 60 nA
     - 9.25, 2.74, 0.80
     - 13.67, 2.43, 0.65
     - 14.22, 2.98, 0.86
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
     - 2.36
     - 2.34
     - 2.91
   * - supply, power-down current (nA)
     - at most 100
     - 2.52
     - 1.71
     - 2.97
   * - bias_steps, largest overshoot (%)
     - at most 10
     - not measured
     - not measured
     - not measured

Every block works at every crossing, and every figure that was measured meets
its row. The bias_steps testbench refused its first step at all three
crossings, because V_S was still settling before it: in the 20 us before the
load step at 80 us, V_S moved by 0.18 mV (fast_low_supply), against a step of
2.8 mV, and the testbench asks for a step 100 times larger than what moves
before it. Its other five steps were therefore not run either. The testbench
needs a later or larger first step, and the item stands in signoff/pending.
