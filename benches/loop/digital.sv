// =============================================================================
// digital.sv           logic and behavioural divider in one Icarus run
// =============================================================================
`timescale 1ns/1ps

// libvvp runs one simulation a process, so the settling run joins the control
// logic and the behavioural divider under this one top.
module loop_digital (
  input  logic       clk_ref,
  input  logic       rst_n,
  input  logic       osc,
  input  logic       iq_late,
  input  logic       cfg_we,
  input  logic [2:0] cfg_addr,
  input  logic [7:0] cfg_wdata,
  output logic [7:0] cfg_rdata,
  output logic       en,
  output logic       div_rst,
  output logic       hold,
  output logic [3:0] band,
  output logic [5:0] trim,
  output logic [3:0] k,
  output logic       fb,
  output logic       cmp_clk,
  output logic       lock,
  output logic       lol,
  output logic       cal_fail
);

  logic q2;

  atilt_ctrl logic_block (
    .clk_ref, .rst_n, .fb, .q2, .iq_late, .cfg_we, .cfg_addr, .cfg_wdata,
    .cfg_rdata, .en, .div_rst, .hold, .band, .trim, .k, .cmp_clk, .lock, .lol, .cal_fail
  );

  loop_divider divider (.osc, .rst(div_rst), .k, .fb, .q2);

endmodule
