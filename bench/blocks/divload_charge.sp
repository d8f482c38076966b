divload charge: the charge an edge that divload and div16's clk input take from a ring-like clock
* ip/divload.sp stands for the divider's input on aux1..aux4 (ip/bosring_core.sp). Each input is
* driven by its own ideal 4 GHz clock (0 to vdd, 20 ps edges), the divider running (rst low).
* The charge an edge is the integral of |i| of the clock source over 16 periods (one whole
* divider cycle) over 32 edges; no DC path leaves either input, so all of it charges gates.
* A third clock drives divload as it was before the unit rule (two alike inverters on two nets,
* inlined below as divload_two), which must take the same charge as ip/divload.sp.
* Prints q_div16_clk_fc, q_divload_fc, q_divload_two_fc and divload_over_div16.
* Run: bench/blocks/run.sh bench/blocks/divload_charge.sp tt   (a few seconds)
.subckt divload_two in vdd vss
N1 m1 in vdd vdd pmos_slvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
N2 m2 in vdd vdd pmos_slvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
N3 m2 in vss vss nmos_slvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
N4 m1 in vss vss nmos_slvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
Cw_m1 m1 vss {cwire*cscale}
Cw_m2 m2 vss {cwire*cscale}
.ends divload_two
Vdd vdd 0 {vdd}
Vrst rst 0 pwl(0 0 1 0)
Va ia 0 pulse(0 {vdd} 100p 20p 20p 105p 250p)
Vb ib 0 pulse(0 {vdd} 100p 20p 20p 105p 250p)
Vc ic 0 pulse(0 {vdd} 100p 20p 20p 105p 250p)
Xdiv ia rst fb q4 vdd 0 div16
Xdl ib vdd 0 divload
Xd2 ic vdd 0 divload_two
Cw_fb fb 0 {cwire*cscale}
Ba qa 0 v=abs(i(Va))
Bb qb 0 v=abs(i(Vb))
Bc qc 0 v=abs(i(Vc))
* the operating point at ff, -40 C needs KLU (as the div16 design deck)
.options klu rshunt=1e12 itl1=1000
.tran 0.5p 6.1n 0 0.5p
.control
run
* repeat from zero (uic) with rst high to 0.5 ns where the operating point fails (tt, ff, and ss
* at -40 C): with rst low from the start the divider's dynamic nodes have no DC value. rst sets
* its state, and the measure from 2 ns still spans one whole divider cycle
let npts = 0
let npts = length(v(ia))
if npts < 2
  echo "operating point failed: transient again from zero (uic), rst high to 0.5 ns"
  let vddv = @vdd[dc]
  alter @vrst[pwl] = [ 0 $&vddv 0.5e-9 $&vddv 0.52e-9 0 ]
  tran 0.5p 6.1n 0 0.5p uic
end
meas tran sa integ v(qa) from=2n to=6n
meas tran sb integ v(qb) from=2n to=6n
meas tran sc integ v(qc) from=2n to=6n
let qdiv = sa / 32 * 1e15
let qdl = sb / 32 * 1e15
let qtwo = sc / 32 * 1e15
let ratio = qdl / qdiv
echo "q_div16_clk_fc = $&qdiv"
echo "q_divload_fc = $&qdl"
echo "q_divload_two_fc = $&qtwo"
echo "divload_over_div16 = $&ratio"
quit
.endc
.end
