.. ----------------------------------------------------------------------------
.. datasheet.rst   HAZLO modulator and decimator datasheet
.. ----------------------------------------------------------------------------

HAZLO datasheet
===============

1 Description
-------------

HAZLO is a second-order continuous-time delta-sigma modulator for SKY130 that
converts a differential sensor current of ±100 nA full scale into a 1-bit
stream at 100 kHz, followed by a third-order CIC decimator by 64. The
signal band is 781.25 Hz (OSR 64). It is made for wearable biopotential and
electrochemical sensing, where it is woken for short bursts from a 100 nA
reference.

The loop filter is a current-mode log-domain filter after Farshidi, "A New
Approach to Design Low Power Continues-Time Sigma-Delta Modulators",
Sections II and III. Its transconductors are quasi-floating-gate (QFG)
nfet_01v8 devices in weak inversion, each with two equal cap_mim_m3_1 inputs
and a reset switch that clears the gate's charge at every wake-up. The
comparator is clocked, with a cross-coupled PMOS load and an SR latch, and
the feedback DAC is a cascoded NRZ current-steering source of 100 nA.

Features:

- ±100 nA full scale, usable to ±90 nA, input nodes about one V_GS above
  AVSS
- 2.6 uW analog power at 1.8 V, under 4 nA in power-down at 70 C
- wake-up in under 0.7 ms from EN, with every QFG charge cleared by RST
- overload detector that clears the loop after 52 to 58 equal bits
- 19-bit CIC output at 1.5625 kS/s, 0 to 262144

2 Block diagram
---------------

The diagram shows the modulator's five analog blocks, the overload detector
and the decimator.

::

    INP o---+----------------------------------------------+
    INN o---+  +-------------+   X1, X2   +------------+    |
            +--| loop filter |------------| CMFB       |    |
            |  | G00 G10     |            +------------+    |
            |  | G20 G21     |----+                         |
            |  +-------------+    v                         |
            |     CLK o--->+--------------+  Q/QB   +-------+--+
            |      EN o--->| comparator   |-------->| DAC      |
            |              | SR latch     |         | 100 nA   |
            |              +--------------+         +----------+
            |                 ^    |  DOUT
            |     RST o--->+--+----+--+    |       +----------------+
            |              | overload |    +------>| hazlo_cic      |--> data[18:0]
            |              | detector |--> OVL     | CIC3, R = 64   |--> valid
            |              +----------+            +----------------+
            |  +------+
   IREF o---+--| bias |--> I_B0, I_T, CMFB references, V_S, DAC biases
               +------+

The sensor current and the DAC current add on the two input nodes, whose
diodes (G00) compress them into voltages. The first integrator (G10) and the
second (G20 with the direct path G21) work on the expanded currents, and the
comparator reads the sign of X2P - X2N at each rising edge of CLK. DOUT = 1
steers I_DAC into INN.

3 Pins
------

The pins of the modulator, `hazlo_modulator` (spice/hazlo_modulator.spice),
are listed below. Digital pins swing from AVSS to AVDD.

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - Pin
     - Direction
     - Function
   * - AVDD, AVSS
     - supply
     - 1.62 V to 1.98 V
   * - INP, INN
     - current in
     - sensor current, I(INP) - I(INN), from a source of at least 1 GOhm
       and at most 0.25 pF
   * - IREF
     - current in
     - 100 nA reference from at least 1 GOhm, off while EN is low
   * - CLK
     - in
     - 100 kHz, 50 % duty
   * - EN
     - in
     - high enables the modulator
   * - RST
     - in
     - high clears every QFG charge and both states; rises with EN and is
       held for 50 us
   * - DOUT
     - out
     - bit stream, moves t_d after the rising edge of CLK
   * - OVL
     - out
     - high for the five periods of an overload clear

The decimator, `hazlo_cic` (rtl/hazlo_cic.sv), has the ports below. It is
clocked by the inverse of CLK, so it samples DOUT at the falling edge of CLK
as the testbenches do.

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - bit clock, 100 kHz, rising edge
   * - rst_n
     - in
     - asynchronous reset, active low
   * - bit_in
     - in
     - DOUT; 1 counts as +1 and 0 as 0
   * - data[18:0]
     - out
     - unsigned sum of the last 64 bits through three stages, 64^3 times the
       density of ones (0 to 262144)
   * - valid
     - out
     - high for one clock after each new word, every 64 clocks

