ring restart: en rising (50 %) to aux0's first rising edge (50 %), band 7, vctrl 0.373 V
* The ring stopped (en low), its bias running, loaded as in ip/bosring_core.sp; en rises in 20 ps
* at 400 ps. Prints the delay (ten, ta1) and the period (ta2, ta3, the 3rd and 5th rising edges):
* restart = ta1 - ten, first = restart / period, the ring's part of the first comparison after a
* restart (ip/ring.sp, header). Run: bench/blocks/run.sh bench/blocks/ring_restart.sp CORNER
.options rshunt=1e12 itl1=1000
Vdd   vdd   0 {vdd}
Iib   vdd   ibias 10u
Vctrl vctrl 0 0.373
Ven   en    0 pwl(0 0 400p 0 420p {vdd})
Vb0   b0    0 {vdd}
Vb1   b1    0 {vdd}
Vb2   b2    0 {vdd}
Vb3   b3    0 0
Vb4   b4    0 0
Vrst  drst  0 {vdd}
Xbias ibias ib_cp ib_ota ib_vtoi vdd 0 bias
Vcp   ib_cp  0 {vdd/2}
Vota  ib_ota 0 {vdd/2}
* fast tied low (0): the deck starts from an operating point, the V-to-I settled (RV-18)
Xvtoi vctrl b0 b1 b2 b3 b4 ib_vtoi 0 pbias nbias vdd 0 vtoi
Xring pbias nbias en n0 n1 n2 n3 n4 vdd 0 ring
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
.tran 1p 2.2n 0 1p
.meas tran ten when v(en)={vdd/2} rise=1
.meas tran ta1 when v(aux0)={vdd/2} rise=1 td=400p
.meas tran ta2 when v(aux0)={vdd/2} rise=3 td=400p
.meas tran ta3 when v(aux0)={vdd/2} rise=5 td=400p
.control
run
quit
.endc
.end
