# Notes of the model helper (issue 7, parts 3 and 6)

For the lead to fold into docs/failures.md and docs/review.md. Everything below was run on this
branch (model) with ngspice 45, Verilator 5.046 and the leaves of ip/ as they stand on it (the
pump, detector, V-to-I and bias redesigns of the other helpers are not in it).

## What was built

- `python3 bench/pll.py model` (bench/model/run.py), the [[bench]] "model" of
  signoff/bosring.toml (every leaf, minutes = 10). At its corner and temperature it measures:
  the ring, every band at 0.20 V, vdd/2 and vdd - 0.20 V, in one stepped transient
  (bench/ring.py's sweep() with its new keyword arguments: one period a point from 150 ps after
  each step) and the ring's start (en to aux0's first rising edge); bench/model/blocks_dc.sp
  (Iup, Idn, Iup - Idn with both on, the net current into vctrl in standby, vmid's source);
  bench/model/blocks_tran.sp (the detector's reset pulse and up/dn skew at zero phase, the
  divider's delay from aux0). It writes model_fit.svh and ring_table.svh into
  $SIGNOFF_DIR/fit (generated, and saying so), prints every value with its source
  (`# fit: ...  (from ...)`), builds bench/model/tb.sv (the RTL and the fitted models in
  Verilator) and runs it at 220, 250 and 280 MHz: cold lock with the search, 3000 locked cycles,
  100 us of standby and a wake, a holdover (the reference stopped 2.4 us and returned).
- model/checks.sv: the assertions (DR-1, DR-3, DR-4, DR-5, DR-6), each counted and printed when
  it fires, and the phase meter. The models take their parameters (model/*.sv); their defaults
  keep the logic bench as it was (42 cases pass, `bench/logic/run.sh`, failures = 0).
- The loop's gain in Python with the fitted Kvco, Icp, R1 C1 C2 (exact L(s) of the
  architecture): crossover and closed-loop bandwidth at 250 MHz, pm_min_deg over every band and
  every (band, vctrl) that holds 3.52 to 4.48 GHz inside the window.
- model/jitter.py is called as the brief says; while it is absent the bench prints every other
  figure and exits 1 (`# not made: rj_ps`), so signoff takes none of its figures. Checked once
  with the jitter helper's working copy of model/jitter.py and bench/noise/ copied in for the
  run and removed after (not committed; md5 a9311532 of jitter.py, 04:24 UTC):
  `signoff sim signoff/bosring.toml model --corner tt --at temp=25 -j 1 --out build/signoff/model_tt_j`
  and the same at ss, 125 C, side by side: the whole bench 334 s of one core each (jitter 158
  and 161 s of it); rj_ps 19.19 (tt) and 20.10 ps (ss) (ring 8.65 / 11.00, V-to-I 17.12 /
  16.82, pump 0.34 / 0.35, filter 0.42 / 0.39 ps), passed through; signoff then judged relock,
  model_assertions, phase_margin and cold_lock met and jitter missed at both corners.

The shortened ring sweep: at tt, 25 C, one period from 150 ps after each step reads every one of
the 96 points within 92 ppm of the ring bench's four periods from 200 ps (35 ppm rms), for
90.5 ns simulated against 206 ns: 130 to 190 s of one core against 307 to 415 s. Two periods
from 150 ps (127.5 ns) read within 506 ppm: the one-period sweep was kept.

## Design failures met (what, cause, fix)

- **The fitted loop settled 78 ps off.** With a pump mismatch in the model (Iup - Idn = 1 uA
  with both on) the model loop locked with fb 78 ps early, against the 0.9 ps that
  Inet T_RST / Icp gives. Cause: in Verilator 5.046 the detector model's blocking writes
  `up = 0; dn = 0` after its `#(T_RST)` delay reached no other process's sensitivity list, so
  the pump model kept the both-on current after every pulse (the logic bench never saw it: its
  pump gave 0 A with both on). Fix: the detector's reset by nonblocking writes (model/pfd.sv);
  then -0.74 ps, as the equation gives.
- **Crossover 20 MHz and phase margin 42 degrees at tt.** The loop gain carried 2 pi Kvco
  without the detector's 1 / (2 pi). Fix: L(s) = Icp Z(s) Kvco / (N s) with Kvco in Hz/V, as
  the architecture writes it; checked against the architecture's own design point (50 uA,
  2.05 GHz/V, 4.9 kOhm, 26 pF, 1.62 pF: 4.75 MHz and 62.7 deg, as printed there).
- **The generated parameter file did not compile.** numpy's repr wrote `np.float64(...)` into
  model_fit.svh. Fix: each value written through float().
- **The generator refused the ring measured at ss, 125 C**: bands 27 to 28 step down 0.01% at
  mid-rail, and 19 to 20, 23 to 24, 27 to 28 by 0.05 to 0.22% at vdd - 0.20 V. Cause: the ring
  is not monotonic there (the ring bench checks steps at mid-rail only). Fix: gen_ring_table.py
  --measured writes the table as measured and names each step down; the model's search meets it
  as a real part would (it locked at 220, 250 and 280 MHz at ss, 125 C).
- **The DR-4 assertion fired at ff, 220 MHz, on the realignment after a lost reference**: the
  first fb edge 306 ps from reference edge j + 1 against a 305.6 ps ring period. Cause: while the
  reference is away the detector holds DN until the watchdog clears cp_en (8 fb cycles and the
  synchroniser), which pulls vctrl down and the ring 7% slow before the filter holds; DR-4
  budgets the wake's pairing, not that drift. Fix in the model bench: DR-4 judges wakes from
  standby; the realignment's first error is printed (holdover_first_error_ps, 219.6 ps at tt,
  337 ps at ff) and DR-5 still judges it (lock within 1 us: 916 ns from the reference's return).
  This is a finding for the logic (below), not a model failure.
- **`signoff sim ... model --corner tt` ran four jobs at once** (the relock row's three
  temperatures and the corner's own): over this helper's two cores for about three minutes. Fix:
  `-j 2` (or `--at temp=T -j 1`), and `make -f model/Makefile model-bench CORNER=..`.

## Review rows (for docs/review.md), with the runs that show them

Runs: `signoff sim signoff/bosring.toml model --corner C --at temp=T -j 1 --out build/signoff/model_C`
(tt 25 C, ss 125 C, ff -40 C) and `signoff sim signoff/bosring.toml model --corner C -j 2`
(every temperature); figures in each run's command.log. Each run exits 1 because model/jitter.py
is absent (see above), so signoff records none of them yet.

| corner, temp | crossover / bandwidth at 250 MHz, MHz | pm_250 / pm_min, deg | cold_lock_us | relock_ns | droop in 100 us, mV | model static error, worst, ps | wake: first error, ps | holdover: first error, ps / lock after return, ns | assert_failures | cpu_s (no jitter) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, -40 C | 4.61 / 6.95 | 62.6 / 62.3 | 7.11 | 28.6 | 0.044 | 2.42 | 16.5 | 217 / 916 | 0 | 198 |
| tt, 25 C | 4.51 / 6.78 | 62.6 / 62.2 | 8.28 | 35.7 | 0.049 | 2.68 | 22.2 | 220 / 916 | 0 | 220 |
| tt, 125 C | 4.29 / 6.44 | 62.4 / 62.1 | 7.29 | 35.7 | 0.046 | 3.68 | 27.3 | 205 / 916 | 0 | 212 |
| ss, -40 C | 3.12 / 4.69 | 62.6 / 60.3 | 8.28 | 225.0 | 0.030 | 3.22 | 48.9 | 153 / 916 | 0 | 209 |
| ss, 25 C | 2.99 / 4.48 | 62.4 / 60.5 | 8.28 | 257.1 | 0.019 | 3.67 | 57.3 | 169 / 916 | 0 | 241 |
| ss, 125 C | 3.31 / 4.99 | 62.7 / 62.1 | 8.28 | 244.0 | 0.091 | 4.92 | 65.2 | 172 / 916 | 0 | 242 |
| ff, -40 C | 5.07 / 7.52 | 60.3 / 59.2 | 7.29 | 31.8 | 0.080 | 1.98 | 28.3 | 337 / 916 | 0 | 211 |
| ff, 25 C | 4.86 / 7.21 | 59.8 / 58.8 | 8.28 | 27.2 | 0.108 | 2.22 | 24.1 | 327 / 920 | 0 | 184 |
| ff, 125 C | 4.59 / 6.80 | 59.1 / 57.9 | 7.29 | 22.7 | 0.101 | 2.95 | 20.2 | 303 / 920 | 0 | 176 |

Relock, cold lock, droop, static error and wake errors are the worst of 220, 250 and 280 MHz.
The corner's own run (tt 25 C, ss 125 C, ff -40 C) gives the same figures as its temperature
run. Fitted values behind them (each run's `# fit:` lines): T_RST 33.5 (ff, -40 C) to 67.7 ps
(ss, 125 C); T_SKEW (up's rise after dn's) -1.9 to -3.9 ps; Icp at mid-rail 42.9 (ss, -40 C) to
53.5 uA (ff, 125 C); (Iup - Idn) / Icp with both on, times T_RST, at the window's ends: up to
3.36 and -2.87 ps (ss, 125 C); standby leakage off vctrl -1.16 to +0.35 nA (hot), under 0.1 nA
elsewhere; vmid 3.5 to 5.5 kOhm to within 2 mV of vdd/2; T_DIV 56 to 123 ps; the ring's first
aux0 edge 0.63 to 0.67 periods after en.

| # | the model runs that show it | state |
|---|---|---|
| DR-1 | DR-1 assertion (model/checks.sv: vctrl inside 0.20 V .. vdd - 0.20 V at every reference edge while locked) in all 36 model runs above (3 references x 3 corners x 3 temperatures): never fired; the locked vctrl lay 0.340 to 0.376 V at 220 and 280 MHz (each run's `# 220 MHz:` and `# 280 MHz:` lines). At ss the fitted ring is not monotonic (21 steps down at -40 C, 19 at 25 C, 4 at 125 C, at most 0.22%): the search still kept a band that locks | **shown** in the model, at every corner and temperature |
| DR-3 | DR-3 assertion (\|mean phase error\| over each window of 256 comparisons, once lock has held 512) in all 36 runs, 12 or 13 windows each: never fired; worst 4.92 ps (ss, 125 C). The model's static error is the fitted pump mismatch times the reset pulse, the detector's skew and the leakage; it leaves out charge injection and edge-slope effects, which the transistor loop has (4.20 ps at tt in the loop bench against the model's 2.68) | **shown** in the model; the transistor figure stays with the loop bench |
| DR-4 | DR-4 assertion (first rising fb edge after a wake from standby within one ring period of reference edge j + 1) in all 36 runs, one wake each after 100 us of standby: never fired; worst 65.2 ps (ss, 125 C) against ring periods of 223 to 296 ps. The realignment after a lost reference is printed, not asserted (Design failures above): up to 337 ps at ff, about one ring period | **shown** in the model for wakes from standby |
| DR-5 | DR-5 assertion (lock within 1 us of every wake, the realignment after a lost reference included) in all 36 runs: never fired; lock 873 ns after a wake at 220 MHz by the logic's count (128 + 64 cycles), 916 to 920 ns after the reference's return | **shown** in the model |
| DR-6 | DR-6 assertion (no lock more than 100 ns after the last reference edge) in the holdover stage of all 36 runs (the reference stopped 2.4 us while locked): never fired; each relocked after the return (HOLDOVER_RELOCKED) | **shown** in the model (the model run of holdover) |
| DR-9 | pm_min_deg: the exact loop gain at every (band, vctrl) holding 3.52 to 4.48 GHz inside the window, with the fitted Kvco (the parabola's slope), Icp and R1 C1 C2 at the corner: 57.9 deg at worst (ff, 125 C; 59.2 at the ff corner's own -40 C), 60.3 at ss, 62.1 at tt | **shown** (stretch row met in the model at every corner and temperature) |

## Findings in files this helper does not own

- ip/pfd.sp: reset pulse 67.7 ps at ss, 125 C (50.4 at tt, 125 C) against the plan's 30 to 45 ps;
  up rises 1.9 to 3.9 ps before dn at zero phase against the plan's 1 ps skew; the model carries
  both, and the skew is most of its static error.
- ip/cp.sp: Icp 42.9 to 53.5 uA over corners and temperatures (plan 50 uA +-10%: ss, -40 C is
  14% low); (Iup - Idn) / Icp x reset pulse 3.36 ps at 0.20 V, ss, 125 C, against DR-3's 3 ps.
- bench/ring.py prints `monotonic` from mid-rail steps only: at ss the ring also steps down at
  vdd - 0.20 V (19 to 21 steps down at -40 and 25 C in the model bench's sweep). The one-period
  sweep reads to 100 ppm, so steps under 0.01% are within its noise; the larger ones (0.2%) are not.
- rtl/ (ref_watch, seq): while the reference is away the detector holds DN until the watchdog
  clears cp_en; the realignment after the return starts up to one ring period off (337 ps at ff,
  220 MHz). Clearing the detector (pfd_rst) with cp_en would leave vctrl where it was.
- The specification's "bandwidth is 5 MHz at 250 MHz" and the architecture's crossover of 5 MHz
  are different figures: the model prints both (crossover 3.0 to 5.1 MHz, closed-loop -3 dB
  bandwidth 4.5 to 7.5 MHz).

## signoff/pending rows this work should change

- bosring:spec:relock, bosring:spec:model_assertions: the figures are made (relock 257 ns worst,
  0 assertions at every corner and temperature) but the bench exits 1 until model/jitter.py is
  merged; with it (checked at tt and ss) both rows are met: remove them after the merge's run.
- bosring:spec:jitter: missed, 20.1 ps at ss with the jitter helper's estimate (V-to-I 16.8 ps:
  the design review's RV-6), not "no model bench yet".
- model-blocks and bench-model: built (this branch); remove once the bench runs whole.
- stretch-rows: phase_margin (57.9 deg worst) and cold_lock (8.28 us worst) are printed by the
  model bench now.
