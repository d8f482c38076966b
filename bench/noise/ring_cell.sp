* ring cell for the jitter estimate: bench/ring_sweep.sp's circuit, card for card, less its enable
* source, with the ring's two bias ports moved to their own nets, pbias_r and nbias_r (model/jitter.py
* checks that the cards match). Each deck that includes it ties pbias_r and nbias_r: the ISF deck
* through E sources from the V-to-I's pbias and nbias (0 V, then small steps that give the ring's
* frequency sensitivity to each bias line), the cycle-noise deck to ideal sources at the bias
* points of the cycle, so that the V-to-I's noise stays out of the ring's share.
* Decks set vctrl, b0..b4 and en.
* rshunt, itl1: as in bench/ring_sweep.sp (operating point at -40 C).
.options rshunt=1e12 itl1=1000
Vdd   vdd   0 {vdd}
Iib   vdd   ibias 10u
Vrst  drst  0 {vdd}
Xbias ibias ib_cp ib_ota ib_vtoi vdd 0 bias
Vcp   ib_cp  0 {vdd/2}
Vota  ib_ota 0 {vdd/2}
* fast tied low (0): the deck starts from an operating point, the V-to-I settled (RV-18)
Xvtoi vctrl b0 b1 b2 b3 b4 ib_vtoi 0 pbias nbias vdd 0 vtoi
Xring pbias_r nbias_r en n0 n1 n2 n3 n4 vdd 0 ring
Xl0 n0 ph0 vdd 0 phase_buf
Xl1 n2 ph1 vdd 0 phase_buf
Xl2 n4 ph2 vdd 0 phase_buf
Xl3 n1 ph3 vdd 0 phase_buf
Xl4 n3 ph4 vdd 0 phase_buf
Cl0 ph0 0 {20f*cscale}
Cl1 ph1 0 {20f*cscale}
Cl2 ph2 0 {20f*cscale}
Cl3 ph3 0 {20f*cscale}
Cl4 ph4 0 {20f*cscale}
Xa0 n0 aux0 vdd 0 phase_buf
Xa1 n1 aux1 vdd 0 phase_buf
Xa2 n2 aux2 vdd 0 phase_buf
Xa3 n3 aux3 vdd 0 phase_buf
Xa4 n4 aux4 vdd 0 phase_buf
Xdiv aux0 drst fb q4 vdd 0 div16
Xd1 aux1 vdd 0 divload
Xd2 aux2 vdd 0 divload
Xd3 aux3 vdd 0 divload
Xd4 aux4 vdd 0 divload
Cw_ib_vtoi ib_vtoi 0 {cwire*cscale}
Cw_pbias pbias 0 {cwire*cscale}
Cw_nbias nbias 0 {cwire*cscale}
Cw_n0 n0 0 {cwire*cscale}
Cw_n1 n1 0 {cwire*cscale}
Cw_n2 n2 0 {cwire*cscale}
Cw_n3 n3 0 {cwire*cscale}
Cw_n4 n4 0 {cwire*cscale}
Cw_ph0 ph0 0 {cwire*cscale}
Cw_ph1 ph1 0 {cwire*cscale}
Cw_ph2 ph2 0 {cwire*cscale}
Cw_ph3 ph3 0 {cwire*cscale}
Cw_ph4 ph4 0 {cwire*cscale}
Cw_aux0 aux0 0 {cwire*cscale}
Cw_aux1 aux1 0 {cwire*cscale}
Cw_aux2 aux2 0 {cwire*cscale}
Cw_aux3 aux3 0 {cwire*cscale}
Cw_aux4 aux4 0 {cwire*cscale}
Cw_fb fb 0 {cwire*cscale}
Cfb_logic fb 0 {2f*cscale}   $ the logic's fb input, as in the loop deck
