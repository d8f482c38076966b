* ring seeds: the ring's frequency over 20 fixed mismatch seeds, one band, vctrl at mid-rail
* Design review RV-11. bench/ring.sp's circuit (bias, vtoi, ring, lane and aux buffers, divider
* held in reset, dummy loads, wire loads) with mm = 1: every device draws its own 15 mV threshold
* offset (delvtrand on every instance). Seeds 1..20, each by setseed and mc_source (the circuit
* parsed again with new draws); one 10 ns transient a seed (down to 0.6 GHz), f from four periods of ph0 from its
* 2nd rising edge (each measure made after its own run; destroy all leaves no old value). Prints
* f of every seed and the spread (min, max, mean, sigma).
* Band 8 at vdd/2, the review's case (RV-11) and the band nearest 4 GHz at tt before and after
* this issue (3.97 and 4.09 GHz at mm = 0). bench/blocks/run.sh puts its PARAM=VALUE lines in the
* header, before this deck's .param cards, which win: another band is an edit of the card below.
* Run: bench/blocks/run.sh bench/blocks/ring_seeds.sp tt   (about 400 s of one core)
.param mm=1
.param b0=0 b1=0 b2=0 b3=1 b4=0 vc={vdd/2}
.options rshunt=1e12 itl1=1000
Vdd   vdd   0 {vdd}
Iib   vdd   ibias 10u
Vctrl vctrl 0 {vc}
Ven   en    0 pwl(0 0 100p 0 120p {vdd})
Vb0   b0    0 {b0*vdd}
Vb1   b1    0 {b1*vdd}
Vb2   b2    0 {b2*vdd}
Vb3   b3    0 {b3*vdd}
Vb4   b4    0 {b4*vdd}
Vrst  drst  0 {vdd}
Xbias ibias ib_cp ib_ota ib_vtoi vdd 0 bias
Vcp   ib_cp  0 {vdd/2}
Vota  ib_ota 0 {vdd/2}
* fast tied low (0): the deck starts from an operating point, the V-to-I settled (RV-18)
Xvtoi vctrl b0 b1 b2 b3 b4 ib_vtoi 0 pbias nbias vdd 0 vtoi
Xring pbias nbias en n0 n1 n2 n3 n4 vdd 0 ring
Xl0 n0 ph0 vdd 0 phase_buf
Xl1 n2 ph1 vdd 0 phase_buf
Xl2 n4 ph2 vdd 0 phase_buf
Xl3 n1 ph3 vdd 0 phase_buf
Xl4 n3 ph4 vdd 0 phase_buf
Cl0 ph0 0 {20f*cscale}
Cl1 ph1 0 {20f*cscale}
Cl2 ph2 0 {20f*cscale}
Cl3 ph3 0 {20f*cscale}
Cl4 ph4 0 {20f*cscale}
Xa0 n0 aux0 vdd 0 phase_buf
Xa1 n1 aux1 vdd 0 phase_buf
Xa2 n2 aux2 vdd 0 phase_buf
Xa3 n3 aux3 vdd 0 phase_buf
Xa4 n4 aux4 vdd 0 phase_buf
Xdiv aux0 drst fb q4 vdd 0 div16
Xd1 aux1 vdd 0 divload
Xd2 aux2 vdd 0 divload
Xd3 aux3 vdd 0 divload
Xd4 aux4 vdd 0 divload
Cw_ib_vtoi ib_vtoi 0 {cwire*cscale}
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
Cfb_logic fb 0 {2f*cscale}
.tran 2p 10n 0 2p
.control
* the tally lives in the const plot, which destroy leaves alone
setplot const
let nseed = 20
let fsum = 0
let fsq = 0
let fmin = 1e3
let nslow = 0
let fmax = 0
let k = 1
while k <= nseed
  setseed $&k
  mc_source
  run
  let tend = time[length(time)-1]
  if tend < 9.999e-9
    echo "ring_seeds: seed $&k stopped at $&tend s"
    quit 1
  end
  let vh = v(vdd)[0] / 2
* t1, t2 set to 0 first: a measure that fails leaves them 0, never a value of another seed
  let t1 = 0
  let t2 = 0
  meas tran t1 when v(ph0)=$&vh rise=2
  meas tran t2 when v(ph0)=$&vh rise=6
  if t2 = 0
* no six edges in 10 ns: a ring below 0.6 GHz (or stopped), counted, not averaged
    echo "seed $&const.k f_ghz below 0.6"
    let const.nslow = const.nslow + 1
  else
    let fk = 4 / (t2 - t1) / 1e9
    echo "seed $&const.k f_ghz = $&fk"
    let const.fsum = const.fsum + fk
    let const.fsq = const.fsq + fk^2
    if fk < const.fmin
      let const.fmin = fk
    end
    if fk > const.fmax
      let const.fmax = fk
    end
  end
  setplot const
  destroy all
  let k = k + 1
end
let nf = nseed - nslow
let fmean = fsum / nf
let fsig = sqrt(fsq / nf - fmean^2)
echo "slow_seeds = $&nslow  (below 0.6 GHz; min, max, mean and sigma are of the others)"
echo "f_min_ghz = $&fmin"
echo "f_max_ghz = $&fmax"
echo "f_mean_ghz = $&fmean"
echo "f_sigma_ghz = $&fsig"
quit
.endc
.end
