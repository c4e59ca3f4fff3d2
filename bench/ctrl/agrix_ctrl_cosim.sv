`timescale 1ns / 1ps
// agrix_ctrl_cosim: agrix_ctrl (rtl/) with its ports gathered into one input and one
// output vector, the top level that ngspice's d_cosim runs in Icarus (ivlng) for
// bench/gain_change.sp. d_cosim maps the bits of its instance's input and output
// lists onto the top level's ports in the ports' order, each vector from its most
// significant bit down, so the deck lists them in the order below. The product's
// parameters (agrix_ctrl's defaults) are kept.
module agrix_ctrl_cosim (
    input  logic [4:0] din,   // {CLK, RST_N, EN, GAIN[1], GAIN[0]}
    output logic [4:0] dout   // {EN_A, SEL25, SEL50, SEL100, READY}
);
    agrix_ctrl u_ctrl (
        .CLK(din[4]), .RST_N(din[3]), .EN(din[2]), .GAIN(din[1:0]),
        .EN_A(dout[4]), .SEL25(dout[3]), .SEL50(dout[2]), .SEL100(dout[1]), .READY(dout[0])
    );
endmodule