4 Operating conditions
----------------------

The modulator is specified over the conditions below. The three corners of
every testbench are typical (tt, 1.8 V, 27 C), slow (ss, 1.62 V, 0 C, high
resistance and capacitance) and fast (ff, 1.98 V, 70 C, low resistance and
capacitance).

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typical
     - Max
   * - AVDD
     - 1.62 V
     - 1.8 V
     - 1.98 V
   * - Temperature
     - 0 C
     - 27 C
     - 70 C
   * - CLK frequency
     -
     - 100 kHz
     -
   * - IREF
     -
     - 100 nA
     -
   * - Differential input, usable
     - -90 nA
     -
     - +90 nA
   * - RST high after EN rises
     - 50 us
     -
     -

5 Performance
-------------

The table gives every row of the specification and of the project's own,
with the least, typical and largest figure over the three corners. A row with
one figure is judged at one corner or over the mismatch seeds, as its
description says. "Extracted" means the loop filter as drawn and extracted
(capacitance only) with the other blocks as schematics with estimated wire
loads. Figures marked CI come from the CI run of commit 11e097b on a clean
clone (`make test`, 89 minutes); the model figures come from the model's
command testbench in the same run, whose constants come from block
testbenches on the extracted loop filter at the same corner.

.. list-table::
   :header-rows: 1
   :widths: 34 12 10 10 10 24

   * - Row
     - Limit
     - Min
     - Typical
     - Max
     - Source
   * - SNDR, 122.07 Hz at -3 dBFS, 8192-point Hann FFT
     - ≥ 54 dB
     - 57.77 dB
     - 58.46 dB
     - 59.56 dB
     - model, CI
   * - DC density error at +40 nA and -40 nA
     - ±3 %FS
     - -0.42 %FS
     - -0.42, +0.24 %FS
     - +0.24 %FS
     - extracted, CI
   * - Wake-up at +40 nA, EN to within 5 %FS
     - ≤ 1.0 ms
     - 0.679 ms
     - 0.679 ms
     - 0.679 ms
     - extracted, CI
   * - Input-referred offset, mean ± 3 sigma of 16 seeds, typical
     - ±8 nA
     - -8.97 nA
     -
     - +7.22 nA
     - extracted, CI (not met)
   * - Analog power at 1.8 V and 27 C
     - ≤ 12 uW
     -
     - 2.61 uW
     -
     - extracted, CI
   * - Power-down current at 70 C, fast
     - ≤ 100 nA
     -
     -
     - 3.67 nA
     - extracted, CI
   * - Model minus transistors, DC density at ±40 nA
     - ±1 %FS
     - -0.12 %FS
     - +0.24, -0.01 %FS
     - +0.31 %FS
     - model and extracted, CI
   * - CMFB overshoot after a +20 % common-mode step
     - ≤ 10 %
     - 0.01 %
     - 0.02 %
     - 0.06 %
     - extracted, CI
   * - Density, DOUT high minus low during RST, +40 nA
     - ±1 %FS
     - +0.05 %FS
     - +0.08 %FS
     - +0.15 %FS
     - extracted, CI
   * - Wake-up spread
     - ≤ 0.045
     - 0.040
     - 0.042
     - 0.042
     - extracted, CI
   * - I_DAC against IREF
     - ±1.5 %
     - -0.55 %
     - -0.25 %
     - +0.05 %
     - schematic DAC, CI
   * - V(IREF)
     - ≤ 0.5 V
     - 0.33 V
     - 0.40 V
     - 0.45 V
     - schematic, CI
   * - Latch delay t_d
     - ≤ 200 ns
     - 52 ns
     - 82 ns
     - 151 ns
     - schematic, CI
   * - DAC-edge spread, 10 uV to 100 mV
     - ≤ 5 ns
     - 0.10 ns
     - 0.10 ns
     - 0.13 ns
     - schematic, CI
   * - Q-edge spread, both directions
     - ≤ 5 ns
     - 0.63 ns
     - 0.84 ns
     - 1.44 ns
     - schematic, CI
   * - Wrong decisions, failed reset checks (comparator)
     - 0
     - 0, 0
     - 0, 0
     - 0, 0
     - schematic, CI
   * - Longest run of equal bits at ±90 % of full scale
     - ≤ 40
     - 24
     - 25
     - 28
     - extracted, CI
   * - Wrong decisions and detector periods at ±90 %
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - extracted, CI
   * - Lowest IT node at ±90 %
     - ≥ 0.15 V
     - 0.207 V
     - 0.313 V
     - 0.367 V
     - extracted, CI
   * - V_S follower and boost amplifier overshoot
     - ≤ 10 %
     - 0.41 %
     - 0.43 %
     - 1.10 %
     - schematic, CI
   * - Overload clear at the Nth equal bit
     - 42 to 80
     - 52
     - 56
     - 58
     - schematic, CI
   * - Overload false clears, periods of a clear
     - 0, 4 to 7
     - 0, 5
     - 0, 5
     - 0, 5
     - schematic, CI
   * - QFG p - n drift in 100 ms at +40 nA, fast
     - ≤ 0.2 mV
     -
     -
     - 4.11 mV
     - extracted, CI (not met)
   * - First-integrator overshoot after a pulse, 0 nA and +40 nA
     - ≤ 10 %
     - 1.98 %
     - 1.98, 2.62 %
     - 3.26 %
     - extracted, CI
   * - First-integrator leak per period, 0 nA and +40 nA
     - ±0.005
     - -0.0012
     - +0.0002, +0.0012
     - +0.0012
     - extracted, CI
   * - Doubled pulse against twice the single one
     - ≤ 1 %
     - 0.01 %
     - 0.01 %
     - 0.22 %
     - extracted, CI
   * - Input node time constant at 60 nA
     - ≤ 4 us
     - 2.84 us
     - 2.84 us
     - 3.08 us
     - extracted, CI
   * - CIC outputs unlike the reference, unknown bits after reset
     - 0, 0
     -
     - 0, 0
     -
     - RTL, Icarus, CI
   * - CIC worst setup and hold slack, slow and fast, 5 % derate
     - ≥ 0 ns
     -
     - 7980.9, 0.095 ns
     -
     - routed, OpenROAD, CI
   * - CIC routing violations
     - 0
     -
     - 0
     -
     - routed, CI

