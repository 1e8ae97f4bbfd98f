* ------------------------------------------------------------------------------
* hazlo_modulator.spice   HAZLO modulator top level
* ------------------------------------------------------------------------------
* The leaf cells come from cells/ through their xschem netlists, and the
* overload detector is the hand-written spice/hazlo_overload.spice, so this
* file only wires them.
* IB0P and IB0N of the bias block feed the input nodes directly. CLR, from
* the comparator block, is RST or not EN: the QFG reset switches stay closed
* through power-down. RSTI is RST or a clear of the overload detector, and it
* takes the place of RST in the comparator and bias blocks.

.include spice/hazlo_overload.spice

.subckt hazlo_modulator AVDD AVSS INP INN IREF CLK EN RST DOUT OVL

* bias and state level
xbias AVDD AVSS EN RSTI IREF VS VBD VCD INP INN IT10P IT10N IT20P IT20N IT21P IT21N
+     IC1 IC2 hazlo_bias

* loop filter and its common-mode feedback
xlf   AVDD AVSS CLR TIE TIEB VS INP INN X1P X1N X2P X2N IT10P IT10N IT20P IT20N
+     IT21P IT21N hazlo_loop_filter
xcmfb AVDD AVSS CLR VS X1P X1N X2P X2N IC1 IC2 hazlo_cmfb

* quantiser, reset sequence and feedback DAC
xcmp  AVDD AVSS CLK EN RSTI X2P X2N DOUT Q QB TIE TIEB CLR hazlo_comparator
xdac  AVDD AVSS VBD VCD Q QB INP INN hazlo_dac

* overload detector: 56 equal bits clear the states for five periods
xovl  AVDD AVSS CLK EN RST DOUT RSTI OVL hazlo_overload

.ends hazlo_modulator
