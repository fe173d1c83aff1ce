`timescale 1ns / 1ps

// d_cosim maps each vector msb first, in the order of the instance's node list
module sar_trim_cosim (
    input  logic [2:0] inputs,
    output logic [7:0] outputs
);

  sar_trim trim (
      .clk       (inputs[2]),
      .rst_n     (inputs[1]),
      .cmp       (inputs[0]),
      .code      (outputs[7:2]),
      .cal_en    (outputs[1]),
      .calib_done(outputs[0])
  );

endmodule
