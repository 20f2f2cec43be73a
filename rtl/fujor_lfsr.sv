// ----------------------------------------------------------------------------
// fujor_lfsr.sv    8-bit maximal-length LFSR for MASH dither
// ----------------------------------------------------------------------------

`timescale 1ps / 1ps

module fujor_lfsr (
    input  logic clk,
    input  logic rst_n,
    input  logic enable,
    output logic dither
);

    // x^8 + x^6 + x^5 + x^4 + 1, period 255
    localparam logic [7:0] SEED = 8'h01;

    logic [7:0] state;
    logic       feedback;

    assign feedback = state[7] ^ state[5] ^ state[4] ^ state[3];
    assign dither   = state[7];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            state <= SEED;
        else if (enable)
            state <= {state[6:0], feedback};
    end

endmodule
