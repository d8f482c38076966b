* loop-noise deck: the noise of the V-to-I and bias, of the pump and of the filter's R1, at the
* loop's DC operating point (vctrl held at its locked value by an ideal source, as the filter holds
* it; the band's bits set). model/jitter.py writes the .control block, which runs .noise three ways:
*  1. pump on (up = dn = 1, both sources steered into vctrl, as during the reset pulse):
*     the current noise into vctrl, v(icp_n), 1 V per A (cp with its mirrors and the bias's ib_cp);
*  2. V-to-I and bias: v(fm) = kn v(nbias) + kp v(pbias), the ring's frequency noise in Hz, with
*     kn, kp (Hz/V) the ring's sensitivity to its bias lines from the ISF transient; one output,
*     so the correlation of the two lines (pbias is copied from nbias) is kept;
*  3. pump off (up = dn = 0, both sources steered to vdum): the OTA's hold of vdum, v(vdum) - vctrl,
*     which each switching to vctrl samples onto the pump's inner nodes (see bench/noise/pulse.sp);
*  and the filter's R1 alone: v(vf), the second-order filter of the loop (the model's R1, C1, C2,
*  not ip/lpf.sp's, so that the estimate is of the loop it is asked about), with the pump open.
* The ring is stopped (en = 0): at DC it is the V-to-I's load, gates on pbias and nbias.
* The window flop and the lost-reference flop sit on up and dn as in ip/bosring_core.sp, lock and
* cp_en high and pfd_rst low, the pump's en from the flop; fb is held high, as while the pump
* conducts just after fb's rising edge.
*
* Parameters (written by the driver): b0v..b4v, vc, kn, kp, r1, c1, c2.
* Sources
Vdd   vdd   0 {vdd}
Iib   vdd   ibias 10u
Vb0 b0 0 {b0v*vdd}
Vb1 b1 0 {b1v*vdd}
Vb2 b2 0 {b2v*vdd}
Vb3 b3 0 {b3v*vdd}
Vb4 b4 0 {b4v*vdd}
Vvc   vctrl 0 {vc} ac 1       $ the filter holds vctrl; ac only names the .noise input
Vup   up    0 {vdd}           $ pump on: up = dn = 1 (the control block alters them for 3.)
Vupb  upb   0 0
Vdn   dn    0 {vdd}
Vdnb  dnb   0 0
Ven   cpen  0 {vdd}
Vlock lock  0 {vdd}
Vfb   fb    0 {vdd}
Vrst  rst   0 0
Vroff en    0 0               $ ring stopped
* Core
Xbias ibias ib_cp ib_ota ib_vtoi vdd 0 bias
Xpdw  up dn rst pd_wide vdd 0 pdwide
Xrl   fb dn lock cpen en_cp ref_lost vdd 0 reflost
Xcp   up upb dn dnb en_cp ib_cp vctrl vdum vdd 0 cp
Xota  vctrl vdum vdum vdd ib_ota vdd 0 ota
* fast tied low (0): the deck starts from an operating point, the V-to-I settled (RV-18)
Xvtoi vctrl b0 b1 b2 b3 b4 ib_vtoi 0 pbias nbias vdd 0 vtoi
Xring pbias nbias en n0 n1 n2 n3 n4 vdd 0 ring
Cw_ib_cp ib_cp 0 {cwire*cscale}
Cw_ib_ota ib_ota 0 {cwire*cscale}
Cw_ib_vtoi ib_vtoi 0 {cwire*cscale}
Cw_vdum vdum 0 {cwire*cscale}
Cw_pd_wide pd_wide 0 {cwire*cscale}
Cw_en_cp en_cp 0 {cwire*cscale}
Cw_ref_lost ref_lost 0 {cwire*cscale}
Cw_pbias pbias 0 {cwire*cscale}
Cw_nbias nbias 0 {cwire*cscale}
Cw_n0 n0 0 {cwire*cscale}
Cw_n1 n1 0 {cwire*cscale}
Cw_n2 n2 0 {cwire*cscale}
Cw_n3 n3 0 {cwire*cscale}
Cw_n4 n4 0 {cwire*cscale}
* the filter alone (ideal, as the model's loop); Rdc gives vf its DC path, noiseless
R1  vf  vfz {r1}
C1  vfz 0   {c1}
C2  vf  0   {c2}
Rdc vf  0   1e12 noisy=0
* Measures: the outputs of the three .noise runs
H1  icp_n 0 Vvc 1                          $ current out of vctrl into Vvc, 1 V per A
Rh1 icp_n 0 1e12 noisy=0
Bfm fm 0 v={kn}*v(nbias)+{kp}*v(pbias)     $ the ring's frequency deviation, Hz
Rfm fm 0 1e12 noisy=0
* .options: the operating point at -40 C (as bench/ring_sweep.sp); .noise needs sparse, not KLU;
* noopiter: each .noise's operating point went to gmin stepping after itl1's plain Newton steps
* failed, so it starts there (the spectra within 1e-7)
.options rshunt=1e12 itl1=1000 sparse noopiter
* the lost-reference flop's slave latch holds its state while fb is high, so the operating point
* is started at ref_lost = 0, the locked loop's state (model/jitter.py checks en_cp)
.nodeset v(xrl.s)=0 v(xrl.ref_lost)=0 v(xrl.sbar)={vdd}
