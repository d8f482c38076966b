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
  *Later (design review RV-4), shown by runs:* the abort comes again from the tree of 72e7ef4
  (`LOOP_TSTOP=24e-9 signoff sim signoff/bosring.toml loop --corner ff`, band 13): time
  20.5 ns, timestep 2.5e-24, vcpen#branch. The named node is not the cause: the same tree with
  issue 7's pump alone, with its old pump's one device whose source sat on en (NPv) returned to
  vdd, with issue 7's detector alone, and with both, still stops at 20.5 ns, the last naming
  vringen#branch instead (the branch of an ideal control source that drives only gates: the
  unknown with the least current, not the node that fails). Issue 7's detector and pump with
  the filter, OTA and vmid of that issue still stop; with the oscillator side of that issue
  (bias, V-to-I, ring, lane buffers, divider, divload) the old deck runs through 24 ns (band 5
  there, band 13 before: the new V-to-I moves the band, so the run differs in the ring's
  frequency too). Today's deck with the detector held in reset over the same edges (release
  after the 20.5 ns edge, ring and divider running from 1 ns) runs to its stop time, 24.55 ns, and
  the loop bench at ff runs its 326.5 ns. Narrower: issue 7's bias and V-to-I alone (old ring,
  buffers and divider) run through 24 ns (band 5); issue 7's ring, buffers and divider alone
  (old bias and V-to-I) stop at 20.5 ns (band 13). Shown: the abort went with issue 7's bias and
  V-to-I redesign (RV-6, RV-7), not with the detector, the pump or the control sources. Not
  shown: which node failed (ngspice names only the branch), nor whether the old V-to-I's circuit
  or the band it set (13, against 5 with the new one) is the cause.
- **The tt loop had not locked when its run ended.** In 640 ns the detector error fell from 230 ps
  to 8.3 ps, but it stayed within 10 ps only for the last 35 cycles, not 64. Cause: a slow tail
  (the filter's zero at fc/4) approaching a static error near 8 ps, most of it the detector's own
  up/down offset (about 4.5 ps in its design deck). Fixed by the next two entries: the static
  error halved (fb's edge matched at the detector) and a start near lock; the tt loop then held
  10 ps from its first comparison (0.3 ps) and settled at 4.2 ps in a 300 ns run.
- **The loop's static error was 7.7 ps, not the detector's 4.2 ps.** The loop approached a static
  error near 8 ps, against 4.2 ps from the detector and pump's design deck (bench/blocks/pfd.sp,
  both inputs ideal 20 ps ramps). Cause: the detector's flops fire at a point of the input edge
  that moves with its slope, and fb came from the divider with a 4 ps edge (2-fin driver, no
  load) against the reference's 12 ps (20-80 %): bench/blocks/spe.sp, the detector and pump
  with fb from the divider, gave 7.7 ps at tt (the OTA and vctrl moved it by under 0.1 ps). Fix:
  fb carries the logic's input load (2 fF, in the decks), and the divider's output driver is
  sized so that fb's edge matches the reference's: 3 fins, 12.7 ps, 3.4 ps of static error at tt
  (4 fins: 9.8 ps and 4.9 ps; 2 fins with 3 fF: 26 ps and -0.7 ps).
- **The plan's loop sequence cannot run on transistors in CI** (design review DR-8, RV-1). The
  256-instance loop deck cost 4.2 ks of one core a simulated us at a 2 ps step and 3.4 ks at 3 ps
  (tt, runs side by side), so the plan's 4.5 us sequence (reset, search, lock, a step, standby and
  wake) is about 5.2 hours a corner against its 25 minutes (4.2 hours at 3 ps). A larger step does
  not rescue it: on a locked loop at tt (commit 0b072bb) the 2 ps run's static error was 0.10 ps
  off the 1 ps run's and the 3 ps run's 0.67 ps off. Fix: three short transistor benches from
  near-lock starts (loop, step and wake), the band search on transistors only in `make search`,
  the acquisition from mid-rail in the model bench, and a 2 ps step (1.97 ps later, below).
- **The way into 10 ps took 460 ns from mid-rail.** Cause: the zero's 127 ns tail, from a start
  230 ps and 0.8% away from lock. Fix: the loop bench starts as near the locked state as the
  case allows (architecture, "Frequency plan and loop"): C1 and C2 charged to the vctrl at which
  the core itself runs at N fref (a 22 ns open-loop run of the core corrects the ring deck's
  estimate), and the ring and divider started so that the first fb edge meets a reference edge.
  A first try put the first fb edge on the reference pulse's start, not its 50 % point, 10 ps
  early: the loop then rose to 6.2 ps and settled for 300 ns (halves of the window 0.8 ps apart);
  aimed at the 50 % point the first error was 0.3 ps and the halves 0.2 ps apart.
- **A node named `gnd`** in the pump was ngspice's global ground, so a switch never turned on.
  Fix: renamed. Likewise a deck node `vdD` was the supply `vdd` (names are case-insensitive).

- **Every ring-deck run simulated its transient twice.** In batch mode ngspice ran the deck's
  `.tran` card again after the `.control` block's `run`: two initial solutions in each log, twice
  the cost (the loop deck, which writes its data and ends with `rusage`, ran once). Fix: the ring
  decks end their `.control` block with `quit`.
- **Stepped ring sweep read 1200 ppm off.** `.meas` prints six digits, so an edge time near 150 ns
  reads to 1 ps only. Fix: each measured span is one trig/targ measure of four periods.
- **Stepped ring sweep read fast after a large band jump** (140 ppm from 110 ps after the step,
  band 0 to 27, in a shuffled order): the V-to-I's bias nodes settle. Fix: each segment is measured
  from its first rising edge 200 ps or more after its step, and the bands are stepped one at a time
  (a shuffled order then agrees within 61 ppm a point).
- **The model bench's ring table ran 0.17 % slow at band 16, 0.20 V** (tt, 25 C, against one
  period from 600 ps after each step). When the band's top bit flips (15 to 16, all five bits at
  once) the ring's periods ran up to 0.22 % long from 240 ps after the step and within 0.02 % only
  from 460 ps (period by period); the sweep measured from ph0's first rising edge 150 ps after each
  step. At ss, 125 C the same point read 0.53 % fast. Fix: 500 ps after the ring's start and after
  each band step of four or five bits (7 to 8, 15 to 16, 23 to 24: after 23 to 24 at ss, 125 C
  periods ran 0.04 % slow from 160 ps and within 0.003 % from 390 ps); the other steps tried (a
  vctrl step, band steps of one to three bits) were within 0.004 % from 300 ps.
