// -----------------------------------------------------------------------------
// hazlo_model_bench.sv   Stimulus and bit record for the model
// -----------------------------------------------------------------------------
// The sources follow the transistor testbenches: CLK rises first at 5 us, EN
// and RST rise together at 1 us, RST falls at 51 us and the sensor current
// flows from t = 0. Every model constant is a parameter set by the compiler
// command line (iverilog -P), so one build serves one corner.

`timescale 1ns / 1ps

module hazlo_model_bench;

    // stimulus
    parameter real   LEVEL     = 0.0;          // A, DC part of I(INP) - I(INN)
    parameter real   AMPLITUDE = 0.0;          // A, sine peak
    parameter real   FREQUENCY = 122.0703125;  // Hz
    parameter int    PERIODS   = 366;          // falling CLK edges recorded after EN
    parameter string BITS      = "dout.bits";  // DOUT at each falling edge
    parameter string WAVE      = "";           // time, CLK and DOUT, as ngspice's wrdata

    // model constants, passed through
    parameter real    I_B0          = 60e-9;
    parameter real    I_DAC_ZERO    = 100e-9;
    parameter real    I_DAC_ONE     = 100e-9;
    parameter real    I_OFFSET      = 0.0;
    parameter real    DAC_ZERO_SLOPE = 0.0;
    parameter real    DAC_ONE_SLOPE  = 0.0;
    parameter real    K_NODE        = 165e-15;
    parameter real    I_T10         = 50e-9;
    parameter real    K_MIRROR      = 48e-15;
    parameter real    TAU_MIRROR    = 0.5e-6;
    parameter real    T1            = 12e-6;
    parameter real    T2            = 86e-6;
    parameter real    DIRECT        = 2.33;
    parameter real    CMFB1         = 1.0;
    parameter real    CMFB2         = 3.33;
    parameter real    LEAK          = 0.0;
    parameter real    CURVE2        = 0.0;
    parameter real    CURVE3        = 0.0;
    parameter real    LIMIT1        = 3.0;
    parameter real    LIMIT2        = 3.0;
    parameter real    T_D           = 80e-9;
    parameter real    NOISE_DENSITY = 0.0;
    parameter longint SEED          = 1;

    localparam real PERIOD = 10e-6;
    localparam real VDD    = 1.8;

    real  i_in;
    logic clk = 1'b0;
    logic en  = 1'b0;
    logic rst = 1'b0;
    logic dout, ovl;

    hazlo_modulator #(
        .I_B0(I_B0), .I_DAC_ZERO(I_DAC_ZERO), .I_DAC_ONE(I_DAC_ONE), .I_OFFSET(I_OFFSET),
        .DAC_ZERO_SLOPE(DAC_ZERO_SLOPE), .DAC_ONE_SLOPE(DAC_ONE_SLOPE),
        .K_NODE(K_NODE), .I_T10(I_T10), .K_MIRROR(K_MIRROR), .TAU_MIRROR(TAU_MIRROR), .T1(T1), .T2(T2), .DIRECT(DIRECT),
        .CMFB1(CMFB1), .CMFB2(CMFB2), .LEAK(LEAK), .CURVE2(CURVE2), .CURVE3(CURVE3),
        .LIMIT1(LIMIT1), .LIMIT2(LIMIT2), .T_D(T_D), .NOISE_DENSITY(NOISE_DENSITY), .SEED(SEED)
    ) dut (
        .i_in(i_in), .clk(clk), .en(en), .rst(rst), .dout(dout), .ovl(ovl)
    );

    // -------------------------------------------------------------------------
    // Clock and controls
    // -------------------------------------------------------------------------
    initial begin
        #5000;
        forever begin
            clk = 1'b1;
            #5000;
            clk = 1'b0;
            #5000;
        end
    end

    initial begin
        #1000;
        en  = 1'b1;
        rst = 1'b1;
        #50000;
        rst = 1'b0;
    end

    // sensor current, updated every 40 ns
    initial begin
        forever begin
            i_in = LEVEL + AMPLITUDE * $sin(6.283185307179586 * FREQUENCY * $realtime * 1e-9);
            #40;
        end
    end

    // -------------------------------------------------------------------------
    // Record
    // -------------------------------------------------------------------------
    int bits_file, wave_file, count, overloads;

    initial begin
        bits_file = $fopen(BITS, "w");
        if (bits_file == 0) $fatal(1, "cannot write %s", BITS);
        wave_file = 0;
        if (WAVE != "") begin
            wave_file = $fopen(WAVE, "w");
            if (wave_file == 0) $fatal(1, "cannot write %s", WAVE);
            $fdisplay(wave_file, "time v(clk) v(dout)");
        end
        count     = 0;
        overloads = 0;
    end

    // wave rows at the middle of each half period, between the edges
    always begin
        #2500;
        if (wave_file != 0)
            $fdisplay(wave_file, "%.9e %.3f %.3f", $realtime * 1e-9, clk ? VDD : 0.0, dout ? VDD : 0.0);
        #2500;
    end

    always @(posedge ovl)
        overloads++;

    // a record that never ends is an error, not a hang
    initial begin
        #((PERIODS + 20) * PERIOD * 1e9);
        $fatal(1, "the record did not end after %0d periods", PERIODS + 20);
    end

    always @(negedge clk)
        if (en && $realtime > 1000) begin
            $fdisplay(bits_file, "%0d", dout);
            count++;
            if (count == PERIODS) begin
                #3000;
                $fclose(bits_file);
                if (wave_file != 0) $fclose(wave_file);
                $display("periods = %0d", count);
                $display("overload_clears = %0d", overloads);
                $finish;
            end
        end

endmodule
