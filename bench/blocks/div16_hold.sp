div16 hold: droop of the dynamic nodes of each stage at the end of each hold, at 2 GHz (the lowest clock) and 1 GHz (holds twice as long)
* In stage k (clock c: clk for stage 1, q of stage k-1 after it) three nodes are held by their
*   own charge alone: q while c = 0 (both values), y and x while c = 1 (y either value; x low
*   when y was not discharged). Each is sampled just before its hold ends, 30 ps before c
*   crosses vdd/2 (before c's edge begins to couple into it): q before c rises, x and y before
*   c falls. Its droop is its distance from the nearer rail there: what its driver left on it
*   when it turned off (a TSPC y is cut off by x before it reaches its rail) and what leaked since.
* Two dividers, each clocked through a phase_buf (its aux0 load) from an ideal trapezoid with
* 25 ps edges; rst falls at 1 ns (the first hold of y after the release is sampled too); fb
* loaded with the wire and the logic's 2 fF. Leakage is worst at ss, 125 C.
* Prints the off-current of one fin of each flavour at the corner (ioff_na_ln, ln2, ln3: nmos
* slvt, lvt, rvt; lp, lp2, lp3: pmos), droop_mv_<node>_<f> (the worst of every hold in the run)
* and the worst at each clock; exits 1 if a node droops by more than 10 % of vdd at 2 GHz (1 GHz,
* below the range, is printed as the margin), a measure failed or the transient stopped early.
* Each sampling loop ends on the first edge past the run's end, which ngspice reports as a
* measure "out of interval"; those lines are expected.
* Run: bench/blocks/run.sh bench/blocks/div16_hold.sp ss
Vdd  vdd 0 {vdd}
Vp2 p2 0 PULSE(0 {vdd} 50p 25p 25p {500p/2-25p} 500p)
Vp1 p1 0 PULSE(0 {vdd} 50p 25p 25p {1000p/2-25p} 1000p)
Vrst rst 0 PWL(0 {vdd} 0.99n {vdd} 1.01n 0)
Xb2 p2 clk2 vdd 0 phase_buf
Cw2 clk2 0 {cwire*cscale}
X2 clk2 rst fb2 q4x2 vdd 0 div16
Cfb2 fb2 0 {cwire*cscale+2f*cscale}
Xb1 p1 clk1 vdd 0 phase_buf
Cw1 clk1 0 {cwire*cscale}
X1 clk1 rst fb1 q4x1 vdd 0 div16
Cfb1 fb1 0 {cwire*cscale+2f*cscale}
* Off-current per fin at this corner (Vgs = 0, |Vds| = vdd), each device on its own source
Vln  ln  0 {vdd}
Nls  ln  0 0 0 nmos_slvt l=20n nfin=1 delvtrand=0
Vln2 ln2 0 {vdd}
Nll  ln2 0 0 0 nmos_lvt l=20n nfin=1 delvtrand=0
Vln3 ln3 0 {vdd}
Nlr  ln3 0 0 0 nmos_rvt l=20n nfin=1 delvtrand=0
Vlp  lp  0 {vdd}
Nps  0 lp lp lp pmos_slvt l=20n nfin=1 delvtrand=0
Vlp2 lp2 0 {vdd}
Npl  0 lp2 lp2 lp2 pmos_lvt l=20n nfin=1 delvtrand=0
Vlp3 lp3 0 {vdd}
Npr  0 lp3 lp3 lp3 pmos_rvt l=20n nfin=1 delvtrand=0
.option klu
.options rshunt=1e12 itl1=1000
.tran 1.5p 26n 0 1.5p
.control
run
let tend = time[length(time)-1]
echo "tran_stop_ns = $&tend"
let vsup = v(vdd)[0]
let vh = 0.5*vsup
let m_rst = 1e99
meas tran m_rst when v(rst)=$&vh fall=1
foreach s ln ln2 ln3 lp lp2 lp3
  let il = -1e9*i(V{$s})[0]
  echo "ioff_na_{$s} = $&il"
end
let worst = 0
let worst1 = 0
let nsamp = 0
foreach f 2 1
  foreach k 1 2 3 4
* q4 is a port of div16 (the lost-reference flop's clock): its node is q4x2 or q4x1 here
    set qn = x{$f}.q{$k}
    if $k = 1
      set c = clk{$f}
    end
    if $k = 2
      set c = x{$f}.q1
    end
    if $k = 3
      set c = x{$f}.q2
    end
    if $k = 4
      set c = x{$f}.q3
      set qn = q4x{$f}
    end
* q: held while c = 0, sampled as c starts to rise
    let dq = 0
    let n = 1
    while n < 40
      let m_e = 1e99
      meas tran m_e when v($c)=$&vh rise=$&n td=$&m_rst
      if m_e > 1e98
        break
      end
      let m_e = m_e - 30p
      let m_s = 1e99
      meas tran m_s find v($qn) at=$&m_e
      if m_s > 1e98
        break
      end
      let dd = m_s
      if m_s > vh
        let dd = vsup - m_s
      end
      if dd > dq
        let dq = dd
      end
      let nsamp = nsamp + 1
      let n = n + 1
    end
* y and x: held while c = 1, sampled as c starts to fall
    let dy = 0
    let dx = 0
    let n = 1
    while n < 40
      let m_e = 1e99
      meas tran m_e when v($c)=$&vh fall=$&n td=$&m_rst
      if m_e > 1e98
        break
      end
      let m_e = m_e - 30p
      let m_s = 1e99
      meas tran m_s find v(x{$f}.y{$k}) at=$&m_e
      let m_t = 1e99
      meas tran m_t find v(x{$f}.x{$k}) at=$&m_e
      if m_s > 1e98
        break
      end
      if m_t > 1e98
        break
      end
      let dd = m_s
      if m_s > vh
        let dd = vsup - m_s
      end
      if dd > dy
        let dy = dd
      end
      let dd = m_t
      if m_t > vh
        let dd = vsup - m_t
      end
      if dd > dx
        let dx = dd
      end
      let nsamp = nsamp + 1
      let n = n + 1
    end
    let dq = dq*1e3
    let dy = dy*1e3
    let dx = dx*1e3
    echo "droop_mv_q{$k}_{$f}ghz = $&dq"
    echo "droop_mv_y{$k}_{$f}ghz = $&dy"
    echo "droop_mv_x{$k}_{$f}ghz = $&dx"
    if $f = 2
      if dq > worst
        let worst = dq
      end
      if dy > worst
        let worst = dy
      end
      if dx > worst
        let worst = dx
      end
    else
      if dq > worst1
        let worst1 = dq
      end
      if dy > worst1
        let worst1 = dy
      end
      if dx > worst1
        let worst1 = dx
      end
    end
  end
end
echo "samples = $&nsamp"
echo "droop_mv_worst_2ghz = $&worst"
echo "droop_mv_worst_1ghz = $&worst1"
let lim = 100*vsup
if tend < 25.99n
  echo "div16 hold: the transient stopped early"
  quit 1
end
if m_rst > 1e98
  quit 1
end
if nsamp < 40
  echo "div16 hold: too few samples (a measure failed)"
  quit 1
end
if worst > lim
  echo "div16 hold: a dynamic node droops by more than 10 % of vdd at 2 GHz"
  quit 1
end
quit 0
.endc
.end
