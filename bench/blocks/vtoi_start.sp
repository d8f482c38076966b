* vtoi start: the V-to-I's fast start from power-up (design review RV-18)
* bias and vtoi as ip/bosring_core.sp connects them, from the power-up state: the fixed mirrors'
* gate lines where their filter capacitors hold them when the supply comes up (gp at vdd, as Cf1
* is to vdd; gn at vss, as Cf2 is to vss; .ic, the other nodes from the operating point), band 16
* and vctrl at vdd/2 as in RESET. fast is high from t = 0 and falls in 20 ps at tfast = 1.07 us
* (FORCE at 280 MHz, the shortest; the logic's RESET and FORCE). The ring's gate load on nbias and
* pbias:
* its five N and five P starve devices (120 and 150 slvt units each) as one instance a side, drains at vdd/2.
* The settled currents come from an operating point with fast = 0. Printed, for each side's diode
* current (N: nbias's diode, P: pbias's): the time from which it stays within 1% of settled to the
* end of the run (t1_n_us, t1_p_us), its error at release (err_rel_n_pct: at tfast) and 1 us after
* (err_1us_n_pct), and the largest error from release to the end (errmax_after_n_pct).
* The measures read release at 1.07 us and 1 us after it at 2.07 us: another tfast is an edit of
* them too. The run must reach t_end = 2.2 us (an aborted transient can exit 0).
* fast is high already in the operating point the transient starts from (RESET holds it from
* power-up): closing TG1 at t = 0 instead, onto gp at vdd, stopped the transient now and then at
* about 12 ps ("Timestep too small" at the bias block's ibias), whatever the integration options.
* Run: bench/blocks/run.sh bench/blocks/vtoi_start.sp CORNER   (TEMP=... for another temperature;
* run.sh's corners: tt 25 C, ss 125 C, ff -40 C). About 4 s a run.
.param b0=0 b1=0 b2=0 b3=0 b4=1 vc={vdd/2} tfast=1.07u
.options rshunt=1e12 itl1=1000
Vdd   vdd  0 {vdd}
Iib   vdd  ibias 10u
Vctrl vctrl 0 {vc}
Vb0 b0 0 {b0*vdd}
Vb1 b1 0 {b1*vdd}
Vb2 b2 0 {b2*vdd}
Vb3 b3 0 {b3*vdd}
Vb4 b4 0 {b4*vdd}
Vfast fast 0 pulse({vdd} 0 {tfast} 20p 20p 1 2)
Xbias ibias ib_cp ib_ota ib_vtoi vdd 0 bias
Vcp  ib_cp  0 {vdd/2}
Vota ib_ota 0 {vdd/2}
Xvtoi vctrl b0 b1 b2 b3 b4 ib_vtoi fast pbias nbias vdd 0 vtoi
* the ring's starve devices: gate load only (five stages, 120 N and 150 P one-fin slvt units each)
Vsn vdn 0 {vdd/2}
Nrepn vdn nbias 0 0 nmos_slvt l=20n nfin=1 m=600
Vsp vdp 0 {vdd/2}
Nrepp vdp pbias vdd vdd pmos_slvt l=20n nfin=1 m=750
Cw_ib_vtoi ib_vtoi 0 {cwire*cscale}
Cw_pbias pbias 0 {cwire*cscale}
Cw_nbias nbias 0 {cwire*cscale}
.ic v(xvtoi.gp)={vdd} v(xvtoi.gn)=0
.save v(vdd) v(fast) v(ib_vtoi) v(xvtoi.gp) v(xvtoi.nm) v(xvtoi.gn) @n.xvtoi.ndn[ids] @n.xvtoi.ndp[ids]
.control
set wr_singlescale
set wr_vecnames
alter @vfast[pulse] = [ 0 0 1 20p 20p 1 2 ]
op
let in0 = @n.xvtoi.ndn[ids]
let ip0 = @n.xvtoi.ndp[ids]
let gp0 = v(xvtoi.gp)
let gn0 = v(xvtoi.gn)
echo "settled (fast = 0): i_n = $&in0 A, i_p = $&ip0 A, gp = $&gp0 V, gn = $&gn0 V"
let vddv = v(vdd)
alter @vfast[pulse] = [ $&vddv 0 1.07e-6 20e-12 20e-12 1 2 ]
tran 1p 2.2u 0 1n
let tend = time[length(time)-1]
echo "t_end = $&tend"
let en = 100 * (@n.xvtoi.ndn[ids] / op1.in0 - 1)
let ep = 100 * (@n.xvtoi.ndp[ids] / op1.ip0 - 1)
* from the end backwards: the last point outside 1%, the settle time is the next point's
let k = length(time) - 1
let kn = -1
let kp = -1
while k > 0
  if kn < 0
    if abs(en[k]) > 1
      let kn = k
    end
  end
  if kp < 0
    if abs(ep[k]) > 1
      let kp = k
    end
  end
  if kn >= 0 and kp >= 0
    break
  end
  let k = k - 1
end
let t1n = 1e6 * time[kn + 1]
let t1p = 1e6 * time[kp + 1]
echo "t1_n_us = $&t1n"
echo "t1_p_us = $&t1p"
meas tran err_rel_n_pct find en at=1.07u
meas tran err_rel_p_pct find ep at=1.07u
meas tran err_1us_n_pct find en at=2.07u
meas tran err_1us_p_pct find ep at=2.07u
let aen = abs(en)
let aep = abs(ep)
meas tran errmax_after_n_pct max aen from=1.07u to=2.2u
meas tran errmax_after_p_pct max aep from=1.07u to=2.2u
wrdata vtoi_start.dat en ep v(xvtoi.gp) v(xvtoi.gn) v(ib_vtoi) v(xvtoi.nm)
.endc
.end