- **The model bench's ring sweep cut, tried and not kept** (tt, 25 C, against one period from
  600 ps after each step): a wait of 150 ps after each step before the first edge of any lane gave
  185 ppm rms and 1106 at most, against 134 and 1018 for the old measure (the first edge now comes
  within a tenth of a period, so more measures fall on a step's own disturbance); 200 ps gives 146
  and 941 and is kept (151 and 1174 with the longer waits after bands 7 and 23 as well; at ss,
  125 C 146 and 735 against 554 and 5279). A longer maximum step for the sweep
  (bench/ring_sweep.sp at 2.5 and 3 ps) moved every frequency 110 to 400 and 260 to 830 ppm low
  for only 15 and 23 % fewer Newton iterations (more of them a step): not kept, the decks stay at
  the ring bench's 2 ps.

- **Neither README command worked on a fresh machine** (design review RV-12). With numpy only,
  `make lock` ran its loop for 20 to 35 minutes and then failed on `import matplotlib`, and `make
  test` ran the whole sign-off and then failed on `python3 -m pytest`. Cause: only .ci/run
  installed the PyPI packages. Fix: `make deps`, a prerequisite of both commands, installs
  requirements.txt and imports every module; .ci/run installs through it, and tests/test_deps.py
  checks that every import is listed. In a fresh venv with an empty HOME it installed and imported
  all five in 20 s.
- **`make lock` failed on a clean clone after a locked run.** The loop locked at tt (locks_typical
  met, 4.2 ps), but `signoff sim` exits 1 while any row of its bench is not measured, and
  loop_locks waits for the logic in the transistor deck; make stopped before copying the plot.
  Fix: `make lock` judges its own row, locks_typical, from what `signoff sim` prints, then copies
  the plot (checked with the clean clone's printed output, and with a printed miss, which fails).

- **The cosim deck at ff stopped at 6.5 ns with "Timestep too small"** (timestep 2.5e-24 s,
  "trouble with node adacn#branch_1_0", the wake bench at ff, maximum step 2 ps). 6.5 ns is the
  start of the reference's falling ramp, a whole number (3250) of 2 ps steps from 0: the sum of
  whole steps landed a rounding error (2.5e-24 s) short of the source's corner, and the step
  needed to reach it was below the simulator's least. Shown: the same deck stopped at 6.5 ns at
  2 ps and ran past it to 12 ns at 1.97 ps (`ngspice -b deck.sp`, the wake bench's deck at ff,
  2026-12-21). Fix: the loop, step and wake decks run at a 1.97 ps maximum step, no divisor of
  the sources' times (whole multiples of 10 ps). The first loop's abort at ff (20.5 ns, on a
  reference edge, design review RV-4: the entry under "The loop at ff aborts") has the same
  signature, a 2.5e-24 s step, and went or stayed with changes that alter the run's step history
  (the V-to-I and the band it set), as such a coincidence would; so may the design decks that
  needed 1.5 or 1.9 ps (div16, pdwide). Not shown for those: they were not rerun at 1.97 ps.
- **The phases bench at ff found no operating point for some seeds** (seeds 5 and 12 with the ring
  before its split, seed 13 after it, seeds 1 and 6 after the unit rule's redraws of 94973ae;
  -40 C): every node NaN, in all four starts of the bench driver, and also with KLU, 200 gmin and
  source steps, ngspice's transient operating point and `.nodeset` from the nominal part's
  solution; the divider's draws alone brought it on, no single device of it.
  *Cause (measured):* in the held reset with the ring stopped (its clock aux0 high) five nodes of
  the divider have no DC path, each between two off pmos: a1 (N1a, N2a), b1 (N6a, N3a) and a2..a4
  (N1b..d, N2b..d). At ff, -40 C their devices leak under 1 pA (N1c 0.95 pA, N2c 0.5 fA: the
  divider alone, one seed), about what the decks' 1 TOhm rshunt takes at mid-rail: the shunt holds
  them where both devices are off and saturated, and the node's only conductance is the shunt's
  1 pS, while the solver resolves a current there to about 0.2 pA (a dc sweep with a source on a3
  reads its current in steps of 2.3e-13 A, beside the kit's 1 mOhm internal drain and source
  resistances, 1000 S a device). Dynamic gmin stepping converged down to 1 pS and failed when it
  took that away; the later methods then diverged. Shown with operating-point decks in /tmp (ff,
  -40 C): the divider alone in that state, 300 seeds, failed 19 times with the 1 TOhm shunt, twice
  with 10 TOhm, never with no shunt, with 10 to 100 GOhm, or at 25 C; with one 1 TOhm resistor on
  a3 alone 6 times, on a4 alone 8; with 1 GOhm from a2..a4 to vdd never. The phases deck at band
  3, 0.3675 V, seeds 1 to 80: 6 failed (1, 6, 34, 42, 51, 55), none with the fix; seed 5 on the
  tree before the unit rule failed and passes with it.
  *Fix:* the phases deck's operating point holds the five nodes at 0 V (`.ic`, let go at t = 0): a
  part comes to the held reset from power-up with them discharged, and nothing drives them until
  the divider's clock runs. The shunt stays (without it 1 of the 80 failed elsewhere; 1 GOhm would
  also do, but loads every node with up to 0.7 nA), and the divider too: nodes left dynamic in
  reset are TSPC's own. Its edges are those of the run without it within the printed digits (the
  nominal part's 32 bands at ff: 0.1 ps; seed 2's set point: 1 fs).
  *Left, cause not found:* at 12 points a seed (bands 0, 5, 12, 31 at 0.20, 0.3675 and 0.535 V,
  seeds 1 to 20) 6 of 240 still failed the first start (30 before the fix), 5 of them passing at
  the driver's second; seed 1 at band 0, 0.20 V failed all four (dynamic gmin stepping stalled at
  0.55 uS, singular-matrix warnings on device internal nodes). With any one block's draws removed
  those points converge (three tried), and the points a stricter pivot (pivrel 0.1) fails are
  others (8 of the 240). Fix: the driver's fifth and sixth starts use pivrel 0.1, tried only after
  the four fail; seed 1's point then converges (`PHASES_SEEDS=1,6 signoff sim signoff/bosring.toml
  phases --corner ff`, commit 6710a1e: seed 1 untuned, band 0 too fast at 0.20 V; seed 6 set); the
  whole bench at ff, `PHASES_JOBS=3 signoff sim signoff/bosring.toml phases --corner ff`, the same
  commit, ran all 20 seeds, seed 1's point at the fifth start and one of seed 9's at the second,
  and printed its figures: spacing_error_ps 41.3, duty 35.0 to 63.9 %, 3 untuned seeds).
- **The ring bench passed its 12 minutes** at tt, 25 C with the ring and buffers split (279
  instances, were 204) on a machine loaded with ten jobs on eight cores (wall_s 506 once given
  time). Not a fix kept: the split is not in the product (below).

- **The sign-off run of ffdef2d ended SIGNOFF FAIL on a planted fault's patch.** The patch of
  div16_first_edge_8 (tests/faults/) carried the divider's output-driver comment lines as its
  context; the detector's fix reworded them, so the patch no longer applied ("1 out of 1 hunk
  FAILED") and the faults check could not plant it (the spec check itself ended OPEN). Fix: the
  patch rebased on the current lines (commit 8c9476b); on a clean clone the patched copy fails its
  deck (first fb edge the 8th) and the clean copy passes. A change to a leaf that a planted
  fault patches wants its patch applied once before the whole run.

- **.noise in the unit rule's design deck gave no spectrum** (bench/blocks/unit_rule.sp, its
  first cut): with an ideal current source as the noise input and a bare current-controlled
  source as the output, ngspice warned "Noise input source iru has no AC value" and the noise
  run's own operating point failed ("Too many iterations without convergence"; the deck's `op`
  before it converged after gmin stepping). Fix: as bench/noise/loop_noise.sp does, the input is
  the voltage source whose current is sensed (`ac 1`), and the sensing source's output has a
  noiseless 1 TOhm shunt (`noisy=0`). Two more traps met there: a .noise run at one frequency
  leaves onoise_spectrum a scalar (indexing it fails), and a vector made in one noise plot is
  out of reach once the next analysis makes its plot (keep it in the const plot).
- **The power deck's first closed run at tt failed its fb measure** (bench/blocks/power.sp,
  commit 77b45c0): fb's frequency over 15 periods from the window's start, `meas ... when
  v(fb)=... rise=16 td=tavg`, was "out of interval". Cause: the window starts and ends on
  reference edges, and locked, fb's edges lie within a picosecond of them: the fb edge 0.8 ps
  after the window's start was not counted (its time step began before td), so the 16th rise
  fell 0.8 ps past the run's stop. Fix: fb over 14 periods, inside the window whichever side
  of its ends the edges fall (commit 4228cee); ph0's 240 periods, which check 4 GHz, were
  measured in that run too (-5.3 ppm).
- **The power driver refused its ff start** ("the ring's start 4.5512e-09 s is not before the
  release"): the start-to-fb delay at ff (3.97 ns with the ring at 4 GHz) put the ring's start
  1.2 ps after the detector's release, and the check taken from the first near-lock loop bench
  asked for it before. Cause: the check, not the start: the divider holds fb high until the
  ring starts, so the detector sees no fb edge before the one aimed at the next reference edge
  (the logic itself releases ring, divider, detector and pump on one edge). Fix: the start
  within half a reference period of the release (commit 5437b1e).
- **The power deck's operating point at ff (-40 C) failed with KLU** at vc0 = 0.338420 V from
  all four of bench/spice.py's starts (singular matrix at xcp.sp, xcp's nnd and xvmid.u2 during
  gmin stepping, then "trouble with node ibias"), where the same deck at 0.33838 V, 20 mV above
  and at vdd/2 had converged. Operating-point runs alone at 0.338420 V: KLU failed, ngspice's
  sparse solver converged; at 0.33838 V both converged. Cause not found (at tt such a deck
  needed KLU). Fix: the deck's operating-point start includes the sparse solver, which the
  driver tries after KLU (commit 7c1b307); the ff closed run converged with it.

- **The loop decks at a 3 ps step (design review RV-20) moved the model agreement.** To cut the
  step and wake benches' CPU, both ran once at tt at a 2.97 ps maximum step (design runs): the
  wake's model_error_pct came to 20.68% against 13.74% at 1.97 ps, over the row's 20% and far
  past the 1% move the review allows, and the step run had not finished after 135 minutes (why
  it ran slower than at 1.97 ps was not traced). Cause: above about 2 ps the
  transistor trajectory itself moves (RV-3: 0.67 ps of static error at 3 ps), so the comparison
  judges the step, not the model. Fix: none at 3 ps; the loop, step and wake decks keep 1.97 ps
  and the cut came from instances (the unit rule) and deck lengths instead.

- **At twice the wire load the loop at ss did not lock within its deck, and the wake's model
  agreement at tt read 334% (`make wireload`, the wire-load report, 2026-12-22, commit 6693895).**
  Loop at ss, 2 cwire: first comparison +60.8 ps (model +58.6; +33.2 ps at cwire), an undershoot to
  -11.9 ps at 128 ns, and only the last 53 of the 370 ns deck's cycles within 10 ps; the model from
  the same start stayed within 10 ps from 36 ns, so it set the deck 64 cycles short of the
  transistors' way. Run again to 430 ns (`LOOP_TSTOP=430e-9 signoff sim ... loop --corner ss --at
  cwire=3e-16`, 1358 s): phase-locked and the lock flag, lock_time 112 ns, halves -6.46 and
  -4.11 ps. Wake at tt, 2 cwire: peak error 4.3% and trajectory 7.6%, but the time to within 10 ps
  of the final phase was 24 ns on transistors and 104 ns in the model: the error hovered near the
  band's edge (first comparison +23.0 ps, final -3.6 and -5.6 ps), where a picosecond moves the
  crossing by tens of nanoseconds. Cause, both: the restart's first comparison grows with the wire
  load (every ring stage, buffer and divider stage slower at the same band), most at ss: the
  restart path is centred at tt at cwire only. Fix: not made; pending (wireload-restart).
- **A measure named like a node failed.** In bench/blocks/reflost_skew.sp, `meas tran fba when
  v(fba)=...` into a vector fba (made by `let fba = -1`, the deck's check for a failed measure)
  failed where the same measure into tfa worked. Cause: apparently the vector fba is read in place
  of the node in v(fba). Fix: measures and check vectors named apart from every node.
- **The jitter estimate at ff read 1516 ps** (model bench in the sign-off run of 31f585b, the ring
  in units; 2.58 ps at tt and 2.65 at ss). Cause: bench/noise/ring_noise.sp's operating point at
  one of its 40 held bias points (point 8, n4 held at -9 mV) converged to xp0 = -1268 V and
  3.5e5 A in Vf0, and model/jitter.py took that point's spectrum (1000 times its neighbours'), from
  the deck's noopiter (gmin stepping from the start). A .nodeset of the inner nodes (xp at vdd, xs
  and xn at 0) mended that point (0.478 mA, between its neighbours' 0.648 and 0.369) but another's
  operating point then failed outright (point 13, where xs3 sits at 0.24 V), and the estimate
  timed out. Without noopiter (plain Newton first) all 40 points of that deck lay between the
  rails, but at twice the wire load a probe point went to xp3 = -1268 V (the new check caught it).
  Fix: noopiter dropped and a .nodeset of xp alone at vdd, where it sits while its PMOS switch
  conducts: all 40 points between the rails at ff, -40 C at both wire loads, the bad point's
  spectrum 1.6e-10 against its neighbours' 2.2e-10 and 1.3e-10, the other 39 the same to 1e-7
  (the decks of those runs, rerun by hand); and model/jitter.py now prints each point's operating
  point and fails when an inner node lies more than 0.1 V outside the rails.

- **Settling run above a 2 ps step** (settle bench, tt). With the ring and divider behavioural the
  deck is quiet between edges, so a larger step was tried. At a 10 or 20 ps maximum step it
  stopped with "Timestep too small" (trouble with node ibias) 12 to 30 ps after an fb edge or the
  detector's reset release, at any integration method, itl4 or trtol tried; at 5 ps it ran but
  under-integrated the pump's pulses: the first comparison put 0.45 fC on C2 where the 2 ps run
  put 0.50, and after nine cycles the error stood 1.4 ps apart. A dummy source whose breakpoints
  held the step to 2 ps around each edge made the median step 0.36 ps and the run slower than a
  plain 2 ps step. Fix: the settle deck keeps the core decks' 1.97 ps step and runs in segments
  only until its window has settled (bench/settle.py). At 1 ps the same cycles read 0.09 ps off the
  1.97 ps run (tt).
- **count_right read 0 at ss and ff** (loop bench, sign-off run of adb065d). Cause: the count's
  window was bounded by reference edges, so a locked fb edge a few ps early fell outside it. Fix:
  fb edges are counted from half a period before each reference edge (commit c9f1931): count_right
  1 at ss with 64 fb edges (`signoff sim signoff/bosring.toml loop --corner ss`).
- **Design runs timed out at their bench limits on a shared machine.** Sixteen to twenty ngspice
  runs on 8 cores, ten of them started from one shell: the holdover and settle runs ended at their
  26 and 45 minutes, four whole-core decks were stopped before their 60. Cause: the kernel's
  autogroup shares the CPU between sessions, not processes, so ten runs from one session had about
  a core between them (8 minutes of CPU in 34 of wall). Fix: design runs that share a machine go
  through a scratch configuration with patience = 3 and the CPU seconds, not the wall, compare
  them.
- **The step bench stepped on the wake's undershoot at ss** (design review RV-38). The start
  search (bench/model/start.py, v0_settled) took the C1 charge whose 16 comparisons before the
  step did not drift; at ss that was 3.2 mV above lock, where the wake's +44 ps first comparison
  swings to -35.8 ps and decays through the filter zero, flat at its bottom. The transistors
  stepped at -33.9 ps. Fix: the search takes the start whose comparisons before the step come
  nearest the model's settled error, and the bench judges the transistors' 16 comparisons against
  their own settled error within 5 ps, the step's settling band (0.87, 1.84 and 1.41 ps at tt, ss
  and ff; 140 ns from the wake is the least that holds at ss).
- **A step deck 210 ns after the step sat on a cliff at ff.** The final value, the mean of the
  last 16 comparisons, drifted to 4.9 ps while the overshoot peaked 10.6 ps from it, so the
  model's settling read 125 ns where the transistors' read 57 (the effect behind the 49.6% at
  twice the wire load). Fix: 170 ns after the step, where the overshoot stays 2.8 to 4.2 ps inside
  the band at every corner; 150 ns moved ss's figure to 13.1% by one comparison.
- **Longer steps and looser tolerances on the whole-core decks** (open-loop deck, 13 ns, against
  the 1.97 ps run): 2.37 ps moved the ring 201 ppm and an edge 2.4 ps, gear 1241 ppm, abstol 1e-9
  31 ppm, and reltol 2e-3 took more Newton iterations, not fewer. Kept: abstol 1e-10 and vntol
  1e-4 at the same step, 1 to 6 ppm and 10 to 21% fewer iterations.
- **The ring sweep's first reading after some steps reads slow.** Measured from the first edge
  of any lane 200 ps after a step (the model bench's way), 15 of 480 points read 0.03 to 0.15%
  slow against a settled reading (four periods from 600 ps), where the old reading from ph0's next
  edge was within 80 ppm; a 300 ps wait was no better at ff, 125 C (-1801 ppm). Each lane alone
  gave the same. Kept, since the range and overlap rows moved by 0.0005 GHz and 0.003 points, and
  the model bench's table has read this way since it was built.
- **The wake deck cut to 180 ns after the wake failed model_agreement_wake at ff** (50.1%, the
  .ci/run of f0f9f03; 5.2% at tt and 3.9% at ss, where it had been run before and after). Cause:
  the final phase, the mean of the last 16 comparisons, then falls on the filter zero's tail
  (3.7 ps at ff), and at ff the wake settles in two cycles, so one cycle more in the model (12 ns
  against 8) is half the transistors' settling time. Fix: the deck back to 260 ns after the wake.
- **The V-to-I input's load check read 0.35 pA at each pin.** Cause: rshunt = 1e12 on the driven
  node at 0.35 V. Fix: bench/settle_input.sp has no rshunt; it converges without one.
- **A shorter plain-Newton start for the ring decks, tried and not kept.** Every stopped-ring
  operating point of bench/ring_sweep.sp (the drift bench's points, tt, ss and ff) spent itl1's
  1000 plain Newton iterations failing before gmin stepping found it in about 750, a third of a
  short run. At itl1 = 100 the same decks gave the same readings to 7 digits with 1000
  iterations fewer. But bench/noise/ring_cell.sp must stay card for card the sweep's circuit
  (model/jitter.py checks it), and in its ring-noise deck (ff, -40 C) gmin stepping itself needs
  more than 100 iterations a step: it failed there, as did source stepping. Kept: itl1 = 1000;
  the drift bench now runs its points in 35 stepped transients in place of 87 runs, so that most
  of the operating points are gone instead.
- **The flow bench stopped at floorplan when the tests ran beside the sign-off.** `make test` as
  `$(MAKE) -j2 --output-sync=target signoff pytest` (to overlap pytest's 150 s) failed the flow's
  five rows in the .ci/run of 32aa5e9: "No rule to make target ... 2_1_floorplan.sdc". Cause: the
  outer make's MAKEFLAGS (-j2 and its jobserver) reach every command under it, so the flow
  scripts' own make ran its steps side by side, which they do not allow for. Fix: `make test`
  runs the sign-off and then the tests, as before.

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

- **Bias and V-to-I noise was left out of the jitter budget** (second review of the plan, case 3).
  At ss, 125 C bench/blocks/vtoi_noise.sp gave nbias 12.4 nV/rtHz at 1 MHz, 1.6e-7 of a starve
  device's current per rtHz at its gm/I of 12.8 per volt: about 10 ps rms against the 4 ps row.
  Filtering the 10 uA line into vtoi (16 kOhm, 100 pF) removed the bias chain's part at 100 kHz but
  not at 1 MHz, and every vtoi device and current scaled ten times still left about 3 ps (1.6 mW
  more). Cause: the V-to-I's own mirrors and the nbias and pbias diodes. Fix: filtered fixed
  mirrors beside a small vctrl share (the next entries), counted by model/jitter.py.
- **The quiet V-to-I's first cut at 1.18 ps** (RV-6). Filtered fixed legs and a vctrl share
  summed into each side's diode, 1 mA a side. Cause: the side diodes and legs carry the full
  current unfiltered (the ring's two gate lines carry both paths). Fix: 1.5 times the current and
  a share generator of twice the current: 0.89 ps by the review's arithmetic (1.14 ps with the
  ring's measured d ln f / d ln I).
- **The first gate filter's resistor.** With 1 MOhm and 100 pF (1.6 kHz) the resistor's thermal
  noise set the 10 kHz point. Fix: 3 MOhm (530 Hz); 10 MOhm moved the figure by 2% only, so the
  rest is the legs' and diodes' own flicker.
- **The N side's share starved in the top bands at ss, -40 C.** NMOS band switches in the PMOS
  legs' drains had 0.25 V of gate drive: 0.14 to 0.21 V across them, the legs in triode, and the
  side's dlnI/dvctrl fell from 0.34 to 0.14 per volt over the bands. Fix: PMOS switches in the
  legs' sources driven by NOT b_k (five inverters), the base legs with an always-on switch alike.
- **The P side's share in triode at high bands.** Direct vctrl transconductors as legs sat 0.1 to
  0.2 V up on their resistors while pbias fell to 0.23 V at ss. Fix: one transconductor, mirrored
  to both sides through diodes.
- **Kvco/f followed the resistors' spread.** The share went as 1/R and the fixed current did not
  (ibias is ideal): dlnI/dvctrl 0.24 (ss, 125 C) to 0.53 per volt (ff, -40 C). Fix: Rx adds
  (vdd - Vsg) / Rx to the reference line, so the fixed unit follows R and vdd as the share does:
  Kvco/f 0.38 to 0.49 per volt at every corner and temperature.
- **Largest step 4.04% at ff, -40 C** (base leg K0 = 28 units). Fix: K0 = 30 (3.79%).
- **A five-band subset of the ring sweep stopped at ff, -40 C** ("Timestep too small" at 23 to
  27 ns, jumps of 8 bands a step); the whole bench, one band a step, ran. Cause not found; a design
  aid only.
- **The ring bench's run at ff, -40 C took 626 s** with the V-to-I of RV-6 (204 instances against
  155), past the plan's 10 minutes a run. Fix: two periods a point, not four (bench/ring.py).
- **The ring's frequency scattered 1.24 to 6.85 GHz under mismatch** (design review RV-11; tt,
  band 8, mid-rail, 9 seeds). Cause: the bias chain and the V-to-I were single-instance mirrors in
  weak inversion, five and six in a row from ibias to the N and P starve devices. Fix: three and
  four stages, the fixed unit's reference at gm/I 7 to 10 and the side diodes six instances each:
  2.96 to 5.78 GHz over 20 seeds (sigma 0.66 GHz, bench/blocks/ring_seeds.sp). The rest went with
  the units of issue 16 (below).

- **Adjacent spacing 26.6 ps and duty 34 to 61% at tt** (phases bench, 20 seeds; 16.5 ps and
  38 to 58% at ss) with one 12-fin rvt starve device a side a stage at gm/I 15 to 18: 25% of
  stage current a sigma. A design deck at tt, band 8, 10 seeds, split the spacing's rms: ring
  starve devices 10.2 ps with everything of the ring on, 2.8 ps of the 3.3 after the split from
  the starve devices alone; lane buffers 1.6 ps (one instance a device), 0.97 ps with two. Tried
  (RV-5, DR-10): starve devices as one-fin slvt instances, buffers two instances a device: 11.8 ps
  and 46.0 to 53.9% at tt, 10.3 ps and 46.5 to 53.4% at ss, 13.2 ps and 45.6 to 54.8% at ff
  (14 seeds), untuned seeds 3, 0 and 5 (branch phases, commit 4fd51e4). Not kept in the product:
  its 75 more instances (382 to 457 in the loop deck) put the loop and step benches past their
  45 minutes of one core, whose least length (ACQUIRE at 104.5 ns and 64 cycles) is fixed; the
  ring, V-to-I and buffers stay as before, and the phases rows stand pending with both sets of
  figures.
- **Splitting at a fixed stage current stops near 7% of current a sigma.** With one fin an
  instance, n instances of a 33 uA stage run at 33/n uA a fin, and gm/I rises as the density
  falls: (gm/I) / sqrt(n) is 5.2, 5.0 and 4.9 per volt at n = 12, 4 and 3 (rvt at tt), so 15 mV a
  device gives 7 to 8% however the stage is cut. The plan's 0.6 ps an edge (2.4%) needs about 9
  times the instances and current (the ring scaled with its node loads, as the jitter row also
  asks): 45 starve instances become about 400, past the loop deck's budget. Not fixed: pending.
- **In the split's trial (not kept): the split in rvt slowed the ring 14 to 21%** (tt: band 8 at mid-rail 3.52 GHz, band 31
  4.91, were 4.08 and 6.23) and Kvco/f fell from 0.46 to 0.39 per volt. Cause: at 11 uA a fin
  nbias rose to 0.47 to 0.50 V, and the V-to-I's PMOS legs into it lost 15 to 28% of their
  current (operating point at tt and ss); the denser starve devices also leave saturation sooner
  in each edge. Fix: slvt starve devices and side diodes (nbias back to 0.35 to 0.39 V), one more
  instance a side (4 N, 5 P: 8.3 and 6.6 uA a fin, gm/I about 10), and Rtv 1.25 to 1.0 kOhm, 25%
  more vctrl share for the Kvco/f the ring's d ln f / d ln I lost.
- **In the split's trial (not kept): more seeds out of range** (untuned_seeds 3 at tt, was 2): the nominal part
  now meets 4 GHz at band 6 (was 7), and a part 29 to 36% fast (band 0 at 0.20 V 4.02 to 4.26
  GHz) has no band low enough; at ff 5 seeds, 23 to 45% fast. Cause:
  the seeds' frequency spread is the bias chain's (three single bias devices in weak inversion,
  RV-11), not the ring's. Not fixed: pending.

- **vtoi fast start (RV-18): 100 pF on gp cannot settle in 1.07 us.** With both filters shorted
  the input diode alone sets gp's level, and it settles with the time constant Cf1 / g (g = 0.16
  mS at ss: 0.75 us at 100 pF); a bigger diode or an extra sink there moves the level, as no copy
  of the bias block's 10 uA is at hand to scale one exactly. Raising Rf1 to keep 530 Hz with less C
  multiplies the offset that the legs' gate leakage (90 pA at tt) puts across it (gp - ib 0.27 mV
  at tt, 0.67 at ss, 125 C). Fix: Cf1 15 pF at 3 MOhm (Cf1 / g 0.11 us at ss); vtoi_noise at ss
  0.97 ps with Cf2 47 pF (was 0.89).
- **vtoi fast start: a replica of nm's branch, switched in only while fast, left gn at its own
  level.** 40 units of NPc and of NNm on nm while fast = 1 charged Cf2 quickly and met 1% at every
  corner at mm = 0, but over 8 mismatch seeds at tt the P side stood -7.9 to +11.7% off at release
  and the same 1 us later: at release gn holds the level the replica's offsets set (20 of 21 parts
  of nm's conductance), not nm's own, and Rf2 Cf2 is hundreds of us. The lost side branch's design
  had the same replica. Fix: no replica; NPc and NNm are 16 units for good (were 2), the same
  density and level with eight times the conductance, so gn settles on the branch it keeps
  (+0.07 to +0.35% at release over the same seeds at five corner points; 0.13 mA more at tt).
- **vtoi fast start: a slew diode to vss moved the level it hurried to.** An rvt NMOS diode on ib
  behind a switch pulled gp down from vdd; at ff, 125 C ib settles at 0.24 V, where the diode still
  conducts: both side currents 2.5% high at release (tt 0.14%). Fix: the slew diode goes from ib
  into nm (rvt): it ends by itself, as ib settles 0.2 V below nm. Its lvt version left the P side
  0.1 to 0.4% lower at release at ss (cause not pinned); 16 rvt fins stopped the transient at
  12 ps at ss, -40 C: 8 fins.
- **vtoi fast start: TG1 of 8 + 8 lvt fins limited gp's slew** (gp 0.59 V, ib 0.44 V 20 ns in,
  ss). Fix: 16 N + 32 P fins.
- **vtoi fast start: the P side held -1.15% short after release** (ss, -40 C, TG2 of 16 + 16 lvt
  fins, with the replica). Cause: gn still settling when fast fell; 1 us later the error was the
  same (-1.14%), so an unfinished settle held on Cf2 by Rf2, not a release kick (the kick measures
  about 0.01%). The lost side branch's -1.5% at ss after release reads the same way (its P side
  reached 1% only at 1.19 us). Fix: slvt TG2 and the larger nm branch: within 1% by 0.72 us at ss.
- **vtoi fast start: leakage onto the filtered lines with fast = 0.** A TG2 of 32 + 32 lvt fins
  moved the P side's settled current -0.10% at tt through Rf2 (gate leakage); the replica of 62
  units, off, +0.12% at ss, 125 C. Fix: TG2 16 + 16 slvt (-0.05% at tt with the larger nm branch),
  no replica.
- **vtoi_start.sp: the transient stopped at about 12 ps** ("Timestep too small", node ibias of the
  bias block) in 1 of 3 to 8 runs at ss and ff when fast rose at t = 0 and TG1 shared Cf1's charge
  at vdd with ib; gear and reltol 1e-4 only moved which runs stopped. Fix: fast high already in the
  transient's operating point (RESET holds it from power-up), the settled point from an operating
  point with fast altered to 0: 45 runs of 45 reached 2.2 us.

- **Issue 16: the V-to-I's noise at a quarter of its current.** With the ring's power in units
  (1.36 mW) and the V-to-I's sides cut to 0.47 mA each into diodes at the starve devices' density
  (0.81 mW), bench/blocks/vtoi_noise.sp gives 1.77 ps at ss (1.73 tt, 1.70 ff), against the plan's
  1 ps (0.97 ps at 2.84 mW before). Cause: the diodes must sit at the starve devices' gm/I (<= 10
  per volt), so their area and flicker follow the side current, as the legs' do in strong
  inversion: the noise goes as 1 / sqrt(I_side). Not fixed: 1 ps needs about three times the
  sides' current (about 2.1 mW, past the plan's 1 mW) or longer devices (stacks, more instances);
  source degeneration of the diodes and starve devices (resistors, no instances) would cut only
  the diodes' part, with 0.1 V of headroom at most (not tried).
- **Issue 16: stage 0's en line moved one spacing by 1.35 ps.** With the stop devices scaled to
  560 and 90 units and end held by a 40-unit NE3, the nominal ring (tt, band 8, mm = 0) ran ph2 to
  ph3 (stage 0's fall, stage 1's rise) at 48.46 ps against 49.7 to 49.8 for the other pairs; with
  the stop devices' gates tied to vdd all five were alike. Cause: the stop NMOS's gate coupling
  moves end while the ring runs. Fix: NE3 240 units and 300 fF on end: 49.68 ps; the restart (en
  to aux0's first edge less a period, bench/blocks/ring_restart.sp at tt) -61.5 ps, main's -60.6.
- **Issue 16: band 0's Kvco/f fell to 0.330 per volt at tt, 125 C** (ring bench on 83fa51e), with
  the slvt starve devices at 8 to 11 uA a fin. Fix: the share's base S0 from 27 to 32 (N) and 31
  (P) units: ring bench at tt 0.359 to 0.490 per volt, at ss 0.362 to 0.491.
- **Issue 16: the P starve devices at gm/I 10.08 at ff, -40 C** (160 units on a 53-unit diode).
  Fix: 150 units on a 50-unit diode, the same ratio at 7% more density: 9.68.
- **Issue 16: four seeds of 20 untuned at ff** (phases bench on 6ecdff1: parts too fast for band 0
  at 0.20 V; spacing 1.61 ps and duty 45.8 to 51.1% on the others). Cause: the V-to-I's legs,
  switches and share generator, and the bias mirrors, were single multi-fin instances, each
  drawing the whole 15 mV: the fixed base alone (60 fins, gm/I about 9) about 13% of a side's
  current a sigma. Fix: the same fins as units (m = units, the unit rule), nominal unchanged
  (4.01846 GHz and 1.94648 mA against 4.01845 and 1.94647 in the design deck at tt): on 60f7e1a
  0 seeds untuned at tt, ss and ff, spacing 1.26, 1.19 and 1.61 ps, duty 46.6 to 49.1%.
- **Issue 16: the ring bench's sweep stops at ff, -40 C.** "Timestep too small" at 14.7 ns (node
  ibias) on 50b543a; with 200 fF on ibias (was 50) at 55.8 ns (node gv); with 10 fF more on gv and
  nv at 52.7 ns (ibias); with the deck's options method=gear at 2.9 ns (ibias), with itl4=100 at
  55.8 ns (gv), with rshunt=1e9 at 33.0 ns (ib_vtoi). ff at 25 and 125 C and every other corner run
  through. Cause not found: always a reference line of the bias or the V-to-I (10 to 20 uA),
  never the ring's nodes; the nominal deck at ff, -40 C (band 2, vctrl 0.535 V, where one run
  stopped) runs, with 5 mV of ripple on nbias and pbias. First fix: a 1 ps maximum step in
  bench/ring_sweep.sp, bench/ring.sp and bench/phases.sp; but merged, the whole-core loop and
  wake decks at ff stopped the same way at 1.62 and 2.58 ns at their 1.97 ps step, and at 1 ps
  they would pass their time limit. *Later:* the cause is the lane buffers of issue 16 (24 and 30
  units in the input stage, as many as in the output stage: fanout 1 onto mid, and the aux
  buffers into the divider's small loads): at ff, -40 C aux0 fell 0.36 V in one 1.97 ps step just
  before the stop. With the ring, the V-to-I and the bias as they are and the first cut's buffers
  (4/5/16/20 fins) the sweep, the phases deck's nominal part and the loop deck run through at
  2 ps; with the buffers' devices as single instances of as many fins (24/30, m = 1) they stop as
  before, so the unit rule's m is not the cause. 2 pF on nbias and pbias (the 5 mV ripple down to
  0.2 mV) let the loop deck pass 1.62 ns, but the sweep still stopped (59.3 ns, gv) and the
  lines' 280 MHz pole slowed the ring decks' settling after a vctrl step (the start fit's band 4
  read 3.90, 4.00, 4.04 GHz, and the model ran off): not kept. Fix: the input stage 12 and 15
  units (fanout 2; output stage unchanged): the sweep at ff, -40 C, the phases deck's nominal
  part at ff and the loop deck at ff to 12 ns all run at 2 ps (design runs on the failed decks,
  232 s for the sweep against 372 s at 1 ps); delay sigma 0.21/0.23 ps at tt, 0.22/0.26 at ss,
  0.20/0.21 at ff (bench/blocks/phase_buf_sigma.sp). The decks' steps are 2 ps again.

- **Issue 23: a band kept over temperature left the window at tt and ss** (the project's row
  fixed_code_drift: -72.9 mV at tt, -147.5 at ss, +0.4 at ff; second review of the plan, case 1).
  With ideal currents into the side diodes the ring slows 15.3 to 16.1% from -40 to 125 C at a
  fixed current at every corner (band 0, mid-rail, design runs), while the V-to-I's fixed unit
  rose only about 5% (ib is flat and Vsg sits near its zero-tempco point, so (vdd - Vsg) / Rx
  rose 8%); the side currents rose 7 to 11%, least at ss. Two earlier temperature parts (an rvt
  sink on nm's gate line with a source resistor, branch issue23 of the last stop, not kept) missed
  ss by 43 to 47 mV: nm's diode is in moderate inversion, and the part's tempco came out much
  stronger at ff than at ss. Fix: a sink on the input line of dV / Rpt, dV between a 32-unit diode
  at 0.47 uA a fin and a 256-unit device, both in weak inversion, so it rises about 52% at every
  corner; it is about 40% of the input line, with the input diode at six units. The side currents
  now rise 19 to 23% (band 8), and the drift bench's margin is 82.9 / 79.9 / 76.6 mV at tt / ss /
  ff.
- **Issue 23: band 0's Kvco/f reached 0.61 per volt at -40 C** with the temperature part (tt
  0.6105, ss 0.6069; ring bench), because the fixed unit is smaller when cold and the vctrl share a
  larger part of it. Fix: Rtv 5.5 kOhm (was 5), so the share is about 8% smaller. Kvco/f is now
  0.365 to 0.576 per volt over the nine corners and temperatures.
- **Issue 23: the band kept over the supply range misses at ss by 1.3 mV** (searched at 0.735 V
  and kept at 0.665 V, 4.48 GHz, band 19 at 0.4663 V against the window's 0.465 V). Raising Rx
  to 20 to 30 kOhm moved the side currents' supply gain by only about 1% of 14 to 20% (V-to-I
  alone, band 16), and with Rx removed they still rise 9 to 14% from 0.665 to 0.735 V. Most of
  the supply gain is the mirrors' output conductance, so no resistor value closes it. Not fixed
  (pending drift-supply).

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
  5 mV in 0.3 us (pending vmid-preset-time).
- **pfd: reset pulse 75 ps at ss** with rvt delay gates. Fix: lvt delay gates, 64.5 ps.

- **Strong-inversion pump mirrors lost 12 to 20% at the window's ends at ss** (RV-5). Unit
  stacks at 5 uA a fin matched well over seeds but left saturation with 0.2 V less the switch's
  drop at 0.665 V, 125 C. Cause: the control window leaves the sources under 0.2 V. Fix: moderate
  inversion (NMOS 2.5 uA a fin, PMOS 1.25) in ten separate unit stacks, 32-fin switches: 7.1% at
  ss; over 20 seeds sigma((Iup - Idn) / Icp) is about 10%, so the stretch row static_error_seeds
  is missed (pending).
- **Heavier switch gates lengthened the reset pulse** to 73.5 ps at ss. Fix: output inverters of
  10 P / 8 N fins, larger flop reset devices, slvt through the reset path: 45.7 ps at ss.
- **slvt x-reset devices ended long detector pulses early at 125 C** (bench/pump_pfd_hold.sp, ref
  3.7 ns ahead of fb and the reverse): at ss, 125 C, UP and DN fell about 1 ns before the late
  edge, so the detector could not hold a pulse across a cycle during acquisition. Cause: x is
  dynamic while the clock is high, and the slvt device that resets it leaks it down. Fix: rvt,
  5 fins: the pulses end 70 ps after the late edge; the reset pulse is 48.4 ps at ss.
- **A reset pulse of 30 to 45 ps over corners is out of a gate chain's reach here.** An
  inverter's delay moves 1.80 (slvt), 1.86 (lvt) and 1.98 (rvt) times from ff, -40 C to ss,
  125 C (five-inverter chains in each flavour); 45/30 asks 1.5. Attempts: rvt chain (75 ps at
  ss), lvt (64.5 ss, 33 ff), slvt (45.7 ss, 24.2 ff; 48.4 and 25.3 with the rvt x-reset
  devices). Open (pending pfd-reset-pulse): a delay that tracks the corner needs a bias input.
- **upb led up by 5 to 7 ps** once upb drove a transmission gate into a 32-fin gate. Fix: the
  always-on gate 2 + 2 fins: up/upb within 2.1 ps at every corner (the plan's 1 ps not met).
- **The pump's path skew moves with vctrl** (+2.3 to +5.9 ps at 0.20 V, -1.2 to +1.9 ps at the
  top): the switch gates' Miller charge depends on the switch's drain and source voltages. Not
  fixed: it puts the estimate over 4 ps at ss, -40 C and 25 C (pending pump-spe-ss).
- **The pump bench's first part deck failed its DC points** ("singular matrix"): the static-level
  switches were controlled by (0, ksel), never on. Fix: a complementary control.
- **Seeds came out as 40 parts, not 20**: two copies of the part in one deck draw separate
  devices. Fix: one copy, both window ends by `alter` of vctrl's source.
- **A later `.option seed` does not override the sign-off header's** (ngspice keeps the first).
  Fix: the pump bench writes its seed before the header's include.

- **The transistor loop at ss settled to 8.06 ps after this issue's redesigns** (detector, pump,
  V-to-I and filter; loop bench, halves -8.29 and -7.84 ps, still falling), against 0.46 ps
  before them; tt 1.69 and ff 0.31 ps. The pump bench's estimate at ss, 125 C is 2.06 ps and the
  fitted model's 1.36: both drive the detector with ideal edges of one slope. Cause (measured):
  the detector's flops fire at a point of their clock edge that moves with its slope (the rvt
  evaluate device discharges y, which carries the 18-fin slvt output inverter since the
  redesign), and fb's edge from the divider follows the corner (20-80 %: 10 ps at ff, 14 at tt,
  22 to 26 at ss) while the ideal reference's is 12 ps everywhere, so the match of the two edges
  at tt (entry above, "The loop's static error was 7.7 ps") held at tt only. The design deck
  bench/blocks/pfd_slope.sp (detector and pump, both inputs ideal ramps, vctrl 0.337 V, ss):
  fb with the reference's edge (12 ps 20-80 %) 0.20 ps, fb at 25.8 ps -5.44 ps; y of the fb flop
  fell 29.9 ps after fb's vdd/2 crossing against 22.3 ps for the reference's flop. Fix: alike
  input buffers in the detector, two inverters on each of ref and fb, the first P:N 5:4 slvt
  (threshold within 8 mV of vdd/2 at every corner) at fanout 0.55, so the flops see edges from
  alike drivers and only a fast inverter at vdd/2 sees the pin's edge: the same deck gives 0.16
  and -1.39 ps (the slope's effect 1.6 ps, was 5.6 ps). The loop at ss then settled to 1.54 ps
  (halves -1.553 and -1.534 ps), tt 0.52 ps (was 1.69) and ff 1.47 ps (was 0.31: at ff fb's
  edge, 9 ps, is faster than the reference's, which had offset the pump's own error), 8 more
  instances in the loop deck (390). What is left (1.5 ps at ss and ff) is near the pump
  bench's estimates of the pump's own error (1.99 ps at ss, 2.37 at ff); the buffers' remaining
  slope sensitivity (0.07 ps a ps of 20-80 % edge) can account for about 1 ps of it at ss only,
  where fb's edge is 25 ps (the buffers' 9 fins on fb). Not tried: a stronger fb driver.

- **The pump's switches: a locked offset of 7 to 10 ps at the window's ends** (design review
  RV-15). The part deck's net charge a cycle, ref and fb rising together, over Icp (pump bench,
  locked_offset_lo_ps and _hi_ps, commit c5bf401) gave -8.3 ps at 0.20 V and +10.5 ps at
  vdd - 0.20 V at ss, 125 C (-5.3 and +7.2 at tt, 25 C), where the estimate from vdd/2 crossings
  gave 2.0 and 3.2 ps. Cause, from probes on every switch and on the source and sink: (1) the
  inverted switch gates (NMOS at 0.20 V, PMOS at the top) are the heavier load, so DN's detector
  outputs and gates ran about 3 ps short of UP's at 0.20 V and UP's short at the top; (2) Iup - Idn
  over the reset pulse (6 to 7% at 125 C: about 3 ps at ss); (3) the OTA's offset under that
  mismatch (vdum - vctrl up to 20 mV) charged onto the switches' common nodes every pulse, and the
  sink (bottom) or source (top) leaving saturation while its pair crosses near vdd/2. Gate drives
  of 6 and 12 fins, slvt, or skewed, moved nothing by more than 1.5 ps; ideal aligned gate drives
  still gave -4.5 and +5.4 ps at ss, 125 C. Tried for (1), complementary switches gated by each
  pair's two outputs: 16 P + 16 N fins, no gain; 32 P + 32 N, within 4 ps except at 125 C and
  leakage past 2 nA; 24 P + 32 N (four instances more), the pairs' crossings within 0.7 ps:
  worse end tt 25 C 7.19 -> 3.40 ps, ss -40 C 6.92 -> 3.14, ss 25 C 8.14 -> 6.03, ff 25 C 6.57 ->
  2.32, but ss 125 C 10.51 -> 11.41, and the transmission gates pass vdum's error to vctrl at both
  ends, so a part whose OTA leaves vdum 55 mV off (seed 4) reached 82 to 200 ps
  (locked_offset_seeds_ps 34 to 200 ps, was 18 to 42). Not kept: the single-device switches stay
  until the OTA holds vdum under load (RV-16); the row static_error_window_ends is gated and
  pending. With the OTA of RV-16 (commit dd26027) the single switches give 5.05 to 8.11 ps (sign-off
  run of c30b9b6: 8.11 at ss, 125 C, the only miss); the 24 P + 32 N switches with that OTA gave
  7.14 ps at ss, 125 C but the seeds' locked offsets 44.4 ps against 26.0 and the spur -100.8
  against -107.3 dBc (design run of the pump bench there): still not kept.
  What closed the row: the PMOS mirror units at 6 fins instead of 4 (0.83 uA a fin, commit
  b86c5b9), whose lower saturation voltage keeps the source's current at vdd - 0.20 V at ss,
  125 C: up/down 7.05 -> 6.35% apart there and the locked offset 8.11 -> 7.03 ps; 4.70 to 7.03 ps
  at every corner and temperature (design runs of the pump bench, all nine points, with the
  seeds: static_error_seeds 8.2 to 16.6 ps, was 8.7 to 16.5; locked_offset_seeds 21 to 67 ps, was
  20 to 64). The plan's 4 ps for the nominal part is still missed (pump-spe-ss).
- **ota: could not carry the pump's DC mismatch** (design review RV-16). Between pulses the pump's
  Iup - Idn flows into vdum; the single-stage follower carries it with dI/Gm of input and no more
  than its 10 uA tails: at +-15 uA (3 sigma) vdum sat 68 to 136 mV off vctrl at mid-rail and 89 to
  539 mV at the window's ends (design deck bench/blocks/ota.sp, tt, ss, ff; 20 mV at ss from the
  nominal part's 3.3 uA, pump bench at en = 0). Fix: a gain stage ahead of a class-A output (NMOS
  common source against a 30 uA PMOS source, Miller 50 fF with 3 kOhm). A first two-stage try,
  both pairs as five-transistor OTAs into one node x driving a PMOS common source, met 5 mV at the
  three corners (2.8 mV at ss) but not at 125 C at tt and ff (9.4 and 22.8 mV; 15.5 mV unloaded at
  ff). Cause: the PMOS pair at 0.20 V needs x below its tail node and the NMOS pair at
  vdd - 0.20 V needs x above its own, while x = vdd - Vsg of the output device rises with vdd and
  temperature as the PMOS pair's tail node falls. Fix: the NMOS pair as a symmetrical OTA (drains
  on diodes, mirror copies into x), so no NMOS pair drain sits on x, and an NMOS output whose gate
  sits at the PMOS pair's mirror load. Worst |vdum - vctrl| at +-15 uA: 1.63 mV at tt, 2.80 at ss,
  1.47 at ff, 2.8 mV or less at every corner from -40 to 125 C; unloaded 1.4 mV or less (was 2.4
  to 4.0); a 50 mV step settles to 5 mV in 0.42 to 1.20 ns (was 1.68 to 4.06), a 50 uA, 50 ps step
  on Cdum back within 1 mV in 0.12 to 0.28 ns (was 1.05 to 2.46); 31 transistors (was 30) with Cc
  and Rz; supply 70 uA at tt (was 28). Pump bench, tt 25 C and ss 125 C, before and after: every
  figure within 0.2 ps, 0.2 uA or 0.2% but the loop's phase_error_ps (1.581 to 1.691 ps at tt,
  1.415 to 1.413 at ss), v1_uv (0.682 to 0.612, 1.091 to 1.106) and ref_spur_dbc (-111.07 to
  -112.02, -107.39 to -107.27), static_error_est_ps (3.170 to 3.157, 1.985 to 2.196), spe_seeds_ps
  (11.82 to 11.99, 13.48 to 14.28) and leak_en0_na (0.048 to 0.042 at tt, 0.205 to 1.677 at ss;
  0.544 to 1.321 at ff 125 C): the off vctrl switches now see the vdum switch's own drop (18 mV at
  the top of the window at ss), where the old OTA's 20 mV offset had cancelled it.

- **reflost (side branch rv17): the pump sank a whole fb cycle at a lost reference.** Sampling dn at
  the next fb rising edge, as the plan asks, let the pump sink 197 fC: 10.06 mV on C1 at ff (7.81
  at tt, 6.22 at ss; bench/holdover.sp), past RV-17's 10 mV. Cause: a whole cycle of DN before the
  flop acts. Fix: sample at fb's falling edge, 2 ns after dn latches (a locked dn is never high
  there): 5.08 mV at ff. Not yet on main.
- **vtoi fast start by shorting alone (side branch rv18).** With Rf1 and Rf2 shorted and 100 pF kept,
  the N side reached 1% only at 1.18 us at tt and the P side not by 1.19 us. Cause: the reference
  diodes' 0.24 mS gives C/gm of about 0.4 us after a 0.5 V slew at about 40 uA. Fix (partial, not
  on main): Cf 25 pF (V-to-I noise at ss 0.89 to 0.98 ps on the older netlist), a slew diode on ib
  and a replica of nm's branch: 1.06/1.19 us at ss with the P side -1.5% after release, still short.
- **reflost: a 1-fin transmission gate into the pump's en moved the detector's pair skews.** With
  en_cp passed from cp_en through 1 fin a side, up/upb moved +0.38 ps and dn/dnb +0.37 ps at tt and
  the pump's charge a cycle -0.007 fC (bench/blocks/reflost_skew.sp; with the pump's en tied to vdd
  and only the flop's load on dn: 0 and -0.27 ps, -0.0015 fC). Cause: en is static but was soft:
  the switch gates' edges couple into it through the pump's enable gates. Fix: that gate at 3 fins
  (+0.20 and +0.01 ps, -0.002 fC at tt).

## Divider and buffers

- **phase_buf: 62 ps rising edges at ss** and 60% swing at 7 GHz: ss PMOS gives 0.84 of the
  NMOS drive per fin. Fix: P = 1.25 N and a 16-fin output stage.
- **divload is not the divider's input charge** (found while making it one inverter of m = 2
  under the unit rule). Each driven by its own ideal 4 GHz clock with 20 ps edges
  (`bench/blocks/run.sh bench/blocks/divload_charge.sp C` at tt, ss and ff, commit c31f277):
  divload takes 0.347 fC an edge from its input at tt, div16's clk 0.264 fC: 1.32 times (1.29 at
  ss, 1.36 at ff); the two-inverter divload it replaced takes the same 0.347 fC (the deck runs
  it beside). Cause: the same four 2-fin gates, but the inverter's drains swing fully against
  their gates (Miller charge), where the divider's clocked devices sit on inner nodes (a1, b1,
  c1, d1) that do not. So aux1..aux4 carry more load than aux0, and the five ring nodes' aux
  buffers are not quite alike. Not fixed here (a nominal change, outside the unit rule's issue):
  a divload of the divider's first stage itself, or gates sized to the charge; on the lead's
  list.
- **The divider's ripple set most of the first comparison's error after ALIGN** (+62 ps at ss,
  so the transistor loop took 124 ns to stay within 10 ps and the loop bench ran past its time).
  From aux0's 16th edge to fb, loaded as in the core, it took 83.2 ps at tt, 124.8 at ss and
  57.8 at ff (`bench/blocks/run.sh bench/blocks/div16_delay.sp C`, commit ed532f7): 1-fin stages,
  lvt stages 3 and 4 (20 ps each at tt) and two inverters after q4. Fix (commit 29852e8): fb =
  NOT y4 through one inverter (y4 falls a gate before q4 rises), 2 fins on each stage's y
  discharge and q pull-up, slvt feet: 49.0, 70.4 and 35.4 ps, the divider drawing 5.22 uA at tt,
  4 GHz (was 5.05). fb is now high for 4 clk periods of 16, not 8; only its rising edges are used.
- **slvt hold devices drooped at 2 GHz** (met while resizing). 2-fin slvt N7b and N10b left q2
  80 mV off ground at ss, 125 C, 2 GHz (`bench/blocks/run.sh bench/blocks/div16_hold.sp ss`),
  past the deck's 10 % of vdd: one off slvt fin leaks 34 nA (pmos) there, 5.5 times lvt. Fix:
  the devices whose off-current drains a held node stay lvt; only the feet N8, off only while y
  is precharged, are slvt: worst 42 mV at ss (y2).
- **y4 stayed 87 mV above ground at ff** once fb hung on it: x4 falls as soon as q4 rises and
  cuts y4's discharge off, and fb's rise kicks y4 up through the output pmos. Fix: q4's pull-up
  and x4's pull-down (N10d, N5d, off fb's path) rvt, so x4 falls later: 41 mV.
- **The first-edge deck read edge 15 at ff** with the faster divider: it takes fb's clk edge as
  the last one 40 ps or more before fb, and the delay is now 35 ps at ff. Fix: 20 ps (the last
  stage's y and the output inverter); the deck reads 16 at every corner, and 8 with the planted
  fault div16_first_edge_8.
- **The div16 design deck found no operating point at ff** (every node NaN) on the tree of
  4c8e8ed, with that tree's divider, and still exited 0 with all 88 measures failed. Cause not
  found (in reset the divider's stacks leave nodes between two off devices: c1, d1, a2 to a4,
  the known trouble at -40 C). Fix (commit 704bd8d): `.options rshunt=1e12 itl1=1000`, and exit 1
  on a failed measure or a missed rule. With them the new divider runs at ff; the old one still
  found no operating point (not pursued, as it is replaced).
- **The lost-reference flop tripped on a lagging reference** (design review RV-22). ip/reflost.sp
  sampled dn at fb's falling edge, and its bench drove an ideal 50% fb, but the divider holds fb
  high for only 4 of 16 ring periods (0.90 ns at 4.48 GHz). On the divider's own fb a reference
  lagging fb by 0.818 ns (ss), 0.848 (tt) or 0.861 (ff) at 4.48 GHz set ref_lost (1.06 to 1.11 ns
  at 3.52 GHz), so a phase step that large would take a false holdover. Fix (dd17a59): div16
  brings out its last stage's q4, high 8 of 16 ring periods, and the flop samples at q4's fall,
  half a reference period after fb rises. Margin 1.690 to 1.732 ns at 4.48 GHz, droop at most
  5.82 mV (ff, 3.52 GHz), fb's t_div unchanged (48.94 / 70.27 / 35.32 ps). The holdover bench now
  runs the transistor divider at both ends of the range.
- **The planted fault reflost_no_gate stopped the new holdover bench again** (CI of 2a50b41: the
  faults check failed, 3 of 3 runs gave no value). Cause: the new trip deck timed en_cp's return
  after every trip, and with the fault en_cp never falls, so that measure failed and the deck
  quit 1 (the old droop deck's fault of the same kind, above). Fix: the trip deck prints
  en_open_k, and en_cp's return only when it opened; the fault then reads droop 283 mV at tt
  (row holdover_droop missed) with en_opened = 0, and the clean bench at ss is unchanged (3.92 mV,
  1.690 ns).

## Window flop (pdwide)

- **A narrow pulse after a wide one left pd_wide at 1.** Cause: both NMOS of the first latch's
  cross-coupled pair (q, w) shared one tail on pb; at the pulse's end q (boosted to 0.81 V by w's
  rise) and w (0.67 V) were both high, so q's old value won. Fix: w is armed from pbd, two gates
  after pb, so the arming holds w through the decision; the clear device NNq is lvt with 3 fins,
  NNk 1 fin.
- **The window shrank and followed the old state.** Cause: w's rise at a pulse's start coupled into
  x through the x devices' gate-drain capacitance (x rose 0.14 V with w). Fix: Rd and the switch
  moved to the vdd side, so the switch's and reset's drains (7 fins) sit on x; NNx 1 fin.
- **Hysteresis of 32 ps.** Cause: NNk (q's old value) took part in the pulse-end decision through
  the shared tail. Fix: NNk has its own tail on pbd; NNx from 2 fins to 1. Left: 15 to 23 ps.
- **The design deck stopped with "Timestep too small" at 6.245 ns** at a 2 ps maximum step, at a
  source's corner, with the flop under test removed too, and not at 1.9 ps. Cause not found (the
  simulator at the source's breakpoint). Fix: 1.5 ps maximum step in that deck, as div16's.
- **Operating point failed on the NOR's series node** (tt without rshunt; ff, -40 C with the NOR's
  PMOS at 1 fin). Fix: the loop deck's rshunt and itl1 in the design deck, the PMOS at 2 fins.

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

## Logic and models

- **Model delays truncated to whole time units.** Verilator 5.046 truncates `$realtime` to whole
  units inside an arithmetic expression, so edge times computed from it jumped by 1 ps. Fix: the
  models read `$realtime` into a real variable first, then compute.
- **Yosys's read_slang rejected a flop with both an asynchronous set and an asynchronous reset**
  (the first ref_lost flag). Fix: the flag is a synchroniser with an asynchronous set only.
- **Lock after a wake at 1.09 us at 220 MHz.** Waiting out the plan's 0.8 us of settling before
  the window of 64 (the review case on lock after a wake) puts the lock flag past DR-5's 1 us at
  220 MHz (0.8 us + 64 x 4.55 ns). Fix: the logic waits 128 reference cycles (0.58 us at 220 MHz)
  and then judges one window of 64 by count and by pd_wide: lock 882 ns after the wake at 220 MHz
  and 693 ns at 280 MHz in the logic bench.
- **Three logic-bench cases failed on the ring bench's real tuning table** (they had passed on a
  stand-in). ref_220 and dr5_wake_220: the target, 3.52 GHz, lies 0.28% nearer band 4 than band
  3, less than one count of M = 128 (0.78%), so the search may keep either; the bench demanded
  the exactly nearer band. Fix: the bench accepts the other band of the pair when it is within one
  count (DR-2's own landing bound). ovr_band_wrong: a band override six bands short "locked" at
  vctrl = 0.66 V, because the ring model extrapolated its tuning to the rail. Fix: the model ring
  runs no faster beyond the range the pump can hold (0.15 V from either rail, where its
  self-cascoded sources leave saturation), so the band fails and the logic searches again.
- **The fitted loop settled 78 ps off.** With a pump mismatch in the model the loop locked with
  fb 78 ps early, against the 0.9 ps that Inet T_RST / Icp gives. Cause: in Verilator 5.046 the
  detector model's blocking writes after its `#(T_RST)` delay reached no other process's
  sensitivity list, so the pump model kept the both-on current after every pulse (the logic
  bench's pump gave 0 A with both on, so it never showed). Fix: nonblocking writes in model/pfd.sv.
- **Crossover 20 MHz and phase margin 42 degrees at tt in the model bench.** The loop gain
  carried 2 pi Kvco without the detector's 1 / (2 pi). Fix: L(s) = Icp Z(s) Kvco / (N s) with
  Kvco in Hz/V, as the architecture writes it; checked against its own design point (4.75 MHz,
  62.7 deg).
- **The generated parameter file did not compile**: numpy's repr wrote `np.float64(...)` into
  model_fit.svh. Fix: every value written through float().
- **The table generator refused the ring measured at ss, 125 C** (the first V-to-I: steps down of
  0.01 to 0.22%). Fix: gen_ring_table.py --measured writes the table as measured and names each
  step down; the model's search meets it as a real part would.
- **The DR-4 assertion fired at ff, 220 MHz, on the realignment after a lost reference**: the
  first fb edge 306 ps from its reference edge against a 305.6 ps ring period. Cause: while the
  reference is away the detector holds DN until the watchdog clears cp_en (8 fb cycles and the
  synchroniser), which pulls vctrl down and the ring 7% slow before the filter holds; DR-4 budgets
  a wake from standby, where the filter kept its charge. Fix in the model bench: the DR-4
  assertion judges wakes from standby; the realignment's first error is printed
  (holdover_first_error_ps) and DR-5's lock within 1 us still judges it. Written down in
  Design review findings (DR-4, DR-6).

- **The start's ring fit missed the lock point by 0.17%** (bench/model/start.py, first version):
  the window's parabola (0.20, vdd/2, vdd - 0.20 V) gave Kvco 1.81 GHz/V at the lock point where
  the ring's local slope is 2.04 (tt), so the model's locked vctrl moved 3.1 mV and a wake
  integrated the error. Fix: the start's fit measures the ring at the start's vctrl and 30 mV
  either side. The model bench's own table is still the window's parabola (pending).
- **A comparison at t = 0 in the model's output.** checks.sv's phase_tick takes its first value at
  time 0. Fix: tb_start prints comparisons after t = 0 only.
- **The cosim deck's operating point diverged (every node NaN).** The first deck with the logic in
  Verilator through d_cosim (bench/cosim/core.sp) failed its operating point at tt. Cause: the
  deck's digital nodes are 0 at the operating point, before d_cosim's first output (which comes a
  delay after its first evaluation), so the dac bridges gave the core pfd_rst = 0, ring_en = 0
  and force_mid = 0 with the divider out of reset: dynamic nodes floating, not the logic's reset
  state. Fix: the signals whose reset value is 1 (band[4], pfd_rst, force_mid, ring_en) cross the
  wrapper inverted and come back through an inverting bridge (bench/cosim/bosring_cosim.sv), so
  an all-zero digital start is the logic's reset state; the operating point then converged.
- **The logic's outputs left their reset state for 0.5 ns after t = 0.** With rst_n low from the
  start, Verilator saw no falling edge of rst_n, so the flops held their zero initial values until
  the first reference edge applied the reset (ring_en, pfd_rst and force_mid low from 10 ps to
  0.52 ns). Fix: the wrapper gives the reset state while rst_n is low (its outputs are flops with
  an asynchronous reset, which in silicon hold that state from power-up).
- **The plan's loop bench cannot show 64 settled cycles within 600 ns.** From the logic's reset
  with vctrl at mid-rail, ACQUIRE starts 104 ns in (RESET, FORCE's 16 cycles, ALIGN), with the
  band's error at mid-rail as the frequency step (-1.18% at tt, +1.55% at ff, -0.23% at ss). A
  5 MHz loop takes about 380 ns (tt) to 410 ns (ff) from there to stay within 10 ps (a pulse
  model of the loop at the fitted Icp, Kvco, R1, C1, C2; the fitted real-number model raises the
  lock flag at 648 ns at tt), and the static error needs 64 more cycles (256 ns): about 750 ns in
  all, past the bench's 600 ns and, at about 5 s of one core a simulated ns, its 45 minutes. Fix:
  the loop bench keeps the logic's whole sequence from reset, but C1 and C2 start charged so that
  FORCE's pull toward mid-rail leaves the loop at its locked vctrl when ACQUIRE starts (the
  real-number model fitted at the corner finds the charge, bench/model/start.py). The band
  search from mid-rail runs on transistors in `make search` (not in CI), the acquisition from
  mid-rail in the model bench's cold lock, and once on transistors as a design run (tt, band 7,
  600 ns, pd_wide tied low, commit 0b072bb's deck, 4628 s on a loaded machine: ACQUIRE at
  104.5 ns, peak error 306 ps, within 10 ps from 472.5 ns, the lock flag at 512.5 ns, 32 settled
  cycles by 600 ns).
