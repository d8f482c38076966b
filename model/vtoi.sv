// vtoi: the V-to-I's start from power-up (design review RV-18), as the frequency scale it gives
// the ring model (model/ring.sv's vscale). Real-number model.
//   The fixed mirrors' gate lines are filtered (Rf Cf, ip/vtoi.sp) and start at the rails after
//   power-up. x, the settled fraction of the fixed unit's current, starts at X0 (0 from power-up,
//   1 for a part already settled) and follows
//     dx/dt = (1 - x) / tau,    tau = T_FAST while fast = 1 (the filters shorted), else T_SLOW,
//   updated every T_UPD. The ring's current is the settled current times 1 - F_FIX (1 - x), F_FIX
//   the fixed unit's share of it (the rest, the vctrl share, needs no settling), and the ring's
//   frequency goes as its current to the power A:
//     scale = (1 - F_FIX (1 - x)) ^ A
// Fitted parameters (bench/model/run.py, from its V-to-I start deck): T_FAST from the time the
// side current comes within 1% with fast held high (tau = t_1% / ln 100); T_SLOW is Rf Cf. The
// defaults are a settled part (X0 = 1), as the logic bench's cases other than the cold start use;
// power_up() puts the gate lines back at the rails (x = 0), for a bench's cold start.
module vtoi #(
  parameter real X0     = 1.0,             // settled fraction at time 0
  parameter real T_FAST = 0.1e-6,          // s, filters shorted (1% in 0.46 us: tt, bench/blocks/vtoi_start.sp)
  parameter real T_SLOW = 141e-6,          // s, the slower gate filter: Rf2 Cf2 (3 MOhm, 47 pF)
  parameter real F_FIX  = 0.91,            // the fixed unit's share of the ring's current
  parameter real A      = 1.0,             // d ln f / d ln I of the ring
  parameter real T_UPD  = 5e-9             // s, the update step
) (
  input  logic fast,
  output real  scale = 1.0              // initialised here: a bench may ask for a frequency at time 0
);
  timeunit 1ns; timeprecision 1fs;
  real x = X0;

  task automatic power_up();
    x = 0.0;
    scale = (1.0 - F_FIX) ** A;
  endtask

  initial begin
    scale = (1.0 - F_FIX * (1.0 - x)) ** A;
    forever begin
      #(T_UPD * 1e9);
      x = x + (1.0 - x) * (1.0 - $exp(-T_UPD / (fast ? T_FAST : T_SLOW)));
      scale = (1.0 - F_FIX * (1.0 - x)) ** A;
    end
  end
endmodule
