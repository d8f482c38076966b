# Design failures

Each failure met while building bosring: what failed, its cause, its fix. Newest last within a
block.

## Simulator and benches

- **Transient aborts above a 3 ps step.** A ring with bias and loads stopped with "Timestep too
  small" (trouble with a bias node or vdd) at a maximum step of 4 ps or more, at any integration
  method or iteration limit tried; 3 ps ran, 2 ps always. Cause: not found; the kit's devices
  (BSIM-CMG through OSDI) fail to converge after a long step. Fix: every transistor bench holds
  its maximum step to 2 ps (the div16 design deck at ff needed 1.5 ps, below).
- **Ring bench measures read as invalid.** `meas ... when v(ph0)={vdd/2}` inside `.control`
  does not substitute the parameter. Fix: the measures are `.meas` cards, and the driver parses
  their printed values, failing on any that failed.
- **"Trouble with node ibias" at the first time point** (ss, -40 C). The ideal 10 uA into the
  bias block's diode had nothing but device capacitance on it. Fix: the bias block decouples its
  mirror gate line with 50 fF, as a long reference line would be anyway.
- **Operating point at -40 C: every node NaN.** Ring-bench runs at ss and tt at -40 C failed
  their operating point now and then, whatever the start. Cause: the first divload was four
  devices with drain, source and bulk tied to one rail, at Vds = 0 exactly, where the kit's model
  gave NaN during the Newton iterations at -40 C. Fix: divload is two unloaded inverters of the
  same four gates. The decks also set rshunt = 1 TOhm (0.7 pA at most) and itl1 = 1000, and the
  bench driver retries a failed operating point with other starts only (bench/spice.py).
- **cp and pfd operating point at ff (-40 C)** (block decks). Nodes between two off devices in
  series float at DC, and at -40 C leakage is essentially zero. Fix: no series stacks in them that
  can both be off at DC.
- **Operating point at ff with three dividers in one deck** (div16 design deck). Fix there:
  `.option klu`.
- **div16 deck at ff stopped at 8.9 ns** at a 2 ps step (7.5 GHz buffers), at any method. Cause
  not found. Fix: 1.5 ps maximum step in that deck.