- **With ALIGN stopping the ring, the lock flag came a window late at ff** (the real-number
  model from the loop bench's start, W = 32, K = 2: 408 ns after ACQUIRE at ff against 272 at tt
  and ss). Cause: ACQUIRE's first window began on the release edge, whose cycle holds no fb edge
  (the first fb edge meets the next reference edge), so it counted 31 of 32 at tt and ss; at ff
  the first comparisons are negative and cross zero inside the window, which moves one more fb
  edge across a window's boundary: 30, a failed window. Fix: the first window after ALIGN begins
  one cycle after the release (rtl/seq.sv, FB_START): 32 and 32 at tt and ss, 31 and 33 at ff
  (one boundary crossing, inside the rule's one count), lock flag 276 ns after ACQUIRE at all
  three.
- **A wake at time 0 in a renamed copy of tb_start.** With another module name, Verilator's
  random initial values gave checks' ring_en input a rise at t = 0, judged as a wake (DR-4 fired
  at 2.3 ns). Fix: checks.sv takes no wake at time 0 (the flops' first values).
- **The core's operating point at ff (-40 C) found no solution with the faster divider** (the
  loop bench's deck, every start: every node NaN). The logic's reset state, which the decks'
  operating point takes, had the divider out of reset (the plan: ring on, divider running, so the
  search can count) with its clock at rest (aux0 low: the ring's operating point sits at its
  unstable centre, and the buffer resolves it). Held so, the TSPC stages have no static state:
  the new divider's fb on NOT y4 left nodes between off devices. An operating-point deck at ff
  with the logic's reset outputs as ideal sources showed it: today's divider fails out of reset
  and solves in reset, the previous divider solved both. Fix: RESET holds the divider in reset
  (rtl/seq.sv; div_rst's reset value 1), a known state from power-up; FORCE releases it, so the
  search counts as before.
- **Registers written while a count ran broke the window, the search and the acquisition** (the
  design review, RV-19; shown again by the logic bench's rv19 cases on the old logic). W written
  32 while locked, 128 or 255 cycles into a window of 256: the window ran 2080 cycles, counted
  2080 against 32 and dropped lock; 2 cycles in, it ended at 32. M written 64 during the search
  (M = 128) 64 cycles into the third trial's count: a count of 2112 cycles, band 3 kept for 7,
  FAIL. LOCK written K 4, W 128, TACQ 4 (or K 1, W 32, TACQ 1) during an acquisition of K 3,
  W 256, TACQ 8: a failed acquisition at once and a second search. A threshold written during the
  search judged that search's kept band. Cause: lock_detect ended a window on cyc == len - 1 with
  len read live, so a length written under the running count was passed and the 11-bit counter
  wrapped; the search, the acquisition's limit (256 TACQ + K W) and its lock test read their
  registers live too. Fix: each window latches its length when it starts, each search its M and
  threshold, each acquisition its W, K and TACQ; a write lands on the next one (23 flops more,
  277 to 300 in Yosys's count). Outputs unchanged for every case that writes before the count
  (a per-cycle trace of the 42 earlier cases is identical).
- **The fail threshold's floor failed the nearest band** (RV-19). FAIL_THR clamped at 1 (1/256 of
  M, 0.4% at M = 64): with the target midway between bands 3 and 4 (a 3.5% step) at M = 64 the
  nearest band counted 63 of 64 and the search ended in FAIL. Cause: the floor ignored that the
  nearest band may miss by half a step (2%) plus one count of M (1.6% at M = 64). Fix: the floor
  is ceil(256 x (2% + 1/M)) for the M written in the same word: 10, 8, 7 at M = 64, 128, 256;
  the default 10 was already above it at every M.
- **The loop from reset missed its lock at ff by 13 cycles** (loop bench, ALIGN on a stopped
  ring, the faster divider, design run of commit 7e612ce's circuits at ff, 379 ns: 51 cycles
  within 10 ps, not 64). The first comparison was -40.9 ps (the model -36.9) and the transistor
  loop overshot to +11.2 ps (27% of it; the model's loop 19%, +6.9 ps), outside the 10 ps band
  for 40 ns; tt (-14.2 ps) and ss (+3.7 ps) locked at once. Cause: the first comparison after a
  restart, e0 = Tcq + d_en + 5 td + d_buf + t_div - T, sat off centre: -14 ps at tt. Fix: the
  ring's stop devices take en through two inverters (ip/ring.sp, NE1 to NE4): 16 ps at tt, 22 at
  ss, 13 at ff (bench/blocks/ring_restart.sp), so e0 is about +2, +25 and -28 ps, each corner's
  overshoot inside the band. The model's loop is less underdamped than the transistors' (19
  against 27% overshoot), so the deck's stop time, set from the model, is only as good as that.
- **The model's wake at ss disagreed with the transistors by 70%** (wake bench, design run of
  ed9801e's circuits at ss: peak error 30.1 ps in the model against 17.7 ps; tt 13.7%, ff 6.8%).
  The model's first comparison after every restart was 10.3 to 10.7 ps later than the deck's at
  all three corners (loop, step and wake), where the ring's restart and the divider matched the
  fit within 4 ps (ring_en to the first fb edge: 3983.3 against 3979.7 ps at tt). Cause: the model
  took the logic's clock-to-output as 20 ps (d_cosim's 10 ps and half the dac_bridge's 20 ps
  ramp), while in the deck ring_en crosses vdd/2 11.9 ps after the reference edge: the bridge's
  ramp lies about its event. Fix: TCQ_PS = 12 ps in bench/pll.py and bench/model/start.py, the
  deck's measured figure.
- **The clock-to-output of the previous note was read off a stepped edge.** With the model's
  clock-to-output at 12 ps the step bench at tt disagreed by 43% (CI run of 92b429f, the last submission:
  settling 53 ns in the model against 93 ns; wake at ss 22.7%; the design run of the same commit
  at tt repeated the 43%). A replay of the wake deck at tt with
  the cosim's outputs as 20 ps PWL ramps put the first fb edge 4.7 ps later than the cosim deck
  itself, with vctrl the same to 0.02 mV and the same number of time points; in the cosim deck
  cp_en ramped in 20 ps but ring_en and div_rst jumped in one time step. Cause: the signals that
  cross the wrapper inverted (band[4], pfd_rst, force_mid, ring_en, div_rst) came back through a
  dac_bridge with out_low = vdd and out_high = 0, and such a bridge steps its output instead of
  ramping it (a two-bridge deck shows it: out_low = 0 ramps 0 to 0.7 V in 20 ps, out_low = 0.7 V
  falls in one step). Fix: their bridge ramps as the others (out_low = 0) and a B-source turns
  each back (bench/cosim/core.sp; tests/test_pll_analysis.py checks both); the model's
  clock-to-output is again 21 ps (the adc_bridge's 1 ps, d_cosim's 10 ps, half the ramp). The
  first comparisons after a wake are then 2.8 to 3.4 ps later in the deck than in the model at
  all three corners (design runs of 35a8a8f: 9.54 against 6.19 ps at tt, 32.65 against 29.66 at
  ss, -6.23 against -9.06 at ff), where they were 2.3 to 2.7 ps earlier; the ring and divider
  alone restart 2 to 3 ps sooner than inside the core (replay at tt), not traced further. With it
  the model agrees within the 20% at every corner (design runs of 35a8a8f): step 16.3% at tt
  (settling 57 against 49 ns), 7.5% at ss, 5.8% at ff; wake 14.9%, 5.1% and 6.1%.

- **The model bench's V-to-I start deck never released its filters** (bench/model/vtoi_start.sp,
  first run at tt on fff911e): both sides stood 85 and 88% below settled through the whole
  2.2 us, so the bench stopped with "side n not within 1% at the deck's end". Cause: the deck's
  .save kept only the two diode currents and fast, so after its operating point v(vdd) did not
  exist and the `alter` that sets fast's pulse to vdd failed ("RHS v(vdd) invalid"): fast stayed
  at 0, the transmission gates open. Fix: v(vdd) saved, as the design deck
  bench/blocks/vtoi_start.sp does; the rerun gave 0.37 / 0.46 us (N / P) at tt, as that deck.
- **The loop bench at tt lost phase lock once the logic drove the V-to-I's fast start**
  (`signoff sim build/design.toml loop --corner tt` on fff911e and its next edit): with vtoi_fast
  crossing inverted, the deck's operating point had fast = 1 and the loop settled 3.6 mV below the
  open-loop deck's vctrl (peak error -45 ps, not within 10 ps for 64 cycles); crossing plain, the
  operating point at fast = 0 and fast high only through the deck's RESET and FORCE (about 38 ns),
  it settled 1.5 mV below (peak -14.7 ps, 42 cycles within 10 ps at the end) and the wake bench's
  model agreement read 33% at tt. Cause: the shorted filters remove the leakage offset across Rf
  (0.16 to 0.3% of the side currents), and a pulse far shorter than the fast start's settling (0.4
  to 0.7 us) leaves the gate lines part-way after the switches' charge; either state then holds
  for Rf Cf, 45 to 141 us, while the open-loop deck and the model's ring table start from the
  settled state with fast = 0. The same decks with fast held low: locked at tt (first +9.9 ps,
  peak 15.4, last 0.75), wake model agreement 10.85% (copies of the tree, the only change the deck's
  fast). Fix here: the core decks hold fast low and observe the logic's vtoi_fast; in the product a
  pulse that short comes from a reset with sleep held (RESET alone, 4 cycles) or a FORCE written
  down to its 4-cycle floor. Since 5e59185 the logic holds vtoi_fast for at least 384 cycles
  once raised (next entry).
- **The planted fault reflost_no_gate stopped the holdover bench instead of failing its row**
  (a copy of 1de0445 with tests/faults/reflost_no_gate.patch applied, `signoff sim ... holdover
  --corner tt`): en_cp never fell, the deck's `meas ... when v(en_cp)` failed, the deck quit 1
  and the row read "not measured", a crash rather than a miss. Cause: the deck counted every
  measure as needed, also the event whose absence is the fault. Fix: a pump that never opens is
  printed as pump_opened = 0 with its droop (283 mV there), pump_on_ns only when it opened;
  the row then reads missed.
- **A reset while asleep woke on band 16 with no search** (design review RV-21). RESET with sleep
  held went to STANDBY with the band register at its reset value and the wake ran ACQUIRE on it;
  at ff, 250 MHz the loop locked on band 16 (the nearest is 3) and held lock while vctrl fell out
  of the window. vtoi_fast lasted only RESET's 4 cycles there, so the V-to-I woke part-way.
  Cause: the logic treated the band register as a found band after any reset. Fix (5e59185):
  after rst_n the wake runs FORCE and SEARCH unless CTRL with BAND_OVR is written in STANDBY, and
  vtoi_fast stays high for at least 384 reference cycles once raised. Logic bench cases rv21_*
  fail on the old logic and pass on the new.
- **An end band that could lock ended in FAIL** (RV-23). At ff, -40 C and 220 MHz band 0 runs 4.3%
  above the target at mid-rail, counts 133 or 134 of 128 with the reset's phase, and the default
  threshold (5 counts) failed it on 134 although its window reaches the target at 0.27 V. Cause:
  the threshold judged a band by its mid-rail frequency alone. Fix (5e59185): a band past the
  threshold, always an end band, gets one acquisition and FAIL only if that times out. The model
  bench's cold locks at 220 MHz with reset held 10, 11 and 12 cycles count 133, 134, 133 and all
  lock at ff, -40 C.
- **Legal LOCK values failed a healthy loop** (RV-24). With Tacq = 256 TACQ + K W, LOCK = 0x0128
  gave 768 cycles for three windows of 256 plus the release cycle, since the first window after
  ALIGN fails during pull-in, so two acquisitions timed out and the logic went to FAIL. Fix
  (5e59185): Tacq = 256 TACQ + (K + 1) W. Logic bench cases rv24_* lock.

- **Issue 23: the logic bench's RV-23 case lost its premise.** With the filter recomputed for the
  ring's gain (R1 5.07 kOhm, C1 25.1 pF, C2 1.57 pF; the models' defaults alike) the case
  rv23_band0_past_threshold, band 0 4.5% fast at mid-rail, read 133 counts of 128, inside the
  threshold's 5, so band 0 locked without the end-band acquisition the case exists to test (the
  .ci/run of 708d221: logic_bench 1). 4.5% is 5.8 counts, under one count from the threshold, and
  vctrl was a little further from mid-rail at the count with the larger C1. Fix: band 0 5.5% fast
  (7 counts), which still reaches the target at 0.227 V; the case passes and still needs RV-23's
  acquisition.
