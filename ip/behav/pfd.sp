* pfd_b: behavioural phase-frequency detector, same ports as the transistor pfd.
* Ports: ref fb rst up upb dn dnb vdd vss
* Two reset D flops (data = 1) clocked by ref and fb; the AND of their outputs,
* through a delay line, resets both; rst = 1 holds both in reset.
* Both outputs overlap about 47 ps on every comparison (measured at 0.7 V; the
* transistor PFD's budget is 30 to 70 ps), so the pump has no dead zone.
* Analog behavioural logic, no XSPICE: each latch is a 1 pF state node s in
* 0..1 V driven by g (target - s) while transparent and by a keeper g (h(s) - s)
* while holding, so it always resolves to 0 or 1. The capacitors make the step
* control find every edge and crossings are interpolated: the timing does not
* depend on the step. h() is the logic threshold (0.5 V for states, vdd/2 for
* pins); each h() is its own node so that the sources stay small.
.subckt pfd_b ref fb rst up upb dn dnb vdd vss
.param g=0.333       $ 1 pF / 3 ps: latch time constant, clock to q about 2 ps
.param go=0.2        $ 1 pF / 5 ps: output edges of 11 ps (10-90 %)
.func h(x) {0.5 + 0.5*tanh((x - 0.5)/0.03)}
* thresholds
Bcu cu vss V = h(v(ref,vss)/v(vdd,vss))
Bcd cd vss V = h(v(fb,vss)/v(vdd,vss))
Bhmu hmu vss V = h(v(mu,vss))
Bhqu hqu vss V = h(v(qu,vss))
Bhmd hmd vss V = h(v(md,vss))
Bhqd hqd vss V = h(v(qd,vss))
* reset = rst OR the AND through a 45 ps delay line (a matched lossless line):
* it delays both edges alike, so the reset outlasts the clearing of the flops
* by the same delay, as the transistor PFD's chain of five gates does
Band and vss V = v(hqu,vss)*v(hqd,vss)
Rdl_s and dl_i 50
Tdl dl_i vss dl_o vss z0=50 td=45p
Rdl_l dl_o vss 50  $ matched: dl_o = and/2, 45 ps later
Brr rr vss V = 1 - (1 - h(v(rst,vss)/v(vdd,vss)))*(1 - h(2*v(dl_o,vss)))
* ref flop: master <- 1 while ref is low, slave <- master while ref is high
Bmu vss mu I = g*((1 - v(rr,vss))*((1 - v(cu,vss))*(1 - v(mu,vss)) + v(cu,vss)*(v(hmu,vss) - v(mu,vss))) - v(rr,vss)*v(mu,vss))
Bqu vss qu I = g*((1 - v(rr,vss))*(v(cu,vss)*(v(hmu,vss) - v(qu,vss)) + (1 - v(cu,vss))*(v(hqu,vss) - v(qu,vss))) - v(rr,vss)*v(qu,vss))
* fb flop, the same
Bmd vss md I = g*((1 - v(rr,vss))*((1 - v(cd,vss))*(1 - v(md,vss)) + v(cd,vss)*(v(hmd,vss) - v(md,vss))) - v(rr,vss)*v(md,vss))
Bqd vss qd I = g*((1 - v(rr,vss))*(v(cd,vss)*(v(hmd,vss) - v(qd,vss)) + (1 - v(cd,vss))*(v(hqd,vss) - v(qd,vss))) - v(rr,vss)*v(qd,vss))
Cmu mu vss 1p
Cqu qu vss 1p
Cmd md vss 1p
Cqd qd vss 1p
* output stages: 5 ps RC on the regenerated state, scaled to the supply
Bou vss ou I = go*(v(hqu,vss) - v(ou,vss))
Bod vss od I = go*(v(hqd,vss) - v(od,vss))
Cou ou vss 1p
Cod od vss 1p
Bup  up  vss V = v(vdd,vss)*v(ou,vss)
Bupb upb vss V = v(vdd,vss)*(1 - v(ou,vss))
Bdn  dn  vss V = v(vdd,vss)*v(od,vss)
Bdnb dnb vss V = v(vdd,vss)*(1 - v(od,vss))
.ends pfd_b
