* cp_b: behavioural charge pump, same ports as the transistor cp.
* Ports: up upb dn dnb en ib vctrl vdum vdd vss
* i(vctrl) = Icp (s(up) - s(dn)) s(en): Icp into vctrl while up is high, out
* of it while dn is high, nothing while en is low; s() is a logic threshold at
* vdd/2, 0.2 vdd wide, so the current ramps over about half of a 10 ps input
* edge (as a real switch does); a step would collapse the transient's step.
* upb, dnb, ib and vdum are kept for the transistor pump's ports and only
* loaded (1 GOhm) so that a bench may leave them open.
* Each source fades to zero within 30 mV of its rail (its compliance).
.subckt cp_b up upb dn dnb en ib vctrl vdum vdd vss params: icp=50u
Bcp vss vctrl I = icp
+ * (0.5 + 0.5*tanh((v(en,vss) - 0.5*v(vdd,vss))/(0.2*v(vdd,vss))))
+ * ( (0.5 + 0.5*tanh((v(up,vss) - 0.5*v(vdd,vss))/(0.2*v(vdd,vss)))) * min(1, max(0, v(vdd,vctrl)/30m))
+   - (0.5 + 0.5*tanh((v(dn,vss) - 0.5*v(vdd,vss))/(0.2*v(vdd,vss)))) * min(1, max(0, v(vctrl,vss)/30m)) )
Rupb upb vss 1g  $ unused complement inputs: keep them defined
Rdnb dnb vss 1g
Rib ib vss 1g    $ bias input unused: the behavioural Icp is fixed
Rdum vdum vss 1g $ dummy output unused: the OTA (or the bench) holds it
.ends cp_b
