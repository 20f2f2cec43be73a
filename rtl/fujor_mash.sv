// ----------------------------------------------------------------------------
// fujor_mash.sv    8-bit MASH 1-1-1 with LFSR dither
// ----------------------------------------------------------------------------

`timescale 1ps / 1ps

module fujor_mash (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [4:0] L,
    input  logic [7:0] K,
    input  logic       dither_en,
    output logic [4:0] modulus
);

    // The divider needs a legal modulus before the first edge, so reset
    // loads the nominal integer ratio rather than zero.
    localparam logic [4:0] RESET_MODULUS = 5'd14;

    logic       integer_mode;
    logic       dither;
    logic       carry_in;

    logic [7:0] error1, error2, error3;
    logic [8:0] sum1, sum2, sum3;
    logic       carry1, carry2, carry3;
    logic       carry2_last, carry3_last, carry3_before;

    logic [2:0] rise;
    logic [1:0] fall;
    logic [4:0] modulus_next;

    assign integer_mode = (K == 8'd0);

    // ------------------------------------------------------------------------
    // Dither source
    // ------------------------------------------------------------------------

    fujor_lfsr lfsr (
        .clk    (clk),
        .rst_n  (rst_n),
        .enable (dither_en && !integer_mode),
        .dither (dither)
    );

    assign carry_in = dither_en && dither;

    // ------------------------------------------------------------------------
    // Accumulators
    // ------------------------------------------------------------------------
    // The LFSR bit enters the second stage as its carry-in, so the dither is
    // shaped to first order and the mean ratio is kept.

    assign sum1 = {1'b0, error1} + {1'b0, K};
    assign sum2 = {1'b0, error2} + {1'b0, sum1[7:0]} + {8'd0, carry_in};
    assign sum3 = {1'b0, error3} + {1'b0, sum2[7:0]};

    assign carry1 = sum1[8];
    assign carry2 = sum2[8];
    assign carry3 = sum3[8];

    // ------------------------------------------------------------------------
    // Noise cancellation
    // ------------------------------------------------------------------------
    // y = c1 + (1 - z^-1) c2 + (1 - z^-1)^2 c3, split into its positive and
    // negative terms so that no signed arithmetic is needed.

    assign rise = 3'(carry1) + 3'(carry2) + 3'(carry3) + 3'(carry3_before);
    assign fall = 2'(carry2_last) + {carry3_last, 1'b0};

    assign modulus_next = L + 5'(rise) - 5'(fall);

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            error1        <= '0;
            error2        <= '0;
            error3        <= '0;
            carry2_last   <= 1'b0;
            carry3_last   <= 1'b0;
            carry3_before <= 1'b0;
            modulus       <= RESET_MODULUS;
        end else if (integer_mode) begin
            error1        <= '0;
            error2        <= '0;
            error3        <= '0;
            carry2_last   <= 1'b0;
            carry3_last   <= 1'b0;
            carry3_before <= 1'b0;
            modulus       <= L;
        end else begin
            error1        <= sum1[7:0];
            error2        <= sum2[7:0];
            error3        <= sum3[7:0];
            carry2_last   <= carry2;
            carry3_last   <= carry3;
            carry3_before <= carry3_last;
            modulus       <= modulus_next;
        end
    end

endmodule
