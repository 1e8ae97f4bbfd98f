HAZLO loop filter response around a running modulator at +40 nA
* ------------------------------------------------------------------------------
* loop_filter_40.spice   Loop filter pulse responses on one bit stream, +40 nA
* ------------------------------------------------------------------------------
* The reference slice r40 runs as a modulator at +40 nA; a40 to f40 take the
* pulse at six times. The slice, the pulse and the controls are in
* tb/loop_filter_slice.spice.

.include tb/loop_filter_slice.spice

* ------------------------------------------------------------------------------
* +40 nA
* ------------------------------------------------------------------------------
xr40 clk en rst clr40 tie40 tieb40 q40 qb40 dout_r40 clr40 tie40 tieb40 q40 qb40
+    x1p_r40 x1n_r40 x2p_r40 x2n_r40 slice sense=40n
xa40 clk en rst clr40 tie40 tieb40 q40 qb40 dout_a40 clr_a40 tie_a40 tieb_a40 q_a40 qb_a40
+    x1p_a40 x1n_a40 x2p_a40 x2n_a40 slice sense=40n start=355u height={pulse}
xb40 clk en rst clr40 tie40 tieb40 q40 qb40 dout_b40 clr_b40 tie_b40 tieb_b40 q_b40 qb_b40
+    x1p_b40 x1n_b40 x2p_b40 x2n_b40 slice sense=40n start=365u height={pulse}
xc40 clk en rst clr40 tie40 tieb40 q40 qb40 dout_c40 clr_c40 tie_c40 tieb_c40 q_c40 qb_c40
+    x1p_c40 x1n_c40 x2p_c40 x2n_c40 slice sense=40n start=375u height={pulse}
xd40 clk en rst clr40 tie40 tieb40 q40 qb40 dout_d40 clr_d40 tie_d40 tieb_d40 q_d40 qb_d40
+    x1p_d40 x1n_d40 x2p_d40 x2n_d40 slice sense=40n start=385u height={pulse}
xe40 clk en rst clr40 tie40 tieb40 q40 qb40 dout_e40 clr_e40 tie_e40 tieb_e40 q_e40 qb_e40
+    x1p_e40 x1n_e40 x2p_e40 x2n_e40 slice sense=40n start=395u height={pulse}
xf40 clk en rst clr40 tie40 tieb40 q40 qb40 dout_f40 clr_f40 tie_f40 tieb_f40 q_f40 qb_f40
+    x1p_f40 x1n_f40 x2p_f40 x2n_f40 slice sense=40n start=405u height={pulse}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* The last pulse starts at 405 us and its twelfth edge after it is at 525 us.
.option method=gear klu
.control
set num_threads=1
set numdgt=12
set forty = ( a40 b40 c40 d40 e40 f40 )

save v(clk)
foreach copy r40 $forty
  save v(dout_$copy) v(x1p_$copy) v(x1n_$copy) v(x2p_$copy) v(x2n_$copy)
end
tran 100n 530u

* state of the reference, and each copy minus it
let v1_r40 = v(x1p_r40) - v(x1n_r40)
let v2_r40 = v(x2p_r40) - v(x2n_r40)
set columns = ( v(clk) v(dout_r40) v1_r40 v2_r40 )
foreach copy $forty
  let d1_$copy = v(x1p_$copy) - v(x1n_$copy) - v1_r40
  let d2_$copy = v(x2p_$copy) - v(x2n_$copy) - v2_r40
  set columns = ( $columns v(dout_$copy) d1_$copy d2_$copy )
end

set wr_singlescale
set wr_vecnames
wrdata response.txt $columns
.endc

.end
