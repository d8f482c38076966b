* div16: divide-by-16 feedback divider, four resettable TSPC toggle stages in ripple, fb = NOT y4.
* Ports: clk rst fb q4 vdd vss (q4: the last stage's output, brought out for the lost-reference
* flop's clock, design review RV-22; see Output)
* Stage k (k = 1..4) is a rising-edge TSPC flop whose output q feeds its own input (q <- not q
* on each rising edge of its clock); stage k+1 is clocked by q of stage k, so the chain counts down.
*   x = not q  while clk = 0          (input stage, precharge of x)
*   y = not x  evaluated while clk = 1 (y precharged high while clk = 0)
*   q = not y  while clk = 1, held while clk = 0
* Reset: rst = 1 pulls y low and (stage 1) opens its precharge, so q = 1 and x = 0 are held by
* static paths at either clk level: every stage holds q = 1 for as long as rst = 1, clock running
* or stopped. Stages 2..4 need no series reset device: while rst = 1 their clock (q of the stage
* before) is 1, so their precharge is off.
* Output: fb = NOT y4, one inverter. y4 falls on the rising q3 edge that raises q4 (one gate before
* q4 rises) and is precharged high when q3 falls, so fb rises with q4 and falls with q3: a pulse
* 4 clk periods wide every 16 clk periods. In reset y4 is held low, so fb = 1 there, as q4.
* q4 (port): high for 8 clk periods of 16, rising one gate after fb (N10d on y4's fall) and
* falling on the rising q3 edge 8 clk periods after fb rose: half a reference period after fb,
* where fb itself falls after only 4. It clocks the lost-reference flop (ip/reflost.sp), whose
* sample at fb's fall tripped on a reference lagging fb by 0.82 to 0.86 ns at 4.48 GHz (RV-22). Its load
* there, the flop's 1-fin clock inverter and a wire, is off fb's path: q4 rises after y4 has
* fallen, and a slower q4 only lets y4 reach ground more fully (N5d); fb's timing is unchanged.
* First edge (DR-4): from q = 1111 the count runs down, 1111 -> 0111 ... 0000 -> 1111, so q4
* falls on the 8th rising clk edge after rst falls and first rises on the 16th; fb falls on the
* 4th (q3 falls, y4 precharges) and first rises on the 16th, then once every 16 clk edges
* (fb is high while rst = 1, which no edge-triggered input sees; only fb's rising edges are used).
* rst may fall at any time relative to clk: the first rising clk edge that reaches the divider
* 20 ps or more after rst falls (50 % points) is edge 1, and the first rising fb edge follows
* edge 16 by the ripple delay t_div. Checked in the design deck at every corner, 2 to 7.5 GHz,
* with rst falling in the clock's high phase, its low phase, 20 ps before an edge, and on a wake
* from a clock stopped low or high. An edge closer than 20 ps after rst falls (the recovery time
* of y1, which must precharge through two pmos) is not characterised: it may or may not count,
* so fb may come one clk period late.
* t_div (clk's 16th rising edge at the divider to fb, 50 % points, fb loaded with the detector's
* input, wire and 2 fF; bench/blocks/div16_delay.sp at 4 GHz): 49.0 ps at tt, 70.4 at ss
* (0.665 V, 125 C), 35.4 at ff (0.735 V, -40 C); the ripple with two output inverters from q4,
* 1-fin stages 2 to 4 and lvt stages 3 and 4 gave 83.2, 124.8 and 57.8. The first comparison's
* error after ALIGN and a wake grows with t_div (DR-4), so every device that the edge-16 ripple
* passes through is sized for it: in each stage y falls through N7 and N8 and q rises through
* N10, each with 2 fins (lvt stages of 1 fin took 20 ps each at tt, these 11 ps: each node's
* wire load is a large part of its load). Their loads stay small: the other three clock devices
* of each stage (N2, N3, N4) and the data devices (N1, N5, N11) keep 1 fin.
* Leakage: a node is held by its own charge for half its stage's clock period at most, at 2 GHz
* 0.25 ns (stage 1), 0.5 (2), 1 (3) and 2 ns (4). At ss, 125 C one off fin leaks 13 nA (nmos
* slvt), 2.3 (lvt), 0.33 (rvt); pmos 34, 6.2, 1.1 (bench/blocks/div16_hold.sp at ss). So the
* devices whose off-current drains a held node are lvt from stage 2 on: N7 (y high while the
* clock is 1 and x = 0), N10 (q low while the clock is 0), and in stages 3 and 4 every device but
* the foot N8 (two of stage 4's, off fb's path, rvt). N8 is off only while the clock is 0, when y
* is precharged and held statically, so it is slvt in every stage; so is the output inverter,
* which holds no node. Design deck bench/blocks/div16_hold.sp at ss: worst 42 mV (y2) of
* the 10 % (66 mV) allowed at 2 GHz, 92 mV (x2) at 1 GHz; before this sizing 50 and 169 mV.
* Sizes: stage 1 takes clk to 7.5 GHz at ss (half period 67 ps, each TSPC node one fast gate
* delay ~10 ps): slvt, 2 fins. Stage 2 runs at <= 3.75 GHz and holds for <= 0.5 ns at 2 GHz:
* slvt but for N7b and N10b. Stages 3 and 4 run at <= 1.9 GHz.
* clk input: N2a N3a (pmos) and N8a N4a (nmos), 2 fins each; divload copies them.
* Device names: N<k><s>, k the role (1,2 x pull-up; 5 x pull-down; 3 y precharge; 7,8 y evaluate;
* 6, 9 reset; 10 q pull-up; 4, 11 q pull-down), s the stage a..d; N14, N15 the output inverter.
.subckt div16 clk rst fb q4 vdd vss
* stage 1: clk -> q1, slvt, 7.5 GHz; its clock devices N2a N3a N8a N4a are the ring's aux0 load
N1a  a1 q1  vdd vdd pmos_slvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)} $ x1 pull-up, data: in series with N2a, 2 fins as N2a
N2a  x1 clk a1  vdd pmos_slvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)} $ x1 pull-up, clocked: two in series, 2 fins for a ~10 ps rise
N5a  x1 q1  vss vss nmos_slvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)} $ x1 pull-down, single device, 1 fin suffices
N6a  b1 rst vdd vdd pmos_slvt l=20n nfin=3 delvtrand={mm*agauss(0,sigvt,1)} $ reset: opens y1 precharge; wider than N3a so the pair precharges fast (t_rec)
N3a  y1 clk b1  vdd pmos_slvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)} $ y1 precharge while clk = 0
N7a  y1 x1  c1  vss nmos_slvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)} $ y1 evaluate, data: 2 fins, as its foot N8a
N8a  c1 clk vss vss nmos_slvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)} $ y1 evaluate, clocked foot
N9a  y1 rst vss vss nmos_slvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)} $ reset: holds y1 low, so q1 = 1
N10a q1 y1  vdd vdd pmos_slvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)} $ q1 pull-up: drives stage 2's clock (5 fins) and x1's gates (3 fins)
N4a  q1 clk d1  vss nmos_slvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)} $ q1 pull-down, clocked
N11a d1 y1  vss vss nmos_slvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)} $ q1 pull-down, data: in series with N4a, 2 fins as N4a
* stage 2: q1 -> q2, <= 3.75 GHz, holds <= 0.5 ns at 2 GHz; slvt but the two hold devices on the path
N1b  a2 q2  vdd vdd pmos_slvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)} $ x2 pull-up, data: off the edge-16 path (x2 is already high), 1 fin
N2b  x2 q1  a2  vdd pmos_slvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)} $ x2 pull-up, clocked: 1 fin, a light load on q1
N5b  x2 q2  vss vss nmos_slvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)} $ x2 pull-down: acts after q2 has risen, 1 fin
N3b  y2 q1  vdd vdd pmos_slvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)} $ y2 precharge (off in reset: q1 = 1): 1 fin, a light load on q1
N7b  y2 x2  c2  vss nmos_lvt  l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)} $ y2 evaluate, data: on the edge-16 path, 2 fins; lvt: its off-current drains y2 held high
N8b  c2 q1  vss vss nmos_slvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)} $ y2 evaluate, clocked foot: on the path, 2 fins slvt (off only while y2 is precharged)
N9b  y2 rst vss vss nmos_slvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)} $ reset: holds y2 low, so q2 = 1
N10b q2 y2  vdd vdd pmos_lvt  l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)} $ q2 pull-up: on the path, drives stage 3's clock (5 fins), 2 fins; lvt: slvt 2 fins let q2, held low, rise 80 mV at ss, 2 GHz
N4b  q2 q1  d2  vss nmos_slvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)} $ q2 pull-down, clocked: off the edge-16 path, 1 fin, a light load on q1
N11b d2 y2  vss vss nmos_slvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)} $ q2 pull-down, data: 1 fin, a light load on y2
* stage 3: q2 -> q3, <= 1.9 GHz, holds <= 1 ns at 2 GHz; lvt but the foot
N1c  a3 q3  vdd vdd pmos_lvt  l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)} $ x3 pull-up, data: off the edge-16 path, 1 fin
N2c  x3 q2  a3  vdd pmos_lvt  l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)} $ x3 pull-up, clocked: 1 fin, a light load on q2; lvt: its leakage lifts x3 held low
N5c  x3 q3  vss vss nmos_lvt  l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)} $ x3 pull-down: acts after q3 has risen, 1 fin
N3c  y3 q2  vdd vdd pmos_lvt  l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)} $ y3 precharge (off in reset: q2 = 1): 1 fin; lvt: its leakage lifts y3 held low
N7c  y3 x3  c3  vss nmos_lvt  l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)} $ y3 evaluate, data: on the edge-16 path, 2 fins; lvt: drains y3 held high
N8c  c3 q2  vss vss nmos_slvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)} $ y3 evaluate, clocked foot: on the path, 2 fins slvt (off only while y3 is precharged)
N9c  y3 rst vss vss nmos_lvt  l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)} $ reset: holds y3 low, so q3 = 1
N10c q3 y3  vdd vdd pmos_lvt  l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)} $ q3 pull-up: on the path, drives stage 4's clock (5 fins), 2 fins; lvt: its leakage lifts q3 held low
N4c  q3 q2  d3  vss nmos_lvt  l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)} $ q3 pull-down, clocked: off the path, 1 fin; lvt: drains q3 held high
N11c d3 y3  vss vss nmos_lvt  l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)} $ q3 pull-down, data: 1 fin, a light load on y3
* stage 4: q3 -> y4 -> fb, <= 0.94 GHz, holds <= 2 ns at 2 GHz; q4 and x4 keep the count (off fb's path), q4 clocks the flop
N1d  a4 q4  vdd vdd pmos_lvt  l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)} $ x4 pull-up, data: off the path, 1 fin
N2d  x4 q3  a4  vdd pmos_lvt  l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)} $ x4 pull-up, clocked: 1 fin, a light load on q3; lvt: its leakage lifts x4 held low
N5d  x4 q4  vss vss nmos_rvt  l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)} $ x4 pull-down, rvt: x4 falling cuts y4's discharge off; slower, it leaves y4 41 mV
*                                                                                 from ground at ff, not 87 mV (lvt here and in N10d)
N3d  y4 q3  vdd vdd pmos_lvt  l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)} $ y4 precharge: sets fb's fall (not used), 1 fin, a light load on q3; lvt: its leakage lifts y4 held low
N7d  y4 x4  c4  vss nmos_lvt  l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)} $ y4 evaluate, data: on the path, 2 fins; lvt: drains y4 held high
N8d  c4 q3  vss vss nmos_slvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)} $ y4 evaluate, clocked foot: on the path, 2 fins slvt (off only while y4 is precharged)
N9d  y4 rst vss vss nmos_lvt  l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)} $ reset: holds y4 low, so q4 = 1 and fb = 1
N10d q4 y4  vdd vdd pmos_rvt  l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)} $ q4 pull-up: drives x4's gates and the flop's 1-fin clock inverter, 1 fin; rvt: its slower rise lets y4 reach ground (N5d)
N4d  q4 q3  d4  vss nmos_lvt  l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)} $ q4 pull-down, clocked: the flop's sampling edge, whose tens of ps matter little against 8 clk periods; 1 fin, a light load on q3; lvt: drains q4 held high
N11d d4 y4  vss vss nmos_lvt  l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)} $ q4 pull-down, data: 1 fin, a light load on y4
* output inverter: fb = NOT y4, whose rising edges are q4's; it keeps the detector's input off
* the dynamic node y4. The detector buffers fb (ip/pfd.sp), so fb's edge moves its comparison by
* only about 0.07 ps a ps; the edge is sized for delay: 11.0 ps 20-80 % at tt, 17.8 at ss.
N14 fb  y4  vss vss nmos_slvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)} $ fb pull-down, fb's fall (unused): 2 fins, 26 ps 80-20 % at ss (1 fin: 49 ps)
N15 fb  y4  vdd vdd pmos_slvt l=20n nfin=4 delvtrand={mm*agauss(0,sigvt,1)} $ fb pull-up on y4 falling, into the detector's 9-fin input, wire and the logic's 2 fF: 4 fins slvt (3 fins: 1.6 ps slower at tt)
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
.ends div16
