// vmid: the switched vdd/2 divider that presets vctrl, as its Thevenin source: V_TH through RS
// while force = 1, open while force = 0 (its off leakage is counted in the filter's).
// The filter takes it as a conductance g to v_th, so that its update over an interval stays
// exact (model/lpf.sv).
// Fitted parameters (bench/model/run.py, from bench/model/blocks_dc.sp group M: the current into
// vctrl held at the window's ends): RS and V_TH. Defaults: RS = (Rd + Rsw) / 2 = 4.4 kOhm at tt
// (ip/vmid.sp) and V_TH = vdd / 2, as the logic bench uses them.
module vmid #(
  parameter real RS   = 4.4e3,             // Ohm
  parameter real VDD  = 0.70,              // V
  parameter real V_TH = VDD / 2.0          // V
) (
  input  logic force_mid,
  output real  g,                          // S: 1 / RS while forced, else 0
  output real  v_th                        // V
);
  timeunit 1ns; timeprecision 1fs;
  always @(force_mid) g = force_mid ? 1.0 / RS : 0.0;
  initial begin
    g    = 0.0;
    v_th = V_TH;
  end
endmodule
