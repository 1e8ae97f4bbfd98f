# HAZLO

HAZLO is a second-order continuous-time delta-sigma modulator IP for SKY130,
made for a wearable biopotential and electrochemical sensing chip. It converts
a differential sensor current of ±100 nA full scale into a 1-bit stream at
100 kHz (OSR 64, 781 Hz band). Its loop filter is a current-mode log-domain
filter of quasi-floating-gate (QFG) NMOS transconductors in weak inversion,
realising H(s) = (1 + 1.5sT)/(sT)^2 after Farshidi, "A New Approach to Design
Low Power Continues-Time Sigma-Delta Modulators", Sections II and III. A
third-order CIC decimator by 64 is to follow.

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

Every figure below comes from the schematic (xschem netlists of the five
cells, the kit's models, estimated wire loads) in one whole run of
`signoff run signoff/hazlo.toml`, the run that CI makes. Rows of the
specification come first, then rows of the project's own from the review of
the plan.

| Row | Limit | Typical | Slow | Fast |
|---|---|---|---|---|
| DC density error at +40 nA / -40 nA (modulator_dc) | ±3 %FS | -0.97 / +0.82 %FS | -0.90 / +0.74 %FS | -0.40 / +0.16 %FS |
| Wake-up at +40 nA (modulator_dc) | ≤ 1.0 ms (stretch 0.8) | 0.659 ms | 0.659 ms | 0.679 ms |
| Offset, mean ± 3 sigma of 16 seeds (offset) | ±8 nA | -5.88 to +6.31 nA | | |
| Analog power at 1.8 V (supply) | ≤ 12 uW | 4.15 uW | | |
| Power-down current at 70 C (supply) | ≤ 100 nA | | | 3.12 nA |
| CMFB overshoot, +20 % common-mode step (cmfb_step) | ≤ 10 % | 0.09 % | 0.10 % | 0.09 % |
| SNDR, model | ≥ 54 dB | not built | | |
| Model against transistors | ±1 %FS | not built | | |
| CIC function, reset, slack, routing | | not built | | |
| Density, DOUT forced high minus low during RST (reset_release) | ±1 %FS | +0.06 %FS | pending | pending |
| I_DAC against IREF (dac) | ±1.5 % | -0.25 % | -0.55 % | +0.05 % |
| V(IREF) (dac) | ≤ 0.5 V | 0.40 V | 0.45 V | 0.33 V |
| DAC-edge spread, 10 uV to 100 mV (comparator) | ≤ 5 ns | 0.10 ns | 0.10 ns | 0.13 ns |
| Q-edge spread, both directions (comparator) | ≤ 5 ns | 0.84 ns | 1.44 ns | 0.63 ns |
| Latch delay t_d (comparator) | ≤ 200 ns | 82 ns | 151 ns | 52 ns |
| Wrong decisions, failed reset checks (comparator) | 0 | 0, 0 | 0, 0 | 0, 0 |

The power of the running modulator over the last millisecond of the DC run is
4.23 uW at typical. The whole run took 10.5 minutes on 8 cores. The longest
single run, modulator_dc at typical, took 579 s on one thread (`signoff sim
signoff/hazlo.toml modulator_dc --corner typical`, machine otherwise idle). It
holds two modulators of 366 periods each, one per input sign, so one DC run
costs about half of that; a single modulator was not timed alone on the final
netlists.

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
KLayout, tclsh and the sky130A PDK under `$PDK_ROOT`; `make layout-picture`
also needs the klayout Python module of `$PYTHON_EXE`, and `make sine` needs
gnuplot for its plots. The last line of `signoff run` is the verdict, and
only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that
failed is listed in `signoff/pending`.

The make targets are listed below.

| Command | What it does |
|---|---|
| `make` | netlists the five cells with xschem and runs the main job: the modulator at +40 nA (and -40 nA) and the supply testbench at the typical corner, printing density error, wake-up and power |
| `make test` | runs the tests of the measurement code, then `signoff run` on both configurations in `signoff/` at once, then prints `signoff/pending` |
| `make layout` | draws the loop filter with Magic |
| `make sine` | the -3 dBFS sine at every corner, outside CI (hours on one thread each) |
| `make range` | +90 nA, -90 nA and the +150 nA burst at typical and slow, outside CI |
| `make margin` | +39 nA and +41 nA at every corner and 1100 periods at +40 nA, outside CI |
| `make crossings` | each block's shortest testbench at the crossings of the ranges, outside CI |

`.ci/run` installs what it needs and calls `make test` from a clean tree.

## 6 Repository

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells and symbols: loop filter, CMFB, comparator, DAC, bias |
| spice/ | the top level, `hazlo_modulator`, and the overload detector |
| layout/ | the Magic script of the loop filter and the script of its picture |
| tb/ | ngspice testbenches, and the configurations of the runs outside CI |
| tools/ | Tcl measurements of bit density, wake-up, spectra, pulse responses, stress and QFG coupling, and an ideal loop |
| tests/ | tests of the measurements (cases/), planted faults (faults/) |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | review table, notes of design failures, budgets and the results of the runs outside CI |

## 7 Open items

The model, its agreement with the transistors, the CIC decimator and its flow,
the datasheet and the planted faults of the model and the CIC are not built
yet. They and every unmet row stand in `signoff/pending`, which CI prints.
