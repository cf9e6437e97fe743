// =============================================================================
// digital.sv           control logic and register host for the loop run
// =============================================================================
`timescale 1ns/1ps

module loop_digital #(
  parameter int  BAND         = 5,
  parameter int  TRIM         = 32,
  parameter int  K_FROM       = 4,
  parameter int  K_TO         = 6,
  parameter real PRESET_NS    = 0.05,
  parameter real RELEASE_NS   = 300.0,
  parameter real REF_NS       = 20.0,
  parameter real TOLERANCE_NS = 0.08,
  parameter real HOLD_NS      = 400.0,
  parameter real WRITE_MAX_NS = 2800.0,
  parameter real RESPONSE_NS  = 920.0
) (
  input  logic       clk_ref,
  input  logic       fb,
  input  logic       q2,
  input  logic       iq_late,
  output logic       en_n,
  output logic       div_rst,
  output logic [3:0] band,
  output logic [5:0] trim,
  output logic [3:0] k,
  output logic       cmp_clk,
  output logic       lock,
  output logic       written,
  output logic       done
);

  localparam logic [2:0] ADDR_RATIO = 3'd0;
  localparam logic [2:0] ADDR_BAND  = 3'd1;
  localparam logic [2:0] ADDR_TRIM  = 3'd2;
  localparam logic [2:0] ADDR_CTRL  = 3'd3;
  localparam logic [7:0] OVERRIDES  = 8'b0000_0011;

  logic       rst_n;
  logic       preset_clk;
  logic       cfg_we;
  logic [2:0] cfg_addr;
  logic [7:0] cfg_wdata;
  logic [7:0] cfg_rdata;
  logic       en;
  logic       hold;
  logic       lol;
  logic       cal_fail;

  atilt_ctrl logic_block (
    .clk_ref(clk_ref | preset_clk), .rst_n, .fb, .q2, .iq_late, .cfg_we, .cfg_addr, .cfg_wdata,
    .cfg_rdata, .en, .div_rst, .hold, .band, .trim, .k, .cmp_clk, .lock, .lol, .cal_fail
  );

  // d_cosim starts every output low in the operating point, so en leaves
  // inverted and the deck's bridge for it inverts it back.
  assign en_n = !en;

  // ---------------------------------------------------------------------------
  // Preset
  // ---------------------------------------------------------------------------
  // The analog part starts from its operating point with the bias settled, so
  // reset, the preset writes and the bias wait run on a fast bench clock
  // before the reference reaches the detector. en rises on the first bench
  // clock edge, which starts the bias's bypass. The release is div_rst falling.
  task automatic preset_cycle(input logic we, input logic [2:0] address, input logic [7:0] data);
    cfg_we    = we;
    cfg_addr  = address;
    cfg_wdata = data;
    #(PRESET_NS / 2) preset_clk = 1'b1;
    #(PRESET_NS / 2) preset_clk = 1'b0;
  endtask

  initial begin
    rst_n      = 1'b0;
    preset_clk = 1'b0;
    cfg_we     = 1'b0;
    cfg_addr   = '0;
    cfg_wdata  = '0;
    written    = 1'b0;
    done       = 1'b0;
    #(PRESET_NS) rst_n = 1'b1;

    preset_cycle(1'b1, ADDR_RATIO, 8'(K_FROM));
    preset_cycle(1'b1, ADDR_BAND, 8'(BAND));
    preset_cycle(1'b1, ADDR_TRIM, 8'(TRIM));
    preset_cycle(1'b1, ADDR_CTRL, OVERRIDES);

    // Bias wait, ending near RELEASE_NS, once the ring and i_osc have settled
    // from the operating point.
    #(RELEASE_NS - $realtime - 32 * PRESET_NS);
    while (div_rst)
      preset_cycle(1'b0, '0, '0);
  end

  // ---------------------------------------------------------------------------
  // Lock watch
  // ---------------------------------------------------------------------------
  // Each fb edge is paired with its nearest reference edge as the lock
  // measurement pairs them. The tolerance is 20 ps inside the measurement's,
  // because the input bridges place an edge to within a time step.
  realtime ref_time = -1.0;
  realtime fb_waiting = -1.0;
  realtime held_from = -1.0;
  logic    write_due = 1'b0;

  task automatic judge(input realtime edge_time, input realtime error);
    if (error <= TOLERANCE_NS && error >= -TOLERANCE_NS) begin
      if (held_from < 0.0)
        held_from = edge_time;
      if (edge_time - held_from >= HOLD_NS)
        write_due = 1'b1;
    end else begin
      held_from = -1.0;
    end
  endtask

  always @(posedge clk_ref) begin
    ref_time = $realtime;
    if (fb_waiting >= 0.0) begin
      judge(fb_waiting, fb_waiting - ref_time);
      fb_waiting = -1.0;
    end
  end

  always @(posedge fb) begin
    if (!div_rst) begin
      if (ref_time >= 0.0 && $realtime - ref_time <= REF_NS / 2)
        judge($realtime, $realtime - ref_time);
      else
        fb_waiting = $realtime;
    end
  end

  // ---------------------------------------------------------------------------
  // Ratio write
  // ---------------------------------------------------------------------------
  // Set up on a reference falling edge and taken on the next rising edge. A
  // loop that never holds lock gets its write at WRITE_MAX_NS, so the run
  // still ends.
  always @(negedge clk_ref) begin
    if (!written && (write_due || $realtime >= WRITE_MAX_NS)) begin
      cfg_we    <= 1'b1;
      cfg_addr  <= ADDR_RATIO;
      cfg_wdata <= 8'(K_TO);
      written   <= 1'b1;
      done      <= #(RESPONSE_NS) 1'b1;
    end else begin
      cfg_we <= 1'b0;
    end
  end

endmodule
