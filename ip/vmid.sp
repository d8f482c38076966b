* vmid: switched vdd/2 divider that presets the loop filter to mid-rail.
* Ports: force vctrl vdd vss
*   force = 1: vdd - PMOS switch - Rd - vctrl - Rd - NMOS switch - vss; vctrl = vdd / 2 from a
*   source resistance Rs = (Rd + Rsw) / 2 = 4.4 kOhm (Rsw 0.87 kOhm at tt). C1 charges through
*   R1 + Rs: tau = (R1 + Rs) C1 = (4.9k + 4.4k) 26p = 242 ns at tt (354 ns at ss, R and C +20%),
*   so presetting C1 to 5 mV from a rail takes 4.2 tau = 1.0 us (1.5 us at ss). (R1 C1 alone,
*   127 ns, takes 0.54 us: no Rs settles C1 in the plan's 0.3 us.)
*   Rd = 8 kOhm against 0.87 kOhm a switch stack at tt (1.3 at ss, 0.6 at ff), P and N
*   stacks sized to match: a 10% P/N switch mismatch moves the midpoint by 2 mV; 39 uA while
*   forced at tt (30 at ss, 52 at ff), none at force = 0.
*   The switches sit at the rails, fully on at force = 1, and reach vctrl only through Rd: their
*   channel charge at release lands on t2 and u2, not on the filter. (The first cut, Rd = 400 Ohm
*   with 128 to 256-fin switches for 40 Ohm, kicked vctrl by 60 mV at release; Design failures,
*   Pump side.)
*   force = 0: no current path. Each switch is a stack of two whose middle node is pulled to the
*   far rail, so the device next to vctrl sees a reverse gate-source voltage: 0.03 nA off
*   leakage at tt, 0.08 nA at ss (design deck).
.subckt vmid force vctrl vdd vss
NPf  forceb force vdd vdd pmos_rvt l=20n nfin=2  delvtrand={mm*agauss(0,sigvt,1)}  $ forceb = NOT force, drives the top switch gates
NNf  forceb force vss vss nmos_rvt l=20n nfin=2  delvtrand={mm*agauss(0,sigvt,1)}  $ 2 fins: switches at a us rate, speed does not matter
NP1  t1  forceb vdd vdd pmos_lvt l=20n nfin=16 delvtrand={mm*agauss(0,sigvt,1)}  $ top switch, outer, 16 fins lvt: 450 Ohm at tt
NP2  t2  forceb t1  vdd pmos_rvt l=20n nfin=20 delvtrand={mm*agauss(0,sigvt,1)}  $ top switch, inner, 20 fins rvt for leakage: 420 Ohm at tt
NK1  t1  forceb vss vss nmos_rvt l=20n nfin=1  delvtrand={mm*agauss(0,sigvt,1)}  $ force = 0: holds t1 at vss, NP2 reverse biased; 1 fin, no current
NN1  u1  force  vss vss nmos_lvt l=20n nfin=12 delvtrand={mm*agauss(0,sigvt,1)}  $ bottom switch, outer, 12 fins lvt: 440 Ohm at tt
NN2  u2  force  u1  vss nmos_rvt l=20n nfin=14 delvtrand={mm*agauss(0,sigvt,1)}  $ bottom switch, inner, 14 fins rvt for leakage: 430 Ohm at tt
NK2  u1  force  vdd vdd pmos_rvt l=20n nfin=1  delvtrand={mm*agauss(0,sigvt,1)}  $ force = 0: holds u1 at vdd, NN2 reverse biased; 1 fin, no current
Rt   t2 vctrl {8k*rscale}  $ upper half of the divider
Rb   vctrl u2 {8k*rscale}  $ lower half, equal: vctrl = vdd / 2 when the switch stacks match
Cw_forceb forceb vss {cwire*cscale}
Cw_t1 t1 vss {cwire*cscale}
Cw_t2 t2 vss {cwire*cscale}
Cw_u1 u1 vss {cwire*cscale}
Cw_u2 u2 vss {cwire*cscale}
.ends vmid
