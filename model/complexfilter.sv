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
  input  real        ratio_error,
  input  real        divider_error,
  output real        out_i,
  output real        out_q,
  output logic [4:0] code,
  output logic       done
);

  logic rep_en, rep_dis, rep_chg, strobe, cmp;
  real vc, vth;

  // the replica's mismatch against the filter scales its rc alone, and the divider's error moves vth, which
  // the comparator cannot tell from its own offset
  localparam real THRESHOLD_RATIO = 12.0 / 19.0;

  calibration_model calibration (
    .clk       (clk),
    .rst_n     (rst_n),
    .vdd       (vdd),
    .rc_zero_ns(rc_zero_ns * (1.0 + ratio_error)),
    .rc_step_ns(rc_step_ns * (1.0 + ratio_error)),
    .offset    (offset + THRESHOLD_RATIO * divider_error * vdd),
    .undecided (0.0),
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
