* vtoi: V-to-I and five switched band legs; biases the ring's starved stages. On in standby.
* Ports: vctrl b0 b1 b2 b3 b4 ib pbias nbias vdd vss
* Iu   = Ifix + Iv(vctrl): Ifix = 3/2 ib (15 uA from the 10 uA in; 13 uA at tt, where the bias
*        delivers 8.9), Iv from a source-degenerated slvt device:
*        Iv ~ (vctrl - Vgs) / Rv, near-linear over the window 0.20 V .. vdd - 0.20 V.
* Iref = Iu (K0 + band) / D, K0 = 28 unit fins always on, legs of 1 2 4 8 16 unit fins, D = 8:
*        the band scales the whole current (a ratio per step), so Kvco/f changes with the band
*        only through a, the ring's d ln f / d ln I.
*        Step f(k+1)/f(k) - 1 ~ a / (K0 + k) <= a / 28: 3.3% at a = 0.92 (band 0, tt); the ring
*        bench measures up to 3.6% at tt, 3.8% at ff (the project's review table, DR-1).
* Kvco/f ~ a (dIv/dvctrl) / Iu, and (dIv/dvctrl) / Iu = 9.2 uA/V / 14.8 uA = 0.62 per volt (tt,
*        mid-rail): the ring bench's 0.32 to 0.57 per volt at tt is a = 0.5 (top bands) to 0.92.
*        Ifix sets it: with 10 uA and K0 = 20 the low bands reached 0.74 per volt (Design
*        failures, Ring and V-to-I).
* The Ifix mirror line is filtered (Rf Cf, 100 kHz) so that neither the bias chain's nor the input
* diode's noise reaches the ring (second review of the plan, case 3); the operating point settles it.
.subckt vtoi vctrl b0 b1 b2 b3 b4 ib pbias nbias vdd vss
N0  ib   ib   vss vss nmos_rvt  l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ input diode, 10 uA: the 2 of Ifix's 3:2 mirror
Rf  ib   gfix {16k*rscale}                                                      $ mirror-line filter, with Cf
Cf  gfix vss  {100p*cscale}                                                     $ 1/(2 pi Rf Cf) = 100 kHz
N1  pu   gfix vss vss nmos_rvt  l=20n nfin=3 delvtrand={mm*agauss(0,sigvt,1)}  $ 3:2 of N0: Ifix = 15 uA, the fixed share of Iu
N2  pu   vctrl sv vss nmos_slvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ V-to-I, 1 fin slvt: conducts from vctrl = 0.2 V (0.4 to 3 uA, tt)
Rv  sv   vss  {80k*rscale}                                                      $ degeneration: linear Iv, about 9 uA/V (7 near 0.2 V)
N3  pu   pu   vdd vdd pmos_rvt  l=20n nfin=8 delvtrand={mm*agauss(0,sigvt,1)}  $ D = 8 unit fins carry Iu
N4  nbias pu  vdd vdd pmos_rvt  l=20n nfin=28 delvtrand={mm*agauss(0,sigvt,1)} $ K0 = 28 units, always on: caps the step at a / 28
N5  l0   pu   vdd vdd pmos_rvt  l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ band leg b0: 1 unit
N6  l1   pu   vdd vdd pmos_rvt  l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ b1: 2 units
N7  l2   pu   vdd vdd pmos_rvt  l=20n nfin=4 delvtrand={mm*agauss(0,sigvt,1)}  $ b2: 4 units
N8  l3   pu   vdd vdd pmos_rvt  l=20n nfin=8 delvtrand={mm*agauss(0,sigvt,1)}  $ b3: 8 units
N9  l4   pu   vdd vdd pmos_rvt  l=20n nfin=16 delvtrand={mm*agauss(0,sigvt,1)} $ b4: 16 units
N10 nbias b0 l0 vss nmos_slvt   l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ b0 switch, slvt, gate at vdd: 1 fin, the minimum; <= 4 units a fin in each
N11 nbias b1 l1 vss nmos_slvt   l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ b1 switch: 1 fin, the minimum
N12 nbias b2 l2 vss nmos_slvt   l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ b2 switch: 1 fin for 4 units
N13 nbias b3 l3 vss nmos_slvt   l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ b3 switch: 2 fins, 4 units a fin as b2
N14 nbias b4 l4 vss nmos_slvt   l=20n nfin=4 delvtrand={mm*agauss(0,sigvt,1)}  $ b4 switch: 4 fins, 4 units a fin as b2 (0.1 V drop, tt)
N15 nbias nbias vss vss nmos_rvt l=20n nfin=24 delvtrand={mm*agauss(0,sigvt,1)} $ nbias diode, 24 fins: the 12-fin N starve devices run at Iref / 2
N16 pbias nbias vss vss nmos_rvt l=20n nfin=24 delvtrand={mm*agauss(0,sigvt,1)} $ 1:1 copy of Iref into the PMOS diode
N17 pbias pbias vdd vdd pmos_rvt l=20n nfin=24 delvtrand={mm*agauss(0,sigvt,1)} $ pbias diode, 24 fins: the 12-fin P starve devices at Iref / 2 too
Cw_gfix gfix vss {cwire*cscale}
Cw_pu pu vss {cwire*cscale}
Cw_sv sv vss {cwire*cscale}
Cw_l0 l0 vss {cwire*cscale}
Cw_l1 l1 vss {cwire*cscale}
Cw_l2 l2 vss {cwire*cscale}
Cw_l3 l3 vss {cwire*cscale}
Cw_l4 l4 vss {cwire*cscale}
.ends vtoi
