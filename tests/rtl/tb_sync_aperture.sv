// ----------------------------------------------------------------------------
// tb_sync_aperture.sv    Testbench of the logic bench's synchroniser model
// ----------------------------------------------------------------------------

`timescale 1ps / 1ps

module tb_sync_aperture;

    localparam int PERIOD = 4000;
    localparam int TRIALS = 200;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic rising_in = 1'b0;
    logic falling_in = 1'b0;
    logic rising_out, falling_out;

    int   checks = 0;
    int   failures = 0;

    fujor_sync #(.FALL_FIRST (1'b0)) rising  (.clk, .rst_n, .async_in (rising_in),  .sync_out (rising_out));
    fujor_sync #(.FALL_FIRST (1'b1)) falling (.clk, .rst_n, .async_in (falling_in), .sync_out (falling_out));

    always #(PERIOD / 2) clk = !clk;

    task automatic verdict(input string name, input bit passed);
        checks++;
        if (!passed)
            failures++;
        $display("%s %s", passed ? "PASS" : "FAIL", name);
    endtask

    // One trial: both inputs rise at offset ps from a rising clock edge, and
    // the second stages are read just after the next rising edge.
    task automatic trial(input int offset, output logic rising_taken, output logic falling_taken);
        @(posedge clk);
        #(PERIOD + offset);
        rising_in  = 1'b1;
        falling_in = 1'b1;
        #(PERIOD - offset + 1);
        rising_taken  = rising_out;
        falling_taken = falling_out;
        rising_in  = 1'b0;
        falling_in = 1'b0;
        repeat (3) @(posedge clk);
    endtask

    task automatic sweep(input int offset, output int rising_ones, output int falling_ones, output int unknown);
        logic rising_taken, falling_taken;
        rising_ones = 0;
        falling_ones = 0;
        unknown = 0;
        for (int index = 0; index < TRIALS; index++) begin
            trial(offset, rising_taken, falling_taken);
            rising_ones  += (rising_taken === 1'b1);
            falling_ones += (falling_taken === 1'b1);
            unknown      += (^{rising_taken, falling_taken} === 1'bx);
        end
    endtask

    initial begin
        int rising_ones, falling_ones, unknown;

        #(3 * PERIOD) rst_n = 1'b1;

        // far from the rising edge
        sweep(-400, rising_ones, falling_ones, unknown);
        verdict("clear_before_edge", rising_ones == TRIALS && falling_ones == TRIALS && unknown == 0);
        sweep(400, rising_ones, falling_ones, unknown);
        verdict("clear_after_edge", rising_ones == 0 && falling_ones == TRIALS && unknown == 0);

        // inside the aperture of the rising edge
        sweep(-30, rising_ones, falling_ones, unknown);
        verdict("aperture_before_edge", rising_ones > TRIALS / 4 && rising_ones < 3 * TRIALS / 4
                                        && falling_ones == TRIALS && unknown == 0);
        sweep(30, rising_ones, falling_ones, unknown);
        verdict("aperture_after_edge", rising_ones > TRIALS / 4 && rising_ones < 3 * TRIALS / 4
                                       && falling_ones == TRIALS && unknown == 0);

        $display("tb_sync_aperture: %0d checks, %0d failures", checks, failures);
        $finish;
    end

endmodule
