* phase_buf: non-inverting clock buffer, two inverters; ten instances (five lanes, five aux).
* Ports: in out vdd vss
* In units (the unit rule, architecture, Conventions; design review RV-5, RV-13): every device is
* one instance of m one-fin slvt units, its draw 15 mV / sqrt(m).
* Delay sigma of one buffer, arithmetic: the input inverter's switching point moves by about half
* the root sum of its two devices' offsets, 15 mV x sqrt(1/12 + 1/15) / 2 = 2.9 mV, which the ring
* node's edge (about 11 mV/ps at tt, 20 to 80% in 37 ps) turns into 0.26 ps; the output stage
* into 20 fF (24 and 30 units) adds about 0.2 ps by its drive's 1.5%: about 0.33 ps in all,
* against the plan's 0.4 ps. Measured (bench/blocks/run.sh bench/blocks/phase_buf_sigma.sp CORNER,
* 40 buffers on one ideal 55 ps edge into 20 fF, seed 7, commit 31f585b): delay 15.5 ps rising and
* 17.0 falling at tt, sigma 0.207 and 0.229 ps; at ss 22.1 and 22.8 ps, sigma 0.223 and 0.256; at
* ff 11.3 and 13.0 ps, sigma 0.196 and 0.212.
* The input stage is half the output stage (fanout 2 onto mid): at 24 and 30 units, as large as the
* output stage (fanout 1), mid and the aux outputs (small loads) switched in about 2 ps at ff,
* -40 C, and the ring sweep, the phases deck and the whole-core decks stopped there with "Timestep
* too small" at a 2 ps step (Design failures, Ring and V-to-I); the first cut of issue 16 at 24/30
* measured 0.146/0.165 ps at tt (rising/falling), 0.161/0.194 at ss, 0.138/0.150 at ff; the
* first ring's buffers (4/5/16/20 fins as single instances) 0.79 and 0.99 ps at tt.
* Load on the ring node: 12 + 15 gate fins a buffer, two buffers a node, about a twentieth of the
* ring node's 134 fF; that charge is the ring's power, not the buffer's (ip/ring.sp).
* P is 1.25 x N in both inverters (ASAP7 pmos gives 0.84 to 0.98 of nmos per fin), so each
* inverter's rise/fall skew is alike and cancels through the pair: duty out follows duty in.
.subckt phase_buf in out vdd vss
N1 mid in  vss vss nmos_slvt l=20n nfin=1 m=12 delvtrand={mm*agauss(0,sigvt,1)/sqrt(12)} $ input stage, 12 units: its offset over the ring's slow edge sets the delay sigma (2.9 mV with N2); half the output stage (fanout 2)
N2 mid in  vdd vdd pmos_slvt l=20n nfin=1 m=15 delvtrand={mm*agauss(0,sigvt,1)/sqrt(15)} $ 1.25 x N1: threshold near vdd/2 keeps duty
N3 out mid vss vss nmos_slvt l=20n nfin=1 m=24 delvtrand={mm*agauss(0,sigvt,1)/sqrt(24)} $ output stage, 24 units: 15.5 to 17.0 ps of buffer delay into 20 fF at tt, its drive's spread 1.5%
N4 out mid vdd vdd pmos_slvt l=20n nfin=1 m=30 delvtrand={mm*agauss(0,sigvt,1)/sqrt(30)} $ 1.25 x N3: same skew as the input stage, so they cancel
Cw_mid mid vss {cwire*cscale}
.ends phase_buf
