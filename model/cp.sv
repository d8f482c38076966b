// cp: the charge pump, as its current into vctrl. Real-number model, fitted at each corner.
//   i_out = Iup(v)           while up and not dn   (the source alone steered to vctrl)
//         = -Idn(v)          while dn and not up   (the sink alone)
//         = Inet(v)          while up and dn       (both on, through the detector's reset pulse:
//                                                  Iup - Idn, the mismatch)
//         = 0                while neither, or en = 0 (its leakage is the filter's, model/lpf.sv)
// each a parabola in v = vctrl through the fit's three points (the control window's ends and
// mid-rail), v taken when up, dn or en change. So each comparison delivers
//   Q = Iup (t_fb - t_ref) + Inet T_RST        (ref leading; -Idn for fb leading)
// and the loop settles where Q = 0 (with the filter's leakage): the static phase error
// -Inet T_RST / Icp that the design review's DR-3 budgets.
// Fitted parameters (bench/model/run.py, from bench/model/blocks_dc.sp groups A, B and E);
// the defaults are the plan's ideal pump, as the logic bench uses it.
module cp #(
  parameter real V0 = 0.20, V1 = 0.35, V2 = 0.50,              // V: the fit's points
  parameter real IUP0 = 50e-6, IUP1 = 50e-6, IUP2 = 50e-6,     // A: Iup at V0, V1, V2
  parameter real IDN0 = 50e-6, IDN1 = 50e-6, IDN2 = 50e-6,     // A: Idn
  parameter real INET0 = 0.0, INET1 = 0.0, INET2 = 0.0         // A: Iup - Idn, both on
) (
  input  logic up,
  input  logic dn,
  input  logic en,
  input  real  vctrl,                      // V
  output real  i_out                       // A, into vctrl
);
  timeunit 1ns; timeprecision 1fs;

  // Lagrange's parabola through (V0, y0), (V1, y1), (V2, y2)
  function automatic real par3(input real y0, input real y1, input real y2, input real v);
    return y0 * (v - V1) * (v - V2) / ((V0 - V1) * (V0 - V2))
         + y1 * (v - V0) * (v - V2) / ((V1 - V0) * (V1 - V2))
         + y2 * (v - V0) * (v - V1) / ((V2 - V0) * (V2 - V1));
  endfunction

  always @(up or dn or en)
    if (!en || (!up && !dn)) i_out = 0.0;
    else if (up && dn)       i_out = par3(INET0, INET1, INET2, vctrl);
    else if (up)             i_out = par3(IUP0, IUP1, IUP2, vctrl);
    else                     i_out = -par3(IDN0, IDN1, IDN2, vctrl);
  initial i_out = 0.0;
endmodule
