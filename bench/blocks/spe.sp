spe: static phase error of the detector and pump, with fb from the divider as in the loop
* Each copy: an ideal 4 GHz trapezoid (25 ps edges, standing in for ring node n0) -> phase_buf
* (aux0) -> div16 -> fb -> pfd <- ref (ideal, 20 ps edges, 250 MHz, as in the loop bench) -> cp,
* fb loaded by the logic's input as in the loop deck, with vctrl held at {vc} by a source (its current is the pump's output) and vdum by the OTA.
* The copies differ only in the reference's delay td, so e = t_fb - t_ref (both at vdd/2, as the
* loop bench measures them) spans the lock point. Printed for each copy: e and the charge into
* vctrl over the cycle of the third rising fb edge; the charge's zero is the static phase error
* of these blocks at this corner and vctrl (leakage and the ring's kicks on vctrl left out).
* Design aid: bench/blocks/run.sh bench/blocks/spe.sp CORNER vc=V
* The first rising fb edge comes 16 clk edges after rst falls, the third 8 ns later: near 12.6 ns
* at tt (12.35 ns): reference edges at 12.349 ns - td + 4 ns k, so e is near td at tt.
.subckt spe_copy clk rst prst vc vdd e q params: td=0
Vref ref 0 pulse(0 {vdd} {0.349n-td} 20p 20p {2n-20p} 4n)
Xb clk aux0 vdd 0 phase_buf
Cwa aux0 0 {cwire*cscale}
Xd aux0 rst fb q4 vdd 0 div16
Cwf fb 0 {cwire*cscale}
Clg fb 0 {2f*cscale}   $ the logic's fb input: a clock-tree buffer's input and its route
Xp ref fb prst up upb dn dnb vdd 0 pfd
Iib vdd ib 10u
Iio vdd io 10u
Vo vctrl vc 0
Xc up upb dn dnb vdd ib vctrl vdum vdd 0 cp
Xo vctrl vdum vdum vdd io vdd 0 ota
.ends spe_copy
vdd vdd 0 {vdd}
vvc vc 0 {vc}
vrst rst 0 pwl(0 {vdd} 0.2n {vdd} 0.22n 0)
vclk clk 0 pulse(0 {vdd} 0.5n 25p 25p 100p 250p)
vpr prst 0 pwl(0 {vdd} 5n {vdd} 5.02n 0)
X1 clk rst prst vc vdd e1 q1 spe_copy td=-4p
X2 clk rst prst vc vdd e2 q2 spe_copy td=0
X3 clk rst prst vc vdd e3 q3 spe_copy td=4p
X4 clk rst prst vc vdd e4 q4 spe_copy td=8p
X5 clk rst prst vc vdd e5 q5 spe_copy td=12p
.control
tran 2p 13n 0 2p
let hv = v(vdd)[0] / 2
meas tran tfb when v(x1.fb)=hv rise=3
let ta = tfb - 1.5n
let tb = tfb + 2.5n
meas tran tr1 when v(x1.ref)=hv rise=1 from=ta
meas tran tr2 when v(x2.ref)=hv rise=1 from=ta
meas tran tr3 when v(x3.ref)=hv rise=1 from=ta
meas tran tr4 when v(x4.ref)=hv rise=1 from=ta
meas tran tr5 when v(x5.ref)=hv rise=1 from=ta
meas tran tf1 when v(x1.fb)=hv rise=3
meas tran tf2 when v(x2.fb)=hv rise=3
meas tran tf3 when v(x3.fb)=hv rise=3
meas tran tf4 when v(x4.fb)=hv rise=3
meas tran tf5 when v(x5.fb)=hv rise=3
meas tran q1 integ i(v.x1.vo) from=ta to=tb
meas tran q2 integ i(v.x2.vo) from=ta to=tb
meas tran q3 integ i(v.x3.vo) from=ta to=tb
meas tran q4 integ i(v.x4.vo) from=ta to=tb
meas tran q5 integ i(v.x5.vo) from=ta to=tb
let e1 = (tf1 - tr1) * 1e12
let e2 = (tf2 - tr2) * 1e12
let e3 = (tf3 - tr3) * 1e12
let e4 = (tf4 - tr4) * 1e12
let e5 = (tf5 - tr5) * 1e12
let c1 = q1 * 1e15
let c2 = q2 * 1e15
let c3 = q3 * 1e15
let c4 = q4 * 1e15
let c5 = q5 * 1e15
echo "copy 1: e_ps = $&e1 charge_fc = $&c1"
echo "copy 2: e_ps = $&e2 charge_fc = $&c2"
echo "copy 3: e_ps = $&e3 charge_fc = $&c3"
echo "copy 4: e_ps = $&e4 charge_fc = $&c4"
echo "copy 5: e_ps = $&e5 charge_fc = $&c5"
meas tran fbr when v(x1.fb)=0.14 rise=3
meas tran fbr2 when v(x1.fb)=0.56 rise=3
let fbedge = (fbr2 - fbr) * 1e12
echo "fb_rise_20_80_ps = $&fbedge"
.endc
.end