- **The logic did not build in Icarus Verilog, and its reset left one bit unknown.** Icarus 13
  (`iverilog -g2012`) stopped at rtl/seq.sv's `nst = sleep_s ? STOP : FORCE;` with 'This
  assignment requires an explicit cast': a conditional of two enum constants is not of the enum
  type there, where Verilator and Yosys accept it; the project ran the logic in those two only.
  With the line mended, the reset test (bench/logic/reset.sh) read STATUS0.REF_LOST unknown as
  rst_n fell and after the first reference edge: the two flops of the loss synchroniser in
  ref_watch have an asynchronous set and no reset, and hold their power-up value until two
  reference edges clock ref_lost_fb's 0 through. Fix: an if/else in seq; lost_ref is the
  synchroniser's output and rst_ref_n, so it reads 0 in reset (a flop with both a set and a
  reset is refused by read_slang, above). The test then reads 417 samples with no unknown; a
  status flop left without its reset (fault status_flop_no_reset) reads unknown in all 417.

## Jitter estimate

- **The loop bench's charge search took a peak for a settled loop.** The real-number model's
  search for the starting charge (start.v0_settled: the 16 comparisons before a time flat) put
  the window on the acquisition's peak at tt: the transistor loop then began ACQUIRE 6 mV below
  lock (70 ps peak, 9 cycles within 10 ps at 385 ns; design run of commit d5d24e0). Fix: the charge
  is solved from the fitted filter and vmid's source (FORCE's pull on C1 and C2 is linear:
  bench/pll.py, force_charge): for the run of d5d24e0 it gives vctrl 0.36680 V at ACQUIRE where the
  deck had 0.36678 V, and with its own charge the deck reached 0.37160 V where it gives 0.37153 V
  (C2; C1 at 0.37307 V, the lock point 0.37298 V).
