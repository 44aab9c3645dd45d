`timescale 1ns / 1ps

module testbench;

  localparam real HALF_PERIOD_NS = 30.5474;
  localparam int RECORD_NS = 8000;
  localparam int PULSE_NS = 20;

  real vdd, a0, gbw_eff_hz, rc_zero_ns, rc_step_ns, offset, ratio_error, divider_error, gbw;
  real in_i = 0.0;
  real in_q = 0.0;
  real out_i, out_q;
  real factors [3] = '{1.0, 0.75, 1.35};
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic [4:0] code;
  logic done;
  integer cycles = 0;
  integer file;

  complexfilter_model model (
    .clk          (clk),
    .rst_n        (rst_n),
    .in_i         (in_i),
    .in_q         (in_q),
    .vdd          (vdd),
    .a0           (a0),
    .gbw_eff_hz   (gbw),
    .rc_zero_ns   (rc_zero_ns),
    .rc_step_ns   (rc_step_ns),
    .offset       (offset),
    .ratio_error  (ratio_error),
    .divider_error(divider_error),
    .out_i        (out_i),
    .out_q        (out_q),
    .code         (code),
    .done         (done)
  );

  always #(HALF_PERIOD_NS) clk = ~clk;

  always @(posedge clk)
    if (rst_n)
      cycles <= cycles + 1;

  `include "argument.svh"

  // impulse on i, a raised cosine of PULSE_NS; i and q are alike, so it gives the whole complex response
  task automatic impulse(input string name);
    file = $fopen(name, "w");
    if (file == 0) begin
      $display("error: cannot write %s", name);
      $fatal(1);
    end
    for (int step = 0; step < RECORD_NS; step++) begin
      in_i = step < PULSE_NS ? 0.5 * (1 - $cos(2 * 3.141592653589793 * step / PULSE_NS)) : 0.0;
      #1;
      $fwrite(file, "%0d %.6e %.9e %.9e\n", step, in_i, out_i, out_q);
    end
    $fclose(file);
  endtask

  initial begin
    argument("vdd", vdd);
    argument("a0", a0);
    argument("gbw_eff_hz", gbw_eff_hz);
    argument("rc_zero_ns", rc_zero_ns);
    argument("rc_step_ns", rc_step_ns);
    argument("offset", offset);
    argument("ratio_error", ratio_error);
    argument("divider_error", divider_error);
    gbw = gbw_eff_hz;

    // calibration from reset release
    #(4 * HALF_PERIOD_NS) rst_n = 1'b1;
    fork
      wait (done);
      #20000 begin
        $display("error: no done within 20 us");
        $fatal(1);
      end
    join_any
    disable fork;
    $display("code = %0d", code);
    $display("done_cycles = %0d", cycles);

    // responses at the code found, at gbw_eff and at 0.75 and 1.35 of it
    foreach (factors[index]) begin
      gbw = gbw_eff_hz * factors[index];
      #100;
      impulse($sformatf("impulse_%0d.txt", index));
    end
    $finish;
  end

endmodule
