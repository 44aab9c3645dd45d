`timescale 1ns / 1ps

// replica rc and strongarm as real-number equations, stepped at step_ns
module replica_model #(
  parameter real STEP_NS = 0.25
) (
  input  logic       rep_en,
  input  logic       rep_dis,
  input  logic       rep_chg,
  input  logic       strobe,
  input  logic [4:0] code,
  input  real        vdd,
  input  real        threshold_ratio,
  input  real        rc_zero_ns,
  input  real        rc_step_ns,
  input  real        offset,
  input  real        undecided,
  output real        vc,
  output real        vth,
  output logic       cmp
);

  integer draws = 1;

  function automatic real rc_ns(input logic [4:0] bits);
    return rc_zero_ns + rc_step_ns * bits;
  endfunction

  initial vc = 0.0;

  // ramp: vdd (1 - exp(-t / rc)) while charging, emptied by the discharge switch, parked while off
  always #(STEP_NS) begin
    if (!rep_en || rep_dis)
      vc = 0.0;
    else if (rep_chg)
      vc = vc + (vdd - vc) * (1.0 - $exp(-STEP_NS / rc_ns(code)));
  end

  always @* vth = rep_en ? threshold_ratio * vdd : 0.0;

  // latch: vc against vth plus the input-referred offset on the strobe edge; within undecided of the
  // threshold the decision is a coin toss, as a latch near metastability settles either way
  always @(posedge strobe) begin
    if ((vc - vth - offset) > undecided)
      cmp <= 1'b1;
    else if ((vc - vth - offset) < -undecided)
      cmp <= 1'b0;
    else
      cmp <= $random(draws) & 1;
  end

endmodule
