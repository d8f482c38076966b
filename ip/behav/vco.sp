* vco_b: behavioural oscillator, same ports as the ring with its buffer.
* Ports: vctrl en out vdd vss
* f = f0 + kvco (vctrl - v0), floored at f0/10. The phase, in cycles, is the
* voltage of a 1 F capacitor charged by a current of f amperes. The square is
* high for the first half of each cycle, s = (1 + tanh(30 sin(2 pi phase)))/2,
* and an RC of tr/2.2 on it gives 10-90 % edges of tr (4.7 ps to mid-swing).
* en low (and the DC operating point) holds the phase at -phd cycles, so out is
* low and the first rising edge comes phd / f (+4.7 ps) after en rises.
.subckt vco_b vctrl en out vdd vss params: f0=4e9 v0=0.35 kvco=1.6e9 tr=15p phd=0.25
Bph vss ph I = ((time > 0) && (v(en,vss) > 0.5*v(vdd,vss)))
+   ? max(0.1*f0, f0 + kvco*(v(vctrl,vss) - v0))
+   : -1e12*(v(ph,vss) + phd)
Cph ph vss 1   $ 1 V a cycle; 1e12 S against 1 F holds it within 1 ps
Bs vss s I = (2.197/tr)*1p*(0.5 + 0.5*tanh(30*sin(6.2832*v(ph,vss))) - v(s,vss))
Cs s vss 1p    $ tau = tr/2.197 with the current above
Bout out vss V = v(vdd,vss)*v(s,vss)
.ends vco_b
