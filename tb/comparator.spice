HAZLO comparator testbench
* ------------------------------------------------------------------------------
* comparator.spice   Comparator, latch and reset sequence testbench
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

XDUT   avdd 0 CLK EN RST X2P X2N DOUT Q QB TIE TIEB CLR  hazlo_comparator

VAVDD  avdd  0  {vdd}
VDIG   vdig  0  {vdd}

* ------------------------------------------------------------------------------
* Clock and controls, 1 kOhm and 5 ns edges
* ------------------------------------------------------------------------------

* CLK crosses 50 % rising at 5 us + k * 10 us
VCLK   clk_src  0  PULSE(0 {vdd} 4.9975u 5n 5n 4.995u 10u)
VEN    en_src   0  PWL(0 0 1u 0 1.005u {vdd} 262u {vdd} 262.005u 0)
VRST   rst_src  0  PWL(0 0 1u 0 1.005u {vdd} 51u {vdd} 51.005u 0)
RCLK   clk_src  CLK  1k
REN    en_src   EN   1k
RRST   rst_src  RST  1k

* ------------------------------------------------------------------------------
* Loop filter states: 1 MOhm onto 4.7 pF, common mode 1.0 V
* ------------------------------------------------------------------------------

* Each new input ramps over 4 us from 1 us after an edge. The source leads the
* capacitor by tau times the slope, so the capacitor reaches the next value
* 5 us before the next edge whatever the size of the step.
VDIFF  diff  0  PWL(
+     0.000u  0.10000000
+    66.000u  0.10000000
+    66.001u -0.13500000
+    70.000u -0.33500000
+    70.001u -0.10000000
+    76.000u -0.10000000
+    76.001u  0.13500000
+    80.000u  0.33500000
+    80.001u  0.10000000
+    86.000u  0.10000000
+    86.001u -0.13500000
+    90.000u -0.33500000
+    90.001u -0.10000000
+    96.000u -0.10000000
+    96.001u  0.02925000
+   100.000u  0.13925000
+   100.001u  0.01000000
+   106.000u  0.01000000
+   106.001u -0.01350000
+   110.000u -0.03350000
+   110.001u -0.01000000
+   116.000u -0.01000000
+   116.001u  0.01350000
+   120.000u  0.03350000
+   120.001u  0.01000000
+   126.000u  0.01000000
+   126.001u -0.01350000
+   130.000u -0.03350000
+   130.001u -0.01000000
+   136.000u -0.01000000
+   136.001u  0.00292500
+   140.000u  0.01392500
+   140.001u  0.00100000
+   146.000u  0.00100000
+   146.001u -0.00135000
+   150.000u -0.00335000
+   150.001u -0.00100000
+   156.000u -0.00100000
+   156.001u  0.00135000
+   160.000u  0.00335000
+   160.001u  0.00100000
+   166.000u  0.00100000
+   166.001u -0.00135000
+   170.000u -0.00335000
+   170.001u -0.00100000
+   176.000u -0.00100000
+   176.001u  0.00029250
+   180.000u  0.00139250
+   180.001u  0.00010000
+   186.000u  0.00010000
+   186.001u -0.00013500
+   190.000u -0.00033500
+   190.001u -0.00010000
+   196.000u -0.00010000
+   196.001u  0.00013500
+   200.000u  0.00033500
+   200.001u  0.00010000
+   206.000u  0.00010000
+   206.001u -0.00013500
+   210.000u -0.00033500
+   210.001u -0.00010000
+   216.000u -0.00010000
+   216.001u  0.00002925
+   220.000u  0.00013925
+   220.001u  0.00001000
+   226.000u  0.00001000
+   226.001u -0.00001350
+   230.000u -0.00003350
+   230.001u -0.00001000
+   236.000u -0.00001000
+   236.001u  0.00001350
+   240.000u  0.00003350
+   240.001u  0.00001000
+   246.000u  0.00001000
+   246.001u -0.00001350
+   250.000u -0.00003350
+   250.001u -0.00001000
+ )
BXP    xp_src  0  V = 1.0 + 0.5 * v(diff)
BXN    xn_src  0  V = 1.0 - 0.5 * v(diff)
RXP    xp_src  X2P  1Meg
RXN    xn_src  X2N  1Meg
CXP    X2P  0  4.7p
CXN    X2N  0  4.7p

* ------------------------------------------------------------------------------
* Output loads
* ------------------------------------------------------------------------------

XFF    0 DOUT 0 0 vdig vdig ff_q  sky130_fd_sc_hd__dfxtp_1
CDOUT  DOUT  0  20f

* Stand-ins for the DAC's PMOS steering switches, gate load only
VSW    sw  0  1.2
XSWP   sw  Q   sw  sw  sky130_fd_pr__pfet_01v8  W=2  L=1
XSWN   sw  QB  sw  sw  sky130_fd_pr__pfet_01v8  W=2  L=1

* ------------------------------------------------------------------------------
* Run and measurements
* ------------------------------------------------------------------------------

* Gear integration at trtol=1 is used because trapezoidal steps of about 1 ns on
* the delay ramp now and then flipped the output latch before its clock rose.
.option method=gear trtol=1

.control
set num_threads=1
save v(avdd) i(vavdd) v(clk) v(x2p) v(x2n) v(dout) v(q) v(qb) v(tie) v(tieb) v(xdut.clk_int)
tran 10n 295u 0 2n

