* divload: dummy load for div16's clk input (the same gates), for the aux buffers aux1..aux4.
* Ports: in vdd vss
* The same four gates that div16's first stage has on clk (N2a, N3a pmos; N8a, N4a nmos, 2 fins
* each), here as one unloaded inverter of two units (m = 2, the unit rule: two instances, one net
* with the wire load of the two nets it replaces; the load on in unchanged). The same gates, not
* the same charge: from a 4 GHz clock it takes 1.29 to 1.36 times the divider's charge an edge
* (0.35 against 0.26 fC at tt, bench/blocks/divload_charge.sp): its drains swing fully against
* their gates, where the divider's clocked devices sit on inner nodes. So aux1..aux4 carry more
* load than aux0 (Design failures, Divider and buffers). A device with drain, source and bulk
* tied to one rail (the first cut) sits at Vds = 0 exactly, where the kit's model gave NaN in the
* operating point at -40 C (Design failures, Simulator and benches).
.subckt divload in vdd vss
N1 out in vdd vdd pmos_slvt l=20n nfin=2 m=2 delvtrand={mm*agauss(0,sigvt,1)/sqrt(2)} $ two units as N2a and N3a (clocked pull-up of x1, precharge of y1): 2 fins each
N2 out in vss vss nmos_slvt l=20n nfin=2 m=2 delvtrand={mm*agauss(0,sigvt,1)/sqrt(2)} $ two units as N8a and N4a (clocked foot of y1, pull-down of q1): 2 fins each
Cw_out out vss {2*cwire*cscale} $ the two inverters' outputs as one net: two local nets' wire load
.ends divload
