`timescale 1ns / 1ps

module sar_trim_tb;

  parameter int BENCH_CYCLES = 150000;

  localparam real PERIOD_NS = 20.0;
  localparam int DONE_LIMIT = 100;
  localparam int RUN_CYCLES = 200;
  localparam int HOLD_CYCLES = 3;
  localparam int STABLE_CYCLES = 40;
  localparam int OFFSETS = 4;
  localparam int PRINTED_FAILURES = 20;

  // comparator offsets keep every threshold at least 0.2 LSB from a code
  // level, which is above the 0.13 LSB that 40 ns settling leaves after 11 cycles
  real offsets_v[OFFSETS] = '{1.7e-3, -1.7e-3, 12.8e-3, -9.9e-3};
  int  interrupted_targets[4] = '{-2, 21, 42, 65};
  int  reset_cycles[13] = '{3, 8, 9, 20, 21, 33, 45, 57, 69, 79, 80, 81, 95};

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       loop_cmp;
  logic       idle = 1'b0;
  logic [15:0] pattern = 16'hace1;
  wire        cmp = idle ? pattern[0] : loop_cmp;
  logic [5:0] code;
  logic       cal_en;
  logic       calib_done;
  real        half_v = 0.6;
  real        offset_v = 0.0;

  int failures = 0;
  int total_cycles = 0;
  int railed_low = 0;
  int railed_high = 0;
  bit seen[OFFSETS][64];

  sar_trim dut (
      .clk       (clk),
      .rst_n     (rst_n),
      .cmp       (cmp),
      .code      (code),
      .cal_en    (cal_en),
      .calib_done(calib_done)
  );

  trim_loop loop (
      .clk     (clk),
      .code    (code),
      .cal_en  (cal_en),
      .half_v  (half_v),
      .offset_v(offset_v),
      .cmp     (loop_cmp)
  );

  always #(PERIOD_NS / 2.0) clk = ~clk;

  // idle comparator pattern
  always @(posedge clk) pattern <= {pattern[14:0], pattern[15] ^ pattern[13] ^ pattern[12] ^ pattern[10]};

  // cycle limit of the whole bench
  // an unfinished bench counts one failure more, so it never reads as clean
  always @(posedge clk) begin
    total_cycles++;
    if (total_cycles > BENCH_CYCLES) begin
      $display("fail: the bench stopped at its limit of %0d cycles", BENCH_CYCLES);
      $display("failures = %0d", failures + 1);
      $finish;
    end
  end

  function automatic real lsb_v();
    return loop.settled_v(1) - loop.settled_v(0);
  endfunction

  function automatic real target_v(input int position);
    return loop.settled_v(0) + (position + 0.5) * lsb_v();
  endfunction

  function automatic int expected_code(input real half, input real offset);
    int result = 0;
    for (int trial = 0; trial < 64; trial++)
      if (loop.settled_v(trial) <= half + offset) result = trial;
    return result;
  endfunction

  task automatic fail(input string message);
    failures++;
    if (failures <= PRINTED_FAILURES) $display("fail: %s", message);
  endtask

  task automatic assert_reset();
    @(negedge clk);
    #(PERIOD_NS / 4.0) rst_n = 1'b0;
  endtask

  task automatic release_reset();
    repeat (HOLD_CYCLES) @(negedge clk);
    #(PERIOD_NS / 4.0) rst_n = 1'b1;
  endtask

  // from release to calib_done, then the outputs held while the comparator toggles
  task automatic follow(input string label, input int expected);
    int   done_cycle = -1;
    int   cal_en_fall = -1;
    int   falls = 0;
    int   first_trial = -1;
    logic last_cal_en;
    logic [5:0] final_code;

    if (code !== 6'd0 || cal_en !== 1'b1 || calib_done !== 1'b0)
      fail($sformatf("%s: outputs at release are code %b, cal_en %b, calib_done %b", label, code,
                     cal_en, calib_done));
    last_cal_en = cal_en;

    for (int cycle = 1; cycle <= RUN_CYCLES && done_cycle < 0; cycle++) begin
      @(posedge clk);
      #1;
      if (cal_en !== last_cal_en) begin
        if (last_cal_en === 1'b1 && cal_en === 1'b0) begin
          falls++;
          cal_en_fall = cycle;
        end else begin
          fail($sformatf("%s: cal_en went from %b to %b at cycle %0d", label, last_cal_en, cal_en,
                         cycle));
        end
      end
      last_cal_en = cal_en;
      if (first_trial < 0 && code !== 6'd0) first_trial = code;
      if (calib_done === 1'b1) done_cycle = cycle;
      else if (calib_done !== 1'b0) fail($sformatf("%s: calib_done is %b at cycle %0d", label, calib_done, cycle));
    end

    if (done_cycle < 0) begin
      fail($sformatf("%s: no calib_done within %0d cycles", label, RUN_CYCLES));
      return;
    end
    if (done_cycle > DONE_LIMIT)
      fail($sformatf("%s: calib_done after %0d cycles", label, done_cycle));
    if (falls != 1)
      fail($sformatf("%s: cal_en fell %0d times", label, falls));
    else if (cal_en_fall >= done_cycle)
      fail($sformatf("%s: cal_en fell at cycle %0d, calib_done rose at %0d", label, cal_en_fall,
                     done_cycle));
    if (first_trial != 32)
      fail($sformatf("%s: first trial code %0d, not the msb", label, first_trial));
    if (code !== 6'(expected))
      fail($sformatf("%s: code %0d, expected %0d", label, code, expected));

    final_code = code;
    idle = 1'b1;
    repeat (STABLE_CYCLES) begin
      @(posedge clk);
      #1;
      if (code !== final_code || cal_en !== 1'b0 || calib_done !== 1'b1) begin
        fail($sformatf("%s: outputs moved after calib_done (code %b, cal_en %b, calib_done %b)",
                       label, code, cal_en, calib_done));
        break;
      end
    end
    idle = 1'b0;
  endtask

  task automatic trim(input int offset_index, input int position);
    int expected;
    half_v   = target_v(position);
    offset_v = offsets_v[offset_index];
    expected = expected_code(half_v, offset_v);
    seen[offset_index][expected] = 1'b1;
    if (half_v + offset_v < loop.settled_v(0)) railed_low++;
    if (half_v + offset_v > loop.settled_v(63)) railed_high++;

    assert_reset();
    release_reset();
    follow($sformatf("target %0d offset %.1f mV", position, 1e3 * offset_v), expected);
  endtask

  // a search that is cut by a reset and restarted on another target
  task automatic interrupted(input int offset_index, input int position, input int reset_cycle);
    string label;
    int    expected;
    offset_v = offsets_v[offset_index];
    half_v   = target_v(63 - position);
    label    = $sformatf("reset at cycle %0d, target %0d offset %.1f mV", reset_cycle, position,
                         1e3 * offset_v);

    assert_reset();
    release_reset();
    repeat (reset_cycle) @(posedge clk);
    #(PERIOD_NS / 4.0) rst_n = 1'b0;
    #1;
    if (code !== 6'd0 || cal_en !== 1'b1 || calib_done !== 1'b0)
      fail($sformatf("%s: reset left code %b, cal_en %b, calib_done %b", label, code, cal_en,
                     calib_done));

    half_v   = target_v(position);
    expected = expected_code(half_v, offset_v);
    release_reset();
    follow(label, expected);
  endtask

  initial begin
    for (int offset_index = 0; offset_index < OFFSETS; offset_index++)
      for (int position = -4; position <= 67; position++) trim(offset_index, position);

    for (int offset_index = 0; offset_index < OFFSETS; offset_index++)
      foreach (interrupted_targets[target])
        foreach (reset_cycles[index])
          interrupted(offset_index, interrupted_targets[target], reset_cycles[index]);

    // coverage of the sweep
    for (int offset_index = 0; offset_index < OFFSETS; offset_index++)
      for (int expected = 0; expected < 64; expected++)
        if (!seen[offset_index][expected])
          fail($sformatf("code %0d never expected at offset %.1f mV", expected,
                         1e3 * offsets_v[offset_index]));
    if (railed_low == 0) fail("no target below code 0");
    if (railed_high == 0) fail("no target above code 63");

    $display("bench ran %0d cycles", total_cycles);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
