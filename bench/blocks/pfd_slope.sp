pfd_slope: the detector and pump's static error against fb's edge rate, both inputs ideal
* ref: 0..vdd, 20 ps edges (as the loop deck's reference); fb: 0..vdd, edges of {tfb} (0-100 %),
* placed so that e = t_fb - t_ref at vdd/2 is -12 .. +6 ps in four copies. Each detector drives
* a pump (en = 1) whose vctrl is held at {vc} by a source and vdum by the OTA, as in the loop.
* Printed for each copy: e and the charge into vctrl over the cycle of the first edges (1 ns, after the reset's release at 0.5 ns); the
* charge's zero is the static error these blocks give with that fb edge (the loop bench's
* figure, leakage and the ring's kicks left out). Also the delay from each input's vdd/2
* crossing to its flop's y node at vdd/2 (copy 3, e = 0), the part the edge rate moves.
* Design aid: bench/blocks/run.sh bench/blocks/pfd_slope.sp CORNER tfb=20p vc=0.35 (both required)
.subckt slope_copy rst vc vdd e params: e=0
Vref ref 0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)
Vfb  fb  0 pulse(0 {vdd} {1n + 10p + e - tfb/2} {tfb} {tfb} {2n - tfb} 4n)
Xp ref fb rst up upb dn dnb vdd 0 pfd
Iib vdd ib 10u
Iio vdd io 10u
Vo vctrl vc 0
Xc up upb dn dnb vdd ib vctrl vdum vdd 0 cp
Xo vctrl vdum vdum vdd io vdd 0 ota
.ends slope_copy
vdd vdd 0 {vdd}
vvc vc 0 {vc}
vrst rst 0 pwl(0 {vdd} 0.5n {vdd} 0.52n 0)
X1 rst vc vdd e1 slope_copy e=-12p
X2 rst vc vdd e2 slope_copy e=-6p
X3 rst vc vdd e3 slope_copy e=0
X4 rst vc vdd e4 slope_copy e=6p
.control
tran 1p 4.7n 0 1p
let tend = time[length(time) - 1] * 1e9
echo "tran_stop_ns = $&tend"
let hv = v(vdd)[0] / 2
meas tran q1 integ i(v.x1.vo) from=0.6n to=4.6n
meas tran q2 integ i(v.x2.vo) from=0.6n to=4.6n
meas tran q3 integ i(v.x3.vo) from=0.6n to=4.6n
meas tran q4 integ i(v.x4.vo) from=0.6n to=4.6n
let c1 = q1 * 1e15
let c2 = q2 * 1e15
let c3 = q3 * 1e15
let c4 = q4 * 1e15
echo "copy e_ps = -12 charge_fc = $&c1"
echo "copy e_ps = -6 charge_fc = $&c2"
echo "copy e_ps = 0 charge_fc = $&c3"
echo "copy e_ps = 6 charge_fc = $&c4"
let g = (c3 - c2) / 6
let ez = -c3 / g
echo "charge_gain_fc_per_ps = $&g"
echo "static_error_ps = $&ez"
meas tran tr when v(x3.ref)=hv rise=1 from=0.6n
meas tran tf when v(x3.fb)=hv rise=1 from=0.6n
meas tran tya when v(x3.xp.ya)=hv fall=1 from=0.6n
meas tran tyb when v(x3.xp.yb)=hv fall=1 from=0.6n
meas tran tup when v(x3.up)=hv rise=1 from=0.6n
meas tran tdn when v(x3.dn)=hv rise=1 from=0.6n
let dya = (tya - tr) * 1e12
let dyb = (tyb - tf) * 1e12
let dup = (tup - tr) * 1e12
let ddn = (tdn - tf) * 1e12
echo "ref_to_ya_ps = $&dya"
echo "fb_to_yb_ps = $&dyb"
echo "ref_to_up_ps = $&dup"
echo "fb_to_dn_ps = $&ddn"
meas tran r20 when v(x3.fb)=0.2*hv*2 rise=1 from=0.6n
meas tran r80 when v(x3.fb)=0.8*hv*2 rise=1 from=0.6n
let e2080 = (r80 - r20) * 1e12
echo "fb_rise_20_80_ps = $&e2080"
.endc
.end
