* settle deck: the locked loop's static phase error, the pump side on transistors
* The detector, window flop, lost-reference flop, pump, OTA, filter, vmid (off) and bias are the
* core's leaves, connected as in ip/bosring_core.sp. The ring, its buffers and the divider are
* ip/behav/ringdiv_b.sp, fitted at the corner by bench/settle.py, and fb leaves them through the
* transistor divider's own output stage (fb_stage, written by bench/settle.py from div16).
* Of the V-to-I only its load on vctrl counts here: vtoi_input is its transconductor, the diode and
* resistor that hold that device's drain and source, and their wires, written by bench/settle.py
* from vtoi. Its ib pin is left to the bias block's own copy device and wire.
* Parameters from bench/settle.py: f0 v0 kvco u0 tfy4 fref trel tlock tstop tstep tmax.

* sources
.options rshunt=1e12 itl1=1000
Vdd     vdd     0 {vdd}
Iibias  vdd     ibias 10u
Vref    ref     0 pulse(0 {vdd} 0.5n 20p 20p {0.5/fref-20p} {1/fref})
Vpfdrst pfd_rst 0 pwl(0 {vdd} {trel} {vdd} {trel+20p} 0)
Vcpen   cp_en   0 {vdd}
Vlock   lock    0 pwl(0 0 {tlock} 0 {tlock+20p} {vdd})
Vforce  force_mid 0 0

* core: the pump side as in ip/bosring_core.sp
Xbias ibias ib_cp ib_ota ib_vtoi vdd 0 bias
Xpfd  ref fb pfd_rst up upb dn dnb vdd 0 pfd
Xpdw  up dn pfd_rst pd_wide vdd 0 pdwide
Xrl   q4 dn lock cp_en en_cp ref_lost vdd 0 reflost
Xcp   up upb dn dnb en_cp ib_cp vctrl vdum vdd 0 cp
Xota  vctrl vdum vdum vdd ib_ota vdd 0 ota
Xlpf  vctrl 0 lpf
Xvmid force_mid vctrl vdd 0 vmid
Xvtoi vctrl vdd 0 vtoi_input

* ring, buffers and divider, behavioural; the divider's output stage on transistors
Xosc  vctrl y4 vdd 0 ringdiv_b f0={f0} v0={v0} kvco={kvco} u0={u0} tf={tfy4}
Xfbo  y4 fb vdd 0 fb_stage
* the divider's q4, the lost-reference flop's clock (ip/div16.sp): high for the first half of each
* feedback cycle of the oscillator's phase u (fb the first quarter), 20 ps 80-20 % edges
.param kq4={1.386/(6.2832*f0/16*20p)}
Bq4   q4 0 V = v(vdd)*(0.5 + 0.5*tanh(kq4*cos(6.2832*(v(xosc.u) - 0.25))))

* loads: the logic's inputs and every local net's wire
Cfb_logic fb 0 {2f*cscale}
Cpdw_logic pd_wide 0 {1f*cscale}
Crl_logic ref_lost 0 {1f*cscale}
Cw_ib_cp ib_cp 0 {cwire*cscale}
Cw_ib_ota ib_ota 0 {cwire*cscale}
Cw_ib_vtoi ib_vtoi 0 {cwire*cscale}
Cw_up up 0 {cwire*cscale}
Cw_upb upb 0 {cwire*cscale}
Cw_dn dn 0 {cwire*cscale}
Cw_dnb dnb 0 {cwire*cscale}
Cw_vdum vdum 0 {cwire*cscale}
Cw_vctrl vctrl 0 {cwire*cscale}
Cw_fb fb 0 {cwire*cscale}
Cw_q4 q4 0 {cwire*cscale}
Cw_pd_wide pd_wide 0 {cwire*cscale}
Cw_en_cp en_cp 0 {cwire*cscale}
Cw_lock lock 0 {cwire*cscale}
Cw_ref_lost ref_lost 0 {cwire*cscale}

.save v(ref) v(fb) v(vctrl) v(y4) v(ref_lost) v(pd_wide)
.tran {tstep} {tstop} 0 {tmax}

* control: bench/settle.py runs this deck in ngspice's pipe mode, in segments, until settled
.end
