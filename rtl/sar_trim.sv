`timescale 1ns / 1ps

module sar_trim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [5:0] code,
    output logic       cal_en,
    output logic       calib_done
);

  localparam int WAIT_CYCLES = 8;
  localparam int BIT_CYCLES = 12;

  typedef enum logic [1:0] {
    WAIT,
    SEARCH,
    FINISH,
    DONE
  } state_t;

  state_t     state;
  logic [3:0] count;
  logic [2:0] position;

  // cmp high means v(sense) above v(half), so the trial bit is too much current
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= WAIT;
      count      <= 4'd0;
      position   <= 3'd5;
      code       <= 6'd0;
      cal_en     <= 1'b1;
      calib_done <= 1'b0;
    end else begin
      case (state)
        WAIT: begin
          if (count == 4'(WAIT_CYCLES - 1)) begin
            count       <= 4'd0;
            code[5]     <= 1'b1;
            state       <= SEARCH;
          end else begin
            count <= count + 4'd1;
          end
        end

        SEARCH: begin
          if (count == 4'(BIT_CYCLES - 1)) begin
            count <= 4'd0;
            if (cmp) code[position] <= 1'b0;
            if (position == 3'd0) begin
              cal_en <= 1'b0;
              state  <= FINISH;
            end else begin
              code[position - 3'd1] <= 1'b1;
              position              <= position - 3'd1;
            end
          end else begin
            count <= count + 4'd1;
          end
        end

        FINISH: begin
          calib_done <= 1'b1;
          state      <= DONE;
        end

        default: ;
      endcase
    end
  end

endmodule
