* ota: single-stage complementary-input OTA, unity-gain follower holding vdum at vctrl.
* Ports: inp inn out en ib vdd vss
*   Two five-transistor OTAs share one output: an NMOS slvt pair (PMOS mirror load) that works
*   from mid-rail up, and a PMOS slvt pair (NMOS mirror load) that works from mid-rail down, so
*   the follower covers 0.20 V to vdd - 0.20 V at vdd = 0.665 V.
*   Offset (systematic) ~ (V(out) - V(mirror diode)) / (gm ro): loads and tails are self-
*   cascodes (rvt below, slvt above, one gate), pairs stacks of two; loads run deep in weak
*   inversion (0.16 to 0.3 uA a fin) so they stay saturated with out 0.2 V from either rail.
*   Tails 10 uA each (ib mirrored 1:1; 8.5 and 8.3 uA at tt from the bias's 9.1 uA); Gm 0.2 mS,
*   both pairs together, at mid-rail, tt (0.11 to 0.27 mS over the window and corners);
*   unity-gain bandwidth Gm / C(vdum).
*   en = 0 pulls both tail biases off; the core ties en high.
.subckt ota inp inn out en ib vdd vss
* bias: 10 uA in at ib; en = 0 turns it off
NB1  nbm nb  vss vss nmos_rvt  l=20n nfin=4 delvtrand={mm*agauss(0,sigvt,1)}  $ ib diode, self-cascode lower half: 4 fins, 2.5 uA a fin
NB2  ib  nb  nbm vss nmos_slvt l=20n nfin=4 delvtrand={mm*agauss(0,sigvt,1)}  $ upper half
NBs  ib  en  nb  vss nmos_slvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ en = 1 ties the gate to ib (diode)
NBk  nb  enb vss vss nmos_rvt  l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ en = 0 grounds the NMOS bias
NR1  nrm nb  vss vss nmos_rvt  l=20n nfin=4 delvtrand={mm*agauss(0,sigvt,1)}  $ 1:1 with NB1: 10 uA into the PMOS diode
NR2  pb  nb  nrm vss nmos_slvt l=20n nfin=4 delvtrand={mm*agauss(0,sigvt,1)}  $ slvt upper half of the stack: cascodes NR1
NPD1 pbm pb  vdd vdd pmos_rvt  l=20n nfin=6 delvtrand={mm*agauss(0,sigvt,1)}  $ PMOS diode, self-cascode: 6 fins, as the PMOS tail
NPD2 pb  pb  pbm vdd pmos_slvt l=20n nfin=6 delvtrand={mm*agauss(0,sigvt,1)}  $ slvt upper half of the self-cascode diode
NPe  enb en  vdd vdd pmos_rvt  l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ NOT en, static
NNe  enb en  vss vss nmos_rvt  l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ NMOS half of NOT en, minimum
* NMOS-input half: works from about 0.3 V up
NT1  ntm nb  vss vss nmos_rvt  l=20n nfin=4 delvtrand={mm*agauss(0,sigvt,1)}  $ tail 10 uA, 1:1 with NB1
NT2  tn  nb  ntm vss nmos_slvt l=20n nfin=4 delvtrand={mm*agauss(0,sigvt,1)}  $ slvt upper half of the NMOS tail stack
NI1a i1m inp tn  vss nmos_slvt l=20n nfin=6 delvtrand={mm*agauss(0,sigvt,1)}  $ pair, each a stack of two (40 nm), 6 fins:
NI1b a1  inp i1m vss nmos_slvt l=20n nfin=6 delvtrand={mm*agauss(0,sigvt,1)}  $ 0.8 uA a fin, gm/I 20 to 29 per volt (tt),
NI2a i2m inn tn  vss nmos_slvt l=20n nfin=6 delvtrand={mm*agauss(0,sigvt,1)}  $ and its current moves less with
NI2b out inn i2m vss nmos_slvt l=20n nfin=6 delvtrand={mm*agauss(0,sigvt,1)}  $ its drain (out vs a1)
NLa1 a1m a1  vdd vdd pmos_rvt  l=20n nfin=16 delvtrand={mm*agauss(0,sigvt,1)}  $ mirror load, diode side, 16 fins: 0.3 uA a fin, weak inversion
NLa2 a1  a1  a1m vdd pmos_slvt l=20n nfin=16 delvtrand={mm*agauss(0,sigvt,1)}  $ slvt upper half of the diode-side load stack
NLb1 a2m a1  vdd vdd pmos_rvt  l=20n nfin=16 delvtrand={mm*agauss(0,sigvt,1)}  $ mirror load, output side
NLb2 out a1  a2m vdd pmos_slvt l=20n nfin=16 delvtrand={mm*agauss(0,sigvt,1)}  $ slvt upper half of the output-side load stack
* PMOS-input half: works from about vdd - 0.3 V down
NPT1 ptm pb  vdd vdd pmos_rvt  l=20n nfin=6 delvtrand={mm*agauss(0,sigvt,1)}  $ tail 10 uA, 1:1 with NPD1
NPT2 tp  pb  ptm vdd pmos_slvt l=20n nfin=6 delvtrand={mm*agauss(0,sigvt,1)}  $ slvt upper half of the PMOS tail stack
NJ1a j1m inp tp  vdd pmos_slvt l=20n nfin=8 delvtrand={mm*agauss(0,sigvt,1)}  $ pair, stacks of two as above, 8 fins: 0.6 uA a fin
NJ1b b1  inp j1m vdd pmos_slvt l=20n nfin=8 delvtrand={mm*agauss(0,sigvt,1)}  $ upper half of the PMOS pair device on inp
NJ2a j2m inn tp  vdd pmos_slvt l=20n nfin=8 delvtrand={mm*agauss(0,sigvt,1)}  $ PMOS pair device on inn, as NJ1a
NJ2b out inn j2m vdd pmos_slvt l=20n nfin=8 delvtrand={mm*agauss(0,sigvt,1)}  $ upper half of the PMOS pair device on inn
NKa1 b1m b1  vss vss nmos_rvt  l=20n nfin=32 delvtrand={mm*agauss(0,sigvt,1)}  $ mirror load, diode side, 32 fins, 0.16 uA a fin:
*                                                                              3.3 mV offset at 0.2 V, ss (12 fins: 6 mV)
NKa2 b1  b1  b1m vss nmos_slvt l=20n nfin=32 delvtrand={mm*agauss(0,sigvt,1)}  $ slvt upper half of the NMOS diode-side load stack
NKb1 b2m b1  vss vss nmos_rvt  l=20n nfin=32 delvtrand={mm*agauss(0,sigvt,1)}  $ mirror load, output side
NKb2 out b1  b2m vss nmos_slvt l=20n nfin=32 delvtrand={mm*agauss(0,sigvt,1)}  $ slvt upper half of the NMOS output-side load stack
Cw_nb  nb  vss {cwire*cscale}
Cw_nbm nbm vss {cwire*cscale}
Cw_enb enb vss {cwire*cscale}
Cw_nrm nrm vss {cwire*cscale}
Cw_pb  pb  vss {cwire*cscale}
Cw_pbm pbm vss {cwire*cscale}
Cw_ntm ntm vss {cwire*cscale}
Cw_tn  tn  vss {cwire*cscale}
Cw_a1  a1  vss {cwire*cscale}
Cw_a1m a1m vss {cwire*cscale}
Cw_a2m a2m vss {cwire*cscale}
Cw_ptm ptm vss {cwire*cscale}
Cw_i1m i1m vss {cwire*cscale}
Cw_i2m i2m vss {cwire*cscale}
Cw_j1m j1m vss {cwire*cscale}
Cw_j2m j2m vss {cwire*cscale}
Cw_tp  tp  vss {cwire*cscale}
Cw_b1  b1  vss {cwire*cscale}
Cw_b1m b1m vss {cwire*cscale}
Cw_b2m b2m vss {cwire*cscale}
.ends ota
