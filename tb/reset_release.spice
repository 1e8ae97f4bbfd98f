HAZLO reset release with DOUT forced during RST
* ------------------------------------------------------------------------------
* reset_release.spice   Density against the DAC state during RST
* ------------------------------------------------------------------------------
* Two modulators at +40 nA, the sensor current flowing from t = 0. In the
* first, DOUT is low during RST as the comparator block holds it. In the
* second, the bench forces the comparator's output latch high while RST is
* high, so the DAC current enters INN instead of INP. The input tie must make
* the two densities agree. The voltages of the input nodes and of every QFG
* gate are printed at the fall of RST.

.include spice/hazlo_modulator.spice

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------
vavdd_zero avdd_zero 0 {vdd}
vavdd_one avdd_one 0 {vdd}
vdvdd     dvdd     0 {vdd}

vclk clk_src 0 pulse(0 {vdd} 5u 5n 5n 4.995u 10u)
ven  en_src  0 pwl(0 0 1u 0 1.005u {vdd})
vrst rst_src 0 pwl(0 0 1u 0 1.005u {vdd} 51u {vdd} 51.005u 0)

* ------------------------------------------------------------------------------
* Modulator at +40 nA, DOUT low during RST
* ------------------------------------------------------------------------------
rclk_zero clk_src clk_zero 1k
ren_zero  en_src  en_zero  1k
rrst_zero rst_src rst_zero 1k

isp_zero 0 inp_zero 20n
isn_zero inn_zero 0 20n
rsp_zero inp_zero 0 1g
rsn_zero inn_zero 0 1g
csp_zero inp_zero 0 0.25p
csn_zero inn_zero 0 0.25p

iref_zero 0 iref_zero pwl(0 0 1u 0 1.005u 100n)
rref_zero iref_zero 0 1g
cref_zero iref_zero 0 1p

xzero avdd_zero 0 inp_zero inn_zero iref_zero clk_zero en_zero rst_zero dout_zero ovl_zero hazlo_modulator
xload_zero 0 dout_zero 0 0 dvdd dvdd qload_zero sky130_fd_sc_hd__dfxtp_1
cdout_zero dout_zero 0 20f

* ------------------------------------------------------------------------------
* Modulator at +40 nA, DOUT forced high during RST
* ------------------------------------------------------------------------------
rclk_one clk_src clk_one 1k
ren_one  en_src  en_one  1k
rrst_one rst_src rst_one 1k

isp_one 0 inp_one 20n
isn_one inn_one 0 20n
rsp_one inp_one 0 1g
rsn_one inn_one 0 1g
csp_one inp_one 0 0.25p
csn_one inn_one 0 0.25p

iref_one 0 iref_one pwl(0 0 1u 0 1.005u 100n)
rref_one iref_one 0 1g
cref_one iref_one 0 1p

xone avdd_one 0 inp_one inn_one iref_one clk_one en_one rst_one dout_one ovl_one hazlo_modulator
xload_one 0 dout_one 0 0 dvdd dvdd qload_one sky130_fd_sc_hd__dfxtp_1
cdout_one dout_one 0 20f