- **ACQUIRE's first comparison is up to a ring period off.** With C1 at its lock point the tt
  loop bench's first comparison was +41.8 ps (32.9 ps at 124.5 ns), and 64 cycles within 10 ps do
  not fit in the bench's 385 ns. Cause: ALIGN holds the divider in reset while the ring runs, so
  the divider's first count waits for the ring's next rising edge after the release: the first fb
  edge lands anywhere within one ring period (DR-4 budgets this for the wake, where the ring starts
  from its stop on the release edge and the first edge is the 16th from the start). Fix (commit
  ceda669, design review RV-14): ALIGN stops the ring as STANDBY does and releases ring, divider,
  detector and pump on one edge, so ACQUIRE's release is a wake's; the model's DR-4 assertion
  judges it too. The loop bench's first comparison at tt: -14.2 ps with the faster divider, about
  +2 ps with the ring's en buffer (the entries below).
- **The loop-noise deck wrote no spectra.** ngspice leaves the integrated-noise plot current
  after .noise, so `wrdata onoise_spectrum` found no vector, and the driver let "no such vector"
  pass. Fix: setplot to each run's spectrum plot, and any line starting with Error fails the run.
- **Plot names shifted**: a .noise at one frequency makes one plot, not two. Fix: the plot
  numbering written out in the deck for ngspice 45; a wrong plot fails the run.
