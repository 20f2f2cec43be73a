// ----------------------------------------------------------------------------
// fujor_handshake.sv    Ratio transfer from the ref to the div domain
// ----------------------------------------------------------------------------

`timescale 1ps / 1ps

module fujor_handshake #(
    parameter logic [4:0] RESET_L      = 5'd14,
    parameter logic [7:0] RESET_K      = 8'd128,
    parameter logic       RESET_DITHER = 1'b1
) (
    input  logic       ref_clk,
    input  logic       ref_rst_n,
    input  logic       load,
    input  logic [4:0] L,
    input  logic [7:0] K,
    input  logic       dither_en,
    output logic       idle,

    input  logic       div_clk,
    input  logic       div_rst_n,
    output logic [4:0] div_L,
    output logic [7:0] div_K,
    output logic       div_dither_en
);

    logic       pending;
    logic       request;
    logic       acknowledge;
    logic       acknowledge_ref;
    logic       request_div;
    logic       busy;
    logic [4:0] held_L;
    logic [7:0] held_K;
    logic       held_dither_en;

    // ------------------------------------------------------------------------
    // Reference side
    // ------------------------------------------------------------------------
    // The held copy changes only while no request is in flight, so the div
    // side always reads a settled word. An apply that arrives while busy is
    // kept pending and sent with the values in force when the request is
    // acknowledged.

    assign busy = request != acknowledge_ref;
    assign idle = !busy && !pending;

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            pending        <= 1'b0;
            request        <= 1'b0;
            held_L         <= RESET_L;
            held_K         <= RESET_K;
            held_dither_en <= RESET_DITHER;
        end else if (!busy && (pending || load)) begin
            pending        <= 1'b0;
            request        <= !request;
            held_L         <= L;
            held_K         <= K;
            held_dither_en <= dither_en;
        end else if (load) begin
            pending        <= 1'b1;
        end
    end

    fujor_sync acknowledge_sync (
        .clk      (ref_clk),
        .rst_n    (ref_rst_n),
        .async_in (acknowledge),
        .sync_out (acknowledge_ref)
    );

    // ------------------------------------------------------------------------
    // Divider side
    // ------------------------------------------------------------------------
    // L, K and dither_en load on one divider edge, so the modulator takes the
    // new ratio whole at a cycle boundary.

    fujor_sync request_sync (
        .clk      (div_clk),
        .rst_n    (div_rst_n),
        .async_in (request),
        .sync_out (request_div)
    );

    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            acknowledge   <= 1'b0;
            div_L         <= RESET_L;
            div_K         <= RESET_K;
            div_dither_en <= RESET_DITHER;
        end else if (request_div != acknowledge) begin
            acknowledge   <= request_div;
            div_L         <= held_L;
            div_K         <= held_K;
            div_dither_en <= held_dither_en;
        end
    end

endmodule
