// =============================================================================
// divider.sv           behavioural feedback divider for the settling run
// =============================================================================
`timescale 1ns/1ps

module loop_divider (
  input  logic       osc,
  input  logic       rst,
  input  logic [3:0] k,
  output logic       fb,
  output logic       q2
);

  // Count oscillator half periods, so N = 16 + k/2 is 32 + k of them.
  logic [5:0] count;
  logic [5:0] length;

  wire [5:0] half    = length >> 1;
  wire [5:0] quarter = length >> 2;

  // k is taken where fb rises, as at the counter's terminal count, so the
  // first period after a change is already 16 + k/2 long. Reset parks the
  // count three half periods before that edge, because the transistor
  // divider's first fb edge comes about 1.6 ns after div_rst falls at tt.
  always @(posedge osc or negedge osc or posedge rst) begin
    if (rst) begin
      length <= 6'd32 + {2'd0, k};
      count  <= 6'd29 + {2'd0, k};
    end else if (count == length - 6'd1) begin
      length <= 6'd32 + {2'd0, k};
      count  <= 6'd0;
    end else begin
      count <= count + 6'd1;
    end
  end

  assign fb = count < half;
  assign q2 = (count < quarter) || (count >= half && count < half + quarter);

endmodule