- **The pulse deck's operating point was NaN on every node**: with ref = fb = 0 and rst = 0 the
  detector's dynamic flops had no defined state. Fix: the detector held in reset at the operating
  point and released 0.2 reference periods before the first edge (as bench/blocks/spe.sp).
- **Kicks in pairs.** A stride of M + 1/K + 0.0137 periods wrapped the cycle in 26 kicks, so the
  40 kick places came in pairs 1.4 ps apart. Fix: a stride of exactly M + 1/K periods (40 places
  about 6.2 ps apart).
- **The model bench's own-corner runs took 586 to 603 s of one core** at ss and ff (the jitter
  estimate 240 to 270 s of it) beside seven other jobs, against the plan's 10 minutes. Fix: the
  impulse sensitivity function from 30 kicks, not 40, and 1.5 ns segments for the bias-line
  steps: 136 s against 185 s for the ISF at tt, the ring's share 8.60 ps against 8.65.

- **A gate filter's slip that the jitter row did not see** (the planted circuit fault). Rf1 or
  Rf2 written 3M (3 milliohm) and Cf1 or Cf2 at a tenth of its value left the jitter estimate met
  at ss (the V-to-I and bias share 2.30 to 2.66 ps, 2.26 clean). Cause: each gate line still keeps
  a large capacitor on a low-impedance node. Fix: the planted fault puts Cf1 on ib, the diode's
  side of Rf1 (37.1 ps at ss, model bench).
