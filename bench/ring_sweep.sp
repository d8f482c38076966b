* ring sweep: every band's frequency at several control voltages, in one transient.
* The circuit is bench/ring.sp's, card for card (bench/ring.py checks that they match), less its
* fixed Vctrl and Vb0..Vb4: bench/ring.py writes those as PWL sources that step the band and the
* control voltage from one segment to the next, with a .meas pair for each segment, and sets
* tstop. One operating point and one ring start serve all the segments.
* After a step (20 ps ramp) the V-to-I's and the ring's bias nodes (pbias, nbias) are within
* 0.1 mV in 100 ps and the fixed mirrors' gate lines (3.5 kHz, 780 Hz) do not move; the leg drains take longer:
* after a jump from band 0 to 27 (tt, 25 C) the first 4 periods measured from 110 ps on ran
* 140 ppm fast, from 200 ps on 30 ppm, near the 2 ps step's own scatter. Each segment's
* measure starts 200 ps after its ramp. After a band step that flips four or five bits (15 to 16
* at tt, 25 C) periods ran 0.22% slow from 240 ps and 0.02% from 460 ps, so the ring bench waits
* 500 ps there and after the ring's start.
* rshunt, itl1: as in bench/ring.sp (operating point at -40 C).
.options rshunt=1e12 itl1=1000
Vdd   vdd   0 {vdd}
Iib   vdd   ibias 10u
Ven   en    0 pwl(0 0 100p 0 120p {vdd})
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
* the same 2 ps maximum step as bench/ring.sp, so both decks see the same ring
.tran 2p {tstop} 0 2p
.control
run
let tend = tran1.time[length(tran1.time)-1]
echo "t_end = $&tend"
* quit here: in batch mode ngspice would otherwise run the .tran a second time after .control
quit
.endc
.end
