* holdover deck: a lost reference while locked, on the transistor detector, pump, OTA, filter,
* vmid (off), bias, lost-reference flop and divider (design review RV-17, RV-22).
* Run by bench/holdover.py after the signoff header and netlist (cells pfd cp ota lpf vmid bias
* reflost phase_buf div16), with .param fring (the ring's frequency: 3.52e9 or 4.48e9, the
* reference at fring/16), nref (reference edges before it stops), tafter (the deck runs on this
* long after the first missing edge's due time), tstep (maximum step) and droop_max (0, or a bound
* on droop_mv in mV: above it the deck says "RV-17 miss" and exits 1). By hand, as the planted
* fault reflost_no_gate runs it:
*   bench/blocks/run.sh bench/holdover.sp tt fring=3.52e9 nref=10 tafter=10e-9 tstep=1.5e-12 droop_max=10
* The core's leaves of the pump side and the divider, connected as in ip/bosring_core.sp:
*   ck      ring node n0 as a clean trapezoid at fring (25 ps edges), through the aux buffer
*           (phase_buf) into the divider's clk, aux0 with its wire, as in the core
*   div     the transistor divider (ip/div16.sp), rst falling 50 ps before trapezoid edge 5 (the
*           divider's edge 1); fb rises t_div after every 16th edge, high for 4 of the 16 ring
*           periods, with the logic's 2 fF as in bench/loop.sp; its q4 (high 8 of 16) clocks the
*           flop, as in the core
*   ref     the divider's own fb, copied by an ideal source (locked: phase 0 at the pins, the
*           same edge) for nref rising edges, then 0: it is cut in fb's low part, 8 ring periods
*           after its last rising edge, so the cut makes no edge
*   pfd_rst released in fb's first low part, before the first edges; cp_en = 1 throughout (the
*           watchdog, which would clear it about 40 ns later, is the logic's and is not here: the
*           flop alone must stop the drain)
*   lock    rises one ring period after the second reference edge is due (as from the logic's
*           flop, while fb and q4 are high): by then the flop's master has been transparent once
*           and holds a defined state (at the operating point the unclocked latch is undetermined)
*   vctrl   C1 and C2 charged to vdd/2 by .ic (mid-rail, where the band search lands)
* The pump's output reaches vctrl through a 0 V source (Vq), whose current is the charge into
* the filter; the OTA's input and the off vmid stay on vctrl itself, as in the core.
* Prints, as name = number (tdue: the first missing reference edge's due time, fb's rising edge
* nref+1 at vdd/2, measured):
*   droop_mv         the filter's charge lost from just before tdue (100 ps) to the deck's end,
*                    C1 dv(C1's node) + C2 dv(vctrl), over C1 + C2: the droop vctrl settles to
*                    once C2 has shared with C1 (R1 C1 C2 / (C1 + C2), 7.5 ns at tt), so the deck
*                    need not wait for the sharing
*   charge_fc        the charge the pump took from vctrl from 100 ps before tdue to the end
*   pump_on_ns       tdue to en_cp's fall through vdd/2 (the pump opened)
*   ref_lost_ns      tdue to ref_lost's rise through vdd/2
*   false_trip       1 if ref_lost rose above vdd/2 or en_cp fell below it between lock's rise and
*                    tdue (while the reference ran), else 0
*   locked_drift_mv  vctrl's change over the locked part (lock's rise to 100 ps before tdue):
*                    the net charge of the locked detector and pump at phase 0, beside the droop
*   settle_mv        vctrl less C1's node at the end: the part of the droop not yet shared
*                    between C2 and C1, which the charge reading does not need
*   charge_droop_mv  charge_fc over (C1 + C2) x cscale, a cross-check of droop_mv
*   fb_high_ns       fb's width at vdd/2 (its edge nref), sample_ns fb's rise to the flop's clock
*                    fall (q4) at edge nref, tdue_ns
* Exits 1 if the transient stops early or a measure fails.
.options rshunt=1e12 itl1=1000
.param tr={1/fring} tck0=50p
* te1: trapezoid edge 5 at 50 % (the divider's edge 1); tf1: edge 16, after which fb first rises
.param te1={tck0+4*tr+12.5p} tf1={te1+15*tr}
.param tpfd={tf1-8*tr} tlock={tf1+17*tr} tcut={tf1+(nref-1)*16*tr+8*tr}
.param tstop={tf1+nref*16*tr+tafter}
.csparam tstop={tstop}
.csparam tlock={tlock}
.csparam trst={te1-50p}
.csparam nrise={nref+1}
.csparam nedge={nref}
.csparam tafter={tafter}
.csparam vhalf={vdd/2}
* C1 and C2 as in ip/lpf.sp: change them with it
.csparam cfilt={(25.1p+1.57p)*cscale}
.csparam c1f={25.1p*cscale}
.csparam c2f={1.57p*cscale}
.csparam droop_max={droop_max}
Vdd     vdd     0 {vdd}
Iibias  vdd     ibias 10u
Vck     ck      0 pulse(0 {vdd} {tck0} 25p 25p {tr/2-25p} {tr})
Vdrst   drst    0 pwl(0 {vdd} {te1-60p} {vdd} {te1-40p} 0)
Bref    ref     0 V = v(fb) * u({tcut} - time)
Vpfdrst pfd_rst 0 pwl(0 {vdd} {tpfd} {vdd} {tpfd+20p} 0)
Vcpen   cp_en   0 {vdd}
Vlock   lock    0 pwl(0 0 {tlock} 0 {tlock+20p} {vdd})
Xbias ibias ib_cp ib_ota ib_vtoi vdd 0 bias
Vvtoi ib_vtoi 0 {vdd/2}   $ the V-to-I's diode stands in for the ring side, as in bench/pump_loop.sp
Xa0   ck aux0 vdd 0 phase_buf
Xdiv  aux0 drst fb q4 vdd 0 div16
Xpfd  ref fb pfd_rst up upb dn dnb vdd 0 pfd
Xrl   q4 dn lock cp_en en_cp ref_lost vdd 0 reflost
Xcp   up upb dn dnb en_cp ib_cp vcp vdum vdd 0 cp
Vq    vcp vctrl 0   $ the pump's current into the filter
Xota  vctrl vdum vdum vdd ib_ota vdd 0 ota
Xlpf  vctrl 0 lpf
Xvmid 0 vctrl vdd 0 vmid
Cfb_logic fb 0 {2f*cscale}   $ the logic's fb input, as in bench/loop.sp
Cref_lost ref_lost 0 {1f*cscale}   $ the logic's synchroniser input
Cw_aux0 aux0 0 {cwire*cscale}
Cw_q4 q4 0 {cwire*cscale}
Cw_ib_cp ib_cp 0 {cwire*cscale}
Cw_ib_ota ib_ota 0 {cwire*cscale}
Cw_up up 0 {cwire*cscale}
Cw_upb upb 0 {cwire*cscale}
Cw_dn dn 0 {cwire*cscale}
Cw_dnb dnb 0 {cwire*cscale}
Cw_vdum vdum 0 {cwire*cscale}
Cw_vctrl vctrl 0 {cwire*cscale}
Cw_fb fb 0 {cwire*cscale}
Cw_en_cp en_cp 0 {cwire*cscale}
Cw_ref_lost ref_lost 0 {cwire*cscale}
Cw_lock lock 0 {cwire*cscale}
.ic v(vctrl)={vdd/2} v(xlpf.nz)={vdd/2}
.save v(ref) v(fb) v(q4) v(dn) v(vctrl) v(xlpf.nz) v(en_cp) v(ref_lost) i(Vq)
.tran {tstep} {tstop} 0 {tstep}
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
let tend = time[length(time)-1]
echo "t_end = $&tend"
let bad = 0
if tend < tstop*0.999
  echo "holdover: the transient stopped early"
  let bad = 1
end
* tdue: fb's rising edge nref+1, the first one with no reference edge (counted from rst's fall:
* fb is high in reset and makes no rising edge before the 16th clk edge)
let tdue = 1e99
meas tran tdue when v(fb)=$&vhalf rise=$&nrise from=$&trst
let tfbn = 1e99
meas tran tfbn when v(fb)=$&vhalf rise=$&nedge from=$&trst
let tfbf = 1e99
meas tran tfbf when v(fb)=$&vhalf fall=1 from=$&tfbn
let tq4f = 1e99
meas tran tq4f when v(q4)=$&vhalf fall=1 from=$&tfbn
let ta = tdue - 100p
let v_a = 1e99
meas tran v_a find v(vctrl) at=$&ta
let nz_a = 1e99
meas tran nz_a find v(xlpf.nz) at=$&ta
let v_l = 1e99
meas tran v_l find v(vctrl) at=$&tlock
let v_b = v(vctrl)[length(time)-1]
let nz_b = v(xlpf.nz)[length(time)-1]
let q = 1e99
meas tran q integ i(Vq) from=$&ta to=$&tend
let t_en = 1e99
meas tran t_en when v(en_cp)=$&vhalf fall=1 from=$&tlock
let t_rl = 1e99
meas tran t_rl when v(ref_lost)=$&vhalf rise=1 from=$&tlock
let tb = tdue - 10p
let rl_max = 1e99
meas tran rl_max max v(ref_lost) from=$&tlock to=$&tb
let en_min = 1e99
meas tran en_min min v(en_cp) from=$&tlock to=$&tb
foreach m tdue tfbn tfbf tq4f v_a nz_a v_l q rl_max en_min
  if $m > 1e98
    echo "holdover: measure $m failed"
    let bad = 1
  end
