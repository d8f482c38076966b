// div16: the feedback divider, by 16 (ip/div16.sp; the design review, DR-4). Real-number model.
//   n = rising clk edges since rst fell, mod 16;  fb = 1 while n < 8, else 0.
// So fb is high in reset, falls on the 8th rising clk edge and first rises on the 16th.
module div16 (
  input  logic clk,
  input  logic rst,
  output logic fb
);
  timeunit 1ns; timeprecision 1fs;
  logic [3:0] n;
  always @(posedge clk or posedge rst)
    if (rst) begin
      n  = 4'd0;
      fb = 1'b1;
    end else begin
      n  = n + 4'd1;
      fb = !n[3];
    end
  initial begin
    n = 4'd0; fb = 1'b1;
  end
endmodule
