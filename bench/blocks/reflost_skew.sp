reflost_skew: the detector and pump with and without the lost-reference flop on dn (design review RV-17, RV-2)
* Run: bench/blocks/run.sh bench/blocks/reflost_skew.sp CORNER
* Two detectors, each driving a pump as in bench/blocks/pdwide_skew.sp (vctrl and vdum held at
* vdd/2) and a window flop (pdwide) as in the core, ref and fb together (phase 0), 20 ps edges,
* 250 MHz; the second detector's dn also drives a reflost (fb, lock = 1, cp_en = 1) whose en_cp
* is its pump's en, as in the core (the first pump's en is tied to vdd). Measured on the cycle
* with edges at 5 ns:
*   up_dn_skew_ps     up's rise after dn's (vdd/2), the detector's own offset at phase 0
*   up_upb_skew_ps, dn_dnb_skew_ps   upb's fall after up's rise, dnb's after dn's (RV-2: <= 1 ps)
*   dn_fall_after_up_ps   dn's fall after up's fall (the reset's release, on both)
*   reset_pulse_ps    both high (as in bench/blocks/pfd.sp)
*   charge_fc         the pump's charge into vctrl over the cycle
* each without (_0) and with (_1) the flop, and the changes (_delta).
* The flop's trip margin: two more detectors with flops, fb leading ref by lead_a (1.80 ns) and
* lead_b (1.96 ns) from the second cycle on (a phase error near half the 4 ns period), lock = 1
* from 2 ns to 15.5 ns: ref_lost at 15.4 ns (trip_lead_a_v, trip_lead_b_v; a flop that samples dn
* half a period after fb's rising edge stays low while dn's pulse ends before fb falls), dn's fall
* before fb's (dn_fall_before_fb_fall_ps_a, _b; negative: dn still high, a trip), and ref_lost and
* en_cp of the phase-0 flop at 15.4 ns (phase0_ref_lost_v, phase0_en_cp_v).
* The clear: lock falls at 15.51 ns; the tripped flop's ref_lost falls and its en_cp rises
* (clear_ref_lost_ps, clear_en_cp_ps after lock's fall, vdd/2) and stay so to the end
* (cleared_ref_lost_v, cleared_en_cp_v): lock = 0 re-arms the flop asynchronously.
* Exits 1 on a failed measure or a run that stops early.
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
vrst rst 0 pulse({vdd} 0 0.5n 20p 20p 1u 2u)
vlock lock 0 pwl(0 0 2n 0 2.02n {vdd} 15.5n {vdd} 15.52n 0)
vref ref 0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)
vfb  fb  0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)
.options rshunt=1e12 itl1=1000
* without
Xp0 ref fb rst up0 upb0 dn0 dnb0 vdd 0 pfd
Xw0 up0 dn0 rst pdw0 vdd 0 pdwide
Cl0 pdw0 0 1f
ib0 vdd ib0 10u
vc0 c0 mid 0
Xc0 up0 upb0 dn0 dnb0 vdd ib0 c0 mid vdd 0 cp
* with
Xp1 ref fb rst up1 upb1 dn1 dnb1 vdd 0 pfd
Xw1 up1 dn1 rst pdw1 vdd 0 pdwide
Cl1 pdw1 0 1f
Xr1 fb dn1 lock vdd en1 rl1 vdd 0 reflost
Cr1 rl1 0 1f
ib1 vdd ib1 10u
vc1 c1 mid 0
Xc1 up1 upb1 dn1 dnb1 en1 ib1 c1 mid vdd 0 cp
* trip margin: fb leads ref by lead_a and lead_b from the edge at 5 ns on (the first edges at
* 1 ns together, so the detectors start clean)
vfba fba 0 pwl(0 0 1n 0 1.02n {vdd} 2.98n {vdd} 3n 0 3.2n 0 3.22n {vdd} 5.18n {vdd} 5.2n 0 7.2n 0 r=3.2n)
vfbb fbb 0 pwl(0 0 1n 0 1.02n {vdd} 2.98n {vdd} 3n 0 3.04n 0 3.06n {vdd} 5.02n {vdd} 5.04n 0 7.04n 0 r=3.04n)
Xpa ref fba rst upa upba dna dnba vdd 0 pfd
Xra fba dna lock vdd ena rla vdd 0 reflost
Xpb ref fbb rst upb upbb dnb dnbb vdd 0 pfd
Xrb fbb dnb lock vdd enb rlb vdd 0 reflost
.control
set bad = 0
tran 1.5p 17n 0 1.5p
let tend = time[length(time) - 1] * 1e9
echo "tran_stop_ns = $&tend"
if tend < 16.99
  set bad = 1
