* pfd: phase-frequency detector, two resettable edge flops (D = vdd), AND, five-gate reset delay.
* Ports: ref fb rst up upb dn dnb vdd vss
*   ref, fb  rising edges compared; up is high while ref leads, dn while fb leads.
*   rst      1 holds both flops reset (up = dn = 0).
*   upb, dnb complements of up, dn, passed through an always-on transmission gate whose
*            delay matches the output inverter, so each pair switches together.
* Each flop is a dynamic D = 1 flop (precharge node x, evaluate node y, output inverter):
*   x = NOT(clk OR r) (held while clk = 1),  y falls on the clock edge if x = 1,  q = NOT y.
* Reset path, five gates: NOR(ya, yb) = AND(up, dn), three inverters, NAND with NOT rst -> r.
*   Reset pulse (up and dn both high) = t(5 gates) + t(x fall, y rise, q fall) - t(inverter)
*   ~ 8 gate delays of 4 to 8 ps: 45 ps at tt, 33 (ff) to 64 ps (ss) in the design deck; the plan
*   asks 30 to 45 ps, so ss is 19 ps over.
*   Flops rvt (low leakage on the dynamic nodes at 125 C); the delay gates lvt, whose delay
*   spreads less from ss to ff. No series stacks in the flops: precharge from rb = NOT r,
*   evaluate into NOT x, NOR pull-up from dn, so no node floats at DC (ngspice stalls at ff).
.subckt pfd ref fb rst up upb dn dnb vdd vss
* ref flop
NPa2 xa  ref rb  vdd pmos_rvt l=20n nfin=3 delvtrand={mm*agauss(0,sigvt,1)}  $ precharge x when ref = 0, from rb = NOT r (no series stack:
*                                                                            no node floats at DC, which stalls ngspice at ff)
NNa1 xa  r   vss vss nmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ reset pulls x low: one gate of the reset delay
NPa3 ya  xa  vdd vdd pmos_rvt l=20n nfin=3 delvtrand={mm*agauss(0,sigvt,1)}  $ x low (reset) restores y high
NNa2 ya  ref xab vss nmos_rvt l=20n nfin=3 delvtrand={mm*agauss(0,sigvt,1)}  $ evaluate on ref rising into xab = NOT xa: y falls if x = 1
NPa3b xab xa vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ xab = NOT xa: the evaluate device's ground, so no node
NNa3b xab xa vss vss nmos_rvt l=20n nfin=3 delvtrand={mm*agauss(0,sigvt,1)}  $ floats at DC; 3 fins sink the evaluate current
NPa4 up  ya  vdd vdd pmos_rvt l=20n nfin=4 delvtrand={mm*agauss(0,sigvt,1)}  $ output inverter, 4 P / 3 N fins: drives the pump's
NNa4 up  ya  vss vss nmos_rvt l=20n nfin=3 delvtrand={mm*agauss(0,sigvt,1)}  $ inverter on UP (2 + 2 fins of gate) plus wire
NPa5 upb vss ya  vdd pmos_rvt l=20n nfin=3 delvtrand={mm*agauss(0,sigvt,1)}  $ always-on gate y -> upb: delay matches
NNa5 upb vdd ya  vss nmos_rvt l=20n nfin=3 delvtrand={mm*agauss(0,sigvt,1)}  $ the output inverter (skew 2 to 3 ps over corners; plan: <= 1)
* fb flop, same as the ref flop
NPb2 xb  fb rb  vdd pmos_rvt l=20n nfin=3 delvtrand={mm*agauss(0,sigvt,1)}  $ as NPa2: precharge x when fb = 0, from rb = NOT r
NNb1 xb  r   vss vss nmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ as NNa1
NPb3 yb  xb  vdd vdd pmos_rvt l=20n nfin=3 delvtrand={mm*agauss(0,sigvt,1)}  $ as NPa3
NNb2 yb  fb xbb vss nmos_rvt l=20n nfin=3 delvtrand={mm*agauss(0,sigvt,1)}  $ evaluate on fb rising into xbb = NOT xb: y falls if x = 1
NPb3b xbb xb vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ xbb = NOT xb: the evaluate device's ground, so no node
NNb3b xbb xb vss vss nmos_rvt l=20n nfin=3 delvtrand={mm*agauss(0,sigvt,1)}  $ floats at DC; 3 fins sink the evaluate current
NPb4 dn  yb  vdd vdd pmos_rvt l=20n nfin=4 delvtrand={mm*agauss(0,sigvt,1)}  $ as NPa4: dn drives the pump's TG on DN (NNo's 8-fin gate behind it)
NNb4 dn  yb  vss vss nmos_rvt l=20n nfin=3 delvtrand={mm*agauss(0,sigvt,1)}  $ as NNa4: and gate 1's pull-up (NPg1's source) plus wire
NPb5 dnb vss yb  vdd pmos_rvt l=20n nfin=3 delvtrand={mm*agauss(0,sigvt,1)}  $ as NPa5
NNb5 dnb vdd yb  vss nmos_rvt l=20n nfin=3 delvtrand={mm*agauss(0,sigvt,1)}  $ as NNa5
* reset delay: g1 = NOR(ya, yb) = AND(up, dn), g2..g4 inverters, g5 = NAND(g4, NOT rst) = r
NPg1 g1  ya  dn  vdd pmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ gate 1, NOR(ya, yb): pull-up from dn = NOT yb
NNg1a g1  ya  vss vss nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ minimum: keeps the load on ya small; lvt in the delay
NNg1b g1  yb  vss vss nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ chain: spreads less from ss to ff than rvt
NPg2 g2  g1  vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ gate 2, minimum inverter
NNg2 g2  g1  vss vss nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ gate 2, NMOS half, 1 fin
NPg3 g3  g2  vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ gate 3, minimum inverter
NNg3 g3  g2  vss vss nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ gate 3, NMOS half, 1 fin
NPg4 g4  g3  vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ gate 4, minimum inverter
NNg4 g4  g3  vss vss nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ gate 4, NMOS half, 1 fin
NPg5a r   g4  vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mm*agauss(0,sigvt,1)}  $ gate 5, NAND: r drives four reset
NPg5b r   rsb vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mm*agauss(0,sigvt,1)}  $ devices (9 fins of gate) plus wire, 3 fins
NNg5a r   g4  g5n vss nmos_lvt l=20n nfin=3 delvtrand={mm*agauss(0,sigvt,1)}  $ series NMOS, 3 fins
NNg5b g5n rsb vss vss nmos_lvt l=20n nfin=3 delvtrand={mm*agauss(0,sigvt,1)}  $ series NMOS on NOT rst, 3 fins as NNg5a
NPrb rb  r    vdd vdd pmos_rvt l=20n nfin=3 delvtrand={mm*agauss(0,sigvt,1)}  $ rb = NOT r: the precharge rail of both flops
NNrb rb  r    vss vss nmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ NMOS half of NOT r, 2 fins
NPrs rsb rst  vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ NOT rst, static: minimum size
NNrs rsb rst  vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ NMOS half of NOT rst, minimum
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
