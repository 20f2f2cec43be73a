// ----------------------------------------------------------------------------
// tb_reset.sv    Unknown outputs of fujor_logic after reset
// ----------------------------------------------------------------------------

`timescale 1ps / 1ps

module tb_reset;

    localparam int  REF_PERIOD   = 4000;
    localparam int  OUTPUT_BITS  = 33;
    localparam int  LENGTH_NS    = 7000;
    localparam real RING_FAST_HZ = 4.4e9;
    localparam real RING_STEP_HZ = 45.0e6;

    logic       ref_clk;
    logic       div_clk;
    logic       rst_n;
    logic       reg_write;
    logic [3:0] reg_address;
    logic [7:0] reg_data_in;
    logic       hi, lo;

    logic [7:0] reg_data_out;
    logic       bias_en, ring_en, hold;
    logic [4:0] band, modulus;
    logic [6:0] trim;
    logic       locked, loss_of_lock, cal_fail, searching, output_en;

    logic [OUTPUT_BITS-1:0] outputs;
    logic [OUTPUT_BITS-1:0] seen_unknown = '0;
    longint                 first_unknown [OUTPUT_BITS];
    string                  names [OUTPUT_BITS];
    bit                     checking = 1'b0;
    bit                     ref_running = 1'b0;
    bit                     div_running = 1'b0;
    int                     samples = 0;
    int                     unknown;
    bit                     reached_lock = 1'b0;

    fujor_logic dut (.*);

    assign outputs = {trim, reg_data_out, bias_en, ring_en, hold, band, modulus,
                      locked, loss_of_lock, cal_fail, searching, output_en};

    // ------------------------------------------------------------------------
    // Clocks
    // ------------------------------------------------------------------------
    // Before release the divider follows a linear ring table at the word in
    // force, and an unknown word or band is read as 8 or 0 so that the run
    // goes on. After release it gives one edge per reference cycle, so the
    // run also passes through lock.

    initial begin
        wait (ref_running);
        ref_clk = 1'b0;
        forever #(REF_PERIOD / 2) ref_clk = !ref_clk;
    end

    initial begin
        real period;
        wait (div_running);
        div_clk = 1'b0;
        forever begin
            if (!hold) begin
                @(posedge ref_clk);
                #700 div_clk = 1'b1;
                #1000 div_clk = 1'b0;
            end else begin
                period = 1.0e12 * ($isunknown(modulus) ? 8 : modulus)
                         / (RING_FAST_HZ - RING_STEP_HZ * ($isunknown(band) ? 0 : band));
                div_clk = 1'b1;
                #(period / 2) div_clk = 1'b0;
                #(period / 2);
            end
        end
    end

    // ------------------------------------------------------------------------
    // Checker
    // ------------------------------------------------------------------------

    task automatic sample();
        samples++;
        for (int i = 0; i < OUTPUT_BITS; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1 && !seen_unknown[i]) begin
                seen_unknown[i]  = 1'b1;
                first_unknown[i] = $time;
            end
    endtask

    always @(ref_clk or div_clk or outputs)
        if (checking) begin
            #1 sample();
        end

    always @(posedge locked) reached_lock = 1'b1;

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    initial begin
        for (int i = 0; i < 7; i++) names[26 + i] = $sformatf("trim[%0d]", i);
        for (int i = 0; i < 8; i++) names[18 + i] = $sformatf("reg_data_out[%0d]", i);
        names[17] = "bias_en";
        names[16] = "ring_en";
        names[15] = "hold";
        for (int i = 0; i < 5; i++) names[10 + i] = $sformatf("band[%0d]", i);
        for (int i = 0; i < 5; i++) names[5 + i] = $sformatf("modulus[%0d]", i);
        names[4] = "locked";
        names[3] = "loss_of_lock";
        names[2] = "cal_fail";
        names[1] = "searching";
        names[0] = "output_en";

        // every input unknown
        {ref_clk, div_clk, rst_n, reg_write, hi, lo} = 'x;
        reg_address = 'x;
        reg_data_in = 'x;
        #20ns;

        // reset with clocks running and the other inputs still unknown
        ref_running = 1'b1;
        div_running = 1'b1;
        rst_n = 1'b0;
        #30ns;

        // inputs driven, reset still asserted
        reg_write   = 1'b0;
        reg_address = 4'd0;
        reg_data_in = 8'd0;
        {hi, lo}    = 2'b00;
        checking    = 1'b1;
        sample();
        #30ns;

        @(negedge ref_clk);
        rst_n = 1'b1;

        // read every address in turn while the sequencer runs, with the
        // window detector's outputs moving off the reference edges
        fork
            forever begin
                @(negedge ref_clk);
                reg_address = reg_address + 1'b1;
            end
            forever begin
                #(37 * REF_PERIOD + 1300) hi = !hi;
                #(23 * REF_PERIOD + 700) lo = !lo;
            end
            #(LENGTH_NS * 1ns);
        join_any
        disable fork;

        unknown = 0;
        for (int i = 0; i < OUTPUT_BITS; i++)
            if (seen_unknown[i]) begin
                unknown++;
                $display("unknown output %s, first at %0d ps", names[i], first_unknown[i]);
            end
        $display("tb_reset: %0d output bits, %0d samples, lock %0d, %0d unknown", OUTPUT_BITS, samples,
                 reached_lock, unknown);
        $finish;
    end

endmodule
