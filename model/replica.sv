`timescale 1ns / 1ps

// replica rc and strongarm as real-number equations, stepped at step_ns
module replica_model #(
  parameter real STEP_NS = 0.25,
  // the 2 um discharge switch into the 10.2 pF ramp node at code 31, fitted over 10 to 20 ns of the replica
  // cell's discharge at slow_cold (schematic), 4.2 ns at code 13
  parameter real DISCHARGE_NS = 5.7,
  // 4.4 kohm thevenin of the 7 and 12 kohm legs into the 8 pF vth decoupling, 35 ns from the nominal
  // values and 44 ns in the same slow_cold transient, where rppd and cmim both sit high
  parameter real DIVIDER_NS = 44.0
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

  // with rep_en low the divider's foot switch is open, and vth drifts up to vdd through the upper 7 kohm alone
  localparam real IDLE_NS = DIVIDER_NS * 19.0 / 12.0;
  // vth moves slowly beside the ramp, so it is stepped four times coarser to keep the model cheap
  localparam real THRESHOLD_STEP_NS = 4.0 * STEP_NS;

  integer draws = 1;
  real    discharge_keep;
  real    divider_keep;
  real    idle_keep;

  function automatic real rc_ns(input logic [4:0] bits);
    return rc_zero_ns + rc_step_ns * bits;
  endfunction

  initial begin
    vc = 0.0;
    vth = 0.0;
    discharge_keep = $exp(-STEP_NS / DISCHARGE_NS);
    divider_keep = $exp(-THRESHOLD_STEP_NS / DIVIDER_NS);
    idle_keep = $exp(-THRESHOLD_STEP_NS / IDLE_NS);
  end

  // ramp: vdd (1 - exp(-t / rc)) while charging, emptied through the discharge switch, parked while off
  always #(STEP_NS) begin
    if (!rep_en)
      vc = 0.0;
    else if (rep_dis)
      vc = vc * discharge_keep;
    else if (rep_chg)
      vc = vc + (vdd - vc) * (1.0 - $exp(-STEP_NS / rc_ns(code)));
  end

  // threshold: the divider's thevenin into the decoupling
  always #(THRESHOLD_STEP_NS) begin
    if (rep_en)
      vth = threshold_ratio * vdd + (vth - threshold_ratio * vdd) * divider_keep;
    else
      vth = vdd + (vth - vdd) * idle_keep;
  end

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
