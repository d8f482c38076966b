* model bench, transient: the V-to-I's start from power-up (design review RV-18; model/vtoi.sv)
* The V-to-I and its bias block from power-up: every node at 0 (uic) but the filtered gate lines,
* gp at vdd (its capacitor is to vdd, so it follows the supply up) and gn at 0; band 16 (RESET's),
* vctrl at mid-rail (force_mid holds it there through RESET, FORCE and SEARCH).
*   0 .. 5 ns: fast low. The fixed unit is still off (gp at vdd, gn at 0) and the side currents
*     are the vctrl share alone: 1 - their value at 5 ns over the final one is F_FIX.
*   from 5 ns: fast high, as in RESET and FORCE. The last time a side's current is more than 1%
*     from its final value (at 3 us) is its t_1%; model/vtoi.sv takes tau = t_1% / ln 100 of the
*     slower side as T_FAST.
* The side currents are read through one ring starve device each (12 fins, as ip/ring.sp), its
* drain held at mid-rail; they carry no mismatch (probes, not part of the product).
.options rshunt=1e12 itl1=1000
Vdd   vdd  0 {vdd}
Vmid  mid  0 {vdd/2}
Vhi   hi   0 {vdd}
Iib   vdd  ibias 10u
Xb    ibias mid mid ib_vtoi vdd 0 bias
Vfast fast 0 pwl(0 0 5n 0 5.02n {vdd})
Xv    mid 0 0 0 0 hi ib_vtoi fast pbias nbias vdd 0 vtoi
Cw_pbias pbias 0 {cwire*cscale}
Cw_nbias nbias 0 {cwire*cscale}
Vpn   dn   0 {vdd/2}
Npn   dn nbias 0 0 nmos_rvt l=20n nfin=12
Vpp   dp   0 {vdd/2}
Npp   dp pbias vdd vdd pmos_rvt l=20n nfin=12
.ic v(xv.gp)={vdd} v(xv.gn)=0
.tran 0.5n 3u 0 2n uic
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
run
let tend = time[length(time)-1]
echo "t_end = $&tend"
wrdata vtoi_start.dat i(Vpn) i(Vpp)
quit
.endc
.end