let half = 0.5 * mean(v(avdd))

* Reset sequence
let reset_errors = 0
meas tran level min v(tie) from=1.2u to=51u > /dev/null
let reset_errors = reset_errors + (level lt half)
meas tran level max v(tieb) from=1.2u to=51u > /dev/null
let reset_errors = reset_errors + (level gt half)
meas tran level find v(tie) at=54.99u > /dev/null
let reset_errors = reset_errors + (level lt half)
meas tran level max v(tie) from=55.2u to=261u > /dev/null
let reset_errors = reset_errors + (level gt half)
meas tran level min v(tieb) from=55.2u to=261u > /dev/null
let reset_errors = reset_errors + (level lt half)

* The input is +100 mV from the start, so a comparator left running would set DOUT
meas tran level max v(dout) from=1.2u to=65u > /dev/null
let reset_errors = reset_errors + (level gt half)
meas tran level max v(q) from=1.2u to=65u > /dev/null
let reset_errors = reset_errors + (level gt half)
meas tran level min v(qb) from=1.2u to=65u > /dev/null
let reset_errors = reset_errors + (level lt half)

* EN low
meas tran level max v(xdut.clk_int) from=263u to=295u > /dev/null
let reset_errors = reset_errors + (level gt half)
meas tran level max v(dout) from=263u to=295u > /dev/null
let reset_errors = reset_errors + (level gt half)
meas tran level max v(q) from=263u to=295u > /dev/null
let reset_errors = reset_errors + (level gt half)
meas tran level min v(qb) from=263u to=295u > /dev/null
let reset_errors = reset_errors + (level lt half)

* Decisions, one each period from the edge at 65 us. The list holds the input
* at every edge from 5 us, as VDIFF sets it.
let decision_errors = 0
let delays = vector(20)
let q_delays = vector(20)
let k = 0
foreach target 0.1 0.1 0.1 0.1 0.1 0.1 0.1 -0.1 0.1 -0.1 0.01 -0.01 0.01 -0.01 0.001 -0.001 0.001 -0.001 0.0001 -0.0001 0.0001 -0.0001 1e-05 -1e-05 1e-05 -1e-05
  if k ge 6
    let input = $target
    let edge = 5u + k * 10u
    let before = edge - 1u
    let after = edge + 1u
    let settled = edge - 20n
    let late = edge + 6.5u

    let xp = -1
    let xn = -1
    meas tran xp find v(x2p) at=$&settled > /dev/null
    meas tran xn find v(x2n) at=$&settled > /dev/null
    let seen = xp - xn
    if abs(seen - input) gt 0.2 * abs(input)
      echo "Error: the input at $&edge s is $&seen V, not $&input V"
    end

    * The DAC edge is the fall of the steering gate that turns on: QB for a
    * one, Q for a zero. The other gate rises later by the designed overlap.
    let clock_edge = -1
    let q_edge = -1
    let on_edge = -1
    meas tran clock_edge when v(clk)=$&half rise=1 from=$&before to=$&after > /dev/null
    meas tran q_edge when v(q)=$&half cross=1 from=$&edge to=$&after > /dev/null
    if input gt 0
      meas tran on_edge when v(qb)=$&half fall=1 from=$&edge to=$&after > /dev/null
    else
      meas tran on_edge when v(q)=$&half fall=1 from=$&edge to=$&after > /dev/null
    end
    if clock_edge lt 0 or q_edge lt 0 or on_edge lt 0
      echo "Error: no CLK, Q or QB edge near $&edge s"
    end
    let delays[k - 6] = on_edge - clock_edge
    let q_delays[k - 6] = q_edge - clock_edge

    let bit = input gt 0
    let wrong = 0
    foreach instant after late
      let moment = $instant
      meas tran level find v(dout) at=$&moment > /dev/null
      let wrong = wrong + ((level gt half) ne bit)
      meas tran level find v(q) at=$&moment > /dev/null
      let wrong = wrong + ((level gt half) ne bit)
      meas tran level find v(qb) at=$&moment > /dev/null
      let wrong = wrong + ((level gt half) eq bit)
    end
    let decision_errors = decision_errors + (wrong gt 0)
  end
  let k = k + 1
end

* Every period from 65 us moves each output once, so any other move is a glitch
let last = length(time) - 1
let previous = last - 1
foreach node dout q qb
  let state = v($node) gt half
  let moves = floor(mean(abs(state[1,last] - state[0,previous])) * last + 0.5)
  let decision_errors = decision_errors + abs(moves - 20)
end

* Supply, over whole periods
meas tran supply avg i(vavdd) from=63u to=253u > /dev/null
let comparator_current_na = -1e9 * supply
meas tran supply avg i(vavdd) from=275u to=295u > /dev/null
let powerdown_current_na = -1e9 * supply

let td_ns = 1e9 * mean(delays[0,3])
let edge_spread_ns = 1e9 * (maximum(delays) - minimum(delays))
let q_edge_spread_ns = 1e9 * (maximum(q_delays) - minimum(q_delays))

echo "td_ns = $&td_ns"
echo "edge_spread_ns = $&edge_spread_ns"
echo "q_edge_spread_ns = $&q_edge_spread_ns"
echo "decision_errors = $&decision_errors"
echo "reset_errors = $&reset_errors"
echo "comparator_current_na = $&comparator_current_na"
echo "powerdown_current_na = $&powerdown_current_na"
.endc

.end
