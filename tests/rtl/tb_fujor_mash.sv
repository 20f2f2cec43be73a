// ----------------------------------------------------------------------------
// tb_fujor_mash.sv    Self-checking testbench of fujor_mash
// ----------------------------------------------------------------------------

`timescale 1ps / 1ps

module tb_fujor_mash;

    localparam int PERIOD  = 4000;
    localparam int RESTART = 64;

    logic       clk = 1'b0;
    logic       rst_n;
    logic [4:0] L = 5'd14;
    logic [7:0] K = 8'd128;
    logic       dither_en = 1'b1;
    logic [4:0] modulus;

    int unsigned cycles = 65536;
    int          dump = 0;
    string       dump_name;
    int          checks = 0;
    int          failures = 0;

    int          ratio_sum;
    int          held;
    int          y;
    int          bad;
    logic [4:0]  first_moduli [RESTART];
    logic [7:0]  fraction;

    fujor_mash dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .L         (L),
        .K         (K),
        .dither_en (dither_en),
        .modulus   (modulus)
    );

    always #(PERIOD / 2) clk = ~clk;

    task automatic report(input string name, input bit passed, input string detail);
        checks++;
        if (!passed)
            failures++;
        $display("%s %s %s", passed ? "PASS" : "FAIL", name, detail);
    endtask

    // Sample 1 ps after the rising edge
    task automatic next_cycle();
        @(posedge clk);
        #1;
    endtask

    initial begin
        int unsigned value;

        // ----------------------------------------------------------------
        // Settings
        // ----------------------------------------------------------------

        if ($value$plusargs("L=%d", value))      L = value[4:0];
        if ($value$plusargs("K=%d", value))      K = value[7:0];
        if ($value$plusargs("DITHER=%d", value)) dither_en = value[0];
        if ($value$plusargs("CYCLES=%d", value)) cycles = value;
        if ($value$plusargs("DUMP=%s", dump_name))
            dump = $fopen(dump_name, "w");

        // ----------------------------------------------------------------
        // Reset
        // ----------------------------------------------------------------

        // rst_n starts unknown, as at power-up, and falls at 1 ps to give
        // the asynchronous reset its edge
        #1 rst_n = 1'b0;
        #(PERIOD / 4);
        report("reset", modulus === 5'd14, $sformatf("modulus %0d during reset", modulus));
        @(negedge clk);
        rst_n = 1'b1;

        // ----------------------------------------------------------------
        // Main run
        // ----------------------------------------------------------------

        ratio_sum = 0;
        bad = 0;
        for (int unsigned n = 0; n < cycles; n++) begin
            next_cycle();
            if (n < RESTART)
                first_moduli[n] = modulus;
            if (dump)
                $fdisplay(dump, "%0d", modulus);
            y = int'(modulus) - int'(L);
            if ($isunknown(modulus) || y < -3 || y > 4 || (K == 0 && y != 0)) begin
                if (bad < 5)
                    $display("     cycle %0d: modulus %0d", n, modulus);
                bad++;
            end
            ratio_sum += y;
        end
        if (dump)
            $fclose(dump);

        report("range", bad == 0, $sformatf("%0d cycles out of L-3..L+4, unknown, or y != 0 at K = 0", bad));

        // The sum of y differs from N*K/256 by the first stage's residue and
        // by the counts still held in the differentiators.
        held = int'(dut.carry2_last) + int'(dut.carry3_last) - int'(dut.carry3_before);
        report("mean", 256 * ratio_sum == int'(cycles) * int'(K) - int'(dut.error1) + 256 * held
                       && held >= -1 && held <= 2,
               $sformatf("L=%0d K=%0d dither=%0d: sum of y %0d over %0d cycles, %0d of it held",
                         L, K, dither_en, ratio_sum, cycles, held));

        // ----------------------------------------------------------------
        // Integer mode entered mid-run
        // ----------------------------------------------------------------

        @(negedge clk);
        fraction = K;
        K = 8'd0;
        bad = 0;
        repeat (16) begin
            next_cycle();
            if (modulus !== L)
                bad++;
        end
        report("integer", bad == 0, $sformatf("%0d of 16 cycles with y != 0 after K = 0", bad));
        @(negedge clk);
        K = fraction;

        // ----------------------------------------------------------------
        // Asynchronous reset mid-run
        // ----------------------------------------------------------------

        repeat (7) next_cycle();
        #(PERIOD / 8);
        rst_n = 1'b0;
        #1;
        report("reset_async", modulus === 5'd14, $sformatf("modulus %0d just after rst_n fell", modulus));
        @(negedge clk);
        rst_n = 1'b1;
        bad = 0;
        for (int n = 0; n < RESTART && n < int'(cycles); n++) begin
            next_cycle();
            if (modulus !== first_moduli[n]) begin
                if (bad < 5)
                    $display("     cycle %0d: modulus %0d, first run %0d", n, modulus, first_moduli[n]);
                bad++;
            end
        end
        report("restart", bad == 0, $sformatf("%0d of the first cycles differ from the first run", bad));

        $display("tb_fujor_mash: %0d checks, %0d failures", checks, failures);
        $finish;
    end

endmodule