Two rows are not met. The offset row misses by 1 nA after three recorded
attempts ("Offset shares"), and the QFG drift row misses on the second stage,
whose fix is analysed in note qfg_leakage. Both stand in signoff/pending.
The stretch row of 60 dB SNDR is not met (57.77 to 59.56 dB). The SNDR row
is the model's, with its noise, and the transistors with their noise read
about 2 dB less. `make sine` on the schematic (cells of commit b87f2c6,
before the CMFB change of note first_integrator_leak) reads 58.78, 59.03 and
58.77 dB at typical, slow and fast with no device noise in the transient
("Long runs of the modulator", Section 4); with the in-band noise that the
noise testbench read on the same cells and extracted loop filter (48.0, 49.4
and 46.3 pA rms, the model run recorded in commit c6a163c, "HAZLO
real-number model", Section 3) added in power, these come to 56.5, 56.5 and
56.6 dB, 2.0, 1.3 and 3.0 dB under the model. The DC densities of CI are
taken at reltol 1e-4; at typical the converged setting (reltol 1e-6, which
reltol 1e-7 matched within 0.04 %FS on the cells before the CMFB change)
reads +0.31 and -0.33 %FS, 0.73 and 0.57 %FS from CI's figures, which is the
solver's share of every density that CI prints ("Long runs of the
modulator", Section 6).

6 Power
-------

The analog supply current at 1.8 V and 27 C is 1.45 uA (2.61 uW, supply
testbench, CI run of commit 11e097b). The table gives the bias block's
outputs at the typical corner, from the dac testbench of the same run, and
the rest of the supply current by difference. The rest is the loop filter's own mirrors,
the CMFB's discharge branches, the comparator and the overload detector.

.. list-table::
   :header-rows: 1

   * - Branch
     - Current
   * - I_B0 into INP and INN, both halves
     - 119.2 nA
   * - DAC
     - 99.8 nA
   * - I_T10, both halves
     - 99.9 nA
   * - I_T20 and I_T21, both halves
     - 64.2 nA
   * - CMFB references I_C1 and I_C2
     - 82.1 nA
   * - Bias block's own branches (IREF diode, mirrors, V_S)
     - 471.2 nA
   * - The rest
     - 512 nA
   * - Total (supply testbench)
     - 1.45 uA

7 Loop filter
-------------

The specification's loop filter is H(s) = (1 + 1.5 sT)/(sT)^2 with T = 10 us.
The loop_filter testbench measures the drawn loop filter's response to a
one-period pulse ("Realised loop filter"), and at typical it realises about

::

   H(s) = k (1 + 2.96 sT) exp(-0.35 sT) / (sT)^2

The direct-path coefficient is raised so that its zero takes up the
excess delay of 0.35 T, which comes from the input node's lag (2.8 to 3.1 us
at 60 nA) and the G10 output mirror. The first state neither grows nor
decays: its leak is within ±0.0013 a period at every corner, since the
state-1 CMFB's cross inputs were trimmed (note first_integrator_leak; it
grew by 1.9 % a period before). Over the corners a reads 2.96 to 3.03 at
0 nA and 2.93 to 3.02 at +40 nA, and the delay 0.33 to 0.37 T.

