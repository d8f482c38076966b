* cp: current-steering charge pump, Icp = 50 uA, tristate output.
* Ports: up upb dn dnb en ib vctrl vdum vdd vss
*   Icp = 5 x ib (10 uA in): both sources always flow; up = 1 steers the PMOS source to vctrl,
*   else to vdum; dn = 1 steers the NMOS sink to vctrl, else to vdum. The OTA holds vdum at
*   vctrl, so a source sees the same drain voltage whichever way it is steered.
*   Sources stacked two high as self-cascodes (rvt below, slvt above, one gate): the slvt device
*   holds the rvt one's drain near 0.13 V, so the pair saturates at about 0.15 V (nearer 0.2 V
*   at ss) and its current moves < 3% between 0.2 V and 0.5 V of drain voltage (one 20 nm
*   device: about 8%).
*     Iup - Idn ~ Icp (dV / (Icp ro_stack)); dV = vctrl - (window centre) <= 0.15 V (0.17 V at ff).
*   Low overdrive (16 fins at 10 uA, 80 at 50 uA: 0.6 uA a fin, weak inversion, gm/I 29 per volt
*   at tt) keeps the saturation voltage under the 0.2 V left at each end of the control window,
*   less the switch's drop: at ss the stacks keep 0.15 to 0.16 V at the window's ends, where Iup
*   falls 5% and Idn 4% (47 uA across the window at tt, from 9.4 uA in).
*   The PMOS switches take inverted drive: inverters on up and upb whose far rails are
*   NOT en and en. The NMOS switches take dn, dnb through transmission gates gated by en, whose
*   delay with their load on dn matches: driven by the detector, gpo and gno cross vdd/2 within
*   0.3 ps at turn-on and 1.7 to 3.6 ps at turn-off over corners. en = 0 opens both vctrl
*   switches and steers both currents to vdum, so the open switches see only the OTA's offset
*   across them (leakage < 2 nA: 1.4 nA at ss in the design deck).
.subckt cp up upb dn dnb en ib vctrl vdum vdd vss
* bias: 10 uA in at ib
NB1  nbm ib  vss vss nmos_rvt  l=20n nfin=16 delvtrand={mm*agauss(0,sigvt,1)}  $ ib diode, lower half of the self-cascode: 16 fins,
NB2  ib  ib  nbm vss nmos_slvt l=20n nfin=16 delvtrand={mm*agauss(0,sigvt,1)}  $ 0.63 uA a fin, weak inversion: low saturation voltage
NR1  nrm ib  vss vss nmos_rvt  l=20n nfin=16 delvtrand={mm*agauss(0,sigvt,1)}  $ copies 10 uA into the PMOS diode
NR2  pb  ib  nrm vss nmos_slvt l=20n nfin=16 delvtrand={mm*agauss(0,sigvt,1)}  $ (drain at vdd - Vsg, saturated)
NPB1 pbm pb  vdd vdd pmos_rvt  l=20n nfin=16 delvtrand={mm*agauss(0,sigvt,1)}  $ PMOS diode, 16 fins as the NMOS one: 0.63 uA a fin,
NPB2 pb  pb  pbm vdd pmos_slvt l=20n nfin=16 delvtrand={mm*agauss(0,sigvt,1)}  $ near weak inversion (gm/I 24 per volt, tt): 0.2 V headroom at the top
* sources, 5 x the diodes
NS1  snm ib  vss vss nmos_rvt  l=20n nfin=80 delvtrand={mm*agauss(0,sigvt,1)}  $ sink 50 uA = 5 x NB1 (80 fins)
NS2  sn  ib  snm vss nmos_slvt l=20n nfin=80 delvtrand={mm*agauss(0,sigvt,1)}  $ cascode half: ro x gm
NPS1 spm pb  vdd vdd pmos_rvt  l=20n nfin=80 delvtrand={mm*agauss(0,sigvt,1)}  $ source 50 uA = 5 x NPB1 (80 fins)
NPS2 sp  pb  spm vdd pmos_slvt l=20n nfin=80 delvtrand={mm*agauss(0,sigvt,1)}  $ cascode half
* steering switches, slvt, sized for their drop at the window's near end (vctrl at vdd - 0.2 V for
* the PMOS, 0.2 V for the NMOS): 37 and 47 mV at ss; a 4-fin PMOS dropped 118 mV (Design
* failures, Pump side)
NPo  vctrl gpo sp vdd pmos_slvt l=20n nfin=16 delvtrand={mm*agauss(0,sigvt,1)}  $ source to vctrl (up): 16 fins, twice the NMOS's for a like drop
NPd  vdum  gpd sp vdd pmos_slvt l=20n nfin=16 delvtrand={mm*agauss(0,sigvt,1)}  $ source to vdum, same size
NNo  vctrl gno sn vss nmos_slvt l=20n nfin=8 delvtrand={mm*agauss(0,sigvt,1)}  $ sink from vctrl (dn): 8 fins
NNd  vdum  gnm sn vss nmos_slvt l=20n nfin=8 delvtrand={mm*agauss(0,sigvt,1)}  $ sink from vdum, same size
* enable: en = 0 lifts the UP inverters' rails (no series stacks, so no node floats at DC)
NPe  enb en  vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ NOT en; its NMOS is the UP inverter's
NNe  enb en  vss vss nmos_rvt l=20n nfin=4 delvtrand={mm*agauss(0,sigvt,1)}  $ ground: 4 fins, twice NNu's 2: adds 1.4 ps to gpo's fall (tt)
* gpo = NOT up, pull-down returned to enb: en = 0 holds gpo high (vctrl source switch open)
NPu  gpo up  vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ the inverter on UP: switch off
NNu  gpo up  enb vss nmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ switch on: gpo falls within 0.3 ps of gno's rise (detector-driven, tt)
* gpd = NOT upb, pull-up returned to en: en = 0 holds gpd low (vdum source switch closed)
NPv  gpd upb en  vdd pmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ the inverter on UPB, same size
NNv  gpd upb vss vss nmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ its NMOS half, same size as NPv
* gno = dn through a transmission gate (en); gnm = dnb likewise
NNt1 gno en  dn  vss nmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ TG on DN: with dn's load, the delay of the inverter on UP
NPt1 gno enb dn  vdd pmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ PMOS half of the TG on DN, same size as NNt1
NNk1 gno enb vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ en = 0: vctrl sink switch open
NNt2 gnm en  dnb vss nmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ TG on DNB, same size
NPt2 gnm enb dnb vdd pmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ PMOS half of the TG on DNB, as NPt1
NPk2 gnm en  vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ en = 0: vdum sink switch closed
Cdum vdum vss {100f*cscale}  $ vdum reservoir: a 50 uA, 50 ps step moves it <= 25 mV while the OTA catches up
Cw_nbm nbm vss {cwire*cscale}
Cw_nrm nrm vss {cwire*cscale}
Cw_pb  pb  vss {cwire*cscale}
Cw_pbm pbm vss {cwire*cscale}
Cw_snm snm vss {cwire*cscale}
Cw_sn  sn  vss {cwire*cscale}
Cw_spm spm vss {cwire*cscale}
Cw_sp  sp  vss {cwire*cscale}
Cw_enb enb vss {cwire*cscale}
Cw_gpo gpo vss {cwire*cscale}
Cw_gpd gpd vss {cwire*cscale}
Cw_gno gno vss {cwire*cscale}
Cw_gnm gnm vss {cwire*cscale}
.ends cp
