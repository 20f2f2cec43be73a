// ----------------------------------------------------------------------------
// fujor_tracker.sv    Background trim tracking of vctrl
// ----------------------------------------------------------------------------

`timescale 1ps / 1ps

module fujor_tracker #(
    parameter int         PERSIST_CYCLES = 256,
    parameter int         SLOW_INTERVAL  = 4096,
    parameter int         FAST_INTERVAL  = 1280,
    parameter int         FAST_AFTER     = 4,
    parameter logic [6:0] MID_CODE       = 7'd64
) (
    input  logic       clk,
    input  logic       rst_n,

    input  logic       hi,
    input  logic       lo,
    input  logic       locked,
    input  logic       hold,

    input  logic       tracking_en,
    input  logic       override_en,
    input  logic [6:0] override_code,

    output logic [6:0] trim,
    output logic       at_end
);

    localparam int PERSIST_WIDTH  = $clog2(PERSIST_CYCLES + 1);
    localparam int INTERVAL_WIDTH = $clog2(SLOW_INTERVAL);
    localparam int RUN_WIDTH      = $clog2(FAST_AFTER + 1);

    localparam logic [PERSIST_WIDTH-1:0]  PERSIST_END = PERSIST_CYCLES;
    localparam logic [INTERVAL_WIDTH-1:0] SLOW_END    = SLOW_INTERVAL - 1;
    localparam logic [INTERVAL_WIDTH-1:0] FAST_END    = FAST_INTERVAL - 1;
    localparam logic [RUN_WIDTH-1:0]      RUN_END     = FAST_AFTER;

    logic                      active;
    logic                      flag_up;
    logic                      flag_down;
    logic                      flagged;
    logic                      direction;
    logic                      broken;
    logic [PERSIST_WIDTH-1:0]  held;
    logic [INTERVAL_WIDTH-1:0] since;
    logic [RUN_WIDTH-1:0]      run;
    logic                      due;
    logic                      wanted;
    logic                      blocked;

    // ------------------------------------------------------------------------
    // Decision
    // ------------------------------------------------------------------------
    // hi means vctrl is above the upper threshold, so the ring is slow and
    // the code rises, which sinks more current from the fixed branch and
    // speeds the ring. Both flags at once is no request.

    assign active    = locked && tracking_en && !override_en;
    assign flag_up   = hi && !lo;
    assign flag_down = lo && !hi;
    assign flagged   = flag_up || flag_down;
    assign broken    = !active || !flagged || (held != '0 && flag_up != direction);

    // Each step reaches the ring within about 1250 cycles through the fixed
    // branch's filter. A flag still held after FAST_AFTER slow steps means
    // vctrl started past the guard band, so the interval drops to one that
    // still lets each step land before the next is decided.
    assign due     = since >= (run == RUN_END ? FAST_END : SLOW_END);
    assign wanted  = active && flagged && held == PERSIST_END && due;
    assign blocked = flag_up ? trim == 7'd127 : trim == 7'd0;

    // ------------------------------------------------------------------------
    // Persistence, interval and run of steps
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            direction <= 1'b0;
            held      <= '0;
            since     <= '0;
            run       <= '0;
        end else begin
            direction <= flag_up;

            if (broken)
                held <= active && flagged ? PERSIST_WIDTH'(1) : '0;
            else if (held != PERSIST_END)
                held <= held + 1'b1;

            if (!active || wanted)
                since <= '0;
            else if (since != SLOW_END)
                since <= since + 1'b1;

            if (broken)
                run <= '0;
            else if (wanted && !blocked && run != RUN_END)
                run <= run + 1'b1;
        end
    end

    // ------------------------------------------------------------------------
    // Trim code
    // ------------------------------------------------------------------------
    // The override loads the code itself, so tracking resumes from it without
    // a jump when the override is released. Hold returns the code to mid-scale
    // for every search.

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim   <= MID_CODE;
            at_end <= 1'b0;
        end else begin
            at_end <= wanted && blocked;
            if (override_en)
                trim <= override_code;
            else if (hold)
                trim <= MID_CODE;
            else if (wanted && !blocked)
                trim <= flag_up ? trim + 1'b1 : trim - 1'b1;
        end
    end

endmodule
