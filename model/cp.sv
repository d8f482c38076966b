// cp: the charge pump, as its current into vctrl. Real-number model at tt.
//   i_out = Icp (up - dn) while en = 1, else 0 (its leakage is the filter's, model/lpf.sv).
// So each comparison delivers the charge Q = Icp (t_fb - t_ref): Icp for the leading pulse's
// width, both sources on (and cancelling) through the reset pulse. Mismatch is not modelled.
module cp #(
  parameter real ICP = 50e-6               // A, the plan's Icp
) (
  input  logic up,
  input  logic dn,
  input  logic en,
  output real  i_out                       // A, into vctrl
);
  timeunit 1ns; timeprecision 1fs;
  always @(up or dn or en)
    i_out = en ? ICP * ((up ? 1.0 : 0.0) - (dn ? 1.0 : 0.0)) : 0.0;
  initial i_out = 0.0;
endmodule
