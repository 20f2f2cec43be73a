// ----------------------------------------------------------------------------
// fujor_sync.sv    Two-stage synchroniser for levels and Gray buses
// ----------------------------------------------------------------------------

`timescale 1ps / 1ps

module fujor_sync #(
    parameter int               WIDTH       = 1,
    parameter logic [WIDTH-1:0] RESET_VALUE = '0,
    parameter bit               FALL_FIRST  = 1'b0
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] async_in,
    output logic [WIDTH-1:0] sync_out
);

    logic [WIDTH-1:0] first;

    // ------------------------------------------------------------------------
    // First stage
    // ------------------------------------------------------------------------
    // FALL_FIRST samples on the falling edge and leaves half a period for the
    // first stage to resolve. It is used for signals whose edges sit near the
    // rising edge of clk in lock, so that they are read 2 ns away from them.

    generate
        if (FALL_FIRST) begin : falling
            always_ff @(negedge clk or negedge rst_n) begin
                if (!rst_n)
                    first <= RESET_VALUE;
                else
                    first <= async_in;
            end
        end else begin : rising
            always_ff @(posedge clk or negedge rst_n) begin
                if (!rst_n)
                    first <= RESET_VALUE;
                else
                    first <= async_in;
            end
        end
    endgenerate

    // ------------------------------------------------------------------------
    // Second stage
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            sync_out <= RESET_VALUE;
        else
            sync_out <= first;
    end

endmodule
