ota: unity-gain offset over the control window, and step settling with the pump's vdum load
* out tied to inn. DC: inp swept from 0.20 V to vdd - 0.20 V (x from 0 to 1).
* Loaded (design review RV-16): between pump pulses the pump's DC mismatch Iup - Idn flows into
* vdum, so the follower must source or sink it. An ideal source iload pushes +15 uA (the pump's
* 3 sigma mismatch: the OTA sinks it), 0 and -15 uA (the OTA sources it) into out, at inp =
* 0.20 V, vdd/2 and vdd - 0.20 V (x = 0, 0.5, 1): vdum - vctrl at each as
* loaded_offset_mv_END_LOAD (END lo, mid, hi; LOAD p15, 0, m15), and the worst |offset| under
* load as ota_loaded_offset_mv. ota_supply_ua: the OTA's own supply current (its vdd pin, not the
* 10 uA into ib) at vdd/2, unloaded.
* Transient: inp steps 50 mV at each end of the window; time to within 5 mV of the final value.
* Pump step (RV-16): a third follower at vdd/2 with the pump's Cdum (100 fF) on vdum and vctrl on
* the loop filter (held at vdd/2 through 1 MOhm); 50 uA for 50 ps into vdum at 2 ns (one source
* steered away, as a lone dn pulse): the peak of vdum - vctrl from its value before the pulse,
* the time from the pulse to within 1 mV of it for good, and the largest move of vctrl.
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
ven en 0 {vdd}
iib vdd ib 10u
vx x 0 0
Bin inp 0 V = 0.2 + v(x) * ({vdd} - 0.4)
Xota inp out out en ib vdda 0 ota
Cload out 0 {100f*cscale}
iload 0 out 0
* step settling: 50 mV steps up at each end of the window, load 200 fF (the pump's Cdum and switches)
iib1 vdd ib1 10u
iib2 vdd ib2 10u
vs1 s1 0 pwl(0 0.2 2n 0.2 2.02n 0.25)
vs2 s2 0 pwl(0 {vdd-0.25} 2n {vdd-0.25} 2.02n {vdd-0.2})
Xs1 s1 o1 o1 en ib1 vdd 0 ota
Xs2 s2 o2 o2 en ib2 vdd 0 ota
Cl1 o1 0 {200f*cscale}
Cl2 o2 0 {200f*cscale}
iib3 vdd ib3 10u
vc3 c3 0 {vdd/2}
Rc3 c3 inp3 1Meg
Xf3 inp3 0 lpf
Xp3 inp3 o3 o3 en ib3 vdd 0 ota
Cd3 o3 0 {100f*cscale}
ip3 0 o3 pulse(0 50u 2n 5p 5p 45p 1)
.control
dc vx 0 1 0.0625
let off = (v(out) - v(inp)) * 1000
print v(inp) off
let offabs = abs(off)
let m = vecmax(offabs)
echo "ota_offset_max_mv = $&m"
* loaded points: at each of x = 0, 0.5, 1, iload swept from 0 to +15 uA and from 0 to -15 uA
* (each sweep starts from the unloaded point, which converges as the sweep above; the worst is
* carried between the sweeps' plots in a shell variable)
set lw = 0
foreach xv 0 0.5 1
  alter vx dc = $xv
  dc iload 0 15u 7.5u
  let off = (v(out) - v(inp)) * 1000
  let o0 = off[0]
  let op = off[2]
  let w = abs(op)
  let lwv = $lw
  if w > lwv
    set lw = "$&w"
  end
  if $xv = 0
    set k0 = loaded_offset_mv_lo_0
    set kp = loaded_offset_mv_lo_p15
    set km = loaded_offset_mv_lo_m15
  end
  if $xv = 0.5
    set k0 = loaded_offset_mv_mid_0
    set kp = loaded_offset_mv_mid_p15
    set km = loaded_offset_mv_mid_m15
    let isup = -i(vdda)[0] * 1e6
    echo "ota_supply_ua = $&isup"
  end
  if $xv = 1
    set k0 = loaded_offset_mv_hi_0
    set kp = loaded_offset_mv_hi_p15
    set km = loaded_offset_mv_hi_m15
  end
  echo "$k0 = $&o0"
  echo "$kp = $&op"
  dc iload 0 -15u -7.5u
  let off = (v(out) - v(inp)) * 1000
  let om = off[2]
  let w = abs(om)
  let lwv = $lw
  if w > lwv
    set lw = "$&w"
  end
  echo "$km = $&om"
end
echo "ota_loaded_offset_mv = $lw"
alter vx dc = 0
tran 2p 12n 0 2p
let tend = time[length(time) - 1] * 1e9
echo "tran_stop_ns = $&tend"
meas tran f1 find v(o1) at=11.9n
meas tran f2 find v(o2) at=11.9n
let t1v = f1 - 0.005
let t2v = f2 - 0.005
meas tran ts1 when v(o1)=t1v rise=1 from=2n
meas tran ts2 when v(o2)=t2v rise=1 from=2n
let st1 = (ts1 - 2.01e-9) * 1e9
let st2 = (ts2 - 2.01e-9) * 1e9
echo "settle_5mv_low_end_ns = $&st1"
echo "settle_5mv_high_end_ns = $&st2"
let d3 = v(o3) - v(inp3)
meas tran d3b find d3 at=1.99n
meas tran c3b find v(inp3) at=1.99n
let e3 = (d3 - d3b) * 1000
let c3d = abs(v(inp3) - c3b) * 1e6
meas tran pk3 max e3 from=2n to=12n
meas tran ts3 when e3=1 fall=last from=2n
let st3 = (ts3 - 2e-9) * 1e9
meas tran cm3 max c3d from=2n to=12n
echo "pump_step_peak_mv = $&pk3"
echo "pump_step_settle_1mv_ns = $&st3"
echo "pump_step_vctrl_uv = $&cm3"
.endc
.end
