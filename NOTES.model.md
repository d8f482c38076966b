# NOTES.model: the real-number model from the transistor benches' own start

Helper "model", branch `model`. Code commits: 9d65e36 (tb_start, start.py, run.py refactor,
checks.sv), 854e1e8 (the local ring fit, tcq, README), 93c0e7a (v0_settled by the pre-step
drift), aa5e716 (tests), e60a778 (docstrings only). Every figure below is from 93c0e7a (runs /tmp/model/f2_tt, f2_ss, f2_ff) unless said
otherwise; the runs of 854e1e8 (/tmp/model/final_*) gave the same figures but v0_settled's.

## What I built

- **bench/model/tb_start.sv** (module `tb_start`): bosring_ctrl and bench/cosim/cfg_loader.sv
  (used as it is, unchanged) closed around the fitted models, model_fit.svh and ring_table.svh
  from the fit's folder first on the include path (as bench/model/tb.sv). The deck's timeline:
  reference rising edges (their vdd/2 crossings) at 0.51 ns + k / fref, falling half a period
  later; every edge whose own time is at or past t_step comes step_ps later; rst_n low from 0,
  rising at 2.0 ns; sleep high from 0 and falling at t_wake (t_wake = 0: low throughout, the loop
  bench's case); C1 and C2 loaded to v0 at t = 0 (lpf.sv's load, 0.1 ps in). Plusargs: `+fref=HZ
  +band=B +v0=V +t_wake=NS +t_step=NS +step_ps=PS +t_end=NS +tcq_ps=PS`.
  It prints `E t_ns e_ps` for every comparison of model/checks.sv's own phase meter (phase_err):
  a rising fb edge paired with the rising reference edge within half a reference period of it,
  either order; t is that reference edge's time (the deck pairs each reference edge with the
  nearest fb edge: the same pairs wherever |e| < T/2). Also `WAKE_NS t vctrl v c1 v` (ring_en's
  rise at the analog blocks), `LOCK_RISE_NS`, `VCTRL_END`, `VC1_END`, `VCTRL_MIN/MAX`,
  `ASSERT ...` lines and `ASSERT_FAILS`, `BAND_MOVED` if the band leaves band_in, and `DONE`.
  checks.sv's assertions count as in the model bench; since the logic starts in standby, its wakes
  are armed from the start (a new parameter ARM_AT_START, default 0, so the model and logic
  benches are unchanged: the logic bench still passes, `signoff sim signoff/bosring.toml logic -j 1
  --out /tmp/model/logic1`: failures 0, short_band_flagged 2, short_band_false_locks 0), and its
  ring_en input is held at 1 until rst_n rises (the flops' first values are no wake).
- **bench/model/start.py** (importable: `sys.path.insert(0, ROOT + "/bench/model"); import
  start`). Functions (times in ns, e in ps, voltages in V):
  - `fit(band, v_center=None, out=None, fref=250e6) -> dict` : the fit at the corner of
    $SIGNOFF_* for one band. Ring: bench/ring.py's sweep (through run.py's `sweep_ring`) at the
    band and its two neighbours, at three points 30 mV apart about v_center (the start's v0; None:
    first a 3-point sweep of the band across the window finds where it gives 16 fref), 9 points
    in one transient; FIRST (the ring's start) from the first point, the band at v_center. The DC
    and transient block decks through run.py's `measure_blocks` and `fit_blocks` (the same
    decks, the same fit, the same `# fit:` lines). Writes fit/model_fit.svh and
    fit/ring_table.svh (the other 29 bands extrapolated by the measured step ratio, never used:
    band_in is held by the override and a run fails on BAND_MOVED). Returns the parameters,
    `ring_pts`, `ring`, `cpu_s`, `wall_s`.
  - `build(fitted) -> sim` : run.py's `build` with tb_start and cfg_loader (obj_start/).
  - `run(sim, fitted, band, v0, t_wake=0, t_step=0, t_end=600, fref=250e6, step_ps=50,
    tcq_ps=20, tag=None) -> dict` with `t`, `e` (numpy arrays), `wake_ns`, `vctrl_wake`,
    `vc1_wake`, `lock_rise_ns` (None if it never rose), `vctrl_end`, `vc1_end`, `vctrl_min/max`,
    `assert_failures`, `asserts`, `ring_extrapolated`, `cpu_s`, `log`. Fails (exit 1) when the run
    did not reach t_end, the model ring is not this fit's, or the band moved.
  - `locked_vctrl(sim, fitted, band, fref=250e6) -> (v, run)` : the loop bench's case (sleep low,
    C1 and C2 at vmid's V_TH, FORCE, ALIGN, ACQUIRE, lock) run 20 us; C1 at the end.
  - `v0_settled(sim, fitted, band, v_lock, t_wake=54, t_step=200) -> (v0, drift, run)` : the
    .ic from which the 16 comparisons before t_step drift by under 0.01 ps a comparison (a secant
    search; see finding 2).
  - `model_response(band, v0, t_wake=54, t_step=0, t_end=600, fref=250e6, step_ps=50, tcq_ps=20)
    -> (fitted, run)` : fit + build + run in one.
  - `compare(tran, model, case) -> dict` : tran and model are (t, e) array pairs; case is
    `{"kind": "step", "t_step": ns, "step_ps": 50}` or `{"kind": "wake", "t_wake": ns}` (optional
    "fref", "t_ref0"). Returns `peak_error_pct`, `settling_pct`, `trajectory_pct`,
    `model_error_pct` (their worst) and the figures behind them (`peak_ps_tran/model`,
    `settling_ns_tran/model`, `trajectory_rms_ps`, `n_matched`, for the step `base_ps_*` and
    `overshoot_ps_*`, for the wake `final_ps_*`). Definitions in its docstring, as the brief has
    them: step: x = e less its mean over the 16 comparisons before t_step; peak = largest |x|
    after the first comparison at or after t_step; settling = t_step to the comparison from which
    |x - x_final| stays within 5 ps (x_final the mean of the last 16); trajectory = rms(x_model -
    x_tran) over the matched comparisons from the step, % of step_ps. wake: x = e less the mean of
    its last 16; peak = largest |x| after t_wake; settling = t_wake to within 10 ps for good;
    trajectory = rms difference, % of the transistor's peak. Peak and settling % are |model -
    tran| / tran; a response not settled at its end gives an infinite settling_pct. The series are
    matched by reference edge, k = round((t - 0.51) / T), and only pairs with |e| < T/2 count.
  - `demo(band)` / `python3 bench/model/start.py demo [BAND|search]` : item 3 of the brief.
