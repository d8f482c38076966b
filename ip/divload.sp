* divload: dummy load equal to div16's clk input, for the aux buffers aux1..aux4.
* Ports: in vdd vss
* The same four gates that div16's first stage has on clk (N2a, N3a pmos; N8a, N4a nmos, 2 fins
* each), here as two unloaded inverters: Cin(divload) ~ Cin(div16 clk), and each device's drain
* moves with its gate as in the divider. A device with drain, source and bulk tied to one rail
* (the first cut) sits at Vds = 0 exactly, where the kit's model gave NaN in the operating point
* at -40 C (Design failures, Simulator and benches).
.subckt divload in vdd vss
N1 m1 in vdd vdd pmos_slvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)} $ as N2a: clocked pull-up of x1
N2 m2 in vdd vdd pmos_slvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)} $ as N3a: precharge of y1
N3 m2 in vss vss nmos_slvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)} $ as N8a: clocked foot of y1
N4 m1 in vss vss nmos_slvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)} $ as N4a: clocked pull-down of q1
Cw_m1 m1 vss {cwire*cscale}
Cw_m2 m2 vss {cwire*cscale}
.ends divload
