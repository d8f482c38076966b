# Notes of the jitter helper: model/jitter.py (issue 7, part 4)

The random-jitter estimate of the specification's jitter row (architecture, "Benches and
models"; design review, RV-6; second review of the plan, case 3). Everything it prints is an
estimate from the transistors' .noise and an impulse sensitivity function, not a measurement.

## What was built

| file | what |
|---|---|
| model/jitter.py | the estimate: runs the decks below, shapes each source by the loop (python-control), integrates, prints, plots |
| bench/noise/ring_cell.sp | bench/ring_sweep.sp's circuit card for card (ring, V-to-I, bias, buffers, divider loads, wire loads), with the ring's bias ports on nets of their own, pbias_r and nbias_r; jitter.py fails if the two decks' cards part |
| bench/noise/isf.sp | one transient: 40 charge kicks into n0, then steps of nbias_r, pbias_r and vctrl |
| bench/noise/ring_noise.sp | .noise of the ring's devices at 40 points of a cycle, its nodes held at the transient's values |
| bench/noise/loop_noise.sp | .noise at the loop's DC point: pump on, V-to-I and bias as frequency noise, the filter's R1, the OTA with the pump off |
| bench/noise/pulse.sp | one transient of detector, pump and OTA with ref = fb: the pump's on-time and the charge shared from vdum |
| docs/plots/pn_ss.png | phase noise by source at ss (the ss run below) |

No leaf's inside is written in any of them: they use the leaves' ports and bench/ring_sweep.sp's
nets only, and read ip/ as it stands when they run.

## Method (model/jitter.py's docstring has the same, equation by equation)

1. **Point.** Without --band/--vctrl: bench/ring.py's sweep() at vdd/2 over bands 0, 4, .., 28, 31,
   then the bracketing pair at vdd/2 and vdd/2 +- 50 mV; the nearer band at mid-rail (as the logic
   keeps it) and the vctrl for 4.000 GHz from a parabola through its three points.
2. **ISF** (bench/noise/isf.sp, 1 ps maximum step). From 2 ns on, K = 40 triangles of
   q = 0.02 fC (4 ps wide) into n0, one every 3 + 1/40 periods, so they step through the cycle.
   All rising and falling edges of ph0 over the stretch are fitted at once by least squares,
   t = a_edge + n T + sum of s_j over the kicks j before the edge, leaving out each kick's own
   edge and the period after it; h(tau_j) = s_j / q (s/C), tau_j the kick's place after n0's
   last rising crossing of vdd/2. Then 2 ns segments with nbias_r, then pbias_r, stepped 3 mV
   (kn, kp = df/dV of each bias line) and vctrl stepped 10 mV (Kvco at the point).
3. **Ring devices** (bench/noise/ring_noise.sp). At 40 places of one quiet cycle, n0..n4 and the
   ring's two bias ports held at their transient values; .noise of the current in Vf0 (short
   circuit into n0), per device. White part S_w (all devices, at 100 MHz, less flicker), flicker
   S_fl,d per device (the devices whose flicker reaches n0, found in a first pass at 4 places).
   Five alike nodes:
   S_x(f) = 5 [<h^2 S_w> + sum_d <h sqrt(S_fl,d(f))>^2] / (2 pi f)^2, S_phi = (2 pi f0)^2 S_x.
4. **V-to-I and bias** (loop_noise.sp, vctrl an ideal source at the point, ring stopped as load):
   one output v(fm) = kn v(nbias) + kp v(pbias), so the two lines' correlation is kept;
   S_phi = S_fm / f^2.
