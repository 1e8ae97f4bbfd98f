# HAZLO

HAZLO is a second-order continuous-time delta-sigma modulator IP for SKY130,
made for a wearable biopotential and electrochemical sensing chip. It converts
a differential sensor current of ±100 nA full scale into a 1-bit stream at
100 kHz (OSR 64, 781 Hz band). Its loop filter is a current-mode log-domain
filter of quasi-floating-gate (QFG) NMOS transconductors in weak inversion,
realising H(s) = (1 + 1.5sT)/(sT)^2 after Farshidi, "A New Approach to Design
Low Power Continues-Time Sigma-Delta Modulators", Sections II and III. A
third-order CIC decimator by 64 in synthesisable SystemVerilog turns the
stream into 19-bit words at 1.5625 kS/s, and a real-number model of the
modulator, whose constants are measured by block testbenches at each
corner, gives the SNDR. The datasheet, doc/datasheet.rst, gives pins,
conditions, every figure with its source, power, the realised loop filter
and the main curves.

Every analog block is a transistor-level xschem cell on the kit's devices, and
the top level is a hand-written SPICE subcircuit. Each QFG gate sees two equal
cap_mim_m3_1 inputs and one nfet_01v8 reset switch.

## 1 Block diagram

```
 INP o---+-------------------------------------------+
 INN o---+   +-------------+  X1P/N  +-----------+   |
         +---| loop filter |---------| CMFB      |   |
         |   | G00 G10     |  X2P/N  | cross-    |   |
         |   | G20 G21     |----+----| coupled   |   |
         |   +-------------+    |    +-----------+   |
         |                      v                    |
         |   CLK o---->+---------------+  Q/QB  +----+-----+
         |    EN o---->| comparator    |------->| DAC      |
         |             | latch, reset  |--> DOUT| 100 nA   |
         |             +---------------+   |    +----------+
         |                 ^   | TIE, CLR  |
         |            RSTI |   v to loop filter and CMFB
         |   RST o---->+---+--------+      |
         |             | overload   |<-----+
         |             | detector   |--> OVL
         |             +------------+
         |   +-----------+
IREF o---+---| bias      |--> I_B0, I_T, CMFB references, V_S, DAC biases
             +-----------+
```

The sensor current and the DAC current are summed on the two log-compressing
input nodes. DOUT = 1 steers I_DAC into INN. DOUT changes a fixed t_d after
the rising edge of CLK and is sampled on the falling edge. A run of about 56
equal bits, which no input within 90 % of full scale gives, makes the overload
detector clear the states through the reset path for five periods (OVL
high), after which the loop starts again.

## 2 Results

The figures below come from one CI run (`make test`: `signoff run` on
signoff/hazlo.toml and signoff/hazlo_loop_filter.toml at once) on a clean
clone of commit a447989 with an empty HOME and nothing else running on the 8
cores. It took 89 minutes (5366 s), against an aim of 60 minutes; its longest
run was the solver_share testbench's run at reltol 1e-6, about an hour, started about 20 minutes in, and the machine's memory in use, sampled every 15 s,
peaked at 16.5 GB of 23 GB (note ci_time).
Every testbench of both configurations simulates the loop filter as drawn and
extracted (capacitance only); the CMFB, comparator, DAC, bias block and
overload detector are schematics with estimated wire loads. The modulator
testbenches run at reltol 1e-4 (stress at 1e-5); the row solver_share holds
the difference of modulator_dc's density at +40 nA from the converged one
(reltol 1e-6) at typical, and every modulator testbench has run at 1e-6 at
typical outside CI ("Long runs of the modulator", Sections 6 and 7). The
model's rows come from the model, whose constants its block testbenches
measured at the same corner on the extracted loop filter, and the CIC's from
Icarus and the routed OpenROAD database. Rows of the specification come
first, then rows of the project's own from the reviews. A row marked pending
stands in signoff/pending with its reason.

