// ----------------------------------------------------------------------------
// tb_fujor_regs.sv    Self-checking testbench of fujor_regs
// ----------------------------------------------------------------------------

`timescale 1ps / 1ps

module tb_fujor_regs;

    localparam int PERIOD = 4000;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       reg_write = 1'b0;
    logic [3:0] reg_address = '0;
    logic [7:0] reg_data_in = '0;
    logic [7:0] reg_data_out;

    logic [4:0] L;
    logic [7:0] K;
    logic       dither_en, override_en;
    logic [4:0] override_band;
    logic       applied, setting_written;

    logic       locked = 1'b0;
    logic       lock_lost = 1'b0;
    logic       cal_fail = 1'b0;
    logic       searching = 1'b0;
    logic [4:0] band_in_use = 5'd0;
    logic       output_en = 1'b0;
    logic       loss_of_lock;
    logic       force_on, force_off;

    logic [6:0] trim_in_use = 7'd64;
    logic       trim_end = 1'b0;
    logic       tracking_en, trim_override_en;
    logic [6:0] trim_override;
    logic       trim_at_end;

    int         checks = 0;
    int         failures = 0;
    int         applied_pulses = 0;
    int         written_pulses = 0;

    fujor_regs dut (.*);

    always #(PERIOD / 2) clk = !clk;

    always @(posedge clk) begin
        if (applied === 1'b1) applied_pulses++;
        if (setting_written === 1'b1) written_pulses++;
    end

    task automatic report(input string name, input bit passed, input string detail);
        checks++;
        if (!passed)
            failures++;
        $display("%s %s %s", passed ? "PASS" : "FAIL", name, detail);
    endtask

    // ------------------------------------------------------------------------
    // Bus cycles
    // ------------------------------------------------------------------------

    task automatic write(input logic [3:0] address, input logic [7:0] data);
        @(negedge clk);
        reg_write   = 1'b1;
        reg_address = address;
        reg_data_in = data;
        @(negedge clk);
        reg_write   = 1'b0;
        reg_data_in = 8'hxx;
    endtask

    task automatic read(input logic [3:0] address, output logic [7:0] data);
        @(negedge clk);
        reg_address = address;
        #1 data = reg_data_out;
    endtask

    task automatic try_ratio(input string name, input int integer_part, input int fraction,
                             input bit accept);
        logic [4:0] old_L;
        logic [7:0] old_K;
        logic [7:0] status;
        int         pulses;
        old_L  = L;
        old_K  = K;
        pulses = applied_pulses;
        write(4'd0, 8'(integer_part));
        write(4'd1, 8'(fraction));
        write(4'd2, 8'h80);
        read(4'd4, status);
        if (accept)
            report(name, L == integer_part && K == fraction && status[4] == 1'b0
                         && applied_pulses == pulses + 1 && dither_en == 1'b0,
                   $sformatf("%0d + %0d/256 in force as %0d + %0d/256, ratio_error %0d, %0d apply pulses",
                             integer_part, fraction, L, K, status[4], applied_pulses - pulses));
        else
            report(name, L == old_L && K == old_K && status[4] == 1'b1 && applied_pulses == pulses,
                   $sformatf("%0d + %0d/256 refused, %0d + %0d/256 kept as %0d + %0d/256, ratio_error %0d",
                             integer_part, fraction, old_L, old_K, L, K, status[4]));
    endtask

    initial begin
        logic [7:0] value;
        logic [7:0] values [16];

        // ----------------------------------------------------------------
        // Reset values
        // ----------------------------------------------------------------

        #1 rst_n = 1'b0;
        #(PERIOD);
        @(negedge clk);
        rst_n = 1'b1;

        for (int address = 0; address < 16; address++)
            read(4'(address), values[address]);
        report("reset_values", values[0] == 8'd14 && values[1] == 8'd128 && values[2] == 8'h01
                               && values[3] == 8'd0 && values[4] == 8'd0 && values[5] == 8'd0
                               && values[6] == 8'd0 && values[7] == 8'h01 && values[8] == 8'd64
                               && values[9] == 8'd64
                               && values[10] == 8'd0 && values[11] == 8'd0 && values[12] == 8'd0
                               && values[13] == 8'd0 && values[14] == 8'd0 && values[15] == 8'd0
                               && L == 5'd14 && K == 8'd128 && dither_en && !override_en,
               $sformatf("reads %02h %02h %02h %02h %02h %02h %02h %02h %02h %02h, L %0d K %0d dither %0d override %0d",
                         values[0], values[1], values[2], values[3], values[4], values[5], values[6], values[7],
                         values[8], values[9], L, K, dither_en, override_en));
        report("reset_tracking", tracking_en === 1'b1 && trim_override_en === 1'b0 && trim_override === 7'd64
                                 && trim_at_end === 1'b0,
               $sformatf("tracking_en %b trim_override_en %b trim_override %0d trim_at_end %b after reset",
                         tracking_en, trim_override_en, trim_override, trim_at_end));
        report("reset_forces", force_on === 1'b0 && force_off === 1'b0,
               $sformatf("force_on %b force_off %b after reset", force_on, force_off));

        // ----------------------------------------------------------------
        // Ratio limits
        // ----------------------------------------------------------------

        try_ratio("accept_12_205", 12, 205, 1'b1);
        try_ratio("refuse_12_204", 12, 204, 1'b0);
        try_ratio("accept_16_0", 16, 0, 1'b1);
        try_ratio("refuse_16_1", 16, 1, 1'b0);
        try_ratio("refuse_31_255", 31, 255, 1'b0);
        try_ratio("refuse_0_0", 0, 0, 1'b0);
        try_ratio("accept_14_128", 14, 128, 1'b1);

        // ----------------------------------------------------------------
        // Staging and apply
        // ----------------------------------------------------------------

        write(4'd0, 8'd15);
        write(4'd1, 8'd3);
        write(4'd3, 8'd9);
        read(4'd0, values[0]);
        read(4'd1, values[1]);
        read(4'd3, values[3]);
        report("staged", values[0] == 8'd15 && values[1] == 8'd3 && values[3] == 8'd9
                         && L == 5'd14 && K == 8'd128 && override_band == 5'd0,
               $sformatf("staged %0d %0d %0d read back, %0d + %0d/256 and band %0d still in force",
                         values[0], values[1], values[3], L, K, override_band));

        write(4'd2, 8'h83);
        read(4'd2, value);
        report("apply_together", L == 5'd15 && K == 8'd3 && dither_en && override_en && override_band == 5'd9
                                 && value == 8'h03,
               $sformatf("L %0d K %0d dither %0d override %0d band %0d, control reads %02h",
                         L, K, dither_en, override_en, override_band, value));

        // a refused apply keeps the enables as well as the ratio
        write(4'd0, 8'd17);
        write(4'd2, 8'h80);
        report("refused_keeps_enables", L == 5'd15 && dither_en && override_en && override_band == 5'd9,
               $sformatf("L %0d dither %0d override %0d band %0d", L, dither_en, override_en, override_band));

        // ----------------------------------------------------------------
        // Write strobe for restarts
        // ----------------------------------------------------------------

        written_pulses = 0;
        for (int address = 0; address < 8; address++)
            write(4'(address), address < 3 ? 8'd0 : 8'd16);
        report("written_strobe", written_pulses == 4,
               $sformatf("%0d strobes for writes to the eight addresses, 4 expected", written_pulses));

        // ----------------------------------------------------------------
        // Status
        // ----------------------------------------------------------------

        @(negedge clk);
        {locked, cal_fail, searching} = 3'b101;
        band_in_use = 5'd23;
        lock_lost = 1'b1;
        @(negedge clk);
        lock_lost = 1'b0;
        read(4'd4, value);
        read(4'd5, values[5]);
        report("status", value[3:0] == 4'b1011 && values[5] == 8'd23,
               $sformatf("status %02h, band_in_use %0d", value, values[5]));

        write(4'd4, 8'h00);
        read(4'd4, value);
        report("sticky", value[1] == 1'b1, $sformatf("status %02h after writing 0", value));

        write(4'd4, 8'h02);
        read(4'd4, value);
        report("write_one_clears", value[1] == 1'b0 && value[0] == 1'b1 && value[3] == 1'b1,
               $sformatf("status %02h after writing 1 to bit 1", value));

        // a loss in the cycle of the clear is kept
        @(negedge clk);
        reg_write   = 1'b1;
        reg_address = 4'd4;
        reg_data_in = 8'h02;
        lock_lost   = 1'b1;
        @(negedge clk);
        reg_write = 1'b0;
        lock_lost = 1'b0;
        read(4'd4, value);
        report("set_wins", value[1] == 1'b1, $sformatf("status %02h after a loss during the clear", value));

        // ----------------------------------------------------------------
        // Output enable forces
        // ----------------------------------------------------------------

        written_pulses = 0;
        applied_pulses = 0;
        write(4'd6, 8'h01);
        read(4'd6, value);
        report("force_on", force_on && !force_off && value == 8'h01,
               $sformatf("force_on %b force_off %b, reads %02h after writing 01", force_on, force_off, value));
        write(4'd6, 8'hff);
        read(4'd6, value);
        report("force_both", force_on && force_off && value == 8'h03,
               $sformatf("force_on %b force_off %b, reads %02h after writing ff", force_on, force_off, value));
        write(4'd6, 8'h02);
        read(4'd6, value);
        report("force_off", !force_on && force_off && value == 8'h02,
               $sformatf("force_on %b force_off %b, reads %02h after writing 02", force_on, force_off, value));
        write(4'd6, 8'h00);
        report("force_no_restart", !force_on && !force_off && written_pulses == 0 && applied_pulses == 0,
               $sformatf("force_on %b force_off %b, %0d restart strobes, %0d apply pulses",
                         force_on, force_off, written_pulses, applied_pulses));

        @(negedge clk);
        output_en = 1'b1;
        read(4'd4, value);
        @(negedge clk);
        output_en = 1'b0;
        read(4'd4, values[6]);
        report("status_output", value[5] == 1'b1 && values[6][5] == 1'b0,
               $sformatf("status %02h with output_en high, %02h with it low", value, values[6]));

        // ----------------------------------------------------------------
        // Tracking and trim override
        // ----------------------------------------------------------------

        written_pulses = 0;
        applied_pulses = 0;
        write(4'd7, 8'h02);
        write(4'd8, 8'hd3);
        read(4'd7, value);
        read(4'd8, values[8]);
        report("tracking_write", !tracking_en && trim_override_en && trim_override == 7'h53
                                 && value == 8'h02 && values[8] == 8'h53,
               $sformatf("tracking_en %b trim_override_en %b trim_override %02h, reads %02h %02h",
                         tracking_en, trim_override_en, trim_override, value, values[8]));
        write(4'd7, 8'h01);
        report("tracking_no_restart", tracking_en && !trim_override_en && written_pulses == 0 && applied_pulses == 0,
               $sformatf("tracking_en %b trim_override_en %b, %0d restart strobes, %0d apply pulses",
                         tracking_en, trim_override_en, written_pulses, applied_pulses));

        @(negedge clk);
        trim_in_use = 7'd101;
        read(4'd9, value);
        report("trim_in_use", value == 8'd101, $sformatf("trim_in_use reads %0d with 101 driven", value));

        @(negedge clk);
        trim_end = 1'b1;
        @(negedge clk);
        trim_end = 1'b0;
        read(4'd4, value);
        write(4'd4, 8'h02);
        read(4'd4, values[4]);
        write(4'd4, 8'h40);
        read(4'd4, values[5]);
        report("trim_end_sticky", value[6] && values[4][6] && !values[5][6] && trim_at_end === 1'b0,
               $sformatf("status %02h after the event, %02h after clearing bit 1, %02h after clearing bit 6",
                         value, values[4], values[5]));

        // an event in the cycle of the clear is kept
        @(negedge clk);
        reg_write   = 1'b1;
        reg_address = 4'd4;
        reg_data_in = 8'h40;
        trim_end    = 1'b1;
        @(negedge clk);
        reg_write = 1'b0;
        trim_end  = 1'b0;
        read(4'd4, value);
        report("trim_end_set_wins", value[6] == 1'b1, $sformatf("status %02h after an event during the clear", value));

        $display("tb_fujor_regs: %0d checks, %0d failures", checks, failures);
        $finish;
    end

endmodule
