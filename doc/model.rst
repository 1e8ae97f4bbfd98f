.. ----------------------------------------------------------------------------
.. model.rst   Real-number model of the modulator and its constants
.. ----------------------------------------------------------------------------

HAZLO real-number model
=======================

1 Design
--------

model/hazlo_modulator.sv is a real-number SystemVerilog model of the whole
modulator, run in Icarus Verilog with 250 Euler steps a period. Its loop
filter is the state-space form of the Farshidi paper, Section III, equation
(27), written in expanded currents. Each half's state current is
I_X = i_r exp(w dV / n U_T), where dV is the state's voltage from V_S and
i_r is the input node current at the release of RST, so every state starts
at i_r. For each half h (the other half is h'):

::

   K_NODE dI_h/dt  = I_h (I_sense,h - I_h)                  input node
   K_MIRROR dI_g/dt = I_g (I_T10 I_h / I_X1h - I_g)         G10 output diode
   TAU_MIRROR dI_m/dt = I_g - I_m                           mirror, fixed part
   T1 dI_X1h/dt = I_m I_X1h / I_T10 - CMFB1 I_X1h I_X1h' / i_r - leak
   T2 dI_X2h/dt = DIRECT I_h + I_X1h - CMFB2 I_X2h I_X2h' / i_r

I_sense,h is I_B0 plus half the sensor current, the offset and the noise,
plus the DAC current on the side that DOUT selects. The leak of the first
state is a conductance on its voltage, so in expanded currents it reads
(growth / 2T) I_X1h ln(I_X1h / I_X1h'), with growth = -ln(1 - LEAK). Each
state current is held within i_r exp(-LIMIT) and i_r exp(LIMIT), the edge
at which a translinear loop of its stage leaves its region. The comparator
samples I_X2P > I_X2N at the rising CLK edge and DOUT follows T_D later,
the NRZ DAC steers I_DAC_ZERO into INP or I_DAC_ONE into INN, and the
overload detector's logic clears the states for five periods after 56
equal bits, as the transistor detector does. RST and EN act as in the
circuit: the states are held while CLR is high and until the first rising
CLK edge after it. The input-referred noise is a seeded Gaussian sequence,
one sample a period, sized from the .noise testbench.

Linearity is judged on the expanded currents. Without lags, limits and leak
the differences of the halves obey dX1 = dI / (s T1) and
dX2 = dI (1 + DIRECT T1 s) / (s^2 T1 T2), the specification's H(s) with
a T = DIRECT T1, which is how T1 is set from the measured a.

2 Constants
-----------

The model's command testbench, tools/model.tcl, runs the block testbenches
below at the corner that is modelled, through the corner's header and the
extracted loop filter, and derives every constant from their figures. Each
run simulates everything it uses; nothing is shared between testbenches or
runs. The table gives each constant, where it comes from and its value in
the run `signoff sim signoff/hazlo.toml model --corner typical,slow,fast`
recorded in commit c6a163c, on its cells (extracted loop filter, other
blocks schematic).

.. list-table::
   :header-rows: 1
   :widths: 16 40 14 14 14

   * - Constant
     - Source
     - Typical
     - Slow
     - Fast
   * - I_B0
     - dac testbench, I_B0 of both halves
     - 59.59 nA
     - 59.79 nA
     - 59.38 nA
   * - I_DAC_ZERO, I_DAC_ONE
     - offset testbench, the servo's two currents (the DAC current as the
       first integrator sees it)
     - 99.76, 99.76 nA
     - 99.45, 99.46 nA
     - 100.05, 100.05 nA
   * - I_OFFSET
     - offset testbench
     - +1.5 pA
     - +2.8 pA
     - -0.3 pA
   * - DAC slopes
     - transfer testbench, DAC current against sensor current, per full
       scale
     - < 1e-6
     - < 1.3e-6
     - < 7e-7
   * - K_NODE
     - lag testbench, tau = K / I at 10 to 210 nA, fitted in relative
       error (worst point in brackets)
     - 167 fA s (11 %)
     - 164 fA s (5 %)
     - 148 fA s (42 %)
   * - K_MIRROR
     - transfer testbench, settling of the current fed to a held state less
       that of the input diode, at 24 sensor steps, fitted as a fixed lag
       plus a diode (worst point 12 to 13 %)
     - 47.6 fA s
     - 46.0 fA s
     - 49.0 fA s
   * - TAU_MIRROR
     - loop_filter excess delay less the node lag, the mirror diode and
       T_D at the two node currents of the loop at 0 nA (the transfer
       testbench's own fit in brackets)
     - 0.32 us (0.61)
     - 0.21 us (0.59)
     - 0.75 us (0.66)
   * - T1
     - loop_filter a (2.754, 2.827, 2.753) times T over DIRECT
     - 11.80 us
     - 12.12 us
     - 11.80 us
   * - T2
     - loop_filter gain k (0.0897, 0.0755, 0.1029 mV per period and nA)
       with n U_T / w of the transfer testbench
     - 96.8 us
     - 99.2 us
     - 99.6 us
   * - DIRECT, CMFB1, CMFB2
     - dac testbench, I_T20 / I_T21, I_C1 / I_T10 and I_C2 / I_T21
     - 2.333, 1.000, 3.333
     - 2.333, 1.000, 3.333
     - 2.333, 1.000, 3.333
   * - LEAK
     - loop_filter leak per period (a growth)
     - -0.0187
     - -0.0194
     - -0.0190
   * - CURVE2, CURVE3
     - transfer testbench, curvature of the first integrator's input
       transfer over +-190 nA, per full scale (largest distance from a
       line in brackets)
     - 2.5e-4, 3.3e-4 (0.12 %)
     - 1.1e-4, 3.0e-4 (0.10 %)
     - 0.6e-4, -1.3e-4 (0.25 %)
   * - n U_T / w
     - transfer testbench, the CMFB discharge of X1N against X1P
     - 112 mV
     - 99 mV
     - 132 mV
   * - LIMIT1, LIMIT2
     - transfer testbench, held-state swing at which the current fed to
       the rising half has moved by 10 % of its G10 (or G20 plus G21)
       current, over n U_T / w (swing in brackets)
     - 1.82, 2.12 (204, 238 mV)
     - 1.95, 2.69 (194, 267 mV)
     - 1.52, 1.48 (201, 196 mV)
   * - T_D
     - comparator testbench
     - 82 ns
     - 151 ns
     - 52 ns
   * - NOISE_DENSITY
     - noise testbench, in-band mean of the input-referred density
     - 1.73 pA/rtHz
     - 1.78 pA/rtHz
     - 1.67 pA/rtHz

The input node's time constant at 10 nA reads 41 % under K / I at the fast
corner (11.2 us against 15.9 us), where the node sits near 0.2 V and the
junction leakage of 70 C takes part of the current; the loop sees such a
node current only near full scale.

3 Noise
-------

tools/noise.tcl runs an .noise analysis of the bias block, the extracted
loop filter, the CMFB and the DAC held in one state, with both input nodes
at I_B0 + 50 nA and the first state held at V_S, so the output is the
current fed to the first state. In that deck alone every closed QFG reset
switch has a 1e15 H inductor in series between it and its gate, so that the
gates sit at their reset values at DC and float in the band. The
inductors also keep the switches' own noise out; a second run with an off
copy of each switch across its gate prints their share. A transient run
with the real reset sequence, no inductors and a 2 nA sine at 316 Hz checks
the gain. The noise of a clocked circuit from .noise is an estimate, made
at one operating point; the model uses its in-band mean density as white
noise.

.. list-table::
   :header-rows: 1

   * - Figure (noise testbench in the model run above)
     - Typical
     - Slow
     - Fast
   * - Input-referred noise, 12.2 to 781.25 Hz
     - 48.0 pA rms
     - 49.4 pA rms
     - 46.3 pA rms
   * - Density at 20 Hz and at 5 kHz
     - 3.81, 1.14 pA/rtHz
     - 3.97, 1.14 pA/rtHz
     - 3.60, 1.14 pA/rtHz
   * - Switches' own share, left out
     - 2e-9 %
     - 4e-9 %
     - 3e-5 %
   * - Gain, .noise against transient
     - -1.9 %
     - -2.4 %
     - -1.7 %

The loop filter gives 55 % of the noise power at typical, the bias block
25 %, the CMFB 20 % and the DAC under 1 %. Against the 50 nA rms of a
-3 dBFS sine the noise alone would allow about 60 dB. The gain check
differs by about 2 % because the release of CLR injects charge into the
gates (a few mV), which the .noise operating point does not hold. The kit's
model of an off switch has no shot noise of its junction leakage; a hand
estimate from the leakage of G00 gives about 4 pA rms, which is not in the
figures.

4 SNDR against the transistors
------------------------------

The model's sndr_db is the SNDR of 8192 periods after 100 of wake-up, at
-3 dBFS and 122.07 Hz, by the Hann FFT of tools/spectrum.tcl (bins 2 to 64,
the tone in bins 9 to 11). It is printed with the noise on, which is the
specification's row, and, as sndr_quiet_db, with the noise off, the figure
to hold against the transistor sine runs of `make sine` (schematic, no
device noise, "Long runs of the modulator", Section 4). The transistors'
noise is added to their figure in power from the noise testbench's
in-band noise against the 50 nA rms of the tone (Section 3).

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 40

   * - Figure
     - Typical
     - Slow
     - Fast
     - Run
   * - Model, noise on (sndr_db, the SNDR row)
     - 58.46 dB
     - 57.77 dB
     - 59.56 dB
     - CI run of commit 11e097b, its cells, constants from the extracted loop filter
   * - Model, noise off (sndr_quiet_db)
     - 59.80 dB
     - 60.33 dB
     - 62.52 dB
     - the same
   * - Transistors, no device noise
     - 58.78 dB
     - 59.03 dB
     - 58.77 dB
     - `make sine`, third attempt, schematic, cells of commit b87f2c6
   * - Transistors, HD3
     - -59.8 dBc
     - -61.2 dBc
     - -60.2 dBc
     - the same
   * - Noise alone, 50 nA rms against the in-band noise
     - 60.35 dB
     - 60.10 dB
     - 60.67 dB
     - noise testbench, extracted loop filter, run recorded in commit c6a163c (Section 3)
   * - Transistors with the noise added in power
     - 56.49 dB
     - 56.52 dB
     - 56.61 dB
     - the two rows above
   * - Model, noise on, less the transistors with the noise
     - +1.97 dB
     - +1.25 dB
     - +2.95 dB
     -

The cells of commit c6a163c are those of commit b87f2c6, before the
state-1 CMFB was trimmed (note first_integrator_leak); the model's run is
on the cells after it, and no transistor sine run on those cells is
recorded. With that difference, the model with its noise reads 1.3 to
3.0 dB over the transistors with their noise, and about what the
transistors read without any: the SNDR row states the part about 2 dB
high, and the transistors with their noise hold the limit of 54 dB by
2.5 dB or more. The model's noise lowers its own figure by 1.3 to 3.0 dB,
where the noise testbench's noise added in power to the noise-off figure
would lower it by 2.7 to 4.0 dB. One run is one trajectory, and its SNDR
moves by 1 to 2 dB with small changes of the constants ("Realised loop
filter", Section 3), so a difference of that size is not resolved.

The first form of the model missed the cause of the distortion. With the G10
mirror as a fixed first-order lag of 1.52 us (the whole excess delay less
the node lag and t_d) it read 67.9 dB and -74.7 dBc at typical, 9 dB over
the transistors. The transfer testbench then measured the mirror's lag
directly, at node currents of 14 to 204 nA: it falls from 5.7 us at a G10
output of 6.5 nA to 1.06 us at 92 nA, so most of it is the diode of the
mirror, whose time constant scales as 1 / I like the input node's. A lag
that follows the signal's current is a signal-dependent delay of the first
integrator's input, which the loop does not shape away. Modelled as a pure
diode (K_MIRROR = 1.52 us times i_r) the model read 54.0 dB and -56.7 dBc;
with the measured split into a diode and a fixed part it reads the figures
above. Writing the first state's leak on the state voltage rather than on
the expanded currents moved the typical figure by under 2 dB and was kept,
because that is how a conductance acts.

The SNDR of the model is therefore set mainly by the G10 mirror's diode,
and a faster mirror (a smaller diode capacitance, or more current in the
first stage) is the lever for the stretch row of 60 dB.

5 Agreement with the transistors
--------------------------------

tools/agreement.tcl, the agreement testbench, runs modulator_dc and
modulator_dc_minus on the transistors (extracted loop filter) at the
corner, side by side, and beside them the model's block testbenches and the model at +40 nA and -40 nA for the same
366 periods, with the same density measurement (DOUT at the falling CLK
edges, triangular weights over the last 256 periods). The model runs
without its noise, as the transistor transient has none. It prints the
fitted model's density less the transistors' (density_delta_pct, the
specification's row), the ideal model's beside it (every constant at its
design value: I_DAC 100 nA, no offset, lag, leak, curvature or t_d), and
the density moved by each constant when that constant alone is set to its
ideal value in the fitted model (moved_by_NAME).

The run `signoff sim signoff/hazlo.toml agreement --corner typical` on the
committed cells read the figures below; the CI run of commit a4a31b2 read
the same at typical.

.. list-table::
   :header-rows: 1

   * - Figure, typical
     - +40 nA
     - -40 nA
   * - Transistor density
     - 0.39668
     - -0.39704
   * - Fitted model density
     - 0.39777
     - -0.39741
   * - Ideal model density
     - 0.39995
     - -0.39995
   * - Fitted model less transistors (density_delta_pct)
     - +0.109 %FS
     - -0.036 %FS
   * - Ideal model less transistors
     - +0.327 %FS
     - -0.291 %FS
   * - Moved by I_DAC_ZERO, I_DAC_ONE
     - -0.121, +0.254 %FS
     - -0.133, +0.109 %FS
   * - Moved by K_NODE (the input node's lag)
     - +0.158 %FS
     - -0.133 %FS
   * - Moved by TAU_MIRROR, T_D
     - +0.073, +0.061 %FS
     - -0.097, +0.061 %FS
   * - Moved by I_OFFSET, LEAK, CURVE2, CURVE3, DAC slopes
     - 0.00 to 0.04 %FS each
     - 0.00 to 0.05 %FS each

The transistors sit 0.3 %FS inside the ideal density on both sides, a gain
error of about -0.8 %. The fitted model takes up two thirds of it at
+40 nA and seven eighths at -40 nA. The constants that move the density are
the DAC current as the first integrator sees it (99.76 nA, -0.24 %), which
moves it by 0.1 to 0.25 %FS, and the lags in the loop, the input node's
(K_NODE) and the G10 mirror's (TAU_MIRROR) with t_d, which move it by 0.06
to 0.16 %FS each: a lag delays the DAC's step against the clock and so
changes the charge of each bit. Offset, leak, curvature and the DAC's
slope move it by 0.05 %FS or less. The moves do not add exactly, because
each constant changes the whole trajectory of bits.

Over the corners, in the CI run of commit a4a31b2, the figures are:

.. list-table::
   :header-rows: 1

   * - Figure, +40 nA / -40 nA
     - Typical
     - Slow
     - Fast
   * - Transistor density less ideal
     - -0.33 / +0.29 %FS
     - -0.27 / +0.13 %FS
     - -0.01 / +0.01 %FS
   * - Fitted model less transistors (density_delta_pct)
     - +0.11 / -0.04 %FS
     - +0.13 / -0.01 %FS
     - -0.35 / +0.24 %FS
   * - Ideal model less transistors (ideal_delta_pct)
     - +0.33 / -0.29 %FS
     - +0.27 / -0.13 %FS
     - +0.01 / -0.01 %FS

At typical and slow the fitted model is nearer the transistors than the
ideal one; at fast it is not. There the transistors read the ideal density
to 0.01 %FS, while the fitted model reads a gain error of -0.6 to -0.9 %,
and no single constant explains it: each moves the density by 0.01 to 0.21
%FS, with signs that differ between +40 and -40 nA, which is what the
trajectory's own scatter looks like.

The ideal model also sits within 1 %FS of the transistors, as does every
transistor density of the ideal figure, so this row alone cannot tell the
fitted model from the ideal one; the printed ideal figure and the moves
above are what show the fitted constants at work. The densities come in
steps of 0.0121 %FS, the smallest change that the triangular weights of
256 bits can show. The transistor figure rests on the charge of the
floating QFG gates, and it has not yet been shown to converge with the
solver's tolerance: the plan's review ("Review of the drawn loop filter",
E1) read modulator_dc at typical move by 0.65 %FS between reltol 1e-4, at
which every modulator testbench runs, and 1e-6, and the later runs over six
settings spread by 0.85 %FS at +40 nA ("Long runs of the modulator",
Section 5). Until the converged setting is found, a difference under that
size between the model and the transistors is within the solver's share.

6 SNDR over input level
-----------------------

`make sweep` runs tools/sweep.tcl at each corner through `signoff sim
tb/model.toml sweep`: the model's block testbenches measure the constants
at that corner on the extracted loop filter, and the model, with its noise
on (seed 1), converts a 122.07 Hz sine from -60 dBFS to 0 dBFS in 3 dB
steps and in 1 dB steps from -6 dBFS, 8192 periods after 100 of wake-up,
by the same FFT as the sndr row. It writes build/long/sweep_CORNER.csv
(level, SNDR, HD2, HD3 and the number of overload clears) and a PNG of it;
the datasheet's curve joins the three. A first run stopped at its plots,
as gnuplot was missing on the machine; the second, with gnuplot installed,
printed the same figures at every level and corner.

.. list-table:: SNDR in dB, `make sweep` at commit fa52321 (model, constants from the extracted loop filter)
   :header-rows: 1

   * - Level (dBFS)
     - Typical
     - Slow
     - Fast
   * - -60
     - 4.23
     - 3.93
     - 3.42
   * - -57
     - 5.60
     - 5.60
     - 4.87
   * - -54
     - 8.67
     - 8.25
     - 7.21
   * - -51
     - 8.82
     - 8.93
     - 10.47
   * - -48
     - 9.86
     - 10.69
     - 8.26
   * - -45
     - 11.39
     - 11.86
     - 9.51
   * - -42
     - 14.30
     - 15.23
     - 13.28
   * - -39
     - 21.61
     - 22.73
     - 21.10
   * - -36
     - 25.94
     - 26.50
     - 25.46
   * - -33
     - 27.65
     - 27.74
     - 26.60
   * - -30
     - 32.16
     - 32.09
     - 33.38
   * - -27
     - 35.09
     - 35.70
     - 34.17
   * - -24
     - 38.31
     - 39.23
     - 38.44
   * - -21
     - 41.76
     - 41.86
     - 41.26
   * - -18
     - 44.92
     - 44.93
     - 44.20
   * - -15
     - 47.14
     - 47.55
     - 45.25
   * - -12
     - 51.25
     - 50.29
     - 48.59
   * - -9
     - 50.67
     - 52.03
     - 51.09
   * - -6
     - 53.43
     - 55.93
     - 52.84
   * - -5
     - 55.79
     - 57.00
     - 55.72
   * - -4
     - 55.99
     - 57.90
     - 56.09
   * - -3
     - 56.97
     - 56.64
     - 58.28
   * - -2
     - 55.49
     - 55.14
     - 57.73
   * - -1
     - 52.05
     - 51.72
     - 53.16
   * - 0
     - 23.95 (36 clears)
     - 24.31 (36 clears)
     - 24.56 (36 clears)

The peak is 56.97 dB at -3 dBFS at typical, 57.90 dB at -4 dBFS at slow and
58.28 dB at -3 dBFS at fast. The sweep's -3 dBFS point is a sine of 70.79
nA, and the sndr row's 70.711 nA (full scale over the square root of two);
on the same cells the sndr row (CI run of commit a4a31b2) read 1.12 dB under
the sweep's point at typical, 0.82 dB over it at slow and 0.37 dB under it
at fast. An amplitude 0.1 % apart moves one 8192-period run by up to 1.1 dB,
which is the scatter of a single trajectory. Above -3 dBFS the SNDR falls as
HD3 rises (-53 to -56 dBc at -1 dBFS), and at 0 dBFS, where the peaks of the
sine reach the DAC current, the states run away and the overload detector
clears the loop 36 times in the 8192 periods at every corner: the SNDR falls
to 24 dB. No clear happens at -1 dBFS or below. Between -36 and -6 dBFS the
SNDR rises by 0.9 to 1.0 dB a dB; under -42 dBFS it falls more slowly than
the level, and from -51 to -45 dBFS the third harmonic's bins read -10 to
-20 dBc. At -48 dBFS at typical the spectrum holds a tone in bin 30, three
times the signal's bin, 13 dB under the signal; the model's curvature
(CURVE3) gives a third harmonic far under that at such a level, so the tone
is the 1-bit quantiser's own pattern, which the model's noise, 63 dB under
full scale, does not break up. The SNDR is 3.4 to 4.2 dB at -60 dBFS, so the
dynamic range is a little over 60 dB; the specification asks for the SNDR at
-3 dBFS alone, and the sweep is recorded, not judged.

7 Planted fault of the model
----------------------------

tests/faults/second_stage_units.patch is a slip that a designer could make
in the bias block: the I_T20 sources of both halves are drawn with the
three units of the I_T21 sources in place of seven, so I_T20 / I_T21, which
sets the direct-path coefficient, falls from 7/3 to 1. Every block of the
loop still works, and no row of the bias block or the DAC judges the ratio.
The model's block testbenches measure it: the dac testbench reads DIRECT = 1
and the loop_filter testbench a = 1.18 at typical (2.75 without the fault),
and the model then runs with too little zero to take up the loop's excess
delay. Its sndr row catches the fault: in the fault's run of the CI run of
commit a4a31b2, sndr_db read 22.26 dB at typical, 21.87 dB at slow and 32.89
dB at fast, against 54 dB, with 11 and 6 overload clears in 8192 periods at
typical and slow and none at fast. The model's bench is the shortest that
judges the SNDR; the loop_filter testbench alone shows the fall of a, but no
row bounds a.

8 After the CMFB change
-----------------------

The tables of Sections 2, 3, 5, 6 and 7 come from the cells before the
state-1 CMFB's cross inputs were trimmed (note first_integrator_leak);
Section 4 gives the model's SNDR on the cells after it. In the CI run of
commit 11e097b, on the committed cells, the model's block testbenches read
LEAK +0.0001, -0.0013 and -0.0010 per period at typical, slow and fast
(against -0.019 before), a of 2.96, 3.03 and 2.96 and an excess delay of
0.35, 0.33 and 0.37 T, and the model's sine at -3 dBFS ran with no overload
clear; the stretch row of 60 dB is still missed. The agreement row read
+0.24 / -0.01, +0.31 / -0.12 and -0.02 / +0.28 %FS at +40 / -40 nA, the
ideal model +0.41 / -0.23, +0.36 / -0.15 and +0.22 / +0.08 %FS. The planted
fault second_stage_units is now judged on sndr_typical, the sndr row at the
typical corner, so that it reruns the model at one corner; in the fault's
run of the CI run of commit b2a2139 it read 49.31 dB at typical against 54
dB (22.26 dB before the CMFB change; the cause of the difference was not
studied). `make sweep` was not run again on these cells.
