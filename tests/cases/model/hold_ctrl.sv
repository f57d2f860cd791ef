// Controller stand-in that holds its outputs for the model's unit tests
module iriedge_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,
  input  logic       late,
  input  logic       inwin,
  input  logic [3:0] tq,
  input  logic       refdiv,
  output logic [4:0] band,
  output logic [6:0] trim,
  output logic [3:0] pump,
  output logic       cp_en,
  output logic       preset,
  output logic       guard_en,
  output logic       locked,
  output logic       lol,
  output logic       cal_fail
);
  logic [4:0] band_hold = 5'd0;
  logic [6:0] trim_hold = 7'd64;
  logic cp_en_hold = 1'b0, preset_hold = 1'b0, guard_hold = 1'b0, locked_hold = 1'b0;
  logic [2:0] state = 3'd0;

  assign reg_rdata = 8'd0;
  assign band = band_hold;
  assign trim = trim_hold;
  assign pump = 4'd4;
  assign cp_en = cp_en_hold;
  assign preset = preset_hold;
  assign guard_en = guard_hold;
  assign locked = locked_hold;
  assign lol = 1'b0;
  assign cal_fail = 1'b0;
endmodule
