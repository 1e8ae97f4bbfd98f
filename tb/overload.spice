HAZLO overload detector testbench
* ------------------------------------------------------------------------------
* overload.spice   Overload detector gate netlist on runs of DOUT
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

XDUT   avdd 0 CLK EN RST DOUT RSTI OVL  hazlo_overload

VAVDD  avdd  0  {vdd}

* RSTI drives the RST gates of the comparator and bias blocks and their wiring
CRSTI  RSTI  0  50f
COVL   OVL   0  20f

* ------------------------------------------------------------------------------
* Clock and controls, 1 kOhm and 5 ns edges
* ------------------------------------------------------------------------------

* CLK crosses 50 % rising at 5 us + k * 10 us and falling at k * 10 us
VCLK   clk_src  0  PULSE(0 {vdd} 4.9975u 5n 5n 4.995u 10u)
VEN    en_src   0  PWL(0 0 1u 0 1.005u {vdd})
VRST   rst_src  0  PWL(0 0 1u 0 1.005u {vdd} 51u {vdd} 51.005u 0)
RCLK   clk_src  CLK  1k
REN    en_src   EN   1k
RRST   rst_src  RST  1k

* ------------------------------------------------------------------------------
* DOUT as the comparator drives it, 100 ns after the rising edge
* ------------------------------------------------------------------------------

* Bits taken at the falling edges from 60 us: 16 alternating bits from a one,
* 47 ones, 47 zeros, 60 ones, then 16 alternating bits from a zero. The run
* of 60 must be cleared at its 48th bit, the edge at 1630 us.
VDOUT  dout_src  0  PWL(
+      0.000u  0
+     55.100u  0            55.105u  {vdd}
+     65.100u  {vdd}        65.105u  0
+     75.100u  0            75.105u  {vdd}
+     85.100u  {vdd}        85.105u  0
+     95.100u  0            95.105u  {vdd}
+    105.100u  {vdd}       105.105u  0
+    115.100u  0           115.105u  {vdd}
+    125.100u  {vdd}       125.105u  0
+    135.100u  0           135.105u  {vdd}
+    145.100u  {vdd}       145.105u  0
+    155.100u  0           155.105u  {vdd}
+    165.100u  {vdd}       165.105u  0
+    175.100u  0           175.105u  {vdd}
+    185.100u  {vdd}       185.105u  0
+    195.100u  0           195.105u  {vdd}
+    205.100u  {vdd}       205.105u  0
+    215.100u  0           215.105u  {vdd}
+    685.100u  {vdd}       685.105u  0
+   1155.100u  0          1155.105u  {vdd}
+   1755.100u  {vdd}      1755.105u  0
+   1765.100u  0          1765.105u  {vdd}
+   1775.100u  {vdd}      1775.105u  0
+   1785.100u  0          1785.105u  {vdd}
+   1795.100u  {vdd}      1795.105u  0
+   1805.100u  0          1805.105u  {vdd}
+   1815.100u  {vdd}      1815.105u  0
+   1825.100u  0          1825.105u  {vdd}
+   1835.100u  {vdd}      1835.105u  0
+   1845.100u  0          1845.105u  {vdd}
+   1855.100u  {vdd}      1855.105u  0
+   1865.100u  0          1865.105u  {vdd}
+   1875.100u  {vdd}      1875.105u  0
+   1885.100u  0          1885.105u  {vdd}
+   1895.100u  {vdd}      1895.105u  0
+   1905.100u  0          1905.105u  {vdd}
+ )
RDOUT  dout_src  DOUT  1k

* ------------------------------------------------------------------------------
* Run and measurements
* ------------------------------------------------------------------------------

