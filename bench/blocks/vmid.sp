vmid: settling of vctrl to vdd/2 with the loop filter from 0 and from vdd; leakage with force = 0
* Transient: force rises at 1 ns; filter (R1 C1 + C2, lpf cell) starts at 0 V (instance 0) and at
* vdd (instance 1); err = vctrl - vdd/2 at 0.3 us after force, in mV.
* Leakage: force = 0, vctrl held at five points across the window; the largest current, 100 to 300 ns.
* Preset: a second transient with force high from its operating point (the filters held at 0 and
* vdd there by .ic), 20 ps step; err 1.2 us on (settle_err_1200ns_from0_mv, _fromvdd_mv).
vdd vdd 0 {vdd}
vf f 0 pulse(0 {vdd} 1n 20p 20p 1u 2u)
Xm0 f c0 vdd 0 vmid
Xf0 c0 0 lpf
Xm1 f c1 vdd 0 vmid
Xf1 c1 0 lpf
* leakage: five switches held off, vctrl held at 0.20 V, 0.3 V, vdd/2, vdd - 0.3 V, vdd - 0.20 V
vk1 k1 0 0.2
vk2 k2 0 0.3
vk3 k3 0 {vdd/2}
vk4 k4 0 {vdd-0.3}
vk5 k5 0 {vdd-0.2}
Xk1 0 k1 vdd 0 vmid
Xk2 0 k2 vdd 0 vmid
Xk3 0 k3 vdd 0 vmid
Xk4 0 k4 vdd 0 vmid
Xk5 0 k5 vdd 0 vmid
.ic v(c0)=0 v(xf0.nz)=0 v(c1)={vdd} v(xf1.nz)={vdd}
.control
tran 2p 320n 0 2p
* retry the operating point with more iterations where it failed (ff, -40 C: "trouble with node"
* on forceb); a run that converges at once keeps the default, so its figures stay as they were
let npts = 0
let npts = length(v(vdd))
if npts < 2
  echo "operating point failed: transient again with itl1 = 1000"
  option itl1=1000
  tran 2p 320n 0 2p
end
let tend = time[length(time) - 1] * 1e9
echo "tran_stop_ns = $&tend"
meas tran l1 avg i(vk1) from=100n to=300n
meas tran l2 avg i(vk2) from=100n to=300n
meas tran l3 avg i(vk3) from=100n to=300n
meas tran l4 avg i(vk4) from=100n to=300n
meas tran l5 avg i(vk5) from=100n to=300n
let lkna = vecmax(abs(vector(5) * 0 + l1 * (vector(5) eq 0) + l2 * (vector(5) eq 1) + l3 * (vector(5) eq 2) + l4 * (vector(5) eq 3) + l5 * (vector(5) eq 4))) * 1e9
echo "leak_off_na = $&lkna"
meas tran e0 find v(c0) at=301n
meas tran e1 find v(c1) at=301n
meas tran vmidv find v(vdd) at=301n
let err0 = (e0 - vmidv / 2) * 1000
let err1 = (e1 - vmidv / 2) * 1000
echo "settle_err_from0_mv = $&err0"
echo "settle_err_fromvdd_mv = $&err1"
meas tran ivdd avg i(vdd) from=290n to=300n
let iforce = -ivdd * 1e3 / 2
echo "force_current_ma = $&iforce"

* measure the preset at 1.2 us
let vddv = v(vdd)[0]
save v(c0) v(c1) v(vdd)
alter @vf[pulse] = [ $&vddv $&vddv 0 20e-12 20e-12 2e-6 4e-6 ]
tran 20p 1.21u 0 20p
let tend2 = time[length(time) - 1] * 1e9
echo "tran2_stop_ns = $&tend2"
meas tran p0 find v(c0) at=1200n
meas tran p1 find v(c1) at=1200n
meas tran pmid find v(vdd) at=1200n
let perr0 = (p0 - pmid / 2) * 1000
let perr1 = (p1 - pmid / 2) * 1000
echo "settle_err_1200ns_from0_mv = $&perr0"
echo "settle_err_1200ns_fromvdd_mv = $&perr1"
meas tran q0 find v(c0) at=300n
let qerr0 = (q0 - pmid / 2) * 1000
echo "check: err from 0 at 0.3 us on the 20 ps step $&qerr0 mV"
.endc
.end
