// ------------------------------------------------------------------------------
// overload_tb.sv   Self-checking testbench of the overload detector
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module overload_tb;

    localparam int  RUN_LIMIT     = 48;
    localparam int  CLEAR_PERIODS = 5;
    localparam real PERIOD        = 10000.0;
    localparam real DOUT_DELAY    = 100.0;
    localparam real SAMPLE_DELAY  = 1000.0;
    localparam real SETTLE        = 10.0;

    logic clk  = 1'b0;
    logic en;
    logic rst;
    logic dout = 1'b0;
    logic rst_int;
    logic ovl;

    hazlo_overload #(
        .RUN_LIMIT     (RUN_LIMIT),
        .CLEAR_PERIODS (CLEAR_PERIODS)
    ) dut (.*);

    // ------------------------------------------------------------------------------
    // Clock, falling edges at whole periods
    // ------------------------------------------------------------------------------

    initial begin
        #(PERIOD / 2);
        forever begin
            clk = 1'b1;
            #(PERIOD / 2);
            clk = 1'b0;
            #(PERIOD / 2);
        end
    end

    // ------------------------------------------------------------------------------
    // Results
    // ------------------------------------------------------------------------------

    int passed = 0;
    int failed = 0;

    task automatic check(input bit condition, input string message);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL  %t: %s", $realtime, message);
        end
    endtask

    // Unknown outputs from the end of the first reset
    bit watching = 1'b0;

    // Icarus gives $isunknown of a concatenation as 1, so each bit is tested alone
    function automatic bit unknown();
        return $isunknown(rst_int) || $isunknown(ovl);
    endfunction

    always @(rst_int, ovl)
        if (watching && unknown())
            check(1'b0, $sformatf("rst_int = %b, ovl = %b", rst_int, ovl));

    // ------------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------------

    // Equal bits sent in a row, as the detector sees them at falling edges
    int   sent_run  = 0;
    logic sent_last = 1'b0;

    int edges        = 0;
    int high_periods = 0;
    int rise_edge    = 0;
    int fall_edge    = 0;
    int rise_runs[$];

    // Bits of one value, DOUT_DELAY after each rising edge
    task automatic send(input logic value, input int length);
        logic previous;
        repeat (length) begin
            @(posedge clk);
            #(DOUT_DELAY);
            dout   = value;
            previous = ovl;

            @(negedge clk);
            #(SAMPLE_DELAY);
            edges++;
            sent_run  = (sent_run > 0 && value == sent_last) ? sent_run + 1 : 1;
            sent_last = value;
            check(!unknown(), "rst_int or ovl unknown at a falling edge");
            check(rst_int === (rst | ovl), "rst_int is not rst | ovl");
            high_periods += ovl;
            if (ovl && !previous) begin
                rise_runs.push_back(sent_run);
                rise_edge = edges;
            end
            if (!ovl && previous)
                fall_edge = edges;
        end
    endtask

    // Number of clears since the mark, with the run at which each one rose
    int mark = 0;

    function automatic int clears();
        return rise_runs.size() - mark;
    endfunction

    function automatic int run_at_clear(input int index);
        return rise_runs[mark + index];
    endfunction

    task automatic forget();
        mark = rise_runs.size();
    endtask

    // A pulse on rst or en between a falling and a rising edge
    task automatic pulse_rst();
        #1000;
        rst = 1'b1;
        #(SETTLE);
        check(rst_int === 1'b1, "rst_int does not follow rst at once");
        check(ovl === 1'b0, "ovl is not cleared by rst");
        #1000;
        rst = 1'b0;
        #(SETTLE);
        check(rst_int === 1'b0 && ovl === 1'b0, "rst_int or ovl high after rst");
        sent_run = 0;
    endtask

    task automatic pulse_en();
        #1000;
        en = 1'b0;
        #(SETTLE);
        check(ovl === 1'b0, "ovl is not cleared by en low");
        check(rst_int === 1'b0, "rst_int high with en low and rst low");
        #1000;
        en = 1'b1;
        #(SETTLE);
        check(rst_int === 1'b0 && ovl === 1'b0, "rst_int or ovl high after en");
        sent_run = 0;
    endtask

    // ------------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------------

    initial begin

        $timeformat(-6, 3, " us", 0);

        // Power-down and reset as on the modulator's pins
        // en and rst leave x after the start, so that the asynchronous clear sees an edge
        #1;
        en  = 1'b0;
        rst = 1'b0;
        #(SETTLE);
        check(ovl === 1'b0 && rst_int === 1'b0, "outputs not low with en low");
        #(1000 - SETTLE - 1);
        en  = 1'b1;
        rst = 1'b1;
        #(SETTLE);
        check(rst_int === 1'b1, "rst_int does not follow the first rst at once");
        #(50000 - SETTLE);
        rst = 1'b0;
        #(SETTLE);
        check(rst_int === 1'b0 && ovl === 1'b0, "outputs not low after the first reset");
        watching = 1'b1;

        // Alternating bits
        repeat (20) begin
            send(1'b1, 1);
            send(1'b0, 1);
        end
        check(clears() == 0, "clear on alternating bits");

        // Runs one short of the limit
        send(1'b1, RUN_LIMIT - 1);
        send(1'b0, RUN_LIMIT - 1);
        send(1'b1, RUN_LIMIT - 1);
        send(1'b0, 1);
        check(clears() == 0, "clear on a run one short of the limit");

        // Run of ones at the limit
        forget();
        send(1'b1, RUN_LIMIT);
        check(clears() == 1 && run_at_clear(0) == RUN_LIMIT, "no clear at the last one");
        send(1'b1, 1);
        send(1'b0, 10);
        check(clears() == 1, "second clear after the limit of ones");
        check(fall_edge - rise_edge == CLEAR_PERIODS, $sformatf("clear lasted %0d periods", fall_edge - rise_edge));

        // Run of zeros at the limit, clear length counted in high periods
        send(1'b1, 1);
        forget();
        high_periods = 0;
        send(1'b0, RUN_LIMIT);
        check(clears() == 1 && run_at_clear(0) == RUN_LIMIT, "no clear at the last zero");
        send(1'b1, 10);
        check(clears() == 1, "second clear after the limit of zeros");
        check(high_periods == CLEAR_PERIODS, $sformatf("ovl high for %0d periods", high_periods));

        // A long run restarts its count after the clear
        send(1'b0, 1);
        forget();
        send(1'b1, 110);
        check(clears() == 2, $sformatf("%0d clears in a run of 110", clears()));
        check(run_at_clear(0) == RUN_LIMIT, "first clear of a run of 110");
        check(run_at_clear(1) == 2 * RUN_LIMIT + CLEAR_PERIODS, "second clear of a run of 110");

        // rst in the middle of a run
        send(1'b0, 1);
        forget();
        send(1'b0, 20);
        pulse_rst();
        send(1'b0, RUN_LIMIT - 1);
        check(clears() == 0, "run counted across rst");
        send(1'b0, 1);
        check(clears() == 1 && run_at_clear(0) == RUN_LIMIT, "no clear at the last zero after rst");

        // rst during a clear
        send(1'b1, 10);
        send(1'b0, 1);
        forget();
        send(1'b1, RUN_LIMIT + 2);
        check(clears() == 1 && ovl === 1'b1, "no clear before rst");
        pulse_rst();
        send(1'b1, RUN_LIMIT - 1);
        check(clears() == 1, "run counted across rst during a clear");
        send(1'b1, 1);
        check(clears() == 2, "no clear at the last one after rst");

        // rst held over a long run
        send(1'b0, 10);
        forget();
        #1000;
        rst = 1'b1;
        send(1'b1, 3 * RUN_LIMIT);
        check(clears() == 0 && rst_int === 1'b1, "clear or rst_int low while rst is high");
        #1000;
        rst = 1'b0;
        sent_run = 0;
        send(1'b1, RUN_LIMIT - 1);
        check(clears() == 0, "run counted while rst was high");
        send(1'b1, 1);
        check(clears() == 1, "no clear at the last one after a long rst");

        // en low in the middle of a run and during a clear
        send(1'b0, 10);
        forget();
        send(1'b0, 25);
        pulse_en();
        send(1'b0, RUN_LIMIT - 1);
        check(clears() == 0, "run counted across en low");
        send(1'b0, 2);
        check(clears() == 1 && ovl === 1'b1, "no clear at the last zero after en");
        pulse_en();
        send(1'b0, RUN_LIMIT - 1);
        check(clears() == 1, "run counted across en low during a clear");

        $display("overload_tb: %0d passed, %0d failed", passed, failed);
        if (failed > 0)
            $fatal(1, "overload_tb failed");
        $finish;
    end

endmodule
