// -----------------------------------------------------------------------------
// hazlo_cic.sv   Third-order CIC decimator by 64
// -----------------------------------------------------------------------------

module hazlo_cic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        bit_in,
    output logic [18:0] data,
    output logic        valid
);

    // Every sum wraps at 19 bits. The output spans 0 to 64^3, which fits,
    // and the wrap of the integrators cancels in the combs.
    localparam int WIDTH = 19;

    logic [5:0]       phase;
    logic             strobe;
    logic [WIDTH-1:0] integrator_1, integrator_2, integrator_3;
    logic [WIDTH-1:0] sum_1, sum_2, sum_3;
    logic [WIDTH-1:0] delay_1, delay_2, delay_3;
    logic [WIDTH-1:0] difference_1, difference_2, difference_3;

    // -------------------------------------------------------------------------
    // Integrators, every clock
    // -------------------------------------------------------------------------

    assign sum_1 = integrator_1 + WIDTH'(bit_in);
    assign sum_2 = integrator_2 + sum_1;
    assign sum_3 = integrator_3 + sum_2;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integrator_1 <= '0;
            integrator_2 <= '0;
            integrator_3 <= '0;
        end else begin
            integrator_1 <= sum_1;
            integrator_2 <= sum_2;
            integrator_3 <= sum_3;
        end
    end

    // -------------------------------------------------------------------------
    // Decimation phase
    // -------------------------------------------------------------------------

    // The combs take the new integrator value on the edge of the 64th bit,
    // so the first word after reset holds exactly 64 bits.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            phase <= '0;
        else
            phase <= phase + 6'd1;
    end

    assign strobe = (phase == 6'd63);

    // -------------------------------------------------------------------------
    // Combs, once every 64 clocks
    // -------------------------------------------------------------------------

    assign difference_1 = sum_3 - delay_1;
    assign difference_2 = difference_1 - delay_2;
    assign difference_3 = difference_2 - delay_3;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            delay_1 <= '0;
            delay_2 <= '0;
            delay_3 <= '0;
            data    <= '0;
        end else if (strobe) begin
            delay_1 <= sum_3;
            delay_2 <= difference_1;
            delay_3 <= difference_2;
            data    <= difference_3;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            valid <= 1'b0;
        else
            valid <= strobe;
    end

endmodule
