* pdwide: the detector's window flop. pd_wide = 1 when the last detector pulse (up or dn) was
* wider than Twide (about 200 ps), 0 when it was narrower, 0 while pfd_rst = 1.
* Ports: up dn pfd_rst pd_wide vdd vss
*   up, dn   the detector's outputs (ip/pfd.sp), each into one 1-fin NMOS and one 2-fin PMOS gate
*   pfd_rst  1 clears pd_wide and holds it at 0
*   pd_wide  to the logic's synchroniser (rtl/README.md); static between pulses
* p = up OR dn (pb = NOR). pbd is pb two inverters later. While p = 1, x charges through Rd from
* vdd; p = 0 discharges x at once (NNc):
*   Twide = Rd Cx ln(vdd / (vdd - Vtrip)) + t(pbd) - t(pb),
* with Cx the gate and drain capacitance on x (fins, not an ideal C: only Rd moves with rscale)
* and Vtrip the level of x at which NNx overcomes w's pull-up.
* State: a latch of q (pd_wide before the buffer) and w; its NMOS pair shares the tail NNt on pb.
*   p = 0 (between pulses): tail on, q and w cross-coupled, static (q = NOT w).
*   p = 1: tail off, then w is pulled up ("armed") by NPa1 through NPa2 while x is low; q keeps
*   its value. x past Vtrip pulls w low and NPs sets q = 1 during the pulse: a pulse still high
*   Twide after it rose sets pd_wide, as in model/pfd.sv.
*   p falls: the tail turns on while NPa1 (on pbd, two gates later) still holds w high and x has
*   not yet been reset (NNc is on pbd too). Narrower than Twide: w is high and NNq clears q
*   against NNk, which is weaker. Wider: w is already low and q stays 1. Only then does pbd end
*   the arming and reset x, so the sampling has no race with x's reset.
*   The pbd delay orders the edges: at a pulse's start the tail is off before w is armed, at its
*   end the tail is on before the arming stops.
* No static current: at rest x = 0 (NNc on), and each latch node has one side on.
.subckt pdwide up dn pfd_rst pd_wide vdd vss
* p = up OR dn, as pb = NOR(up, dn)
NPn1 n1  up  vdd vdd pmos_rvt  l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ NOR pull-up, series pair: 2 fins each raise pb
NPn2 pb  dn  n1  vdd pmos_rvt  l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ (3 fins of gate and wire) in about 10 ps
NNn1 pb  up  vss vss nmos_rvt  l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ NOR pull-down from up, 1 fin: one device lowers pb fast,
NNn2 pb  dn  vss vss nmos_rvt  l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ and the detector sees 3 fins of gate per output
* pbd: pb two gates later
NPi  pi  pb  vdd vdd pmos_rvt  l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ pi = NOT pb, minimum: one gate of delay
NNi  pi  pb  vss vss nmos_rvt  l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ its NMOS half, minimum
NPb  pbd pi  vdd vdd pmos_rvt  l=20n nfin=3 delvtrand={mm*agauss(0,sigvt,1)}  $ pbd = NOT pi, 2 fins each: drives NPc, NNc and NPa1
NNb  pbd pi  vss vss nmos_rvt  l=20n nfin=3 delvtrand={mm*agauss(0,sigvt,1)}  $ (8 fins of gate) in about 10 ps
* delay: x rises through Rd while p = 1, falls at once when p = 0
NPc  x   pbd xr  vdd pmos_rvt  l=20n nfin=4 delvtrand={mm*agauss(0,sigvt,1)}  $ switch from Rd into x; 6 fins: its drain is part of Cx
Rd   vdd xr  {330k*rscale}                                                     $ sets Twide with Cx (see header)
NNc  x   pbd vss vss nmos_rvt  l=20n nfin=3 delvtrand={mm*agauss(0,sigvt,1)}  $ x's reset, 6 fins: its drain is part of Cx
*                                                                               little into x; resets x in a few ps
* w: armed (high) while pbd = 0 and x low, pulled low by x
NPa1 w   pbd wa  vdd pmos_slvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ arms w while pbd = 0; 2 fins hold w against NNk at a pulse's end
NPk  w   q   wa  vdd pmos_sram  l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ holds w high between pulses while q = 0; beside NPa1 and
*                                                                               in series with NPa2, so x cuts both alike
NPa2 wa  x   vdd vdd pmos_slvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ x rising cuts w's pull-up; on the vdd side, so w's swing
NNx  w   x   vss vss nmos_lvt  l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ x past Vtrip pulls w low; 2 fins against NPa2's 2 in series
* q: set by w low (any time), cleared by w high once the pulse has ended (tail on pb)
NPs  q   w   vdd vdd pmos_lvt  l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ sets q when w falls; 1 fin: NNrs overrides it at pfd_rst
NNq  t   w   vss vss nmos_lvt  l=20n nfin=3 delvtrand={mm*agauss(0,sigvt,1)}  $ clears q at a narrow pulse's end, under NNt: q is cut off
NNk  w   q   t2  vss nmos_sram l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ holds w low between pulses while q = 1; weakest, 1 fin
NNt2 t2  pbd vss vss nmos_rvt  l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ NNk's own tail on pbd: off until x is reset, so q's decision
*                                                                               at a pulse's end does not depend on q's old value
NNt  q   pb  t   vss nmos_rvt  l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ q's clear path, on between pulses only (pb, ahead of pbd)
NNrs q   pfd_rst vss vss nmos_lvt l=20n nfin=4 delvtrand={mm*agauss(0,sigvt,1)}  $ pfd_rst clears q: 2 fins override NPs's 1; NPk then raises w
* output buffer: the latch node stays inside the cell
NPo1 qb  q   vdd vdd pmos_rvt  l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ first inverter, minimum: a light load on q
NNo1 qb  q   vss vss nmos_rvt  l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ its NMOS half, minimum
NPo2 pd_wide qb vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ output inverter, 2 + 2 fins: drives the wire to the logic
NNo2 pd_wide qb vss vss nmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ (1 fF) in about 10 ps
Cw_n1  n1  vss {cwire*cscale}
Cw_pb  pb  vss {cwire*cscale}
Cw_pi  pi  vss {cwire*cscale}
Cw_pbd pbd vss {cwire*cscale}
Cw_xr  xr  vss {cwire*cscale}
Cw_x   x   vss {cwire*cscale}
Cw_wa  wa  vss {cwire*cscale}
Cw_w   w   vss {cwire*cscale}
Cw_q   q   vss {cwire*cscale}
Cw_t   t   vss {cwire*cscale}
Cw_t2  t2  vss {cwire*cscale}
Cw_qb  qb  vss {cwire*cscale}
.ends pdwide
