ota: unity-gain offset over the control window, and step settling with the pump's vdum load
* out tied to inn. DC: inp swept from 0.20 V to vdd - 0.20 V (x from 0 to 1).
* Transient: inp steps 50 mV at each end of the window; time to within 5 mV of the final value.
vdd vdd 0 {vdd}
ven en 0 {vdd}
iib vdd ib 10u
vx x 0 0
Bin inp 0 V = 0.2 + v(x) * ({vdd} - 0.4)
Xota inp out out en ib vdd 0 ota
Cload out 0 {100f*cscale}
* step settling: 50 mV steps up at each end of the window, load 200 fF (the pump's Cdum and switches)
iib1 vdd ib1 10u
iib2 vdd ib2 10u
vs1 s1 0 pwl(0 0.2 2n 0.2 2.02n 0.25)
vs2 s2 0 pwl(0 {vdd-0.25} 2n {vdd-0.25} 2.02n {vdd-0.2})
Xs1 s1 o1 o1 en ib1 vdd 0 ota
Xs2 s2 o2 o2 en ib2 vdd 0 ota
Cl1 o1 0 {200f*cscale}
Cl2 o2 0 {200f*cscale}
.control
dc vx 0 1 0.0625
let off = (v(out) - v(inp)) * 1000
print v(inp) off
let offabs = abs(off)
let m = vecmax(offabs)
echo "ota_offset_max_mv = $&m"
tran 2p 12n 0 2p
let tend = time[length(time) - 1] * 1e9
echo "tran_stop_ns = $&tend"
meas tran f1 find v(o1) at=11.9n
meas tran f2 find v(o2) at=11.9n
let t1v = f1 - 0.005
let t2v = f2 - 0.005
meas tran ts1 when v(o1)=t1v rise=1 from=2n
meas tran ts2 when v(o2)=t2v rise=1 from=2n
let st1 = (ts1 - 2.01e-9) * 1e9
let st2 = (ts2 - 2.01e-9) * 1e9
echo "settle_5mv_low_end_ns = $&st1"
echo "settle_5mv_high_end_ns = $&st2"
.endc
.end