* Bench only: the time step across each falling edge of CLK. The kit's cell
* netlists carry no diffusion areas, so the internal nodes of a flip-flop hold
* almost no charge, and a step of about 1 ns across the clock edge let ngspice
* settle a latch in the wrong state (run counts off by one or more). Each point
* below is a breakpoint, which holds the step near 20 ps from 1 ns before to
* 2.5 ns after the edge. The source drives only its own resistor.
VSTEP  step  0  PWL(
+  0.00n 0  0.05n 1m  0.10n 0  0.15n 1m  0.20n 0  0.25n 1m
+  0.30n 0  0.35n 1m  0.40n 0  0.45n 1m  0.50n 0  0.55n 1m
+  0.60n 0  0.65n 1m  0.70n 0  0.75n 1m  0.80n 0  0.85n 1m
+  0.90n 0  0.95n 1m  1.00n 0  1.05n 1m  1.10n 0  1.15n 1m
+  1.20n 0  1.25n 1m  1.30n 0  1.35n 1m  1.40n 0  1.45n 1m
+  1.50n 0  1.55n 1m  1.60n 0  1.65n 1m  1.70n 0  1.75n 1m
+  1.80n 0  1.85n 1m  1.90n 0  1.95n 1m  2.00n 0  2.05n 1m
+  2.10n 0  2.15n 1m  2.20n 0  2.25n 1m  2.30n 0  2.35n 1m
+  2.40n 0  2.45n 1m  2.50n 0  9.99900u 1m  9.99905u 0  9.99910u 1m
+  9.99915u 0  9.99920u 1m  9.99925u 0  9.99930u 1m  9.99935u 0  9.99940u 1m
+  9.99945u 0  9.99950u 1m  9.99955u 0  9.99960u 1m  9.99965u 0  9.99970u 1m
+  9.99975u 0  9.99980u 1m  9.99985u 0  9.99990u 1m  9.99995u 0  10.00000u 0
+ )  r=0
RSTEP  step  0  1k

* Gear integration with the same breakpoints still lost counts at the slow and
* typical corners, so trapezoidal integration is used.
.option method=trap

.control
set num_threads=1
save v(avdd) v(clk) v(rst) v(dout) v(rsti) v(ovl)
tran 10n 1.915m 0 1u

let level_avdd = mean(v(avdd))
let half = 0.5 * level_avdd
let low = 0.3 * level_avdd
let high = 0.7 * level_avdd

let release = -1
meas tran release when v(rst)=$&half fall=1 > /dev/null
if release lt 0
  echo "Error: RST does not fall"
end

* Every falling edge from the first one after EN. DOUT is taken at the edge,
* and OVL and RSTI both at the edge and 1 us after it, once settled.
let edges = 186
let run = 0
let last_bit = -1
let ovl_was = 0
let clears = 0
let clear_run = -1
let false_clears = 0
let clear_periods = 0
let unknown = 0
let rsti_errors = 0
let k = 1
repeat $&edges
  let edge = -1
  meas tran edge when v(clk)=$&half fall=$&k > /dev/null
  if edge lt 0
    echo "Error: no falling CLK edge number $&k"
  end
  let after = edge + 1u

  let dout_level = -1
  meas tran dout_level find v(dout) at=$&edge > /dev/null
  if dout_level lt -0.1
    echo "Error: no DOUT level at $&edge s"
  end
  let bit = dout_level gt half
  if edge gt release
    if bit eq last_bit
      let run = run + 1
    else
      let run = 1
    end
    let last_bit = bit
  end

  let ovl_after = 0
  let rsti_after = 0
  foreach instant edge after
    let moment = $instant
    let ovl_level = -1
    let rsti_level = -1
    meas tran ovl_level find v(ovl) at=$&moment > /dev/null
    meas tran rsti_level find v(rsti) at=$&moment > /dev/null
    if ovl_level lt -0.1 or rsti_level lt -0.1
      echo "Error: no OVL or RSTI level at $&moment s"
    end
    let unknown = unknown + (ovl_level gt low and ovl_level lt high)
    let unknown = unknown + (rsti_level gt low and rsti_level lt high)
    let ovl_after = ovl_level gt half
    let rsti_after = rsti_level gt half
  end

  * RSTI is RST or OVL, and RST is high at the edges before the release
  let rsti_errors = rsti_errors + (rsti_after ne ((edge lt release) or ovl_after))
  let clear_periods = clear_periods + ovl_after
  if ovl_after and not ovl_was
    let clears = clears + 1
    if clears eq 1
      let clear_run = run
    end
    let false_clears = false_clears + (run lt 48)
  end
  let ovl_was = ovl_after
  let k = k + 1
end

if clears eq 0
  echo "Error: OVL never rose"
else
  echo "clear_run = $&clear_run"
end
echo "false_clears = $&false_clears"
echo "clear_periods = $&clear_periods"
echo "unknown = $&unknown"
echo "rsti_errors = $&rsti_errors"
.endc

.end
