pdwide: the window flop's threshold, pd_wide after pulses of 25 to 400 ps, the load on up and dn
* Run: bench/blocks/run.sh bench/blocks/pdwide.sp CORNER   (tt, ss, ff; TEMP=-40 or 125 to move
* the temperature). Inputs are ideal 10 ps ramps (0 to 100 %), widths at 50 %, pd_wide into 1 fF.
* X1, the sequence (one pulse each 4 ns, pd_wide read 1.5 ns after each start):
*   up 40, up 250, up 150, up 400, up 40, dn 400, dn 150, dn 250, dn 40, up 400, pfd_rst 1 ns,
*   up 400, up 250 with dn for its last 35 ps (a detector pulse), up 25 (the shortest reset pulse)
*   after a wide one, up 400, up 40 with dn for its last 35 ps (a locked cycle).
*   Prints each pulse, pd_wide after it (1 or 0, and 0.5 when between thirds of vdd) and whether
*   it is the expected value; wide_set_ps, up's rise to pd_wide's during the 400 ps pulse after a
*   narrow one; pd_wide's 20-80 % rise and fall times into 1 fF; pd_wide's least value while it
*   should stay high through a wide pulse's end, and its largest while it should stay low; the
*   cell's supply current at rest in both states and with pfd_rst held (X1 has its own supply).
* X2, the threshold: a 40 ps or a 400 ps pulse (pd_wide 0 or 1 before), then one pulse of width
*   W; a bisection over W from 60 to 500 ps (eight runs, 1.7 ps) gives the widest W read as narrow:
*   threshold_from0_ps, threshold_from1_ps.
* X3, the load: up, then dn, stepped 0 -> vdd -> 0 alone by an ideal source; the charge it gives
*   over each edge over vdd is the capacitance the detector's output sees (gates and Miller):
*   up_load_rise_ff, up_load_fall_ff, dn_load_rise_ff, dn_load_fall_ff.
* Exits 1 if a run stops early, a measure fails or a pulse reads wrong.

* ---- Sources
vdd vdd 0 {vdd}
vdd1 vdd1 0 {vdd}
vrst1 rst1 0 pwl(0 {vdd} 1n {vdd} 1.01n 0 40n 0 40.01n {vdd} 41n {vdd} 41.01n 0)
vup1 up1 0 pwl(0 0 1.995n 0 2.005n {vdd} 2.035n {vdd}
+ 2.045n 0 5.995n 0 6.005n {vdd} 6.245n {vdd}
+ 6.255n 0 9.995n 0 10.005n {vdd} 10.145n {vdd}
+ 10.155n 0 13.995n 0 14.005n {vdd} 14.395n {vdd}
+ 14.405n 0 17.995n 0 18.005n {vdd} 18.035n {vdd}
+ 18.045n 0 37.995n 0 38.005n {vdd} 38.395n {vdd}
+ 38.405n 0 41.995n 0 42.005n {vdd} 42.395n {vdd}
+ 42.405n 0 45.995n 0 46.005n {vdd} 46.245n {vdd}
+ 46.255n 0 49.995n 0 50.005n {vdd} 50.02n {vdd}
+ 50.03n 0 53.995n 0 54.005n {vdd} 54.395n {vdd}
+ 54.405n 0 57.995n 0 58.005n {vdd} 58.035n {vdd}
+ 58.045n 0)
vdn1 dn1 0 pwl(0 0 21.995n 0 22.005n {vdd} 22.395n {vdd}
+ 22.405n 0 25.995n 0 26.005n {vdd} 26.145n {vdd}
+ 26.155n 0 29.995n 0 30.005n {vdd} 30.245n {vdd}
+ 30.255n 0 33.995n 0 34.005n {vdd} 34.035n {vdd}
+ 34.045n 0 46.21n 0 46.22n {vdd} 46.245n {vdd}
+ 46.255n 0 58n 0 58.01n {vdd} 58.035n {vdd}
+ 58.045n 0)
* X2: up2 = the first pulse (vpre, at 1 ns) + the pulse under test (vtest, at 4 ns), in series
vrst2 rst2 0 pwl(0 {vdd} 0.5n {vdd} 0.51n 0)
vpre  u2a 0   pulse(0 {vdd} 1n 10p 10p 30p 100n)
vtest up2 u2a pulse(0 {vdd} 4n 10p 10p 190p 100n)
vdn2 dn2 0 0
* X3: up3 steps at 1 ns and 2 ns, dn3 at 3 ns and 4 ns
vup3 up3 0 pulse(0 {vdd} 1n 10p 10p 990p 100n)
vdn3 dn3 0 pulse(0 {vdd} 3n 10p 10p 990p 100n)
vrst3 rst3 0 0

