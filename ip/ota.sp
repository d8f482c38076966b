* ota: two-stage complementary-input OTA, unity-gain follower holding vdum at vctrl.
* Ports: inp inn out en ib vdd vss
* Design review RV-16: between pump pulses the pump's DC mismatch Iup - Idn (15 uA at 3 sigma)
*   flows into vdum, so the follower must source or sink it within 5 mV of vctrl over the window.
*   A single stage needs Gm >= 3 mS for that (its tails were 10 uA); this one puts a gain stage
*   in front of a class-A output instead. Measured (design deck bench/blocks/ota.sp): worst
*   |vdum - vctrl| at +-15 uA 1.63 mV at tt, 2.80 at ss, 1.47 at ff, and 2.8 mV or less at every
*   corner from -40 to 125 C; unloaded 1.4 mV or less over the window.
* First stage, one high-impedance node x, which must be free of the pairs' drains: at ss the
*   window leaves no level of x that both a PMOS pair at 0.20 V and an NMOS pair at vdd - 0.20 V
*   can drive, so
*   - the NMOS pair (mid-rail up) is a symmetrical (current-mirror) OTA: both drains on PMOS
*     diodes a1, a2; a1's copy sources I(inn) into x, a2's copy into NMOS diode c, whose copy
*     sinks I(inp) from x. The two PMOS copies see the same drain voltage (x and c sit at one
*     NMOS Vgs), so their errors cancel, wherever a1 and a2 sit.
*   - the PMOS pair (mid-rail down) is a five-transistor OTA into x: rvt stacks whose tail node
*     stays 0.20 V or more above x at 0.20 V, NMOS mirror load b1 near the output device's
*     density, so x sits within 20 mV of b1 when the pair is balanced.
* Second stage: NMOS common source NO (gate x) against a fixed PMOS source NS from pb, class A,
*   30 uA at tt: it sinks what NO can carry and sources up to NS's 30 uA; Miller Cc with Rz
*   from x to out.
* Loop (design aid's AC, vdum load 100 to 200 fF): unity gain 190 to 850 MHz, phase margin 59
*   to 89 degrees over the window, corners and +-15 uA; DC loop gain 40 to 53 dB.
* Supply 70 uA at tt (70 at ss, 72 at ff; 64 to 77 from -40 to 125 C), besides the 10 uA into ib.
*   en = 0 pulls nb (both tails, NS's bias pb and so NS) off and x to vss (NO off): out floats.
*   The core ties en high.
* Mismatch (mm = 1, 20 seeds at tt, unloaded): offset sigma 29, 30 and 36 mV at 0.20 V, vdd/2
*   and vdd - 0.20 V (the single-stage OTA: 31, 26 and 23 mV); the 5 mV above is the nominal part's.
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
* NMOS-input half, symmetrical: works from about 0.3 V up
NT1  ntm nb  vss vss nmos_rvt  l=20n nfin=4 delvtrand={mm*agauss(0,sigvt,1)}  $ tail 10 uA, 1:1 with NB1
NT2  tn  nb  ntm vss nmos_slvt l=20n nfin=4 delvtrand={mm*agauss(0,sigvt,1)}  $ slvt upper half of the NMOS tail stack
NI1  a1  inn tn  vss nmos_slvt l=20n nfin=6 delvtrand={mm*agauss(0,sigvt,1)}  $ pair, 6 fins, 0.8 uA a fin; single devices: both drains
NI2  a2  inp tn  vss nmos_slvt l=20n nfin=6 delvtrand={mm*agauss(0,sigvt,1)}  $ sit on alike diodes, so DIBL is common to both
NLa  a1  a1  vdd vdd pmos_slvt l=20n nfin=4 delvtrand={mm*agauss(0,sigvt,1)}  $ diode, slvt 4 fins: a1 near vdd - 0.2 V keeps the pair's
NLb  a2  a2  vdd vdd pmos_slvt l=20n nfin=4 delvtrand={mm*agauss(0,sigvt,1)}  $ drains 0.16 V or more above tn at vdd - 0.2 V
NLx  x   a1  vdd vdd pmos_slvt l=20n nfin=4 delvtrand={mm*agauss(0,sigvt,1)}  $ 1:1 copy of I(inn) into x
NLc  c   a2  vdd vdd pmos_slvt l=20n nfin=4 delvtrand={mm*agauss(0,sigvt,1)}  $ 1:1 copy of I(inp) into c: drain at c, as NLx's at x
NMc  c   c   vss vss nmos_rvt  l=20n nfin=3 delvtrand={mm*agauss(0,sigvt,1)}  $ diode, as NKa: c sits where x does
NMx  x   c   vss vss nmos_rvt  l=20n nfin=3 delvtrand={mm*agauss(0,sigvt,1)}  $ sinks I(inp) from x: x current I(inn) - I(inp)
* PMOS-input half, five-transistor into x: works from about vdd - 0.3 V down
NPT1 ptm pb  vdd vdd pmos_rvt  l=20n nfin=6 delvtrand={mm*agauss(0,sigvt,1)}  $ tail 10 uA, 1:1 with NPD1
NPT2 tp  pb  ptm vdd pmos_slvt l=20n nfin=6 delvtrand={mm*agauss(0,sigvt,1)}  $ slvt upper half of the PMOS tail stack
NJ1a j1m inn tp  vdd pmos_rvt  l=20n nfin=4 delvtrand={mm*agauss(0,sigvt,1)}  $ pair, rvt stacks of two, 4 fins: 1.25 uA a fin; rvt puts
NJ1b b1  inn j1m vdd pmos_rvt  l=20n nfin=4 delvtrand={mm*agauss(0,sigvt,1)}  $ tp 0.32 V or more above a 0.20 V input (slvt: 6.8 mV
NJ2a j2m inp tp  vdd pmos_rvt  l=20n nfin=4 delvtrand={mm*agauss(0,sigvt,1)}  $ loaded at ss); the stack holds its current as x moves
NJ2b x   inp j2m vdd pmos_rvt  l=20n nfin=4 delvtrand={mm*agauss(0,sigvt,1)}  $ upper half of the PMOS pair device on inp
NKa  b1  b1  vss vss nmos_rvt  l=20n nfin=3 delvtrand={mm*agauss(0,sigvt,1)}  $ mirror load, diode, rvt 3 fins: 1.7 uA a fin, NO's density
NKb  x   b1  vss vss nmos_rvt  l=20n nfin=3 delvtrand={mm*agauss(0,sigvt,1)}  $ mirror load into x: x current I(inn) - I(inp)
* output: class A, NMOS common source against a fixed PMOS source
NO   out x   vss vss nmos_rvt  l=20n nfin=24 delvtrand={mm*agauss(0,sigvt,1)}  $ common source, 24 fins: NS's 30 uA at 1.25 uA a fin puts x
*                                                                               within 20 mV of b1 at 0.20 V at every corner, -40 to 125 C
NS   out pb  vdd vdd pmos_rvt  l=20n nfin=18 delvtrand={mm*agauss(0,sigvt,1)}  $ source, 3 x the PMOS tail's fins: 30 uA at tt, twice the
*                                                                               pump's 3 sigma mismatch, so NO never starves
NXo  x   enb vss vss nmos_rvt  l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ en = 0 holds x at vss: NO off
Cc   x   cz  {50f*cscale}   $ Miller: unity gain at Gm1 / Cc, under NO's pole gm / C(vdum) with 200 fF on vdum
Rz   cz  out {3k*rscale}    $ about 1 / gm of NO: moves Cc's right-half-plane zero out of the band
Cw_nb  nb  vss {cwire*cscale}
Cw_nbm nbm vss {cwire*cscale}
Cw_enb enb vss {cwire*cscale}
Cw_nrm nrm vss {cwire*cscale}
Cw_pb  pb  vss {cwire*cscale}
Cw_pbm pbm vss {cwire*cscale}
Cw_ntm ntm vss {cwire*cscale}
Cw_tn  tn  vss {cwire*cscale}
Cw_a1  a1  vss {cwire*cscale}
Cw_a2  a2  vss {cwire*cscale}
Cw_c   c   vss {cwire*cscale}
Cw_x   x   vss {cwire*cscale}
Cw_cz  cz  vss {cwire*cscale}
Cw_ptm ptm vss {cwire*cscale}
Cw_j1m j1m vss {cwire*cscale}
Cw_j2m j2m vss {cwire*cscale}
Cw_tp  tp  vss {cwire*cscale}
Cw_b1  b1  vss {cwire*cscale}
.ends ota
