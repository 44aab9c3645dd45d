`timescale 1ns / 1ps

// impulse response of the filter model at every code
module sweep_codes;

  localparam int RECORD_NS = 8000;
  localparam int PULSE_NS = 20;

  real a0, gbw_eff_hz, rc_zero_ns, rc_step_ns;
  real in_i = 0.0;
  real in_q = 0.0;
  real out_i, out_q;
  logic [4:0] code;
  integer file;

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

  `include "argument.svh"

  initial begin
    argument("a0", a0);
    argument("gbw_eff_hz", gbw_eff_hz);
    argument("rc_zero_ns", rc_zero_ns);
    argument("rc_step_ns", rc_step_ns);

    // start off the 0.25 ns step grid, so the drive never changes on a step of the filter
    #1.1;

    for (int index = 0; index < 32; index++) begin
      code = index;
      #100;
      file = $fopen($sformatf("impulse_%0d.txt", index), "w");
      if (file == 0) begin
        $display("error: cannot write impulse_%0d.txt", index);
        $fatal(1);
      end
      for (int step = 0; step < RECORD_NS; step++) begin
        in_i = step < PULSE_NS ? 0.5 * (1 - $cos(2 * 3.141592653589793 * step / PULSE_NS)) : 0.0;
        #1;
        $fwrite(file, "%0d %.6e %.9e %.9e\n", step, in_i, out_i, out_q);
      end
      $fclose(file);
    end
    $display("codes = 32");
    $finish;
  end

endmodule


// the calibration logic and the replica model once for each line of offset, ratio error and divider error in a
// file, with a reset between runs
module sweep_calibration;

  localparam real HALF_PERIOD_NS = 30.5474;
  localparam int LIMIT_NS = 20000;
  localparam real THRESHOLD_RATIO = 12.0 / 19.0;

  real vdd, rc_zero_ns, rc_step_ns;
  real offset = 0.0;
  real ratio_error = 0.0;
  real divider_error = 0.0;
  real vc, vth;
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic rep_en, rep_dis, rep_chg, strobe, cmp;
  logic [4:0] code;
  logic done;
  integer cycles = 0;
  integer count = 0;
  integer source, sink;
  string offsets;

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

  always #(HALF_PERIOD_NS) clk = ~clk;

  always @(posedge clk)
    if (rst_n)
      cycles <= cycles + 1;

  `include "argument.svh"

  initial begin
    argument("vdd", vdd);
    argument("rc_zero_ns", rc_zero_ns);
    argument("rc_step_ns", rc_step_ns);
    if (!$value$plusargs("offsets=%s", offsets)) begin
      $display("error: +offsets= not given");
      $fatal(1);
    end
    source = $fopen(offsets, "r");
    sink = $fopen("codes.txt", "w");
    if (source == 0 || sink == 0) begin
      $display("error: cannot read %s or write codes.txt", offsets);
      $fatal(1);
    end

    while ($fscanf(source, "%f %f %f\n", offset, ratio_error, divider_error) == 3) begin

      // reset and release on falling edges, away from the logic's clock edge
      @(negedge clk) rst_n = 1'b0;
      repeat (2) @(negedge clk);
      cycles = 0;
      rst_n = 1'b1;

      fork
        wait (done);
        #(LIMIT_NS) begin
          $display("error: no done within %0d ns for offset %g", LIMIT_NS, offset);
          $fatal(1);
        end
      join_any
      disable fork;
      $fwrite(sink, "%.9e %.9e %.9e %0d %0d\n", offset, ratio_error, divider_error, code, cycles);
      count++;
    end
    $fclose(source);
    $fclose(sink);
    $display("offsets = %0d", count);
    $finish;
  end

endmodule
