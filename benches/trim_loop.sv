`timescale 1ns / 1ps

module trim_loop #(
    parameter real PEDESTAL_A   = 2.04e-3,
    parameter real UNIT_A       = 30.0e-6,
    parameter real REPLICA_GAIN = 0.97,
    parameter real SENSE_OHM    = 200.0,
    parameter real SETTLE_NS    = 40.0,
    parameter real DECISION_NS  = 0.5
) (
    input  logic       clk,
    input  logic [5:0] code,
    input  logic       cal_en,
    input  real        half_v,
    input  real        offset_v,
    output logic       cmp
);

  real     start_v = 0.0;
  real     final_v = 0.0;
  realtime change_ns = 0.0;
  logic    unknown = 1'b1;

  function automatic real settled_v(input int trial);
    return (PEDESTAL_A + trial * UNIT_A) * REPLICA_GAIN * SENSE_OHM;
  endfunction

  function automatic real sense_v();
    return final_v + (start_v - final_v) * $exp(-($realtime - change_ns) / SETTLE_NS);
  endfunction

  // dac, replica and sense resistor
  // settling is first order with the slowest time constant that vb may have
  always @(code or cal_en) begin
    start_v   = sense_v();
    final_v   = (cal_en === 1'b1) ? settled_v(code) : 0.0;
    change_ns = $realtime;
    unknown   = $isunknown(code) || $isunknown(cal_en);
  end

  // comparator
  always @(posedge clk) cmp <= #(DECISION_NS) (unknown ? 1'bx : (sense_v() > half_v + offset_v));

endmodule
