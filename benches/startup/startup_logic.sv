`timescale 1ns/1ps

// bietap_control for the d_cosim bridge: single-bit ports, register port held still
module startup_logic (
  input  logic clk,
  input  logic rst_n,
  input  logic los,
  input  logic q1,
  input  logic q2,
  input  logic q3,
  input  logic q5,
  input  logic q6,
  input  logic vc_low,
  input  logic vc_high,
  output logic band0,
  output logic band1,
  output logic preset,
  output logic pd_en,
  output logic hold,
  output logic inner,
  output logic en_tap,
  output logic en_ref,
  output logic locked,
  output logic cal_fail
);

  logic [1:0] band;
  logic [7:0] reg_rdata;

  bietap_control logic_block (
    .clk, .rst_n, .los, .q1, .q2, .q3, .q5, .q6, .vc_low, .vc_high,
    .band, .preset, .pd_en, .hold, .inner, .en_tap, .en_ref, .locked, .cal_fail,
    .reg_addr(2'd0), .reg_wdata(8'd0), .reg_write(1'b0), .reg_rdata
  );

  assign band0 = band[0];
  assign band1 = band[1];

endmodule
