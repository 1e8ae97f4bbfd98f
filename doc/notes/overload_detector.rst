.. ----------------------------------------------------------------------------
.. overload_detector.rst   Overload detector in standard cells dropped
.. ----------------------------------------------------------------------------

Overload detector in standard cells dropped
===========================================

Failure
-------

The first overload detector was a SystemVerilog run-length counter (clear
after 48 equal bits, hold for five periods), synthesised by Yosys to the kit's
sky130_fd_sc_hd cells and turned into a SPICE netlist of those cells with
estimated wire loads. In the modulator testbenches it made every run about six
times slower. Under gear integration its flip-flops also lost or gained counts
at the clock edges: the detector's own testbench saw false clears and OVL stuck
high at the slow and typical corners, and only trapezoidal integration with a
forced fine time step across each edge counted right. The modulator
testbenches need gear integration for the loop itself, so the two could not
share one run.

Cause
-----

The cells' SPICE netlists carry no diffusion areas, so the internal nodes of
each flip-flop hold almost no charge. A time step of about 1 ns across a clock
edge, which the loop's slow nodes allow, is long against the flip-flop's own
regeneration, and ngspice then settles a latch on the wrong side. The six
flip-flops and about 40 gates also added many fast nodes that the solver had
to follow at every edge.

Fix
---

The detector is now a hand-written switched-capacitor cell
(spice/hazlo_overload.spice). For each bit value a capacitor of about 7 fF, charged
to AVDD while CLK is high, shares its charge with a 1 pF hold capacitor
while CLK is low, so the hold voltage climbs by a fixed fraction per equal bit.
The other bit discharges it. An inverter with its trip point near 0.38 AVDD on
each hold capacitor sets the latch that drives OVL and RSTI, and a third,
faster staircase counts the periods of the clear and resets the latch. It has
48 small transistors and no node that needs a fine time step. On the
schematic, the overload testbench (`signoff sim signoff/hazlo.toml overload`)
read a clear at the 56th, 52nd and 58th equal bit at typical, slow and fast,
OVL high for five periods, and no clear on runs of 41 bits or on alternating
bits. The rows allow a clear from the 42nd to the 80th bit, above the 38 equal
bits that an ideal second-order loop gives within 90 % of full scale.

Mismatch and parasitic margin
-----------------------------

The count rests on the 6.7 fF sample capacitor against 1 pF and on about
2 fF of estimated parasitics on the sample node (its 1 fF wire load Cw5
and about 1 fF of junctions of the charge and share switches), with the
trip points of the threshold inverters. `make overload-margin` runs the
overload testbench outside CI (tb/overload.toml, committed cells with the
20 fF latch capacitors of note overload_latch):

- 16 mismatch seeds at typical: the detector acted at 54 to 56 equal ones
  (sigma 0.70) and 54 to 57 equal zeros (sigma 0.87); every seed held OVL
  for five periods, with no false clear, no unknown level and no RSTI
  error. By seed 1 to 16, ones / zeros: 54/56, 55/56, 55/55, 56/54,
  55/55, 56/56, 56/56, 56/55, 55/57, 56/57, 55/55, 55/56, 55/55, 56/57,
  54/55, 56/56.
- The sample node's parasitic raised by half (Cw5 from 1 fF to 2 fF,
  tools/overload_margin.tcl): 50, 48 and 51 equal bits at typical, slow
  and fast, for ones and zeros alike, five periods of OVL, no false clear.

Both stay inside the rows' 42 to 80 bits; the lowest, 48 at slow with the
raised parasitic, is 6 bits above the rows' floor and 10 above the 38
equal bits of an ideal loop within 90 % of full scale. The detector was
not resized.