- **Jitter estimate of 10747 ps on a faulted V-to-I.** The ISF fit numbered the ring's edges with
  the 4.000 GHz period while the faulted ring ran 5% fast at its point, so the count slipped over
  the kick stretch (kick shifts of 238 ps). Fix: model/jitter.py counts the ring's periods edge to
  edge; on the clean runs the counts are the same.

## The logic's flow (bench/flow)

- **A clock group removed the Gray crossings' bound.** The first constraints declared clk_ref and
  fb asynchronous with `set_clock_groups -asynchronous` and bounded the two Gray counts with
  `set_max_delay` to their synchronisers' first flops: OpenSTA found no path at all to those
  flops ("No paths found"), so the bound that keeps a Gray code's bits within one period was
  never timed. Cause: in OpenSTA a clock group removes every path between its clocks, exceptions
  included. Fix: no clock group; each crossing that "bosring_ctrl: the logic" lists ("Clock
  domains") gets `set_max_delay -ignore_clock_latency` (2100 ps, fb's period) and
  `set_false_path -hold`, and a crossing not listed is timed as a synchronous path and fails
  visibly (bench/flow/bosring_ctrl.sdc).
- **sleep and pd_wide were unconstrained endpoints.** `check_setup` listed their synchronisers'
  first flops (u_sleep.meta/D, u_lock.u_wide.meta/D) and three inputs without an input delay,
  though `set_max_delay -from` the ports reported a path. Cause: a port with no clock starts no
  constrained path. Fix: rst_n, sleep and pd_wide take an input delay of 0 on clk_ref, and the
  bounds replace the setup check; check_setup is clean, and the bench fails when it is not.
- **A bound on cp_en and lock through the clear arcs matched nothing.** OpenSTA times no path on
  through a flop's asynchronous clear to the ports (nor rst_n's to every output). Fix: the
  exception was removed; the clears themselves are bounded at the flops.
