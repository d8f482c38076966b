* bosring behavioural closed loop: pfd_b, cp_b, the real lpf, vco_b, div16_b
*
* Run: bench/blocks/run.sh bench/behav_loop.sp tt   (or ss, ff)
* run.sh puts the corner's header (models, .temp, vdd rscale cscale cwire mm
* sigvt) and every ip/*.sp, the real lpf among them, after this title line.
* The behavioural blocks are included by their path from the project's root
* (run.sh sets ngspice's sourcepath to it).
* bench/behav_loop.py --swap BLOCK,... swaps blocks for their transistor leaves.
.include ip/behav/pfd.sp
.include ip/behav/cp.sp
.include ip/behav/vco.sp
.include ip/behav/div16.sp

* fref: reference; f0 kvco v0: the oscillator's line (the ring bench's measured gain at tt, band 7).
* bench/behav_loop.py overrides fref and f0 for the 220 and 280 MHz cases.
.param fref=250e6 f0=4e9 kvco=2.0e9 v0=0.35
.param tref={1/fref} tdref=0.25n tforce=200n
* release on the first reference rising edge after force_mid ends, 30 ps
* after its mid-swing, as from a flop clocked by the reference
.param krel={ceil((tforce - tdref)*fref - 1e-6)}
.param trel={tdref + krel*tref + 10p + 30p}
* force, then acquisition (under 0.5 us), then 64 cycles and margin
.param tstop={trel + 0.7u + 64*tref}
.csparam tstop={tstop}
.csparam trel_set={trel}

Vdd vdd 0 {vdd}
Vss vss 0 0
* reference: ideal square 0..vdd, 20 ps edges, 50 % at mid-swing
Vref ref 0 PULSE(0 {vdd} {tdref} 20p 20p {tref/2 - 20p} {tref})
* ring enable: on from 1 ns (RESET keeps the ring running)
Vring ring_en 0 PWL(0 0 1n 0 1.01n {vdd})
* force_mid: on for the first 200 ns
Vfm force_mid 0 PWL(0 {vdd} {tforce} {vdd} {tforce + 10p} 0)
* cp_en up and pfd_rst, div_rst down together on one reference edge
Ven cp_en 0 PWL(0 0 {trel} 0 {trel + 10p} {vdd})
Vrst rst 0 PWL(0 {vdd} {trel} {vdd} {trel + 10p} 0)

Xpfd ref fb rst up upb dn dnb vdd vss pfd_b
Xcp up upb dn dnb cp_en vss vctrl vdum vdd vss cp_b
Edum vdum 0 vctrl 0 1          $ stands in for the OTA holding vdum at vctrl
Xlpf vctrl vss lpf
* vmid: ideal switch to a vdd/2 source; 10 Ohm against C1 settles in 1 ns
Vmid vmid 0 {vdd/2}
Sfm vctrl vmid force_mid 0 sw_force
.model sw_force sw(vt={vdd/2} vh=0 ron=10 roff=1e13)
Xvco vctrl ring_en clk vdd vss vco_b f0={f0} v0={v0} kvco={kvco}
Xdiv clk rst fb vdd vss div16_b

* gear: trapezoidal rings on the PFD's behavioural latches and takes 3x the
* Newton iterations. 5 ps at most: the divider's bridge decides at a time point.
.options method=gear
.tran 1p {tstop} 0 5p
.save v(ref) v(fb) v(cp_en) v(vctrl) v(vdd)

.control
run
* ---- the transient must reach its stop
let tend = time[length(time) - 1]
if tend < tstop - 1p
  echo "sim_reached_stop = 0"
  echo "ERROR: transient stopped at $&tend of $&tstop"
  quit 1
end
echo "sim_reached_stop = 1"
let vh = 0.5*v(vdd)[0]
* ---- reference edges: measured once, then t(n) = tr1 + n T (ideal source)
let tr1 = -1
let tr2 = -1
let trl = -1
meas tran tr1 when v(ref)=$&vh rise=1
meas tran tr2 when v(ref)=$&vh rise=2
meas tran trl when v(cp_en)=$&vh rise=1
if tr1 < 0
  echo "ERROR: measure tr1 failed"
  quit 1
end
if tr2 < 0
  echo "ERROR: measure tr2 failed"
  quit 1
end
if trl < 0
  echo "ERROR: measure of the release failed"
  quit 1
end
let tp = tr2 - tr1
* ---- every fb rising edge after the release, paired with the nearest
* reference rising edge; a lock is 64 consecutive reference cycles within 10 ps
let nfb = 0
let run = 0
let esum = 0
let nprev = -10
let locked = 0
let tlock = 0
let spe = 0
let emax_after = 0
let tfrom = trl
let tlast = trl
let more = 1
while more > 0
  let tf = -1
  meas tran tf when v(fb)=$&vh rise=1 from=$&tfrom
  if tf < 0
    let more = 0
  else
    let nfb = nfb + 1
    let n = floor((tf - tr1)/tp + 0.5)
    let e = tf - (tr1 + n*tp)
    if locked > 0
      if abs(e) > emax_after
        let emax_after = abs(e)
      end
    end
    if abs(e) <= 10e-12
      if n <> nprev + 1
        let run = 0
        let esum = 0
      end
      if run = 0
        let nstart = n
      end
      let run = run + 1
      let esum = esum + e
      if run = 64
        if locked = 0
          let locked = 1
          let tlock = tr1 + nstart*tp
          let spe = abs(esum/64)
          let emax_after = 0
        end
      end
    else
      let run = 0
      let esum = 0
    end
    let nprev = n
    let tlast = tf
    let tfrom = tf + 0.25*tp
  end
end
* fb must still be running at the end
if tend - tlast > 2*tp
  echo "ERROR: fb stopped at $&tlast"
  let locked = 0
end
let lock_ns = (tlock - trl)*1e9
let spe_ps = spe*1e12
let emax_ps = emax_after*1e12
let vfin = v(vctrl)[length(time) - 1]
let fref_mhz = 1e-6/tp
echo "fref_mhz = $&fref_mhz"
echo "fb_edges = $&nfb"
echo "phase_locked = $&locked"
if locked > 0
  echo "lock_time_ns = $&lock_ns"
  echo "static_phase_error_ps = $&spe_ps"
  echo "max_error_after_lock_ps = $&emax_ps"
end
echo "vctrl_final = $&vfin"
if locked = 0
  quit 1
end
quit 0
.endc
.end
