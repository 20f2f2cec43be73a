// ----------------------------------------------------------------------------
// divider.sv    behavioural divider counter with fujor_mash
// ----------------------------------------------------------------------------

// d_cosim with Icarus needs a timescale. 10 ps keeps the shim's time reversal
// reports away, and it only sets when the retiming flip-flop in divider.sp sees
// the new count, never when the divider edge falls.
`timescale 10ps / 10ps

module settle_divider (
    input  wire ck,
    output wire fire,
    output wire p0,
    output wire p1,
    output wire p2,
    output wire p3,
    output wire p4
);

    // Ratio of the settling run
    localparam logic [4:0] L         = 5'd14;
    localparam logic [7:0] K         = 8'd128;
    localparam logic       DITHER_EN = 1'b1;

    // The first cycle counts the modulator's reset word, as the real divider does.
    localparam logic [4:0] FIRST     = 5'd14;

    logic       reset_n = 1'b1;
    logic [4:0] remaining;
    logic [4:0] word;
    logic [4:0] modulus;

    // Internal power-on reset. It must fall after time zero to give the
    // modulator's flip-flops an edge, and it ends long before the first clock.
    initial begin
        #1 reset_n = 1'b0;
        #2 reset_n = 1'b1;
    end

    // ------------------------------------------------------------------------
    // Counter
    // ------------------------------------------------------------------------
    // remaining counts the oscillator edges left in this cycle. fire is high
    // for the last one, so the flip-flop outside gives the divider edge on the
    // edge that ends the cycle.

    always_ff @(posedge ck or negedge reset_n) begin
        if (!reset_n) begin
            remaining <= FIRST;
            word      <= FIRST;
        end else if (remaining == 5'd1) begin
            remaining <= modulus;
            word      <= modulus;
        end else begin
            remaining <= remaining - 5'd1;
        end
    end

    assign fire = (remaining == 5'd1);

    // ------------------------------------------------------------------------
    // Modulator
    // ------------------------------------------------------------------------
    // Clocked one oscillator period ahead of the divider edge, so the next
    // word is ready when the counter reloads.

    fujor_mash mash (
        .clk       (fire),
        .rst_n     (reset_n),
        .L         (L),
        .K         (K),
        .dither_en (DITHER_EN),
        .modulus   (modulus)
    );

    assign {p4, p3, p2, p1, p0} = word;

endmodule
