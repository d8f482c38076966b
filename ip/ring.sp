* ring: five alike single-ended current-starved stages; n0..n4, nk = NOT n(k-1), n0 = NOT n4.
* Ports: pbias nbias en n0 n1 n2 n3 n4 vdd vss
* f = 1 / (2 x 5 x td), td ~ C_node (vdd/2) / I_stage: 4 GHz needs td = 25 ps. I_stage is
* I_side / 59 of the V-to-I (5 one-fin P starve devices on its 295-fin pbias diode, 4 one-fin N
* starve devices on its 236-fin nbias diode, each side at one density), about 33 uA at tt,
* band 8, mid-rail, so the bands and vctrl set f through the starve devices. Sizes are for range
* with the real and wire loads (Design failures, Ring and V-to-I); in the top bands, at ss, the
* ring nears its unstarved speed.
* Mismatch (design review DR-10, RV-5): 15 mV a device instance, whatever its fins, so a stage's
* current sigma is (gm/I) 15 mV / sqrt(n) for n instances. One 12-fin rvt starve device at gm/I
* 15 to 18 gave 25% (10.2 ps rms of adjacent spacing, tt, band 8, 10 seeds, buffers without
* mismatch); one-fin instances at gm/I about 8 to 10 give 6.5 to 7.5% (3.3 ps rms in that run
* with 4 P and 3 N). At a fixed stage current and one fin an instance the figure hardly moves
* with n, since more instances run at a lower density and a higher gm/I: (gm/I) / sqrt(n) is
* 5.2, 5.0 and 4.9 at n = 12, 4 and 3 for 33 uA. Only more current lowers it, as 1 / sqrt(I),
* with the node loads and the instances scaled alike (docs/failures.md, "Ring and V-to-I").
* slvt starve devices and diodes: rvt at this density put nbias at 0.47 to 0.50 V and left the
* V-to-I's legs 21 to 28% short of current at ss (the top band fell under 4.48 GHz).
* Stop: every stage holds the same stop devices, a series NMOS (Nk3) under its inverter and a
* PMOS (Nk5) from vdd to its output. Stage 0's are driven by en; in stages 1..4 they are tied
* inactive (gate at vdd), so the five stages stay alike in load and delay. en = 0 holds
* n0 = 1 and cuts its pull-down; the others settle to n1 = 0, n2 = 1, n3 = 0, n4 = 1: one known
* state, no static current. en rising lets n0 fall first, a fixed delay after en (DR-4).
.subckt ring pbias nbias en n0 n1 n2 n3 n4 vdd vss
N01a xp0 pbias vdd vdd pmos_slvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ P starve, 1 of 5 one-fin instances: 6.6 uA a fin, gm/I about 10 at tt
N01b xp0 pbias vdd vdd pmos_slvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ five instances: five 15 mV offsets average to 6.7 mV, 6.5% of the rise current
N01c xp0 pbias vdd vdd pmos_slvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ (one 12-fin rvt device before: 15 mV at gm/I 15, 23%)
N01d xp0 pbias vdd vdd pmos_slvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ P starve
N01e xp0 pbias vdd vdd pmos_slvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ P starve
N02 n0 n4 xp0 vdd pmos_slvt l=20n nfin=6 delvtrand={mm*agauss(0,sigvt,1)}  $ inverter P, 6 fins slvt: a switch; the starve device sets the current
N03 xs0 en xn0 vss nmos_slvt l=20n nfin=6 delvtrand={mm*agauss(0,sigvt,1)}  $ stop: series NMOS on en, 6 fins as the inverter N: small drop when on
N04 n0 n4 xs0 vss nmos_slvt l=20n nfin=6 delvtrand={mm*agauss(0,sigvt,1)}  $ inverter N, 6 fins slvt: a switch; the starve device sets the current
N06a xn0 nbias vss vss nmos_slvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ N starve, 1 of 4 one-fin instances: 8.3 uA a fin, gm/I about 10 at tt
N06b xn0 nbias vss vss nmos_slvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ four instances: four 15 mV offsets average to 7.5 mV, 7.5% of the fall current
N06c xn0 nbias vss vss nmos_slvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ (one 12-fin rvt device before: 15 mV at gm/I 18, 27%)
N06d xn0 nbias vss vss nmos_slvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ N starve
N05 n0 en vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ stop PMOS on en, 1 fin: holds n0 high at en = 0
N11a xp1 pbias vdd vdd pmos_slvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ P starve, 1 of 5 (as stage 0)
N11b xp1 pbias vdd vdd pmos_slvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ P starve, 1 of 5 (as stage 0)
N11c xp1 pbias vdd vdd pmos_slvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ P starve, 1 of 5 (as stage 0)
N11d xp1 pbias vdd vdd pmos_slvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ P starve, 1 of 5 (as stage 0)
N11e xp1 pbias vdd vdd pmos_slvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ P starve, 1 of 5 (as stage 0)
N12 n1 n0 xp1 vdd pmos_slvt l=20n nfin=6 delvtrand={mm*agauss(0,sigvt,1)}  $ inverter P, 6 fins slvt: a switch; the starve device sets the current
N13 xs1 vdd xn1 vss nmos_slvt l=20n nfin=6 delvtrand={mm*agauss(0,sigvt,1)}  $ stop NMOS held on (gate vdd), 6 fins: stage 0's drop and load
N14 n1 n0 xs1 vss nmos_slvt l=20n nfin=6 delvtrand={mm*agauss(0,sigvt,1)}  $ inverter N, 6 fins slvt: a switch; the starve device sets the current
N16a xn1 nbias vss vss nmos_slvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ N starve, 1 of 4 (as stage 0)
N16b xn1 nbias vss vss nmos_slvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ N starve, 1 of 4 (as stage 0)
N16c xn1 nbias vss vss nmos_slvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ N starve, 1 of 4 (as stage 0)
N16d xn1 nbias vss vss nmos_slvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ N starve, 1 of 4 (as stage 0)
N15 n1 vdd vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ stop PMOS held off (gate vdd), 1 fin: stage 0's load
N21a xp2 pbias vdd vdd pmos_slvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ P starve, 1 of 5 (as stage 0)
N21b xp2 pbias vdd vdd pmos_slvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ P starve, 1 of 5 (as stage 0)
N21c xp2 pbias vdd vdd pmos_slvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ P starve, 1 of 5 (as stage 0)
N21d xp2 pbias vdd vdd pmos_slvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ P starve, 1 of 5 (as stage 0)
N21e xp2 pbias vdd vdd pmos_slvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ P starve, 1 of 5 (as stage 0)
N22 n2 n1 xp2 vdd pmos_slvt l=20n nfin=6 delvtrand={mm*agauss(0,sigvt,1)}  $ inverter P, 6 fins slvt: a switch; the starve device sets the current
N23 xs2 vdd xn2 vss nmos_slvt l=20n nfin=6 delvtrand={mm*agauss(0,sigvt,1)}  $ stop NMOS held on (gate vdd), 6 fins: stage 0's drop and load
N24 n2 n1 xs2 vss nmos_slvt l=20n nfin=6 delvtrand={mm*agauss(0,sigvt,1)}  $ inverter N, 6 fins slvt: a switch; the starve device sets the current
N26a xn2 nbias vss vss nmos_slvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ N starve, 1 of 4 (as stage 0)
N26b xn2 nbias vss vss nmos_slvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ N starve, 1 of 4 (as stage 0)
N26c xn2 nbias vss vss nmos_slvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ N starve, 1 of 4 (as stage 0)
N26d xn2 nbias vss vss nmos_slvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ N starve, 1 of 4 (as stage 0)
N25 n2 vdd vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ stop PMOS held off (gate vdd), 1 fin: stage 0's load
N31a xp3 pbias vdd vdd pmos_slvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ P starve, 1 of 5 (as stage 0)
N31b xp3 pbias vdd vdd pmos_slvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ P starve, 1 of 5 (as stage 0)
N31c xp3 pbias vdd vdd pmos_slvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ P starve, 1 of 5 (as stage 0)
N31d xp3 pbias vdd vdd pmos_slvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ P starve, 1 of 5 (as stage 0)
N31e xp3 pbias vdd vdd pmos_slvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ P starve, 1 of 5 (as stage 0)
N32 n3 n2 xp3 vdd pmos_slvt l=20n nfin=6 delvtrand={mm*agauss(0,sigvt,1)}  $ inverter P, 6 fins slvt: a switch; the starve device sets the current
N33 xs3 vdd xn3 vss nmos_slvt l=20n nfin=6 delvtrand={mm*agauss(0,sigvt,1)}  $ stop NMOS held on (gate vdd), 6 fins: stage 0's drop and load
N34 n3 n2 xs3 vss nmos_slvt l=20n nfin=6 delvtrand={mm*agauss(0,sigvt,1)}  $ inverter N, 6 fins slvt: a switch; the starve device sets the current
N36a xn3 nbias vss vss nmos_slvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ N starve, 1 of 4 (as stage 0)
N36b xn3 nbias vss vss nmos_slvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ N starve, 1 of 4 (as stage 0)
N36c xn3 nbias vss vss nmos_slvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ N starve, 1 of 4 (as stage 0)
N36d xn3 nbias vss vss nmos_slvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ N starve, 1 of 4 (as stage 0)
N35 n3 vdd vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ stop PMOS held off (gate vdd), 1 fin: stage 0's load
N41a xp4 pbias vdd vdd pmos_slvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ P starve, 1 of 5 (as stage 0)
N41b xp4 pbias vdd vdd pmos_slvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ P starve, 1 of 5 (as stage 0)
N41c xp4 pbias vdd vdd pmos_slvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ P starve, 1 of 5 (as stage 0)
N41d xp4 pbias vdd vdd pmos_slvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ P starve, 1 of 5 (as stage 0)
N41e xp4 pbias vdd vdd pmos_slvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ P starve, 1 of 5 (as stage 0)
N42 n4 n3 xp4 vdd pmos_slvt l=20n nfin=6 delvtrand={mm*agauss(0,sigvt,1)}  $ inverter P, 6 fins slvt: a switch; the starve device sets the current
N43 xs4 vdd xn4 vss nmos_slvt l=20n nfin=6 delvtrand={mm*agauss(0,sigvt,1)}  $ stop NMOS held on (gate vdd), 6 fins: stage 0's drop and load
N44 n4 n3 xs4 vss nmos_slvt l=20n nfin=6 delvtrand={mm*agauss(0,sigvt,1)}  $ inverter N, 6 fins slvt: a switch; the starve device sets the current
N46a xn4 nbias vss vss nmos_slvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ N starve, 1 of 4 (as stage 0)
N46b xn4 nbias vss vss nmos_slvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ N starve, 1 of 4 (as stage 0)
N46c xn4 nbias vss vss nmos_slvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ N starve, 1 of 4 (as stage 0)
N46d xn4 nbias vss vss nmos_slvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ N starve, 1 of 4 (as stage 0)
N45 n4 vdd vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ stop PMOS held off (gate vdd), 1 fin: stage 0's load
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
.ends ring
