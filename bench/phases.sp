* phases bench: the five lane phases' spacing and duty at their 20 fF loads, one mismatch seed.
* The core's oscillator side as ip/bosring_core.sp connects it: bias, vtoi, ring, five lane
* buffers with their 20 fF loads, five aux buffers, the divider (running, as when locked) on aux0
* and divloads on aux1..aux4, every core net with its wire load. vctrl comes from an ideal source;
* the detector, pump, OTA, filter and vmid are not here (ib_cp and ib_ota end in fixed sources).
* bench/phases.py includes this deck after the signoff header and netlist, with `.option seed=K`
* before the header (ngspice keeps the first seed option it reads) and `.param mm=1` after it,
* and writes the PWL sources of vctrl and b0..b4 (one segment a point: the band and vctrl held,
* then stepped in 20 ps) and the .meas cards of each segment, and sets tstop.
* Parameters: vdd, cscale, cwire, mm, sigvt from the header; tstop from the driver.
* rshunt, itl1: as in bench/ring.sp (the operating point at -40 C; Design failures).
.options rshunt=1e12 itl1=1000
* The divider's five nodes with no DC path in its held reset: with drst high and the ring
* stopped (n0 high, so its clock aux0 is high), a1 (N1a, N2a), b1 (N6a, N3a) and a2..a4 (N1b..d,
* N2b..d) each sit between two off pmos. At ff, -40 C their leakage is under 1 pA, the 1 TOhm
* shunt's own current, and for some seeds the operating point found no value for them (every
* node NaN; Design failures, Simulator and benches). A part comes to this state from power-up
* with them discharged, and nothing drives them until the divider's clock runs: the operating
* point holds them at 0 V, and the transient lets them go at t = 0.
.ic v(xdiv.a1)=0 v(xdiv.b1)=0 v(xdiv.a2)=0 v(xdiv.a3)=0 v(xdiv.a4)=0
* ---- Sources ----
Vdd   vdd   0 {vdd}
Iib   vdd   ibias 10u
Ven   en    0 pwl(0 0 100p 0 120p {vdd})
* div_rst falls with ring_en, as on the logic's ALIGN edge: the divider runs as in a locked loop
Vrst  drst  0 pwl(0 {vdd} 100p {vdd} 120p 0)
Vcp   ib_cp  0 {vdd/2}
Vota  ib_ota 0 {vdd/2}
* ---- Core (ip/bosring_core.sp, less pfd, cp, ota, lpf, vmid) ----
Xbias ibias ib_cp ib_ota ib_vtoi vdd 0 bias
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
Cw_vctrl vctrl 0 {cwire*cscale}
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
* ---- Control ----
* the ring bench's 2 ps maximum step, so both benches see the same ring
.tran 2p {tstop} 0 2p
.control
run
let tend = tran1.time[length(tran1.time)-1]
echo "t_end = $&tend"
* quit here: in batch mode ngspice would otherwise run the .tran a second time after .control
quit
.endc
.end