| Row | Limit | Typical | Slow | Fast |
|---|---|---|---|---|
| DC density error at +40 nA (modulator_dc) / -40 nA (modulator_dc_minus) | ±3 %FS | -0.42 / +0.20 %FS | -0.33 / +0.13 %FS | -0.19 / -0.09 %FS |
| Wake-up at +40 nA (modulator_dc) | ≤ 1.0 ms (stretch 0.8) | 0.679 ms | 0.679 ms | 0.679 ms |
| Offset, mean ± 3 sigma of 16 seeds (offset) | ±8 nA | -8.97 to +7.22 nA (pending) |  |  |
| Analog power at 1.8 V (supply) | ≤ 12 uW | 2.61 uW |  |  |
| Power-down current at 70 C (supply) | ≤ 100 nA |  |  | 3.67 nA |
| CMFB overshoot, +20 % common-mode step (cmfb_step) | ≤ 10 % | 0.02 % | 0.01 % | 0.06 % |
| SNDR at -3 dBFS, 8192-point Hann FFT (model) | ≥ 54 dB (stretch 60) | 58.46 dB | 57.77 dB | 59.56 dB |
| Model less transistors, density at +40 nA / -40 nA (agreement) | ±1 %FS | +0.24 / +0.02 %FS | +0.28 / -0.10 %FS | -0.06 / +0.29 %FS |
| Ideal model less transistors, printed beside it (agreement) |  | +0.41 / -0.19 %FS | +0.33 / -0.12 %FS | +0.18 / +0.10 %FS |
| Solver's share: density at +40 nA at reltol 1e-4 less at 1e-6 (solver_share) | ±1 %FS | -0.70 %FS |  |  |
| CIC words unlike the reference, unknown bits after reset (cic_bench) | 0, 0 | 0, 0 |  |  |
| CIC worst setup / hold slack of slow and fast, 5 % derate (cic_flow) | ≥ 0 ns | 7980.9 / 0.095 ns |  |  |
| CIC routing violations (cic_flow) | 0 | 0 |  |  |
| Density, DOUT forced high minus low during RST, +40 nA (reset_release) | ±1 %FS | +0.04 %FS | +0.12 %FS | +0.08 %FS |
| Wake-up spread after wake-up (modulator_dc) | ≤ 0.045 | 0.042 | 0.041 | 0.039 |
| I_DAC against IREF (dac) | ±1.5 % | -0.25 % | -0.55 % | +0.05 % |
| V(IREF) (dac) | ≤ 0.5 V | 0.40 V | 0.45 V | 0.33 V |
| DAC-edge spread, 10 uV to 100 mV (comparator) | ≤ 5 ns | 0.10 ns | 0.10 ns | 0.13 ns |
| Q-edge spread, both directions (comparator) | ≤ 5 ns | 0.84 ns | 1.44 ns | 0.63 ns |
| Latch delay t_d (comparator) | ≤ 200 ns | 82 ns | 151 ns | 52 ns |
| Wrong decisions, failed reset checks (comparator) | 0 | 0, 0 | 0, 0 | 0, 0 |
| Stress at ±90 % of full scale: longest run of equal bits (stress) | ≤ 40 | 25 | 24 | 28 |
| Stress: wrong decisions, detector periods (stress) | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| Stress: lowest IT node (stress) | ≥ 0.15 V | 0.313 V | 0.367 V | 0.207 V |
| V_S follower and boost amplifier overshoot (bias_steps) | ≤ 10 % | 0.43 % | 1.10 % | 0.41 % |
| Overload clear at the Nth equal bit, ones / zeros (overload) | 42 to 80 | 56 / 56 | 52 / 52 | 58 / 58 |
| Overload: false clears, periods of the clear (overload) | 0, 4 to 7 | 0, 5 | 0, 5 | 0, 5 |
| QFG p - n drift in 100 ms at +40 nA (qfg_drift) | ≤ 0.2 mV |  |  | 4.32 mV (pending) |
| qfg_drift on its known answer, square-wave gap of ±U_T (qfg_drift) | ±5 % |  |  | -0.064 % |
| First-integrator overshoot after a pulse, 0 nA / +40 nA (loop_filter, loop_filter_40) | ≤ 10 % | 1.98 / 2.62 % | 2.63 / 2.25 % | 3.26 / 2.81 % |
| First-integrator leak per period, 0 nA / +40 nA (loop_filter, loop_filter_40) | ±0.005 | +0.0002 / +0.0012 | -0.0012 / -0.0010 | +0.0006 / -0.0007 |
| Doubled pulse against twice the single one (loop_filter) | ≤ 1 % | 0.01 % | 0.01 % | 0.22 % |
| Input node time constant at 60 nA (lag) | ≤ 4 us | 2.84 us | 2.86 us | 3.08 us |

