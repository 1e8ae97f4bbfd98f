// ------------------------------------------------------------------------------
// hazlo_overload.sv   Overload detector on runs of equal DOUT bits
// ------------------------------------------------------------------------------

module hazlo_overload #(
    parameter int RUN_LIMIT     = 48,
    parameter int CLEAR_PERIODS = 5
) (
    input  logic clk,
    input  logic en,
    input  logic rst,
    input  logic dout,
    output logic rst_int,
    output logic ovl
);

    localparam int RUN_WIDTH   = $clog2(RUN_LIMIT);
    localparam int CLEAR_WIDTH = $clog2(CLEAR_PERIODS + 1);

    logic                   clear;
    logic                   last;
    logic                   same;
    logic [RUN_WIDTH-1:0]   run;
    logic [CLEAR_WIDTH-1:0] remaining;

    assign clear = rst | ~en;

    // A run of zero means that no bit has been taken since reset or a clear
    assign same = (run != '0) && (dout == last);

    // Run counter and clear
    // The registers change on the falling edge of CLK, half a period away from
    // both the DOUT edge and the rising edge at which the comparator block
    // samples its reset.
    always_ff @(negedge clk or posedge clear) begin
        if (clear) begin
            ovl       <= 1'b0;
            remaining <= '0;
            run       <= '0;
            last      <= 1'b0;
        end else if (ovl) begin
            if (remaining == '0)
                ovl <= 1'b0;
            else
                remaining <= remaining - 1'b1;
        end else if (same && run == RUN_WIDTH'(RUN_LIMIT - 1)) begin
            ovl       <= 1'b1;
            remaining <= CLEAR_WIDTH'(CLEAR_PERIODS - 1);
            run       <= '0;
        end else begin
            run  <= same ? run + 1'b1 : RUN_WIDTH'(1);
            last <= dout;
        end
    end

    // RST passes at once, because the RST pin already acts asynchronously
    assign rst_int = rst | ovl;

endmodule
