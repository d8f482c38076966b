power: the core's supply power by block at 4 GHz, buffers loaded, the loop closed near lock
* Run: python3 bench/blocks/power.py CORNER (it finds the band, the locked vctrl and the start,
* then runs this deck through bench/blocks/run.sh and prints the table); by hand, with the
* parameters the driver prints:
*   bench/blocks/run.sh bench/blocks/power.sp tt b0=1 b1=1 b2=1 b3=0 b4=0 vc0=0.372985
*     fref=2.5e+08 tring=4.535090e-09 trel=4.550000e-09 tavg=4.051000e-08 tstop=1.045100e-07
*     nph=240 nfb=14 tstep=1.97e-12 opstart=0
* opstart 0 to 7: the operating point's start, the sum of 1 (noopiter), 2 (gmin 1e-13; both as
* bench/spice.py's retries) and 4 (ngspice's sparse solver in place of KLU): at -40 C the
* operating point now and then fails from one start and not another (Design failures); the
* driver retries with the next. The transient's other settings are the same in every start.
* The leaves of ip/bosring_core.sp connected exactly as there (same nodes, the same wire load on
* every local net, the 20 fF lane loads), with fb's 2 fF logic load of the loop deck
* (bench/loop.sp); only the supply is split: every leaf has its own source at {vdd}, so each
* source's current is that leaf's own draw. Ideal sources make the split exact: the circuit is
* the core's. A net's wire load is charged by its driver, so it counts to the driver's supply
* (the lane loads to the lane buffers, the ring nodes' to the ring, fb's 2 fF to the divider);
* a mirror's output current counts to the leaf whose device draws it from vdd (bias's PMOS
* copies feed the pump and the OTA from bias's supply; bias's NMOS sink ib_vtoi takes its 10 uA
* from the V-to-I's supply). The ideal 10 uA ibias comes from its own source, the chip's
* reference, counted apart.
* The start, as the loop deck's: the controls from ideal sources, C1 and C2 charged by .ic to vc0
* (the locked vctrl of this corner, which the driver measures), force_mid low (vmid off);
*   0 .. tring: the ring stopped, the divider, the detector and its window flop in reset, the
*     pump off; tring: ring_en rises and div_rst falls together (DR-4), so the first rising fb
*     edge lands on the reference edge after trel (the driver sets tring from the open loop's
*     start-to-fb delay); trel: pfd_rst falls and cp_en rises, 40 ps after a reference edge.
*   trel past tstop: the open loop (the driver's band search and gain).
* Averaged over [tavg, tstop], whole reference periods (the reference crosses vdd/2 at
* 0.51 ns + k / fref): in the driver's closed-loop run the 16 periods from 40.51 to 104.51 ns,
* after the loop's first 8 comparisons (8.51 to 36.51 ns). Measures: each source's mean current
* and power, their sum, the ideal ibias's share and the whole; ph0's frequency over nph of its
* periods and fb's over nfb inside the window (240 and 14 in the closed-loop run: the window's
* first and last fb edges lie within picoseconds of its ends; nfb = 0 skips fb); vctrl at both
* ends of the window; the first rising fb edge after tring.
* Supplies: the ring; the five lane buffers; the five aux buffers; the divider; the four
* divloads; the V-to-I; the bias; the detector (pfd); its window flop (pdwide); the lost-reference
* flop (reflost); the pump; the OTA; vmid: thirteen sources, one for each leaf or row of alike
* leaves. lock is low, as in the loop deck: the lost-reference flop clocks on q4 and
* samples dn as it does while locked (lock only gates its output), and en_cp = cp_en.
* Exits 1 if the transient stops early or a measure fails.
* rshunt, itl1: as the loop deck (the operating point at -40 C; Design failures). klu: such a
* deck needed it for its operating point at tt (known here: power by block); at ff, -40 C this
* deck's once failed with KLU and converged with the sparse solver (opstart 4).
.option klu
.options rshunt=1e12 itl1=1000
.csparam tavg={tavg}
.csparam tstop={tstop}
.csparam tring={tring}
.csparam vhalf={vdd/2}
.csparam vsup={vdd}
.csparam ftarget={16*fref}
.csparam nph={nph}
.csparam nfb={nfb}
.csparam opstart={opstart}

