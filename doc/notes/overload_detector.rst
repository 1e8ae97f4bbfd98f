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
