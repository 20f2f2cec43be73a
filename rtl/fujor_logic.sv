// ----------------------------------------------------------------------------
// fujor_logic.sv    FUJOR logic top
// ----------------------------------------------------------------------------

`timescale 1ps / 1ps

module fujor_logic (
    input  logic       ref_clk,
    input  logic       div_clk,
    input  logic       rst_n,

    input  logic       reg_write,
    input  logic [3:0] reg_address,
    input  logic [7:0] reg_data_in,
    output logic [7:0] reg_data_out,

    input  logic       hi,
    input  logic       lo,

    output logic       bias_en,
    output logic       ring_en,
    output logic       hold,
    output logic [4:0] band,
    output logic [4:0] modulus,
    output logic [6:0] trim,

    output logic       locked,
    output logic       loss_of_lock,
    output logic       cal_fail,
    output logic       searching,
    output logic       output_en
);

    localparam logic [4:0] RESET_L        = 5'd14;
    localparam logic [7:0] RESET_K        = 8'd128;
    localparam logic       RESET_DITHER   = 1'b1;
    localparam logic [4:0] SEARCH_MODULUS = 5'd8;
    localparam int         COUNT_WIDTH    = 10;

    logic                   ref_rst_n;
    logic                   div_rst_n;

    logic [4:0]             L;
    logic [7:0]             K;
    logic                   dither_en;
    logic                   override_en;
    logic [4:0]             override_band;
    logic                   applied;
    logic                   setting_written;
    logic                   lock_lost;
    logic                   open_loop;
    logic                   transfer_idle;
    logic                   force_on;
    logic                   force_off;
    logic                   tracking_en;
    logic                   trim_override_en;
    logic [6:0]             trim_override;
    logic                   trim_end;
    logic                   trim_at_end;
    logic                   hi_ref;
    logic                   lo_ref;

    logic [4:0]             div_L;
    logic [7:0]             div_K;
    logic                   div_dither_en;
    logic                   div_open_loop;
    logic [4:0]             mash_modulus;
    logic [COUNT_WIDTH-1:0] count_gray;
    logic [COUNT_WIDTH-1:0] count_gray_ref;
    logic [COUNT_WIDTH-1:0] edge_count;
    logic                   toggle;
    logic                   toggle_ref;

    // ------------------------------------------------------------------------
    // Resets
    // ------------------------------------------------------------------------
    // Both domains enter reset at once. The div domain leaves it on its own
    // second edge, so it stays in reset until the ring is running.

    fujor_reset_sync ref_reset (
        .clk        (ref_clk),
        .rst_n      (rst_n),
        .sync_rst_n (ref_rst_n)
    );

    fujor_reset_sync div_reset (
        .clk        (div_clk),
        .rst_n      (rst_n),
        .sync_rst_n (div_rst_n)
    );

    // ------------------------------------------------------------------------
    // Reference domain
    // ------------------------------------------------------------------------

    fujor_regs #(
        .RESET_L      (RESET_L),
        .RESET_K      (RESET_K),
        .RESET_DITHER (RESET_DITHER)
    ) regs (
        .clk              (ref_clk),
        .rst_n            (ref_rst_n),
        .reg_write        (reg_write),
        .reg_address      (reg_address),
        .reg_data_in      (reg_data_in),
        .reg_data_out     (reg_data_out),
        .L                (L),
        .K                (K),
        .dither_en        (dither_en),
        .override_en      (override_en),
        .override_band    (override_band),
        .applied          (applied),
        .setting_written  (setting_written),
        .locked           (locked),
        .lock_lost        (lock_lost),
        .cal_fail         (cal_fail),
        .searching        (searching),
        .band_in_use      (band),
        .output_en        (output_en),
        .loss_of_lock     (loss_of_lock),
        .force_on         (force_on),
        .force_off        (force_off),
        .trim_in_use      (trim),
        .trim_end         (trim_end),
        .tracking_en      (tracking_en),
        .trim_override_en (trim_override_en),
        .trim_override    (trim_override),
        .trim_at_end      (trim_at_end)
    );

    fujor_sequencer #(
        .COUNT_WIDTH (COUNT_WIDTH)
    ) sequencer (
        .clk             (ref_clk),
        .rst_n           (ref_rst_n),
        .L               (L),
        .K               (K),
        .override_en     (override_en),
        .override_band   (override_band),
        .applied         (applied),
        .setting_written (setting_written),
        .transfer_idle   (transfer_idle),
        .force_on        (force_on),
        .force_off       (force_off),
        .edge_count      (edge_count),
        .toggle          (toggle_ref),
        .bias_en         (bias_en),
        .ring_en         (ring_en),
        .hold            (hold),
        .open_loop       (open_loop),
        .band            (band),
        .locked          (locked),
        .lock_lost       (lock_lost),
        .cal_fail        (cal_fail),
        .searching       (searching),
        .output_en       (output_en)
    );

    // ------------------------------------------------------------------------
    // Window detector
    // ------------------------------------------------------------------------
    // hi and lo come from continuous-time comparators on vctrl and may move
    // at any time, so each passes a two-stage synchroniser.

    fujor_sync #(
        .WIDTH (2)
    ) window_sync (
        .clk      (ref_clk),
        .rst_n    (ref_rst_n),
        .async_in ({hi, lo}),
        .sync_out ({hi_ref, lo_ref})
    );

    fujor_tracker tracker (
        .clk           (ref_clk),
        .rst_n         (ref_rst_n),
        .hi            (hi_ref),
        .lo            (lo_ref),
        .locked        (locked),
        .hold          (hold),
        .tracking_en   (tracking_en),
        .override_en   (trim_override_en),
        .override_code (trim_override),
        .trim          (trim),
        .at_end        (trim_end)
    );

    // ------------------------------------------------------------------------
    // Divider to reference
    // ------------------------------------------------------------------------
    // The count and the toggle copy are first sampled on the reference
    // falling edge, because in lock the divider edge sits within 0.56 ns of
    // the rising edge.

    fujor_sync #(
        .WIDTH      (COUNT_WIDTH),
        .FALL_FIRST (1'b1)
    ) count_sync (
        .clk      (ref_clk),
        .rst_n    (ref_rst_n),
        .async_in (count_gray),
        .sync_out (count_gray_ref)
    );

    fujor_sync #(
        .FALL_FIRST (1'b1)
    ) toggle_sync (
        .clk      (ref_clk),
        .rst_n    (ref_rst_n),
        .async_in (toggle),
        .sync_out (toggle_ref)
    );

    for (genvar i = 0; i < COUNT_WIDTH; i++) begin : gray_to_binary
        assign edge_count[i] = ^count_gray_ref[COUNT_WIDTH-1:i];
    end

    // ------------------------------------------------------------------------
    // Reference to divider
    // ------------------------------------------------------------------------

    fujor_handshake #(
        .RESET_L      (RESET_L),
        .RESET_K      (RESET_K),
        .RESET_DITHER (RESET_DITHER)
    ) handshake (
        .ref_clk       (ref_clk),
        .ref_rst_n     (ref_rst_n),
        .load          (applied),
        .L             (L),
        .K             (K),
        .dither_en     (dither_en),
        .idle          (transfer_idle),
        .div_clk       (div_clk),
        .div_rst_n     (div_rst_n),
        .div_L         (div_L),
        .div_K         (div_K),
        .div_dither_en (div_dither_en)
    );

    fujor_sync #(
        .RESET_VALUE (1'b1)
    ) open_loop_sync (
        .clk      (div_clk),
        .rst_n    (div_rst_n),
        .async_in (open_loop),
        .sync_out (div_open_loop)
    );

    // ------------------------------------------------------------------------
    // Divider domain
    // ------------------------------------------------------------------------

    fujor_counter #(
        .WIDTH (COUNT_WIDTH)
    ) counter (
        .clk        (div_clk),
        .rst_n      (div_rst_n),
        .count_gray (count_gray),
        .toggle     (toggle)
    );

    fujor_mash mash (
        .clk       (div_clk),
        .rst_n     (div_rst_n),
        .L         (div_L),
        .K         (div_K),
        .dither_en (div_dither_en),
        .modulus   (mash_modulus)
    );

    // Both mux inputs are div-domain registers, so the word settles one
    // clock-to-output delay plus a mux after the divider edge.
    assign modulus = div_open_loop ? SEARCH_MODULUS : mash_modulus;

endmodule
