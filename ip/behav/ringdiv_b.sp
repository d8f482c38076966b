* ringdiv_b: behavioural ring, buffers and divide-by-16, from vctrl to the divider's last node y4
* u = u0 + integral of (f0 + kvco (vctrl - v0)) / n dt, in feedback cycles (1 V a cycle)
* y4 = vdd (1 - h(u)), h = 1 for the first d of each cycle (fb high 4 of 16 ring periods)
.subckt ringdiv_b vctrl y4 vdd vss params: f0=4e9 v0=0.35 kvco=1.8e9 n=16 u0=0 tf=10p d=0.25
* phase: held at u0 through the operating point, then integrated
Bu vss u I = (time > 0) ? max(0.1*f0, f0 + kvco*(v(vctrl,vss) - v0))/n : -1e12*(v(u,vss) - u0)
Cu u vss 1
* y4 falls at each whole u and rises d later; its 80-20 % fall takes tf
* The gain k sets that fall: h crosses 20 % and 80 % 1.386 / k apart in the cosine's argument,
* whose slope at the edge is 2 pi sin(pi d) f0 / n a second.
.param k={1.386/(6.2832*sin(3.1416*d)*f0/n*tf)}
By4 y4 vss V = v(vdd,vss)*(0.5 - 0.5*tanh(k*(cos(6.2832*(v(u,vss) - d/2)) - cos(3.1416*d))))
.ends ringdiv_b
