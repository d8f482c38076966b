* phase_buf: non-inverting clock buffer, two inverters; ten instances (five lanes, five aux).
* Ports: in out vdd vss
* Sizes: the output inverter sets the edge into the 20 fF lane load,
*   t_edge(10-90) ~ 0.8 vdd CL / (0.7 nfin Ion_fin), Ion_fin ~ 49 uA (slvt, tt; 34 at ss):
*   16 fins -> ~ 22 ps at tt, 36 ps at ss, into 20 fF plus wire (design deck: 22, and 36 to 38);
* the input inverter sets the ring-node load at a fanout of (16+20)/(4+5) = 4: Cin 0.5 to 0.66 fF.
* P is 1.25 x N in both inverters (ASAP7 pmos gives 0.84 to 0.98 of nmos per fin), so each
* inverter's rise/fall skew is alike and cancels through the pair: duty out follows duty in
* within 0.5 % at every corner.
* Mismatch (RV-5): 15 mV a device instance, whatever its fins. One instance a device gave 0.7 ps
* of delay sigma at tt and 1.0 ps at ss, and the lane buffers alone put 1.6 ps rms on the
* adjacent spacing (tt, band 8, 10 seeds, ring and bias without mismatch). Each device is now two
* instances of half its fins (the P input device 3 + 2): the same fins, loads and edges, and
* about 1/sqrt(2) of the delay sigma (0.97 ps rms of spacing, same run); the plan's 0.4 ps
* would take four instances a device (40 more in the core than these two).
.subckt phase_buf in out vdd vss
N1a mid in  vss vss nmos_slvt l=20n nfin=2  delvtrand={mm*agauss(0,sigvt,1)} $ input N, 2 + 2 fins: each ring node sees two of these inputs
N1b mid in  vss vss nmos_slvt l=20n nfin=2  delvtrand={mm*agauss(0,sigvt,1)} $ second instance: two offsets average
N2a mid in  vdd vdd pmos_slvt l=20n nfin=3  delvtrand={mm*agauss(0,sigvt,1)} $ input P, 3 + 2 = 1.25 x N1: threshold near vdd/2 keeps duty
N2b mid in  vdd vdd pmos_slvt l=20n nfin=2  delvtrand={mm*agauss(0,sigvt,1)} $ second instance
N3a out mid vss vss nmos_slvt l=20n nfin=8  delvtrand={mm*agauss(0,sigvt,1)} $ output N, 8 + 8 fins, fanout 4: 22 ps (tt) to 38 ps (ss) edges into 20 fF
N3b out mid vss vss nmos_slvt l=20n nfin=8  delvtrand={mm*agauss(0,sigvt,1)} $ second instance
N4a out mid vdd vdd pmos_slvt l=20n nfin=10 delvtrand={mm*agauss(0,sigvt,1)} $ output P, 10 + 10 = 1.25 x N3: same skew as the input stage, so they cancel
N4b out mid vdd vdd pmos_slvt l=20n nfin=10 delvtrand={mm*agauss(0,sigvt,1)} $ second instance
Cw_mid mid vss {cwire*cscale}
.ends phase_buf
