`timescale 1ns / 1ps

// the calibration as built: the search logic itself around the replica and comparator model
module calibration_model (
  input  logic       clk,
  input  logic       rst_n,
  input  real        vdd,
  input  real        rc_zero_ns,
  input  real        rc_step_ns,
  input  real        offset,
  input  real        undecided,
  output logic       rep_en,
  output logic       rep_dis,
  output logic       rep_chg,
  output logic       strobe,
  output logic       cmp,
  output logic [4:0] code,
  output logic       done,
  output real        vc,
  output real        vth
);

  // threshold divider: 12 of 19 units below vth
  localparam real THRESHOLD_RATIO = 12.0 / 19.0;

  cal_ctrl control (
    .clk    (clk),
    .rst_n  (rst_n),
    .cmp    (cmp),
    .rep_en (rep_en),
    .rep_dis(rep_dis),
    .rep_chg(rep_chg),
    .strobe (strobe),
    .code   (code),
    .done   (done)
  );

  replica_model replica (
    .rep_en         (rep_en),
    .rep_dis        (rep_dis),
    .rep_chg        (rep_chg),
    .strobe         (strobe),
    .code           (code),
    .vdd            (vdd),
    .threshold_ratio(THRESHOLD_RATIO),
    .rc_zero_ns     (rc_zero_ns),
    .rc_step_ns     (rc_step_ns),
    .offset         (offset),
    .undecided      (undecided),
    .vc             (vc),
    .vth            (vth),
    .cmp            (cmp)
  );

endmodule
