* ring: five alike single-ended current-starved stages; n0..n4, nk = NOT n(k-1), n0 = NOT n4.
* Ports: pbias nbias en n0 n1 n2 n3 n4 vdd vss
* Power in units (issue 16; design review RV-5, RV-13, DR-10; the unit rule, architecture,
* Conventions): every device is one instance of m one-fin units, its draw 15 mV / sqrt(m), so the
* ring keeps its 34 instances.
* Sizes, the arithmetic first:
* - Power: P = 5 C_node vdd^2 f. The plan's >= 1.2 mW at 0.70 V and 4 GHz needs C_node >= 122 fF,
*   44 times the first ring's 2.8 fF (43 uA, 30 uW at 4.42 GHz). The load is the ring's own: the
*   switches (560 units each, N and P, and the stop NMOS alike) and the next stage's gates are
*   about 90% of it, the two buffers' inputs (2 x 27 gate fins) and the wire the rest; 134 fF,
*   from 1.88 mA at 4.000 GHz (bench/blocks/power.py at tt, band 6, 0.351 V, commit 31f585b).
* - Current: td = C_node (vdd/2) / I_stage = 25 ps at 4 GHz, the starve current about 1.3 mA while
*   an edge lasts (the first ring's ratio of starve current to node load, 12 uA a fF, kept, so
*   the bands' range stays where it was: 3.04 to 6.31 GHz at tt).
* - Starve devices at gm/I <= 10 per volt: slvt one-fin units at 8 to 12 uA a fin, the P side 150
*   units, the N side 120 (gm/I 8.2 and 7.4 at tt, 6.3 and 6.4 at ss, 9.7 and 8.2 at ff, -40 C;
*   bench/blocks/vtoi_noise.sp on 31f585b). One edge's current spread: gm/I x 15 mV / sqrt(m), 1.0% (N) and
*   1.0% (P) at tt, against 25% a sigma for the first ring's single 12-fin devices at gm/I 15 to 18.
* - The V-to-I's side diodes are 39 (N) and 50 (P) units at the same density, so each stage's
*   starve device carries 3.1 (N) and 3.0 (P) times a side's current while it conducts; the sides
*   carry 0.47 mA each (ip/vtoi.sp), a quarter of the first V-to-I's.
* - Stop devices as before, scaled with the stage: the series NMOS as the inverter N, the PMOS 90
*   units. end must stand still while the ring runs: stage 0's stop NMOS (560 units) couples its
*   source's swing onto its gate, and with end held by a 40-unit NE3 alone, stage 0's fall and
*   stage 1's rise were 1.35 ps short of the other pairs at mm = 0 (tt, band 8: ph2 to ph3 48.46
*   ps, the others 49.7 to 49.8), half the 3 ps spacing row; 92 units left 0.87 ps, 240 units
*   0.40, and 240 units with 300 fF on end 0.12 ps. NE4 only stops the ring: 40 units.
* Stop: every stage holds the same stop devices, a series NMOS (Nk3) under its inverter and a
* PMOS (Nk5) from vdd to its output. Stage 0's are driven by en; in stages 1..4 they are tied
* inactive (gate at vdd), so the five stages stay alike in load and delay. en = 0 holds
* n0 = 1 and cuts its pull-down; the others settle to n1 = 0, n2 = 1, n3 = 0, n4 = 1: one known
* state, no static current. en rising lets n0 fall first, a fixed delay after en (DR-4).
* Measured (the sign-off run of commit 31f585b, `signoff run signoff/bosring.toml`, a design run on
* a shared machine, unless named):
* - power at tt, 4.000 GHz, closed loop (`python3 bench/blocks/power.py tt`, commit 31f585b, the
*   buffers' input stage at 12/15 units): ring 1.318 mW (was 0.030), buffers 0.404, V-to-I 0.782
*   and bias 0.020, the whole core 2.657 mW (was 3.432; bosring: power by block);
* - ring bench at -40, 25 and 125 C (2 ps step): tt 2.997 to 6.796 GHz, overlap >= 8.6%, steps
*   <= 3.28%, Kvco/f 0.359 to 0.489 per volt; ss 2.752 to 6.092 GHz, overlap >= 7.6%, steps <=
*   3.17%, Kvco/f 0.362 to 0.489; ff 3.233 to 7.429 GHz, overlap >= 9.7%, steps <= 3.36%, Kvco/f
*   0.353 to 0.482; monotonic at all nine;
* - phases bench (20 seeds, mm = 1): spacing 1.50 ps at tt, 1.47 at ss, 1.83 at ff; duty 46.9 to
*   49.2% (tt), 47.6 to 49.3% (ss), 46.5 to 49.0% (ff); every seed set to 4.000 GHz (first ring:
*   34.8, 23.1 and 45.5 ps, duty 34.2 to 65.6%).
* Restart: the logic releases ring_en, the divider, the detector and the pump on one reference
* edge (a wake, and ALIGN: design review DR-4, RV-14), so the first comparison is about
*   e0 = Tcq + d_en + 5 td + d_buf + t_div - T  (aux0's first rising edge, then 15 periods),
* T = 10 td = 250 ps at lock. The en buffer's delay (16 ps at tt in the first ring) centred e0.
* bench/blocks/run.sh bench/blocks/ring_restart.sp (band 7, 0.373 V, commit 31f585b): en to aux0's
* first rising edge less a period -54.7 ps at tt, -55.8 at ss, -55.0 at ff (first ring -60.6 at tt),
* 0.75 to 0.80 of a period: the ring's part of e0 moves 1.1 ps over the corners.
.subckt ring pbias nbias en n0 n1 n2 n3 n4 vdd vss
N01 xp0 pbias vdd vdd pmos_slvt l=20n nfin=1 m=150 delvtrand={mm*agauss(0,sigvt,1)/sqrt(150)}  $ P starve, 150 one-fin units on pbias (P diode 1:3.00): the stage's charging current; gm/I under 10 at its density
N02 n0 n4 xp0 vdd pmos_slvt l=20n nfin=1 m=560 delvtrand={mm*agauss(0,sigvt,1)/sqrt(560)}  $ inverter P, 560 units: a switch, its gates and drains most of the node's load
N03 xs0 end xn0 vss nmos_slvt l=20n nfin=1 m=560 delvtrand={mm*agauss(0,sigvt,1)/sqrt(560)}  $ stop: series NMOS on en, 560 units as the inverter N: small drop when on
N04 n0 n4 xs0 vss nmos_slvt l=20n nfin=1 m=560 delvtrand={mm*agauss(0,sigvt,1)/sqrt(560)}  $ inverter N, 560 units: a switch; the starve device sets the current
N06 xn0 nbias vss vss nmos_slvt l=20n nfin=1 m=120 delvtrand={mm*agauss(0,sigvt,1)/sqrt(120)}  $ N starve, 120 one-fin units on nbias: the stage's discharging current; gm/I under 10
N05 n0 end vdd vdd pmos_lvt l=20n nfin=1 m=90 delvtrand={mm*agauss(0,sigvt,1)/sqrt(90)}  $ stop PMOS on en, 90 units: holds n0 high at en = 0
NE1 enb en vdd vdd pmos_rvt l=20n nfin=1 m=24 delvtrand={mm*agauss(0,sigvt,1)/sqrt(24)}  $ en buffer, first inverter: 24 units, fanout 6 into NE3 and NE4
NE2 enb en vss vss nmos_rvt l=20n nfin=1 m=24 delvtrand={mm*agauss(0,sigvt,1)/sqrt(24)}  $ its NMOS, 24 units
NE3 end enb vdd vdd pmos_rvt l=20n nfin=1 m=240 delvtrand={mm*agauss(0,sigvt,1)/sqrt(240)}  $ second inverter's PMOS, 240 units: holds end at vdd against the stop NMOS's coupling (header)
NE4 end enb vss vss nmos_rvt l=20n nfin=1 m=40 delvtrand={mm*agauss(0,sigvt,1)/sqrt(40)}  $ its NMOS, 40 units: only stops the ring, nothing timed
N11 xp1 pbias vdd vdd pmos_slvt l=20n nfin=1 m=150 delvtrand={mm*agauss(0,sigvt,1)/sqrt(150)}  $ P starve, 150 one-fin units on pbias (P diode 1:3.00): the stage's charging current; gm/I under 10 at its density
N12 n1 n0 xp1 vdd pmos_slvt l=20n nfin=1 m=560 delvtrand={mm*agauss(0,sigvt,1)/sqrt(560)}  $ inverter P, 560 units: a switch, its gates and drains most of the node's load
N13 xs1 vdd xn1 vss nmos_slvt l=20n nfin=1 m=560 delvtrand={mm*agauss(0,sigvt,1)/sqrt(560)}  $ stop NMOS held on (gate vdd), 560 units: stage 0's drop and load
N14 n1 n0 xs1 vss nmos_slvt l=20n nfin=1 m=560 delvtrand={mm*agauss(0,sigvt,1)/sqrt(560)}  $ inverter N, 560 units: a switch; the starve device sets the current
N16 xn1 nbias vss vss nmos_slvt l=20n nfin=1 m=120 delvtrand={mm*agauss(0,sigvt,1)/sqrt(120)}  $ N starve, 120 one-fin units on nbias: the stage's discharging current; gm/I under 10
N15 n1 vdd vdd vdd pmos_lvt l=20n nfin=1 m=90 delvtrand={mm*agauss(0,sigvt,1)/sqrt(90)}  $ stop PMOS held off (gate vdd), 90 units: stage 0's load
N21 xp2 pbias vdd vdd pmos_slvt l=20n nfin=1 m=150 delvtrand={mm*agauss(0,sigvt,1)/sqrt(150)}  $ P starve, 150 one-fin units on pbias (P diode 1:3.00): the stage's charging current; gm/I under 10 at its density
N22 n2 n1 xp2 vdd pmos_slvt l=20n nfin=1 m=560 delvtrand={mm*agauss(0,sigvt,1)/sqrt(560)}  $ inverter P, 560 units: a switch, its gates and drains most of the node's load
N23 xs2 vdd xn2 vss nmos_slvt l=20n nfin=1 m=560 delvtrand={mm*agauss(0,sigvt,1)/sqrt(560)}  $ stop NMOS held on (gate vdd), 560 units: stage 0's drop and load
N24 n2 n1 xs2 vss nmos_slvt l=20n nfin=1 m=560 delvtrand={mm*agauss(0,sigvt,1)/sqrt(560)}  $ inverter N, 560 units: a switch; the starve device sets the current
N26 xn2 nbias vss vss nmos_slvt l=20n nfin=1 m=120 delvtrand={mm*agauss(0,sigvt,1)/sqrt(120)}  $ N starve, 120 one-fin units on nbias: the stage's discharging current; gm/I under 10
N25 n2 vdd vdd vdd pmos_lvt l=20n nfin=1 m=90 delvtrand={mm*agauss(0,sigvt,1)/sqrt(90)}  $ stop PMOS held off (gate vdd), 90 units: stage 0's load
N31 xp3 pbias vdd vdd pmos_slvt l=20n nfin=1 m=150 delvtrand={mm*agauss(0,sigvt,1)/sqrt(150)}  $ P starve, 150 one-fin units on pbias (P diode 1:3.00): the stage's charging current; gm/I under 10 at its density
N32 n3 n2 xp3 vdd pmos_slvt l=20n nfin=1 m=560 delvtrand={mm*agauss(0,sigvt,1)/sqrt(560)}  $ inverter P, 560 units: a switch, its gates and drains most of the node's load
N33 xs3 vdd xn3 vss nmos_slvt l=20n nfin=1 m=560 delvtrand={mm*agauss(0,sigvt,1)/sqrt(560)}  $ stop NMOS held on (gate vdd), 560 units: stage 0's drop and load
N34 n3 n2 xs3 vss nmos_slvt l=20n nfin=1 m=560 delvtrand={mm*agauss(0,sigvt,1)/sqrt(560)}  $ inverter N, 560 units: a switch; the starve device sets the current
N36 xn3 nbias vss vss nmos_slvt l=20n nfin=1 m=120 delvtrand={mm*agauss(0,sigvt,1)/sqrt(120)}  $ N starve, 120 one-fin units on nbias: the stage's discharging current; gm/I under 10
N35 n3 vdd vdd vdd pmos_lvt l=20n nfin=1 m=90 delvtrand={mm*agauss(0,sigvt,1)/sqrt(90)}  $ stop PMOS held off (gate vdd), 90 units: stage 0's load
N41 xp4 pbias vdd vdd pmos_slvt l=20n nfin=1 m=150 delvtrand={mm*agauss(0,sigvt,1)/sqrt(150)}  $ P starve, 150 one-fin units on pbias (P diode 1:3.00): the stage's charging current; gm/I under 10 at its density
N42 n4 n3 xp4 vdd pmos_slvt l=20n nfin=1 m=560 delvtrand={mm*agauss(0,sigvt,1)/sqrt(560)}  $ inverter P, 560 units: a switch, its gates and drains most of the node's load
N43 xs4 vdd xn4 vss nmos_slvt l=20n nfin=1 m=560 delvtrand={mm*agauss(0,sigvt,1)/sqrt(560)}  $ stop NMOS held on (gate vdd), 560 units: stage 0's drop and load
N44 n4 n3 xs4 vss nmos_slvt l=20n nfin=1 m=560 delvtrand={mm*agauss(0,sigvt,1)/sqrt(560)}  $ inverter N, 560 units: a switch; the starve device sets the current
N46 xn4 nbias vss vss nmos_slvt l=20n nfin=1 m=120 delvtrand={mm*agauss(0,sigvt,1)/sqrt(120)}  $ N starve, 120 one-fin units on nbias: the stage's discharging current; gm/I under 10
N45 n4 vdd vdd vdd pmos_lvt l=20n nfin=1 m=90 delvtrand={mm*agauss(0,sigvt,1)/sqrt(90)}  $ stop PMOS held off (gate vdd), 90 units: stage 0's load
Cw_enb enb vss {cwire*cscale}
Cw_end end vss {cwire*cscale}
Cw_xp0 xp0 vss {cwire*cscale}
Cw_xs0 xs0 vss {cwire*cscale}
Cw_xn0 xn0 vss {cwire*cscale}
Cw_xp1 xp1 vss {cwire*cscale}
Cw_xs1 xs1 vss {cwire*cscale}
Cw_xn1 xn1 vss {cwire*cscale}
Cw_xp2 xp2 vss {cwire*cscale}
Cw_xs2 xs2 vss {cwire*cscale}
Cw_xn2 xn2 vss {cwire*cscale}
Cw_xp3 xp3 vss {cwire*cscale}
Cw_xs3 xs3 vss {cwire*cscale}
Cw_xn3 xn3 vss {cwire*cscale}
Cw_xp4 xp4 vss {cwire*cscale}
Cw_xs4 xs4 vss {cwire*cscale}
Cw_xn4 xn4 vss {cwire*cscale}
Cd_end end vss {300f*cscale}  $ holds end still: with NE3 alone the stop NMOS's gate coupling moved stage 0's delay (header)
.ends ring
