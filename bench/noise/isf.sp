* ISF deck: the ring's impulse sensitivity function from small charge kicks into n0, and its
* frequency sensitivity to its two bias lines and to vctrl, in one transient.
* Circuit: bench/noise/ring_cell.sp (bench/ring_sweep.sp's ring with its V-to-I, bias, buffers
* and divider loads). model/jitter.py writes, after the header and this deck's parameters:
*   Ik   0 n0 pwl(...)   the kicks: triangles 4 ps wide of charge qk each, one every M periods,
*                        stepping through the cycle (20 to 50 kicks), the ring free between them;
*   Vdvn dvn 0 pwl(...)  steps of nbias_r against nbias, after the kicks (0 V during them);
*   Vdvp dvp 0 pwl(...)  the same for pbias_r;
*   Vctrl vctrl 0 pwl(...) the control voltage, stepped once at the end (Kvco at the point).
* The phase shift of each kick is read from ph0's later edges (model/jitter.py): the shift over
* the charge is the ISF at the kick's place in the cycle, in s/C.
* Step: tstep maximum, 1.2 ps (model/jitter.py's T_STEP): 208 points a cycle at 4 GHz (Known here,
* ngspice 45: 200 a cycle for jitter).
*
* Parameters (written by the driver): b0v..b4v, the band's bits (0 or 1); tstop; tstep.
* Sources
Vb0 b0 0 {b0v*vdd}
Vb1 b1 0 {b1v*vdd}
Vb2 b2 0 {b2v*vdd}
Vb3 b3 0 {b3v*vdd}
Vb4 b4 0 {b4v*vdd}
Ven en 0 pwl(0 0 100p 0 120p {vdd})   $ as in bench/ring_sweep.sp: the ring starts as en rises
Enr nbias_r nbias dvn 0 1            $ the ring's nbias = the V-to-I's nbias + v(dvn)
Epr pbias_r pbias dvp 0 1            $ the ring's pbias = the V-to-I's pbias + v(dvp)
* Core: bench/noise/ring_cell.sp, included before this deck by model/jitter.py
* Control
.tran {tstep} {tstop} 0 {tstep}
.control
run
let tend = tran1.time[length(tran1.time)-1]
echo "t_end = $&tend"
set wr_singlescale
set wr_vecnames
wrdata isf.dat v(ph0) v(n0) v(n1) v(n2) v(n3) v(n4) v(pbias_r) v(nbias_r)
quit
.endc
.end
