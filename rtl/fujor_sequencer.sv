// ----------------------------------------------------------------------------
// fujor_sequencer.sv    Start-up, band search and lock detection
// ----------------------------------------------------------------------------

`timescale 1ps / 1ps

module fujor_sequencer #(
    parameter int BIAS_CYCLES   = 50,
    parameter int RING_CYCLES   = 25,
    parameter int SETTLE_CYCLES = 8,
    parameter int WINDOW_CYCLES = 64,
    parameter int GOOD_WINDOWS  = 4,
    parameter int LOCK_WINDOWS  = 10,
    parameter int ATTEMPTS      = 3,
    parameter int COUNT_WIDTH   = 10
) (
    input  logic                   clk,
    input  logic                   rst_n,

    input  logic [4:0]             L,
    input  logic [7:0]             K,
    input  logic                   override_en,
    input  logic [4:0]             override_band,
    input  logic                   applied,
    input  logic                   setting_written,
    input  logic                   transfer_idle,
    input  logic                   force_on,
    input  logic                   force_off,

    input  logic [COUNT_WIDTH-1:0] edge_count,
    input  logic                   toggle,

    output logic                   bias_en,
    output logic                   ring_en,
    output logic                   hold,
    output logic                   open_loop,
    output logic [4:0]             band,
    output logic                   locked,
    output logic                   lock_lost,
    output logic                   cal_fail,
    output logic                   searching,
    output logic                   output_en
);

    typedef enum logic [2:0] {
        START_BIAS,
        START_RING,
        SETTLE,
        COUNT,
        PRESET,
        ACQUIRE,
        LOCK,
        FAILED
    } state_t;

    localparam int TIMER_LONGEST  = BIAS_CYCLES > RING_CYCLES ? BIAS_CYCLES : RING_CYCLES;
    localparam int TIMER_WIDTH    = $clog2((TIMER_LONGEST > WINDOW_CYCLES ? TIMER_LONGEST : WINDOW_CYCLES) + 1);
    localparam int WINDOWS_WIDTH  = $clog2(LOCK_WINDOWS + 1);
    localparam int GOOD_WIDTH     = $clog2(GOOD_WINDOWS + 1);
    localparam int ATTEMPTS_WIDTH = $clog2(ATTEMPTS + 1);
    localparam int SCALED_WIDTH   = COUNT_WIDTH + 5;

    // bias_en rises one cycle after reset, so START_BIAS runs one cycle
    // longer to give BIAS_CYCLES between bias_en and ring_en
    localparam logic [TIMER_WIDTH-1:0]    BIAS_END      = BIAS_CYCLES;
    localparam logic [TIMER_WIDTH-1:0]    RING_END      = RING_CYCLES - 1;
    localparam logic [TIMER_WIDTH-1:0]    SETTLE_END    = SETTLE_CYCLES - 1;
    localparam logic [TIMER_WIDTH-1:0]    WINDOW_END    = WINDOW_CYCLES - 1;
    localparam logic [GOOD_WIDTH-1:0]     GOOD_LAST     = GOOD_WINDOWS - 1;
    localparam logic [WINDOWS_WIDTH-1:0]  WINDOWS_LAST  = LOCK_WINDOWS - 1;
    localparam logic [ATTEMPTS_WIDTH-1:0] ATTEMPTS_LAST = ATTEMPTS - 1;
    localparam logic [COUNT_WIDTH-1:0]    COUNT_LOW     = WINDOW_CYCLES - 1;
    localparam logic [COUNT_WIDTH-1:0]    COUNT_HIGH    = WINDOW_CYCLES + 1;

    localparam logic [4:0] SLOWEST_BAND   = 5'd31;
    localparam logic [4:0] FIRST_BAND     = 5'd16;
    localparam logic [2:0] LAST_BINARY    = 3'd4;
    localparam logic [2:0] FINAL_STEP     = 3'd5;
    localparam logic [2:0] NEIGHBOUR_STEP = 3'd6;

    state_t                    state, state_next, search_first;
    logic [TIMER_WIDTH-1:0]    timer;
    logic [2:0]                step;
    logic [4:0]                code;
    logic [COUNT_WIDTH-1:0]    mark;
    logic [SCALED_WIDTH-1:0]   final_error;
    logic [WINDOWS_WIDTH-1:0]  windows;
    logic [GOOD_WIDTH-1:0]     good_run;
    logic                      broken;
    logic [ATTEMPTS_WIDTH-1:0] attempts;
    logic                      toggle_last;

    logic [COUNT_WIDTH-1:0]    window_count;
    logic [SCALED_WIDTH-1:0]   scaled_count;
    logic [SCALED_WIDTH-1:0]   target;
    logic                      too_fast;
    logic [SCALED_WIDTH-1:0]   error;
    logic [2:0]                bit_index;
    logic [4:0]                decided;
    logic                      settle_end;
    logic                      window_end;
    logic                      alternation_break;
    logic                      window_in_lock;
    logic                      window_good;
    logic                      lock_found;
    logic                      lock_timeout;
    logic                      lock_broken;
    logic                      search_restart;
    logic                      search_done;
    logic                      neighbour_exists;
    logic                      preset_done;

    // ------------------------------------------------------------------------
    // Window arithmetic
    // ------------------------------------------------------------------------
    // A trial compares count·32 with 256·L + K, which is the target
    // (256·L + K)/32 without a division.

    assign window_count = edge_count - mark;
    assign scaled_count = {window_count, 5'd0};
    assign target       = SCALED_WIDTH'({L, 8'd0}) + SCALED_WIDTH'(K);
    assign too_fast     = scaled_count > target;
    assign error        = too_fast ? scaled_count - target : target - scaled_count;

    assign settle_end = timer == SETTLE_END;
    assign window_end = timer == WINDOW_END;

    // ------------------------------------------------------------------------
    // Binary search step
    // ------------------------------------------------------------------------
    // Code 0 is the fastest band. A trial that counts above the target keeps
    // its bit set, which adds capacitance.

    assign bit_index = LAST_BINARY - step;
    assign decided   = too_fast ? band : band & ~(5'd1 << bit_index);

    assign neighbour_exists = too_fast ? band != 5'd31 : band != 5'd0;

    assign search_done = state == COUNT && window_end
                         && (step == NEIGHBOUR_STEP || (step == FINAL_STEP && !neighbour_exists));

    // ------------------------------------------------------------------------
    // Lock detection
    // ------------------------------------------------------------------------
    // The toggle copy is read on the reference falling edge, away from the
    // divider edges in lock, and must change on every cycle.

    assign alternation_break = toggle == toggle_last;
    assign window_in_lock    = window_count >= COUNT_LOW && window_count <= COUNT_HIGH;
    assign window_good       = window_in_lock && !broken && !alternation_break;

    assign lock_found   = state == ACQUIRE && window_end && window_good
                          && good_run == GOOD_LAST;
    assign lock_timeout = state == ACQUIRE && window_end && !lock_found
                          && windows == WINDOWS_LAST;
    assign lock_broken  = state == LOCK && (alternation_break || (window_end && !window_in_lock));
    assign lock_lost    = lock_broken;

    assign preset_done = timer >= SETTLE_END && (transfer_idle || window_end);

    // ------------------------------------------------------------------------
    // Restart
    // ------------------------------------------------------------------------
    // An accepted apply restarts from any state after start-up. A staged write
    // restarts only a search in progress, whose target it may have changed.

    assign search_restart = (applied && state != START_BIAS && state != START_RING)
                            || (setting_written && (state == SETTLE || state == COUNT))
                            || lock_broken
                            || (lock_timeout && attempts != ATTEMPTS_LAST);

    // ------------------------------------------------------------------------
    // Next state
    // ------------------------------------------------------------------------
    // After the last failed attempt the sequencer stays in FAILED: bias and
    // ring on, hold asserted with vcp at vmid, modulus 8, the last band kept.
    // The ring then runs near its target with no loop, and only an apply or
    // a reset leaves that state.

    always_comb
        if (override_en)
            search_first = PRESET;
        else
            search_first = SETTLE;

    always_comb begin
        state_next = state;
        if (search_restart)
            state_next = search_first;
        else
            case (state)
                START_BIAS: if (timer == BIAS_END)  state_next = START_RING;
                START_RING: if (timer == RING_END)  state_next = search_first;
                SETTLE:     if (settle_end)         state_next = COUNT;
                COUNT:      if (search_done)        state_next = PRESET;
                            else if (window_end)    state_next = SETTLE;
                PRESET:     if (preset_done)        state_next = ACQUIRE;
                ACQUIRE:    if (lock_found)         state_next = LOCK;
                            else if (lock_timeout)  state_next = FAILED;
                default:                            state_next = state;
            endcase
    end

    // ------------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------------
    // Every output that leaves the logic is a register, so no decode glitch
    // reaches the analog blocks. open_loop falls on entering PRESET and hold
    // on leaving it, so the divider is on the modulator before the PFD is
    // released. output_en follows the lock state, so an apply, a loss of lock
    // and FAILED all clear it on the edge that clears locked. A force-off wins
    // over a force-on.

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= START_BIAS;
            bias_en   <= 1'b0;
            ring_en   <= 1'b0;
            hold      <= 1'b1;
            open_loop <= 1'b1;
            locked    <= 1'b0;
            cal_fail  <= 1'b0;
            searching <= 1'b0;
            output_en <= 1'b0;
        end else begin
            state     <= state_next;
            bias_en   <= 1'b1;
            ring_en   <= state_next != START_BIAS;
            hold      <= state_next != ACQUIRE && state_next != LOCK;
            open_loop <= state_next != PRESET && state_next != ACQUIRE && state_next != LOCK;
            locked    <= state_next == LOCK;
            cal_fail  <= state_next == FAILED;
            searching <= state_next == SETTLE || state_next == COUNT;
            output_en <= !force_off && (force_on || state_next == LOCK);
        end
    end

    // ------------------------------------------------------------------------
    // Timer and windows
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            timer       <= '0;
            mark        <= '0;
            toggle_last <= 1'b0;
        end else begin
            toggle_last <= toggle;

            if (state_next != state || ((state == ACQUIRE || state == LOCK) && window_end) || search_restart)
                timer <= '0;
            else if (timer != '1)
                timer <= timer + 1'b1;

            // a window opens where a trial leaves SETTLE, at release, and at
            // the end of each window in closed loop
            if ((state == SETTLE && state_next == COUNT) || (state == PRESET && state_next == ACQUIRE)
                || ((state == ACQUIRE || state == LOCK) && window_end))
                mark <= edge_count;
        end
    end

    // ------------------------------------------------------------------------
    // Band search
    // ------------------------------------------------------------------------
    // The ring starts in its slowest band, so that no edge before the first
    // trial runs above the range.

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            band        <= SLOWEST_BAND;
            code        <= 5'd0;
            step        <= 3'd0;
            final_error <= '0;
        end else if (search_restart || (state == START_RING && state_next != START_RING)) begin
            band <= override_en ? override_band : FIRST_BAND;
            code <= 5'd0;
            step <= 3'd0;
        end else if (state == COUNT && window_end) begin
            step <= step + 1'b1;

            // binary steps, each trying the next bit
            if (step < LAST_BINARY) begin
                code <= decided;
                band <= decided | (5'd1 << (bit_index - 1'b1));
            end else if (step == LAST_BINARY) begin
                code <= decided;
                band <= decided;

            // final code, then its neighbour on the target's side
            end else if (step == FINAL_STEP) begin
                final_error <= error;
                if (neighbour_exists)
                    band <= too_fast ? band + 1'b1 : band - 1'b1;
            end else if (error >= final_error) begin
                band <= code;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Lock windows and attempts
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            windows  <= '0;
            good_run <= '0;
            broken   <= 1'b0;
            attempts <= '0;
        end else begin
            if (state != ACQUIRE) begin
                windows  <= '0;
                good_run <= '0;
                broken   <= 1'b0;
            end else if (window_end) begin
                windows  <= windows + 1'b1;
                good_run <= window_good ? good_run + 1'b1 : '0;
                broken   <= 1'b0;
            end else if (alternation_break) begin
                broken   <= 1'b1;
            end

            if (applied || lock_found)
                attempts <= '0;
            else if (lock_timeout)
                attempts <= attempts + 1'b1;
        end
    end

endmodule
