* cp: current-steering charge pump, Icp = 50 uA, tristate output.
* Ports: up upb dn dnb en ib vctrl vdum vdd vss
*   Icp = 5 x ib (10 uA in): both sources always flow; up = 1 steers the PMOS source to vctrl,
*   else to vdum; dn = 1 steers the NMOS sink to vctrl, else to vdum. The OTA holds vdum at
*   vctrl, so a source sees the same drain voltage whichever way it is steered.
*   Sources stacked two high as self-cascodes (rvt below, slvt above, one gate): the slvt device
*   holds the rvt one at a few tens of mV, so the pair saturates at about 0.15 V and its current
*   moves < 3% between 0.2 V and 0.5 V of drain voltage (one 20 nm device: about 8%).
*     Iup - Idn ~ Icp (dV / (Icp ro_stack)); dV = vctrl - (window centre) <= 0.14 V.
*   Low overdrive (8 fins at 10 uA, 40 at 50 uA) keeps the saturation voltage under the 0.2 V
*   left at each end of the control window.
*   The PMOS switches take inverted drive: inverters on up and upb whose far rails are
*   NOT en and en. The NMOS switches take dn, dnb through transmission gates of the same
*   delay, gated by en. en = 0 opens both vctrl switches and steers both currents to vdum, so
*   the open switches see only the OTA's offset across them (leakage < 2 nA).
.subckt cp up upb dn dnb en ib vctrl vdum vdd vss
* bias: 10 uA in at ib
NB1  nbm ib  vss vss nmos_rvt  l=20n nfin=16 delvtrand={mm*agauss(0,sigvt,1)}  $ ib diode, lower half of the
NB2  ib  ib  nbm vss nmos_slvt l=20n nfin=16 delvtrand={mm*agauss(0,sigvt,1)}  $ self-cascode: 1.25 uA/fin, near weak inversion
NR1  nrm ib  vss vss nmos_rvt  l=20n nfin=16 delvtrand={mm*agauss(0,sigvt,1)}  $ copies 10 uA into the PMOS diode
NR2  pb  ib  nrm vss nmos_slvt l=20n nfin=16 delvtrand={mm*agauss(0,sigvt,1)}  $ (drain at vdd - Vsg, saturated)
NPB1 pbm pb  vdd vdd pmos_rvt  l=20n nfin=16 delvtrand={mm*agauss(0,sigvt,1)}  $ PMOS diode, 16 fins: PMOS is weaker,
NPB2 pb  pb  pbm vdd pmos_slvt l=20n nfin=16 delvtrand={mm*agauss(0,sigvt,1)}  $ twice the fins for the same headroom
* sources, 5 x the diodes
NS1  snm ib  vss vss nmos_rvt  l=20n nfin=80 delvtrand={mm*agauss(0,sigvt,1)}  $ sink 50 uA = 5 x NB1 (40 fins)
NS2  sn  ib  snm vss nmos_slvt l=20n nfin=80 delvtrand={mm*agauss(0,sigvt,1)}  $ cascode half: ro x gm
NPS1 spm pb  vdd vdd pmos_rvt  l=20n nfin=80 delvtrand={mm*agauss(0,sigvt,1)}  $ source 50 uA = 5 x NPB1 (80 fins)
NPS2 sp  pb  spm vdd pmos_slvt l=20n nfin=80 delvtrand={mm*agauss(0,sigvt,1)}  $ cascode half
* steering switches, slvt: still 50 uA at Vgs = 0.2 V (vctrl at the far end of the window)
NPo  vctrl gpo sp vdd pmos_slvt l=20n nfin=16 delvtrand={mm*agauss(0,sigvt,1)}  $ source to vctrl (up)
NPd  vdum  gpd sp vdd pmos_slvt l=20n nfin=16 delvtrand={mm*agauss(0,sigvt,1)}  $ source to vdum, same size
NNo  vctrl gno sn vss nmos_slvt l=20n nfin=8 delvtrand={mm*agauss(0,sigvt,1)}  $ sink from vctrl (dn)
NNd  vdum  gnm sn vss nmos_slvt l=20n nfin=8 delvtrand={mm*agauss(0,sigvt,1)}  $ sink from vdum, same size
* enable: en = 0 lifts the UP inverters' rails (no series stacks, so no node floats at DC)
NPe  enb en  vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ NOT en; its NMOS is the UP inverter's
NNe  enb en  vss vss nmos_rvt l=20n nfin=4 delvtrand={mm*agauss(0,sigvt,1)}  $ ground: 4 fins, < 1 ps added to the fall
* gpo = NOT up, pull-down returned to enb: en = 0 holds gpo high (vctrl source switch open)
NPu  gpo up  vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ the inverter on UP: switch off
NNu  gpo up  enb vss nmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ switch on, ~ one TG delay
* gpd = NOT upb, pull-up returned to en: en = 0 holds gpd low (vdum source switch closed)
NPv  gpd upb en  vdd pmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ the inverter on UPB, same size
NNv  gpd upb vss vss nmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ its NMOS half, same size as NPv
* gno = dn through a transmission gate (en); gnm = dnb likewise
NNt1 gno en  dn  vss nmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ TG on DN: delay of the inverter on UP
NPt1 gno enb dn  vdd pmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ PMOS half of the TG on DN, same size as NNt1
NNk1 gno enb vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ en = 0: vctrl sink switch open
NNt2 gnm en  dnb vss nmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ TG on DNB, same size
NPt2 gnm enb dnb vdd pmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ PMOS half of the TG on DNB, as NPt1
NPk2 gnm en  vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ en = 0: vdum sink switch closed
Cdum vdum vss {100f*cscale}  $ vdum reservoir: a 50 uA, 50 ps step moves it < 25 mV while the OTA catches up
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
Cw_gnd gnm vss {cwire*cscale}
.ends cp
