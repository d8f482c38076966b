* loop bench: the whole transistor loop (ip/bosring_core.sp) at one reference frequency.
* Included by bench/pll.py after the signoff header and netlist and ip/bosring_core.sp, with
* .param b0..b4 (the band, from the script's own ring measurement at this corner), fref, tring,
* trel, tstop and tstep, and an .ic line that charges C1 and C2 to the script's locked vctrl.
* Until the logic drives the core (d_cosim), the controls come from ideal sources:
*   0 .. tring: the ring stopped (ring_en low), the divider in reset, the detector in reset, the
*     pump off; the filter holds the .ic charge (force_mid low: vmid off, the start is the
*     locked state's, not mid-rail's).
*   tring: ring_en rises and div_rst falls together (the design review's DR-4), so the first
*     rising fb edge comes a fixed delay D after tring; the script sets tring so that it lands on
*     the reference edge after trel.
*   trel: pfd_rst falls and cp_en rises together, 40 ps after a reference rising edge (a flop's
*     clock-to-output), so the first comparison pairs the first fb edge with the next one.
*   The script's open-loop run sets trel beyond tstop: the ring and divider run, the pump stays off.
*   fast low throughout: the V-to-I's fast start (RV-18) is for power-up, and this start is the
*   locked state's, the V-to-I settled. lock and ref_lost (RV-17) are left open here (rshunt).
* fb carries the logic's input load (one clock-tree buffer's input and its route, 2 fF).
* rshunt, itl1: the operating point at -40 C failed now and then ("Transient op failed"): nodes
* between off devices are left with almost no conductance, as the kit's devices (OSDI) take no gmin.
* rshunt puts 1 TOhm from every node to ground (0.7 pA at most, against the 0.5 nA leakage budgets
* of vctrl), and itl1 allows the operating point more iterations (Design failures, Simulator and
* benches).
* abstol and vntol are 0.1 nA and 0.1 mV, not 1 pA and 1 uV, to save Newton iterations: at the
* defaults the pA currents of the ideal sources that drive only gates held each time point to
* extra iterations. The loop deck takes 20% fewer at tt and ff, and its comparisons move 0.03 ps
* at tt and 0.4 ps at ff, less than a 1.96 ps step moves them there (0.6 ps). The open-loop ring
* moves 1 to 6 ppm. reltol stays at its default.
.options rshunt=1e12 itl1=1000 abstol=1e-10 vntol=1e-4
Vdd     vdd     0 {vdd}
Iibias  vdd     ibias 10u
Vref    ref     0 pulse(0 {vdd} 0.5n 20p 20p {0.5/fref-20p} {1/fref})
Vb0     b0      0 {b0*vdd}
Vb1     b1      0 {b1*vdd}
Vb2     b2      0 {b2*vdd}
Vb3     b3      0 {b3*vdd}
Vb4     b4      0 {b4*vdd}
Vforce  force_mid 0 0
Vpfdrst pfd_rst 0 pwl(0 {vdd} {trel} {vdd} {trel+20p} 0)
Vcpen   cp_en   0 pwl(0 0 {trel} 0 {trel+20p} {vdd})
Vdivrst div_rst 0 pwl(0 {vdd} {tring} {vdd} {tring+20p} 0)
Vringen ring_en 0 pwl(0 0 {tring} 0 {tring+20p} {vdd})
* fast and lock tied low, ref_lost to a node of its own: the controls here are ideal and no
* reference is lost, so the lost-reference flop stays cleared (en_cp = cp_en); the V-to-I's fast
* start is off, as after FORCE (the start is the locked state's operating point)
Vfast   fast    0 0
Vlock   lock    0 0
Xcore ref ibias b0 b1 b2 b3 b4 cp_en pfd_rst force_mid ring_en div_rst ph0 ph1 ph2 ph3 ph4 fb vctrl
+ pd_wide fast lock ref_lost vdd 0 bosring_core
Cfb_logic fb 0 {2f*cscale}
.save v(ref) v(fb) v(vctrl) i(Vdd) i(Iibias) v(ph0)
.tran {tstep} {tstop} 0 {tstep}
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
let tend = tran1.time[length(tran1.time)-1]
echo "t_end = $&tend"
wrdata loop.dat v(ref) v(fb) v(vctrl) i(Vdd) v(ph0)
rusage all
.endc
.end
