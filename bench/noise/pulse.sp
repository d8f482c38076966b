* pulse deck: the pump's on-time at lock and the charge it samples from the OTA, in one transient.
* The detector's two inputs are one reference (ref = fb: the loop locked, no phase error), so each
* cycle up and dn rise together and the reset ends both; the pump's both sources flow into vctrl
* (an ideal source at the locked vctrl) for that on-time. The window flop and the lost-reference
* flop load up and dn as in ip/bosring_core.sp, lock and cp_en high, the pump's en from the flop.
* From the third cycle the OTA's input is offset by dv from vctrl (Voff), so vdum sits dv above
* vctrl; the change of the charge into vctrl a cycle over dv is the capacitance whose charge each
* switching shares between vdum and vctrl: through it the OTA's noise on vdum reaches the loop
* (bench/noise/loop_noise.sp, 3.).
* Printed: ton_up, ton_dn (s, at vdd/2, second cycle), q2 and q4 (C into vctrl, second and fourth),
* en_min (V, the pump's en over the measured cycles).
* The second cycle is already settled: at tt the deck's earlier form, one cycle later throughout
* (5.5 cycles), gave the same on-times and charges to 6 digits.
*
* Parameters (written by the driver): vc, fref, dv, tstop (4.2 reference cycles).
* Sources
Vdd   vdd   0 {vdd}
Iib   vdd   ibias 10u
Vref  ref   0 pulse(0 {vdd} {0.5/fref} 20p 20p {0.5/fref-20p} {1/fref})   $ 20 ps edges, as in the loop deck
Vrst  rst   0 pwl(0 {vdd} {0.3/fref} {vdd} {0.3/fref+20p} 0)   $ detector held in reset at the operating point
Ven   cpen  0 {vdd}
Vlock lock  0 pwl(0 0 {0.75/fref} 0 {0.75/fref+20p} {vdd})   $ after the first dn pulse, while fb is high: the flop starts clear
Vvc   vctrl 0 {vc}
Voff  vo    vctrl pwl(0 0 {2.1/fref} 0 {2.1/fref+20p} {dv})   $ the OTA's input: vctrl, then vctrl + dv
* Core
Xbias ibias ib_cp ib_ota ib_vtoi vdd 0 bias
Xpfd  ref ref rst up upb dn dnb vdd 0 pfd
Xpdw  up dn rst pd_wide vdd 0 pdwide
Xrl   ref dn lock cpen en_cp ref_lost vdd 0 reflost
Xcp   up upb dn dnb en_cp ib_cp vctrl vdum vdd 0 cp
Xota  vo vdum vdum vdd ib_ota vdd 0 ota
Vvt   ib_vtoi 0 {vdd/2}
Cw_ib_cp ib_cp 0 {cwire*cscale}
Cw_ib_ota ib_ota 0 {cwire*cscale}
Cw_up up 0 {cwire*cscale}
Cw_upb upb 0 {cwire*cscale}
Cw_dn dn 0 {cwire*cscale}
Cw_dnb dnb 0 {cwire*cscale}
Cw_vdum vdum 0 {cwire*cscale}
Cw_pd_wide pd_wide 0 {cwire*cscale}
Cw_en_cp en_cp 0 {cwire*cscale}
Cw_lock lock 0 {cwire*cscale}
Cw_ref_lost ref_lost 0 {cwire*cscale}
* Measures: at the cycle's reference edge (n + 0.5) / fref
.meas tran ton_up trig v(up) val={vdd/2} rise=2 targ v(up) val={vdd/2} fall=2
.meas tran ton_dn trig v(dn) val={vdd/2} rise=2 targ v(dn) val={vdd/2} fall=2
.meas tran q2 integ i(Vvc) from={1.1/fref} to={2.1/fref}
.meas tran q4 integ i(Vvc) from={3.1/fref} to={4.1/fref}
.meas tran en_min min v(en_cp) from={1.1/fref} to={4.1/fref}
.options rshunt=1e12 itl1=1000
* Control
.tran 2p {tstop} 0 2p
.control
run
let tend = tran1.time[length(tran1.time)-1]
echo "t_end = $&tend"
quit
.endc
.end
