// ----------------------------------------------------------------------------
// fujor_counter.sv    Divider edge counter and toggle copy
// ----------------------------------------------------------------------------

`timescale 1ps / 1ps

module fujor_counter #(
    parameter int WIDTH = 10
) (
    input  logic             clk,
    input  logic             rst_n,
    output logic [WIDTH-1:0] count_gray,
    output logic             toggle
);

    logic [WIDTH-1:0] count;
    logic [WIDTH-1:0] count_next;

    // ------------------------------------------------------------------------
    // Free-running count
    // ------------------------------------------------------------------------
    // The count wraps and the reference side works on differences of two
    // readings, so the window is opened and closed there and needs no enable
    // crossing. The Gray copy is registered so that exactly one bit moves on
    // each edge, and any reading taken across an edge is off by one at most.

    assign count_next = count + 1'b1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count      <= '0;
            count_gray <= '0;
            toggle     <= 1'b0;
        end else begin
            count      <= count_next;
            count_gray <= count_next ^ (count_next >> 1);
            toggle     <= !toggle;
        end
    end

endmodule
