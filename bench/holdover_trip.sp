* holdover trip deck: the lost-reference flop's trip margin, the least reference lag behind fb
* that sets ref_lost while locked with the reference running (design review RV-22)
* Run by bench/holdover.py after the signoff header and netlist (cells pfd cp bias reflost
* phase_buf div16), with .param fring (the ring's frequency, the reference at fring/16), lag1 to
* lag6 (the reference's lag behind fb's ideal edge in the six tested cycles), dfb (the expected
* delay of fb's rising edge after the trapezoid's edge 16: the aux buffer and t_div) and tstep.
* By hand:
*   bench/blocks/run.sh bench/holdover_trip.sp CORNER fring=4.48e9 dfb=70p tstep=2e-12
*     lag1=0.45n lag2=0.9n lag3=1.35n lag4=1.8n lag5=2.25n lag6=2.7n
* The circuit is the holdover deck's detector, flop and divider (bench/holdover.sp, the same
* clock, aux buffer, divider, loads and reset), with the pump on its bias (vctrl and vdum held at
* vdd/2: the pump is here as the detector's load, as in the core) and no filter.
*   ref      an ideal 0..vdd pulse (20 ps edges, two ring periods wide) lag_k after fb's expected
*            rising edge k (k = 1..6): one test a cycle; the reference never stops
*   lock     high from one ring period after each fb edge (fb and q4 high, the flop's slave
*            holding) to 14 ring periods after it (before the next fb edge), low between: each
*            low clears ref_lost, so every cycle is a test of its own; the flop samples once in
*            each high part (its clock's fall)
*   pfd_rst  released in fb's first low part; cp_en = 1
* Prints, for each cycle k: lag_ns_k, fb's rising edge k to the reference's at vdd/2 (measured),
* and trip_k, 1 if ref_lost rose above vdd/2 while lock was high in that cycle, else 0; for a
* tripped cycle, clear_ps_k and en_return_ps_k, lock's fall to ref_lost's fall and to en_cp's
* rise (the clear, as the logic's realignment drops lock), at vdd/2.
* Exits 1 if the transient stops early or a measure fails.
.options rshunt=1e12 itl1=1000
.param tr={1/fring} tck0=50p
.param te1={tck0+4*tr+12.5p} tf1={te1+15*tr} tpfd={tf1-8*tr}
.param tstop={tf1+5*16*tr+15*tr}
* the ideal rising edges of fb: tf1 + (k-1) 16 tr + dfb; the reference's lag_k after them
.param r1={tf1+dfb+lag1-10p} r2={tf1+16*tr+dfb+lag2-10p} r3={tf1+32*tr+dfb+lag3-10p}
+ r4={tf1+48*tr+dfb+lag4-10p} r5={tf1+64*tr+dfb+lag5-10p} r6={tf1+80*tr+dfb+lag6-10p}
.param rw={2*tr}
.csparam tstop={tstop}
.csparam tr={tr}
.csparam tf1={tf1}
.csparam trst={te1-50p}
.csparam vhalf={vdd/2}
Vdd     vdd     0 {vdd}
Iibias  vdd     ibias 10u
Vck     ck      0 pulse(0 {vdd} {tck0} 25p 25p {tr/2-25p} {tr})
Vdrst   drst    0 pwl(0 {vdd} {te1-60p} {vdd} {te1-40p} 0)
Vref    ref     0 pwl(0 0 {r1} 0 {r1+20p} {vdd} {r1+rw} {vdd} {r1+rw+20p} 0
+ {r2} 0 {r2+20p} {vdd} {r2+rw} {vdd} {r2+rw+20p} 0
+ {r3} 0 {r3+20p} {vdd} {r3+rw} {vdd} {r3+rw+20p} 0
+ {r4} 0 {r4+20p} {vdd} {r4+rw} {vdd} {r4+rw+20p} 0
+ {r5} 0 {r5+20p} {vdd} {r5+rw} {vdd} {r5+rw+20p} 0
+ {r6} 0 {r6+20p} {vdd} {r6+rw} {vdd} {r6+rw+20p} 0)
Vpfdrst pfd_rst 0 pwl(0 {vdd} {tpfd} {vdd} {tpfd+20p} 0)
Vcpen   cp_en   0 {vdd}
Vlock   lock    0 pulse(0 {vdd} {tf1+tr} 20p 20p {13*tr-20p} {16*tr})
Xbias ibias ib_cp ib_ota ib_vtoi vdd 0 bias
Vvtoi ib_vtoi 0 {vdd/2}   $ the V-to-I's diode, as in the holdover deck
Vota  ib_ota  0 {vdd/2}   $ no OTA here: its bias output held
Vvc   vctrl   0 {vdd/2}   $ vctrl and vdum held: the pump is the detector's load
Vvd   vdum    0 {vdd/2}
Xa0   ck aux0 vdd 0 phase_buf
Xdiv  aux0 drst fb q4 vdd 0 div16
Xpfd  ref fb pfd_rst up upb dn dnb vdd 0 pfd
Xrl   q4 dn lock cp_en en_cp ref_lost vdd 0 reflost
Xcp   up upb dn dnb en_cp ib_cp vctrl vdum vdd 0 cp
Cfb_logic fb 0 {2f*cscale}
Cref_lost ref_lost 0 {1f*cscale}
Cw_aux0 aux0 0 {cwire*cscale}
Cw_q4 q4 0 {cwire*cscale}
Cw_ib_cp ib_cp 0 {cwire*cscale}
Cw_up up 0 {cwire*cscale}
Cw_upb upb 0 {cwire*cscale}
Cw_dn dn 0 {cwire*cscale}
Cw_dnb dnb 0 {cwire*cscale}
Cw_fb fb 0 {cwire*cscale}
Cw_en_cp en_cp 0 {cwire*cscale}
Cw_ref_lost ref_lost 0 {cwire*cscale}
Cw_lock lock 0 {cwire*cscale}
.save v(ref) v(fb) v(q4) v(dn) v(lock) v(ref_lost) v(en_cp)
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
  echo "holdover trip: the transient stopped early"
  let bad = 1
end
let k = 1
while k <= 6
  let tfb = 1e99
  meas tran tfb when v(fb)=$&vhalf rise=$&k from=$&trst
  let tref = 1e99
  meas tran tref when v(ref)=$&vhalf rise=$&k
  let w0 = tf1 + (k - 1)*16*tr + tr
  let w1 = w0 + 13*tr
  let rlmax = 1e99
  meas tran rlmax max v(ref_lost) from=$&w0 to=$&w1
  if tfb > 1e98 or tref > 1e98 or rlmax > 1e98
    echo "holdover trip: a measure failed in cycle $&k"
    let bad = 1
  end
  let lagns = (tref - tfb)*1e9
  let trip = 0
  if rlmax > vhalf
    let trip = 1
  end
  echo "lag_ns_$&k = $&lagns"
  echo "trip_$&k = $&trip"
* a tripped cycle: lock's fall to ref_lost's fall and to en_cp's return (the clear)
* A pump that never opened is the circuit's result, not a failed measure: en_open_k = 0 is
* printed without an en_cp return.
  if trip > 0
    let tlf = 1e99
    meas tran tlf when v(lock)=$&vhalf fall=1 from=$&w0
    let trf = 1e99
    meas tran trf when v(ref_lost)=$&vhalf fall=1 from=$&w0
    let enmin = 1e99
    meas tran enmin min v(en_cp) from=$&w0 to=$&w1
    if tlf > 1e98 or trf > 1e98 or enmin > 1e98
      echo "holdover trip: a clear measure failed in cycle $&k"
      let bad = 1
    end
    let clr = (trf - tlf)*1e12
    echo "clear_ps_$&k = $&clr"
    let enopen = 0
    if enmin < vhalf
      let enopen = 1
      let ter = 1e99
      meas tran ter when v(en_cp)=$&vhalf rise=1 from=$&w0
      if ter > 1e98
        echo "holdover trip: en_cp did not return in cycle $&k"
        let bad = 1
      end
      let cle = (ter - tlf)*1e12
      echo "en_return_ps_$&k = $&cle"
    end
    echo "en_open_$&k = $&enopen"
  end
  let k = k + 1
end
wrdata holdover_trip.dat v(ref) v(fb) v(q4) v(dn) v(lock) v(ref_lost) v(en_cp)
rusage all
if bad > 0
  quit 1
end
quit 0
.endc
.end
