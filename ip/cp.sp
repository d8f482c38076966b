* cp: current-steering charge pump, Icp = 50 uA, tristate output.
* Ports: up upb dn dnb en ib vctrl vdum vdd vss
*   Icp = 5 x ib (10 uA in): both sources always flow; up = 1 steers the PMOS source to vctrl,
*   else to vdum; dn = 1 steers the NMOS sink to vctrl, else to vdum. The OTA holds vdum at
*   vctrl, so a source sees the same drain voltage whichever way it is steered.
* Mismatch (design review RV-2, RV-5, RV-13): the spec's 15 mV is per device, and a device of
*   M parallel units is one instance with m = M whose draw is 15 mV / sqrt(M), the mean of the M
*   units' offsets (the unit rule, architecture, Conventions). Each mirror device of the up/down
*   ratio is ten self-cascode units, two instances of m = 10 (rvt below, slvt above):
*     Iup / Idn - 1 = a(NR) - a(NS) + p(NPS) - p(NPB),  each term (gm/I) 15 mV / sqrt(20)
*   (ten units of two devices; NB, the ib diode of two units, sets Icp for both and cancels in
*   the ratio). The PMOS diode takes the full 50 uA (NR = NS), so the PMOS mirror is 1:1 and all
*   four devices have the same ten units. Measured over 20 seeds at tt (mm = 1, pump bench):
*   sigma((Iup - Idn) / Icp) in the bench's output, mismatch_seeds_sigma_pct. A stack's ten
*   midpoints are one net, with the wire load of ten (10 cwire).
* Headroom against strong inversion: each unit is a self-cascode (rvt below, slvt above, one
*   gate), and its saturation voltage must stay under the 0.20 V left at a window end less the
*   switch's drop, at ss (0.665 V, 125 C). Denser units (5 uA a fin) matched better over seeds
*   but lost 12 to 18% at the window's ends at ss; these (NMOS 2.5 uA a fin, PMOS 0.83) keep
*   |Iup - Idn| / Icp under 8% at both ends at ss (pump bench), at moderate inversion.
* Drives alike (RV-2): every switch gate is driven from one detector output through a
*   transmission gate held on by en, into the same 32-fin slvt switch gate, with a 1-fin keeper:
*   gpo = upb, gpd = up (PMOS source switches), gno = dn, gnm = dnb (NMOS sink switches). No
*   enable stack on either side. en = 0 opens the four gates; the keepers hold the vctrl switches
*   open and the vdum switches closed, so both currents go to vdum and the open vctrl switches
*   see only the OTA's offset (leakage 0.05 nA at tt in the pump bench; plan: <= 2 nA).
.subckt cp up upb dn dnb en ib vctrl vdum vdd vss
* ib diode: 10 uA in, two units at the density of the mirrors' units below
NBa nbm ib vss vss nmos_rvt  l=20n nfin=2 m=2 delvtrand={mm*agauss(0,sigvt,1)/sqrt(2)}  $ ib diode, two units of 2 fins: 5 uA a unit, as every NMOS unit
NBb ib ib nbm vss nmos_slvt l=20n nfin=2 m=2 delvtrand={mm*agauss(0,sigvt,1)/sqrt(2)}  $ slvt upper half of the two units: holds the rvt half's drain, high ro
* NR: 5 x ib into the PMOS diode, ten units
NRa nrm ib vss vss nmos_rvt  l=20n nfin=2 m=10 delvtrand={mm*agauss(0,sigvt,1)/sqrt(10)}  $ copy, ten units of 2 fins: 5 uA a unit, 50 uA
NRb pb ib nrm vss nmos_slvt l=20n nfin=2 m=10 delvtrand={mm*agauss(0,sigvt,1)/sqrt(10)}  $ slvt upper half of the ten units: holds the rvt half's drain, high ro
* NPB: PMOS diode, 50 uA, ten units
NPBa pbm pb vdd vdd pmos_rvt  l=20n nfin=6 m=10 delvtrand={mm*agauss(0,sigvt,1)/sqrt(10)}  $ PMOS diode, ten units of 6 fins: 5 uA a unit, 0.83 uA a fin, lower Vdsat for the top of the window at ss, 125 C (4 fins: up/down 7.0% apart and a locked offset of 8.1 ps there; 6 fins: 6.4% and 7.0 ps)
NPBb pb pb pbm vdd pmos_slvt l=20n nfin=6 m=10 delvtrand={mm*agauss(0,sigvt,1)/sqrt(10)}  $ slvt upper half of the ten units: holds the rvt half's drain, high ro
* NS: the sink, 50 uA = 5 x ib, ten units as NR
NSa snm ib vss vss nmos_rvt  l=20n nfin=2 m=10 delvtrand={mm*agauss(0,sigvt,1)/sqrt(10)}  $ sink, ten units as NR's: 5 uA a unit, 50 uA
NSb sn ib snm vss nmos_slvt l=20n nfin=2 m=10 delvtrand={mm*agauss(0,sigvt,1)/sqrt(10)}  $ slvt upper half of the ten units: holds the rvt half's drain, high ro
* NPS: the source, 50 uA, 1:1 with NPB, ten units
NPSa spm pb vdd vdd pmos_rvt  l=20n nfin=6 m=10 delvtrand={mm*agauss(0,sigvt,1)/sqrt(10)}  $ source, ten units as NPB's: 5 uA a unit, 50 uA
NPSb sp pb spm vdd pmos_slvt l=20n nfin=6 m=10 delvtrand={mm*agauss(0,sigvt,1)/sqrt(10)}  $ slvt upper half of the ten units: holds the rvt half's drain, high ro
* steering switches, slvt, 32 fins each: a small drop at the window's near end, and all four
* alike, so every switch gate is the same load for the detector
NPo  vctrl gpo sp vdd pmos_slvt l=20n nfin=32 delvtrand={mm*agauss(0,sigvt,1)}  $ source to vctrl (up); 32 fins: drop under 30 mV at vdd - 0.2 V
NPd  vdum  gpd sp vdd pmos_slvt l=20n nfin=32 delvtrand={mm*agauss(0,sigvt,1)}  $ source to vdum, same size: same drain voltage either way
NNo  vctrl gno sn vss nmos_slvt l=20n nfin=32 delvtrand={mm*agauss(0,sigvt,1)}  $ sink from vctrl (dn); 32 fins as the PMOS: same gate load
NNd  vdum  gnm sn vss nmos_slvt l=20n nfin=32 delvtrand={mm*agauss(0,sigvt,1)}  $ sink from vdum, same size
NPe  enb en  vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ enb = NOT en for the gates' PMOS halves and the keepers; static
NNe  enb en  vss vss nmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ NMOS half of NOT en, 2 fins as the PMOS
NNt1 gpo en  upb vss nmos_rvt l=20n nfin=3 delvtrand={mm*agauss(0,sigvt,1)}  $ TG upb -> gpo: vctrl source switch on while up; 3 fins, as the other three TGs
NPt1 gpo enb upb vdd pmos_rvt l=20n nfin=3 delvtrand={mm*agauss(0,sigvt,1)}  $ its PMOS half, 3 fins: rise and fall alike
NNt2 gpd en  up vss nmos_rvt l=20n nfin=3 delvtrand={mm*agauss(0,sigvt,1)}  $ TG up -> gpd: vdum source switch on while not up; 3 fins, as the other three TGs
NPt2 gpd enb up vdd pmos_rvt l=20n nfin=3 delvtrand={mm*agauss(0,sigvt,1)}  $ its PMOS half, 3 fins: rise and fall alike
NNt3 gno en  dn vss nmos_rvt l=20n nfin=3 delvtrand={mm*agauss(0,sigvt,1)}  $ TG dn -> gno: vctrl sink switch on while dn; 3 fins, as the other three TGs
NPt3 gno enb dn vdd pmos_rvt l=20n nfin=3 delvtrand={mm*agauss(0,sigvt,1)}  $ its PMOS half, 3 fins: rise and fall alike
NNt4 gnm en  dnb vss nmos_rvt l=20n nfin=3 delvtrand={mm*agauss(0,sigvt,1)}  $ TG dnb -> gnm: vdum sink switch on while not dn; 3 fins, as the other three TGs
NPt4 gnm enb dnb vdd pmos_rvt l=20n nfin=3 delvtrand={mm*agauss(0,sigvt,1)}  $ its PMOS half, 3 fins: rise and fall alike
NPk1 gpo en  vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ keeper, en = 0: vctrl source switch open; 1 fin, a light load
NNk2 gpd enb vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ keeper, en = 0: vdum source switch closed
NNk3 gno enb vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ keeper, en = 0: vctrl sink switch open
NPk4 gnm en  vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ keeper, en = 0: vdum sink switch closed
Cdum vdum vss {100f*cscale}  $ vdum reservoir: a 50 uA, 50 ps step moves it <= 25 mV while the OTA catches up
Cw_pb pb vss {cwire*cscale}
Cw_sn sn vss {cwire*cscale}
Cw_sp sp vss {cwire*cscale}
Cw_enb enb vss {cwire*cscale}
Cw_gpo gpo vss {cwire*cscale}
Cw_gpd gpd vss {cwire*cscale}
Cw_gno gno vss {cwire*cscale}
Cw_gnm gnm vss {cwire*cscale}
Cw_nbm nbm vss {2*cwire*cscale}  $ the two units' midpoints as one net: two local nets' wire load
Cw_nrm nrm vss {10*cwire*cscale}  $ the ten units' midpoints as one net: ten local nets' wire load
Cw_pbm pbm vss {10*cwire*cscale}  $ as nrm: ten local nets
Cw_snm snm vss {10*cwire*cscale}  $ as nrm: ten local nets
Cw_spm spm vss {10*cwire*cscale}  $ as nrm: ten local nets
.ends cp
