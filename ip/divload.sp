* divload: dummy load equal to div16's clk input, for the aux buffers aux1..aux4.
* Ports: in vdd vss
* The same four devices that div16's first stage has on clk (N2a, N3a pmos; N8a, N4a nmos),
* with drain and source tied to their bulk so they draw no current: Cin(divload) = Cin(div16 clk).
.subckt divload in vdd vss
N1 vdd in vdd vdd pmos_slvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)} $ as N2a: clocked pull-up of x1
N2 vdd in vdd vdd pmos_slvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)} $ as N3a: precharge of y1
N3 vss in vss vss nmos_slvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)} $ as N8a: clocked foot of y1
N4 vss in vss vss nmos_slvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)} $ as N4a: clocked pull-down of q1
.ends divload
