// ----------------------------------------------------------------------------
// fujor_logic_bench.sv    fujor_logic with reference clock for cocotb
// ----------------------------------------------------------------------------

`timescale 1ps / 1ps

module fujor_logic_bench (
    input  logic        rst_n,
    input  logic        div_clk,
    input  logic        reg_write,
    input  logic [3:0]  reg_address,
    input  logic [7:0]  reg_data_in,
    input  logic        hi,
    input  logic        lo,
    output logic [7:0]  reg_data_out,
    output logic [24:0] outputs
);

    localparam int HALF_PERIOD = 2000;

    logic       ref_clk;
    logic       bias_en, ring_en, hold;
    logic [4:0] band, modulus;
    logic [6:0] trim;
    logic       locked, loss_of_lock, cal_fail, searching, output_en;

    // The reference rises at every multiple of 4 ns, which is where the
    // plant places its reference edges.
    initial ref_clk = 1'b1;
    always #HALF_PERIOD ref_clk = ~ref_clk;

    fujor_logic dut (
        .ref_clk      (ref_clk),
        .div_clk      (div_clk),
        .rst_n        (rst_n),
        .reg_write    (reg_write),
        .reg_address  (reg_address),
        .reg_data_in  (reg_data_in),
        .reg_data_out (reg_data_out),
        .hi           (hi),
        .lo           (lo),
        .bias_en      (bias_en),
        .ring_en      (ring_en),
        .hold         (hold),
        .band         (band),
        .modulus      (modulus),
        .trim         (trim),
        .locked       (locked),
        .loss_of_lock (loss_of_lock),
        .cal_fail     (cal_fail),
        .searching    (searching),
        .output_en    (output_en)
    );

    // one read a stop for the plant
    assign outputs = {trim, output_en, modulus, band, searching, cal_fail, loss_of_lock, locked, hold, ring_en, bias_en};

endmodule
