pfd: reset pulse width, and pump charge per cycle against phase error (linear through 0)
* ref and fb: 0..vdd, 20 ps edges, 250 MHz; fb = ref delayed by -phase; rst released at 0.5 ns.
* Each pfd drives a cp (en = 1) whose vctrl and vdum are held at vdd/2; the charge into vctrl over
* the cycle from 4.5 to 8.5 ns (edges at 5 ns) is measured for phase errors from -60 to +60 ps.
* Reset pulse: both up and dn high, at 0 ps (min of the falls - max of the rises, at vdd/2).
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
vrst rst 0 pulse({vdd} 0 0.5n 20p 20p 1u 2u)
vref ref 0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)
vfb0 fb0 0 pulse(0 {vdd} 1.06e-09 20p 20p 1.98n 4n)
Xp0 ref fb0 rst up0 upb0 dn0 dnb0 vdd 0 pfd
ib0 vdd ib0 10u
vc0 c0 mid 0
Xc0 up0 upb0 dn0 dnb0 vdd ib0 c0 mid vdd 0 cp
vfb1 fb1 0 pulse(0 {vdd} 1.03e-09 20p 20p 1.98n 4n)
Xp1 ref fb1 rst up1 upb1 dn1 dnb1 vdd 0 pfd
ib1 vdd ib1 10u
vc1 c1 mid 0
Xc1 up1 upb1 dn1 dnb1 vdd ib1 c1 mid vdd 0 cp
vfb2 fb2 0 pulse(0 {vdd} 1.01e-09 20p 20p 1.98n 4n)
Xp2 ref fb2 rst up2 upb2 dn2 dnb2 vdd 0 pfd
ib2 vdd ib2 10u
vc2 c2 mid 0
Xc2 up2 upb2 dn2 dnb2 vdd ib2 c2 mid vdd 0 cp
vfb3 fb3 0 pulse(0 {vdd} 1e-09 20p 20p 1.98n 4n)
Xp3 ref fb3 rst up3 upb3 dn3 dnb3 vdd 0 pfd
ib3 vdd ib3 10u
vc3 c3 mid 0
Xc3 up3 upb3 dn3 dnb3 vdd ib3 c3 mid vdd 0 cp
vfb4 fb4 0 pulse(0 {vdd} 9.9e-10 20p 20p 1.98n 4n)
Xp4 ref fb4 rst up4 upb4 dn4 dnb4 vdd 0 pfd
ib4 vdd ib4 10u
vc4 c4 mid 0
Xc4 up4 upb4 dn4 dnb4 vdd ib4 c4 mid vdd 0 cp
vfb5 fb5 0 pulse(0 {vdd} 9.7e-10 20p 20p 1.98n 4n)
Xp5 ref fb5 rst up5 upb5 dn5 dnb5 vdd 0 pfd
ib5 vdd ib5 10u
vc5 c5 mid 0
Xc5 up5 upb5 dn5 dnb5 vdd ib5 c5 mid vdd 0 cp
vfb6 fb6 0 pulse(0 {vdd} 9.4e-10 20p 20p 1.98n 4n)
Xp6 ref fb6 rst up6 upb6 dn6 dnb6 vdd 0 pfd
ib6 vdd ib6 10u
vc6 c6 mid 0
Xc6 up6 upb6 dn6 dnb6 vdd ib6 c6 mid vdd 0 cp
.control
tran 2p 9n 0 2p
let tend = time[length(time) - 1] * 1e9
echo "tran_stop_ns = $&tend"
let hv = v(vdd)[0] / 2
meas tran up3r when v(up3)=hv rise=1 from=4.5n
meas tran up3f when v(up3)=hv fall=1 from=4.5n
meas tran dn3r when v(dn3)=hv rise=1 from=4.5n
meas tran dn3f when v(dn3)=hv fall=1 from=4.5n
let tf = up3f
if dn3f < up3f
  let tf = dn3f
end
let tr = up3r
if dn3r > up3r
  let tr = dn3r
end
let pwps = (tf - tr) * 1e12
echo "reset_pulse_ps = $&pwps"
meas tran upbr when v(upb3)=hv fall=1 from=4.5n
let skew = (upbr - up3r) * 1e12
echo "up_upb_skew_ps = $&skew"
meas tran q0 integ i(vc0) from=4.5n to=8.5n
let qf0 = -q0 * 1e15
echo "phase_ps = -60 charge_fc = $&qf0"
meas tran q1 integ i(vc1) from=4.5n to=8.5n
let qf1 = -q1 * 1e15
echo "phase_ps = -30 charge_fc = $&qf1"
meas tran q2 integ i(vc2) from=4.5n to=8.5n
let qf2 = -q2 * 1e15
echo "phase_ps = -10 charge_fc = $&qf2"
meas tran q3 integ i(vc3) from=4.5n to=8.5n
let qf3 = -q3 * 1e15
echo "phase_ps = 0 charge_fc = $&qf3"
meas tran q4 integ i(vc4) from=4.5n to=8.5n
let qf4 = -q4 * 1e15
echo "phase_ps = 10 charge_fc = $&qf4"
meas tran q5 integ i(vc5) from=4.5n to=8.5n
let qf5 = -q5 * 1e15
echo "phase_ps = 30 charge_fc = $&qf5"
meas tran q6 integ i(vc6) from=4.5n to=8.5n
let qf6 = -q6 * 1e15
echo "phase_ps = 60 charge_fc = $&qf6"
let qlsb = (qf4 - qf2) / 20
let gain = (qf6 - qf0) / 120
echo "charge_gain_fc_per_ps_at_0 = $&qlsb"
echo "charge_gain_fc_per_ps_wide = $&gain"
let dev = (qf3 - (qf2 + qf4) / 2) * 1000
echo "charge_at_0_minus_neighbour_mean_af = $&dev"
let qoff = qf3 / qlsb
echo "charge_at_0_as_phase_ps = $&qoff"
.endc
.end
