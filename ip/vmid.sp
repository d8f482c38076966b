* vmid: switched vdd/2 divider that presets the loop filter to mid-rail.
* Ports: force vctrl vdd vss
*   force = 1: vdd - PMOS switch - Rd - vctrl - Rd - NMOS switch - vss; vctrl = vdd / 2 from a
*   source resistance Rs = (Rd + Rsw) / 2 = 4.5 kOhm. C1 charges through R1 + Rs:
*     tau = (R1 + Rs) C1 = (5.0k + 4.5k) 25.3p = 240 ns at tt (345 ns at +20%),
*   so presetting C1 to 5 mV from a rail takes 4.3 tau = 1.0 us (1.5 us at ss). (R1 C1 alone is
*   127 ns: no Rs settles C1 in the plan's 0.3 us; docs/review.md.)
*   Rd = 8 kOhm against about 1 kOhm a switch stack: a 10% P/N switch mismatch moves the
*   midpoint by 2 mV; 41 uA while forced, none at force = 0.
*   The switches sit at the rails, fully on at force = 1, and reach vctrl only through Rd: their
*   channel charge at release lands on t2 and u2, not on the filter. (The first cut, Rd = 400 Ohm
*   with 128 to 256-fin switches for 40 Ohm, kicked vctrl by 60 mV at release; docs/failures.md.)
*   force = 0: no current path. Each switch is a stack of two whose middle node is pulled to the
*   far rail, so the device next to vctrl sees a reverse gate-source voltage and leaks pA.
.subckt vmid force vctrl vdd vss
NPf  fb  force vdd vdd pmos_rvt l=20n nfin=2  delvtrand={mm*agauss(0,sigvt,1)}  $ NOT force, drives the switch gates
NNf  fb  force vss vss nmos_rvt l=20n nfin=2  delvtrand={mm*agauss(0,sigvt,1)}  $ (us rate: minimum is fine)
NP1  t1  fb    vdd vdd pmos_lvt l=20n nfin=16 delvtrand={mm*agauss(0,sigvt,1)}  $ top switch, outer: lvt 7.7 kOhm fin / 16 = 480 Ohm
NP2  t2  fb    t1  vdd pmos_rvt l=20n nfin=20 delvtrand={mm*agauss(0,sigvt,1)}  $ top switch, inner: rvt for leakage, ~ 500 Ohm
NK1  t1  fb    vss vss nmos_rvt l=20n nfin=1  delvtrand={mm*agauss(0,sigvt,1)}  $ force = 0: holds t1 at vss, NP2 reverse biased
NN1  u1  force vss vss nmos_lvt l=20n nfin=12 delvtrand={mm*agauss(0,sigvt,1)}  $ bottom switch, outer: lvt 5.2 kOhm fin / 12 = 430 Ohm
NN2  u2  force u1  vss nmos_rvt l=20n nfin=14 delvtrand={mm*agauss(0,sigvt,1)}  $ bottom switch, inner: rvt for leakage, ~ 480 Ohm
NK2  u1  force vdd vdd pmos_rvt l=20n nfin=1  delvtrand={mm*agauss(0,sigvt,1)}  $ force = 0: holds u1 at vdd, NN2 reverse biased
Rt   t2 vctrl {8k*rscale}  $ upper half of the divider
Rb   vctrl u2 {8k*rscale}  $ lower half, equal: vctrl = vdd / 2 when the switch stacks match
Cw_fb fb vss {cwire*cscale}
Cw_t1 t1 vss {cwire*cscale}
Cw_t2 t2 vss {cwire*cscale}
Cw_u1 u1 vss {cwire*cscale}
Cw_u2 u2 vss {cwire*cscale}
.ends vmid
