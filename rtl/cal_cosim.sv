`timescale 1ns / 1ps

module cal_cosim (
  input  logic [2:0] inputs,
  output logic [9:0] outputs
);

  logic       rep_en;
  logic       rep_dis;
  logic       rep_chg;
  logic       strobe;
  logic [4:0] code;
  logic       done;

  cal_ctrl control (
    .clk    (inputs[0]),
    .rst_n  (inputs[1]),
    .cmp    (inputs[2]),
    .rep_en (rep_en),
    .rep_dis(rep_dis),
    .rep_chg(rep_chg),
    .strobe (strobe),
    .code   (code),
    .done   (done)
  );

  assign outputs = {done, code, strobe, rep_chg, rep_dis, rep_en};

endmodule
