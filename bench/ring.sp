* ring bench: one band's frequency at one control voltage, ring loaded as in the core.
* Included by bench/pll.py (its band search) after the signoff header and netlist, with .param band bits b0..b4
* (0 or 1), vc (the control voltage) and tstop. Every ring node carries one lane buffer (20 fF) and one
* aux buffer; aux0 clocks a divider held in reset, aux1..aux4 drive dummy divider inputs; and
* every net carries the wire load it has in ip/bosring_core.sp. (Without them the ring ran 7.5%
* faster here than in the loop: 0.15 fF is some 7% of a ring node; Design failures, Ring and
* V-to-I.)
* rshunt, itl1: the operating point at -40 C failed now and then ("Transient op failed"): nodes
* between off devices are left with almost no conductance, as the kit's devices (OSDI) take no gmin.
* rshunt puts 1 TOhm from every node to ground (0.7 pA at most, against the 0.5 nA leakage budgets
* of vctrl), and itl1 allows the operating point more iterations (Design failures, Simulator and
* benches).
.options rshunt=1e12 itl1=1000
Vdd   vdd   0 {vdd}
Iib   vdd   ibias 10u
Vctrl vctrl 0 {vc}
Ven   en    0 pwl(0 0 100p 0 120p {vdd})
Vb0   b0    0 {b0*vdd}
Vb1   b1    0 {b1*vdd}
Vb2   b2    0 {b2*vdd}
Vb3   b3    0 {b3*vdd}
Vb4   b4    0 {b4*vdd}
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
.tran 2p {tstop} 0 2p
* f = 4 / (t2 - t1): four periods of the lane phase ph0, from its 2nd rising edge
.meas tran t1 when v(ph0)={vdd/2} rise=2
.meas tran t2 when v(ph0)={vdd/2} rise=6
.control
run
let tend = tran1.time[length(tran1.time)-1]
echo "t_end = $&tend"
rusage all
* quit: in batch mode ngspice would run the .tran card a second time after this block
quit
.endc
.end
