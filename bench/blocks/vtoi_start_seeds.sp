* vtoi start seeds: the V-to-I's fast start from power-up over 8 fixed mismatch seeds (RV-18)
* bench/blocks/vtoi_start.sp's circuit and start with mm = 1: every device draws its own threshold
* offset (the unit rule's draw on m = M instances). Seeds 1..8, each by setseed and mc_source (the
* circuit parsed again with new draws; the first seed too, so that none is the parse's own draw);
* for each, an operating point with fast = 0 gives the settled currents, then one 2.2 us transient. The side currents are read at the ring's starve
* devices (i(Vsn), i(Vsp)), each a fixed mirror of its side's diode, so their ratio to settled is
* the side's. Printed a seed: each side's error at release (1.07 us) and 1 us after, in percent,
* and the transient's end (it must be 2.2 us). A replica switched in only while fast puts its own
* mismatch on gn at release, which this deck shows and the nominal deck cannot (Design failures).
* fast is high already in the operating point the transient starts from (RESET holds it from
* power-up): closing TG1 at t = 0 instead, onto gp at vdd, stopped the transient now and then at
* about 12 ps ("Timestep too small" at the bias block's ibias), whatever the integration options.
* Run: bench/blocks/run.sh bench/blocks/vtoi_start_seeds.sp CORNER   (about 40 s of one core)
.param mm=1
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
Vsn vdn 0 {vdd/2}
Nrepn vdn nbias 0 0 nmos_slvt l=20n nfin=1 m=600
Vsp vdp 0 {vdd/2}
Nrepp vdp pbias vdd vdd pmos_slvt l=20n nfin=1 m=750
Cw_ib_vtoi ib_vtoi 0 {cwire*cscale}
Cw_pbias pbias 0 {cwire*cscale}
Cw_nbias nbias 0 {cwire*cscale}
.ic v(xvtoi.gp)={vdd} v(xvtoi.gn)=0
.save v(vdd) i(vsn) i(vsp)
.control
let k = 1
while k <= 8
  setseed $&k
  mc_source
  alter @vfast[pulse] = [ 0 0 1 20p 20p 1 2 ]
  op
  let sn = i(vsn)
  let sp = i(vsp)
  set in0 = "$&sn"
  set ip0 = "$&sp"
  let vddv = v(vdd)
  alter @vfast[pulse] = [ $&vddv 0 1.07e-6 20e-12 20e-12 1 2 ]
  tran 1p 2.2u 0 1n
  let tend = time[length(time)-1]
  let en = 100 * (i(vsn) / $in0 - 1)
  let ep = 100 * (i(vsp) / $ip0 - 1)
* zeroed first: a measure that fails leaves them 0, never another seed's value
  let rn = 0
  let rp = 0
  let an = 0
  let ap = 0
  meas tran rn find en at=1.07u
  meas tran rp find ep at=1.07u
  meas tran an find en at=2.07u
  meas tran ap find ep at=2.07u
  echo "seed $&k err_rel_n_pct $&rn err_rel_p_pct $&rp err_1us_n_pct $&an err_1us_p_pct $&ap t_end $&tend"
  destroy all
  let k = k + 1
end
.endc
.end