5. **Pump**: current noise into vctrl with up = dn = 1 (cp, its mirrors, the bias's ib_cp), gated
   by the on-time t_on from pulse.sp at duty d = t_on fref: d S_w + d^2 S_fl(f). **OTA**: each
   switching to vctrl shares C_sh (v(vdum) - v(vctrl)) with vctrl; C_sh = dQ/dv from pulse.sp
   (vdum offset 5 mV from the fourth cycle), v(vdum) noise from .noise with the pump off, folded
   by sampling at fref: (C_sh fref)^2 sum_k S_delta(|f - k fref|). S_phi = (2 pi / Icp)^2 S_i.
6. **Filter R1**: .noise of v(vctrl) of the model's own R1, C1, C2 with the pump open; S_phi =
   (Kvco / f)^2 S_v.
7. **Loop**: L(s) = Icp Z(s) Kvco / (N s), Z the architecture's second-order filter; ring, V-to-I
   and filter times |1/(1+L)|^2, pump times |N L/(1+L)|^2; sigma_t = sqrt(int S_phi df) / (2 pi N
   fref), 10 kHz to 125 MHz, each source alone and their power sum.

**Flicker**: the kit's model cards (7nm_TT/SS/FF.pm) set no noise parameter; BSIM-CMG's own
default flicker coefficients act (ngspice lists a 1overf source for every device), so flicker is
in the estimate but is not fitted to any silicon.

Not counted: the reference's noise (ideal), the buffers' and divider's own noise, bias-line noise
near harmonics of f0, and the correlation of the bias block's share in the pump and in the V-to-I.

## Figures (design use, --corner; loop: Icp 50 uA, R1 C1 C2 of ip/lpf.sp times the corner's
rscale and cscale, Kvco the ring's own at the point, measured in the ISF run since no --kvco)

Each figure is an estimate (ps rms, 10 kHz to 125 MHz, at 4.000 GHz). Shares are in ps alone and,
in brackets, of the total noise power. CPU: this process and its ngspice runs, one core, the
machine shared with other helpers' jobs (the same command took 245 and 277 s at tt, 196 to 252 s
at ss over three runs, with identical figures).

| corner | band, vctrl | ring f0 | Kvco | crossover, PM | pump on-time | rj_ps | ring | V-to-I and bias | pump and OTA | filter R1 | CPU |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 8, 0.3645 V | 4.0008 GHz | 2.180 GHz/V | 5.02 MHz, 62.8 deg | 48.8 ps | **18.19** | 8.23 (21%) | 16.21 (79%) | 0.33 | 0.42 | 245 to 277 s |
| ss | 8, 0.3399 V | 4.0010 GHz | 1.354 GHz/V | 3.71 MHz, 62.8 deg | 70.9 ps | **18.96** | 10.43 (30%) | 15.82 (70%) | 0.33 | 0.39 | 196 to 252 s |
| ff | 13, 0.3591 V | 4.0003 GHz | 2.889 GHz/V | 5.55 MHz, 61.1 deg | 35.2 ps | **17.07** | 7.07 (17%) | 15.53 (83%) | 0.32 | 0.43 | 228 s |

The specification's row (model.rj_ps <= 4 ps at ss) would be missed by 4.7 times; the stretch at
every corner too. Commands (from the worktree's root, design use, no --kvco: Kvco the ring's own):

    python3 model/jitter.py --icp 50e-6 --r1 4900 --c1 26e-12 --c2 1.62e-12 --n 16 --fref 250e6 --corner tt
    python3 model/jitter.py --icp 50e-6 --r1 5880 --c1 31.2e-12 --c2 1.944e-12 --n 16 --fref 250e6 --corner ss --plot docs/plots/pn_ss.png
    python3 model/jitter.py --icp 50e-6 --r1 3920 --c1 20.8e-12 --c2 1.296e-12 --n 16 --fref 250e6 --corner ff

