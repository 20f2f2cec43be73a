// ----------------------------------------------------------------------------
// fujor_sync_aperture.sv    Synchroniser model with an unresolved aperture
// ----------------------------------------------------------------------------

`timescale 1ps / 1ps

// Bench model of fujor_sync, compiled in its place by the logic bench. The
// plant places every divider edge exactly, while on silicon the edge reaches
// the first stage through the divider's buffer and the logic's clock trees,
// whose skew the plant does not know. A bit that moves within APERTURE of its
// sampling edge is therefore taken at random as its old or its new value.
// The first stage settles APERTURE after the edge, well at_edge the second
// stage reads it half or one period later.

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

    localparam longint APERTURE = 100;

    logic [WIDTH-1:0] first;
    logic [WIDTH-1:0] seen;
    longint           moved [WIDTH];
    integer           seed = 1;

    initial begin
        seen = async_in;
        for (int i = 0; i < WIDTH; i++)
            moved[i] = -1_000_000;
    end

    // ------------------------------------------------------------------------
    // Input history
    // ------------------------------------------------------------------------

    always @(async_in) begin
        for (int i = 0; i < WIDTH; i++)
            if (async_in[i] !== seen[i])
                moved[i] = $time;
        seen = async_in;
    end

    // ------------------------------------------------------------------------
    // First stage
    // ------------------------------------------------------------------------

    task automatic capture;
        logic [WIDTH-1:0] at_edge;
        logic [WIDTH-1:0] taken;
        longint           sampled_at;

        sampled_at = $time;
        at_edge    = async_in;
        #(APERTURE);
        taken = async_in;
        for (int i = 0; i < WIDTH; i++)
            if (sampled_at - moved[i] < APERTURE || at_edge[i] !== taken[i] || moved[i] > sampled_at)
                taken[i] = ($random(seed) & 1) ? at_edge[i] : ~at_edge[i];
        if (rst_n)
            first = taken;
    endtask

    always @(negedge rst_n)
        first = RESET_VALUE;

    generate
        if (FALL_FIRST) begin : falling
            always @(negedge clk)
                if (rst_n)
                    capture();
        end else begin : rising
            always @(posedge clk)
                if (rst_n)
                    capture();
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
