* The whole core with its logic: ip/bosring_core.sp and bosring_ctrl (rtl/) in Verilator
* through d_cosim (bench/cosim/bosring_cosim.sv: one input vector, one output vector). The deck
* of the loop, step and wake benches (bench/pll.py), included after the signoff header and
* netlist and ip/bosring_core.sp, with .param
*   bi0..bi4  the band the script chose (cfg_loader writes it into CTRL with BAND_OVR)
*   fref      the reference, 250 MHz; its rising edges cross vdd/2 at 0.51 ns + k / fref
*   tshift    the reference's phase step: every edge from tshift on comes 50 ps later
*             (the step bench; the others put it past tstop)
*   sleep0    1: sleep held high from the start (RESET, STOP, STANDBY with the band kept: the
*             step and wake benches); 0: sleep low (the loop bench: FORCE, ALIGN, ACQUIRE)
*   twake     sleep falls here (sleep0 = 1)
*   tstop, tstep
* and, for the step and wake benches, an .ic line that charges C1 and C2. The cosim library's
* path is the script's: .model ctrl below takes it from the line `.param` cannot carry, so the
* script writes the model card itself (see bench/pll.py, COSIM_MODEL).
* Bridges: every delay, rise and fall set (XSPICE's defaults are 1 ns). The analog-to-digital
* bridges switch at vdd/2 and add up to one time step of jitter (under the 2 ps step); the logic's
* outputs leave d_cosim 10 ps after its clock edge and ramp in 20 ps, a flop's clock-to-output.
* rshunt, itl1, abstol, vntol: as the loop deck (bench/loop.sp; Design failures, Simulator and
* benches).
.options rshunt=1e12 itl1=1000 abstol=1e-10 vntol=1e-4
Vdd     vdd     0 {vdd}
Iibias  vdd     ibias 10u
* the reference: two alike square waves 50 ps apart; the product sees the first before tshift and
* the second from tshift on (tshift lies in a low half of both, so the switch makes no edge)
Vrefa   refa    0 pulse(0 {vdd} 0.5n 20p 20p {0.5/fref-20p} {1/fref})
Vrefb   refb    0 pulse(0 {vdd} 0.55n 20p 20p {0.5/fref-20p} {1/fref})
Bref    ref     0 v = time < tshift ? v(refa) : v(refb)
Vrstn   rstn_a  0 pwl(0 0 2n 0 2.02n {vdd})
Vsleep  sleep_a 0 pwl(0 {sleep0*vdd} {twake} {sleep0*vdd} {twake+20p} 0)
Vbi0    bi0_a   0 {bi0*vdd}
Vbi1    bi1_a   0 {bi1*vdd}
Vbi2    bi2_a   0 {bi2*vdd}
Vbi3    bi3_a   0 {bi3*vdd}
Vbi4    bi4_a   0 {bi4*vdd}
Aadc [ref rstn_a fb sleep_a pd_wide ref_lost bi4_a bi3_a bi2_a bi1_a bi0_a]
+    [d_ref d_rstn d_fb d_sleep d_pdw d_rlost d_bi4 d_bi3 d_bi2 d_bi1 d_bi0] to_logic
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
Actrl [d_ref d_rstn d_fb d_sleep d_pdw d_rlost d_bi4 d_bi3 d_bi2 d_bi1 d_bi0]
+     [d_b4 d_b3 d_b2 d_b1 d_b0 d_cpen d_pfdrst d_force d_fast d_ringen d_divrst d_lock d_fail] ctrl
* band[4], pfd_rst, force_mid, ring_en and div_rst come inverted (their reset value is 1, and digital nodes
* are 0 at the operating point: bench/cosim/bosring_cosim.sv); their bridge, to_core_n, ramps them
* as to_core does, and a B-source turns each back. A dac_bridge whose out_low lies above its
* out_high (the inverting bridge used before) steps its output in one time step instead of
* ramping: ring_en and div_rst reached the ring's enable buffer as steps, which started the ring
* 2 to 3 ps sooner than the 20 ps edge its model is fitted on (Design failures, Simulator and
* benches)
* vtoi_fast crosses plain (bench/cosim/bosring_cosim.sv) to fast_logic, where it is only observed:
* the core's fast is held low. The deck starts from a settled part's operating point, and the
* logic holds vtoi_fast for 384 reference cycles after reset (1.5 us at 250 MHz), longer than the
* whole deck, so driven here it would only short the settled filters for the whole run. The fast
* start is shown by its design deck (released at the logic's shortest, 1.371 us), the model
* bench's cold lock and the logic bench.
Adac  [d_b3 d_b2 d_b1 d_b0 d_cpen d_fast d_lock d_fail]
+     [b3 b2 b1 b0 cp_en fast_logic lock fail] to_core
Vfast fast 0 0
Adacn [d_b4 d_pfdrst d_force d_ringen d_divrst] [b4_c pfd_rst_c force_mid_c ring_en_c div_rst_c] to_core_n
.model to_core dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p)
.model to_core_n dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p)
Bb4_n     b4        0 v = vdd - v(b4_c)
Bpfdrst_n pfd_rst   0 v = vdd - v(pfd_rst_c)
Bforce_n  force_mid 0 v = vdd - v(force_mid_c)
Bringen_n ring_en   0 v = vdd - v(ring_en_c)
Bdivrst_n div_rst   0 v = vdd - v(div_rst_c)
* the core's lost-reference flop (ip/reflost.sp) takes the logic's lock and gives it ref_lost
* (design review RV-17); the V-to-I's fast (RV-18) is held low above
Xcore ref ibias b0 b1 b2 b3 b4 cp_en pfd_rst force_mid ring_en div_rst ph0 ph1 ph2 ph3 ph4 fb vctrl
+ pd_wide fast lock ref_lost vdd 0 bosring_core
* fb's input load in the logic: one clock-tree buffer's input and its route
Cfb_logic fb 0 {2f*cscale}
.save v(ref) v(fb) v(vctrl) i(Vdd) v(lock) v(cp_en) v(ring_en) v(pfd_rst) v(force_mid) v(div_rst)
+ v(fast_logic) v(b0) v(b1) v(b2) v(b3) v(b4) v(fail)
.tran {tstep} {tstop} 0 {tstep}
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
let tend = tran1.time[length(tran1.time)-1]
echo "t_end = $&tend"
wrdata core.dat v(ref) v(fb) v(vctrl) i(Vdd) v(lock) v(cp_en) v(ring_en) v(pfd_rst) v(force_mid) v(div_rst) v(b0) v(b1) v(b2) v(b3) v(b4) v(fail)
rusage all
.endc
.end
