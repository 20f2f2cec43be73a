// ----------------------------------------------------------------------------
// modulator_cosim.sv    fujor_mash wrapper for ngspice d_cosim
// ----------------------------------------------------------------------------

// d_cosim with Icarus refuses a module without a timescale. The precision is
// 10 ps because the shim reports a time reversal whenever ngspice steps back by
// more than one tick after a rejected time step, and the loop run steps by up
// to 4 ps. A new modulus word is then placed to within 10 ps, far inside the
// divider's 500 ps window.
`timescale 10ps / 10ps

// The defaults are the operating point of the loop run. Other benches set
// them at compile time (iverilog -P modulator_cosim.L=15).
module modulator_cosim #(
    parameter logic [4:0] L         = 5'd14,
    parameter logic [7:0] K         = 8'd128,
    parameter logic       DITHER_EN = 1'b1
) (
    input  wire div,
    input  wire rstn,
    output wire p0,
    output wire p1,
    output wire p2,
    output wire p3,
    output wire p4
);

    logic [4:0] modulus;
    logic       starting = 1'b1;
    logic       reset_n;

    // d_cosim sets the inputs before the Verilog run starts, and a reset held
    // low from time zero then gives no negedge. reset_n is held high for the
    // first picosecond to make one.
    initial #1 starting = 1'b0;
    assign reset_n = starting || rstn;

    fujor_mash mash (
        .clk       (div),
        .rst_n     (reset_n),
        .L         (L),
        .K         (K),
        .dither_en (DITHER_EN),
        .modulus   (modulus)
    );

    assign {p4, p3, p2, p1, p0} = modulus;

endmodule
