# bosring: where the sign-off's time goes

The sign-off (`signoff run signoff/bosring.toml`) runs every bench at every corner and
temperature of its rows, one ngspice job a core on the machine's 8 cores, and then the planted
faults. Its cost is set by the transistor decks: device evaluation of the BSIM-CMG instances is
about 90% of a run, so a run's time follows its instances times its simulated ns (instance-ns)
and the Newton iterations it takes a time point. Every bench prints `instance_ns` (summed over
its ngspice runs), `cpu_s` and `wall_s`, and .ci/run prints them for each run with their sum.

## Cost of one sign-off, before the cuts

The review's run (design review RV-38): a clean clone of 5df64cb, .ci/run alone on 8 cores of a
machine whose spec check ran 1.19 times as long as the fastest machine's. Wall time of a run is
its core time (one core a run); the flow bench uses two.

| bench | runs | instances x simulated ns a run | wall a run (s) | core-s, least to most | work it repeats |
|---|---|---|---|---|---|
| ring | 9 | 196 x 132.3 ns = 25,935 | 356 to 405 | 3,204 to 3,645 | the ring sweep of the pump, model and drift benches |
| pump | 9 | 14,327 (ring sweeps 3,900, loop deck 9,450, 21 part decks 980) | 291 to 316 | 2,619 to 2,844 | the ring's bands at vdd/2 and the gain of one band |
| phases | 3 | 43,155 (20 seeds) | 607 to 861 | 1,821 to 2,583 | the band search of each seed |
| settle | 3 | 237 x 498.5 to 534.5 ns = 118,147 to 126,679 | 1,064 to 1,357 | 3,192 to 4,071 | the ring and divider fit |
| loop | 3 | 360 x 340 ns = 122,400 | 2,406 to 2,704 | 7,218 to 8,112 | band search (6 ring decks), model fit, open-loop run, logic build |
| step | 3 | 360 x 381.5 ns = 137,344 | 2,044 to 2,249 | 6,132 to 6,747 | band search, model fit, logic build; the wake's first 120 ns |
| wake | 3 | 360 x 308.5 ns = 111,064 | 1,341 to 1,660 | 4,023 to 4,980 | band search, model fit, logic build |
| model | 12 | 187,654 (ring sweeps at two temperatures, block decks) | 255 to 508 | about 4,600 | each corner's own temperature runs twice |
| drift | 3 | 26,283 | 323 to 413 | 969 to 1,239 | ring points of the ring and model benches |
| holdover | 3 | 193 x 248 ns + 154 x 118.8 ns = 66,281 | 707 to 728 | 2,121 to 2,184 | none |
| logic | 1 | no ngspice | 130 | 130 | none |
| flow | 1 | no ngspice | 741 on 2 cores | 1,482 | none |
| faults | 5, after the spec check | | 1,269 of wall in all | | reflost_no_gate ran two whole holdover benches in series |
| all | | | | about 40,800 (680 core-minutes, the review's count) | |

The nine whole-core decks (loop, step and wake) are 45% of it, and with the settle bench 54%.

## The cuts

Each cut was run before and after at tt and at the corner where its row is tightest, on the
faster machine with other jobs beside it, so the CPU seconds compare and the wall times do not.

| cut | runs | figures before and after | CPU s, before to after |
|---|---|---|---|
| ring sweep as the model bench's: the first edge of any lane, 500 ps after the start and after a 4-bit band flip, two periods a point; 132.3 to 93.5 ns | tt at -40, 25, 125 C; ss and ff at 125 C | range rows within 0.0005 GHz, overlap within 0.003 points; a point within 0.2% of a settled measure (was 80 ppm); band 16 at 0.20 V within 216 ppm | 243 to 177 (tt, 25 C, side by side), 228 to 163 (ss), 252 to 176 (ff) |
| holdover droop deck stopped 10 ns after the missing edge, droop from C1 and C2's charge; 366.8 to 226.8 ns | tt, ff | droop_mv 4.231 to 4.209 (tt), 5.333 to 5.315 (ff): the vctrl reading carried C2's unshared ripple; every other figure to the printed digit | 684 to 431 (tt), 637 to 371 (ff) |
| planted fault reflost_no_gate on the droop deck alone (3.52 GHz, tt) | clean and patched copies | clean 4.209 mV, exit 0; patched 17.58 mV, RV-17 miss, exit 1 | about 1,300 to 250 (two holdover benches to two droop decks) |
| settle deck with the V-to-I's vctrl input alone; 237 to 174 instances | tt, ss (and ff after) | static_phase_error_ps 0.140 and 1.370, unchanged to 0.03 fs; vctrl's load equal (0.192 fF, 0.056 pA at tt) | 765 to 544 (tt), 689 to 510 (ss) |
| wake deck to 180 ns after the wake; 308.5 to 228.5 ns (dropped) | tt, ss, then every corner in .ci/run | tt and ss held (model_error_pct 16.7 to 5.2 and 7.1 to 3.9), but ff failed model_agreement_wake, 50.1%: the final phase fell on the filter zero's tail (Design failures) | 1,242 to 935 (tt), 1,177 to 839 (ss) |
| whole-core decks at abstol 0.1 nA and vntol 0.1 mV, same 1.97 ps step | loop tt, ff; step and wake tt | a comparison within 0.03 ps (tt) and 0.40 ps (ff), static error within 0.04 ps, lock and flag times equal; step and wake model_error_pct unchanged | Newton iterations 20 and 21% fewer (loop tt, ff), 13% (step), 10.5% (wake) |
| step bench: the start that leaves the 16 comparisons before the step nearest the settled error, judged within 5 ps of it; the step 140 ns after the wake (was 120) and 170 ns after the step (was 210); 381.5 to 361.5 ns | tt, ss (and ff after) | error before the step -4.9 and -33.9 ps to -0.3 and -2.8 ps (0.9 and 1.8 ps from the settled error); model_error_pct 7.01 and 14.11 to 7.01 and 6.55 | 1,583 to 1,469 (tt), 1,466 to 1,408 (ss) |

Not kept: a longer maximum step (2.37 ps moved the open ring 201 ppm and an edge 2.4 ps, which
the step and wake decks would carry, as 3 ps moved the wake's model agreement from 13.7 to 20.7%),
the gear method (1,241 ppm), a looser reltol (more iterations, not fewer). The model bench still
runs twelve times: the locked rows without a temperature list run at each corner's own
temperature, and the project's three model rows run at all three, so the corner's own
temperature runs twice. Each of the two prints every figure, the jitter estimate included.
The step and wake benches stay two decks: their starts differ (the step starts settled, the
wake from the standby droop), and one deck serving both would move the locked figure names.

## After the cuts

The .ci/run of fe223dd in a clean clone with an empty HOME, on 8 cores of the faster machine kind
(a wake bench ran beside it for its first 25 minutes), took 64.7 minutes: its spec check 3454 s
(34 of 34), the planted faults 351 s, pytest 70 s. The .ci/run of 708d221 on the same
machine kind is the like-for-like before: its ranges are in the last column.

| bench | runs | instance-ns a run | wall a run (s) | core-s | 708d221, wall a run (s) |
|---|---|---|---|---|---|
| ring | 9 | 18,325 | 237 to 272 | 2,241 | 261 to 320 |
| pump | 9 | 14,248 to 14,406 | 217 to 272 | 2,297 | 212 to 236 |
| phases | 3 | 35,611 to 43,359 | 396 to 568 | 1,501 | 451 to 632 |
| settle | 3 | 78,389 to 93,005 | 517 to 586 | 1,649 | 810 to 917 |
| loop | 3 | 122,400 to 138,240 | 1,317 to 1,436 | 4,174 | 1,769 to 2,121 |
| step | 3 | 130,144 | 1,228 to 1,409 | 3,907 | 1,668 to 2,012 |
| wake | 3 | 111,064 | 1,027 to 1,142 | 3,266 | 1,296 to 1,578 |
| model | 12 | 187,654 | 260 to 513 | 4,301 | 282 to 530 |
| drift | 3 | 22,510 to 26,283 | 327 to 384 | 1,084 | 309 to 375 |
| holdover | 3 | 39,261 | 402 to 411 | 1,224 | 623 to 667 |
| logic | 1 | no ngspice | 136 | 136 | 166 |
| flow | 1 | no ngspice | 623 on 2 cores | 623 | 669 |
| spec check | | | | 26,403 | about 29,300 to 37,100 |
| faults | 5 | | 351 of wall in all | | 1,893 of wall |

The spec runs took 26,403 core-seconds against about 33,200 (the middle of 708d221's ranges) on
the same machine kind, 20% less, and 35% less than the review's 40,800 on a machine 1.19 times
slower. The .ci/run of f0f9f03, with the wake deck cut to 180 ns after the wake, took 68 minutes
and 26,590 core-seconds and failed model_agreement_wake at ff (Design failures), so that cut was
dropped. The cuts the review named that are left need the locked limits to move: the step and wake
as one deck (about 401.5 ns in place of 590 a corner, the figure names of model_agreement_wake
and wake_relock from the step bench) and the model bench at nine runs (every model row at the
three temperatures). Together they would take about 4,000 more core-seconds, to about a third
below 708d221's.

## Second round

The .ci/run of 9c04d78 took 117.8 minutes, on a machine that slowed to about 1.8 times the faster
kind's speed during it (spec runs 47,995 core-seconds, the planted faults 715 s, pytest 150 s
after them), and the same commit did not finish CI's 120 minutes where it landed. Each cut below
keeps every printed figure that a row judges within the stated tolerance, at tt and at the corner
where the row is tightest (signoff sim, against that run's logs). Cost is compared by instance-ns
and Newton iterations, as the machine's speed moved by two times within an hour.

| cut | runs | figures, that run against the cut | cost, that run against the cut |
|---|---|---|---|
| ring bench: one period a point, as the model bench (93.5 to 60.4 ns) | tt, 25 C; ss, 125 C | f_low_ghz, f_high_ghz within 0.0002 GHz, overlap_min_pct within 0.004 points | 18,325 to 11,845 instance-ns |
| model bench: the far temperature's ring at the bands the search can keep and band 16 (96 to 18 points, 60.4 to 12.2 to 13.1 ns); a kept band not measured fails the run | tt, 25 C; ss, 125 C | every figure equal but temp_keep_margin_mv, 110.4 to 110.2 mV (tt) | 220 to 235 s of the far sweep to 47 to 71 s on a loaded machine |
| drift bench: the searches at one temperature or supply side by side, one stepped transient a step, measured as the ring bench (87 runs to 35 transients), no plain Newton start | tt, ff | every band the same, window_margin_mv 82.9 and 82.9, 76.6 and 76.5; each case within 0.8 mV | 26,283 to 15,642 instance-ns (tt), CPU 721 to 348 s |
| holdover bench: four locked reference edges (ten gave the same droop to 0.03 uV), the 3.52 GHz trip search started from 4.48 GHz's bracket | tt, ss, ff | droop_mv within 0.0001 mV, trip_margin_ns (4.48 GHz) within 0.01 ps; the 3.52 GHz margin 3.7 ps higher inside the old 11.4 ps bracket | 39,261 to 24,865 instance-ns, iterations 35% fewer |
| pump bench: the band from 8 ring points, the part deck's DC currents as one DC sweep, no plain Newton start there | all nine | window_mismatch_pct, static_error_window_ends_ps, spe_seeds_ps within 0.001; ref_spur_dbc within 4.5 dB (-87.8 dBc at worst against -35), whose 1 to 11 uV ripple sits near ngspice's 1 uV tolerance | iterations 382,263 to 218,543 (tt, 25 C), CPU 413 to 269 s side by side |
| loop, step and wake pre-work: the band search aimed at the bracketing pair (2 or 3 ring decks and the gain deck in place of 5 and the gain), ring decks stopped after their measure, the open-loop run 13 to 7 ns | loop tt, ss, ff; step tt, ff; wake ff, up to the deck | band, Kvco, every fit and the start charge equal; v_lock within 6 uV | CPU 301 to 194 s (loop) and 230 to 173 s (step) before the deck |
| phases bench: phase decks 1.99 to 1.37 ns (crossings 1 to 4, three periods of every phase, as before), the search's band and its two neighbours in place of five, a first secant slope from the seeds already set, no plain Newton start | tt, ss, ff | spacing_error_ps within 0.007 ps, duty within 0.002 points, untuned_seeds 0, every seed's band the same | 43,155 to 26,826 instance-ns (tt), iterations 559,900 to 309,947 |

Not kept: itl1 = 100 on the ring decks (Design failures), whose sweep deck must stay the
ring-noise deck's circuit; a longer step, gear and looser tolerances for the whole-core decks,
as in the first round. The nine whole-core decks are left as they were and are now over half of
the sign-off's core time.

## After the second round

The .ci/run of 32aa5e9 (these cuts, with `make test` then running the tests beside the sign-off
under make -j2) took 101 minutes in a clean clone with an empty HOME on 8 cores: its spec check
5355 s, the planted faults 668 s (6 of 6), pytest 863 passed beside it. It ended in SIGNOFF FAIL:
the outer make's -j2 reached the flow bench's own make, which stopped at floorplan after 90 s
(Design failures), so the flow's five rows gave no value; every other row passed, and later
commits run the tests after the sign-off again. The machine ran slowly and unevenly: its ring runs
took 1.5 times fe223dd's time per instance-ns, and the unchanged settle bench 993 to 1044 s against
869 to 951 in the run of 9c04d78. Against that run, on the machine's own speed:

| bench | runs | instance-ns a run, 9c04d78 to 32aa5e9 | core-s, 9c04d78 | core-s, 32aa5e9 |
|---|---|---|---|---|
| ring | 9 | 18,325 to 11,845 | 2,506 | 2,415 |
| pump | 9 | 14,248 to 14,406, to 12,484 to 12,547 | 2,587 | 2,341 |
| phases | 3 | 35,611 to 43,359, to 24,712 to 26,826 | 2,167 | 1,757 |
| settle | 3 | 78,389 to 93,005 (unchanged) | 2,733 | 3,075 |
| loop | 3 | 122,400 to 138,240 (unchanged) | 7,223 | 7,828 |
| step | 3 | 130,144 (unchanged) | 7,828 | 7,687 |
| wake | 3 | 111,064 (unchanged) | 6,815 | 6,331 |
| model | 12 | 187,654 to 178,199 to 178,859 | 8,819 | 5,998 |
| drift | 3 | 22,510 to 26,283, to 13,393 to 15,642 | 1,981 | 1,049 |
| holdover | 3 | 39,261 to 24,865 | 2,382 | 1,532 |
| logic, reset | 1 each | no ngspice | 278 | 253 |
| flow | 1 | no ngspice | 1,405 | 90 (stopped) |
| spec check | | | 46,724 | 40,356 |

The flow bench alone on the later commits (signoff sim flow, clean clones side by side) gave the
same five figures as in the run of 9c04d78, in 1349 s on one thread and 905 s on two; it now
takes two (bench/flow/run.sh). The flow starts late in the sign-off, so on one thread it ended the
spec check about 6 minutes after every other run. With it on two threads and the tests after the
sign-off, the same machine would take about 105 minutes (an estimate from that run's times). The nine whole-core decks,
unchanged, are 21,846 of the 40,356 core-seconds.

## Budgets

Each bench's minutes in signoff/bosring.toml is three times its longest wall a run on the
faster machine kind (a machine two times slower keeps a third to spare), except the whole-core
decks, held at 60 minutes (design review RV-20). The loop and step would need 72 and 71 minutes
by that rule, so on a machine two times slower they keep less than a third (pending
loop-step-cpu); the wake needs 57. The monitor's and the corrector's instances (about 75 more in the whole-core
decks, 21%) are not in these budgets.

| bench | minutes | longest wall a run, fe223dd (s) | share of the limit |
|---|---|---|---|
| ring | 14 | 272 | 32% |
| pump | 14 | 272 | 32% |
| phases | 32 | 568 | 30% |
| settle | 33 | 586 | 30% |
| loop | 60 | 1,436 | 40% |
| step | 60 | 1,409 | 39% |
| wake | 60 | 1,142 | 32% |
| model | 27 | 513 | 32% |
| drift | 20 | 384 | 32% |
| holdover | 22 | 411 | 31% |
| logic | 9 | 136 | 25% |
| flow | 34 | 623 | 31% |

The reset test (bench reset, 1 minute, Icarus Verilog, no ngspice) took 0 s of wall in the .ci/run
of 9c04d78. That run's machine slowed during it: its ring runs took 258 to 300 s, its later runs
1.4 to 2.3 times their walls above (loop 2323 to 2498 s, step 2479 to 2832, wake 2096 to 2509,
spec runs 47,995 core-seconds), and a ring run alone after it 356 s; no limit was reached, the
step at ff used 79% of its 60 minutes.
