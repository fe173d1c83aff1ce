`timescale 1ns / 1ps

module sar_trim_reset_tb;

  parameter int BENCH_CYCLES = 1000;

  localparam real PERIOD_NS = 20.0;
  localparam int HOLD_CYCLES = 4;
  localparam int RUN_CYCLES = 120;
  localparam int CUT_CYCLE = 37;
  localparam int OUTPUT_BITS = 8;
  localparam int PLANNED_CHECKS = 3 * (1 + HOLD_CYCLES) + CUT_CYCLE + 2 * RUN_CYCLES;

  // rst_n starts unknown and is driven low at 5 ns, because a reset held low
  // from time zero gives Icarus no edge and the registers wait for a clock
  logic        rst_n = 1'bx;
  logic        clk = 1'b0;
  logic        clock_running = 1'b0;
  logic        cmp = 1'bx;
  logic [15:0] pattern = 16'h1d0b;
  logic [5:0]  code;
  logic        cal_en;
  logic        calib_done;

  int unknowns = 0;
  int checks = 0;
  int total_cycles = 0;
  bit reported = 1'b0;

  sar_trim dut (
      .clk       (clk),
      .rst_n     (rst_n),
      .cmp       (cmp),
      .code      (code),
      .cal_en    (cal_en),
      .calib_done(calib_done)
  );

  always #(PERIOD_NS / 2.0) if (clock_running) clk = ~clk;

  always @(posedge clk) begin
    pattern <= {pattern[14:0], pattern[15] ^ pattern[13] ^ pattern[12] ^ pattern[10]};
    total_cycles++;
    if (total_cycles > BENCH_CYCLES) begin
      $display("reset test stopped at its limit of %0d cycles", BENCH_CYCLES);
      report();
      $finish;
    end
  end

  // every bit of a check that did not run counts as unknown
  task automatic report();
    int missing = PLANNED_CHECKS - checks;
    if (reported) return;
    reported = 1'b1;
    if (missing != 0) $display("reset test ran %0d of %0d checks", checks, PLANNED_CHECKS);
    if (missing < 0) missing = -missing;
    $display("reset_unknowns = %0d", unknowns + OUTPUT_BITS * missing);
  endtask

  task automatic check_outputs(input string where);
    logic [OUTPUT_BITS-1:0] outputs;
    outputs = {code, cal_en, calib_done};
    checks++;
    for (int index = 0; index < OUTPUT_BITS; index++)
      if ($isunknown(outputs[index])) unknowns++;
    if ($isunknown(outputs))
      $display("unknown output %s: code %b, cal_en %b, calib_done %b", where, code, cal_en,
               calib_done);
  endtask

  // reset with the comparator undecided, then a run on a defined pattern
  task automatic reset_and_run(input string label, input int run_cycles);
    cmp = 1'bx;
    rst_n = 1'b0;
    #1 check_outputs({label, ", reset asserted"});

    clock_running = 1'b1;
    repeat (HOLD_CYCLES) begin
      @(posedge clk);
      #1 check_outputs({label, ", reset held"});
    end

    @(negedge clk);
    #(PERIOD_NS / 4.0) rst_n = 1'b1;
    repeat (run_cycles) begin
      @(posedge clk);
      #1 check_outputs({label, ", after release"});
      cmp = pattern[0];
    end
  endtask

  initial begin
    #5 reset_and_run("power-up with the clock stopped", CUT_CYCLE);

    // stop the clock in mid-search before the next reset
    @(negedge clk);
    clock_running = 1'b0;
    #(PERIOD_NS) reset_and_run("reset in mid-search with the clock stopped", RUN_CYCLES);

    @(negedge clk);
    #(PERIOD_NS / 4.0) reset_and_run("reset after calib_done", RUN_CYCLES);

    report();
    $finish;
  end

endmodule
