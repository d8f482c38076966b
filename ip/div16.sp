* div16: divide-by-16 feedback divider, four resettable TSPC toggle stages in ripple.
* Ports: clk rst fb vdd vss
* Stage k (k = 1..4) is a rising-edge TSPC flop whose output q feeds its own input (q <- not q
* on each rising edge of its clock); stage k+1 is clocked by q of stage k, so the chain counts down.
*   x = not q  while clk = 0          (input stage, precharge of x)
*   y = not x  evaluated while clk = 1 (y precharged high while clk = 0)
*   q = not y  while clk = 1, held while clk = 0
* Reset: rst = 1 pulls y low and (stage 1) opens its precharge, so q = 1 and x = 0 are held by
* static paths at either clk level: every stage holds q = 1 for as long as rst = 1, clock running
* or stopped. Stages 2..4 need no series reset device: while rst = 1 their clock (q of the stage
* before) is 1, so their precharge is off.
* First edge (DR-4): from q = 1111 the count runs down, 1111 -> 0111 ... 0000 -> 1111, so q4 (fb)
* falls on the 8th rising clk edge after rst falls and first rises on the 16th; then fb is a
* 50 % square at clk/16 (fb is high while rst = 1, which no edge-triggered input sees).
* rst may fall at any time relative to clk: the first rising clk edge that reaches the divider
* 20 ps or more after rst falls (50 % points) is edge 1, and the first rising fb edge follows
* edge 16 by the ripple delay (50 to 110 ps over corners). Checked in the design deck at every
* corner, 2 to 7.5 GHz, with rst falling in the clock's high phase, its low phase, 20 ps before
* an edge, and on a wake from a clock stopped low or high. An edge closer than 20 ps after rst
* falls (the recovery time of y1, which must precharge through two pmos) is not characterised:
* it may or may not count, so fb may come one clk period late.
* Sizes: stage 1 takes clk to 7.5 GHz at ss (half period 67 ps, each TSPC node one fast gate
* delay ~10 ps); slvt there and in stage 2 (3.75 GHz). Stages 3 and 4 run at <= 1.9 GHz and hold
* dynamic nodes for up to 4 clk periods (2 ns at 2 GHz): lvt, whose leakage at ss (2 nA a fin)
* droops a 0.3 fF node by under 15 mV in that time.
* clk input: N2a N3a (pmos) and N8a N4a (nmos), 2 fins each; divload copies them.
* Device names: N<k><s>, k the role (1,2 x pull-up; 5 x pull-down; 3 y precharge; 7,8 y evaluate;
* 6, 9 reset; 10 q pull-up; 4, 11 q pull-down), s the stage a..d.
.subckt div16 clk rst fb vdd vss
* stage 1: clk -> q1, slvt, 7.5 GHz
N1a  a1 q1  vdd vdd pmos_slvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)} $ x1 pull-up, data
N2a  x1 clk a1  vdd pmos_slvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)} $ x1 pull-up, clocked: two in series, 2 fins for a ~10 ps rise
N5a  x1 q1  vss vss nmos_slvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)} $ x1 pull-down, single device, 1 fin suffices
N6a  b1 rst vdd vdd pmos_slvt l=20n nfin=3 delvtrand={mm*agauss(0,sigvt,1)} $ reset: opens y1 precharge; wider than N3a so the pair precharges fast (t_rec)
N3a  y1 clk b1  vdd pmos_slvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)} $ y1 precharge while clk = 0
N7a  y1 x1  c1  vss nmos_slvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)} $ y1 evaluate, data
N8a  c1 clk vss vss nmos_slvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)} $ y1 evaluate, clocked foot
N9a  y1 rst vss vss nmos_slvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)} $ reset: holds y1 low, so q1 = 1
N10a q1 y1  vdd vdd pmos_slvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)} $ q1 pull-up: drives stage 2's clock (4 fins) and x1
N4a  q1 clk d1  vss nmos_slvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)} $ q1 pull-down, clocked
N11a d1 y1  vss vss nmos_slvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)} $ q1 pull-down, data
* stage 2: q1 -> q2, slvt, <= 3.75 GHz, 1 fin
N1b  a2 q2  vdd vdd pmos_slvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)} $ x2 pull-up, data
N2b  x2 q1  a2  vdd pmos_slvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)} $ x2 pull-up, clocked
N5b  x2 q2  vss vss nmos_slvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)} $ x2 pull-down
N3b  y2 q1  vdd vdd pmos_slvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)} $ y2 precharge (off in reset: q1 = 1)
N7b  y2 x2  c2  vss nmos_slvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)} $ y2 evaluate, data
N8b  c2 q1  vss vss nmos_slvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)} $ y2 evaluate, clocked foot
N9b  y2 rst vss vss nmos_slvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)} $ reset: holds y2 low, so q2 = 1
N10b q2 y2  vdd vdd pmos_slvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)} $ q2 pull-up
N4b  q2 q1  d2  vss nmos_slvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)} $ q2 pull-down, clocked
N11b d2 y2  vss vss nmos_slvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)} $ q2 pull-down, data
* stage 3: q2 -> q3, lvt (low leakage for the longer hold), 1 fin
N1c  a3 q3  vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)} $ x3 pull-up, data
N2c  x3 q2  a3  vdd pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)} $ x3 pull-up, clocked
N5c  x3 q3  vss vss nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)} $ x3 pull-down
N3c  y3 q2  vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)} $ y3 precharge (off in reset: q2 = 1)
N7c  y3 x3  c3  vss nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)} $ y3 evaluate, data
N8c  c3 q2  vss vss nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)} $ y3 evaluate, clocked foot
N9c  y3 rst vss vss nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)} $ reset: holds y3 low, so q3 = 1
N10c q3 y3  vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)} $ q3 pull-up
N4c  q3 q2  d3  vss nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)} $ q3 pull-down, clocked
N11c d3 y3  vss vss nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)} $ q3 pull-down, data
* stage 4: q3 -> q4, lvt, 1 fin
N1d  a4 q4  vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)} $ x4 pull-up, data
N2d  x4 q3  a4  vdd pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)} $ x4 pull-up, clocked
N5d  x4 q4  vss vss nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)} $ x4 pull-down
N3d  y4 q3  vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)} $ y4 precharge (off in reset: q3 = 1)
N7d  y4 x4  c4  vss nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)} $ y4 evaluate, data
N8d  c4 q3  vss vss nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)} $ y4 evaluate, clocked foot
N9d  y4 rst vss vss nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)} $ reset: holds y4 low, so q4 = 1
N10d q4 y4  vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)} $ q4 pull-up
N4d  q4 q3  d4  vss nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)} $ q4 pull-down, clocked
N11d d4 y4  vss vss nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)} $ q4 pull-down, data
* output buffer: keeps the PFD's input off the dynamic node q4, fb = q4. Its edge was matched to
* the reference's (20 ps ramp, 12 ps 20-80 %) at tt for the detector, whose flops fired at a point
* that moved with the input's slope: a 4 ps fb edge (2 fins, no logic load) put the detector's
* static error at 7.7 ps at tt, a 12.7 ps edge at 3.4 ps (bench/blocks/spe.sp; Design failures,
* Simulator and benches). The match held at tt only (fb 25 ps at ss), so the detector now buffers
* ref and fb alike (ip/pfd.sp): the slope moves its comparison by about 0.07 ps a ps of edge.
N12 fbb q4  vss vss nmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)} $ 2 fins: drives the 3-fin stage at fanout 1.5; q4 sees 4 fins
N13 fbb q4  vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)} $ 2 fins, as N12
N14 fb  fbb vss vss nmos_lvt l=20n nfin=3 delvtrand={mm*agauss(0,sigvt,1)} $ 3 fins into the PFD, wire and the logic's 2 fF: 12.7 ps 20-80 % at tt,
N15 fb  fbb vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mm*agauss(0,sigvt,1)} $ the reference's edge (3 fins as N14; 4 fins: 9.8 ps, 4.9 ps of error, before the detector's input buffers)
Cw_a1 a1 vss {cwire*cscale}
Cw_x1 x1 vss {cwire*cscale}
Cw_b1 b1 vss {cwire*cscale}
Cw_y1 y1 vss {cwire*cscale}
Cw_c1 c1 vss {cwire*cscale}
Cw_q1 q1 vss {cwire*cscale}
Cw_d1 d1 vss {cwire*cscale}
Cw_a2 a2 vss {cwire*cscale}
Cw_x2 x2 vss {cwire*cscale}
Cw_y2 y2 vss {cwire*cscale}
Cw_c2 c2 vss {cwire*cscale}
Cw_q2 q2 vss {cwire*cscale}
Cw_d2 d2 vss {cwire*cscale}
Cw_a3 a3 vss {cwire*cscale}
Cw_x3 x3 vss {cwire*cscale}
Cw_y3 y3 vss {cwire*cscale}
Cw_c3 c3 vss {cwire*cscale}
Cw_q3 q3 vss {cwire*cscale}
Cw_d3 d3 vss {cwire*cscale}
Cw_a4 a4 vss {cwire*cscale}
Cw_x4 x4 vss {cwire*cscale}
Cw_y4 y4 vss {cwire*cscale}
Cw_c4 c4 vss {cwire*cscale}
Cw_q4 q4 vss {cwire*cscale}
Cw_d4 d4 vss {cwire*cscale}
Cw_fbb fbb vss {cwire*cscale}
.ends div16
