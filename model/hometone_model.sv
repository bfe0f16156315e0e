// hometone real-number model
`timescale 1ns / 1ps

module hometone_analog (
  input  logic       clk,    // one model step a rising edge
  input  logic       en,     // low: oscillator precharge and attenuator reset
  input  logic [3:0] code,
  input  logic       arst,   // attenuator reset cycle from the logic
  input  logic       cmpen,  // comparator strobes in this cycle
  input  real        voff,   // comparison offset at the comparator input, V
  input  real        scale,  // multiplies the oscillator's amplitude (1.0 as characterised), for logic tests
  output real        v02,    // buffer2 output, V, absolute
  output real        out,    // tone at the load, V, absolute
  output real        rep,    // replica output, V
  output logic       cmp     // last comparator decision, 1 = out above rep
);

  localparam int TABLE_SIZE = 128;

  // bench levels
  real vbias = 0.95;
  real vcm = 0.95;

  // coefficients of the running core
  real a = 0.587;
  real b = 0.470;
  real p3 = 0.0;
  real p4 = 0.0;
  real offset1 = 0.0;
  real offset2 = 0.0;

  // step of each node as its node-side gates open, per volt of node 1 and
  // of node 2
  real hold1_node1 = 0.0, hold1_node2 = 0.0, hold1_offset = 0.0;
  real hold2_node1 = 0.0, hold2_node2 = 0.0, hold2_offset = 0.0;

  // buffer1: sampled transfer about vcm at the end of each phase
  real clip_high = 0.375;
  real clip_low = 0.375;
  real buffer1_in [TABLE_SIZE];
  real buffer1_out [TABLE_SIZE];
  real buffer1_transfer_out [TABLE_SIZE];
  int  buffer1_points = 0;

  // buffer2: gain, offset, output range and the fraction of a step left
  // at a phase end
  real buffer2_gain = 1.0;
  real buffer2_offset = 0.0;
  real buffer2_settle = 0.0;
  real buffer2_clip_high = 0.8;
  real buffer2_clip_low = 0.8;

  // node levels in the first sampling phase after enable: the precharge and
  // the charge that the reset's release injects
  real start_node1 = 0.0;
  real start_node2 = 0.16;

  // attenuator, follower and replica
  real atten_gain [16] = '{0.6, 0.6, 0.6, 0.6, 0.6, 0.6, 0.6, 0.6, 0.6, 0.6, 0.6, 0.6, 0.6, 0.6, 0.6, 0.6};
  real atten_offset = 0.0;
  real follower_gain = 0.985;
  real follower_level = 0.6;
  real replica_level = 0.85;

  // state against vcm
  real node1 = 0.0;
  real node2 = 0.16;
  real sampled_v02 = 0.16;
  real sampled_v01 = 0.0;
  real top;
  logic running = 1'b0;
  initial cmp = 1'b0;

  // Load parameters named on the command line; a testbench may call
  // load_parameters itself instead.
  initial begin
    string path;
    if ($value$plusargs("model_params=%s", path)) load_parameters(path);
  end

  // Scalar parameters by number, for the reader
  localparam int SCALARS = 28;

  function automatic string scalar_name(input int k);
    case (k)
       0: return "vbias";
       1: return "vcm";
       2: return "a";
       3: return "b";
       4: return "p3";
       5: return "p4";
       6: return "offset1";
       7: return "offset2";
       8: return "hold1_node1";
       9: return "hold1_node2";
      10: return "hold1_offset";
      11: return "hold2_node1";
      12: return "hold2_node2";
      13: return "hold2_offset";
      14: return "clip_high";
      15: return "clip_low";
      16: return "buffer1_points";
      17: return "buffer2_gain";
      18: return "buffer2_offset";
      19: return "buffer2_settle";
      20: return "buffer2_clip_high";
      21: return "buffer2_clip_low";
      22: return "start_node1";
      23: return "start_node2";
      24: return "atten_offset";
      25: return "follower_gain";
      26: return "follower_level";
      27: return "replica_level";
      default: return "";
    endcase
  endfunction

  task automatic set_scalar(input int k, input real value);
    case (k)
       0: vbias = value;
       1: vcm = value;
       2: a = value;
       3: b = value;
       4: p3 = value;
       5: p4 = value;
       6: offset1 = value;
       7: offset2 = value;
       8: hold1_node1 = value;
       9: hold1_node2 = value;
      10: hold1_offset = value;
      11: hold2_node1 = value;
      12: hold2_node2 = value;
      13: hold2_offset = value;
      14: clip_high = value;
      15: clip_low = value;
      16: buffer1_points = int'(value);
      17: buffer2_gain = value;
      18: buffer2_offset = value;
      19: buffer2_settle = value;
      20: buffer2_clip_high = value;
      21: buffer2_clip_low = value;
      22: start_node1 = value;
      23: start_node2 = value;
      24: atten_offset = value;
      25: follower_gain = value;
      26: follower_level = value;
      27: replica_level = value;
      default: ;
    endcase
  endtask

  // Read "name value" lines. A table entry carries its index in its name
  // (buffer1_in_7, atten_gain_12). Every scalar, every table entry up to
  // buffer1_points and every attenuator code must appear exactly once, and
  // a line that does not read as a known name and one number stops the run,
  // so that a short or garbled file never runs on the built-in defaults.
  task automatic load_parameters(input string path);
    int file, count, index, fields, line_number, k, known;
    string line, name, rest;
    real value;
    bit scalar_seen [SCALARS];
    bit in_seen [TABLE_SIZE];
    bit out_seen [TABLE_SIZE];
    bit transfer_seen [TABLE_SIZE];
    bit gain_seen [16];

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "hometone_analog: cannot open parameter file %s", path);
    for (k = 0; k < SCALARS; k++) scalar_seen[k] = 1'b0;
    for (k = 0; k < TABLE_SIZE; k++) begin
      in_seen[k] = 1'b0;
      out_seen[k] = 1'b0;
      transfer_seen[k] = 1'b0;
    end
    for (k = 0; k < 16; k++) gain_seen[k] = 1'b0;
    count = 0;
    line_number = 0;
    while (!$feof(file)) begin
      line = "";
      void'($fgets(line, file));
      line_number++;

      // Skip blank lines and comments
      if (line.len() == 0 || $sscanf(line, "%s", name) < 1 || name[0] == "#") continue;
      fields = $sscanf(line, "%s %f %s", name, value, rest);
      if (fields != 2)
        $fatal(1, "hometone_analog: %s line %0d does not read as a name and one number: %s", path, line_number, line);

      // Table entries
      known = 1;
      if ($sscanf(name, "buffer1_in_%d", index) == 1
          || $sscanf(name, "buffer1_out_%d", index) == 1
          || $sscanf(name, "buffer1_transfer_out_%d", index) == 1) begin
        if (index < 0 || index >= TABLE_SIZE)
          $fatal(1, "hometone_analog: %s line %0d: %s is beyond the %0d-entry table", path, line_number, name, TABLE_SIZE);
        if ($sscanf(name, "buffer1_in_%d", index) == 1) begin
          if (in_seen[index]) known = -1;
          in_seen[index] = 1'b1;
          buffer1_in[index] = value;
        end else if ($sscanf(name, "buffer1_out_%d", index) == 1) begin
          if (out_seen[index]) known = -1;
          out_seen[index] = 1'b1;
          buffer1_out[index] = value;
        end else begin
          if (transfer_seen[index]) known = -1;
          transfer_seen[index] = 1'b1;
          buffer1_transfer_out[index] = value;
        end
      end else if ($sscanf(name, "atten_gain_%d", index) == 1) begin
        if (index < 0 || index > 15)
          $fatal(1, "hometone_analog: %s line %0d: %s is not a code of 0 to 15", path, line_number, name);
        if (gain_seen[index]) known = -1;
        gain_seen[index] = 1'b1;
        atten_gain[index] = value;
      end else begin

        // Scalars
        known = 0;
        for (k = 0; k < SCALARS; k++) begin
          if (name == scalar_name(k)) begin
            known = scalar_seen[k] ? -1 : 1;
            scalar_seen[k] = 1'b1;
            set_scalar(k, value);
          end
        end
      end
      if (known == 0) $fatal(1, "hometone_analog: %s line %0d: unknown parameter %s", path, line_number, name);
      if (known < 0) $fatal(1, "hometone_analog: %s line %0d: %s given twice", path, line_number, name);
      count++;
    end
    $fclose(file);

    // Every parameter present
    for (k = 0; k < SCALARS; k++)
      if (!scalar_seen[k]) $fatal(1, "hometone_analog: %s gives no %s", path, scalar_name(k));
    if (buffer1_points < 2 || buffer1_points > TABLE_SIZE)
      $fatal(1, "hometone_analog: %s gives %0d buffer1 points, 2 to %0d are needed", path, buffer1_points, TABLE_SIZE);
    for (k = 0; k < TABLE_SIZE; k++) begin
      if (k < buffer1_points && !(in_seen[k] && out_seen[k] && transfer_seen[k]))
        $fatal(1, "hometone_analog: %s: buffer1 table entry %0d is incomplete", path, k);
      if (k >= buffer1_points && (in_seen[k] || out_seen[k] || transfer_seen[k]))
        $fatal(1, "hometone_analog: %s: buffer1 table entry %0d is beyond buffer1_points", path, k);
    end
    for (k = 0; k < 16; k++)
      if (!gain_seen[k]) $fatal(1, "hometone_analog: %s gives no atten_gain_%0d", path, k);
    $display("hometone_analog: %0d parameters from %s", count, path);
    node1 = start_node1;
    node2 = start_node2;
    sampled_v01 = f_sampled(start_node1);
    sampled_v02 = buffer2(start_node2);
  endtask

  // Interpolate a buffer1 table, flat beyond its ends
  function automatic real lookup(input real x, input bit transfer);
    int i;
    real fraction, low, high;
    if (buffer1_points < 2) return (x > clip_high) ? clip_high : (x < -clip_low) ? -clip_low : x;
    if (x <= buffer1_in[0]) return transfer ? buffer1_transfer_out[0] : buffer1_out[0];
    if (x >= buffer1_in[buffer1_points - 1])
      return transfer ? buffer1_transfer_out[buffer1_points - 1] : buffer1_out[buffer1_points - 1];
    i = 0;
    while (buffer1_in[i + 1] < x) i++;
    fraction = (x - buffer1_in[i]) / (buffer1_in[i + 1] - buffer1_in[i]);
    low = transfer ? buffer1_transfer_out[i] : buffer1_out[i];
    high = transfer ? buffer1_transfer_out[i + 1] : buffer1_out[i + 1];
    return low + fraction * (high - low);
  endfunction

  // f at the end of the sampling phase, as C3 takes it
  function automatic real f_sampled(input real x);
    return lookup(x, 1'b0);
  endfunction

  // f at the end of the transfer phase, as C4 returns it to node 1
  function automatic real f_transfer(input real x);
    return lookup(x, 1'b1);
  endfunction

  // buffer2 settled on node 2, within its output range
  function automatic real buffer2(input real x);
    real y;
    y = buffer2_gain * x + buffer2_offset;
    if (y > buffer2_clip_high) return buffer2_clip_high;
    if (y < -buffer2_clip_low) return -buffer2_clip_low;
    return y;
  endfunction

  // (1 + a + p4) node1[n] - a f(node1[n]) = node1[n-1] + (a + p4) v02[n-1] + offset1
  function automatic real solve_node1(input real held, input real sampled);
    real rhs, low, high, middle, residual;
    rhs = held + (a + p4) * sampled + offset1;
    low = -2.0;
    high = 2.0;

    // Bisect: the left side rises with node1 while a f' < 1 + a + p4
    repeat (48) begin
      middle = 0.5 * (low + high);
      residual = (1.0 + a + p4) * middle - a * f_transfer(middle) - rhs;
      if (residual > 0.0) high = middle;
      else low = middle;
    end
    return 0.5 * (low + high);
  endfunction

  // (1 + b + p3) node2[n] - b v02[n] = node2[n-1] - b f(node1[n-1]) + offset2,
  // with v02[n] = (1 - settle) buffer2(node2[n]) + settle v02[n-1]
  function automatic real solve_node2(input real held, input real sampled_v01_in, input real sampled_v02_in);
    real lhs, rhs;
    lhs = 1.0 + b + p3 - b * (1.0 - buffer2_settle) * buffer2_gain;
    rhs = held - b * sampled_v01_in + b * (1.0 - buffer2_settle) * buffer2_offset
          + b * buffer2_settle * sampled_v02_in + offset2;
    return rhs / lhs;
  endfunction

  // One clock: the transfer of the last low half, the gates' steps, then
  // the sampling phase of the high half that starts here
  always @(posedge clk or negedge en) begin
    real new1, new2, transfer_v02;
    if (!en) begin
      node1 = start_node1;
      node2 = start_node2;
      sampled_v01 = f_sampled(start_node1);
      sampled_v02 = buffer2(start_node2);
      running = 1'b0;
    end else begin
      if (running) begin
        // Transfer onto node 1 and node 2
        new1 = solve_node1(node1, sampled_v02);
        new2 = solve_node2(node2, sampled_v01, sampled_v02);
        transfer_v02 = buffer2(new2) + buffer2_settle * (sampled_v02 - buffer2(new2));

        // Step both nodes as their gates open
        node1 = new1 + hold1_node1 * new1 + hold1_node2 * new2 + hold1_offset;
        node2 = new2 + hold2_node1 * new1 + hold2_node2 * new2 + hold2_offset;

        // Sample the buffer outputs
        sampled_v01 = f_sampled(node1);
        sampled_v02 = buffer2(node2) + buffer2_settle * (transfer_v02 - buffer2(node2));
      end
      running = 1'b1;
    end
  end

  // Output path
  assign v02 = vcm + scale * sampled_v02;
  assign top = (!en || arst) ? vbias : vbias + atten_offset + atten_gain[code] * (v02 - vcm);
  assign out = follower_level + follower_gain * (top - vbias);
  assign rep = replica_level;

  // Strobe at the falling edge, late in the phase in which v02 is held
  always @(negedge clk or negedge en) begin
    if (!en) cmp <= 1'b0;
    else if (cmpen) cmp <= (out - rep + voff) > 0.0;
  end

endmodule

module hometone_model (input logic clk, input logic en, input real voff, input real scale,
  output real v02, output real out, output logic [3:0] code, output logic done);

  logic arst, cmpen, cmp;
  real rep;

  hometone_analog analog (
    .clk(clk), .en(en), .code(code), .arst(arst), .cmpen(cmpen), .voff(voff), .scale(scale),
    .v02(v02), .out(out), .rep(rep), .cmp(cmp)
  );

  hometone_ctrl ctrl (
    .clk(clk), .en(en), .cmp(cmp), .code(code), .done(done), .arst(arst), .cmpen(cmpen)
  );

endmodule