- **bench/model/run.py** refactored, not changed in what it does: `ring_points`, `sweep_ring`
  (any list of points), `measure_ring` (the 96 points, as before), `measure_blocks`, `fit_blocks`
  (the `# fit:` lines and model_fit.svh, which now name their generator), `build(out, fitdir,
  tb=, top=, extra=, obj=)`. Checked: `signoff sim signoff/bosring.toml model --corner tt --at
  temp=25 -j 1 --out /tmp/model/mb_tt2` gives the last sign-off's tt figures (pm_min_deg 61.64,
  cold_lock_us 7.287, relock_ns 32.1, assert_failures 0, rj_ps 8.69; cpu_s 630).
- **model/README.md**: a section "From the transistor benches' start (step and wake)".
- **tests/test_start_compare.py**: compare() on made-up responses (equal, scaled by 1.1, another
  base, ringing to the end, a wake with the deck's unpaired edges), no simulation; `python3 -m
  pytest -q tests` passes (51 tests, 113 s; `make pytest` runs it).

## How the lead calls it (in bench/pll.py's step and wake modes)

```python
sys.path.insert(0, os.path.join(ROOT, "bench", "model")); import start
fitted = start.fit(band, v_center=v0)            # this corner, ~70 s of one core
sim = start.build(fitted)                        # ~15 s
m = start.run(sim, fitted, band, v0, t_wake=t_wake, t_step=t_step, t_end=600.0, tcq_ps=TCQ_DECK)
# step: e_tr from the deck (t_ref ns, e ps), then
c = start.compare((t_tr, e_tr), (m["t"], m["e"]), {"kind": "step", "t_step": t_step, "step_ps": 50})
# wake: origin = the core's wake, ring_en rising (the same reference edge in both)
c = start.compare((t_tr, e_tr), (m["t"], m["e"]), {"kind": "wake", "t_wake": m["wake_ns"]})
print(f"model_error_pct = {c['model_error_pct']:.2f}")
```
Set `tcq_ps` to the deck's delay from the logic's clock edge to its outputs at vdd/2 at the
analog blocks (d_cosim's `delay` plus the dac_bridge's edge to vdd/2): it adds one for one to the
first comparison after the wake (finding 3). Pass v0 exactly as the deck's .ic.

## Figures (tt, 25 C, band 7 = the model bench's own search at 250 MHz)

Command: `signoff sim signoff/start_demo.toml start --corner tt --at temp=25 -j 1 --out
/tmp/model/f2_tt` (ss and ff: `... start_search --corner ss -j 1 --out /tmp/model/f2_ss`),
where signoff/start_demo.toml is a temporary file (not committed):
`include = "signoff/bosring.toml"` plus `[[bench]] name = "start", command = "python3
bench/model/start.py demo"` (and `start_search`, `... demo search`, for ss and ff), cells as the
model bench's, minutes = 15. Machine loaded (load 8+ from other helpers).

- CPU: the fit 77.1 s of one core (89 s wall; 65 to 80 s over five runs at tt, the machine
  loaded by other helpers: ring 16 s for the window's 3 points + 40 s for the local 9, block
  decks 33 s); ss 49 to 67 s, ff 60 to 83 s. With v_center given (the lead's case) the window's
  3-point sweep (10 to 16 s) is skipped. The Verilator build 15 to 18 s. A model run of 600 ns
  0.013 to 0.015 s; 20 us (locked_vctrl) 0.3 s. The whole tt demo 93 s of CPU.
- The model's locked C1 at band 7: **0.37293 V** (the model bench's window fit gave 0.37560 V).
  Loop case (sleep low, from V_TH 0.35006 V): lock flag at 648.5 ns.
- Step, v0 = 0.37293 V, t_wake = 54 ns, 50 ps at t_step = 200 ns: wake (ring_en) at 64.53 ns;
  first 20 comparisons after the wake (ns, ps): 68.51 22.35, 72.51 26.55, 76.51 29.70, 80.51
  32.01, 84.51 33.65, 88.51 34.75, 92.51 35.42, 96.51 35.73, 100.51 35.77, 104.51 35.57, 108.51
  35.19, 112.51 34.65, 116.51 34.00, 120.51 33.26, 124.51 32.43, 128.51 31.55, 132.51 30.64,
  136.51 29.69, 140.51 28.72, 144.51 27.75. From the step: 200.56 -34.49, 204.56 -32.53, 208.56
  -28.96, 212.56 -24.60, 216.56 -19.96, 220.56 -15.38, 224.56 -11.05, 228.56 -7.08, 232.56 -3.53,
  236.56 -0.41, 240.56 2.29, 244.56 4.60, 248.56 6.54, 252.56 8.16, 256.56 9.48, 260.56 10.54,
  264.56 11.37, 268.56 12.00, 272.56 12.45, 276.56 12.76. Pre-step: mean 22.67 ps, drifting
  -0.90 ps a comparison (finding 2). Lock flag: none within 600 ns; run on to 1200 ns, 840.56 ns
  (776 ns after the wake). 0 assertions (DR-4's first comparison +22.4 ps, within a ring period).
- Step from the settled .ic 0.37606 V (C1 0.37305 V at the wake): pre-step mean -5.45 ps, drift
  -0.001 ps a comparison; from the step (200.56 ns on, every 4 ns): -55.01, -52.33, -48.05,
  -42.99, -37.57, -32.23, -27.17, -22.50, -18.27, -14.50, -11.18, -8.29, -5.78, -3.63, -1.80,
  -0.25, 1.05, 2.13, 3.02, 3.74. Peak 46.9 ps, settling 152.6 ns.
- Wake, v0 = locked less 5 mV = 0.36793 V: C1 0.36586 V at the wake; first 20: 31.24, 44.05,
  55.03, 64.27, 71.90, 78.05, 82.87, 86.54, 89.18, 90.93, 91.91, 92.23, 91.99, 91.29, 90.19,
  88.76, 87.07, 85.16, 83.08, 80.87 (68.51 ns on, every 4 ns). Peak 92.7 ps, within 10 ps from
  276 ns after the wake; lock flag 776 ns after the wake (run to 1200 ns). Wake from the locked
  C1 (no droop): peak 36.8 ps, settling 184 ns.
- compare() on the model against itself (tt; model_error_pct, and the largest part):
  | pair | peak % | settling % | trajectory % | worst |
  |---|---|---|---|---|
  | step against itself; t_step 200.000 vs 200.001 ns (same edges moved) | 0 | 0 | 0 | 0 |
  | t_step 200.5095 vs 200.5105 ns (1 ps across the edge at 200.51: the step a cycle later) | 4.8 | 0 | 10.4 | 10.4 |
  | step 51 ps vs 50 | 1.7 | 0 | 0.45 | 1.7 |
  | settled step 51 ps vs 50 | 2.0 | 2.6 | 0.48 | 2.6 |
  | settled step, logic 10 ps later (tcq 30 vs 20) | 0.2 | 2.6 | 2.4 | 2.6 |
  | step 25 ps vs 50 | 42.9 | 18.0 | 11.3 | 42.9 |
  | step from C1 5 mV below | 24.7 | 18.0 | 76.9 | 76.9 |
  | step from the settled .ic vs the locked .ic | 15.1 | 23.9 | 48.0 | 48.0 |
  | wake against itself; t_wake + 1 ps | 0 | 0 | 0 | 0 |
  | wake (5 mV droop), 1 mV more droop | 12.3 | 2.9 | 5.4 | 12.3 |
  | wake (5 mV droop), 10 mV more droop | 124.5 | 23.2 | 54.1 | 124.5 |
  | wake from the locked C1, and 1 mV below | 29.2 | 15.2 | 13.5 | 29.2 |
  | wake from the locked C1, logic 10 ps later | 12.4 | 4.3 | 5.4 | 12.4 |
  Near-equal responses give 0 to 3%, different ones 12 to 125%.
- Other corners (the demo's band: the logic's search at mid-rail on the ring's own sweep):
  | corner | band | locked C1 | window parabola at lock | C1 at the wake from the locked .ic | pre-step drift from it | settled .ic | settled step peak, settling | wake (5 mV droop) peak, settling | wake (no droop) peak, settling | first comparison after the wake |
  |---|---|---|---|---|---|---|---|---|---|---|
  | tt 25 C | 7 | 0.37293 V | -0.169%, 1.81 vs 2.04 GHz/V | -2.65 mV | -0.90 ps/cmp | 0.37606 V | 46.9 ps, 152.6 ns | 92.7 ps, 276 ns | 36.8 ps, 184 ns | +22.4 ps |
  | ss 125 C | 14 | 0.33724 V | -0.026%, 1.76 vs 1.95 GHz/V | -0.57 mV | -0.05 ps/cmp | 0.33744 V | 46.9 ps, 48.6 ns | 81.2 ps, 280 ns | 62.1 ps, 52 ns | +60.6 ps |
  | ff -40 C | 5 | 0.33836 V | +0.203%, 1.87 vs 2.10 GHz/V | +5.11 mV | +2.36 ps/cmp | 0.33209 V | 47.3 ps, 196.6 ns | 14.6 ps, 88 ns | 70.8 ps, 188 ns | -20.9 ps |
  Loop case lock flag: tt 648.5 ns, ss 512.5 ns, ff 648.5 ns from t = 0. After every wake the
  flag rises 776 ns after ring_en (runs to 1200 ns). No assertion fired in any run at any corner.
  compare() at ss and ff as at tt: near-equal pairs (t_step + 1 ps, t_wake + 1 ps, step 51 vs 50,
  tcq 30 vs 20 on the settled step) 0 to 3.8%; 1 ps across an edge 10.4%; different pairs (25 ps
  step, 5 mV of C1, 10 mV more droop) 17 to 593%.

## Findings for the lead

1. **The model bench's ring table is 0.2% off at the lock point, its slope 11% low.** The tuning
   curve is not a parabola across the window: at tt, band 7, the parabola through 0.20, 0.35 and
   0.50 V gives 3.9999 GHz and 1.813 GHz/V at 0.3762 V, the ring there 4.0067 GHz (-0.169%) and
   2.041 GHz/V (checked with six periods a point from 200 ps: one period from 150 ps agrees within
   2.2e-5; bench/ring.py's sweep of band 7 at 0.350, 0.360, 0.376, 0.390 V, run by hand with the
   SIGNOFF_* variables of /tmp/model/st_tt1's tt folder: 3.95283, 3.97336, 4.00620, 4.03479 GHz). At ss
   -0.026% and 1.755 vs 1.946 GHz/V; at ff +0.203% and 1.874 vs 2.100 GHz/V. So the model
   bench's figures that use the Kvco at lock (crossover, pm_250_deg, bandwidth, pm_min_deg and the
   jitter estimate, which take `dpar3` of the window parabola: it printed Kvco 1.8107 GHz/V at
   tt) carry a gain 10 to 11% low, and its locked vctrl is 2.7 mV off (0.37560 against 0.37293
   V). start.py fits the ring locally; run.py is left as it was (beyond this task; for pending or
   a follow-up: more fit points, or a table at more voltages).
2. **The step meets an unsettled loop if C1 starts at the locked vctrl.** The logic's RESET holds
   force_mid on for its first cycles (about 0.5 to 28 ns), and vmid (4.45 kOhm to 0.350 V at tt)
   pulls C2, and through R1 C1, toward V_TH before standby: C1 at the wake is 2.65 mV low at tt
   (0.37028 for 0.37293 V), 0.57 mV at ss, 5.1 mV high at ff. The wake then runs the loop off by
   that much: at tt the 16 comparisons before a step at 200 ns average 22.7 ps and drift -0.90 ps
   a comparison; at ff -51.7 ps, drifting +2.36 ps. The step's base, peak and settling then
   measure the wake's tail as much as the step. Suggestion: start the step deck from
   `v0_settled()`'s .ic (tt 0.37606 V, ss 0.33744 V, ff 0.33209 V: drift under 0.01 ps a
   comparison; it is not simply C1 back at lock at the wake, since the wake's first comparison,
   +22 to +61 ps, kicks C1 too), or put the step later. Both sides share the start, so the comparison is fair
   either way, but a settled base is what the step's definitions assume.
3. **The wake's comparison is sensitive to the start to fractions of a millivolt.** The wake's
   transient is the integral of the ring's frequency error at the wake (C1's offset from lock x
   Kvco) plus the first comparison's offset (DR-4: e1 = tcq + (FIRST + 15) / f_ring + T_DIV - T,
   +22 ps at tt, +61 ps at ss). In the model 1 mV of C1 moves the wake's peak 12% (5 mV droop) to
   29% (no droop) at tt; at ff, where a 5 mV droop and RESET's +5.1 mV cancel, the peak is 14.6 ps
   and 1 mV moves it 39% (settling 95%). 10 ps more logic delay moves it 12% at tt, 16% at ss. So
   for model_error_pct <= 20% on the wake the model's ring must give the core's frequency at v0 to
   about 0.02% (0.5 mV at 2 GHz/V), vmid's pull in RESET must match, and `tcq_ps` must be the
   deck's logic-to-block delay. The local ring fit is accurate to about 2e-5 against
   bench/ring_sweep.sp's ring; whether the core's ring in the loop deck runs as that deck's is
   untested here (bench/pll.py's open-loop run measures the core's own frequency at v_est: compare
   it with `start.ring_hz(fitted, band, v)`). A droop large enough to give the wake a clear
   transient (5 mV gives 93 ps at tt) makes the figure robust; a near-zero net offset makes it
   ill-conditioned.