* bench-only force on the output latch while RST is high
vforce force_high 0 {vdd}
sforce xone.xcmp.bit force_high rst_src 0 swforce
.model swforce sw(vt={vdd/2} vh=0.01 ron=100 roff=1e15)

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* At the default reltol the solver now and then resolves the comparator's
* regeneration the wrong way (once with 59 mV at its input), so the
* modulator benches run ten times tighter.
.option method=gear klu reltol=1e-4
.control
set num_threads=1
set numdgt=12
save v(clk_zero) v(dout_zero) v(dout_one) v(xzero.q) v(xone.q) v(xzero.x1p) v(xzero.x1n) v(xzero.x2p) v(xzero.x2n) v(xone.x1p) v(xone.x1n) v(xone.x2p) v(xone.x2n) v(inp_zero) v(inn_zero) v(inp_one) v(inn_one)
save v(xzero.xlf.g00p) v(xzero.xlf.g00n) v(xzero.xlf.g10bp) v(xzero.xlf.g10bn) v(xzero.xlf.g10op) v(xzero.xlf.g10on) v(xzero.xlf.g20bp) v(xzero.xlf.g20bn) v(xzero.xlf.g20op) v(xzero.xlf.g20on) v(xzero.xlf.g21bp) v(xzero.xlf.g21bn) v(xzero.xlf.g21op) v(xzero.xlf.g21on) v(xzero.xcmfb.gc1b) v(xzero.xcmfb.gc1p) v(xzero.xcmfb.gc1n) v(xzero.xcmfb.gc2b) v(xzero.xcmfb.gc2p) v(xzero.xcmfb.gc2n)
save v(xone.xlf.g00p) v(xone.xlf.g00n) v(xone.xlf.g10bp) v(xone.xlf.g10bn) v(xone.xlf.g10op) v(xone.xlf.g10on) v(xone.xlf.g20bp) v(xone.xlf.g20bn) v(xone.xlf.g20op) v(xone.xlf.g20on) v(xone.xlf.g21bp) v(xone.xlf.g21bn) v(xone.xlf.g21op) v(xone.xlf.g21on) v(xone.xcmfb.gc1b) v(xone.xcmfb.gc1p) v(xone.xcmfb.gc1n) v(xone.xcmfb.gc2b) v(xone.xcmfb.gc2p) v(xone.xcmfb.gc2n)
tran 100n 3.665m
meas tran release_zero_inp_v find v(inp_zero) at=51u
meas tran release_zero_inn_v find v(inn_zero) at=51u
meas tran release_zero_g00p_v find v(xzero.xlf.g00p) at=51u
meas tran release_zero_g00n_v find v(xzero.xlf.g00n) at=51u
meas tran release_zero_g10bp_v find v(xzero.xlf.g10bp) at=51u
meas tran release_zero_g10bn_v find v(xzero.xlf.g10bn) at=51u
meas tran release_zero_g10op_v find v(xzero.xlf.g10op) at=51u
meas tran release_zero_g10on_v find v(xzero.xlf.g10on) at=51u
meas tran release_zero_g20bp_v find v(xzero.xlf.g20bp) at=51u
meas tran release_zero_g20bn_v find v(xzero.xlf.g20bn) at=51u
meas tran release_zero_g20op_v find v(xzero.xlf.g20op) at=51u
meas tran release_zero_g20on_v find v(xzero.xlf.g20on) at=51u
meas tran release_zero_g21bp_v find v(xzero.xlf.g21bp) at=51u
meas tran release_zero_g21bn_v find v(xzero.xlf.g21bn) at=51u
meas tran release_zero_g21op_v find v(xzero.xlf.g21op) at=51u
meas tran release_zero_g21on_v find v(xzero.xlf.g21on) at=51u
meas tran release_zero_gc1b_v find v(xzero.xcmfb.gc1b) at=51u
meas tran release_zero_gc1p_v find v(xzero.xcmfb.gc1p) at=51u
meas tran release_zero_gc1n_v find v(xzero.xcmfb.gc1n) at=51u
meas tran release_zero_gc2b_v find v(xzero.xcmfb.gc2b) at=51u
meas tran release_zero_gc2p_v find v(xzero.xcmfb.gc2p) at=51u
meas tran release_zero_gc2n_v find v(xzero.xcmfb.gc2n) at=51u
meas tran release_one_inp_v find v(inp_one) at=51u
meas tran release_one_inn_v find v(inn_one) at=51u
meas tran release_one_g00p_v find v(xone.xlf.g00p) at=51u
meas tran release_one_g00n_v find v(xone.xlf.g00n) at=51u
meas tran release_one_g10bp_v find v(xone.xlf.g10bp) at=51u
meas tran release_one_g10bn_v find v(xone.xlf.g10bn) at=51u
meas tran release_one_g10op_v find v(xone.xlf.g10op) at=51u
meas tran release_one_g10on_v find v(xone.xlf.g10on) at=51u
meas tran release_one_g20bp_v find v(xone.xlf.g20bp) at=51u
meas tran release_one_g20bn_v find v(xone.xlf.g20bn) at=51u
meas tran release_one_g20op_v find v(xone.xlf.g20op) at=51u
meas tran release_one_g20on_v find v(xone.xlf.g20on) at=51u
meas tran release_one_g21bp_v find v(xone.xlf.g21bp) at=51u
meas tran release_one_g21bn_v find v(xone.xlf.g21bn) at=51u
meas tran release_one_g21op_v find v(xone.xlf.g21op) at=51u
meas tran release_one_g21on_v find v(xone.xlf.g21on) at=51u
meas tran release_one_gc1b_v find v(xone.xcmfb.gc1b) at=51u
meas tran release_one_gc1p_v find v(xone.xcmfb.gc1p) at=51u
meas tran release_one_gc1n_v find v(xone.xcmfb.gc1n) at=51u
meas tran release_one_gc2b_v find v(xone.xcmfb.gc2b) at=51u
meas tran release_one_gc2p_v find v(xone.xcmfb.gc2p) at=51u
meas tran release_one_gc2n_v find v(xone.xcmfb.gc2n) at=51u
* states at the end of RST
meas tran release_zero_x1p_v find v(xzero.x1p) at=51u
meas tran release_zero_x1n_v find v(xzero.x1n) at=51u
meas tran release_zero_x2p_v find v(xzero.x2p) at=51u
meas tran release_zero_x2n_v find v(xzero.x2n) at=51u
meas tran release_one_x1p_v find v(xone.x1p) at=51u
meas tran release_one_x1n_v find v(xone.x1n) at=51u
meas tran release_one_x2p_v find v(xone.x2p) at=51u
meas tran release_one_x2n_v find v(xone.x2n) at=51u
set wr_singlescale
set wr_vecnames
wrdata stream.txt v(clk_zero) v(dout_zero) v(dout_one) v(xzero.q) v(xone.q)
.endc

.end
