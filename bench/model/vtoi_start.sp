* model bench, transient: the V-to-I's start from power-up (design review RV-18; model/vtoi.sv)
* bench/blocks/vtoi_start.sp's circuit and start (the V-to-I's design deck): bias and vtoi as
* ip/bosring_core.sp connects them, the ring's starve devices as gate load, band 16 and vctrl at
* vdd/2 as in RESET, the fixed mirrors' gate lines at the rails (gp at vdd, gn at vss: .ic) and
* fast high from the operating point on, released at 1.371 us (the logic's shortest vtoi_fast: 384 cycles at 280 MHz).
* The settled side currents come from an operating point with fast = 0 first. Written to
* vtoi_start.dat: each side's error against settled, in percent; bench/model/run.py takes the
* vctrl share (the error at t = 0, the fixed unit still off) and each side's t_1% (the time from
* which it stays within 1% of settled) for model/vtoi.sv.
.options rshunt=1e12 itl1=1000
Vdd   vdd  0 {vdd}
Iib   vdd  ibias 10u
Vctrl vctrl 0 {vdd/2}
Vhi   hi   0 {vdd}
Vfast fast 0 pulse({vdd} 0 1.371u 20p 20p 1 2)
Xbias ibias ib_cp ib_ota ib_vtoi vdd 0 bias
Vcp  ib_cp  0 {vdd/2}
Vota ib_ota 0 {vdd/2}
Xvtoi vctrl 0 0 0 0 hi ib_vtoi fast pbias nbias vdd 0 vtoi
* the ring's starve devices: gate load only (five stages of 120 N and 150 P one-fin units, as ip/ring.sp)
Vsn vdn 0 {vdd/2}
Nrepn vdn nbias 0 0 nmos_slvt l=20n nfin=1 m=600
Vsp vdp 0 {vdd/2}
Nrepp vdp pbias vdd vdd pmos_slvt l=20n nfin=1 m=750
Cw_ib_vtoi ib_vtoi 0 {cwire*cscale}
Cw_pbias pbias 0 {cwire*cscale}
Cw_nbias nbias 0 {cwire*cscale}
.ic v(xvtoi.gp)={vdd} v(xvtoi.gn)=0
.save v(vdd) v(fast) @n.xvtoi.ndn[ids] @n.xvtoi.ndp[ids]
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
alter @vfast[pulse] = [ 0 0 1 20p 20p 1 2 ]
op
let in0 = @n.xvtoi.ndn[ids]
let ip0 = @n.xvtoi.ndp[ids]
let vddv = v(vdd)
alter @vfast[pulse] = [ $&vddv 0 1.371e-6 20e-12 20e-12 1 2 ]
tran 1p 2.2u 0 1n
let tend = time[length(time)-1]
echo "t_end = $&tend"
let en = 100 * (@n.xvtoi.ndn[ids] / op1.in0 - 1)
let ep = 100 * (@n.xvtoi.ndp[ids] / op1.ip0 - 1)
wrdata vtoi_start.dat en ep
quit
.endc
.end