4. **settling_pct moves in whole reference periods, and jumps where a slow tail hovers near its
   band**: one comparison (4 ns) is 2.6% of the tt settled step's 153 ns and 8% of ss's 49 ns;
   the 20% limit is two to five comparisons. At ss the step from the locked .ic and from the
   settled .ic differ by 1.3 ps rms (trajectory 2.7%) but settle at 104.6 and 48.6 ns (54%): a
   slow drift of 0.05 ps a comparison keeps x near the 5 ps band for 14 comparisons. The
   settling figure can fail the row on responses that agree within 2 ps; a settled start
   (finding 2) avoids the case I met.
5. **The step's peak as defined is the first comparison after the step's**, about the step less
   one cycle's correction (Icp R1 Kvco per comparison): 47 to 55 ps for a 50 ps step; it moves
   only 1.7 to 2% between a 50 and a 51 ps step. The overshoot (largest x of the other sign) is
   returned as `overshoot_ps_*` for information, not in model_error_pct.
6. **The lock flag cannot rise inside a 600 ns step or wake bench**: after a wake the logic waits
   128 cycles and then one window of 64 (rtl/README.md): 776 ns after the wake in the model at
   every corner. **In the loop bench's case the model's flag rises at 648.5 ns at tt and ff
   (512.5 ns at ss) from t = 0**: from vctrl at V_TH the ring starts 1.2% slow at tt, the phase
   error reaches 300 ps after ALIGN, and pd_wide (pulses over 200 ps) fails the windows until it
   falls; so a 600 ns loop deck from the force_mid operating point may end before `locked` can
   read 1 (the transistor loop may differ: the model says it is marginal). cfg_loader's comment
   ("the flag can rise inside a 600 ns bench") holds for ACQUIRE's two windows of 32 only from a
   start near lock.