The drawn loop filter measures 98978 um^2 with 4107 fF of extracted wiring.
The offset row stays pending after three recorded attempts ("Offset
shares"). The qfg_drift testbench reads the charge that each off reset
switch moves, from replicas on the unfiltered voltages, gmin included:
0.31 mV on the first stage (0.88 nA at the input) and up to 4.32 mV on the
second, against 0.2 mV; on its known-answer case it reads the kit's mean
current within 0.064 %. Note qfg_leakage gives the cause and three recorded
attempts: the fix of two series switches with a replica brings G00 to 0.11
mV on a copy of the schematic (read with the testbench's earlier form), but
the second stage needs a larger scale before it can take the fix, and the
fix is not built yet.

The first integrator holds its state (note first_integrator_leak): the leak
is within ±0.0013 per period at every corner. The model, with its noise,
meets 54 dB at every corner (58.46, 57.77 and 59.56 dB at typical, slow and
fast) and misses the stretch row of 60 dB; the SNDR row is the model's, and
the transistors with their noise read about 2 dB less (below). The agreement
row is met at every corner; in the same run the solver_share testbench read
modulator_dc at +40 nA at +0.29 %FS at the converged reltol 1e-6, and
against that the fitted model reads -0.46 %FS ("Long runs of the modulator",
Sections 6 and 7). The four planted faults are caught: dac_source_width by
dac_gain (+6.0 to +6.3 %), second_stage_units by sndr_typical (49.31 dB at
typical), cic_comb_delay by cic_function (922 words unlike the reference)
and input_unit_net by LVS.

Outside CI, on the schematic with the cells before the CMFB change (`make
sine`, third recorded attempt, reltol 1e-5), the modulator at -3 dBFS
reaches 58.78, 59.03 and 58.77 dB SNDR at typical, slow and fast over 8192
periods, with no device noise in the transient, against the 54 dB that the
specification asks of the model; HD3 is the largest spur at -60 dBc. With
the in-band noise that the noise testbench read on the same cells (48.0,
49.4 and 46.3 pA rms, the model run recorded in commit c6a163c, "HAZLO
real-number model", Section 3) added in power, the transistors come to 56.5,
56.5 and 56.6 dB, 2.0, 1.3 and 3.0 dB under the model. "Long runs of the
modulator" gives these runs, the ends of the input range (usable to ±90 nA),
the wake-up margin and the solver settings, and "Blocks at the crossings of
the ranges" the crossings.

## 3 Pins

The pins of `hazlo_modulator` are listed below. Digital pins swing from AVSS
to AVDD.

| Pin | Direction | Function |
|---|---|---|
| AVDD, AVSS | supply | 1.62 V to 1.98 V |
| INP, INN | current in | sensor current, source of at least 1 GΩ and at most 0.25 pF |
| IREF | current in | 100 nA reference from at least 1 GΩ, off while EN is low |
| CLK | in | 100 kHz, 50 % duty |
| EN | in | high enables the modulator |
| RST | in | high clears every QFG charge and the states; rises with EN, held for 50 us |
| DOUT | out | bit stream, moves t_d after the rising edge of CLK |
| OVL | out | high for the five periods of an overload clear |

## 4 Layout

The loop filter and its MIM capacitors are drawn by one Magic Tcl script,
layout/hazlo_loop_filter.tcl, from the kit's device generators and explicit
wires (`make layout` writes build/layout/hazlo_loop_filter.gds). Each QFG
pair is a common-centroid array with dummies, the MIM inputs are unit
capacitors in common-centroid arrays, the P and N halves are mirror images,
and every reset switch sits in a deep n-well pocket with its p-well on the
node that it shorts to. The drawn cell passes DRC and LVS in `signoff run
signoff/hazlo_loop_filter.toml`, and every testbench of both configurations
simulates its capacitance-only extraction. The picture below is generated by
layout/plot_layout.py (`make layout-picture`). The coupling of each QFG gate
after extraction is given in "QFG input coupling of the drawn loop filter".

![Loop filter layout](doc/layout_loop_filter.png)

## 5 Tools and use

The project needs these tools on the machine: `signoff` (the project's
sign-off command, see `signoff help`), ngspice, xschem, Magic, netgen,
KLayout, tclsh, Icarus Verilog (iverilog, vvp) for the model and the CIC,
python3 for the CIC's reference, Yosys and OpenROAD with the
OpenROAD-flow-scripts under `$FLOW_HOME` for the CIC's flow, and the sky130A
PDK under `$PDK_ROOT`; `make layout-picture` also needs the klayout Python
module of `$PYTHON_EXE`, and `make sine`, `make sweep` and `make plots`
need gnuplot for their plots. The last line of `signoff run` is the verdict, and
only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that
failed is listed in `signoff/pending`.

The make targets are listed below.

| Command | What it does |
|---|---|
| `make` | netlists the five cells with xschem, draws the loop filter and runs the main job: the modulator at +40 nA beside the supply testbench at the typical corner, printing density error, wake-up and power |
| `make test` | runs the tests of the measurement code, then `signoff run` on both configurations in `signoff/` at once, then prints `signoff/pending` |
| `make layout` | draws the loop filter with Magic |
| `make sine` | the -3 dBFS sine at every corner, outside CI (hours on one thread each) |
| `make range` | +90 nA, -90 nA and the +150 nA burst at typical and slow, outside CI |
| `make margin` | +39 nA and +41 nA at every corner and 1100 periods at +40 nA, outside CI |
| `make crossings` | each block's shortest testbench at the crossings of the ranges, outside CI |
| `make solver` | modulator_dc at reltol 1e-5, 1e-6 and 1e-7, reset_release at -40 nA, and every modulator testbench of CI at the converged reltol 1e-6 (offset over 16 seeds at both settings), typical, outside CI (build/long/solver, converged, offset_share) |
| `make overload-margin` | the overload testbench over 16 mismatch seeds at typical and with the sample node's parasitic raised by half at every corner, outside CI |
| `make sweep` | the model's SNDR from -60 to 0 dBFS at every corner, outside CI (build/long/sweep_CORNER.csv and .png) |
| `make cic` | the CIC's self-checking testbench against its Python reference, and its reset test |
| `make flow` | the CIC through the kit's OpenROAD flow (sky130hd), timed at the slow and fast corners |
| `make plots` | the datasheet's curves, from the last `make test` and `make sweep` |

`.ci/run` installs what it needs and calls `make test` from a clean tree.

## 6 Repository

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells and symbols: loop filter, CMFB, comparator, DAC, bias |
| spice/ | the top level, `hazlo_modulator`, and the overload detector |
| model/ | the real-number SystemVerilog model of the modulator and its testbench |
| rtl/ | the CIC decimator, `hazlo_cic` |
| flow/ | the CIC's OpenROAD flow script, configuration and SDC |
| layout/ | the Magic script of the loop filter and the script of its picture |
| tb/ | ngspice testbenches, and the configurations of the runs outside CI |
| tools/ | Tcl measurements of bit density, wake-up, spectra, pulse responses, stress and QFG coupling, an ideal loop, the model's command testbenches and the datasheet's plots |
| tests/ | tests of the measurements and of the model's code, the CIC's reference (cases/ holds the inputs), planted faults (faults/) |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | datasheet, review table, the model, notes of design failures, budgets and the results of the runs outside CI |

## 7 Open items

Every part of the specification is built. Two rows are not met and stand in
`signoff/pending`, which CI prints: the offset row (after three recorded
attempts, "Offset shares") and the project's own qfg_drift row (note
qfg_leakage). The stretch row of 60 dB SNDR is printed and not met. Of the
faults that the review of the drawn loop filter found (E1 to E9, "HAZLO
design review", Section 4), the solver's share of the densities is
measured and held by the row solver_share, every modulator testbench has
run at the converged setting at typical, the first integrator's growth is removed, the
qfg_drift testbench reads the rectified leakage with a known-answer case,
the overload latch holds 20 fF a node and every modulator testbench fails on
a clear without a long run before it. The parts still to build stand in
`signoff/pending` under keys of the project's own: the comparator's
decision latch with EN low (a clearing device moved the loop_filter
testbench's leak and was taken out again), the 16-seed leak print
(the loop_filter testbench cannot read a seed), reset_release at -40 nA in
CI, the fourth offset attempt, the two-switch fix on G00 and each pair's
drift referred to the input, and the converged runs at the other corners.
CI takes longer than its aim of 60 minutes.
