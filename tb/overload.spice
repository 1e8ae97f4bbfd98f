HAZLO overload detector testbench
* ------------------------------------------------------------------------------
* overload.spice   Overload detector on runs of DOUT
* ------------------------------------------------------------------------------

.include spice/hazlo_overload.spice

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

VCLK   clk_src  0  PULSE(0 {vdd} 5u 5n 5n 4.995u 10u)
VEN    en_src   0  PWL(0 0 1u 0 1.005u {vdd})
VRST   rst_src  0  PWL(0 0 1u 0 1.005u {vdd} 51u {vdd} 51.005u 0)
RCLK   clk_src  CLK  1k
REN    en_src   EN   1k
RRST   rst_src  RST  1k

* ------------------------------------------------------------------------------
* DOUT as the comparator drives it, 100 ns after the rising edge
* ------------------------------------------------------------------------------

* Bits taken at the falling edges from 60 us: 16 alternating bits from a one,
* 41 ones, 41 zeros, 100 ones (edges 1040 to 2030 us), 100 zeros (2040 to
* 3030 us), then 16 alternating bits from a one.
VDOUT  dout_src  0  PWL(
+      0.000u  0
+    55.100u  0         55.105u  {vdd}
+    65.100u  {vdd}     65.105u  0
+    75.100u  0         75.105u  {vdd}
+    85.100u  {vdd}     85.105u  0
+    95.100u  0         95.105u  {vdd}
+   105.100u  {vdd}    105.105u  0
+   115.100u  0        115.105u  {vdd}
+   125.100u  {vdd}    125.105u  0
+   135.100u  0        135.105u  {vdd}
+   145.100u  {vdd}    145.105u  0
+   155.100u  0        155.105u  {vdd}
+   165.100u  {vdd}    165.105u  0
+   175.100u  0        175.105u  {vdd}
+   185.100u  {vdd}    185.105u  0
+   195.100u  0        195.105u  {vdd}
+   205.100u  {vdd}    205.105u  0
+   215.100u  0        215.105u  {vdd}
+   625.100u  {vdd}    625.105u  0
+  1035.100u  0       1035.105u  {vdd}
+  2035.100u  {vdd}   2035.105u  0
+  3035.100u  0       3035.105u  {vdd}
+  3045.100u  {vdd}   3045.105u  0
+  3055.100u  0       3055.105u  {vdd}
+  3065.100u  {vdd}   3065.105u  0
+  3075.100u  0       3075.105u  {vdd}
+  3085.100u  {vdd}   3085.105u  0
+  3095.100u  0       3095.105u  {vdd}
+  3105.100u  {vdd}   3105.105u  0
+  3115.100u  0       3115.105u  {vdd}
+  3125.100u  {vdd}   3125.105u  0
+  3135.100u  0       3135.105u  {vdd}
+  3145.100u  {vdd}   3145.105u  0
+  3155.100u  0       3155.105u  {vdd}
+  3165.100u  {vdd}   3165.105u  0
+  3175.100u  0       3175.105u  {vdd}
+  3185.100u  {vdd}   3185.105u  0
+ )
RDOUT  dout_src  DOUT  1k

* ------------------------------------------------------------------------------
* Run and measurements
* ------------------------------------------------------------------------------

* Integration and tolerance as in the modulator testbenches, so that the
* detector counts under the same time steps as it does there
.option method=gear klu reltol=1e-4

.control
set num_threads=1
save v(avdd) v(clk) v(rst) v(dout) v(rsti) v(ovl)
tran 100n 3.195m

let t_last = vecmax(time)
if t_last lt 3.19m
  echo "Error: the run stopped at $&t_last s"
  quit 1
end

let level_avdd = mean(v(avdd))
let half = 0.5 * level_avdd
let low = 0.3 * level_avdd
let high = 0.7 * level_avdd

let release = -1
meas tran release when v(rst)=$&half fall=1 > /dev/null
if release lt 0
  echo "Error: RST does not fall"
  quit 1
end

* Every falling edge from the first one after EN. DOUT is taken at the edge,
* OVL and RSTI both at the edge and 1 us after it, once settled.
let edges = 319
let run = 0
let last_bit = -1
let ovl_was = 0
let clears = 0
let clear_run = -1
let clear_run_zeros = -1
let false_clears = 0
let clear_periods = 0
let in_clear = 0
let unknown = 0
let rsti_errors = 0
let k = 1
repeat $&edges
  let edge = -1
  meas tran edge when v(clk)=$&half fall=$&k > /dev/null
  if edge lt 0
    echo "Error: no falling CLK edge number $&k"
    quit 1
  end
  let after = edge + 1u

  let dout_level = -1
  meas tran dout_level find v(dout) at=$&edge > /dev/null
  if dout_level lt -0.1
    echo "Error: no DOUT level at $&edge s"
    quit 1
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
      quit 1
    end
    let unknown = unknown + (ovl_level gt low and ovl_level lt high)
    let unknown = unknown + (rsti_level gt low and rsti_level lt high)
    let ovl_after = ovl_level gt half
    let rsti_after = rsti_level gt half
  end
  let rst_level = -1
  meas tran rst_level find v(rst) at=$&after > /dev/null
  if rst_level lt -0.1
    echo "Error: no RST level at $&after s"
    quit 1
  end
  let rsti_errors = rsti_errors + (rsti_after ne ((rst_level gt half) or ovl_after))

  * The edge windows of the two long runs follow the DOUT source
  let in_ones = edge gt 1035u and edge lt 2035u
  let in_zeros = edge gt 2035u and edge lt 3035u
  if ovl_after and not ovl_was
    let clears = clears + 1
    if clears eq 1
      let in_clear = 1
    end
    if in_ones and clear_run lt 0
      let clear_run = run
    end
    if in_zeros and clear_run_zeros lt 0
      let clear_run_zeros = run
    end
    let false_clears = false_clears + not (in_ones or in_zeros)
  end
  if in_clear
    if ovl_after
      let clear_periods = clear_periods + 1
    else
      let in_clear = 0
    end
  end
  let ovl_was = ovl_after
  let k = k + 1
end

if clear_run lt 0 or clear_run_zeros lt 0
  echo "Error: OVL did not rise in both runs of 100"
  quit 1
end
if in_clear
  echo "Error: OVL did not fall after the first clear"
  quit 1
end
echo "clear_run = $&clear_run"
echo "clear_run_zeros = $&clear_run_zeros"
echo "false_clears = $&false_clears"
echo "clear_periods = $&clear_periods"
echo "unknown = $&unknown"
echo "rsti_errors = $&rsti_errors"
.endc

.end
