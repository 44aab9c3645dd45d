`timescale 1ns / 1fs

module search_bench;

  // the femtosecond precision keeps this period from rounding to the picosecond
  localparam real PERIOD = 1.0e3 / 16.368;
  localparam real RATIO = 12.0 / 19.0;
  localparam real UNDECIDED = 1.0e-3;
  // the model's 0.25 ns step moves the end of the ramp by up to 0.12 mV
  localparam real STEP_ERROR = 0.15e-3;
  localparam int SETTLE_CYCLES = 4;
  localparam int DISCHARGE_CYCLES = 2;
  localparam int CHARGE_CYCLES = 16;
  localparam int SAMPLE_CYCLES = 2;
  localparam int TRIALS = 5;
  localparam int DONE_CYCLES = 105;
  localparam int LIMIT_CYCLES = 160;
  localparam int WATCH_CYCLES = 24;
  localparam int RESET_CYCLES = 3;
  localparam int SWEEP_CASES = 320;
  localparam int THRESHOLD_ROUNDS = 4;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       cmp;
  logic       rep_en;
  logic       rep_dis;
  logic       rep_chg;
  logic       strobe;
  logic [4:0] code;
  logic       done;

  real vdd = 1.2;
  real rc_zero = 747.6;
  real rc_step = 15.6;
  real offset = 0.0;
  real undecided = UNDECIDED;
  real vc;
  real vth;

  // crossings at and beyond the ends of the bank
  real ends[] = '{-12.0, -1.4, -0.7, -0.3, 0.0, 0.4, 0.6, 30.4, 30.6, 31.0, 31.3, 31.7, 32.5, 44.0};

  integer seed = 1;
  int     cases = 0;
  int     failures = 0;
  int     undecided_trials = 0;
  int     straddled_cases = 0;
  bit     in_reset = 1'b0;
  bit     reset_code_wrong;
  bit     reset_active;

  // control sequence, counted in rising edges from reset release
  int         edges = 0;
  int         trials;
  int         sequence_trials = 0;
  int         enable_edge;
  int         discharge_edge;
  int         charge_edge;
  int         strobe_edge;
  bit         discharging_begun;
  bit         discharged;
  bit         charged;
  logic       last_en;
  logic       last_dis;
  logic       last_chg;
  logic       last_strobe;
  logic       last_done;
  logic [4:0] last_code;

  calibration_model calibration (
    .clk       (clk),
    .rst_n     (rst_n),
    .vdd       (vdd),
    .rc_zero_ns(rc_zero),
    .rc_step_ns(rc_step),
    .offset    (offset),
    .undecided (undecided),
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

  always #(PERIOD / 2.0) clk = ~clk;

  // trials that end inside the comparator's coin-toss band
  always @(posedge strobe) begin
    if (vc - vth - offset <= UNDECIDED && vc - vth - offset >= -UNDECIDED)
      undecided_trials++;
  end

  // outputs held through reset, from 1 ns after it is asserted until it is released
  always @(in_reset or code or rep_en or rep_dis or rep_chg or strobe)
    if (in_reset) begin
      if (code !== 5'b10000)
        reset_code_wrong = 1'b1;
      if (rep_en !== 1'b0 || rep_dis !== 1'b0 || rep_chg !== 1'b0 || strobe !== 1'b0)
        reset_active = 1'b1;
    end

  // outputs just before each edge; nonblocking updates in cal_ctrl have not landed yet
  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      edges = 0;
      trials = 0;
      enable_edge = 0;
      discharging_begun = 1'b0;
      discharged = 1'b0;
      charged = 1'b0;
    end else begin
      edges++;
      last_en = rep_en;
      last_dis = rep_dis;
      last_chg = rep_chg;
      last_strobe = strobe;
      last_done = done;
      last_code = code;
    end

  // outputs just after each edge, against those before it
  always @(negedge clk)
    if (rst_n === 1'b1 && edges > 0)
      check_sequence();

  function automatic real uniform(input real low, input real high);
    return low + (high - low) * ($unsigned($random(seed)) / 4294967296.0);
  endfunction

  // rc whose ramp meets the threshold plus the offset on the strobe edge
  function automatic real matched_rc(input real supply, input real shift);
    return CHARGE_CYCLES * PERIOD / $ln(supply / (supply * (1.0 - RATIO) - shift));
  endfunction

  // code whose ramp meets the threshold plus the offset on the strobe edge
  function automatic real crossing();
    return (matched_rc(vdd, offset) - rc_zero) / rc_step;
  endfunction

  // a bit is kept only where its trial ramp crosses early, so the search ends on the truncated crossing
  function automatic int truncated(input real position);
    if (position <= 0.0)
      return 0;
    if (position >= 31.0)
      return 31;
    return $rtoi($floor(position));
  endfunction

  // codes the search may end on: the truncated crossing, and its neighbour where the comparator's
  // coin-toss band and the model's step put the crossing on either side of a code
  task automatic expected_codes(output int lowest, output int highest);
    lowest = truncated((matched_rc(vdd, offset + UNDECIDED + STEP_ERROR) - rc_zero) / rc_step);
    highest = truncated((matched_rc(vdd, offset - UNDECIDED - STEP_ERROR) - rc_zero) / rc_step);
  endtask

  task automatic fail(input string what);
    failures++;
    $display("failure: case %0d, %s (vdd %.3f V, rc %.2f ns + %.3f ns a code, offset %.3f mV, crossing %.3f)",
             cases, what, vdd, rc_zero, rc_step, offset * 1.0e3, crossing());
  endtask

  task automatic check_sequence();
    if (rep_en === 1'b1 && last_en !== 1'b1)
      enable_edge = edges;
    if (rep_en !== 1'b1 && last_en === 1'b1 && done !== 1'b1)
      fail($sformatf("rep_en fell on edge %0d before done", edges));

    if (rep_dis === 1'b1 && rep_chg === 1'b1 && !(last_dis === 1'b1 && last_chg === 1'b1))
      fail($sformatf("rep_dis and rep_chg both high on edge %0d", edges));

    // discharge
    if (rep_dis === 1'b1 && last_dis !== 1'b1) begin
      if (!discharging_begun && rep_en !== 1'b1)
        fail($sformatf("first discharge on edge %0d with rep_en low", edges));
      else if (!discharging_begun && edges - enable_edge < SETTLE_CYCLES)
        fail($sformatf("first discharge on edge %0d, %0d cycles after rep_en rose, expected at least %0d",
                       edges, edges - enable_edge, SETTLE_CYCLES));
      discharging_begun = 1'b1;
      discharge_edge = edges;
    end
    if (rep_dis !== 1'b1 && last_dis === 1'b1) begin
      if (edges - discharge_edge < DISCHARGE_CYCLES)
        fail($sformatf("trial %0d discharge on edges %0d to %0d, expected at least %0d cycles",
                       trials + 1, discharge_edge, edges, DISCHARGE_CYCLES));
      discharged = 1'b1;
    end

    // charge
    if (rep_chg === 1'b1 && last_chg !== 1'b1) begin
      if (!discharged)
        fail($sformatf("trial %0d charge from edge %0d with no discharge before it", trials + 1, edges));
      discharged = 1'b0;
      charged = 1'b1;
      charge_edge = edges;
    end
    if (rep_chg !== 1'b1 && last_chg === 1'b1) begin
      if (edges - charge_edge != CHARGE_CYCLES)
        fail($sformatf("trial %0d charge on edges %0d to %0d, expected %0d cycles",
                       trials + 1, charge_edge, edges, CHARGE_CYCLES));
      if (strobe !== 1'b1)
        fail($sformatf("trial %0d charge ended on edge %0d with no strobe", trials + 1, edges));
    end

    // strobe on the last edge of the charge, sample two edges later
    if (strobe === 1'b1 && last_strobe !== 1'b1) begin
      trials++;
      sequence_trials++;
      if (!charged)
        fail($sformatf("trial %0d strobe on edge %0d with no charge before it", trials, edges));
      else if (edges - charge_edge != CHARGE_CYCLES)
        fail($sformatf("trial %0d strobe on edge %0d, %0d edges into its charge, expected %0d",
                       trials, edges, edges - charge_edge, CHARGE_CYCLES));
      charged = 1'b0;
      strobe_edge = edges;
    end
    if (code !== last_code && last_done !== 1'b1 && (trials == 0 || edges != strobe_edge + SAMPLE_CYCLES))
      fail($sformatf("code moved on edge %0d, not %0d edges after a strobe", edges, SAMPLE_CYCLES));

    // end of the search
    if (done === 1'b1 && last_done !== 1'b1) begin
      if (trials != TRIALS)
        fail($sformatf("done on edge %0d after %0d trials, expected %0d", edges, trials, TRIALS));
      else if (edges != strobe_edge + SAMPLE_CYCLES)
        fail($sformatf("done on edge %0d, expected the sample of the last trial on edge %0d",
                       edges, strobe_edge + SAMPLE_CYCLES));
      if (rep_en !== 1'b0 || rep_dis !== 1'b0 || rep_chg !== 1'b0 || strobe !== 1'b0)
        fail($sformatf("replica control or strobe still high as done rose on edge %0d", edges));
    end
  endtask

  // reset asserted at a random point of the cycle, released on a falling edge
  task automatic reset_search();
    @(negedge clk);
    #(uniform(0.05, 0.95) * PERIOD) rst_n = 1'b0;
    #1 in_reset = 1'b1;
    repeat (RESET_CYCLES) @(negedge clk);
    in_reset = 1'b0;
    rst_n = 1'b1;
  endtask

  task automatic check_result(input int cycles);
    bit         replica_on = 1'b0;
    bit         moved = 1'b0;
    int         lowest;
    int         highest;
    logic [4:0] held;

    if (cycles > DONE_CYCLES)
      fail($sformatf("done on cycle %0d", cycles));

    expected_codes(lowest, highest);
    if (lowest != highest)
      straddled_cases++;
    if ($isunknown(code) || code < lowest || code > highest) begin
      if (lowest == highest)
        fail($sformatf("code %0d, expected %0d", code, lowest));
      else
        fail($sformatf("code %0d, expected %0d or %0d", code, lowest, highest));
    end

    held = code;
    for (int i = 0; i <= WATCH_CYCLES; i++) begin
      if (i > 0)
        @(negedge clk);
      if (rep_en !== 1'b0 || rep_chg !== 1'b0 || rep_dis !== 1'b0)
        replica_on = 1'b1;
      if (code !== held)
        moved = 1'b1;
    end
    if (replica_on)
      fail("replica left on after done");
    if (moved)
      fail("code moved after done");
  endtask

  task automatic run_case(input int aborted_cycles);
    int cycles = 0;

    cases++;
    reset_code_wrong = 1'b0;
    reset_active = 1'b0;
    reset_search();
    if (aborted_cycles > 0) begin
      repeat (aborted_cycles) @(negedge clk);
      reset_search();
    end
    if (reset_code_wrong)
      fail("code other than 10000 during reset");
    if (reset_active)
      fail("replica control or strobe high during reset");

    while (done !== 1'b1 && cycles < LIMIT_CYCLES) begin
      @(negedge clk);
      cycles++;
    end
    if (done !== 1'b1)
      fail($sformatf("no done within %0d cycles", LIMIT_CYCLES));
    else
      check_result(cycles);
  endtask

  task automatic sweep_case(input real target, input int aborted_cycles);
    vdd = uniform(1.08, 1.32);
    rc_step = uniform(12.5, 18.7);
    offset = uniform(-3.0e-3, 3.0e-3);
    rc_zero = matched_rc(vdd, offset) - target * rc_step;
    run_case(aborted_cycles);
  endtask

  // the offset puts the end of this code's ramp inside the coin-toss band
  task automatic threshold_case(input int trial);
    real ramp_end;

    vdd = uniform(1.08, 1.32);
    rc_step = uniform(12.5, 18.7);
    rc_zero = matched_rc(vdd, 0.0) - (trial + uniform(-0.5, 0.5)) * rc_step;
    ramp_end = vdd * (1.0 - $exp(-CHARGE_CYCLES * PERIOD / (rc_zero + rc_step * trial)));
    // half the band only, because the model's 0.25 ns step moves the end of the ramp by up to 0.12 mV
    offset = ramp_end - RATIO * vdd - uniform(-0.5, 0.5) * UNDECIDED;
    run_case(0);
  endtask

  initial begin
    foreach (ends[i])
      sweep_case(ends[i], 0);

    // every fourth case is reset once partway through a search
    for (int i = 0; i < SWEEP_CASES; i++)
      sweep_case(uniform(-3.0, 34.0), i % 4 == 0 ? $rtoi(uniform(1.0, 104.0)) : 0);

    for (int round = 0; round < THRESHOLD_ROUNDS; round++)
      for (int trial = 1; trial < 32; trial++)
        threshold_case(trial);

    $display("cases = %0d", cases);
    $display("undecided_trials = %0d", undecided_trials);
    $display("straddled_cases = %0d", straddled_cases);
    $display("sequence_trials = %0d", sequence_trials);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
