// -----------------------------------------------------------------------------
// cic_bench.sv   Self-checking testbench of the CIC decimator
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module cic_bench;

    localparam real PERIOD = 10000.0;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        bit_in = 1'b0;
    logic [18:0] data;
    logic        valid;

    hazlo_cic dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .bit_in (bit_in),
        .data   (data),
        .valid  (valid)
    );

    always #(PERIOD / 2) clk = ~clk;

    bit          stream[$];
    logic [18:0] expected[$];
    int          reset_bit    = -1;
    int          reset_cycles = 3;
    int          words        = 0;
    int          mismatches   = 0;
    int          unknown      = 0;
    bit          released     = 1'b0;

    // -------------------------------------------------------------------------
    // Input files
    // -------------------------------------------------------------------------

    task automatic read_files;
        string path;
        int    channel, status, value;

        if (!$value$plusargs("bits=%s", path))
            $fatal(1, "no +bits=FILE given");
        channel = $fopen(path, "r");
        if (channel == 0)
            $fatal(1, "cannot open %0s", path);
        while (1) begin
            status = $fscanf(channel, "%d\n", value);
            if (status != 1)
                break;
            if (value != 0 && value != 1)
                $fatal(1, "%0s: %0d is not a bit", path, value);
            stream.push_back(value[0]);
        end
        if (!$feof(channel))
            $fatal(1, "%0s: unreadable line after bit %0d", path, stream.size());
        $fclose(channel);

        if (!$value$plusargs("expected=%s", path))
            $fatal(1, "no +expected=FILE given");
        channel = $fopen(path, "r");
        if (channel == 0)
            $fatal(1, "cannot open %0s", path);
        while (1) begin
            status = $fscanf(channel, "%d\n", value);
            if (status != 1)
                break;
            expected.push_back(value[18:0]);
        end
        if (!$feof(channel))
            $fatal(1, "%0s: unreadable line after word %0d", path, expected.size());
        $fclose(channel);

        if (stream.size() == 0 || expected.size() == 0)
            $fatal(1, "empty input: %0d bits, %0d words", stream.size(), expected.size());
    endtask

    // -------------------------------------------------------------------------
    // Output checks
    // -------------------------------------------------------------------------

    function automatic int unknown_bits;
        int count = 0;
        for (int index = 0; index < 19; index++)
            if ($isunknown(data[index]))
                count++;
        if ($isunknown(valid))
            count++;
        return count;
    endfunction

    // Outputs are read at the falling edge, half a period after they change.
    always @(negedge clk) begin
        if (released && rst_n) begin
            unknown += unknown_bits();
            if (valid === 1'b1) begin
                if (words >= expected.size()) begin
                    $display("extra word %0d: %0d", words + 1, data);
                    mismatches++;
                end else if (data !== expected[words]) begin
                    $display("word %0d: %0d, expected %0d", words + 1, data, expected[words]);
                    mismatches++;
                end
                words++;
            end
        end
    end

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------

    // Bit n is applied at a falling edge and taken by the next rising edge.
    // Resets end an eighth of a period after a falling edge. A reset at bit J
    // falls at the same point, so bits J to J + reset_cycles - 1 are lost and
    // the next word starts at the bit after.
    initial begin
        read_files();
        void'($value$plusargs("reset_bit=%d", reset_bit));
        void'($value$plusargs("reset_cycles=%d", reset_cycles));
        if (reset_bit != -1 && (reset_bit < 1 || reset_cycles < 1 || reset_bit + reset_cycles >= stream.size()))
            $fatal(1, "reset at bit %0d for %0d cycles does not fit the %0d bits",
                   reset_bit, reset_cycles, stream.size());

        repeat (2) @(negedge clk);
        for (int index = 0; index < stream.size(); index++) begin
            @(negedge clk);
            bit_in = stream[index];
            if (index == 0) begin
                #(PERIOD / 8) rst_n = 1'b1;
                #1 unknown += unknown_bits();
                released = 1'b1;
            end
            if (index == reset_bit) begin
                #(PERIOD / 8) rst_n = 1'b0;
                repeat (reset_cycles) @(negedge clk) bit_in = stream[++index];
                #(PERIOD / 8) rst_n = 1'b1;
                #1 unknown += unknown_bits();
            end
        end
        @(negedge clk);
        @(negedge clk);

        if (words < expected.size()) begin
            $display("%0d words missing", expected.size() - words);
            mismatches += expected.size() - words;
        end
        $display("bits = %0d", stream.size());
        $display("words = %0d", words);
        $display("mismatches = %0d", mismatches);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