8 Input range and overload
--------------------------

The DAC sets the full scale at ±100 nA. On the transistors the loop
converts DC inputs of ±90 nA with no lock-up and no clear, with density
errors within ±0.7 %FS, and after a burst of +150 nA it was back within
0.05 of the right density 0.8 ms after the burst ended ("Long runs of the
modulator", Section 2; schematic, outside CI). On the model a sine whose
peaks reach -1 dBFS (89 nA) converts with no clear at every corner, and one
whose peaks reach full scale makes the states run away: the overload
detector sees a run of equal bits, raises OVL and clears both states for
five periods, 36 times in 8192 periods, and the SNDR falls to 24 dB
(Section 10, `make sweep`). The overload testbench on the transistors
clears at the 52nd to 58th equal bit over the corners; over 16 mismatch
seeds at typical at the 54th to 57th, and with the sample node's parasitic
raised by half at the 48th to 51st (schematic, `make overload-margin`,
outside CI). Every modulator testbench fails on a clear that no run of 42
equal bits preceded. The usable input range is therefore
±90 nA, and the SNDR is highest at -3 to -4 dBFS.

9 Wake-up and reset
-------------------

EN, RST and IREF rise together. While RST is high, INP is tied to INN, X1P
to X1N and X2P to X2N, both states are held at V_S and every QFG gate is
shorted to its own pair's diode node. The gates are released at the fall of
RST and the ties at the next rising edge of CLK. The QFG reset switches are
driven by CLR, which is RST or not EN, so no gate floats while the
modulator is off. The wake-up, from EN until the 64-period running density
stays within 5 %FS of its final value, is 0.679 ms at +40 nA at every corner, of
which 50 us is RST.

10 Curves
---------

The curves below are drawn by tools/datasheet_plots.tcl (`make plots`) from
the files of the CI run that Section 5 quotes (commit 11e097b) and from
`make sweep` at commit fa52321, on the cells before the CMFB change of note
first_integrator_leak ("HAZLO real-number model", Section 6); the sweep
was not run again on the committed cells.

The model's SNDR against the level of a 122.07 Hz sine, at each corner
(`make sweep`), is shown below.

.. image:: figures/sndr_sweep.png

The output spectrum of the model at -3 dBFS at typical, with its noise, is
shown below.

.. image:: figures/spectrum.png

The DC density error of the model over the input range at each corner, with
the transistor figures at ±40 nA, is shown below.

.. image:: figures/dc_error.png

The 64-period running density of the +40 nA modulator after EN at typical
(transistors, extracted loop filter) is shown below.

.. image:: figures/wakeup.png

11 Decimator
------------

The decimator is a third-order CIC by 64 with 19-bit wrapping registers.
Its three integrators run on every clock and its three combs on a one-clock
enable every 64 clocks, so the first word after reset holds exactly 64 bits.
Its transfer is ((1 - z^-64) / (1 - z^-1))^3, with a DC gain of 262144 and
its first nulls at multiples of 1562.5 Hz. It was placed and routed by the
kit's stock OpenROAD flow (sky130hd) with a 10 us clock and timed at the
slow and fast corners with a 5 % derate.

12 Layout
---------

The loop filter and its MIM capacitors are drawn by layout/hazlo_loop_filter.tcl
and measure 98978 um^2. Each QFG pair is a common-centroid array with
dummies, the MIM inputs are unit capacitors in common-centroid arrays and the
P and N halves are mirror images.

.. image:: layout_loop_filter.png
