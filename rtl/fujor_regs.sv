// ----------------------------------------------------------------------------
// fujor_regs.sv    Ratio, control and status registers
// ----------------------------------------------------------------------------

`timescale 1ps / 1ps

module fujor_regs #(
    parameter logic [4:0] RESET_L      = 5'd14,
    parameter logic [7:0] RESET_K      = 8'd128,
    parameter logic       RESET_DITHER = 1'b1
) (
    input  logic       clk,
    input  logic       rst_n,

    input  logic       reg_write,
    input  logic [3:0] reg_address,
    input  logic [7:0] reg_data_in,
    output logic [7:0] reg_data_out,

    output logic [4:0] L,
    output logic [7:0] K,
    output logic       dither_en,
    output logic       override_en,
    output logic [4:0] override_band,
    output logic       applied,
    output logic       setting_written,

    input  logic       locked,
    input  logic       lock_lost,
    input  logic       cal_fail,
    input  logic       searching,
    input  logic [4:0] band_in_use,
    input  logic       output_en,
    output logic       loss_of_lock,
    output logic       force_on,
    output logic       force_off,

    input  logic [6:0] trim_in_use,
    input  logic       trim_end,
    output logic       tracking_en,
    output logic       trim_override_en,
    output logic [6:0] trim_override,
    output logic       trim_at_end
);

    // ------------------------------------------------------------------------
    // Register map
    // ------------------------------------------------------------------------

    localparam logic [3:0] RATIO_INTEGER  = 4'd0;
    localparam logic [3:0] RATIO_FRACTION = 4'd1;
    localparam logic [3:0] CONTROL        = 4'd2;
    localparam logic [3:0] BAND_OVERRIDE  = 4'd3;
    localparam logic [3:0] STATUS         = 4'd4;
    localparam logic [3:0] BAND_IN_USE    = 4'd5;
    localparam logic [3:0] OUTPUT_CONTROL = 4'd6;
    localparam logic [3:0] TRACKING       = 4'd7;
    localparam logic [3:0] TRIM_OVERRIDE  = 4'd8;
    localparam logic [3:0] TRIM_IN_USE    = 4'd9;

    localparam int APPLY_BIT     = 7;
    localparam int LOSS_BIT      = 1;
    localparam int END_BIT       = 6;

    localparam logic [6:0] MID_CODE = 7'd64;

    // 256·L + K limits for ratios 12.8 and 16.0
    localparam logic [12:0] RATIO_MIN = 13'd3277;
    localparam logic [12:0] RATIO_MAX = 13'd4096;

    logic [4:0]  staged_L;
    logic [7:0]  staged_K;
    logic        staged_dither_en;
    logic        staged_override_en;
    logic [4:0]  staged_override_band;
    logic        ratio_error;

    logic        write_integer, write_fraction, write_control, write_override, write_status, write_output;
    logic        write_tracking, write_trim;
    logic        apply;
    logic [12:0] next_ratio;
    logic        ratio_ok;

    // ------------------------------------------------------------------------
    // Write decode
    // ------------------------------------------------------------------------

    assign write_integer  = reg_write && reg_address == RATIO_INTEGER;
    assign write_fraction = reg_write && reg_address == RATIO_FRACTION;
    assign write_control  = reg_write && reg_address == CONTROL;
    assign write_override = reg_write && reg_address == BAND_OVERRIDE;
    assign write_status   = reg_write && reg_address == STATUS;
    assign write_output   = reg_write && reg_address == OUTPUT_CONTROL;
    assign write_tracking = reg_write && reg_address == TRACKING;
    assign write_trim     = reg_write && reg_address == TRIM_OVERRIDE;

    assign apply = write_control && reg_data_in[APPLY_BIT];

    assign setting_written = write_integer || write_fraction || write_control || write_override;

    // ------------------------------------------------------------------------
    // Ratio check
    // ------------------------------------------------------------------------
    // The apply write carries the new dither and override enables itself, so
    // those come from the data bus and the rest from the staged registers.

    assign next_ratio = {staged_L, 8'd0} + {5'd0, staged_K};
    assign ratio_ok   = next_ratio >= RATIO_MIN && next_ratio <= RATIO_MAX;

    // ------------------------------------------------------------------------
    // Staged registers
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            staged_L             <= RESET_L;
            staged_K             <= RESET_K;
            staged_dither_en     <= RESET_DITHER;
            staged_override_en   <= 1'b0;
            staged_override_band <= 5'd0;
        end else begin
            if (write_integer)
                staged_L <= reg_data_in[4:0];
            if (write_fraction)
                staged_K <= reg_data_in;
            if (write_control) begin
                staged_dither_en   <= reg_data_in[0];
                staged_override_en <= reg_data_in[1];
            end
            if (write_override)
                staged_override_band <= reg_data_in[4:0];
        end
    end

    // ------------------------------------------------------------------------
    // Registers in force
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            L             <= RESET_L;
            K             <= RESET_K;
            dither_en     <= RESET_DITHER;
            override_en   <= 1'b0;
            override_band <= 5'd0;
            applied       <= 1'b0;
            ratio_error   <= 1'b0;
        end else begin
            applied <= apply && ratio_ok;
            if (apply) begin
                ratio_error <= !ratio_ok;
                if (ratio_ok) begin
                    L             <= staged_L;
                    K             <= staged_K;
                    dither_en     <= reg_data_in[0];
                    override_en   <= reg_data_in[1];
                    override_band <= staged_override_band;
                end
            end
        end
    end

    // ------------------------------------------------------------------------
    // Sticky status bits
    // ------------------------------------------------------------------------
    // A new event in the cycle of a clear wins, so no event is lost.

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            loss_of_lock <= 1'b0;
        else if (lock_lost)
            loss_of_lock <= 1'b1;
        else if (write_status && reg_data_in[LOSS_BIT])
            loss_of_lock <= 1'b0;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            trim_at_end <= 1'b0;
        else if (trim_end)
            trim_at_end <= 1'b1;
        else if (write_status && reg_data_in[END_BIT])
            trim_at_end <= 1'b0;
    end

    // ------------------------------------------------------------------------
    // Output enable forces
    // ------------------------------------------------------------------------
    // These act at once and are not staged, so that the output can be forced
    // without an apply and without restarting a search.

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            force_on  <= 1'b0;
            force_off <= 1'b0;
        end else if (write_output) begin
            force_on  <= reg_data_in[0];
            force_off <= reg_data_in[1];
        end
    end

    // ------------------------------------------------------------------------
    // Tracking and trim override
    // ------------------------------------------------------------------------
    // Not staged either, so that tracking can be frozen or the trim set in
    // lock without a new search.

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            tracking_en      <= 1'b1;
            trim_override_en <= 1'b0;
            trim_override    <= MID_CODE;
        end else begin
            if (write_tracking) begin
                tracking_en      <= reg_data_in[0];
                trim_override_en <= reg_data_in[1];
            end
            if (write_trim)
                trim_override <= reg_data_in[6:0];
        end
    end

    // ------------------------------------------------------------------------
    // Read mux
    // ------------------------------------------------------------------------

    always_comb begin
        case (reg_address)
            RATIO_INTEGER:  reg_data_out = {3'd0, staged_L};
            RATIO_FRACTION: reg_data_out = staged_K;
            CONTROL:        reg_data_out = {6'd0, staged_override_en, staged_dither_en};
            BAND_OVERRIDE:  reg_data_out = {3'd0, staged_override_band};
            STATUS:         reg_data_out = {1'b0, trim_at_end, output_en, ratio_error, searching, cal_fail,
                                            loss_of_lock, locked};
            BAND_IN_USE:    reg_data_out = {3'd0, band_in_use};
            OUTPUT_CONTROL: reg_data_out = {6'd0, force_off, force_on};
            TRACKING:       reg_data_out = {6'd0, trim_override_en, tracking_en};
            TRIM_OVERRIDE:  reg_data_out = {1'b0, trim_override};
            TRIM_IN_USE:    reg_data_out = {1'b0, trim_in_use};
            default:        reg_data_out = 8'd0;
        endcase
    end

endmodule
