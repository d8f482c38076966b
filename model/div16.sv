// div16: the feedback divider, by 16 (ip/div16.sp; the design review, DR-4). Real-number model.
//   n = rising clk edges since rst fell, mod 16;  fb = 1 while n < 4, else 0, T_DIV after the
//   clk edge that moves it (clk is ring node n0: T_DIV covers the aux buffer and the ripple);
//   q4 = 1 while n < 8, else 0, with the same delay: the last stage's output, the lost-reference
//   flop's clock (design review RV-22), whose fall comes half a reference period after fb rises.
// So fb is high in reset, falls on the 4th rising clk edge and first rises on the 16th: fb is
// NOT y4 of the last stage, high for 4 clk periods of 16 (only its rising edges are used, and
// only those are timed: the transistor divider's falls come with q3, not T_DIV after the edge).
// Fitted parameter (bench/model/run.py, from bench/model/blocks_tran.sp group D): T_DIV; the
// default 0 is the logic bench's ideal divider.
module div16 #(
  parameter real T_DIV = 0.0               // s, clk rising edge to fb edge
) (
  input  logic clk,
  input  logic rst,
  output logic fb,
  output logic q4
);
  timeunit 1ns; timeprecision 1fs;
  logic [3:0] n;
  logic       q;                           // fb before the delay
  logic       h;                           // q4 before the delay
  always @(posedge clk or posedge rst)
    if (rst) begin
      n = 4'd0;
      q = 1'b1;
      h = 1'b1;
    end else begin
      n = n + 4'd1;
      q = !(n[3] | n[2]);
      h = !n[3];
    end
  always @(q)
    if (T_DIV > 0.0) fb <= #(T_DIV * 1e9) q;
    else             fb = q;
  always @(h)
    if (T_DIV > 0.0) q4 <= #(T_DIV * 1e9) h;
    else             q4 = h;
  initial begin
    n = 4'd0; q = 1'b1; h = 1'b1; fb = 1'b1; q4 = 1'b1;
  end
endmodule
