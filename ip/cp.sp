* cp: current-steering charge pump, Icp = 50 uA, tristate output.
* Ports: up upb dn dnb en ib vctrl vdum vdd vss
*   Icp = 5 x ib (10 uA in): both sources always flow; up = 1 steers the PMOS source to vctrl,
*   else to vdum; dn = 1 steers the NMOS sink to vctrl, else to vdum. The OTA holds vdum at
*   vctrl, so a source sees the same drain voltage whichever way it is steered.
* Mismatch (design review RV-2, RV-5): the spec's 15 mV is per instance, and m= and nfin share
*   one draw, so each mirror device of the up/down ratio is ten separate unit stacks:
*     Iup / Idn - 1 = a(NR) - a(NS) + p(NPS) - p(NPB),  each term (gm/I) 15 mV / sqrt(20)
*   (ten units of two devices; NB, the ib diode, sets Icp for both and cancels in the ratio).
*   The PMOS diode takes the full 50 uA (NR = NS), so the PMOS mirror is 1:1 and all four
*   devices have the same ten units. Measured over 20 seeds at tt (mm = 1, pump bench):
*   sigma((Iup - Idn) / Icp) in the bench's output, mismatch_seeds_sigma_pct.
* Headroom against strong inversion: each unit is a self-cascode (rvt below, slvt above, one
*   gate), and its saturation voltage must stay under the 0.20 V left at a window end less the
*   switch's drop, at ss (0.665 V, 125 C). Denser units (5 uA a fin) matched better over seeds
*   but lost 12 to 18% at the window's ends at ss; these (NMOS 2.5 uA a fin, PMOS 1.25) keep
*   |Iup - Idn| / Icp under 8% at both ends at ss (pump bench), at moderate inversion.
* Drives alike (RV-2): every switch gate is driven from one detector output through a
*   transmission gate held on by en, into the same 32-fin slvt switch gate, with a 1-fin keeper:
*   gpo = upb, gpd = up (PMOS source switches), gno = dn, gnm = dnb (NMOS sink switches). No
*   enable stack on either side. en = 0 opens the four gates; the keepers hold the vctrl switches
*   open and the vdum switches closed, so both currents go to vdum and the open vctrl switches
*   see only the OTA's offset (leakage 0.05 nA at tt in the pump bench; plan: <= 2 nA).
.subckt cp up upb dn dnb en ib vctrl vdum vdd vss
* ib diode: 10 uA in, two units as the ten of each mirror device below (same density)
NB0a nbm0 ib vss vss nmos_rvt  l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ ib diode unit, 2 fins: 5 uA, as every NMOS unit
NB0b ib ib nbm0 vss nmos_slvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ slvt upper half: holds the rvt half's drain, high ro
NB1a nbm1 ib vss vss nmos_rvt  l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ ib diode unit, 2 fins: 5 uA, as every NMOS unit
NB1b ib ib nbm1 vss nmos_slvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ slvt upper half: holds the rvt half's drain, high ro
* NR: 5 x ib into the PMOS diode, ten units
NR0a nrm0 ib vss vss nmos_rvt  l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ copy unit, 2 fins: 5 uA, one tenth of 50 uA
NR0b pb ib nrm0 vss nmos_slvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ slvt upper half: holds the rvt half's drain, high ro
NR1a nrm1 ib vss vss nmos_rvt  l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ copy unit, 2 fins: 5 uA, one tenth of 50 uA
NR1b pb ib nrm1 vss nmos_slvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ slvt upper half: holds the rvt half's drain, high ro
NR2a nrm2 ib vss vss nmos_rvt  l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ copy unit, 2 fins: 5 uA, one tenth of 50 uA
NR2b pb ib nrm2 vss nmos_slvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ slvt upper half: holds the rvt half's drain, high ro
NR3a nrm3 ib vss vss nmos_rvt  l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ copy unit, 2 fins: 5 uA, one tenth of 50 uA
NR3b pb ib nrm3 vss nmos_slvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ slvt upper half: holds the rvt half's drain, high ro
NR4a nrm4 ib vss vss nmos_rvt  l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ copy unit, 2 fins: 5 uA, one tenth of 50 uA
NR4b pb ib nrm4 vss nmos_slvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ slvt upper half: holds the rvt half's drain, high ro
NR5a nrm5 ib vss vss nmos_rvt  l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ copy unit, 2 fins: 5 uA, one tenth of 50 uA
NR5b pb ib nrm5 vss nmos_slvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ slvt upper half: holds the rvt half's drain, high ro
NR6a nrm6 ib vss vss nmos_rvt  l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ copy unit, 2 fins: 5 uA, one tenth of 50 uA
NR6b pb ib nrm6 vss nmos_slvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ slvt upper half: holds the rvt half's drain, high ro
NR7a nrm7 ib vss vss nmos_rvt  l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ copy unit, 2 fins: 5 uA, one tenth of 50 uA
NR7b pb ib nrm7 vss nmos_slvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ slvt upper half: holds the rvt half's drain, high ro
NR8a nrm8 ib vss vss nmos_rvt  l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ copy unit, 2 fins: 5 uA, one tenth of 50 uA
NR8b pb ib nrm8 vss nmos_slvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ slvt upper half: holds the rvt half's drain, high ro
NR9a nrm9 ib vss vss nmos_rvt  l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ copy unit, 2 fins: 5 uA, one tenth of 50 uA
NR9b pb ib nrm9 vss nmos_slvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ slvt upper half: holds the rvt half's drain, high ro
* NPB: PMOS diode, 50 uA, ten units
NPB0a pbm0 pb vdd vdd pmos_rvt  l=20n nfin=4 delvtrand={mm*agauss(0,sigvt,1)}  $ PMOS diode unit, 4 fins: 5 uA, headroom at vdd - 0.2 V
NPB0b pb pb pbm0 vdd pmos_slvt l=20n nfin=4 delvtrand={mm*agauss(0,sigvt,1)}  $ slvt upper half: holds the rvt half's drain, high ro
NPB1a pbm1 pb vdd vdd pmos_rvt  l=20n nfin=4 delvtrand={mm*agauss(0,sigvt,1)}  $ PMOS diode unit, 4 fins: 5 uA, headroom at vdd - 0.2 V
NPB1b pb pb pbm1 vdd pmos_slvt l=20n nfin=4 delvtrand={mm*agauss(0,sigvt,1)}  $ slvt upper half: holds the rvt half's drain, high ro
NPB2a pbm2 pb vdd vdd pmos_rvt  l=20n nfin=4 delvtrand={mm*agauss(0,sigvt,1)}  $ PMOS diode unit, 4 fins: 5 uA, headroom at vdd - 0.2 V
NPB2b pb pb pbm2 vdd pmos_slvt l=20n nfin=4 delvtrand={mm*agauss(0,sigvt,1)}  $ slvt upper half: holds the rvt half's drain, high ro
NPB3a pbm3 pb vdd vdd pmos_rvt  l=20n nfin=4 delvtrand={mm*agauss(0,sigvt,1)}  $ PMOS diode unit, 4 fins: 5 uA, headroom at vdd - 0.2 V
NPB3b pb pb pbm3 vdd pmos_slvt l=20n nfin=4 delvtrand={mm*agauss(0,sigvt,1)}  $ slvt upper half: holds the rvt half's drain, high ro
NPB4a pbm4 pb vdd vdd pmos_rvt  l=20n nfin=4 delvtrand={mm*agauss(0,sigvt,1)}  $ PMOS diode unit, 4 fins: 5 uA, headroom at vdd - 0.2 V
NPB4b pb pb pbm4 vdd pmos_slvt l=20n nfin=4 delvtrand={mm*agauss(0,sigvt,1)}  $ slvt upper half: holds the rvt half's drain, high ro
NPB5a pbm5 pb vdd vdd pmos_rvt  l=20n nfin=4 delvtrand={mm*agauss(0,sigvt,1)}  $ PMOS diode unit, 4 fins: 5 uA, headroom at vdd - 0.2 V
NPB5b pb pb pbm5 vdd pmos_slvt l=20n nfin=4 delvtrand={mm*agauss(0,sigvt,1)}  $ slvt upper half: holds the rvt half's drain, high ro
NPB6a pbm6 pb vdd vdd pmos_rvt  l=20n nfin=4 delvtrand={mm*agauss(0,sigvt,1)}  $ PMOS diode unit, 4 fins: 5 uA, headroom at vdd - 0.2 V
NPB6b pb pb pbm6 vdd pmos_slvt l=20n nfin=4 delvtrand={mm*agauss(0,sigvt,1)}  $ slvt upper half: holds the rvt half's drain, high ro
NPB7a pbm7 pb vdd vdd pmos_rvt  l=20n nfin=4 delvtrand={mm*agauss(0,sigvt,1)}  $ PMOS diode unit, 4 fins: 5 uA, headroom at vdd - 0.2 V
NPB7b pb pb pbm7 vdd pmos_slvt l=20n nfin=4 delvtrand={mm*agauss(0,sigvt,1)}  $ slvt upper half: holds the rvt half's drain, high ro
NPB8a pbm8 pb vdd vdd pmos_rvt  l=20n nfin=4 delvtrand={mm*agauss(0,sigvt,1)}  $ PMOS diode unit, 4 fins: 5 uA, headroom at vdd - 0.2 V
NPB8b pb pb pbm8 vdd pmos_slvt l=20n nfin=4 delvtrand={mm*agauss(0,sigvt,1)}  $ slvt upper half: holds the rvt half's drain, high ro
NPB9a pbm9 pb vdd vdd pmos_rvt  l=20n nfin=4 delvtrand={mm*agauss(0,sigvt,1)}  $ PMOS diode unit, 4 fins: 5 uA, headroom at vdd - 0.2 V
NPB9b pb pb pbm9 vdd pmos_slvt l=20n nfin=4 delvtrand={mm*agauss(0,sigvt,1)}  $ slvt upper half: holds the rvt half's drain, high ro
* NS: the sink, 50 uA = 5 x ib, ten units as NR
NS0a snm0 ib vss vss nmos_rvt  l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ sink unit, 2 fins: 5 uA, as NR's units
NS0b sn ib snm0 vss nmos_slvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ slvt upper half: holds the rvt half's drain, high ro
NS1a snm1 ib vss vss nmos_rvt  l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ sink unit, 2 fins: 5 uA, as NR's units
NS1b sn ib snm1 vss nmos_slvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ slvt upper half: holds the rvt half's drain, high ro
NS2a snm2 ib vss vss nmos_rvt  l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ sink unit, 2 fins: 5 uA, as NR's units
NS2b sn ib snm2 vss nmos_slvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ slvt upper half: holds the rvt half's drain, high ro
NS3a snm3 ib vss vss nmos_rvt  l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ sink unit, 2 fins: 5 uA, as NR's units
NS3b sn ib snm3 vss nmos_slvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ slvt upper half: holds the rvt half's drain, high ro
NS4a snm4 ib vss vss nmos_rvt  l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ sink unit, 2 fins: 5 uA, as NR's units
NS4b sn ib snm4 vss nmos_slvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ slvt upper half: holds the rvt half's drain, high ro
NS5a snm5 ib vss vss nmos_rvt  l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ sink unit, 2 fins: 5 uA, as NR's units
NS5b sn ib snm5 vss nmos_slvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ slvt upper half: holds the rvt half's drain, high ro
NS6a snm6 ib vss vss nmos_rvt  l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ sink unit, 2 fins: 5 uA, as NR's units
NS6b sn ib snm6 vss nmos_slvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ slvt upper half: holds the rvt half's drain, high ro
NS7a snm7 ib vss vss nmos_rvt  l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ sink unit, 2 fins: 5 uA, as NR's units
NS7b sn ib snm7 vss nmos_slvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ slvt upper half: holds the rvt half's drain, high ro
NS8a snm8 ib vss vss nmos_rvt  l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ sink unit, 2 fins: 5 uA, as NR's units
NS8b sn ib snm8 vss nmos_slvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ slvt upper half: holds the rvt half's drain, high ro
NS9a snm9 ib vss vss nmos_rvt  l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ sink unit, 2 fins: 5 uA, as NR's units
NS9b sn ib snm9 vss nmos_slvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ slvt upper half: holds the rvt half's drain, high ro
* NPS: the source, 50 uA, 1:1 with NPB, ten units
NPS0a spm0 pb vdd vdd pmos_rvt  l=20n nfin=4 delvtrand={mm*agauss(0,sigvt,1)}  $ source unit, 4 fins: 5 uA, as NPB's units
NPS0b sp pb spm0 vdd pmos_slvt l=20n nfin=4 delvtrand={mm*agauss(0,sigvt,1)}  $ slvt upper half: holds the rvt half's drain, high ro
NPS1a spm1 pb vdd vdd pmos_rvt  l=20n nfin=4 delvtrand={mm*agauss(0,sigvt,1)}  $ source unit, 4 fins: 5 uA, as NPB's units
NPS1b sp pb spm1 vdd pmos_slvt l=20n nfin=4 delvtrand={mm*agauss(0,sigvt,1)}  $ slvt upper half: holds the rvt half's drain, high ro
NPS2a spm2 pb vdd vdd pmos_rvt  l=20n nfin=4 delvtrand={mm*agauss(0,sigvt,1)}  $ source unit, 4 fins: 5 uA, as NPB's units
NPS2b sp pb spm2 vdd pmos_slvt l=20n nfin=4 delvtrand={mm*agauss(0,sigvt,1)}  $ slvt upper half: holds the rvt half's drain, high ro
NPS3a spm3 pb vdd vdd pmos_rvt  l=20n nfin=4 delvtrand={mm*agauss(0,sigvt,1)}  $ source unit, 4 fins: 5 uA, as NPB's units
NPS3b sp pb spm3 vdd pmos_slvt l=20n nfin=4 delvtrand={mm*agauss(0,sigvt,1)}  $ slvt upper half: holds the rvt half's drain, high ro
NPS4a spm4 pb vdd vdd pmos_rvt  l=20n nfin=4 delvtrand={mm*agauss(0,sigvt,1)}  $ source unit, 4 fins: 5 uA, as NPB's units
NPS4b sp pb spm4 vdd pmos_slvt l=20n nfin=4 delvtrand={mm*agauss(0,sigvt,1)}  $ slvt upper half: holds the rvt half's drain, high ro
NPS5a spm5 pb vdd vdd pmos_rvt  l=20n nfin=4 delvtrand={mm*agauss(0,sigvt,1)}  $ source unit, 4 fins: 5 uA, as NPB's units
NPS5b sp pb spm5 vdd pmos_slvt l=20n nfin=4 delvtrand={mm*agauss(0,sigvt,1)}  $ slvt upper half: holds the rvt half's drain, high ro
NPS6a spm6 pb vdd vdd pmos_rvt  l=20n nfin=4 delvtrand={mm*agauss(0,sigvt,1)}  $ source unit, 4 fins: 5 uA, as NPB's units
NPS6b sp pb spm6 vdd pmos_slvt l=20n nfin=4 delvtrand={mm*agauss(0,sigvt,1)}  $ slvt upper half: holds the rvt half's drain, high ro
NPS7a spm7 pb vdd vdd pmos_rvt  l=20n nfin=4 delvtrand={mm*agauss(0,sigvt,1)}  $ source unit, 4 fins: 5 uA, as NPB's units
NPS7b sp pb spm7 vdd pmos_slvt l=20n nfin=4 delvtrand={mm*agauss(0,sigvt,1)}  $ slvt upper half: holds the rvt half's drain, high ro
NPS8a spm8 pb vdd vdd pmos_rvt  l=20n nfin=4 delvtrand={mm*agauss(0,sigvt,1)}  $ source unit, 4 fins: 5 uA, as NPB's units
NPS8b sp pb spm8 vdd pmos_slvt l=20n nfin=4 delvtrand={mm*agauss(0,sigvt,1)}  $ slvt upper half: holds the rvt half's drain, high ro
NPS9a spm9 pb vdd vdd pmos_rvt  l=20n nfin=4 delvtrand={mm*agauss(0,sigvt,1)}  $ source unit, 4 fins: 5 uA, as NPB's units
NPS9b sp pb spm9 vdd pmos_slvt l=20n nfin=4 delvtrand={mm*agauss(0,sigvt,1)}  $ slvt upper half: holds the rvt half's drain, high ro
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
Cw_nbm0 nbm0 vss {cwire*cscale}
Cw_nbm1 nbm1 vss {cwire*cscale}
Cw_nrm0 nrm0 vss {cwire*cscale}
Cw_nrm1 nrm1 vss {cwire*cscale}
Cw_nrm2 nrm2 vss {cwire*cscale}
Cw_nrm3 nrm3 vss {cwire*cscale}
Cw_nrm4 nrm4 vss {cwire*cscale}
Cw_nrm5 nrm5 vss {cwire*cscale}
Cw_nrm6 nrm6 vss {cwire*cscale}
Cw_nrm7 nrm7 vss {cwire*cscale}
Cw_nrm8 nrm8 vss {cwire*cscale}
Cw_nrm9 nrm9 vss {cwire*cscale}
Cw_pbm0 pbm0 vss {cwire*cscale}
Cw_pbm1 pbm1 vss {cwire*cscale}
Cw_pbm2 pbm2 vss {cwire*cscale}
Cw_pbm3 pbm3 vss {cwire*cscale}
Cw_pbm4 pbm4 vss {cwire*cscale}
Cw_pbm5 pbm5 vss {cwire*cscale}
Cw_pbm6 pbm6 vss {cwire*cscale}
Cw_pbm7 pbm7 vss {cwire*cscale}
Cw_pbm8 pbm8 vss {cwire*cscale}
Cw_pbm9 pbm9 vss {cwire*cscale}
Cw_snm0 snm0 vss {cwire*cscale}
Cw_snm1 snm1 vss {cwire*cscale}
Cw_snm2 snm2 vss {cwire*cscale}
Cw_snm3 snm3 vss {cwire*cscale}
Cw_snm4 snm4 vss {cwire*cscale}
Cw_snm5 snm5 vss {cwire*cscale}
Cw_snm6 snm6 vss {cwire*cscale}
Cw_snm7 snm7 vss {cwire*cscale}
Cw_snm8 snm8 vss {cwire*cscale}
Cw_snm9 snm9 vss {cwire*cscale}
Cw_spm0 spm0 vss {cwire*cscale}
Cw_spm1 spm1 vss {cwire*cscale}
Cw_spm2 spm2 vss {cwire*cscale}
Cw_spm3 spm3 vss {cwire*cscale}
Cw_spm4 spm4 vss {cwire*cscale}
Cw_spm5 spm5 vss {cwire*cscale}
Cw_spm6 spm6 vss {cwire*cscale}
Cw_spm7 spm7 vss {cwire*cscale}
Cw_spm8 spm8 vss {cwire*cscale}
Cw_spm9 spm9 vss {cwire*cscale}
.ends cp
