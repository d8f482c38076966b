# NOTES.phases: the phases bench, and the ring's and lane buffers' split for mismatch

Helper "phases", branch phases. Design review rows RV-5, RV-11 and DR-10.

## What was built

- **bench/phases.py, bench/phases.sp** (Part 1): the phases bench. bench/phases.sp is the core's
  oscillator side as ip/bosring_core.sp connects it: bias, V-to-I, ring, five lane buffers with
  their 20 fF loads, five aux buffers, the divider (running: div_rst falls with ring_en) on aux0
  and divloads on aux1..4, every core net with its wire load; vctrl and b0..b4 from PWL sources
  the driver writes (one segment a point, as bench/ring.py steps them). The driver, over 20 fixed
  seeds (1..20, `.option seed=K` written before the header, `.param mm=1` after it):
  1. the nominal part (mm = 0), every band at vdd/2, one run a corner, as a guide only;
  2. a seed's band as the logic's search picks it at mid-rail: its own frequency at the
     nominal's nearest band, then the candidates between the highest band measured below 4 GHz
     and the lowest above, until the bracketing pair (c, c+1) is measured; the nearer is kept
     (band 0 or 31 when every band is above or below);
  3. vctrl by secant steps on ln f (first slope 0.45 per volt) until |f / 4.000 GHz - 1| <= 0.05%,
     each step a phase point, kept inside 0.20 V .. vdd - 0.20 V; if the kept band cannot reach
     4 GHz inside the window the pair's other band is tried (with monotonic bands no other band
     can); a seed neither sets is counted in untuned_seeds;
  4. at the set point: rising and falling crossings of ph0..ph4 at vdd/2 over 3 periods; the five
     adjacent spacings (ph0>1, 1>2, 2>3, 3>4, 4>next 0, rising edges, means over the 3 periods)
     against 50 ps, and each phase's duty.
  Prints spacing_error_ps, duty_min_pct, duty_max_pct, untuned_seeds, a comment line a seed
  (band, vctrl, f, the five spacings, worst error, five duties, runs), cpu_s and wall_s. Exits 1
  when a run fails, a measure fails or a seed's frequency is not set in 6 steps; a seed whose run
  finds no operating point in any start is reported, the others still run and print, and the
  bench exits 1.
- **bench/spice.py**: `run(..., pre=())`, cards written before the header (the seed option:
  ngspice keeps the first `.option seed` it reads and the header sets seed=1).
- **signoff/bosring.toml**: `[[bench]] phases`, cells bias vtoi ring phase_buf div16 divload,
  minutes = 30 (cpu_s 768 to 1038, wall_s up to 1433 a corner on the loaded machine, see below); ring bench minutes
  12 -> 18 (the split's 75 more instances; one run at tt, 25 C passed 12 minutes on the loaded
  machine).
- **ip/ring.sp** (Part 2): each starve device is one-fin slvt instances, 5 P and 4 N a stage
  (were one 12-fin rvt device a side): 6.6 and 8.3 uA a fin, gm/I about 10 at tt (one-fin slvt
  DC sweep, tt, |Vds| 0.3 V: N 9.6 at 9.0 uA, 11.5 at 6.9 uA; P 10.0 at 6.3 uA, 8.6 at 8.0 uA;
  about 7.5 in band 31's current). The plan's 8 at most would take 3 N and 4 P at 11 and 8.3 uA a
  fin: tried in rvt (failure 5), not again in slvt for want of time.
- **ip/vtoi.sp**: side diodes at the starve devices' density, slvt, 295 fins (P) and 236 (N) in
  six instances each (1 : 59, as before); Rtv 1.25 -> 1.0 kOhm (the share up to 25% larger, for
  the Kvco/f the denser ring lost).
- **ip/phase_buf.sp**: every device two instances of half its fins (P input 3 + 2): same fins,
  loads and edges.
- docs/failures.md: six entries (below).

Instances in the core's hierarchy (ring + 10 phase_buf + vtoi): 137 before, 212 after (+75:
ring 30 -> 65, buffers 40 -> 80, vtoi 67). Whole loop deck: 382 -> 457; at the loop bench's
322 ns (22 open + 300 closed) that is 147,000 instance-ns against the budget of about 150,000
(was 123,000). The ring bench's and phases bench's deck: 204 -> 279.

## Figures (every command from the worktree root; `signoff sim`, one corner at a time)

### Phases bench, the ring before the split (commit 5eff82a / 8811998, circuit of 0b072bb)

| corner | spacing_error_ps | duty_min_pct | duty_max_pct | untuned_seeds | cpu_s | command |
|---|---|---|---|---|---|---|
| tt | 26.593 | 34.031 | 61.285 | 2 | 1020 | `signoff sim signoff/bosring.toml phases --corner tt --out /tmp/phases/ph_base_tt` (commit 5eff82a) |
| ss | 16.481 | 38.371 | 57.869 | 0 | 768 | same at `--corner ss`, run from an archive of commit 8811998 (the ip of 0b072bb) |
| ff | 36.170 (17 seeds) | 30.065 | 64.618 | 1 | 941 | same at `--corner ff`, from an archive of commit 4fd51e4's bench/phases.py and bench/spice.py on the ip of 0b072bb; seeds 5 and 12 found no operating point, so the bench exited 1 (rows not measured) and the figures are over the other 18 |

