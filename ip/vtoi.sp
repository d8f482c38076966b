* vtoi: V-to-I and five switched band legs; biases the ring's starved stages. On in standby.
* Ports: vctrl b0 b1 b2 b3 b4 ib pbias nbias vdd vss
* Iu   = Ifix + Iv(vctrl), Ifix from ib (10 uA in), Iv from a source-degenerated slvt device:
*        Iv ~ (vctrl - Vgs) / Rv, near-linear over the window 0.20 V .. vdd - 0.20 V.
* Iref = Iu (K0 + band) / D, K0 = 20 unit fins always on, legs of 1 2 4 8 16 unit fins:
*        the band scales the whole current (a ratio per step), so Kvco/f is alike in every band.
*        Step f(k+1)/f(k) - 1 ~ a / (K0 + k), a ~ 0.65 the ring's d ln f / d ln I: <= 3.3%.
* Kvco/f ~ a (dIv/dvctrl) / Iu: Ifix sets it near 0.45 per volt.
* The Ifix mirror line is filtered (Rf Cf, 100 kHz) so that neither the bias chain's nor the input
* diode's noise reaches the ring (second review of the plan, case 3); the operating point settles it.
.subckt vtoi vctrl b0 b1 b2 b3 b4 ib pbias nbias vdd vss
N0  ib   ib   vss vss nmos_rvt  l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ input diode, 10 uA
Rf  ib   gfix {16k*rscale}                                                      $ mirror-line filter, with Cf
Cf  gfix vss  {100p*cscale}                                                     $ 1/(2 pi Rf Cf) = 100 kHz
N1  pu   gfix vss vss nmos_rvt  l=20n nfin=3 delvtrand={mm*agauss(0,sigvt,1)}  $ Ifix = 10 uA
N2  pu   vctrl sv vss nmos_slvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ V-to-I: slvt conducts from vctrl = 0.2 V
Rv  sv   vss  {80k*rscale}                                                      $ degeneration: linear Iv, about 9 uA/V
N3  pu   pu   vdd vdd pmos_rvt  l=20n nfin=8 delvtrand={mm*agauss(0,sigvt,1)}  $ D = 8 unit fins carry Iu
N4  nbias pu  vdd vdd pmos_rvt  l=20n nfin=28 delvtrand={mm*agauss(0,sigvt,1)} $ K0 = 20 units, always on
N5  l0   pu   vdd vdd pmos_rvt  l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ band leg b0: 1 unit
N6  l1   pu   vdd vdd pmos_rvt  l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ b1: 2 units
N7  l2   pu   vdd vdd pmos_rvt  l=20n nfin=4 delvtrand={mm*agauss(0,sigvt,1)}  $ b2: 4 units
N8  l3   pu   vdd vdd pmos_rvt  l=20n nfin=8 delvtrand={mm*agauss(0,sigvt,1)}  $ b3: 8 units
N9  l4   pu   vdd vdd pmos_rvt  l=20n nfin=16 delvtrand={mm*agauss(0,sigvt,1)} $ b4: 16 units
N10 nbias b0 l0 vss nmos_slvt   l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ leg switches: slvt passes
N11 nbias b1 l1 vss nmos_slvt   l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ the leg current with a small
N12 nbias b2 l2 vss nmos_slvt   l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ drop at gate = vdd; sized
N13 nbias b3 l3 vss nmos_slvt   l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ with the leg so the drop
N14 nbias b4 l4 vss nmos_slvt   l=20n nfin=4 delvtrand={mm*agauss(0,sigvt,1)}  $ is alike in every leg
N15 nbias nbias vss vss nmos_rvt l=20n nfin=24 delvtrand={mm*agauss(0,sigvt,1)} $ nbias diode, 16 fins: ring stages run at 1/4 of Iref
N16 pbias nbias vss vss nmos_rvt l=20n nfin=24 delvtrand={mm*agauss(0,sigvt,1)} $ 1:1 copy of Iref into the PMOS diode
N17 pbias pbias vdd vdd pmos_rvt l=20n nfin=24 delvtrand={mm*agauss(0,sigvt,1)} $ pbias diode, 16 fins: P starve at 1/4 too
Cw_gfix gfix vss {cwire*cscale}
Cw_pu pu vss {cwire*cscale}
Cw_sv sv vss {cwire*cscale}
Cw_l0 l0 vss {cwire*cscale}
Cw_l1 l1 vss {cwire*cscale}
Cw_l2 l2 vss {cwire*cscale}
Cw_l3 l3 vss {cwire*cscale}
Cw_l4 l4 vss {cwire*cscale}
.ends vtoi
