// ring: the banded ring oscillator with its V-to-I, from the tuning table at tt
// (model/ring_table.svh, generated from the ring bench's CSV). Real-number model.
//   f(band, vctrl) = speed * the parabola through the band's three points (0.20 V, vdd/2,
//   0.50 V), evaluated at vctrl held inside [v_lo, v_hi]: the V-to-I's input range, beyond which
//   the ring runs no faster (or slower).
//   en = 0 stops the ring with ck low; the first rising edge comes half a period after en rises,
//   then ck toggles every half period, each half period taken at vctrl as it then is.
// speed (1 at tt) and v_lo, v_hi are inputs so that one build serves a bench's rings: the ring's
// speed spreads +-35% over corners, and a narrow range gives a band that cannot reach a target.
module ring (
  input  logic       en,
  input  logic [4:0] band,
  input  real        vctrl,               // V
  input  real        speed,               // frequency scale, 1 at tt
  input  real        v_lo,                // V: the V-to-I's input range
  input  real        v_hi,
  output logic       ck
);
  timeunit 1ns; timeprecision 1fs;
  `include "ring_table.svh"

  // frequency, Hz: Lagrange's parabola through the band's three points
  function automatic real f_hz(input logic [4:0] b, input real v);
    real x, x0, x1, x2, f0, f1, f2;
    x  = (v < v_lo) ? v_lo : (v > v_hi) ? v_hi : v;
    x0 = ring_table_v(0);           x1 = ring_table_v(1);           x2 = ring_table_v(2);
    f0 = ring_table_ghz(int'(b), 0); f1 = ring_table_ghz(int'(b), 1); f2 = ring_table_ghz(int'(b), 2);
    return speed * 1e9 * (f0 * (x - x1) * (x - x2) / ((x0 - x1) * (x0 - x2))
                        + f1 * (x - x0) * (x - x2) / ((x1 - x0) * (x1 - x2))
                        + f2 * (x - x0) * (x - x1) / ((x2 - x0) * (x2 - x1)));
  endfunction

  initial begin
    ck = 1'b0;
    forever begin
      if (!en) begin
        ck = 1'b0;
        @(posedge en);
      end
      #(0.5e9 / f_hz(band, vctrl));
      ck = en ? !ck : 1'b0;
    end
  end
endmodule
