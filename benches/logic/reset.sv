`timescale 1ns / 1fs

module reset_pair (
  input  logic       clk,
  input  logic       rst_n,
  output logic [9:0] outputs
);

  logic       cmp;
  logic       rep_en;
  logic       rep_dis;
  logic       rep_chg;
  logic       strobe;
  logic [4:0] code;
  logic       done;
  real        vc;
  real        vth;

  calibration_model calibration (
    .clk       (clk),
    .rst_n     (rst_n),
    .vdd       (1.2),
    .rc_zero_ns(747.6),
    .rc_step_ns(15.6),
    .offset    (0.0),
    .undecided (1.0e-3),
    .rep_en    (rep_en),
    .rep_dis   (rep_dis),
    .rep_chg   (rep_chg),
    .strobe    (strobe),
    .cmp       (cmp),
    .code      (code),
    .done      (done),
    .vc        (vc),
    .vth       (vth)
  );

  assign outputs = {done, code, strobe, rep_chg, rep_dis, rep_en};

endmodule

module reset_bench;

  localparam real PERIOD = 1.0e3 / 16.368;
  localparam int RUN_CYCLES = 140;
  localparam real SAMPLE = 5.0;

  logic       running_clk = 1'b0;
  logic       running_rst_n = 1'b1;
  logic [9:0] running_outputs;
  logic [9:0] running_unknown = '0;
  bit         running_watch = 1'b0;

  logic       stopped_clk = 1'b0;
  logic       stopped_rst_n = 1'b1;
  logic [9:0] stopped_outputs;
  logic [9:0] stopped_unknown = '0;
  bit         stopped_watch = 1'b0;

  logic [3:0] running_active = '0;
  logic [3:0] stopped_active = '0;

  int samples = 0;

  reset_pair running (
    .clk    (running_clk),
    .rst_n  (running_rst_n),
    .outputs(running_outputs)
  );

  reset_pair stopped (
    .clk    (stopped_clk),
    .rst_n  (stopped_rst_n),
    .outputs(stopped_outputs)
  );

  function automatic string output_name(input int index);
    case (index)
      0: return "rep_en";
      1: return "rep_dis";
      2: return "rep_chg";
      3: return "strobe";
      9: return "done";
      default: return $sformatf("code[%0d]", index - 4);
    endcase
  endfunction

  function automatic logic [9:0] unknown_bits(input logic [9:0] value);
    logic [9:0] bits;
    for (int i = 0; i < 10; i++)
      bits[i] = $isunknown(value[i]);
    return bits;
  endfunction

  // reset asserted and released with the clock running
  always #(PERIOD / 2.0) running_clk = ~running_clk;

  initial begin
    #(3.3 * PERIOD) running_rst_n = 1'b0;
    #1 running_watch = 1'b1;
    #(4.0 * PERIOD) running_rst_n = 1'b1;
  end

  // reset asserted and released with the clock stopped, then the clock started
  initial begin
    #100 stopped_rst_n = 1'b0;
    #1 stopped_watch = 1'b1;
    #200 stopped_rst_n = 1'b1;
    #200 forever #(PERIOD / 2.0) stopped_clk = ~stopped_clk;
  end

  // replica controls and strobe that are not low
  function automatic logic [3:0] active_bits(input logic [9:0] value);
    logic [3:0] bits;
    for (int i = 0; i < 4; i++)
      bits[i] = value[i] !== 1'b0;
    return bits;
  endfunction

  // every change, and a steady grid for outputs that never change
  always @(running_outputs)
    if (running_watch) begin
      running_unknown |= unknown_bits(running_outputs);
      if (!running_rst_n)
        running_active |= active_bits(running_outputs);
    end

  always @(stopped_outputs)
    if (stopped_watch) begin
      stopped_unknown |= unknown_bits(stopped_outputs);
      if (!stopped_rst_n)
        stopped_active |= active_bits(stopped_outputs);
    end

  always #(SAMPLE) begin
    if (running_watch) begin
      running_unknown |= unknown_bits(running_outputs);
      if (!running_rst_n)
        running_active |= active_bits(running_outputs);
    end
    if (stopped_watch) begin
      stopped_unknown |= unknown_bits(stopped_outputs);
      if (!stopped_rst_n)
        stopped_active |= active_bits(stopped_outputs);
    end
    if (running_watch && stopped_watch)
      samples++;
  end

  initial begin
    #(500.0 + RUN_CYCLES * PERIOD);
    for (int i = 9; i >= 0; i--) begin
      if (running_unknown[i])
        $display("unknown: %s with the clock running through reset", output_name(i));
      if (stopped_unknown[i])
        $display("unknown: %s with the clock stopped through reset", output_name(i));
    end
    for (int i = 3; i >= 0; i--) begin
      if (running_active[i])
        $display("failure: %s not low during reset with the clock running", output_name(i));
      if (stopped_active[i])
        $display("failure: %s not low during reset with the clock stopped", output_name(i));
    end
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", $countones(running_unknown) + $countones(stopped_unknown));
    $display("failures = %0d", $countones(running_active) + $countones(stopped_active));
    $finish;
  end

endmodule
