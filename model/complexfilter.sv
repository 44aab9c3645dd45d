`timescale 1ns / 1ps

// the filter and its calibration as real numbers around the calibration logic itself
module complexfilter_model (
  input  logic       clk,
  input  logic       rst_n,
  input  real        in_i,
  input  real        in_q,
  input  real        vdd,
  input  real        a0,
  input  real        gbw_eff_hz,
  input  real        rc_zero_ns,
  input  real        rc_step_ns,
  input  real        offset,
  output real        out_i,
  output real        out_q,
  output logic [4:0] code,
  output logic       done
);

  // threshold divider: 12 of 19 units below vth
  localparam real THRESHOLD_RATIO = 12.0 / 19.0;

  logic rep_en, rep_dis, rep_chg, strobe, cmp;
  real vc, vth;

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
    .undecided      (0.0),
    .vc             (vc),
    .vth            (vth),
    .cmp            (cmp)
  );

  filter_model filter (
    .in_i      (in_i),
    .in_q      (in_q),
    .code      (code),
    .a0        (a0),
    .gbw_eff_hz(gbw_eff_hz),
    .rc_zero_ns(rc_zero_ns),
    .rc_step_ns(rc_step_ns),
    .out_i     (out_i),
    .out_q     (out_q)
  );

endmodule