end
let hv = v(vdd)[0] / 2
foreach k 0 1
  let tur = -1
  let tdr = -1
  let tuf = -1
  let tdf = -1
  let tubf = -1
  let tdbf = -1
  let qk = 1
  meas tran tur when v(up$k)=$&hv rise=1 from=4.5n
  meas tran tdr when v(dn$k)=$&hv rise=1 from=4.5n
  meas tran tuf when v(up$k)=$&hv fall=1 from=4.5n
  meas tran tdf when v(dn$k)=$&hv fall=1 from=4.5n
  meas tran tubf when v(upb$k)=$&hv fall=1 from=4.5n
  meas tran tdbf when v(dnb$k)=$&hv fall=1 from=4.5n
  meas tran qk integ i(vc$k) from=4.5n to=8.5n
  if tur < 0 or tdr < 0 or tuf < 0 or tdf < 0 or tubf < 0 or tdbf < 0 or qk = 1
    echo "a measure failed for detector $k"
    set bad = 1
  end
  let sk = (tur - tdr) * 1e12
  let su = (tubf - tur) * 1e12
  let sd = (tdbf - tdr) * 1e12
  let sf = (tdf - tuf) * 1e12
  let tf = tuf
  if tdf < tuf
    let tf = tdf
  end
  let tr = tur
  if tdr > tur
    let tr = tdr
  end
  let pw = (tf - tr) * 1e12
  let qf = -qk * 1e15
  echo "up_dn_skew_ps_$k = $&sk"
  echo "up_upb_skew_ps_$k = $&su"
  echo "dn_dnb_skew_ps_$k = $&sd"
  echo "dn_fall_after_up_ps_$k = $&sf"
  echo "reset_pulse_ps_$k = $&pw"
  echo "charge_fc_$k = $&qf"
  set sk$k = "$&sk"
  set su$k = "$&su"
  set sd$k = "$&sd"
  set sf$k = "$&sf"
  set pw$k = "$&pw"
  set qf$k = "$&qf"
end
let d = ($sk1 - $sk0)
echo "up_dn_skew_ps_delta = $&d"
let d = ($su1 - $su0)
echo "up_upb_skew_ps_delta = $&d"
let d = ($sd1 - $sd0)
echo "dn_dnb_skew_ps_delta = $&d"
let d = ($sf1 - $sf0)
echo "dn_fall_after_up_ps_delta = $&d"
let d = ($pw1 - $pw0)
echo "reset_pulse_ps_delta = $&d"
let d = ($qf1 - $qf0)
echo "charge_fc_delta = $&d"
let v1 = 1e99
let v2 = 1e99
let v3 = 1e99
let v4 = 1e99
meas tran v1 find v(rl1) at=15.4n
meas tran v2 find v(en1) at=15.4n
meas tran v3 find v(rla) at=15.4n
meas tran v4 find v(rlb) at=15.4n
echo "phase0_ref_lost_v = $&v1"
echo "phase0_en_cp_v = $&v2"
echo "trip_lead_a_v = $&v3"
echo "trip_lead_b_v = $&v4"
* lock falls at 15.51 ns (vdd/2): the tripped flop clears at once, and its en_cp returns
let tclr = 1e99
meas tran tclr when v(rlb)=$&hv fall=1 from=15.4n
let ten = 1e99
meas tran ten when v(enb)=$&hv rise=1 from=15.4n
let v5 = v(rlb)[length(time) - 1]
let v6 = v(enb)[length(time) - 1]
if v1 > 1e98 or v2 > 1e98 or v3 > 1e98 or v4 > 1e98 or tclr > 1e98 or ten > 1e98
  echo "a lock or clear measure failed"
  set bad = 1
end
let dclr = (tclr - 15.51n) * 1e12
let den = (ten - 15.51n) * 1e12
echo "clear_ref_lost_ps = $&dclr"
echo "clear_en_cp_ps = $&den"
echo "cleared_ref_lost_v = $&v5"
echo "cleared_en_cp_v = $&v6"
let dwa = -1
let dwb = -1
meas tran dwa when v(dna)=$&hv fall=1 from=12.5n
meas tran dwb when v(dnb)=$&hv fall=1 from=12.5n
let tfa = -1
let tfb = -1
meas tran tfa when v(fba)=$&hv fall=1 from=12.5n
meas tran tfb when v(fbb)=$&hv fall=1 from=12.5n
if dwa < 0 or dwb < 0 or tfa < 0 or tfb < 0
  echo "a trip-margin measure failed"
  set bad = 1
end
let ma = (tfa - dwa) * 1e12
let mb = (tfb - dwb) * 1e12
echo "dn_fall_before_fb_fall_ps_a = $&ma"
echo "dn_fall_before_fb_fall_ps_b = $&mb"
if $bad = 1
  echo "reflost_skew bench: FAIL"
  quit 1
end
quit 0
.endc
.end
