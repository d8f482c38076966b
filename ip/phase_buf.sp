* phase_buf: non-inverting clock buffer, two inverters; ten instances (five lanes, five aux).
* Ports: in out vdd vss
* In units (the unit rule, architecture, Conventions; design review RV-5, RV-13): every device is
* one instance of m one-fin slvt units, its draw 15 mV / sqrt(m).
* Delay sigma of one buffer, arithmetic: the input inverter's switching point moves by about half
* the root sum of its two devices' offsets, 15 mV x sqrt(1/24 + 1/30) / 2 = 2.1 mV, which the ring
* node's edge (about 11 mV/ps at tt, 20 to 80% in 37 ps) turns into 0.19 ps; the output stage
* into 20 fF (24 and 30 units, edges about 15 ps) adds about 0.2 ps by its drive's 1.5%: about
* 0.3 ps in all, against the plan's 0.4 ps. Measured (bench/blocks/phase_buf_sigma.sp, 40 buffers
* on one ideal 55 ps edge into 20 fF, seed 7, commit 3d162f0): rising and falling delay sigma 0.146
* and 0.165 ps at tt, 0.161 and 0.194 at ss, 0.138 and 0.150 at ff; the first cut (4/5/16/20 fins
* as single instances, each drawing the whole 15 mV) 0.79 and 0.99 ps at tt in the same deck.
* Load on the ring node: 24 + 30 gate fins a buffer, two buffers a node, about a tenth of the
* ring node's 134 fF; that charge is the ring's power, not the buffer's (ip/ring.sp).
* P is 1.25 x N in both inverters (ASAP7 pmos gives 0.84 to 0.98 of nmos per fin), so each
* inverter's rise/fall skew is alike and cancels through the pair: duty out follows duty in.
.subckt phase_buf in out vdd vss
N1 mid in  vss vss nmos_slvt l=20n nfin=1 m=24 delvtrand={mm*agauss(0,sigvt,1)/sqrt(24)} $ input stage, 24 units: its offset over the ring's slow edge sets the delay sigma (2.1 mV with N2)
N2 mid in  vdd vdd pmos_slvt l=20n nfin=1 m=30 delvtrand={mm*agauss(0,sigvt,1)/sqrt(30)} $ 1.25 x N1: threshold near vdd/2 keeps duty
N3 out mid vss vss nmos_slvt l=20n nfin=1 m=24 delvtrand={mm*agauss(0,sigvt,1)/sqrt(24)} $ output stage, 24 units: edges of about 15 ps into 20 fF, its drive's spread 1.5%
N4 out mid vdd vdd pmos_slvt l=20n nfin=1 m=30 delvtrand={mm*agauss(0,sigvt,1)/sqrt(30)} $ 1.25 x N3: same skew as the input stage, so they cancel
Cw_mid mid vss {cwire*cscale}
.ends phase_buf