Cost by step at ss (the run that made docs/plots/pn_ss.png): band and vctrl search 46 s, ISF
transient 99 s, ring noise 32 s, loop noise 4 s, pulse 14 s. The budget of 4 minutes a call at ss holds only with --band and --vctrl given
(the model bench's call), as run at ss:

    python3 model/jitter.py --icp 50e-6 --kvco 1.354e9 --r1 5880 --c1 31.2e-12 --c2 1.944e-12 --n 16 --fref 250e6 --band 8 --vctrl 0.3399 --corner ss

143 s of one core (rj_ps 18.960; ring 10.434, V-to-I 15.823, pump 0.335, R1 0.386). Without them
the search adds 54 to 67 s: 235 to 252 s at ss.

Under signoff, the [[bench]] block "jitter" of this worktree's signoff/bosring.toml (the
--lpf-ip option: R1, C1, C2 read from ip/lpf.sp and scaled by the header's rscale and cscale):
`signoff sim signoff/bosring.toml jitter --corner ss` printed rj_ps=18.958, rj_ring_ps=10.432,
rj_vtoi_ps=15.821, rj_pump_ps=0.3348, rj_filter_ps=0.3856, jitter_wall_s=235 (4 min of one
core): the same figures as the design run, through signoff's header and netlist and
bench/spice.py's run() in $SIGNOFF_DIR/jitter/.

## Checks of the method (tt, band 8, vctrl 0.3645 V, the ISF deck alone)

- Linear region: kicks of 0.04 fC instead of 0.02 fC give an rms ISF within 0.5% (15 929 against
  16 001 s/C; point by point 2.6% rms, numerical scatter and curvature together). Largest shift
  of a 0.02 fC kick: 0.55 to 0.72 ps over the corners, of a 250 ps period.
- Step: a 2 ps maximum step gives an rms ISF 3% lower (15 518 s/C) and f0 175 ppm off the 1 ps
  run; the ISF runs at 1 ps (118 s at tt against 77 s at 2 ps).
- The ISF fit: residual 0.0001 ps rms over 150 edges; kn, kp, Kvco agree within 0.1% between the
  runs.

## V-to-I and bias against the second review's case 3 (about 10 ps at ss)

The estimate gives 15.8 ps at ss: the case holds, and is larger than its arithmetic said, for
three reasons, each measured at ss with the same decks:
- **Both bias lines.** The case counted the N side (nbias) alone. pbias is copied from nbias
  through the V-to-I's 1:1 NMOS and PMOS diode, so its noise moves the ring the same way:
  nbias alone 7.3 ps, pbias alone 9.0 ps, together 15.8 ps (nearly in amplitude, as correlated).
- **The loop at ss.** Kvco at the point is 1.35 GHz/V at ss, not the 2.05 GHz/V the filter was
  designed for, so the crossover is 3.71 MHz, not 5; the second-order loop peaks 1.55 dB in
  |1/(1+L)|^2. White frequency noise alone (490 Hz/rtHz, both lines): 10.9 ps by the case's
  first-order arithmetic at 5 MHz, 12.7 ps at 3.71 MHz, 14.5 ps through the real L(s).
- **Flicker** of the V-to-I's devices below the crossover: 14.5 to 15.8 ps.
Where it comes from at 1 MHz (share of noise power, ss): xvtoi.N1 39% (the Ifix mirror's output
device: the 100 kHz filter on its gate removes the input diode's noise, not its own), N3 28% (the
Iu diode, D = 8 fins), N15 13% (the nbias diode), N4 8% (the always-on leg), N16 5%, N17 3%.
Input for the V-to-I's redesign: the plan's 1 ps for V-to-I and bias needs its frequency noise
some 24 dB lower at ss.

## The ring's own share

7.1 to 10.4 ps over the corners, against the plan's 1.2 ps: the free ring is about -73 dBc/Hz at
1 MHz at tt (4 GHz). The white current noise into a node is about 2 to 2.6 pA/rtHz all along the
cycle (starve device and switch in saturation on an edge, the holding switch's channel in triode
between edges), and the ISF peaks at 3.3e4 s/C at tt (a 0.02 fC kick moves the edges 0.65 ps:
the node charges with about 30 uA). Not measured here: the ring's own supply current. The plan's
1.2 ps needs the ring's phase noise some 19 dB lower at ss (10.4 to 1.2 ps), or a wider loop (the
share of white f^-2 noise falls as one over the square root of the crossover).

## Failures met

- **Loop-noise deck wrote no spectra** (tt, first run; the driver then failed on the missing
  file). ngspice leaves the integrated-noise plot current after .noise, so `wrdata
  onoise_spectrum` found no vector; and the driver's error check let "no such vector" pass.
  Fix: setplot to each run's spectrum plot, and any line starting with Error fails the run.
- **Plot names shifted** (ss, after adding the per-device listings at 1 MHz). A .noise at one
  frequency makes one plot, not two, so the plots after it were numbered one lower. Fix: the
  numbering written out for ngspice 45 (noise1, 3, 4, 6, 7, 9) in the deck's control block; a
  wrong plot fails the run.
- **Pulse deck: operating point NaN on every node** (tt). With ref = fb = 0 and rst = 0 at DC the
  detector's dynamic flops had no defined state. Fix: the detector held in reset at the
  operating point and released 0.2 reference periods before the first edge (as bench/blocks/spe.sp).
- **Kicks in pairs.** A stride of M + 1/K + 0.0137 periods wrapped the cycle in 26 kicks, so the
  40 places came in pairs 1.4 ps apart. Fix: a stride of exactly M + 1/K periods (40 places
  about 6.2 ps apart).