### Phases bench, the split ring and buffers (commit 4fd51e4; 488c810 and 1fbe693 change comments only)

(4fd51e4's message says "4 P, 3+1 N": the circuit it commits has 5 P and 4 N one-fin starve
devices a stage, as ip/ring.sp's comments say from 488c810 on.)

| corner | spacing_error_ps | duty_min_pct | duty_max_pct | untuned_seeds | cpu_s | wall_s |
|---|---|---|---|---|---|---|
| tt | 11.790 | 46.005 | 53.931 | 3 | 968 | 1196 |
| ss | 10.338 | 46.478 | 53.448 | 0 | 840 | 982 |
| ff | 13.176 (14 seeds) | 45.645 | 54.786 | 5 | 1038 | 1169 |

Command: `signoff sim signoff/bosring.toml phases --corner C --out /tmp/phases/ph_new_C`.
At ff seed 13 found no operating point in any start (the same -40 C NaN as the old ring's
seed 5 below), so the bench exited 1 and its rows read "not measured"; the figures are those
printed over the other 19 seeds (14 tuned, 5 untuned). The worst spacing is always one seed's
stage pair (tt seed 19: 61.8 ps ph1>ph2; ff seed 19: 63.2 ps): the typical seed is at 3 to 6 ps.
Duty now meets 45 to 55% at all three corners (it was 34 to 61%).

cpu_s is over the plan's 15 minutes a corner (768 to 1038 s), measured on a machine running 9 to
10 ngspice jobs on 8 cores (wall_s 980 to 1433); each seed costs 3 to 5 runs of 2 to 5 ns plus
an operating point each (about 7 s a run of overhead under that load), and the nominal table
about 32 ns. A quiet machine should be near the budget; not measured.

### Design decks (10 seeds, tt, band 8, vdd/2, not signoff; per-part mismatch switches)

A copy of the ip with a mismatch multiplier a group (ring starve, ring switches and stops,
buffers, V-to-I and bias) and a seeds deck (setseed and mc_source, 3 ns a seed); spacing errors
scaled to 4 GHz. rms of all 50 spacings / worst:

| what has mismatch | ring as before | ring split (4 P, 3 N, rvt) |
|---|---|---|
| everything but the buffers | 10.20 / 31.4 ps | 3.31 / 11.4 ps |
| ring starve devices only | - | 2.79 / 9.9 ps |
| buffers only, one instance a device | 1.60 / 4.8 ps | - |
| buffers only, two instances a device | - | 0.97 / 2.2 ps |

The decks are not committed (they were a copy of ip/ with extra parameters); the numbers are
quoted in ip/ring.sp's and ip/phase_buf.sp's comments.

### Ring bench after the split (commit 4fd51e4; `signoff sim signoff/bosring.toml ring --corner C --at temp=T`)

| corner, temp | f_low_ghz | f_high_ghz | overlap_min_pct | step_max_pct | kvco_per_v min..max | monotonic | wall_s |
|---|---|---|---|---|---|---|---|
| tt -40 C | 3.2019 | 6.5568 | 10.758 | 3.263 | 0.4348..0.4761 | 1 | 405 |
| tt 25 C | 3.1252 | 6.2706 | 10.205 | 3.256 | 0.3971..0.4487 | 1 | 401 |
| tt 125 C | 3.0456 | 5.855 | 8.965 | 3.16 | 0.337..0.4008 | 1 | 450 |
| ss -40 C | 2.9275 | 5.6869 | 9.099 | 3.051 | 0.4323..0.4713 | 1 | 415 |
| ss 25 C | 2.8117 | 5.4015 | 8.883 | 3.09 | 0.4022..0.4535 | 1 | 506 |
| ss 125 C | 2.6951 | 5.0283 | 8.013 | 3.05 | 0.3487..0.415 | 1 | 581 |
| ff -40 C | 3.4258 | 7.2924 | 12.232 | 3.399 | 0.4315..0.4733 | 1 | 563 |
| ff 25 C | 3.3952 | 7.0212 | 11.397 | 3.346 | 0.3887..0.4397 | 1 | 554 |
| ff 125 C | 3.3617 | 6.5891 | 9.891 | 3.21 | 0.3254..0.3862 | 1 | 632 |

Every row met: range_low worst 3.4258 GHz (ff, -40 C; limit at most 3.52, was 3.1904 at ff,
125 C in the sign-off run of 4808c98), range_high worst 5.0283 GHz (ss, 125 C; at least 4.48, was
5.4251), band_overlap least 8.013% (ss, 125 C; was 7.936), monotonic everywhere, Kvco/f 0.325 to
0.476 per volt (plan 0.32 to 0.6; was 0.38 to 0.49), steps at most 3.40% (plan 4%). The range
moved inward at both ends: 2.7% of margin is left at ff, -40 C on the low side and 12% at ss,
125 C on the high side. Each run took 401 to 632 s of wall time on the loaded machine (one run
at tt, 25 C passed the old 12-minute limit before, see failures).

Kvco at the locked band: before, tt 25 C, band 7 to 8 at mid-rail (3.95 to 4.08 GHz), Kvco/f
0.459 to 0.462 per volt, Kvco about 1.84 GHz/V. After, tt 25 C: band 6 at mid-rail 3.967 GHz, Kvco/f 0.448 per volt, Kvco
about 1.78 GHz/V (-2% to -5% against bands 7 and 8 before; band 7 now 4.065 GHz, 0.447, 1.82
GHz/V). At nominal (mm = 0, tt, 25 C, mid-rail) the bands moved: band 0 3.163 -> 3.343 GHz
(+5.7%), band 8 4.075 -> 4.173 (+2.4%), band 31 6.227 -> 5.941 (-4.6%); the band that meets 4 GHz
moved from 7 to 6 at tt. The ring's d ln f / d ln I fell with the denser starve devices (Kvco/f
0.39 to 0.40 at band 8 before Rtv's change, rvt and slvt); Rtv 1.0 kOhm restores most of it. The loop's filter
(R1 4.9 kOhm, C1 26 pF for 2.05 GHz/V) sees about 13% less Kvco than that design point
(10% less before the split).

## What failed (for docs/failures.md; entered there)

1. The phases bench at ff found no operating point for some seeds (old ring seeds 5 and 12, new
   ring seed 13): every node NaN at -40 C in every start, with KLU, rshunt 1 GOhm, gmin and source steps,
   optran and a .nodeset from the nominal part. With only div16's mismatch on (same draws) it
   fails; no single divider device or half of them does. Cause not found; the bench reports it.
2. The ring bench passed 12 minutes after the split, loaded machine: minutes 18.
3. Spacing 26.6 ps, duty 34 to 61% at tt with single 12-fin starve devices; fixed in part by the
   split (11.8 ps, duty met).
4. Splitting at a fixed stage current stops near 7% a sigma: (gm/I)/sqrt(n) is 5.2, 5.0, 4.9 at
   n = 12, 4, 3 for 33 uA with one-fin instances; 2.4% (the plan's 0.6 ps an edge) needs about 9
   times current and instances.
5. The split in rvt slowed the ring 14 to 21% and took Kvco/f from 0.46 to 0.39: nbias rose to
   0.47 to 0.50 V and the V-to-I's legs lost 15 to 28% of current. Fix: slvt starve devices and
   diodes, 4 N and 5 P instances, Rtv 1.0 kOhm.
6. More seeds out of range (tt 3, was 2; ff 5): the nominal part meets 4 GHz at band 6 (tt) and
   2 (ff), and parts 29 to 45% fast find no band low enough; the spread is the bias chain's.

## Left, for the pending list (signoff/pending is not edited here)

- `bosring:spec:phase_spacing`: missed, 11.79 ps at tt, 10.34 at ss, 13.18 at ff (14 seeds) against
  3 ps (phases bench, commit 4fd51e4; were 26.6 and 16.5 before the split). The starve devices at
  a fixed current stop near 7% a sigma however split (docs/failures.md); the next step is more
  ring current with node loads and instances scaled alike (the jitter row asks the same, about 9
  times the power), which the loop deck's instance budget does not hold.
- `bosring:spec:duty_low`, `bosring:spec:duty_high`: met at tt and ss (46.0 to 53.9%); at ff
  45.6 to 54.8% over the 19 simulated seeds, but the bench exits 1 at ff (seed 13, no operating
  point), so ff reads not measured.
- `bosring:spec:tuned_seeds`: missed, 3 at tt, 0 at ss, 5 at ff: fast parts (bias chain spread,
  RV-11's three single bias devices in weak inversion and the input diodes) find no band low
  enough: in the untuned seeds band 0 at 0.20 V runs at 4.02 to 4.26 GHz at tt and 4.23 to 4.97
  at ff (the nominal part's 3.13 and 3.43), parts 29 to 45% fast. Lower bands would meet range_low
  better still, at the cost of the top bands' margin (12% at ss, 125 C); the spread itself is
  the bias chain's to shrink.
- `phases-ff-op` (new): at ff one seed of 20 (two with the ring before the split) finds no
  operating point at -40 C (the divider's draws), so the bench exits 1 there and its rows read
  not measured; cause not found (docs/failures.md).
- `bench-phases`: built; remove the row.
- `ring-starve-gm`: now gm/I about 10 at tt in 4 and 5 one-fin instances (plan: 8 at most): the
  plan's figure is out of headroom in rvt (see failure 5); the row should say so.
- `phase-buf-sigma`: two instances a device now (0.97 ps rms of spacing from the buffers alone at
  tt, was 1.60); the plan's 0.4 ps a buffer needs four (40 more instances).
- The loop deck: 457 instances, 147,000 instance-ns at 322 ns: at its budget.
- Kvco moved (see above): the loop filter and the model's fits need the new ring bench's Kvco;
  the pump bench's spur and the model bench read the ring through bench/ring.py and follow it.
- The V-to-I's noise comment (0.89 ps at band 8, ss) was computed with the old diodes; the side
  diodes now run at gm/I about 10 (were 15 to 19), which should lower their noise; not measured.

## Found in files I may not edit

- signoff/pending, bench-phases and the four phases rows: now built/measured (above).
- bench/blocks/ring_seeds.sp uses setseed + mc_source; under a header with `.option seed` (as
  signoff's) mc_source re-reads that option and every seed draws the same part (checked on a
  two-resistor deck). It is run by bench/blocks/run.sh, whose header has no seed option, so its
  figures stand; do not run it under signoff's header.

## Appendix: per-seed lines (the bench's comment lines)

### After the split, tt (commit 4fd51e4)
```
# phases bench at tt 25 C, 20 seeds, mm = 1; nominal part at vdd/2: band 6 3.9675 GHz
# set to 4.000 GHz within 0.05%; spacings and duty: means over 3 periods, rising edges, crossings at vdd/2
# seed band(search) vctrl_v  f_ghz  spacings ph0>1 1>2 2>3 3>4 4>0 (ps)  worst_err_ps  duty ph0..ph4 (%)  runs
# seed  1: band  4 vctrl 0.3229 f 3.99928   50.16  47.37  55.56  50.47  46.49    5.56  49.56 50.70 51.60 49.20 48.01  3
# seed  2: band  7 vctrl 0.3780 f 3.99995   50.73  49.73  53.48  49.33  46.72    3.48  49.09 51.14 49.12 47.88 47.75  4
# seed  3: band  7 vctrl 0.4033 f 4.00000   49.54  46.07  52.25  48.93  53.21    3.93  46.34 46.70 50.20 48.33 49.31  4
# seed  4: band 13 vctrl 0.3501 f 4.00007   51.25  46.54  53.23  49.64  49.34    3.46  48.85 48.24 50.16 48.67 48.93  3
# seed  5: band  0 vctrl 0.3487 f 3.99964   53.92  53.60  47.53  44.11  50.86    5.89  52.85 49.56 46.47 48.22 52.61  3
# seed  6: band  0 vctrl 0.3533 f 3.99913   52.88  46.95  46.28  49.82  54.11    4.11  49.65 47.26 49.38 52.87 53.40  3
# seed  7: band  5 vctrl 0.3513 f 4.00045   47.87  49.07  49.33  47.89  55.81    5.81  47.69 48.52 48.84 49.69 50.02  3
# seed  8: band  7 vctrl 0.3693 f 4.00046   53.86  52.84  48.81  45.93  48.53    4.07  53.35 48.68 46.57 48.71 50.41  4
# seed  9: band  3 vctrl 0.3724 f 3.99992   50.15  47.35  57.46  47.04  48.01    7.46  50.72 49.90 52.98 46.52 48.06  4
# seed 10: band  4 vctrl 0.3681 f 4.00015   53.51  43.62  51.32  47.46  54.07    6.38  50.22 47.88 52.14 51.21 53.93  4
# seed 11: band  6 vctrl 0.3700 f 3.99858   48.24  51.34  53.62  47.61  49.29    3.62  48.39 50.61 49.45 46.01 48.80  3
# seed 12: untuned (no band holds 4.000 GHz inside the window; search band 0), 3 runs
# seed 13: band  8 vctrl 0.3649 f 3.99993   47.59  53.70  48.60  50.10  50.01    3.70  48.66 50.64 47.16 47.89 48.17  4
# seed 14: band  8 vctrl 0.3379 f 3.99992   51.45  49.42  49.00  51.28  48.86    1.45  48.00 47.17 47.96 49.01 47.42  4
# seed 15: band 13 vctrl 0.3556 f 3.99996   50.15  49.94  50.07  51.83  48.01    1.99  49.86 50.36 50.38 49.45 48.00  4
# seed 16: untuned (no band holds 4.000 GHz inside the window; search band 0), 4 runs
# seed 17: band  4 vctrl 0.3240 f 4.00038   47.80  47.27  57.03  49.00  48.87    7.03  50.54 50.51 51.87 48.37 46.85  3
# seed 18: untuned (no band holds 4.000 GHz inside the window; search band 0), 4 runs
# seed 19: band  3 vctrl 0.3746 f 4.00006   47.17  61.79  47.61  46.07  47.36   11.79  53.62 53.82 47.88 46.95 50.18  4
# seed 20: band  3 vctrl 0.3303 f 3.99918   51.20  46.99  53.01  49.60  49.25    3.01  50.18 49.31 52.45 50.29 49.73  3
spacing_error_ps = 11.790
duty_min_pct = 46.005
duty_max_pct = 53.931
untuned_seeds = 3
cpu_s = 968
wall_s = 1196
```

### After the split, ss (commit 4fd51e4)
```
# phases bench at ss 125 C, 20 seeds, mm = 1; nominal part at vdd/2: band 15 3.9873 GHz
# set to 4.000 GHz within 0.05%; spacings and duty: means over 3 periods, rising edges, crossings at vdd/2
# seed band(search) vctrl_v  f_ghz  spacings ph0>1 1>2 2>3 3>4 4>0 (ps)  worst_err_ps  duty ph0..ph4 (%)  runs
# seed  1: band 13 vctrl 0.3407 f 3.99801   49.86  48.81  54.59  49.45  47.42    4.59  49.54 50.38 50.81 48.58 48.17  3
# seed  2: band 19 vctrl 0.3349 f 3.99941   49.49  50.28  53.66  49.83  46.78    3.66  48.76 50.63 49.06 46.90 46.76  4
# seed  3: band 18 vctrl 0.3209 f 3.99923   48.98  46.44  51.17  49.49  53.97    3.97  46.62 47.40 50.28 49.22 50.15  3
# seed  4: band 22 vctrl 0.3220 f 4.00002   50.59  47.62  52.44  49.93  49.43    2.44  48.91 48.65 50.36 49.25 48.80  4
# seed  5: band  9 vctrl 0.3484 f 3.99906   52.73  53.10  48.31  45.58  50.34    4.42  52.25 49.97 47.06 48.28 51.55  3
# seed  6: band  9 vctrl 0.3470 f 3.99989   51.67  47.91  45.93  50.22  54.27    4.27  48.51 47.12 48.84 52.09 52.50  4
# seed  7: band 14 vctrl 0.3267 f 3.99915   48.21  48.17  50.03  48.90  54.74    4.74  47.78 48.48 49.48 49.71 49.96  3
# seed  8: band 15 vctrl 0.3302 f 3.99932   53.89  52.89  49.92  46.32  47.02    3.89  53.21 49.00 47.25 48.18 50.00  3
# seed  9: band 13 vctrl 0.3302 f 4.00026   50.48  47.49  56.94  47.61  47.46    6.94  50.71 49.82 52.40 46.66 47.54  3
# seed 10: band 12 vctrl 0.3465 f 4.00107   52.37  44.67  52.32  46.82  53.75    5.33  49.77 47.75 51.50 49.80 52.86  3
# seed 11: band 16 vctrl 0.3288 f 4.00090   47.39  50.64  53.55  48.03  50.33    3.55  47.85 50.47 49.55 46.48 48.51  3
# seed 12: band  5 vctrl 0.3390 f 3.99997   49.05  51.16  49.25  52.88  47.65    2.88  48.95 51.06 49.53 50.25 48.17  5
# seed 13: band 19 vctrl 0.3193 f 3.99912   45.96  53.83  49.22  51.18  49.87    4.04  47.63 50.67 47.46 47.68 47.30  3
# seed 14: band 16 vctrl 0.3182 f 4.00015   51.10  49.17  48.49  51.46  49.77    1.51  48.15 47.37 48.09 49.70 48.26  3
# seed 15: band 21 vctrl 0.3373 f 3.99993   49.45  49.40  50.25  51.75  49.15    1.75  49.25 50.03 50.47 49.83 48.29  4
# seed 16: band  8 vctrl 0.3656 f 4.00035   48.36  48.30  51.37  50.38  51.57    1.70  48.61 49.32 49.33 49.23 48.39  4
# seed 17: band 13 vctrl 0.3382 f 3.99860   48.92  47.43  54.46  49.83  49.45    4.46  49.50 49.21 50.98 48.87 47.58  3
# seed 18: band  7 vctrl 0.3406 f 3.99998   50.73  48.90  53.58  48.46  48.33    3.58  50.74 50.33 50.29 48.41 48.89  4
# seed 19: band 14 vctrl 0.3233 f 3.99967   47.43  60.34  48.01  46.86  47.38   10.34  52.58 53.45 47.69 47.13 49.62  4
# seed 20: band 11 vctrl 0.3135 f 4.00003   50.43  47.92  52.38  50.31  48.96    2.38  49.46 49.30 51.55 49.72 48.84  4
spacing_error_ps = 10.338
duty_min_pct = 46.478
duty_max_pct = 53.448
untuned_seeds = 0
cpu_s = 840
wall_s = 982
```

### After the split, ff (commit 4fd51e4)
```
# phases bench at ff -40 C, 20 seeds, mm = 1; nominal part at vdd/2: band 2 3.9397 GHz
# set to 4.000 GHz within 0.05%; spacings and duty: means over 3 periods, rising edges, crossings at vdd/2
# seed band(search) vctrl_v  f_ghz  spacings ph0>1 1>2 2>3 3>4 4>0 (ps)  worst_err_ps  duty ph0..ph4 (%)  runs
# seed  1: band  0 vctrl 0.3267 f 4.00035   50.40  46.26  56.27  51.35  45.70    6.27  49.62 51.01 52.30 49.67 47.89  3
# seed  2: band  3 vctrl 0.4046 f 3.99994   51.35  49.40  53.81  48.72  46.72    3.81  48.88 51.31 48.85 47.96 47.95  4
# seed  3: band  4 vctrl 0.3400 f 4.00025   49.93  45.71  53.12  48.35  52.87    4.29  46.08 46.14 50.10 47.65 48.78  4
# seed  4: band 10 vctrl 0.3511 f 4.00025   51.56  45.81  53.93  49.47  49.21    4.19  48.72 47.93 50.00 48.13 48.86  4
# seed  5: untuned (no band holds 4.000 GHz inside the window; search band 0), 3 runs
# seed  6: untuned (no band holds 4.000 GHz inside the window; search band 0), 3 runs
# seed  7: band  1 vctrl 0.3655 f 3.99997   47.64  49.55  48.84  47.23  56.74    6.74  47.54 48.50 48.44 49.75 50.07  4
# seed  8: band  4 vctrl 0.3532 f 4.00027   54.09  52.80  48.16  45.39  49.54    4.61  53.66 48.48 46.04 48.99 50.81  4
# seed  9: band  0 vctrl 0.2767 f 4.00007   49.74  47.29  58.21  46.46  48.29    8.21  50.89 50.16 53.71 46.44 48.48  5
# seed 10: band  1 vctrl 0.3510 f 4.00013   54.35  42.84  50.36  48.04  54.40    7.16  50.51 47.94 52.65 52.33 54.79  4
# seed 11: band  3 vctrl 0.3405 f 4.00043   48.69  52.10  53.51  47.36  48.31    3.51  48.80 50.84 49.36 45.64 49.02  3
# seed 12: untuned (no band holds 4.000 GHz inside the window; search band 0), 3 runs
# seed 13: not simulated: phases: seed 13, band 2 at vdd/2: no operating point in 4 starts (see /tmp/phases/ph_new_ff/spec/phases/ff/runs/seed13/run1/run*.log)
# seed 14: band  3 vctrl 0.3779 f 3.99999   51.75  49.44  49.46  51.17  48.18    1.82  47.81 46.91 47.82 48.50 46.75  4
# seed 15: band 10 vctrl 0.3808 f 4.00078   50.73  50.50  49.83  51.93  46.96    3.04  50.21 50.47 50.14 49.00 47.55  4
# seed 16: untuned (no band holds 4.000 GHz inside the window; search band 0), 3 runs
# seed 17: band  0 vctrl 0.3299 f 3.99997   46.86  46.63  59.82  48.42  48.26    9.82  51.59 51.76 53.07 48.13 46.30  4
# seed 18: untuned (no band holds 4.000 GHz inside the window; search band 0), 3 runs
# seed 19: band  0 vctrl 0.2886 f 4.00004   46.86  63.18  47.40  45.36  47.20   13.18  54.51 54.34 48.02 46.78 50.63  5
# seed 20: band  0 vctrl 0.2728 f 3.99995   51.68  46.31  53.43  49.02  49.57    3.69  50.84 49.41 53.25 50.89 50.55  4
spacing_error_ps = 13.176
duty_min_pct = 45.645
duty_max_pct = 54.786
untuned_seeds = 5
cpu_s = 1038
wall_s = 1169
# 1 seed(s) found no operating point: the figures above are of the others
```

### Before the split, tt
```
# phases bench at tt 25 C, 20 seeds, mm = 1; nominal part at vdd/2: band 7 3.9533 GHz
# set to 4.000 GHz within 0.05%; spacings and duty: means over 3 periods, rising edges, crossings at vdd/2
# seed band(search) vctrl_v  f_ghz  spacings ph0>1 1>2 2>3 3>4 4>0 (ps)  worst_err_ps  duty ph0..ph4 (%)  runs
# seed  1: band 14 vctrl 0.3318 f 4.00004   51.80  70.42  28.96  41.36  57.45   21.04  54.26 49.98 34.03 54.89 61.28  5
# seed  2: band 12 vctrl 0.3459 f 3.99969   48.79  48.19  51.72  56.81  44.51    6.81  50.05 53.38 51.73 52.64 46.99  4
# seed  3: band 13 vctrl 0.3390 f 3.99836   49.20  40.41  49.43  62.86  48.21   12.86  43.81 47.29 51.56 51.22 46.55  5
# seed  4: band 14 vctrl 0.3432 f 4.00005   45.51  54.28  38.39  64.48  47.33   14.48  47.94 52.93 48.14 53.67 47.71  5
# seed  5: band  2 vctrl 0.3595 f 3.99998   40.21  48.74  65.23  48.19  47.63   15.23  46.67 55.96 54.41 44.81 48.65  4
# seed  6: band  5 vctrl 0.3514 f 3.99997   57.84  44.50  52.63  40.82  54.21    9.18  55.22 47.61 50.10 55.08 53.03  3
# seed  7: band  7 vctrl 0.3837 f 4.00065   48.40  60.71  39.52  38.12  63.21   13.21  50.81 46.89 40.15 48.81 53.34  4
# seed  8: band  8 vctrl 0.3353 f 4.00021   52.54  49.80  62.09  39.24  46.32   12.09  56.10 51.49 48.81 45.58 46.46  4
# seed  9: band 12 vctrl 0.3718 f 3.99997   36.24  37.94  44.30  54.92  76.59   26.59  36.70 42.48 59.47 61.07 54.42  5
# seed 10: band 10 vctrl 0.3499 f 3.99989   60.33  49.09  48.86  43.93  47.80   10.33  57.31 48.28 49.99 51.45 49.55  4
# seed 11: band  9 vctrl 0.3783 f 3.99991   45.07  40.29  58.37  55.81  50.46    9.71  48.68 47.11 57.74 51.08 47.92  4
# seed 12: untuned (no band holds 4.000 GHz inside the window; search band 0), 3 runs
# seed 13: band 16 vctrl 0.3464 f 3.99853   50.34  40.81  51.31  57.87  49.76    9.19  47.70 45.37 52.47 49.05 48.74  4
# seed 14: band 12 vctrl 0.3495 f 3.99961   55.54  54.55  40.53  44.72  54.69    9.47  49.98 46.29 43.36 51.92 51.32  3
# seed 15: band 19 vctrl 0.3471 f 4.00055   45.74  55.26  48.57  54.26  46.15    5.26  50.94 48.29 52.30 47.98 50.35  5
# seed 16: band  4 vctrl 0.3734 f 4.00026   51.73  41.53  53.41  60.73  42.58   10.73  50.39 49.98 53.08 52.61 42.00  4
# seed 17: band  9 vctrl 0.3675 f 3.99998   55.79  36.78  56.95  56.13  44.35   13.22  53.17 50.47 55.51 55.39 46.97  4
# seed 18: band  3 vctrl 0.3898 f 3.99990   59.30  47.95  52.81  50.71  39.24   10.76  54.12 49.73 48.38 48.17 51.08  4
# seed 19: untuned (no band holds 4.000 GHz inside the window; search band 0), 5 runs
# seed 20: band  4 vctrl 0.3259 f 3.99917   50.96  47.91  45.00  54.31  51.88    5.00  49.08 48.03 50.50 51.87 50.74  3
spacing_error_ps = 26.593
duty_min_pct = 34.031
duty_max_pct = 61.285
untuned_seeds = 2
cpu_s = 1020
wall_s = 1433
```

### Before the split, ss
```
# phases bench at ss 125 C, 20 seeds, mm = 1; nominal part at vdd/2: band 14 3.9926 GHz
# set to 4.000 GHz within 0.05%; spacings and duty: means over 3 periods, rising edges, crossings at vdd/2
# seed band(search) vctrl_v  f_ghz  spacings ph0>1 1>2 2>3 3>4 4>0 (ps)  worst_err_ps  duty ph0..ph4 (%)  runs
# seed  1: band 21 vctrl 0.3146 f 4.00005   51.46  65.57  33.52  44.99  54.45   16.48  53.05 50.17 38.37 53.99 57.87  4
# seed  2: band 21 vctrl 0.3309 f 3.99941   48.66  49.24  50.49  55.69  45.97    5.69  49.43 52.47 50.49 51.72 47.46  3
# seed  3: band 21 vctrl 0.3403 f 3.99999   49.13  43.92  51.68  55.87  49.40    6.08  45.92 47.36 50.30 48.86 47.58  4
# seed  4: band 20 vctrl 0.3256 f 4.00187   45.48  53.40  41.63  61.03  48.34   11.03  48.50 52.50 48.64 52.91 48.21  4
# seed  5: band  9 vctrl 0.3394 f 4.00131   41.29  48.82  61.10  49.43  49.29   11.10  46.61 54.09 53.35 46.57 48.77  3
# seed  6: band 12 vctrl 0.3409 f 3.99945   53.53  46.86  52.19  43.21  54.24    6.79  52.92 48.68 50.08 53.34 52.03  3
# seed  7: band 14 vctrl 0.3270 f 3.99810   50.12  56.66  42.54  41.94  58.85    8.85  51.14 47.47 42.77 49.38 52.54  3
# seed  8: band 14 vctrl 0.3176 f 4.00010   53.06  49.82  58.54  41.54  47.04    8.54  54.61 50.42 48.99 46.43 47.67  4
# seed  9: band 20 vctrl 0.3546 f 4.00043   40.48  43.71  46.06  53.74  65.98   15.98  40.71 45.07 55.60 56.81 52.05  3
# seed 10: band 15 vctrl 0.3642 f 4.00051   58.20  48.82  49.44  45.94  47.57    8.20  55.39 48.61 50.21 50.97 49.52  4
# seed 11: band 16 vctrl 0.3066 f 3.99873   45.92  41.34  57.36  54.91  50.55    8.66  48.40 47.38 56.37 50.75 47.74  4
# seed 12: band  2 vctrl 0.3082 f 3.99990   41.58  61.74  44.67  52.92  49.09   11.74  47.99 54.94 47.68 48.56 47.01  5
# seed 13: band 22 vctrl 0.3229 f 3.99996   49.40  43.75  51.69  52.61  52.55    6.25  47.37 46.23 51.09 48.64 49.86  4
# seed 14: band 17 vctrl 0.3210 f 4.00003   55.08  51.56  42.48  47.98  52.90    7.52  49.89 46.33 45.88 52.71 50.77  5
# seed 15: band 24 vctrl 0.3260 f 4.00006   46.56  52.95  51.55  52.05  46.89    3.44  50.63 49.30 52.29 47.64 49.97  5
# seed 16: band 13 vctrl 0.2979 f 4.00081   53.20  42.08  52.09  58.73  43.85    8.73  49.77 48.33 51.94 52.22 43.06  4
# seed 17: band 15 vctrl 0.3748 f 4.00019   54.32  40.42  55.18  53.91  46.16    9.58  52.50 49.69 53.35 53.88 47.32  4
# seed 18: band 11 vctrl 0.3481 f 3.99864   58.32  47.84  52.25  50.41  41.26    8.74  53.52 49.19 48.48 48.56 50.65  3
# seed 19: band  6 vctrl 0.3428 f 4.00012   45.28  54.60  54.57  50.12  45.42    4.72  48.85 53.33 51.67 45.24 48.37  4
# seed 20: band  9 vctrl 0.3492 f 3.99854   50.37  47.39  47.07  52.76  52.50    2.93  48.51 48.02 50.85 51.51 50.86  3
spacing_error_ps = 16.481
duty_min_pct = 38.371
duty_max_pct = 57.869
untuned_seeds = 0
cpu_s = 768
wall_s = 980
```

### Before the split, ff
```
# phases bench at ff -40 C, 20 seeds, mm = 1; nominal part at vdd/2: band 5 4.0624 GHz
# set to 4.000 GHz within 0.05%; spacings and duty: means over 3 periods, rising edges, crossings at vdd/2
# seed band(search) vctrl_v  f_ghz  spacings ph0>1 1>2 2>3 3>4 4>0 (ps)  worst_err_ps  duty ph0..ph4 (%)  runs
# seed  1: band 11 vctrl 0.3952 f 4.00019   53.19  75.99  25.27  37.12  58.43   25.99  56.40 50.45 30.07 54.95 64.37  4
# seed  2: band  9 vctrl 0.3756 f 4.00025   48.50  47.46  52.64  58.03  43.37    8.03  49.88 53.63 52.42 52.99 45.99  3
# seed  3: band 10 vctrl 0.3773 f 4.00130   48.98  37.56  47.49  68.92  46.97   18.92  41.88 47.01 52.64 53.01 45.39  4
# seed  4: band 12 vctrl 0.3659 f 3.99995   45.34  54.97  35.68  68.03  45.97   18.03  47.32 53.19 47.87 54.26 46.92  4
# seed  5: not simulated: phases: seed 5, band 5 at vdd/2: no operating point in 4 starts (see /tmp/phases/ph_base_ff3/spec/phases/ff/runs/seed05/run1/run*.log)
# seed  6: band  2 vctrl 0.3912 f 4.00080   62.99  42.21  52.02  38.91  53.82   12.99  57.68 46.29 49.70 56.89 54.44  3
# seed  7: band  5 vctrl 0.3566 f 4.00011   46.86  63.84  37.09  35.27  66.94   16.94  50.62 46.52 38.20 48.65 54.15  4
# seed  8: band  7 vctrl 0.3539 f 4.00033   52.46  49.61  65.65  37.14  45.12   15.65  57.46 52.40 48.73 44.49 45.33  4
# seed  9: band 10 vctrl 0.3702 f 4.00085   32.84  32.52  42.54  55.89  86.17   36.17  32.77 39.49 62.19 64.62 56.32  3
# seed 10: band  8 vctrl 0.3710 f 4.00001   62.53  49.09  48.64  42.06  47.68   12.53  58.86 47.79 49.59 51.40 49.58  4
# seed 11: band  6 vctrl 0.3567 f 3.99925   44.23  39.49  59.72  56.14  50.47   10.51  48.85 46.99 58.92 51.13 47.94  3
# seed 12: not simulated: phases: seed 12, bands [0, 1, 2] at vdd/2: no operating point in 4 starts (see /tmp/phases/ph_base_ff3/spec/phases/ff/runs/seed12/run2/run*.log)
# seed 13: band 13 vctrl 0.3740 f 3.99997   48.63  39.12  54.83  60.25  47.17   10.88  49.19 47.76 55.21 49.19 47.79  5
# seed 14: band  9 vctrl 0.3654 f 3.99849   56.42  56.71  38.42  42.29  56.25   11.58  50.31 45.99 41.39 51.66 52.07  3
# seed 15: band 18 vctrl 0.3788 f 4.00092   44.71  57.70  46.46  54.90  46.17    7.70  51.33 47.79 52.19 48.01 51.08  5
# seed 16: band  1 vctrl 0.2669 f 4.00138   50.59  40.62  54.96  62.68  41.07   12.68  50.80 51.18 54.16 52.82 40.79  5
# seed 17: band  6 vctrl 0.3870 f 3.99991   56.76  34.07  58.34  58.13  42.70   15.93  53.34 50.90 57.01 56.37 46.27  4
# seed 18: band  0 vctrl 0.3936 f 4.00002   60.13  48.41  53.22  50.68  37.56   12.44  54.65 50.12 48.10 47.64 51.39  4
# seed 19: untuned (no band holds 4.000 GHz inside the window; search band 0), 3 runs
# seed 20: band  0 vctrl 0.3947 f 3.99981   51.30  48.29  43.49  55.69  51.24    6.51  49.46 48.15 50.33 52.18 50.60  3
spacing_error_ps = 36.170
duty_min_pct = 30.065
duty_max_pct = 64.618
untuned_seeds = 1
cpu_s = 941
wall_s = 964
# 2 seed(s) found no operating point: the figures above are of the others
```
