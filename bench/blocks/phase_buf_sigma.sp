* phase_buf delay sigma: 40 lane buffers on one ideal edge, each device its own 15 mV draw
* The plan's budget: one buffer's delay sigma <= 0.4 ps (design review RV-5). Every buffer is driven
* by the same ideal 4 GHz trapezoid with the ring node's edge (0 to 100% in 55 ps: 20 to 80% in
* 33 ps, the ring's at tt), loaded with the lane's 20 fF and its wire; mm = 1 after the header and one
* fixed seed, so the 40 instances are 40 parts. Printed: each edge's delay mean and sigma over the
* 40. Run: bench/blocks/run.sh bench/blocks/phase_buf_sigma.sp CORNER   (a few seconds)
.param mm=1
.option seed=7
Vdd vdd 0 {vdd}
Vin in 0 PULSE(0 {vdd} 100p 55p 55p {0.5*250p-55p} 250p)
X0 in o0 vdd 0 phase_buf
Cl0 o0 0 {20f*cscale}
Cw0 o0 0 {cwire*cscale}
X1 in o1 vdd 0 phase_buf
Cl1 o1 0 {20f*cscale}
Cw1 o1 0 {cwire*cscale}
X2 in o2 vdd 0 phase_buf
Cl2 o2 0 {20f*cscale}
Cw2 o2 0 {cwire*cscale}
X3 in o3 vdd 0 phase_buf
Cl3 o3 0 {20f*cscale}
Cw3 o3 0 {cwire*cscale}
X4 in o4 vdd 0 phase_buf
Cl4 o4 0 {20f*cscale}
Cw4 o4 0 {cwire*cscale}
X5 in o5 vdd 0 phase_buf
Cl5 o5 0 {20f*cscale}
Cw5 o5 0 {cwire*cscale}
X6 in o6 vdd 0 phase_buf
Cl6 o6 0 {20f*cscale}
Cw6 o6 0 {cwire*cscale}
X7 in o7 vdd 0 phase_buf
Cl7 o7 0 {20f*cscale}
Cw7 o7 0 {cwire*cscale}
X8 in o8 vdd 0 phase_buf
Cl8 o8 0 {20f*cscale}
Cw8 o8 0 {cwire*cscale}
X9 in o9 vdd 0 phase_buf
Cl9 o9 0 {20f*cscale}
Cw9 o9 0 {cwire*cscale}
X10 in o10 vdd 0 phase_buf
Cl10 o10 0 {20f*cscale}
Cw10 o10 0 {cwire*cscale}
X11 in o11 vdd 0 phase_buf
Cl11 o11 0 {20f*cscale}
Cw11 o11 0 {cwire*cscale}
X12 in o12 vdd 0 phase_buf
Cl12 o12 0 {20f*cscale}
Cw12 o12 0 {cwire*cscale}
X13 in o13 vdd 0 phase_buf
Cl13 o13 0 {20f*cscale}
Cw13 o13 0 {cwire*cscale}
X14 in o14 vdd 0 phase_buf
Cl14 o14 0 {20f*cscale}
Cw14 o14 0 {cwire*cscale}
X15 in o15 vdd 0 phase_buf
Cl15 o15 0 {20f*cscale}
Cw15 o15 0 {cwire*cscale}
X16 in o16 vdd 0 phase_buf
Cl16 o16 0 {20f*cscale}
Cw16 o16 0 {cwire*cscale}
X17 in o17 vdd 0 phase_buf
Cl17 o17 0 {20f*cscale}
Cw17 o17 0 {cwire*cscale}
X18 in o18 vdd 0 phase_buf
Cl18 o18 0 {20f*cscale}
Cw18 o18 0 {cwire*cscale}
X19 in o19 vdd 0 phase_buf
Cl19 o19 0 {20f*cscale}
Cw19 o19 0 {cwire*cscale}
X20 in o20 vdd 0 phase_buf
Cl20 o20 0 {20f*cscale}
Cw20 o20 0 {cwire*cscale}
X21 in o21 vdd 0 phase_buf
Cl21 o21 0 {20f*cscale}
Cw21 o21 0 {cwire*cscale}
X22 in o22 vdd 0 phase_buf
Cl22 o22 0 {20f*cscale}
Cw22 o22 0 {cwire*cscale}
X23 in o23 vdd 0 phase_buf
Cl23 o23 0 {20f*cscale}
Cw23 o23 0 {cwire*cscale}
X24 in o24 vdd 0 phase_buf
Cl24 o24 0 {20f*cscale}
Cw24 o24 0 {cwire*cscale}
X25 in o25 vdd 0 phase_buf
Cl25 o25 0 {20f*cscale}
Cw25 o25 0 {cwire*cscale}
X26 in o26 vdd 0 phase_buf
Cl26 o26 0 {20f*cscale}
Cw26 o26 0 {cwire*cscale}
X27 in o27 vdd 0 phase_buf
Cl27 o27 0 {20f*cscale}
Cw27 o27 0 {cwire*cscale}
X28 in o28 vdd 0 phase_buf
Cl28 o28 0 {20f*cscale}
Cw28 o28 0 {cwire*cscale}
X29 in o29 vdd 0 phase_buf
Cl29 o29 0 {20f*cscale}
Cw29 o29 0 {cwire*cscale}
X30 in o30 vdd 0 phase_buf
Cl30 o30 0 {20f*cscale}
Cw30 o30 0 {cwire*cscale}
X31 in o31 vdd 0 phase_buf
Cl31 o31 0 {20f*cscale}
Cw31 o31 0 {cwire*cscale}
X32 in o32 vdd 0 phase_buf
Cl32 o32 0 {20f*cscale}
Cw32 o32 0 {cwire*cscale}
X33 in o33 vdd 0 phase_buf
Cl33 o33 0 {20f*cscale}
Cw33 o33 0 {cwire*cscale}
X34 in o34 vdd 0 phase_buf
Cl34 o34 0 {20f*cscale}
Cw34 o34 0 {cwire*cscale}
X35 in o35 vdd 0 phase_buf
Cl35 o35 0 {20f*cscale}
Cw35 o35 0 {cwire*cscale}
X36 in o36 vdd 0 phase_buf
Cl36 o36 0 {20f*cscale}
Cw36 o36 0 {cwire*cscale}
X37 in o37 vdd 0 phase_buf
Cl37 o37 0 {20f*cscale}
Cw37 o37 0 {cwire*cscale}
X38 in o38 vdd 0 phase_buf
Cl38 o38 0 {20f*cscale}
Cw38 o38 0 {cwire*cscale}
X39 in o39 vdd 0 phase_buf
Cl39 o39 0 {20f*cscale}
Cw39 o39 0 {cwire*cscale}
.tran 0.5p 1n 0 0.5p
.control
run
let vh = 0.5 * v(vdd)[0]
let dr = vector(40)
let df = vector(40)
let k = 0
while k < 40
  meas tran d1 trig v(in) val=$&vh rise=2 targ v(o$&k) val=$&vh rise=2
  meas tran d2 trig v(in) val=$&vh fall=2 targ v(o$&k) val=$&vh fall=2
  let dr[k] = d1 * 1e12
  let df[k] = d2 * 1e12
  let k = k + 1
end
let mr = mean(dr)
let mf = mean(df)
let sr = sqrt(mean((dr - mr)^2) * 40 / 39)
let sf = sqrt(mean((df - mf)^2) * 40 / 39)
echo "rise_delay_ps mean $&mr sigma $&sr"
echo "fall_delay_ps mean $&mf sigma $&sf"
quit
.endc
.end
