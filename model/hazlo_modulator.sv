// -----------------------------------------------------------------------------
// hazlo_modulator.sv   Real-number model of the HAZLO modulator
// -----------------------------------------------------------------------------
// The loop filter follows the Farshidi paper, Section III, equation (27), in
// expanded currents: each half's state current I_X is i_r exp(w dV / n U_T),
// where i_r is the input node current at the release of RST and dV the
// state's voltage from V_S. Every constant comes from a transistor testbench
// at the corner that is modelled.

`timescale 1ns / 1ps

module hazlo_modulator #(
    // clock and integration
    parameter real    PERIOD           = 10e-6,    // s
    parameter int     STEPS            = 250,      // Euler steps a period

    // input nodes and DAC
    parameter real    I_B0             = 60e-9,    // A, bias into each node
    parameter real    I_DAC_ZERO       = 100e-9,   // A, into INP with DOUT = 0
    parameter real    I_DAC_ONE        = 100e-9,   // A, into INN with DOUT = 1
    parameter real    I_OFFSET         = 0.0,      // A, input-referred
    parameter real    DAC_ZERO_SLOPE   = 0.0,      // I_DAC_ZERO change per FS of input
    parameter real    DAC_ONE_SLOPE    = 0.0,      // I_DAC_ONE change per FS of input
    parameter real    K_NODE           = 165e-15,  // A s, C_node n U_T / w
    parameter real    I_T10            = 50e-9,    // A, G10 bias
    parameter real    K_MIRROR         = 48e-15,   // A s, G10 output mirror diode
    parameter real    TAU_MIRROR       = 0.5e-6,   // s, G10 output mirror, fixed part

    // loop filter
    parameter real    T1               = 12e-6,    // s, first integrator
    parameter real    T2               = 86e-6,    // s, second integrator
    parameter real    DIRECT           = 2.33,     // I_T20 / I_T21
    parameter real    CMFB1            = 1.0,      // I_C1 / I_T10
    parameter real    CMFB2            = 3.33,     // I_C2 / I_T21
    parameter real    LEAK             = 0.0,      // first state, per period
    parameter real    CURVE2           = 0.0,      // transfer, 2nd order per FS
    parameter real    CURVE3           = 0.0,      // transfer, 3rd order per FS^2
    parameter real    FULL_SCALE       = 100e-9,   // A
    parameter real    LIMIT1           = 3.0,      // ln(I_X1 / i_r) at the edge
    parameter real    LIMIT2           = 3.0,      // ln(I_X2 / i_r) at the edge

    // quantiser, noise and overload
    parameter real    T_D              = 80e-9,    // s, CLK to DAC edge
    parameter real    NOISE_DENSITY    = 0.0,      // A/sqrt(Hz), input-referred
    parameter longint SEED             = 1,
    parameter int     OVERLOAD_RUN     = 56,
    parameter int     OVERLOAD_PERIODS = 5
) (
    input  real  i_in,      // A, I(INP) - I(INN)
    input  logic clk,
    input  logic en,
    input  logic rst,
    output logic dout,
    output logic ovl
);

    localparam real STEP = PERIOD / STEPS;

    // node, mirror and state currents of each half
    real i_node_p, i_node_n;
    real i_diode_p, i_diode_n, i_mirror_p, i_mirror_n;
    real i_x1p, i_x1n, i_x2p, i_x2n;
    real i_reset;
    real noise;

    // reset: CLR holds the gates, TIE holds the states until a CLK edge
    logic clear;
    logic tied;
    logic clearing;
    assign clear = rst || clearing || !en;

    // -------------------------------------------------------------------------
    // Noise source
    // -------------------------------------------------------------------------
    // xorshift64* with Box-Muller, so that a seed gives the same sequence in
    // every simulator
    longint unsigned state = (SEED == 0) ? 64'h9e3779b97f4a7c15 : SEED;

    function automatic real uniform();
        state ^= state >> 12;
        state ^= state << 25;
        state ^= state >> 27;
        return ((state * 64'h2545f4914f6cdd1d) >> 11) * (1.0 / 9007199254740992.0);
    endfunction

    function automatic real gaussian();
        real u1, u2;
        u1 = uniform();
        u2 = uniform();
        if (u1 < 1e-300) u1 = 1e-300;
        return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction

    // one sample a period, held: white to well above the band
    always @(posedge clk)
        noise <= NOISE_DENSITY * $sqrt(1.0 / (2.0 * PERIOD)) * gaussian();

    // -------------------------------------------------------------------------
    // Comparator, latch and DAC
    // -------------------------------------------------------------------------
    logic decision;

    always @(posedge clk) begin
        decision = en && !tied && (i_x2p > i_x2n);
        dout <= #(T_D * 1e9) decision;
    end

    always @(negedge en)
        dout <= 1'b0;

    // -------------------------------------------------------------------------
    // Reset sequence
    // -------------------------------------------------------------------------
    always @(posedge clk or posedge clear)
        if (clear) tied <= 1'b1;
        else       tied <= 1'b0;

    // -------------------------------------------------------------------------
    // Overload detector
    // -------------------------------------------------------------------------
    int run;
    int cleared;
    logic last;

    always @(negedge clk or negedge en)
        if (!en) begin
            run      <= 0;
            cleared  <= 0;
            clearing <= 1'b0;
            ovl      <= 1'b0;
        end else if (clearing) begin
            run <= 0;
            if (cleared + 1 >= OVERLOAD_PERIODS) begin
                clearing <= 1'b0;
                ovl      <= 1'b0;
            end
            cleared <= cleared + 1;
        end else if (rst) begin
            run <= 0;
        end else begin
            last <= dout;
            if (run > 0 && dout == last) begin
                if (run + 1 >= OVERLOAD_RUN) begin
                    clearing <= 1'b1;
                    ovl      <= 1'b1;
                    cleared  <= 0;
                end
                run <= run + 1;
            end else begin
                run <= 1;
            end
        end

    // -------------------------------------------------------------------------
    // Loop filter
    // -------------------------------------------------------------------------
    real sense_p, sense_n, dac_zero, dac_one, rate;
    real delta, curve, feed_p, feed_n;
    real d_x1p, d_x1n, d_x2p, d_x2n;
    real growth;

    // diode node: K dI/dt = I (I_source - I), solved exactly over a step
    function automatic real logistic(input real current, input real source, input real constant);
        real target;
        target = (source > 1e-15) ? source : 1e-15;
        return target / (1.0 + (target / current - 1.0) * $exp(-target * STEP / constant));
    endfunction

    function automatic real limit(input real current, input real bound);
        real low, high;
        low  = i_reset * $exp(-bound);
        high = i_reset * $exp(bound);
        return (current < low) ? low : ((current > high) ? high : current);
    endfunction

    initial begin
        i_reset    = I_B0 + 0.5 * (I_DAC_ZERO + I_DAC_ONE) / 2.0;
        i_node_p   = i_reset;
        i_node_n   = i_reset;
        i_diode_p  = I_T10;
        i_diode_n  = I_T10;
        i_mirror_p = I_T10;
        i_mirror_n = I_T10;
        i_x1p      = i_reset;
        i_x1n      = i_reset;
        i_x2p      = i_reset;
        i_x2n      = i_reset;
        noise      = 0.0;
        dout       = 1'b0;
        ovl        = 1'b0;
        clearing   = 1'b0;
        tied       = 1'b1;
        run        = 0;
        cleared    = 0;
        last       = 1'b0;
        growth     = -$ln(1.0 - LEAK);

        forever begin
            #(STEP * 1e9);

            // currents fed into each node
            dac_zero = I_DAC_ZERO * (1.0 + DAC_ZERO_SLOPE * i_in / FULL_SCALE);
            dac_one  = I_DAC_ONE * (1.0 + DAC_ONE_SLOPE * i_in / FULL_SCALE);
            sense_p  = I_B0 + 0.5 * (i_in + I_OFFSET + noise) + (dout ? 0.0 : dac_zero);
            sense_n  = I_B0 - 0.5 * (i_in + I_OFFSET + noise) + (dout ? dac_one : 0.0);
            if (tied) begin
                sense_p = 0.5 * (sense_p + sense_n);
                sense_n = sense_p;
            end

            i_node_p = logistic(i_node_p, sense_p, K_NODE);
            i_node_n = logistic(i_node_n, sense_n, K_NODE);

            // G10 output I_T10 I_in / I_X1 through its mirror: a diode like
            // the input node, then a fixed lag
            i_diode_p  = logistic(i_diode_p, I_T10 * i_node_p / i_x1p, K_MIRROR);
            i_diode_n  = logistic(i_diode_n, I_T10 * i_node_n / i_x1n, K_MIRROR);
            rate       = 1.0 - $exp(-STEP / TAU_MIRROR);
            i_mirror_p += rate * (i_diode_p - i_mirror_p);
            i_mirror_n += rate * (i_diode_n - i_mirror_n);

            if (clear || tied) begin
                // gates and states take the tied node current as their zero
                if (clear) i_reset = i_node_p;
                i_diode_p  = I_T10 * i_node_p / i_reset;
                i_diode_n  = I_T10 * i_node_n / i_reset;
                i_mirror_p = i_diode_p;
                i_mirror_n = i_diode_n;
                i_x1p      = i_reset;
                i_x1n      = i_reset;
                i_x2p      = i_reset;
                i_x2n      = i_reset;
            end else begin
                // G10 input transfer: measured curvature on the difference
                delta  = i_mirror_p - i_mirror_n;
                curve  = CURVE2 * delta * delta / FULL_SCALE
                       + CURVE3 * delta * delta * delta / (FULL_SCALE * FULL_SCALE);
                feed_p = i_mirror_p * i_x1p / I_T10 + 0.5 * curve;
                feed_n = i_mirror_n * i_x1n / I_T10 - 0.5 * curve;

                // T1 dI_X1/dt = I_in - CMFB1 I_X1p I_X1n / i_r, leak on the difference
                d_x1p = (feed_p - CMFB1 * i_x1p * i_x1n / i_reset) / T1
                      - 0.5 * growth * i_x1p * $ln(i_x1p / i_x1n) / PERIOD;
                d_x1n = (feed_n - CMFB1 * i_x1p * i_x1n / i_reset) / T1
                      - 0.5 * growth * i_x1n * $ln(i_x1n / i_x1p) / PERIOD;

                // T2 dI_X2/dt = DIRECT I_in + I_X1 - CMFB2 I_X2p I_X2n / i_r
                d_x2p = (DIRECT * i_node_p + i_x1p - CMFB2 * i_x2p * i_x2n / i_reset) / T2;
                d_x2n = (DIRECT * i_node_n + i_x1n - CMFB2 * i_x2p * i_x2n / i_reset) / T2;

                i_x1p = limit(i_x1p + STEP * d_x1p, LIMIT1);
                i_x1n = limit(i_x1n + STEP * d_x1n, LIMIT1);
                i_x2p = limit(i_x2p + STEP * d_x2p, LIMIT2);
                i_x2n = limit(i_x2n + STEP * d_x2n, LIMIT2);
            end
        end
    end

endmodule
