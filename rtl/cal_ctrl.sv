`timescale 1ns / 1ps

module cal_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  output logic       rep_en,
  output logic       rep_dis,
  output logic       rep_chg,
  output logic       strobe,
  output logic [4:0] code,
  output logic       done
);

  localparam int SETTLE_CYCLES = 4;
  localparam int DISCHARGE_CYCLES = 2;
  localparam int CHARGE_CYCLES = 16;
  localparam int DECIDE_CYCLES = 2;

  typedef enum logic [2:0] {SETTLE, DISCHARGE, CHARGE, DECIDE, HOLD} phase_t;

  phase_t     phase;
  logic [4:0] count;
  logic [2:0] pointer;

  // outputs are registered to keep decode glitches off the replica switches
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase   <= SETTLE;
      count   <= '0;
      pointer <= 3'd4;
      code    <= 5'b10000;
      rep_en  <= 1'b0;
      rep_dis <= 1'b0;
      rep_chg <= 1'b0;
      strobe  <= 1'b0;
      done    <= 1'b0;
    end else begin
      count <= count + 5'd1;

      case (phase)
        SETTLE: begin
          rep_en <= 1'b1;
          if (count == SETTLE_CYCLES) begin
            phase   <= DISCHARGE;
            count   <= 5'd1;
            rep_dis <= 1'b1;
          end
        end

        DISCHARGE: begin
          if (count == DISCHARGE_CYCLES) begin
            phase   <= CHARGE;
            count   <= 5'd1;
            rep_dis <= 1'b0;
            rep_chg <= 1'b1;
          end
        end

        // the strobe rises on the edge that ends the charge, so vc is held while the latch decides
        CHARGE: begin
          if (count == CHARGE_CYCLES) begin
            phase   <= DECIDE;
            count   <= 5'd1;
            rep_chg <= 1'b0;
            strobe  <= 1'b1;
          end
        end

        DECIDE: begin
          strobe <= 1'b0;
          if (count == DECIDE_CYCLES) begin
            code[pointer] <= cmp;
            count         <= 5'd1;
            if (pointer == 3'd0) begin
              phase  <= HOLD;
              rep_en <= 1'b0;
              done   <= 1'b1;
            end else begin
              code[pointer - 3'd1] <= 1'b1;
              pointer              <= pointer - 3'd1;
              phase                <= DISCHARGE;
              rep_dis              <= 1'b1;
            end
          end
        end

        default: count <= count;
      endcase
    end
  end

endmodule
