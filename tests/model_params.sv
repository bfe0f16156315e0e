// Model parameter reader test
`timescale 1ns / 1ps

module model_params;
  logic clk = 1'b0;
  real v02, out, rep;
  logic cmp;

  hometone_analog dut (.clk(clk), .en(1'b0), .code(4'd8), .arst(1'b0), .cmpen(1'b0),
    .voff(0.0), .scale(1.0), .v02(v02), .out(out), .rep(rep), .cmp(cmp));

  initial begin
    #1 $display("model_params: a %.5f b %.5f p3 %.5f p4 %.5f atten_gain_15 %.5f", dut.a, dut.b, dut.p3, dut.p4, dut.atten_gain[15]);
    $finish;
  end
endmodule
