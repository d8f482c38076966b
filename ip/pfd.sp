* pfd: phase-frequency detector, two resettable edge flops (D = vdd), AND, five-gate reset delay.
* Ports: ref fb rst up upb dn dnb vdd vss
*   ref, fb  rising edges compared; up is high while ref leads, dn while fb leads.
*   rst      1 holds both flops reset (up = dn = 0).
*   upb, dnb complements of up, dn, passed through an always-on transmission gate whose
*            delay matches the output inverter, so each pair switches together.
* Input buffers, alike on ref and fb (two inverters each): the flops fire at a point of their
*   clock edge that moves with its slope (the evaluate device is rvt and y carries the output
*   inverter), and the two pins' edges differ over corners (the ideal reference's 12 ps 20-80 %
*   everywhere; fb from the first divider 10 ps at ff, 14 ps at tt, 26 ps at ss, from today's
*   7, 11 and 18 ps: bench/blocks/div16_delay.sp), which put the loop's
*   static error at -8 ps at ss. Through alike buffers the flops see edges from alike drivers,
*   and only the first inverter sees the pin's edge: its threshold is held at vdd/2 (P:N 5:4
*   slvt, 332.0 mV of 332.5 at ss, 344.7 of 350 at tt, 359.4 of 367.5 at ff) and its load is
*   light (fanout 0.55), so it switches as the pin crosses vdd/2 whatever the slope. Design deck
*   bench/blocks/pfd_slope.sp at ss, fb 12 against 26 ps (20-80 %): the static error moves by
*   1.6 ps (0.16 to -1.39 ps), 5.6 ps without the buffers (0.20 to -5.44); the loop bench at ss
*   1.54 ps (was 8.06).
* Each flop is a dynamic D = 1 flop (precharge node x, evaluate node y, output inverter):
*   x = NOT(clk OR r) (held while clk = 1),  y falls on the clock edge if x = 1,  q = NOT y.
* Reset path, five gates: g1 = AND(up, dn), three inverters, NAND with NOT rst -> r.
*   g1 is symmetric in the two halves (design review RV-2): one pull-up from dn gated by ya and
*   its mirror image from up gated by yb, one pull-down on each of ya and yb.
*   Reset pulse (up and dn both high) = t(5 gates) + t(x fall, y rise, q fall) - t(inverter)
*   ~ 8 gate delays. Each output drives a transmission gate into a 32-fin pump switch, so the
*   chain, y's pull-up and the outputs are slvt: 34 ps at tt, 48 ps at ss (125 C) and 26 ps at
*   ff (-40 C) (pump bench). The plan's 30 to 45 ps over corners asks for an ss/ff ratio
*   of 1.5; an slvt inverter's delay moves 1.80 times from ff (-40 C) to ss (125 C) (rvt 1.98,
*   lvt 1.86), so a gate chain holds 45 ps at ss only with about 25 ps at ff (NOTES.pump.md).
*   The precharge, evaluate and x-reset devices stay rvt: x is dynamic while the clock is high,
*   and an slvt reset device leaked it and ended a long pulse early at 125 C.
*   No series stacks in the flops: precharge from rb = NOT r, evaluate into NOT x, and g1's
*   pull-ups from the outputs, so no node floats at DC (ngspice stalls at ff).
.subckt pfd ref fb rst up upb dn dnb vdd vss
* input buffers, ref and fb alike
NPia refn ref  vdd vdd pmos_slvt l=20n nfin=5 delvtrand={mm*agauss(0,sigvt,1)}  $ input inverter, P:N 5:4 slvt: threshold within 8 mV of vdd/2 at every
NNia refn ref  vss vss nmos_slvt l=20n nfin=4 delvtrand={mm*agauss(0,sigvt,1)}  $ corner, so it fires where the pin crosses vdd/2, whatever its slope
NPib refi refn vdd vdd pmos_slvt l=20n nfin=3 delvtrand={mm*agauss(0,sigvt,1)}  $ second inverter, 3 P / 2 N fins: light load on the first (fanout 0.55),
NNib refi refn vss vss nmos_slvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ drives the flop's clock gates (6 fins) at fanout 1.2
NPfa fbn  fb   vdd vdd pmos_slvt l=20n nfin=5 delvtrand={mm*agauss(0,sigvt,1)}  $ as NPia: fb's input inverter, the same device as ref's
NNfa fbn  fb   vss vss nmos_slvt l=20n nfin=4 delvtrand={mm*agauss(0,sigvt,1)}  $ as NNia
NPfb fbi  fbn  vdd vdd pmos_slvt l=20n nfin=3 delvtrand={mm*agauss(0,sigvt,1)}  $ as NPib
NNfb fbi  fbn  vss vss nmos_slvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ as NNib
* ref flop
NPa2 xa  refi rb  vdd pmos_rvt l=20n nfin=3 delvtrand={mm*agauss(0,sigvt,1)}  $ precharge x when ref = 0, from rb = NOT r (no series stack:
*                                                                            no node floats at DC, which stalls ngspice at ff)
NNa1 xa  r   vss vss nmos_rvt l=20n nfin=5 delvtrand={mm*agauss(0,sigvt,1)}  $ reset pulls x low, 5 fins rvt: slvt leaked x and ended a 3.7 ns UP pulse 1 ns early at ss, 125 C (bench/pump_pfd_hold.sp)
NPa3 ya  xa  vdd vdd pmos_slvt l=20n nfin=8 delvtrand={mm*agauss(0,sigvt,1)}  $ x low (reset) restores y high, 8 fins slvt: y carries the output inverter's 18 fins
NNa2 ya  refi xab vss nmos_rvt l=20n nfin=3 delvtrand={mm*agauss(0,sigvt,1)}  $ evaluate on ref rising into xab = NOT xa: y falls if x = 1
NPa3b xab xa vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ xab = NOT xa: the evaluate device's ground, so no node
NNa3b xab xa vss vss nmos_rvt l=20n nfin=3 delvtrand={mm*agauss(0,sigvt,1)}  $ floats at DC; 3 fins sink the evaluate current
NPa4 up  ya  vdd vdd pmos_slvt l=20n nfin=10 delvtrand={mm*agauss(0,sigvt,1)}  $ output inverter, 10 P / 8 N fins slvt: drives the pump's TG into a 32-fin
NNa4 up  ya  vss vss nmos_slvt l=20n nfin=8 delvtrand={mm*agauss(0,sigvt,1)}  $ switch gate (gpd), g1's pull-up (NPg1b's source) and wire
NPa5 upb vss ya  vdd pmos_slvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ always-on gate y -> upb, 2 + 2 fins: its delay into the same TG and 32-fin
NNa5 upb vdd ya  vss nmos_slvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ switch gate (gpo) matches the output inverter's: up/upb within 1.2 ps (pump bench)
* fb flop, same as the ref flop
NPb2 xb  fbi rb  vdd pmos_rvt l=20n nfin=3 delvtrand={mm*agauss(0,sigvt,1)}  $ as NPa2: precharge x when fb = 0, from rb = NOT r
NNb1 xb  r   vss vss nmos_rvt l=20n nfin=5 delvtrand={mm*agauss(0,sigvt,1)}  $ as NNa1
NPb3 yb  xb  vdd vdd pmos_slvt l=20n nfin=8 delvtrand={mm*agauss(0,sigvt,1)}  $ as NPa3
NNb2 yb  fbi xbb vss nmos_rvt l=20n nfin=3 delvtrand={mm*agauss(0,sigvt,1)}  $ evaluate on fb rising into xbb = NOT xb: y falls if x = 1
NPb3b xbb xb vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ xbb = NOT xb: the evaluate device's ground, so no node
NNb3b xbb xb vss vss nmos_rvt l=20n nfin=3 delvtrand={mm*agauss(0,sigvt,1)}  $ floats at DC; 3 fins sink the evaluate current
NPb4 dn  yb  vdd vdd pmos_slvt l=20n nfin=10 delvtrand={mm*agauss(0,sigvt,1)}  $ as NPa4: dn drives the TG into gno (32-fin NMOS switch)
NNb4 dn  yb  vss vss nmos_slvt l=20n nfin=8 delvtrand={mm*agauss(0,sigvt,1)}  $ as NNa4: and g1's pull-up (NPg1a's source) plus wire
NPb5 dnb vss yb  vdd pmos_slvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ as NPa5
NNb5 dnb vdd yb  vss nmos_slvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ as NNa5
* reset delay: g1 = NOR(ya, yb) = AND(up, dn), g2..g4 inverters, g5 = NAND(g4, NOT rst) = r
NPg1a g1  ya  dn  vdd pmos_slvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ gate 1 pull-up from dn while ya = 0 (up high): 2 fins slvt
NPg1b g1  yb  up  vdd pmos_slvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ its mirror image, pull-up from up while yb = 0: same size
NNg1a g1  ya  vss vss nmos_slvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ gate 1 pull-down on ya, minimum: keeps the load on ya small
NNg1b g1  yb  vss vss nmos_slvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ gate 1 pull-down on yb, same as NNg1a
NPg2 g2  g1  vdd vdd pmos_slvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ gate 2, minimum inverter, slvt: the chain's delay spreads least from ss to ff
NNg2 g2  g1  vss vss nmos_slvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ gate 2, NMOS half, 1 fin
NPg3 g3  g2  vdd vdd pmos_slvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ gate 3, minimum inverter, slvt
NNg3 g3  g2  vss vss nmos_slvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ gate 3, NMOS half, 1 fin
NPg4 g4  g3  vdd vdd pmos_slvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ gate 4, minimum inverter, slvt
NNg4 g4  g3  vss vss nmos_slvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ gate 4, NMOS half, 1 fin
NPg5a r   g4  vdd vdd pmos_slvt l=20n nfin=4 delvtrand={mm*agauss(0,sigvt,1)}  $ gate 5, NAND: r drives four reset devices (10 fins
NPg5b r   rsb vdd vdd pmos_slvt l=20n nfin=4 delvtrand={mm*agauss(0,sigvt,1)}  $ of gate) and NOT r (5 fins) plus wire: 4 fins
NNg5a r   g4  g5n vss nmos_slvt l=20n nfin=4 delvtrand={mm*agauss(0,sigvt,1)}  $ series NMOS, 4 fins
NNg5b g5n rsb vss vss nmos_slvt l=20n nfin=4 delvtrand={mm*agauss(0,sigvt,1)}  $ series NMOS on NOT rst, 4 fins as NNg5a
NPrb rb  r    vdd vdd pmos_rvt l=20n nfin=3 delvtrand={mm*agauss(0,sigvt,1)}  $ rb = NOT r: the precharge rail of both flops
NNrb rb  r    vss vss nmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ NMOS half of NOT r, 2 fins
NPrs rsb rst  vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ NOT rst, static: minimum size
NNrs rsb rst  vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ NMOS half of NOT rst, minimum
Cw_refn refn vss {cwire*cscale}
Cw_refi refi vss {cwire*cscale}
Cw_fbn fbn vss {cwire*cscale}
Cw_fbi fbi vss {cwire*cscale}
Cw_xab xab vss {cwire*cscale}
Cw_xa  xa  vss {cwire*cscale}
Cw_ya  ya  vss {cwire*cscale}
Cw_xbb xbb vss {cwire*cscale}
Cw_xb  xb  vss {cwire*cscale}
Cw_yb  yb  vss {cwire*cscale}
Cw_rb  rb  vss {cwire*cscale}
Cw_g1  g1  vss {cwire*cscale}
Cw_g2  g2  vss {cwire*cscale}
Cw_g3  g3  vss {cwire*cscale}
Cw_g4  g4  vss {cwire*cscale}
Cw_g5n g5n vss {cwire*cscale}
Cw_r   r   vss {cwire*cscale}
Cw_rsb rsb vss {cwire*cscale}
.ends pfd
