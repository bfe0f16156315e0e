// hometone model record
`timescale 1ns / 1ps

module hometone_model_tb;

  real fclk = 25e6;
  real voff = 0.0;
  real scale = 1.0;
  real phase = 0.45;
  int cycles = 340;
  string record_path = "model.txt";

  logic clk = 1'b0;
  logic en = 1'b0;
  real v02, out;
  logic [3:0] code;
  logic done;
  int record;

  hometone_model dut (.clk(clk), .en(en), .voff(voff), .scale(scale),
    .v02(v02), .out(out), .code(code), .done(done));

  initial begin
    real period;
    void'($value$plusargs("fclk=%f", fclk));
    void'($value$plusargs("voff=%f", voff));
    void'($value$plusargs("scale=%f", scale));
    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("record=%s", record_path));
    period = 1e9 / fclk;

    record = $fopen(record_path, "w");
    if (record == 0) $fatal(1, "hometone_model_tb: cannot write %s", record_path);
    $fdisplay(record, "time v02 out rep code done");
    $display("hometone_model_tb: %0d cycles at %.4g MHz, voff %.4g mV", cycles, fclk / 1e6, voff * 1e3);

    // Raise en half a cycle before the third rising edge, as the benches do
    fork
      forever begin
        clk = 1'b1;
        #(period / 2.0) clk = 1'b0;
        #(period / 2.0);
      end
      #(2.5 * period) en = 1'b1;
    join_none

    // Record once a cycle, late in the sampling phase
    for (int k = 0; k < cycles; k++) begin
      #(phase * period);
      $fdisplay(record, "%.9e %.9e %.9e %.9e %0d %0d", $realtime * 1e-9, v02, out, dut.rep, code, done);
      #((1.0 - phase) * period);
    end
    $fclose(record);
    $display("hometone_model_tb: code %0d, done %b", code, done);
    $finish;
  end

endmodule
