* settle bench, divider fit: the transistor divider's delay and its fb edge into the detector
* The divider is clocked through its aux buffer from an ideal 4 GHz trapezoid (25 ps edges) standing
* in for ring node n0. fb carries what it carries in the core: the detector's fb input, its wire
* and the logic's 2 fF; q4 the lost-reference flop's clock and its wire. rst falls 50 ps before a
* trapezoid edge, so that edge is edge 1 (as bench/blocks/div16_delay.sp).
.options rshunt=1e12 itl1=1000
Vdd   vdd  0 {vdd}
Vclk  p    0 pulse(0 {vdd} 50p 25p 25p 100p 250p)
Vrst  rst  0 pwl(0 {vdd} 1.0025n {vdd} 1.0225n 0)
Xa0   p aux0 vdd 0 phase_buf
Xdiv  aux0 rst fb q4 vdd 0 div16
Xpfd  0 fb vdd up upb dn dnb vdd 0 pfd
Xrl   q4 dn 0 0 en_cp ref_lost vdd 0 reflost
Cfb_logic fb 0 {2f*cscale}
Cw_aux0 aux0 0 {cwire*cscale}
Cw_fb fb 0 {cwire*cscale}
Cw_q4 q4 0 {cwire*cscale}
Cw_up up 0 {cwire*cscale}
Cw_upb upb 0 {cwire*cscale}
Cw_dn dn 0 {cwire*cscale}
Cw_dnb dnb 0 {cwire*cscale}
Cw_en_cp en_cp 0 {cwire*cscale}
Cw_ref_lost ref_lost 0 {cwire*cscale}
.tran 1.5p 6n 0 1.5p

* measures: edge 16 (near 4.83 ns), y4's fall and fb's rise after it
.meas tran ck16 when v(aux0)={vdd/2} rise=16 td=1.0125n
.meas tran ck17 when v(aux0)={vdd/2} rise=17 td=1.0125n
.meas tran y4f  when v(xdiv.y4)={vdd/2} fall=1 td=4.7n
.meas tran fbr  when v(fb)={vdd/2} rise=1 td=4.7n
.meas tran y4tf trig v(xdiv.y4) val={0.8*vdd} fall=1 td=4.7n targ v(xdiv.y4) val={0.2*vdd} fall=1 td=4.7n
.meas tran fbtr trig v(fb) val={0.2*vdd} rise=1 td=4.7n targ v(fb) val={0.8*vdd} rise=1 td=4.7n
.control
run
let tend = time[length(time)-1]
echo "t_end = $&tend"
quit
.endc
.end
