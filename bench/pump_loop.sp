* pump loop deck: the transistor detector, pump, OTA, filter, vmid (held off) and bias, closed
* around the behavioural oscillator and divider (ip/behav) with the ring's measured gain.
* Included by bench/pump.py after the signoff header and netlist (cells pfd cp ota lpf vmid bias)
* and ip/behav/vco.sp and ip/behav/div16.sp, with .param f0 (N fref), v0 (the ring's vctrl for
* N fref at this corner and temperature), kvco (the ring's gain there), fref, tring, trel,
* tstop, and an .ic line that charges C1 and C2 to v0: the loop starts at its locked frequency.
*   0 .. tring: oscillator stopped, divider, detector in reset, pump off (filter holds the .ic).
*   tring: oscillator on and divider released together; bench/pump.py sets tring so that the
*     first rising fb edge meets the reference edge after trel.
*   trel: pfd_rst falls and cp_en rises, 40 ps after a reference rising edge (as from a flop).
* fb carries the logic's 2 fF as in bench/loop.sp; every local net its wire load as in the core.
.options rshunt=1e12 itl1=1000
Vdd     vdd     0 {vdd}
Iibias  vdd     ibias 10u
Vref    ref     0 pulse(0 {vdd} 0.5n 20p 20p {0.5/fref-20p} {1/fref})
Vpfdrst pfd_rst 0 pwl(0 {vdd} {trel} {vdd} {trel+20p} 0)
Vcpen   cp_en   0 pwl(0 0 {trel} 0 {trel+20p} {vdd})
Vdivrst div_rst 0 pwl(0 {vdd} {tring} {vdd} {tring+20p} 0)
Vringen ring_en 0 pwl(0 0 {tring} 0 {tring+20p} {vdd})
Xbias ibias ib_cp ib_ota ib_vtoi vdd 0 bias
Vvtoi ib_vtoi 0 {vdd/2}   $ the V-to-I's diode stands in for the ring side, as in bench/ring_sweep.sp
Xpfd  ref fb pfd_rst up upb dn dnb vdd 0 pfd
Xcp   up upb dn dnb cp_en ib_cp vctrl vdum vdd 0 cp
Xota  vctrl vdum vdum vdd ib_ota vdd 0 ota
Xlpf  vctrl 0 lpf
Xvmid 0 vctrl vdd 0 vmid
Xvco  vctrl ring_en clk vdd 0 vco_b f0={f0} v0={v0} kvco={kvco}
Xdiv  clk div_rst fb vdd 0 div16_b
Cfb_logic fb 0 {2f*cscale}   $ the logic's fb input, as in bench/loop.sp
Cw_ib_cp ib_cp 0 {cwire*cscale}
Cw_ib_ota ib_ota 0 {cwire*cscale}
Cw_up up 0 {cwire*cscale}
Cw_upb upb 0 {cwire*cscale}
Cw_dn dn 0 {cwire*cscale}
Cw_dnb dnb 0 {cwire*cscale}
Cw_vdum vdum 0 {cwire*cscale}
Cw_vctrl vctrl 0 {cwire*cscale}
Cw_fb fb 0 {cwire*cscale}
.save v(ref) v(fb) v(vctrl)
.tran 2p {tstop} 0 2p
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
let tend = tran1.time[length(tran1.time)-1]
echo "t_end = $&tend"
wrdata pump_loop.dat v(ref) v(fb) v(vctrl)
rusage all
quit
.endc
.end
