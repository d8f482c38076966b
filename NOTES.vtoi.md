# NOTES.vtoi: issue 7, part 5 (design review RV-6, RV-7, RV-11)

What this part built, the runs that show it, the design failures met, and the rows for the
project's review table. Commands run from the worktree's root on 2026-12-21, ngspice 45, kit
/opt/pdk (ASAP7). CPU times are user seconds of one core.

## What changed

- ip/vtoi.sp: two alike sides, each the sum of a filtered fixed mirror (gate lines gp, gn through
  3 MOhm and 100 pF, 530 Hz) and a small vctrl share (one degenerated transconductor, 1.25 kOhm,
  mirrored to both sides), into its own diode at the starve devices' density (nbias: NMOS, 6 x 118
  fins; pbias: PMOS, 6 x 118 fins), 2.0 mA a side at tt, band 8. Band legs: fixed 1, 2, 4, 8, 16
  units on K0 = 30, share 1.8, 3.6, 7.8, 15.1, 30.2 on S0 = 28 (the share grows with the band).
  Rx (15 kOhm) adds (vdd - Vsg) / Rx to the reference line so the fixed unit follows R and vdd as
  the share does. N side switched in the PMOS legs' sources (five inverters make NOT b_k), P side
  in the NMOS legs' drains. Power of bias and vtoi 2.90 mW at tt, band 8, mid-rail (was 0.13; an op of both blocks with
  vctrl = vdd/2, the pump's and OTA's bias outputs into vdd/2).
- ip/bias.sp: ib_vtoi is now an NMOS copy of the input diode that sinks 10 uA from the V-to-I's
  PMOS input diode (one stage fewer); the PMOS diode and its copies 5 fins, not 2: ib_cp 9.94 uA at
  tt, 9.94 at ss, 10.16 at ff (was 9.40, 9.18, 9.64), into the pump's own diode (design deck
  below). ib_cp and ib_ota are still 10 uA sources.
- vctrl's input leakage (the transconductor's gate, vctrl = vdd - 0.2 V, op): 1.3 pA at tt,
  1.8 pA at ss, 2.2 pA at ff, 125 C (plan: <= 0.5 nA); throwaway deck, not committed.