* rshunt, itl1: as the loop deck (bench/loop.sp); this deck's operating point failed without them
* ("trouble with node x1.n1") with the spare sources present
.options rshunt=1e12 itl1=1000

* ---- Core
X1 up1 dn1 rst1 pdw1 vdd1 0 pdwide
Cl1 pdw1 0 1f
X2 up2 dn2 rst2 pdw2 vdd 0 pdwide
Cl2 pdw2 0 1f
X3 up3 dn3 rst3 pdw3 vdd 0 pdwide
Cl3 pdw3 0 1f

* ---- Measures and control
.control
* values kept across runs are shell variables (a vector lives in its run's plot only)
set bad = 0
* the sequence, the load
tran 1.5p 61n 0 1.5p
let vddv = v(vdd)[0]
set vddv = "$&vddv"
let tend = time[length(time) - 1] * 1e9
echo "tran_stop_ns = $&tend"
if tend < 60.99
  echo "run stopped early"
  set bad = 1
end
let vh = vddv / 2
let vlo = vddv / 3
let vhi = 2 * vddv / 3
set vh = "$&vh"
set vlo = "$&vlo"
set vhi = "$&vhi"
* pulse k: start (ns), what, expected pd_wide after it
compose starts values 2 6 10 14 18 22 26 30 34 38 42 46 50 54 58
compose expect values 0 1 0 1 0 1 0 1 0 1 1 1 0 1 0
let k = 0
foreach what up_40 up_250 up_150 up_400 up_40 dn_400 dn_150 dn_250 dn_40 up_400 up_400 up_250_dn_35 up_25 up_400 up_40_dn_35
  let ta = (starts[k] + 1.5) * 1e-9
  meas tran vread find v(pdw1) at=$&ta
  let got = 0.5
  if vread < vlo
    let got = 0
  end
  if vread > vhi
    let got = 1
  end
  let ok = 0
  if got = expect[k]
    let ok = 1
  else
    set bad = 1
  end
  let st = starts[k]
  let ex = expect[k]
  echo "pulse at $&st ns: $what pd_wide = $&got (expected $&ex, ok = $&ok)"
  if k = 9
    meas tran vrst find v(pdw1) at=41.5n
    let gotr = 1
    if vrst < vlo
      let gotr = 0
    else
      set bad = 1
    end
    echo "pfd_rst at 40 ns: pd_wide = $&gotr (expected 0)"
  end
  let k = k + 1
end
meas tran tup when v(dn1)=$&vh rise=1 from=21.9n to=22.1n
meas tran tset when v(pdw1)=$&vh rise=1 from=21.9n to=22.6n
let wset = (tset - tup) * 1e12
echo "wide_set_ps = $&wset"
let v20 = 0.2 * vddv
let v80 = 0.8 * vddv
meas tran tr20 when v(pdw1)=$&v20 rise=1 from=21.9n to=22.6n
meas tran tr80 when v(pdw1)=$&v80 rise=1 from=21.9n to=22.6n
meas tran tf80 when v(pdw1)=$&v80 fall=1 from=17.9n to=18.6n
meas tran tf20 when v(pdw1)=$&v20 fall=1 from=17.9n to=18.6n
let trise = (tr80 - tr20) * 1e12
let tfall = (tf20 - tf80) * 1e12
echo "pd_wide_rise_ps_1ff = $&trise"
echo "pd_wide_fall_ps_1ff = $&tfall"
* no glitch: pd_wide stays high through the end of a wide pulse after it was set (14.4, 54.4 ns),
* and low through a narrow pulse after a narrow one (2 ns) and after the locked cycle (58 ns)
meas tran hmin1 min v(pdw1) from=14.35n to=17.9n
meas tran hmin2 min v(pdw1) from=54.35n to=57.9n
meas tran lmax1 max v(pdw1) from=1.9n to=5.9n
meas tran lmax2 max v(pdw1) from=58.2n to=61n
let hmin = min(hmin1, hmin2)
let lmax = max(lmax1, lmax2)
echo "pd_wide_min_while_high_v = $&hmin"
echo "pd_wide_max_while_low_v = $&lmax"
if hmin < $vhi
  set bad = 1
end
if lmax > $vlo
  set bad = 1
end
* supply current at rest (no static current but leakage): after a narrow pulse (pd_wide 0),
* after a wide one (pd_wide 1), and with pfd_rst held
meas tran irest0 avg i(vdd1) from=5n to=5.9n
meas tran irest1 avg i(vdd1) from=16.5n to=17.9n
meas tran irst avg i(vdd1) from=40.3n to=40.9n
let ir0 = -irest0 * 1e9
let ir1 = -irest1 * 1e9
let irr = -irst * 1e9
echo "idd_rest_pdwide0_na = $&ir0"
echo "idd_rest_pdwide1_na = $&ir1"
echo "idd_pfd_rst_na = $&irr"
meas tran qur integ i(vup3) from=0.98n to=1.3n
meas tran quf integ i(vup3) from=1.98n to=2.3n
meas tran qdr integ i(vdn3) from=2.98n to=3.3n
meas tran qdf integ i(vdn3) from=3.98n to=4.3n
let cur = -qur / vddv * 1e15
let cuf = quf / vddv * 1e15
let cdr = -qdr / vddv * 1e15
let cdf = qdf / vddv * 1e15
echo "up_load_rise_ff = $&cur"
echo "up_load_fall_ff = $&cuf"
echo "dn_load_rise_ff = $&cdr"
echo "dn_load_fall_ff = $&cdf"
* the threshold, from pd_wide = 0 (first pulse 40 ps) and from pd_wide = 1 (first pulse 400 ps)
foreach first 40 400
  let fpw = $first * 1e-12 - 10e-12
  set fpw = "$&fpw"
  alter @vpre[pulse] = [ 0 $vddv 1e-9 10e-12 10e-12 $fpw 100e-9 ]
  set lo = 80e-12
  set hi = 400e-12
  foreach n 1 2 3 4 5 6 7
    let tpw = ($lo + $hi) / 2 - 10e-12
    set tpw = "$&tpw"
    alter @vtest[pulse] = [ 0 $vddv 4e-9 10e-12 10e-12 $tpw 100e-9 ]
    tran 1.5p 7n 0 1.5p
    let tend2 = time[length(time) - 1] * 1e9
    if tend2 < 6.99
      echo "run stopped early at $&tend2 ns"
      set bad = 1
    end
    meas tran vbefore find v(pdw2) at=3.9n
    if $first = 40
      if vbefore > $vlo
        echo "first pulse did not leave pd_wide at 0"
        set bad = 1
      end
    else
      if vbefore < $vhi
        echo "first pulse did not leave pd_wide at 1"
        set bad = 1
      end
    end
    meas tran vt find v(pdw2) at=6.9n
    let mid = ($lo + $hi) / 2
    if vt > $vh
      set hi = "$&mid"
    else
      set lo = "$&mid"
    end
  end
  let thr = $lo * 1e12
  if $first = 40
    echo "threshold_from0_ps = $&thr"
  else
    echo "threshold_from1_ps = $&thr"
  end
end
if $bad = 1
  echo "pdwide bench: FAIL"
  quit 1
end
quit 0
.endc
.end
