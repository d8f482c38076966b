* model bench, transient: the window flop's threshold
* The detector, its window flop, the lost-reference flop and the pump are connected as in
* ip/bosring_core.sp, with lock and cp_en high as in a locked loop. ref leads fb by d0 on the
* first cycle and by dstep more on each cycle after it (fb's period is tw + dstep), so up's pulses
* grow by dstep a cycle while dn's stay at the reset pulse. pd_wide starts at 0 (pfd_rst) and is
* read at the end of each cycle: the first cycle that sets it brackets the threshold with the one
* before it. bench/model/run.py reads up's widths and pd_wide from pdwide_tran.dat.
*
* Parameters (written by the driver): tw, d0, dstep, tstop.
Vdd   vdd 0 {vdd}
Vhi   hi  0 {vdd}
Vmid  mid 0 {vdd/2}
Vmidb midb 0 {vdd/2}
Vrst  prst 0 pwl(0 {vdd} 0.5n {vdd} 0.52n 0)
Vref  ref 0 pulse(0 {vdd} 1n 20p 20p {tw/2-20p} {tw})
Vfb   fb  0 pulse(0 {vdd} {1n+d0} 20p 20p {(tw+dstep)/2-20p} {tw+dstep})

* lock rises once the first dn pulse has ended, so the lost-reference flop's master already holds
* dn low when lock arms it
Vlock lock 0 pwl(0 0 {1n+d0+tw/4} 0 {1n+d0+tw/4+20p} {vdd})

Xpfd  ref fb prst up upb dn dnb vdd 0 pfd
Xpdw  up dn prst pd_wide vdd 0 pdwide
Xrl   fb dn lock hi en_cp ref_lost vdd 0 reflost
IbP   vdd ibias 10u
XbP   ibias ibcp midb midb vdd 0 bias
Xcp   up upb dn dnb en_cp ibcp mid mid vdd 0 cp
Cw_up   up   0 {cwire*cscale}
Cw_upb  upb  0 {cwire*cscale}
Cw_dn   dn   0 {cwire*cscale}
Cw_dnb  dnb  0 {cwire*cscale}
Cw_ibcp ibcp 0 {cwire*cscale}
Cw_fb   fb   0 {cwire*cscale}
Cw_pd_wide pd_wide 0 {cwire*cscale}
Cw_en_cp en_cp 0 {cwire*cscale}
Cw_lock lock 0 {cwire*cscale}
Cw_ref_lost ref_lost 0 {cwire*cscale}
.options rshunt=1e12 itl1=1000 noopiter

.tran 1.5p {tstop} 0 1.5p
.control
set wr_singlescale
set wr_vecnames
run
wrdata pdwide_tran.dat v(up) v(pd_wide) v(en_cp)
let tend = time[length(time)-1]
echo "t_end = $&tend"
quit
.endc
.end
