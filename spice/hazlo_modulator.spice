* ------------------------------------------------------------------------------
* hazlo_modulator.spice   HAZLO modulator top level
* ------------------------------------------------------------------------------
* The leaf cells come from cells/ through their xschem netlists, so this file
* only wires them. IB0P and IB0N of the bias block feed the input nodes
* directly. CLR, from the comparator block, is RST or not EN: the QFG reset
* switches stay closed through power-down.

.subckt hazlo_modulator AVDD AVSS INP INN IREF CLK EN RST DOUT

* bias and state level
xbias AVDD AVSS EN RST IREF VS VBD VCD INP INN IT10P IT10N IT20P IT20N IT21P IT21N
+     IC1 IC2 hazlo_bias

* loop filter and its common-mode feedback
xlf   AVDD AVSS CLR TIE TIEB VS INP INN X1P X1N X2P X2N IT10P IT10N IT20P IT20N
+     IT21P IT21N hazlo_loop_filter
xcmfb AVDD AVSS CLR VS X1P X1N X2P X2N IC1 IC2 hazlo_cmfb

* quantiser, reset sequence and feedback DAC
xcmp  AVDD AVSS CLK EN RST X2P X2N DOUT Q QB TIE TIEB CLR hazlo_comparator
xdac  AVDD AVSS VBD VCD Q QB INP INN hazlo_dac

.ends hazlo_modulator
