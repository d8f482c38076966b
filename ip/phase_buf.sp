* phase_buf: non-inverting clock buffer, two inverters; ten instances (five lanes, five aux).
* Ports: in out vdd vss
* Sizes: the output inverter sets the edge into the 20 fF lane load,
*   t_edge(10-90) ~ 0.8 vdd CL / (0.7 nfin Ion_fin), Ion_fin ~ 49 uA (slvt, tt; 34 at ss):
*   16 fins -> ~ 22 ps at tt, 36 ps at ss, into 20 fF plus wire (design deck: 22, and 36 to 38);
* the input inverter sets the ring-node load at a fanout of (16+20)/(4+5) = 4: Cin 0.5 to 0.66 fF.
* P is 1.25 x N in both inverters (ASAP7 pmos gives 0.84 to 0.98 of nmos per fin), so each
* inverter's rise/fall skew is alike and cancels through the pair: duty out follows duty in
* within 0.5 % at every corner.
* One instance per device: at 15 mV per device the delay sigma is 0.7 ps at tt and 1.0 ps at ss
* (40 seeds, 20 fF), over the plan's 0.4 ps for a lane buffer (RV-5): not split yet.
.subckt phase_buf in out vdd vss
N1 mid in  vss vss nmos_slvt l=20n nfin=4  delvtrand={mm*agauss(0,sigvt,1)} $ input stage, small: each ring node sees two of these
N2 mid in  vdd vdd pmos_slvt l=20n nfin=5  delvtrand={mm*agauss(0,sigvt,1)} $ 1.25 x N1: threshold near vdd/2 keeps duty
N3 out mid vss vss nmos_slvt l=20n nfin=16 delvtrand={mm*agauss(0,sigvt,1)} $ output stage, fanout 4: 22 ps (tt) to 38 ps (ss) edges into 20 fF
N4 out mid vdd vdd pmos_slvt l=20n nfin=20 delvtrand={mm*agauss(0,sigvt,1)} $ 1.25 x N3: same skew as the input stage, so they cancel
Cw_mid mid vss {cwire*cscale}
.ends phase_buf
