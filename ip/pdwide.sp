* pdwide: the detector's window flop. pd_wide = 1 when the last detector pulse (up or dn) was
* wider than Twide (about 200 ps), 0 when it was narrower, 0 while pfd_rst = 1.
* Ports: up dn pfd_rst pd_wide vdd vss
*   up, dn   the detector's outputs (ip/pfd.sp), each into one 1-fin NMOS and one 2-fin PMOS gate
*            of a NOR: 0.16 fF on up, 0.16 to 0.17 fF on dn at tt (bench/blocks/pdwide.sp)
*   pfd_rst  1 clears pd_wide and holds it at 0
*   pd_wide  to the logic's synchroniser (rtl/README.md); driven at every instant, 6 to 16 ps edges
*            into 1 fF
* p = up OR dn, as pb = NOR(up, dn); pbd is pb two inverters later. While pbd = 0, x charges from
* vdd through Rd; pbd = 1 resets x at once (NNc):
*   Twide = Rd Cx ln(vdd / (vdd - Vtrip)) + the gate delays from up to pbd,
* with Cx the device capacitance on x (NPc's and NNc's drains, NPa2's and NNx's gates: 10 fins,
* and the wire), not an ideal C, so that only Rd moves with rscale (1.2 at ss, 0.8 at ff), and
* Vtrip the level of x at which NNx overcomes w's pull-up. Measured (design deck): 175 to 202 ps
* at tt, 220 to 243 at ss (125 C), 158 to 175 at ff (-40 C); within 3 ps of these at the other
* temperatures. An inverter chain would move about 2x from ff to ss.
* State: a latch of q (pd_wide before the buffer) and w.
*   p = 0 (between pulses): q and w cross-coupled through NNt-NNq and NNk-NNt2, static (q = NOT w).
*   p = 1: pb turns NNt off first, then pbd arms w (pulls it up through NPa2 while x is low) and
*   turns NNt2 off; q is held by its own charge (NNt off, NPs off) until the pulse ends or x trips.
*   x past Vtrip pulls w low and NPs sets q = 1 during the pulse: a pulse still high about Twide
*   after it rose sets pd_wide, as in model/pfd.sv.
*   p falls: pb turns NNt on while pbd still arms w and x is not yet reset. Narrower than Twide:
*   w is high and NNq clears q. Wider: w is low and q stays 1. Only then does pbd stop the arming,
*   reset x and turn NNt2 on, so the decision has no race with x's reset, and NNk (q's old value)
*   takes no part in it.
* Hysteresis: from pd_wide = 1 the threshold is 15 to 23 ps lower (w's rise at a pulse's start
* couples into x through NNx; NPk helps arm w only while q = 0).
* Load on the detector (bench/blocks/pdwide_skew.sp, detector and pump with and without this cell):
* up's rise after dn's moves by 0.03 ps at most; upb's fall against up's rise and dnb's against
* dn's both move by -0.33 to -0.57 ps (up and dn are slower, upb and dnb are not).
* No static current: at rest x = 0 (NNc on) and each latch node has one side on; leakage 0.1 to
* 94 nA (ff, -40 C to ss, 125 C; design deck).
.subckt pdwide up dn pfd_rst pd_wide vdd vss
* p = up OR dn, as pb = NOR(up, dn)
NPn1 n1  up  vdd vdd pmos_rvt  l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ NOR pull-up, series pair, 2 fins each: 1 fin each failed the
NPn2 pb  dn  n1  vdd pmos_rvt  l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ operating point at ff, -40 C (node n1)
NNn1 pb  up  vss vss nmos_rvt  l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ NOR pull-down from up, 1 fin: one device lowers pb fast,
NNn2 pb  dn  vss vss nmos_rvt  l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ and the detector sees 3 fins of gate per output
* pbd: pb two gates later
NPi  pi  pb  vdd vdd pmos_rvt  l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ pi = NOT pb, 2 + 2 fins into pbd's 3 + 3
NNi  pi  pb  vss vss nmos_rvt  l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ its NMOS half
NPb  pbd pi  vdd vdd pmos_rvt  l=20n nfin=3 delvtrand={mm*agauss(0,sigvt,1)}  $ pbd = NOT pi, 3 + 3 fins: drives NPc, NNc, NPa1 and NNt2
NNb  pbd pi  vss vss nmos_rvt  l=20n nfin=3 delvtrand={mm*agauss(0,sigvt,1)}  $ (10 fins of gate)
* delay: x rises through Rd while pbd = 0, falls at once when pbd = 1
NPc  x   pbd xr  vdd pmos_rvt  l=20n nfin=4 delvtrand={mm*agauss(0,sigvt,1)}  $ switch from Rd into x, 4 fins: its drain is part of Cx
Rd   vdd xr  {330k*rscale}                                                     $ sets Twide with Cx (header): 330 kOhm for 190 ps at tt
NNc  x   pbd vss vss nmos_rvt  l=20n nfin=3 delvtrand={mm*agauss(0,sigvt,1)}  $ x's reset, 3 fins: part of Cx, so that w's edges couple
*                                                                               little into x; resets x in a few ps
* w: armed (high) while pbd = 0 and x low, pulled low by x
NPa1 w   pbd wa  vdd pmos_slvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ arms w while pbd = 0; 2 fins slvt: w high within a 25 ps pulse
NPk  w   q   wa  vdd pmos_sram l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ holds w high between pulses while q = 0; beside NPa1 and
*                                                                               under NPa2, so x cuts both; sram, 1 fin: the weakest, little
*                                                                               hysteresis
NPa2 wa  x   vdd vdd pmos_slvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ x rising cuts w's pull-up; on the vdd side, where w's swing
*                                                                               does not couple into x
NNx  w   x   vss vss nmos_lvt  l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ x past Vtrip pulls w low; 1 fin (2 gave 32 ps of hysteresis,
*                                                                               its drain coupling w's rise into x)
* q: set by w low (at any time), cleared by w high once the pulse has ended (NNt on pb)
NPs  q   w   vdd vdd pmos_lvt  l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ sets q when w falls; 2 fins lvt: q follows w soon after x trips
NNt  q   pb  t   vss nmos_rvt  l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ q's clear path, on between pulses (pb, ahead of pbd); on top,
*                                                                               so that q shares no charge with t during a pulse
NNq  t   w   vss vss nmos_lvt  l=20n nfin=3 delvtrand={mm*agauss(0,sigvt,1)}  $ clears q at a narrow pulse's end; 3 fins lvt: before pbd ends
*                                                                               the arming (a 25 ps pulse after a wide one at ss)
NNk  w   q   t2  vss nmos_sram l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ holds w low between pulses while q = 1; sram, 1 fin, the
*                                                                               weakest: at most 1.3 mV on w against the hot leakage (ss)
NNt2 t2  pbd vss vss nmos_rvt  l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ NNk's own tail on pbd: off from the arming until x is reset
NNrs q   pfd_rst vss vss nmos_lvt l=20n nfin=4 delvtrand={mm*agauss(0,sigvt,1)}  $ pfd_rst clears q: 4 fins lvt override NPs's 2; NPk then
*                                                                               raises w and the latch holds q = 0
* output buffer: the latch node stays inside the cell
NPo1 qb  q   vdd vdd pmos_rvt  l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ first inverter, minimum: a light load on q
NNo1 qb  q   vss vss nmos_rvt  l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ its NMOS half, minimum
NPo2 pd_wide qb vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ output inverter, 2 + 2 fins: 10 ps rise, 8 ps fall (20-80 %)
NNo2 pd_wide qb vss vss nmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ into 1 fF at tt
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
