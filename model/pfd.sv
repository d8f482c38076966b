// pfd: the phase-frequency detector, as two reset flops and its reset delay, and the window flop
// beside it that gives pd_wide (rtl/README.md). Real-number model.
//   ref rising: up = 1;  fb rising: dn = 1;  up and dn both 1: both cleared T_RST later.
//   The leading pulse lasts |t_fb - t_ref + T_SKEW| + T_RST, the other T_RST: T_SKEW, up's rise
//   after dn's when ref and fb rise together, is the detector's own offset (its two halves'
//   delays differ), which the loop turns into static phase error one for one.
//   pd_wide: set when a pulse is still high T_WIDE after it rose; at each reset, 1 if the pulse
//   that ended was wider than T_WIDE, else 0. rst (pfd_rst) clears up, dn and pd_wide and holds
//   them.
// Fitted parameters (bench/model/run.py): T_RST, the time both outputs are high at zero phase,
// and T_SKEW (bench/model/blocks_tran.sp group P), and T_WIDE, the window flop's threshold from
// pd_wide = 0 (bench/model/pdwide_tran.sp); the defaults are the logic bench's. The flop's
// hysteresis (its threshold 15 to 23 ps lower once pd_wide = 1, ip/pdwide.sp) is not modelled.
// The reset clears up and dn by nonblocking writes: in Verilator 5.046 the blocking writes that
// followed the reset delay reached no other process's sensitivity list, so the pump never saw
// its pulses end and the fitted loop settled 78 ps off (Design failures, model).
module pfd #(
  parameter real T_RST  = 35e-12,          // reset pulse, s (30 to 45 ps over corners)
  parameter real T_SKEW = 0.0,             // s, up's rise after dn's with ref and fb together
  parameter real T_WIDE = 200e-12          // the window flop's threshold, s
) (
  input  logic ref_clk,
  input  logic fb,
  input  logic rst,
  output logic up,
  output logic dn,
  output logic pd_wide
);
  timeunit 1ns; timeprecision 1fs;
  real t_up, t_dn;                         // rise times of the pulses under way, s

  // time now, s ($realtime is read into a real first: Verilator 5.046 truncates it to whole time
  // units inside an arithmetic expression)
  function automatic real now_s();
    real t;
    t = $realtime;
    return t * 1e-9;
  endfunction

  initial begin
    up = 1'b0; dn = 1'b0; pd_wide = 1'b0; t_up = 0.0; t_dn = 0.0;
  end

  always @(posedge rst) begin
    up = 1'b0; dn = 1'b0; pd_wide = 1'b0;
  end

  // T_SKEW > 0: up rises T_SKEW after its ref edge; T_SKEW < 0: dn rises -T_SKEW after its fb
  // edge (nonblocking after the delay, as in the reset below)
  always @(posedge ref_clk)
    if (!rst && !up) begin
      if (T_SKEW > 0.0) begin
        #(T_SKEW * 1e9);
        if (!rst && !up) begin up <= 1'b1; t_up = now_s(); end
      end else begin
        up = 1'b1; t_up = now_s();
      end
    end

  always @(posedge fb)
    if (!rst && !dn) begin
      if (T_SKEW < 0.0) begin
        #(-T_SKEW * 1e9);
        if (!rst && !dn) begin dn <= 1'b1; t_dn = now_s(); end
      end else begin
        dn = 1'b1; t_dn = now_s();
      end
    end

  // reset: the AND of up and dn through the reset delay
  always @(posedge up or posedge dn)
    if (up && dn) begin
      #(T_RST * 1e9);
      if (up && dn) begin
        pd_wide <= (now_s() - ((t_up < t_dn) ? t_up : t_dn)) > T_WIDE;
        up <= 1'b0;
        dn <= 1'b0;
      end
    end

  // the window flop: a pulse still high T_WIDE after it rose
  always @(posedge up) begin : watch_up
    real t0;
    t0 = t_up;
    #(T_WIDE * 1e9);
    if (up && t_up == t0) pd_wide = 1'b1;
  end

  always @(posedge dn) begin : watch_dn
    real t0;
    t0 = t_dn;
    #(T_WIDE * 1e9);
    if (dn && t_dn == t0) pd_wide = 1'b1;
  end
endmodule
