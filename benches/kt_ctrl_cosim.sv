`timescale 1ns/1ps
// kt_ctrl_cosim: bench part of the ook bench. ngspice's d_cosim (Icarus) maps
// its digital nodes onto one input and one output vector, the first node
// listed on the vector's most significant bit. Node order in the deck:
//   in:  clk rst_n sclk sdi csb det
//   out: en t1_2 t1_1 t1_0 t2_2 t2_1 t2_0 strobe wake lp hl
module kt_ctrl_cosim (
    input  logic [5:0]  din,
    output logic [10:0] dout
);
  // declare kt_ctrl's nodes
  logic clk, rst_n, sclk, sdi, csb, det;
  logic en, strobe, wake, lp, hl;
  logic [2:0] t1, t2;
  // split din into the inputs and pack the outputs into dout, in the deck's order
  assign {clk, rst_n, sclk, sdi, csb, det} = din;
  assign dout = {en, t1, t2, strobe, wake, lp, hl};
  // run kt_ctrl on them
  kt_ctrl u_ctrl (.clk, .rst_n, .sclk, .sdi, .csb, .det, .en, .t1, .t2, .strobe, .wake,
                  .lp, .hl);
endmodule
