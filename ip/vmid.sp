* vmid: switched vdd/2 divider that presets the loop filter to mid-rail.
* Ports: force vctrl vdd vss
*   force = 1: vdd - PMOS switch - Rd - vctrl - Rd - NMOS switch - vss; vctrl = vdd / 2 from a
*   source resistance Rs = (Rd + Rsw) / 2. The filter's C1 charges through R1 (tau = R1 C1, up to
*   184 ns at +20%), and vctrl sits Rs / (Rs + R1) of C1's error away from vdd / 2:
*     err(t) = V0 Rs / (Rs + R1) exp(-t / ((R1 + Rs) C1)) <= 5 mV at 0.3 us  needs Rs <= ~350 Ohm,
*   so Rd = 400 Ohm and about 80 Ohm a switch stack, P and N equal so the midpoint holds
*   (0.57 to 0.99 mA while forced, none at force = 0).
*   force = 0: no current path. Each switch is a stack of two whose middle node is pulled to the
*   far rail, so the device next to vctrl sees a reverse gate-source voltage (0.2 V or more) and
*   its leakage into vctrl is pA, not the nA of one wide off device.
.subckt vmid force vctrl vdd vss
NPf  fb  force vdd vdd pmos_rvt l=20n nfin=2  delvtrand={mm*agauss(0,sigvt,1)}  $ NOT force, drives the large
NNf  fb  force vss vss nmos_rvt l=20n nfin=2  delvtrand={mm*agauss(0,sigvt,1)}  $ switch gates (us rate: slow is fine)
NP1  t1  fb    vdd vdd pmos_lvt l=20n nfin=192 delvtrand={mm*agauss(0,sigvt,1)}  $ top switch, outer: lvt 7.7 kOhm fin / 192 = 40 Ohm
NP2  t2  fb    t1  vdd pmos_rvt l=20n nfin=256 delvtrand={mm*agauss(0,sigvt,1)}  $ top switch, inner: rvt for leakage, ~ 40 Ohm
NK1  t1  fb    vss vss nmos_rvt l=20n nfin=1  delvtrand={mm*agauss(0,sigvt,1)}  $ force = 0: holds t1 at vss, NP2 reverse biased
NN1  u1  force vss vss nmos_lvt l=20n nfin=128 delvtrand={mm*agauss(0,sigvt,1)}  $ bottom switch, outer: lvt 5.2 kOhm fin / 128 = 40 Ohm
NN2  u2  force u1  vss nmos_rvt l=20n nfin=176 delvtrand={mm*agauss(0,sigvt,1)}  $ bottom switch, inner: rvt for leakage, ~ 40 Ohm
NK2  u1  force vdd vdd pmos_rvt l=20n nfin=1  delvtrand={mm*agauss(0,sigvt,1)}  $ force = 0: holds u1 at vdd, NN2 reverse biased
Rt   t2 vctrl {400*rscale}  $ upper half of the divider
Rb   vctrl u2 {400*rscale}  $ lower half, equal: vctrl = vdd / 2 when the switches match
Cw_fb fb vss {cwire*cscale}
Cw_t1 t1 vss {cwire*cscale}
Cw_t2 t2 vss {cwire*cscale}
Cw_u1 u1 vss {cwire*cscale}
Cw_u2 u2 vss {cwire*cscale}
.ends vmid
