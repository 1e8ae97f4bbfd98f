HAZLO loop filter response around a running modulator at 0 nA
* ------------------------------------------------------------------------------
* loop_filter.spice   Loop filter pulse responses on one bit stream, 0 nA
* ------------------------------------------------------------------------------
* The reference slice r0 runs as a modulator at 0 nA; a0 to d0 take the
* pulse at the four phases of the repeating bit pattern and w0 twice the
* pulse. The slice, the pulse and the controls are in tb/loop_filter_slice.spice.

.include tb/loop_filter_slice.spice

* ------------------------------------------------------------------------------
* 0 nA
* ------------------------------------------------------------------------------
xr0  clk en rst clr0 tie0 tieb0 q0 qb0 dout_r0 clr0 tie0 tieb0 q0 qb0
+    x1p_r0 x1n_r0 x2p_r0 x2n_r0 slice
xa0  clk en rst clr0 tie0 tieb0 q0 qb0 dout_a0 clr_a0 tie_a0 tieb_a0 q_a0 qb_a0
+    x1p_a0 x1n_a0 x2p_a0 x2n_a0 slice start=355u height={pulse}
xb0  clk en rst clr0 tie0 tieb0 q0 qb0 dout_b0 clr_b0 tie_b0 tieb_b0 q_b0 qb_b0
+    x1p_b0 x1n_b0 x2p_b0 x2n_b0 slice start=365u height={pulse}
xc0  clk en rst clr0 tie0 tieb0 q0 qb0 dout_c0 clr_c0 tie_c0 tieb_c0 q_c0 qb_c0
+    x1p_c0 x1n_c0 x2p_c0 x2n_c0 slice start=375u height={pulse}
xd0  clk en rst clr0 tie0 tieb0 q0 qb0 dout_d0 clr_d0 tie_d0 tieb_d0 q_d0 qb_d0
+    x1p_d0 x1n_d0 x2p_d0 x2n_d0 slice start=385u height={pulse}
xw0  clk en rst clr0 tie0 tieb0 q0 qb0 dout_w0 clr_w0 tie_w0 tieb_w0 q_w0 qb_w0
+    x1p_w0 x1n_w0 x2p_w0 x2n_w0 slice start=355u height={2*pulse}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* The last pulse starts at 385 us and its twelfth edge after it is at 505 us.
.option method=gear klu
.control
set num_threads=1
set numdgt=12
set zero = ( a0 b0 c0 d0 w0 )

save v(clk)
foreach copy r0 $zero
  save v(dout_$copy) v(x1p_$copy) v(x1n_$copy) v(x2p_$copy) v(x2n_$copy)
end
tran 100n 510u

* state of the reference, and each copy minus it
let v1_r0 = v(x1p_r0) - v(x1n_r0)
let v2_r0 = v(x2p_r0) - v(x2n_r0)
set columns = ( v(clk) v(dout_r0) v1_r0 v2_r0 )
foreach copy $zero
  let d1_$copy = v(x1p_$copy) - v(x1n_$copy) - v1_r0
  let d2_$copy = v(x2p_$copy) - v(x2n_$copy) - v2_r0
  set columns = ( $columns v(dout_$copy) d1_$copy d2_$copy )
end

set wr_singlescale
set wr_vecnames
wrdata response.txt $columns
.endc

.end