- **Eleven clock-tree leaves over the fanout limit** (18 to 21 sinks against the SDC's 16, the
  flow's final report and OpenSTA at both corners). Cause: the tree builder's default cluster
  size. Fix: `CTS_CLUSTER_SIZE = 16` (config.mk); no leaf over 16 since.
- **"Library already exists" at the fast corner** in the bench's first OpenSTA script, which took
  the fast Liberty by a file pattern: the platform holds two fast SIMPLE files, and the one named
  ..._211120 holds the library ..._250407. Fix: the bench takes each corner's files from the flow
  itself (`make print-SLOW_LIB_FILES print-FAST_LIB_FILES`).
- **OpenSTA crashed (segmentation fault)** in the standalone `sta` 3.1.0, first on
  `sta::max_fanout_violation_count`, then on a path end read after a second `find_timing_paths`.
  Fix: the violators are counted from `report_check_types -violators` as printed, and each path
  end is read before the next search. The bench fails on any OpenSTA exit but 0 or a missing
  line.
- **The layout's first picture was a wash and 335 kB**: the platform's layer properties stipple
  every layer, transistors included, and KLayout's default layer list drew them all again under
  our own. Fix: the default list cleared, routing layers M2 to M6 only, solid colours (about
  70 kB).
- **Detailed route takes 8.5 to 15 minutes**: about 870 s of CPU, 2,960 nets, four iterations
  (612, 49, 2, 0 violations), the first two about 5.5 minutes of CPU each; the whole bench
  1,256 to 1,365 s of CPU, 21 to 23.4 minutes of wall on the loaded machine. A sparser floorplan (30% utilisation,
  density 0.45, against 40% and 0.60) routed as cleanly and no faster; Yosys's area script gave
  more cells, not fewer. Not fixed: the bench's minutes sit at 30 (The flow bench, "Time").
- **The project's dependency test failed on the picture's script**: layout_png.py imports
  klayout, which is not in requirements.txt. Cause: the script runs in the machine's tool Python
  ($PYTHON_EXE, which carries KLayout's module), not in the project's. Fix: the test lists such
  scripts and their modules (TOOL_PYTHON) and checks that the flow bench runs them with
  $PYTHON_EXE and first checks that it imports them; the bench fails its tool check otherwise.
- **The model bench with the jitter estimate took 767 s of one core at tt** (93 % of its 16
  minutes beside five other jobs; ring sweep 400 s, ISF 187 s, ring noise 81 s, pump pulse 40 s).
  Fixes are under the model bench's ring sweep (Simulator and benches) and the next three notes,
  with the block decks from gmin stepping, the detector and divider transient to 5.5 ns and the
  model loop built as one C++ file. The old and new benches side by side (`signoff sim
  signoff/bosring.toml model`, commits 4c8e8ed and 4de72fc, about eight other jobs on the 8 cores):
  812 and 517 s of one core at tt, 25 C with the estimate, 653 and 435 s at ss, 125 C, 330 and
  246 s at ss, -40 C without it; commit 84c9909 alone: 419, 401 and 217 s. The ring sweep's Newton
  iterations at ss, -40 C: 167,443 and 112,350.
- **A bias step's period fit failed with kicks two periods apart.** isf() fitted each bias-line
  step's period to at least four rising edges in the 1 ns after its settle; below 4 GHz (pbias up
  3 mV: 3.90 GHz) 1 ns holds three or four by the phase the kicks leave, and with the kicks moved
  it held three ("too few edges"). Fix: three edges, two periods, are enough for the fit.
- **Every .noise operating point paid a failed plain Newton.** Each of the ring-noise deck's 44
  bias points and the loop-noise deck's six .noise runs took itl1's Newton steps to failure before
  gmin stepping (each log: "Starting dynamic gmin stepping" once a point), about 40 % of the ring
  noise's time; each of its 31 frequency points cost about 0.5 % (one a decade against two: 5 %
  less). Fix: noopiter starts them at gmin stepping (spectra within 2e-4, the estimate the same
  to 5 digits), and two points a decade.
- **Fewer bias points along the cycle moved the ring share** (tried, not kept): every other of
  the 40 points gave 8.70 or 8.50 ps against 8.60 at tt (by which half), every fourth 9.15 or
  8.23: the noise current and the ISF both peak at the edges, so the quadrature needs the 40.
- **Fewer kicks moved the ring share down** (tried, not kept; kicks two periods apart at a 1.2 ps
  step, tt): 24 kicks gave 8.54 ps and 20 gave 8.44 against 8.61 for 30 (and 40 gave 0.6 % more
  than 30): the ISF's peaks fall between fewer kick places, so the share is not yet settled in K
  and fewer kicks would flatter the estimate.