end
* the deck must run tafter past tdue, less 0.2 ns: tdue follows the ideal edge by the buffer and
* t_div, under 0.2 ns at every corner
if tend < tdue + tafter - 0.2n
  echo "holdover: the deck ends before tdue + tafter"
  let bad = 1
end
* en_cp that never falls, or ref_lost that never rises, within the deck is a result of the
* circuit (the pump never opened: the droop says how much that costs), not a failed measure
let opened = 1
if t_en > 1e98
  echo "holdover: en_cp never fell: the pump was not opened within the deck"
  let opened = 0
end
let flagged = 1
if t_rl > 1e98
  echo "holdover: ref_lost never rose within the deck"
  let flagged = 0
end
let droop = 1e3*(c1f*(nz_a - nz_b) + c2f*(v_a - v_b))/(c1f + c2f)
let qfc = -1e15*q
let pon = (t_en - tdue)*1e9
let trl = (t_rl - tdue)*1e9
let ft = 0
if rl_max > vhalf or en_min < vhalf
  let ft = 1
end
let drift = 1e3*(v_a - v_l)
let settle = 1e3*(v_b - nz_b)
let qdroop = 1e3*(-q)/cfilt
let fbhigh = (tfbf - tfbn)*1e9
let samp = (tq4f - tfbn)*1e9
let tduens = tdue*1e9
echo "droop_mv = $&droop"
echo "charge_fc = $&qfc"
echo "pump_opened = $&opened"
echo "ref_lost_seen = $&flagged"
if opened > 0
  echo "pump_on_ns = $&pon"
end
if flagged > 0
  echo "ref_lost_ns = $&trl"
end
echo "false_trip = $&ft"
echo "locked_drift_mv = $&drift"
echo "settle_mv = $&settle"
echo "charge_droop_mv = $&qdroop"
echo "vctrl_before_v = $&v_a"
echo "fb_high_ns = $&fbhigh"
echo "sample_ns = $&samp"
echo "tdue_ns = $&tduens"
* the planted fault's judgement (bench/blocks/run.sh with droop_max); the bench passes 0
if droop_max > 0
  if droop > droop_max
    echo "RV-17 miss: droop_mv $&droop above $&droop_max"
    let bad = 1
  end
end
wrdata holdover.dat v(ref) v(fb) v(q4) v(dn) v(vctrl) v(xlpf.nz) v(en_cp) v(ref_lost) i(Vq)
rusage all
if bad > 0
  quit 1
end
quit 0
.endc
.end