* ---- Sources
* supplies, one a leaf or row of leaves, all at {vdd}
Vdd_ring vdd_ring 0 {vdd}
Vdd_lane vdd_lane 0 {vdd}
Vdd_aux  vdd_aux  0 {vdd}
Vdd_div  vdd_div  0 {vdd}
Vdd_dl   vdd_dl   0 {vdd}
Vdd_vtoi vdd_vtoi 0 {vdd}
Vdd_bias vdd_bias 0 {vdd}
Vdd_pfd  vdd_pfd  0 {vdd}
Vdd_pdw  vdd_pdw  0 {vdd}
Vdd_rl   vdd_rl   0 {vdd}
Vdd_cp   vdd_cp   0 {vdd}
Vdd_ota  vdd_ota  0 {vdd}
Vdd_vmid vdd_vmid 0 {vdd}
* the chip's reference current, from its own supply
Vdd_ref  vdd_ref  0 {vdd}
Iibias   vdd_ref  ibias 10u
* reference and controls (the logic's outputs), ideal, as bench/loop.sp
Vref    ref       0 pulse(0 {vdd} 0.5n 20p 20p {0.5/fref-20p} {1/fref})
Vb0     b0        0 {b0*vdd}
Vb1     b1        0 {b1*vdd}
Vb2     b2        0 {b2*vdd}
Vb3     b3        0 {b3*vdd}
Vb4     b4        0 {b4*vdd}
Vforce  force_mid 0 0
Vlock   lock      0 0
Vpfdrst pfd_rst   0 pwl(0 {vdd} {trel} {vdd} {trel+20p} 0)
Vcpen   cp_en     0 pwl(0 0 {trel} 0 {trel+20p} {vdd})
Vdivrst div_rst   0 pwl(0 {vdd} {tring} {vdd} {tring+20p} 0)
Vringen ring_en   0 pwl(0 0 {tring} 0 {tring+20p} {vdd})

* ---- Core: ip/bosring_core.sp's leaves and nets, each leaf on its own supply
Xbias ibias ib_cp ib_ota ib_vtoi vdd_bias 0 bias
Xpfd  ref fb pfd_rst up upb dn dnb vdd_pfd 0 pfd
Xpdw  up dn pfd_rst pd_wide vdd_pdw 0 pdwide
Xrl   q4 dn lock cp_en en_cp ref_lost vdd_rl 0 reflost
Xcp   up upb dn dnb en_cp ib_cp vctrl vdum vdd_cp 0 cp
* the OTA's en is tied to vdd in the core: here to the OTA's own supply (a gate: no current)
Xota  vctrl vdum vdum vdd_ota ib_ota vdd_ota 0 ota
Xlpf  vctrl 0 lpf
Xvmid force_mid vctrl vdd_vmid 0 vmid
* fast tied low (0): the deck starts from an operating point, the V-to-I settled (RV-18)
Xvtoi vctrl b0 b1 b2 b3 b4 ib_vtoi 0 pbias nbias vdd_vtoi 0 vtoi
Xring pbias nbias ring_en n0 n1 n2 n3 n4 vdd_ring 0 ring
Xl0 n0 ph0 vdd_lane 0 phase_buf
Xl1 n2 ph1 vdd_lane 0 phase_buf
Xl2 n4 ph2 vdd_lane 0 phase_buf
Xl3 n1 ph3 vdd_lane 0 phase_buf
Xl4 n3 ph4 vdd_lane 0 phase_buf
Cl0 ph0 0 {20f*cscale}
Cl1 ph1 0 {20f*cscale}
Cl2 ph2 0 {20f*cscale}
Cl3 ph3 0 {20f*cscale}
Cl4 ph4 0 {20f*cscale}
Xa0 n0 aux0 vdd_aux 0 phase_buf
Xa1 n1 aux1 vdd_aux 0 phase_buf
Xa2 n2 aux2 vdd_aux 0 phase_buf
Xa3 n3 aux3 vdd_aux 0 phase_buf
Xa4 n4 aux4 vdd_aux 0 phase_buf
Xdiv aux0 div_rst fb q4 vdd_div 0 div16
Xd1 aux1 vdd_dl 0 divload
Xd2 aux2 vdd_dl 0 divload
Xd3 aux3 vdd_dl 0 divload
Xd4 aux4 vdd_dl 0 divload
Cw_ib_cp ib_cp 0 {cwire*cscale}
Cw_ib_ota ib_ota 0 {cwire*cscale}
Cw_ib_vtoi ib_vtoi 0 {cwire*cscale}
Cw_up up 0 {cwire*cscale}
Cw_upb upb 0 {cwire*cscale}
Cw_dn dn 0 {cwire*cscale}
Cw_dnb dnb 0 {cwire*cscale}
Cw_vdum vdum 0 {cwire*cscale}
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
Cw_q4 q4 0 {cwire*cscale}
Cw_pd_wide pd_wide 0 {cwire*cscale}
Cw_en_cp en_cp 0 {cwire*cscale}
Cw_lock lock 0 {cwire*cscale}
Cw_ref_lost ref_lost 0 {cwire*cscale}
* fb's input load in the logic: one clock-tree buffer's input and its route (as bench/loop.sp)
Cfb_logic fb 0 {2f*cscale}
* C1 and C2 charged to the corner's locked vctrl
.ic v(vctrl)={vc0} v(xlpf.nz)={vc0}

.save v(ref) v(fb) v(vctrl) v(ph0) i(Vdd_ring) i(Vdd_lane) i(Vdd_aux) i(Vdd_div) i(Vdd_dl)
+ i(Vdd_vtoi) i(Vdd_bias) i(Vdd_pfd) i(Vdd_pdw) i(Vdd_rl) i(Vdd_cp) i(Vdd_ota) i(Vdd_vmid) i(Vdd_ref)
.tran {tstep} {tstop} 0 {tstep}

* ---- Measures and control
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
let k = opstart
if k >= 4
  option sparse
  let k = k - 4
end
if k >= 2
  option gmin=1e-13
  let k = k - 2
end
if k = 1
  option noopiter
end
echo "op_start = $&opstart"
run
let tend = time[length(time)-1]
echo "t_end = $&tend"
let nfail = 0
* the first rising fb edge after the start: the 16th ring edge plus the divider's delay
let t_fb1 = 1e99
meas tran t_fb1 when v(fb)=$&vhalf rise=1 td=$&tring
let fb1 = (t_fb1 - tring)*1e9
echo "start_to_fb_ns = $&fb1"
* frequency over the window: ph0 over nph periods, fb over nfb (none when nfb = 0)
let t_ph_a = 1e99
meas tran t_ph_a when v(ph0)=$&vhalf rise=1 td=$&tavg
let t_ph_b = 1e99
let k = nph + 1
meas tran t_ph_b when v(ph0)=$&vhalf rise=$&k td=$&tavg
let t_fb_a = 0
let t_fb_b = 1
if nfb > 0
  let t_fb_a = 1e99
  meas tran t_fb_a when v(fb)=$&vhalf rise=1 td=$&tavg
  let t_fb_b = 1e99
  let k = nfb + 1
  meas tran t_fb_b when v(fb)=$&vhalf rise=$&k td=$&tavg
end
let vc_a = 1e99
meas tran vc_a find v(vctrl) at=$&tavg
* the last time point (it may lie a rounding error before tstop, where find ... at fails)
let vc_b = v(vctrl)[length(time)-1]
foreach m t_fb1 t_ph_a t_ph_b t_fb_a t_fb_b vc_a vc_b
  if $m > 1e98
    let nfail = nfail + 1
    echo "failed measure: $m"
  end
end
let f_ph0 = nph/(t_ph_b - t_ph_a)
let f_ph0_ghz = f_ph0/1e9
let ph0_error_ppm = 1e6*(f_ph0/ftarget - 1)
echo "f_ph0_ghz = $&f_ph0_ghz"
echo "ph0_error_ppm = $&ph0_error_ppm"
if nfb > 0
  let f_fb_mhz = nfb/(t_fb_b - t_fb_a)/1e6
  let fb_error_ppm = 1e6*(nfb/(t_fb_b - t_fb_a)*16/ftarget - 1)
  echo "f_fb_mhz = $&f_fb_mhz"
  echo "fb_error_ppm = $&fb_error_ppm"
end
let vc_a_v = vc_a
let vc_drift_mv = 1e3*(vc_b - vc_a)
echo "vctrl_window_start_v = $&vc_a_v"
echo "vctrl_window_drift_mv = $&vc_drift_mv"
* each supply's mean current over the window, and its power in mW (a source that supplies
* current carries a negative one)
foreach s ring lane aux div dl vtoi bias pfd pdw rl cp ota vmid ref
  let i_$s = 1e99
  meas tran i_$s avg i(vdd_$s) from=$&tavg to=$&tstop
  if i_$s > 1e98
    let nfail = nfail + 1
    echo "failed measure: i_$s"
  end
  let p_$s = -1e3*vsup*i_$s
  let pv = p_$s
  echo "p_{$s}_mw = $&pv"
end
let p_blocks = p_ring + p_lane + p_aux + p_div + p_dl + p_vtoi + p_bias + p_pfd + p_pdw + p_rl + p_cp + p_ota + p_vmid
let p_whole = p_blocks + p_ref
echo "p_blocks_mw = $&p_blocks"
echo "p_ibias_mw = $&p_ref"
echo "p_whole_mw = $&p_whole"
echo "meas_failed = $&nfail"
wrdata power.dat v(ref) v(fb) v(vctrl) v(ph0)
rusage all
if tend < tstop*0.999
  echo "power: the transient stopped early"
  quit 1
end
if nfail > 0
  quit 1
end
quit 0
.endc
.end
