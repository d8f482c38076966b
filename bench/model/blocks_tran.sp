* model bench, transient: the detector's reset pulse and the divider's delay
* P: the detector drives its window flop, the lost-reference flop and a pump whose vctrl and vdum
*    sit at vdd/2, with its bias block, as ip/bosring_core.sp connects them (lock and cp_en high,
*    as in a locked loop; the pump's en from the lost-reference flop); ref and fb are the same
*    250 MHz square (0 to vdd, 20 ps edges, the reference's): at zero phase both outputs rise
*    together and the reset pulse is the time both are high, at vdd/2, on the second comparison
*    (5 ns). The model's T_RST (model/pfd.sv) is that overlap.
* D: the divider clocked through its aux buffer, as in the core, from an ideal 4 GHz trapezoid
*    (25 ps edges) that stands in for ring node n0; fb carries its wire and the logic's 2 fF.
*    rst falls at 1.0125 ns, 50 ps before a trapezoid edge (70 ps before it reaches the divider,
*    past its 20 ps recovery, ip/div16.sp), so that edge is the divider's edge 1; the first
*    rising fb edge follows edge 16 by the divider's delay, the model's T_DIV (model/div16.sv:
*    its clock is ring node n0).
* noopiter: the operating point's plain Newton steps failed at tt and ss (-40, 125 C) before gmin
* stepping; starting there took 16 s of one core where 20.5 (every measure alike to 6 digits)
.options rshunt=1e12 itl1=1000 noopiter
Vdd   vdd 0 {vdd}
Vhi   hi  0 {vdd}
Vmid  mid 0 {vdd/2}
Vmidb midb 0 {vdd/2}
* P
Vrst  prst 0 pwl(0 {vdd} 0.5n {vdd} 0.52n 0)
Vref  ref 0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)
Vfbp  fbp 0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)
* lock rises after the first dn pulse, while fb is high, so the lost-reference flop starts clear
VlkP  lockP 0 pwl(0 0 2n 0 2.02n {vdd})
XpP   ref fbp prst up upb dn dnb vdd 0 pfd
XwP   up dn prst pdwP vdd 0 pdwide
XrP   fbp dn lockP hi encpP lostP vdd 0 reflost
IbP   vdd ibiasP 10u
XbP   ibiasP ibcpP midb midb vdd 0 bias
XcpP  up upb dn dnb encpP ibcpP mid mid vdd 0 cp
* D
Vck   ck 0 pulse(0 {vdd} 50p 25p 25p 100p 250p)
Vdrst drst 0 pwl(0 {vdd} 1.0025n {vdd} 1.0225n 0)
XaD   ck aux0 vdd 0 phase_buf
XdD   aux0 drst fb q4 vdd 0 div16
Cfb_logic fb 0 {2f*cscale}
Cw_up   up   0 {cwire*cscale}
Cw_upb  upb  0 {cwire*cscale}
Cw_dn   dn   0 {cwire*cscale}
Cw_dnb  dnb  0 {cwire*cscale}
Cw_ibcpP ibcpP 0 {cwire*cscale}
Cw_pdwP  pdwP  0 {cwire*cscale}
Cw_encpP encpP 0 {cwire*cscale}
Cw_lockP lockP 0 {cwire*cscale}
Cw_lostP lostP 0 {cwire*cscale}
Cw_aux0 aux0 0 {cwire*cscale}
Cw_fb   fb   0 {cwire*cscale}
* 1.5 ps: the divider's design deck at ff aborts at 2 ps on its fastest clock (Design failures).
* 5.5 ns: the reset pulse ends by 5.25 ns (up and dn rise near 5.04 ns, and the driver takes a
* pulse under 200 ps) and fb's first edge by 5.1 ns (edge 16 near 4.82 ns, a delay under 250 ps)
.tran 1.5p 5.5n 0 1.5p
.meas tran upr  when v(up)={vdd/2} rise=1 from=4.5n
.meas tran upf  when v(up)={vdd/2} fall=1 from=4.5n
.meas tran dnr  when v(dn)={vdd/2} rise=1 from=4.5n
.meas tran dnf  when v(dn)={vdd/2} fall=1 from=4.5n
.meas tran drst when v(drst)={vdd/2} fall=1
.meas tran ck16 when v(aux0)={vdd/2} rise=16 td=1.0125n
.meas tran fb1  when v(fb)={vdd/2} rise=1 td=1.0125n
.meas tran encp min v(encpP) from=2.1n to=5.5n
.control
run
let tend = time[length(time)-1]
echo "t_end = $&tend"
quit
.endc
.end