## Design failures met (for docs/failures.md)

- **The window's parabola missed the lock point by 0.17%** (start fit, first version): the wake
  integrates that error, and the locked vctrl moved 3.1 mV. Cause: the V-to-I's tuning curve is
  not a parabola over 0.20 to 0.50 V (local Kvco 2.04 against the parabola's 1.81 GHz/V at tt).
  Fix: the start's fit takes the ring at v0 and 30 mV either side.
- **A comparison at t = 0 in the model's output** (e = 0): checks.sv's phase_tick takes its first
  value at time 0. Fix: tb_start prints comparisons after t = 0 only.
- (Process, not design) `signoff sim ... model --corner tt` without `--at temp=` runs the model
  bench at four temperatures side by side (four cores): stopped at once; run with `--at temp=25
  -j 1`.

## Left, and out of reach (for the pending list)

- The transistor step and wake decks are the lead's; no model_error_pct against transistors is
  measured here. compare() has been run on the model against itself only.
- run.py's window-wide ring table (finding 1) is unchanged.
- No plot committed (none asked; a trajectory plot of model against deck belongs with the decks).
- Not done: a check of the core's ring frequency in the loop deck against ring_sweep.sp's at the
  same vctrl (finding 3).

## Files I was not allowed to touch

- bench/cosim/cfg_loader.sv: used as it is. Its comment "so the flag can rise inside a 600 ns
  bench" does not hold after a wake (finding 6).