- **Ring bench over its 30 minutes in CI.** With eight corners side by side each ring run took
  12 to 21 s, and 96 runs a corner passed the bench's 30 minutes: signoff ended every ring job.
  Fix: runs of 3 ns (the slowest band's six edges), one thread a job, 45 minutes; the runs took
  about 23 minutes a corner in the next CI run.
- **The loop at ff aborts at 20.5 ns** ("Timestep too small", trouble with vcpen#branch) at a
  2 ps step, on a reference edge while the detector is held in reset. Cause not found; the
  div16 deck at ff needed 1.5 ps too. Not fixed here: the loop's rows at ff stand pending.
- **The tt loop had not locked when its run ended.** In 640 ns the detector error fell from 230 ps
  to 8.3 ps, but it stayed within 10 ps only for the last 35 cycles, not 64. Cause: a slow tail
  (the filter's zero at fc/4) approaching a static error near 8 ps, most of it the detector's own
  up/down offset (about 4.5 ps in its design deck). Not fixed here: the run is to be 900 ns
  (about 45 minutes) and the detector's offset halved.
- **A node named `gnd`** in the pump was ngspice's global ground, so a switch never turned on.
  Fix: renamed. Likewise a deck node `vdD` was the supply `vdd` (names are case-insensitive).

## Ring and V-to-I

- **Ring far too slow with its real loads.** With the lane and aux buffers (slvt inputs) and the
  divider on its nodes, the first cut (2-fin inverters, 4-fin starve devices, 16-fin bias diodes)
  ran at 1.7 to 2.7 GHz, against a prototype with lighter loads at 4.4 to 7 GHz. Fix: 6-fin slvt
  inverter devices and stop devices, 8-fin starve devices, and bias diodes sized for the bands.
- **Top bands saturating.** With 4-fin lvt inverters the top band flattened near 4 to 5 GHz (Kvco/f
  0.1 per volt at band 31, tt) and at ss, -40 C (0.665 V, cold: FinFET temperature inversion) it
  reached only 3.8 GHz. Fix: slvt inverter devices (lighter starving at the top) and more current
  (diodes of 16 fins for 8-fin starve devices): ss, -40 C now reaches 4.66 GHz in band 31.
- **The loop's ring ran 7.5% slower than the ring bench's.** The first transistor loop at tt
  settled at vctrl = 0.51 V, not mid-rail, and took 700 ns to lock, as the band the bench chose
  gave 3.70 GHz in the loop, not 4.01. Cause: the ring bench left out the wire loads the core puts
  on every net; 0.15 fF is some 7% of a ring node's capacitance here. Fix: the ring bench carries
  the core's wire loads, and the ring was resized for range with them (12-fin starve devices on
  24-fin bias diodes).
- **Kvco/f too high in the low bands** (0.74 per volt at band 0, tt). The vctrl-dependent share of
  the current was too large there. Fix: Ifix 10 to 15 uA and the always-on base leg 20 to 28 units.

## Pump side (pfd, cp, ota, vmid)

- **cp: Iup fell 25% at vdd - 0.2 V, ss.** The 4-fin PMOS switch dropped 118 mV and starved the
  source. Fix: PMOS switches 16 fins, NMOS 8.
- **ota: 25 mV offset at 0.2 V, ss.** The loads left saturation and the single-device pair showed
  DIBL. Fix: larger weak-inversion loads and stacked pair devices: 3.3 mV.
- **vmid: midpoint 20 mV off.** The switches were mis-sized (PMOS lvt ~7.7 kOhm fin, NMOS lvt
  ~5.2 kOhm fin). Fix: P 192/256 and N 128/176 fins with 400 Ohm resistors.
- **vmid kicked vctrl by 60 mV at release.** In the first transistor loop vctrl jumped from
  0.352 to 0.417 V within 0.5 ns of force_mid falling, so the loop started 3% off frequency.
  Cause: the first vmid made vctrl the midpoint of a 400 Ohm divider with 128 to 256-fin switches
  (40 Ohm, for a 0.3 us preset); their channel charge (some 100 fC) reached the filter at turn-off,
  through 400 Ohm. Fix: an 8 kOhm divider with 12 to 20-fin switches at the rails: 0.5 mV kick,
  off leakage 0.03 nA at tt and 0.08 nA at ss (was 0.38 and 1.0), 41 uA while forced. The slower
  preset costs nothing the plan can have: R1 C1 alone (127 ns) already keeps C1 from settling to
  5 mV in 0.3 us (docs/review.md).
- **pfd: reset pulse 75 ps at ss** with rvt delay gates. Fix: lvt delay gates, 64.5 ps.

## Divider and buffers

- **phase_buf: 62 ps rising edges at ss** and 60% swing at 7 GHz: ss PMOS gives 0.84 of the
  NMOS drive per fin. Fix: P = 1.25 N and a 16-fin output stage.

## Behavioural loop and the swaps

- The behavioural loop (bench/behav_loop.sp) locks at tt, ss, ff and at 220 and 280 MHz. Swapping
  in the transistor divider (with its 2 ps step) kept lock: 216 ns, 3.3 ps static error at tt;
  adding the transistor detector kept lock: 244 ns, 5.2 ps (the detector's own up/down offset,
  about 4.5 ps in its design deck). The swap of the pump, OTA and vmid was stopped before it
  ended, when vmid's kick (Pump side, above) was found and vmid rebuilt; its rerun on the new vmid (`bench/behav_loop.py tt --swap div,pfd,cp,vmid`) had not finished after 85 minutes when this was written. The ring's swap is the loop bench.

- **XSPICE detector and divider at a 1 ps step reached 560 ns in 10 minutes.** The pump switched
  in under 1 ps and each XSPICE step cost about 0.25 ms. Fix: analog behavioural latches for the
  detector, a pump threshold 0.2 vdd wide.
- **Behavioural detector stuck at mid-level**: its RC reset delay let go as the flops began to
  clear, and the latches had no keeper. Fix: keepers, and a matched lossless line as the delay.
- **B-sources at about 1 ms a time point**, from thresholds written inline in every source. Fix:
  each threshold its own node; gear integration (3 Newton iterations a point, not 10).
- **Analog behavioural dividers miscounted** (15 to 14 under gear; divide by about 6 at a 20 ps
  step, the loop then pulled vctrl to 0). Fix: an XSPICE divider with every delay set, 5 ps step.
