pdwide_skew: the detector and pump with and without the window flop on up and dn (design review, RV-2)
* Run: bench/blocks/run.sh bench/blocks/pdwide_skew.sp CORNER
* Two detectors, each driving a pump as in bench/blocks/pfd.sp (en = 1, vctrl and vdum held at
* vdd/2), ref and fb together (phase 0), 20 ps edges, 250 MHz; the second detector's up and dn
* also drive a pdwide (pd_wide into 1 fF). Measured on the cycle with edges at 5 ns:
*   up_dn_skew_ps     up's rise after dn's (vdd/2), the detector's own offset at phase 0
*   up_upb_skew_ps, dn_dnb_skew_ps   upb's fall after up's rise, dnb's after dn's (RV-2: <= 1 ps)
*   reset_pulse_ps    both high (as in bench/blocks/pfd.sp)
*   charge_fc         the pump's charge into vctrl over the cycle
* each without (_0) and with (_1) the window flop, and the changes (_delta). Exits 1 on a failed
* measure or a run that stops early.
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
vrst rst 0 pulse({vdd} 0 0.5n 20p 20p 1u 2u)
vref ref 0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)
vfb  fb  0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)
.options rshunt=1e12 itl1=1000
* without
Xp0 ref fb rst up0 upb0 dn0 dnb0 vdd 0 pfd
ib0 vdd ib0 10u
vc0 c0 mid 0
Xc0 up0 upb0 dn0 dnb0 vdd ib0 c0 mid vdd 0 cp
* with
Xp1 ref fb rst up1 upb1 dn1 dnb1 vdd 0 pfd
ib1 vdd ib1 10u
vc1 c1 mid 0
Xc1 up1 upb1 dn1 dnb1 vdd ib1 c1 mid vdd 0 cp
Xw1 up1 dn1 rst pdw1 vdd 0 pdwide
Cl1 pdw1 0 1f
.control
set bad = 0
tran 1.5p 9n 0 1.5p
let tend = time[length(time) - 1] * 1e9
echo "tran_stop_ns = $&tend"
if tend < 8.99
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
  echo "reset_pulse_ps_$k = $&pw"
  echo "charge_fc_$k = $&qf"
  set sk$k = "$&sk"
  set su$k = "$&su"
  set sd$k = "$&sd"
  set pw$k = "$&pw"
  set qf$k = "$&qf"
end
let d = ($sk1 - $sk0)
echo "up_dn_skew_ps_delta = $&d"
let d = ($su1 - $su0)
echo "up_upb_skew_ps_delta = $&d"
let d = ($sd1 - $sd0)
echo "dn_dnb_skew_ps_delta = $&d"
let d = ($pw1 - $pw0)
echo "reset_pulse_ps_delta = $&d"
let d = ($qf1 - $qf0)
echo "charge_fc_delta = $&d"
meas tran vw find v(pdw1) at=8.9n
echo "pd_wide_at_phase_0 = $&vw"
if $bad = 1
  echo "pdwide_skew bench: FAIL"
  quit 1
end
quit 0
.endc
.end