- ip/lpf.sp: 5.54 kOhm, 23 pF, 1.44 pF from the new gain (below).
- ip/ring.sp: unchanged (its starve devices' split, RV-5, is a later issue).
- bench/blocks/vtoi_noise.sp: both gate lines, their correlation, and the review's jitter
  integral; bench/blocks/ring_seeds.sp: new, the ring's frequency over 20 fixed seeds.
- Instances: vtoi 18 -> 67, bias 6 -> 6; the loop deck 256 -> 305 (at 327 ns simulated, 100k of
  the 150k budget), the ring bench's deck 155 -> 204 (its wall time 307-415 s -> 407-626 s).

## RV-6: V-to-I and bias noise

`bench/blocks/run.sh bench/blocks/vtoi_noise.sp ss` (0.7 s). .noise of bias and vtoi, vctrl quiet;
the relative noise of the ring's current x = 0.5 (gm/I)_N v(nbias) - 0.5 (gm/I)_P v(pbias), the two
lines' correlation from a third run on v(nbias) + v(pbias); the second review's arithmetic:
sigma_t = a / (2 pi) sqrt( integral 10 kHz..125 MHz of S_x / (f^2 + fc^2) df ), fc = 5 MHz, a = 0.7
(white S_x of 1.6e-7 a root hertz gives 10 ps, the case's figure).

| design | sqrt(S_x) at 10k / 100k / 1M / 10M Hz | vtoi_rj_ps (a = 0.7) |
|---|---|---|
| before (HEAD 22cd84e), ss, band 8 | 1.86e-6 / 4.17e-7 / 1.67e-7 / 1.36e-7 | 10.9 |
| after, ss, band 8 | 1.09e-7 / 3.28e-8 / 1.50e-8 / 1.18e-8 | 0.89 (N side alone 0.54, P 0.66) |
| after, ss, band 14 (4.0 GHz at ss, 125 C) | 1.05e-7 / 3.16e-8 / 1.44e-8 / 1.14e-8 | 0.86 |
| after, tt / ff, band 8 | | 0.79 / 0.69 |

The ring's own d ln f / d ln I is not 0.7 here: from the ring bench at ss, 125 C (Kvco/f 0.443 at
band 8, 0.441 at band 14) over dlnI/dvctrl of the V-to-I (0.444 and 0.475 per volt, DC operating
points at 0.200 and 0.465 V), a = 1.00 and 0.93. With it the same integral gives 1.27 ps (band 8)
and 1.14 ps (band 14): **met by the review's arithmetic (0.86 to 0.89 ps), not with the measured a
(best 1.14 ps)**. The deck prints the figure per unit of a too. What is left: 60% of the white part
is the two side diodes, which must run at the starve devices' density (gm/I 15.6 N, 12 P at ss):
either those devices at lower gm/I (RV-5, the ring's issue; the diodes' noise goes as
sqrt(gm/I / I)) or 1.3 to 1.6 times the current (3.8 to 4.6 mW, past the plan's 3 mW). Flicker is
about a third of the integral. model/jitter.py (another part) will count it from .noise.

## RV-7: Kvco/f, monotonic bands, range

`signoff sim signoff/bosring.toml ring --corner tt|ss|ff` (each runs -40, 25, 125 C; CPU 1281 s,
1456 s, 1653 s; wall 7.4, 8.4, 10.5 min with the three temperatures side by side):

| corner, temp | f_low GHz | f_high GHz | overlap_min % | step_max % | step_min % | Kvco/f per volt | monotonic | wall_s |
|---|---|---|---|---|---|---|---|---|
| tt, -40 | 3.016 | 6.813 | 10.07 | 3.68 | 1.29 | 0.438 to 0.487 | 1 | 443 |
| tt, 25 | 2.962 | 6.623 | 9.71 | 3.68 | 1.25 | 0.426 to 0.469 | 1 | 434 |
| tt, 125 | 2.901 | 6.323 | 8.81 | 3.64 | 1.19 | 0.389 to 0.431 | 1 | 407 |
| ss, -40 | 2.813 | 5.954 | 8.53 | 3.44 | 1.19 | 0.435 to 0.480 | 1 | 486 |
| ss, 25 | 2.702 | 5.727 | 8.51 | 3.50 | 1.17 | 0.436 to 0.472 | 1 | 503 |
| ss, 125 | 2.585 | 5.425 | 7.94 | 3.53 | 1.13 | 0.398 to 0.445 | 1 | 468 |
| ff, -40 | 3.179 | 7.516 | 11.39 | 3.79 | 1.36 | 0.430 to 0.486 | 1 | 626 |
| ff, 25 | 3.187 | 7.387 | 10.79 | 3.76 | 1.31 | 0.412 to 0.460 | 1 | 526 |
| ff, 125 | 3.190 | 7.126 | 9.67 | 3.68 | 1.23 | 0.379 to 0.417 | 1 | 502 |

Every band, every corner and temperature: Kvco/f 0.379 to 0.487 per volt (0.32 to 0.6 asked; was
0.16 to 0.73), steps 1.13 to 3.79% (> 0 and <= 4%), monotonic, f_low <= 3.52, f_high >= 4.48,
overlap >= 7.9%. The CSVs: build/vtoi/tuning_*.csv in this worktree (tt 25 C:
build/vtoi/tuning_tt_25.csv), copied from build/signoff/bosring.sim.ring/spec/ring/*/ after each
corner's run (the next run empties that folder), with the three logs beside them.

Loop filter (ip/lpf.sp, its comments): tt, 25 C, band 7 is nearest 4 GHz at mid-rail (3.680,
3.953, 4.224 GHz at 0.20, 0.35, 0.50 V): Kvco = 0.544 GHz / 0.30 V = 1.815 GHz/V;
R1 = 2 pi 16 5e6 / (50e-6 1.815e9) = 5.54 kOhm; C1 = 4 / (2 pi 5e6 5.54e3) = 23.0 pF; C2 = 1.44 pF.

## RV-11: mirror stages and mismatch

Stages from ibias to a starve device: 3 (N side: bias input diode, vtoi input diode, nbias
diode) and 4 (P side: + the copy diode nm), were 5 and 6. The fixed unit's reference runs at
gm/I 7 to 10 (input diode, copy, two instances each); the side diodes at the starve devices'
density, six instances each; the legs 5 to 168 fins. Left in weak inversion and single: bias's
N0, N1, N5 (gm/I 14; N5's error reaches 10 of the 22 uA of the vtoi's reference) and the share
path (Ntv, Pv, Pcv, Nv, gm/I 15 to 19, 9% of the current).

`bench/blocks/run.sh bench/blocks/ring_seeds.sp tt` (band 8, vctrl vdd/2, seeds 1..20, mm = 1):

| design | f at mm = 0 | 20 seeds | mean, sigma | CPU |
|---|---|---|---|---|
| before (HEAD 22cd84e) | 3.97 GHz | one seed below 0.6 GHz; the others 0.73 to 6.85 GHz | 3.36, 1.90 GHz | 390 s |
| after | 4.08 GHz | all 20 from 2.96 to 5.78 GHz (none slow) | 4.01, 0.66 GHz | 613 s |

(Seeds 1 to 9 before are the review's 9: 1.23 to 6.85 GHz.) The 16% left is about half the ring's
own starve devices (single 12-fin instances at gm/I 18.6: 28% a device, RV-5) and half the
weak-inversion single devices listed above; the phases bench will say whether every seed tunes.

## Design failures met (what, cause, fix)

- **First cut of the quiet V-to-I at 1.18 ps.** Filtered fixed legs and a share summed into each
  side's diode, 1 mA a side. Cause: the side diodes and legs at full current, unfiltered by
  construction (the ring's two gate lines carry both paths). Fix: 1.5 times the current (0.97 ps)
  and a share generator of twice the current: 0.89 ps.
- **The first gate filter's resistor.** With 1 MOhm and 100 pF (1.6 kHz) the resistor's thermal
  noise, by estimate, set the 10 kHz point (1.9e-7). Fix: 3 MOhm (530 Hz); 3 and 10 MOhm both moved
  the figure by 2% only (1.18 to 1.16 ps), so the rest is the legs' and diodes' own flicker.
- **N side's share starved in the top bands at ss, -40 C.** NMOS band switches in the PMOS legs'
  drains had 0.25 V of gate drive at nbias 0.41 V: 0.14 to 0.21 V across them, the legs in triode;
  dlnI/dvctrl of the N side fell from 0.34 to 0.14 per volt over the bands. Fix: PMOS switches in
  the legs' sources driven by NOT b_k (five inverters), the base legs with an always-on switch of
  the same size a unit.
- **P side's share in triode at high bands.** Direct vctrl transconductors as legs (each with its
  own degeneration) sat 0.1 to 0.2 V up on their resistors while pbias fell to 0.23 V at ss: their
  share shrank with the band. Fix: one transconductor, mirrored to both sides through diodes.
- **Kvco/f followed rscale.** The share went as 1/R and the fixed current did not (ideal ibias):
  dlnI/dvctrl 0.24 (ss, 125 C) to 0.53 (ff, -40 C) per volt. Fix: Rx, so the reference line carries (vdd - Vsg) / Rx
  as well; with the share's band weights Kvco/f 0.38 to 0.49 at every corner and temperature.
  A transconductor dominated by the device's own gm (less degeneration) made the predicted spread
  worse (max over min 1.9 against 1.75, from the DC gains and the ring's a): kept degenerated.
- **Largest step 4.04% at ff, -40 C** (K0 = 28). Fix: K0 = 30 (3.79%).
- **A 5-band subset of the ring sweep (jumps of 8 bands) stopped at ff, -40 C** ("Timestep too
  small", trouble with vrst#branch, at 23 to 27 ns); the full bench, one band a step, ran. Cause
  not found; design aid only.
- **Band parameters to a design deck.** bench/blocks/run.sh writes PARAM=VALUE in the header,
  before the deck's own .param cards, which win: the two design decks keep band 8 in a card.

## Rows for docs/review.md

| # | test or run that shows it | state |
|---|---|---|
| RV-6 | bench/blocks/vtoi_noise.sp at ss: 0.89 ps (band 8), 0.86 ps (band 14, 4 GHz) by the review's arithmetic (a = 0.7), from 10.9 ps; 1.27 and 1.14 ps with the ring's measured a (1.00, 0.93); model.rj_ps with every source named pending (model/jitter.py) | **built**; met by the review's arithmetic, not with the measured a (best 1.14 ps) |
| RV-7 | signoff sim ring at tt, ss, ff (nine corner-temperatures): Kvco/f 0.379 to 0.487 per volt, steps 1.13 to 3.79%, monotonic 1, range and overlap met (table above); filter recomputed from tt, band 7 (1.815 GHz/V) | **shown** for the ring bench; model pm_min_deg pending |
| RV-11 | stages 5 and 6 -> 3 and 4; bench/blocks/ring_seeds.sp, band 8, tt, 20 seeds: before one seed below 0.6 GHz and 0.73 to 6.85 GHz (sigma 1.90 GHz); after 2.96 to 5.78 GHz (sigma 0.66 GHz, 16%); phases bench (spacing, duty, tuned_seeds) pending | **built**; spread shown on the ring alone |

## Findings in files this part does not own

- model/lpf.sv still holds R1 = 4.9 kOhm, C1 = 26 pF, C2 = 1.62 pF; ip/lpf.sp is now 5.54 kOhm,
  23 pF, 1.44 pF (R1 C1 stays 127 ns).
- bench/ring_sweep.sp's comment speaks of "the Ifix line (gfix, 100 kHz)": the filtered lines are
  now gp and gn at 530 Hz, and neither moves with band or vctrl. bench/ring.py's F_FLOOR comment
  says K0 = 20; the floor (2.0 GHz in band 0) is still below every measured band (2.58 GHz least).
- The architecture's "Frequency plan and loop" (first loop's 2.05 GHz/V, 4.9 kOhm, 26 pF, 1.62 pF),
  its "Simulation cost" and docs/review.md's DR-8 (256 instances, vtoi 18) now read 1.815 GHz/V,
  5.54 kOhm, 23 pF, 1.44 pF, and 305 instances (vtoi 67).
- Band 31 at vdd - 0.20 V reaches 7.52 GHz at ff, -40 C, above div16's planned 2 to 7.5 GHz (the
  ring bench's divider is held in reset, so no row sees it).
- The ring bench's wall time at ff, -40 C is 626 s, past the plan's 10 minutes a run (RV-9; the
  bench's own limit, 12 minutes, holds): the deck has 204 instances, was 155.
- Power: the core's supply rises by about 2.8 mW at tt (vtoi and bias 0.13 -> 2.90 mW), within the
  plan's "quiet V-to-I up to 3" and the 20 mW row.
- Start-up: the gate filters (3 MOhm, 100 pF, 0.3 ms) need about 1.5 ms to settle after power-up;
  standby keeps them (vtoi stays on), so wakes are untouched, but a cold start from power-off is
  not in the plan's cold-lock budget.
- bias's ib_cp accuracy was measured with a throwaway deck (bias into ip/cp.sp's ib pin, op at tt,
  ss, ff), not committed: 9.94, 9.94, 10.16 uA.

## signoff/pending rows this work should change

- ring-kvco-monotonic: remove (Kvco/f 0.379 to 0.487 per volt and monotonic at every corner and
  temperature, table above).
- review-case-3: the fix is built (filtered fixed path beside a small vctrl share):
  bench/blocks/vtoi_noise.sp at ss 0.86 to 0.89 ps by the case's arithmetic (a = 0.7), 1.14 to
  1.27 ps with the ring's measured a; its count in model/jitter.py still pending.
- cp-current-ss: "the bias block's real current" is now 9.94 uA at ss (was 9.18); the pump's own
  Iup at the window's top is the pump helper's to rerun.
- No new row: RV-11's showing row (phases bench, tuned_seeds) is still pending.
