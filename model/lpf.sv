// lpf: the loop filter, R1 in series with C1, with C2 across, driven by the pump's current and
// the vmid source, and leaking I_LEAK(v) off vctrl (the pump's off-state leakage, the V-to-I's
// input, vmid's off switches and the OTA: what droops the filter in standby). Real-number model,
// exact over each interval in which its inputs hold:
//   C2 dv/dt  = i - I_LEAK(v) - (v - v1) / R1 - g (v - v_th)    v:  vctrl, on C2
//   C1 dv1/dt = (v - v1) / R1                                    v1: C1's plate
// g = 0 (vmid off): the charge q = C1 v1 + C2 v grows by (i - I_LEAK) h, and the difference
//   d = v - v1 relaxes to (i - I_LEAK) tau / C2 with tau = R1 C1 C2 / (C1 + C2).
// g > 0 (vmid on): x = (v, v1) relaxes to its equilibrium v = v1 = v_th + (i - I_LEAK) / g as
//   x(h) = x_eq + exp(A h) (x - x_eq), exp(A h) by Putzer's formula from A's two real roots.
// I_LEAK(v) is the parabola through (V0, ILK0), (V1, ILK1), (V2, ILK2), taken at v at the start
// of each interval (intervals are at most half a reference period: the bench ticks the filter
// on the reference's edges, and in standby on nothing else).
// The state is brought up to date at every change of an input and at every edge of tick (the
// bench ties it to the ring and the reference, whose next edge needs vctrl). The pump cannot
// drive vctrl beyond its rails: v is held inside 0 to VDD.
// load = 1 sets v and v1 to v_init (a transistor deck's .ic).
// Fitted parameters (bench/model/run.py): R1, C1, C2 from ip/lpf.sp with the corner's rscale
// and cscale; ILK0..2 from bench/model/blocks_dc.sp group L (the net current into vctrl in
// standby, with its sign turned: off vctrl). The defaults are ip/lpf.sp's values at tt and
// a flat 2 nA, as the logic bench uses them.
module lpf #(
  parameter real R1     = 5.07e3,           // Ohm
  parameter real C1     = 25.1e-12,         // F
  parameter real C2     = 1.57e-12,       // F
  parameter real V0 = 0.20, V1 = 0.35, V2 = 0.50,             // V: the leakage fit's points
  parameter real ILK0 = 2e-9, ILK1 = 2e-9, ILK2 = 2e-9,        // A off vctrl at V0, V1, V2
                                                               // (<= 5 nA net: the plan's droop budget)
  parameter real VDD    = 0.70             // V
) (
  input  real  i_cp,                       // A into vctrl
  input  real  g,                          // S to v_th (vmid)
  input  real  v_th,                       // V
  input  logic tick,
  input  logic load,
  input  real  v_init,                     // V
  output real  vctrl,                      // V
  output real  v_c1                        // V
);
  timeunit 1ns; timeprecision 1fs;
  real t_last, i_held, g_held, vth_held;

  // time now, s ($realtime is read into a real first: Verilator 5.046 truncates it to whole time
  // units inside an arithmetic expression)
  function automatic real now_s();
    real t;
    t = $realtime;
    return t * 1e-9;
  endfunction

  // I_LEAK(v): Lagrange's parabola through the three fitted points
  function automatic real i_leak(input real v);
    return ILK0 * (v - V1) * (v - V2) / ((V0 - V1) * (V0 - V2))
         + ILK1 * (v - V0) * (v - V2) / ((V1 - V0) * (V1 - V2))
         + ILK2 * (v - V0) * (v - V1) / ((V2 - V0) * (V2 - V1));
  endfunction

  task automatic advance();
    real h, i, q, d, d_inf, tau, e;
    real a11, a12, a21, a22, tr, det, rt, l1, l2, e1, e2, p, r, x_eq, x2, x1;
    h = now_s() - t_last;
    if (h > 0.0) begin
      i = i_held - i_leak(vctrl);
      if (g_held == 0.0) begin
        tau   = R1 * C1 * C2 / (C1 + C2);
        q     = C1 * v_c1 + C2 * vctrl + i * h;
        d_inf = i * tau / C2;
        e     = $exp(-h / tau);
        d     = d_inf + (vctrl - v_c1 - d_inf) * e;
        vctrl = (q + C1 * d) / (C1 + C2);
        v_c1  = (q - C2 * d) / (C1 + C2);
      end else begin
        a11 = -(1.0 / R1 + g_held) / C2;  a12 = 1.0 / (R1 * C2);
        a21 = 1.0 / (R1 * C1);            a22 = -1.0 / (R1 * C1);
        tr  = a11 + a22;
        det = a11 * a22 - a12 * a21;
        rt  = $sqrt(tr * tr / 4.0 - det);
        l1  = tr / 2.0 + rt;              l2 = tr / 2.0 - rt;
        e1  = $exp(l1 * h);               e2 = $exp(l2 * h);
        p   = (l1 * e2 - l2 * e1) / (l1 - l2);      // exp(A h) = p I + r A
        r   = (e1 - e2) / (l1 - l2);
        x_eq = vth_held + i / g_held;
        x2  = vctrl - x_eq;               x1 = v_c1 - x_eq;
        vctrl = x_eq + p * x2 + r * (a11 * x2 + a12 * x1);
        v_c1  = x_eq + p * x1 + r * (a21 * x2 + a22 * x1);
      end
      if (vctrl > VDD) vctrl = VDD;
      if (vctrl < 0.0) vctrl = 0.0;
    end
    t_last = now_s();
  endtask

  initial begin
    vctrl = 0.0; v_c1 = 0.0; t_last = 0.0; i_held = 0.0; g_held = 0.0; vth_held = 0.0;
  end

  always @(i_cp or g or v_th or tick or posedge load) begin
    advance();
    i_held   = i_cp;
    g_held   = g;
    vth_held = v_th;
    if (load) begin
      vctrl = v_init;
      v_c1  = v_init;
    end
  end
endmodule
