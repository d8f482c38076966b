// reflost: the lost-reference flop beside the detector (ip/reflost.sp; design review RV-17).
// Real-number model's logic part:
//   while lock = 1, at each falling clk edge: dn still high -> ref_lost = 1. clk is the divider's
//   q4 (model/div16.sv), which falls half a reference period after fb rises (RV-22). A locked
//   loop's DN pulse lasts the detector's reset pulse plus the phase error, tens of ps; DN still
//   high half a reference period after fb rose means the reference edge it waited for never came
//   (or lags by more than about half a period).
//   en_cp = cp_en AND NOT ref_lost drives the pump's enable: the pump opens at once, before the
//   watchdog's LOST_FB fb cycles (rtl/ref_watch.sv), so the filter keeps its charge (holdover).
//   lock = 0 clears it (the logic drops lock on the loss, which re-arms the flop).
module reflost (
  input  logic clk,
  input  logic dn,
  input  logic lock,
  input  logic cp_en,
  output logic en_cp,
  output logic ref_lost
);
  timeunit 1ns; timeprecision 1fs;
  initial ref_lost = 1'b0;
  always @(negedge clk or negedge lock)
    if (!lock)   ref_lost <= 1'b0;
    else if (dn) ref_lost <= 1'b1;
  assign en_cp = cp_en & ~ref_lost;
endmodule
