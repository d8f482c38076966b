# bosring: the project's review table

One row per finding of the plan's design review (DR-1 to DR-10): the fix the plan carries, the
test or run that shows it here, and its state: **shown** (a run here shows the fix holding),
**built** (the part is in, its showing run is still to come), or **pending** (with the issue
or part that builds it). Cases of the second review of the plan are in doc/design_review.rst.

| # | finding | test or run that shows it | state |
|---|---|---|---|
| DR-1 | bands narrower than the search's landing error | ring bench (bench/ring.py) prints each band's step to the next, its span across the window and its Kvco/f at every corner and temperature of the range rows; the model's assertion (locked vctrl inside the window at 220 and 280 MHz) is not built | **shown** for the band figures (largest step 3.25 to 3.80% against 4%; least overlap 3.2% (ss, 125 C) to 19.9%; Kvco/f 0.16 to 0.73 per volt over all bands and corners; monotonic at tt and ff, not at ss, where one step is -2.0% at -40 C, -0.9% at 25 C and -0.01% at 125 C (a leg-weight carry), pending; table below); the plan's Kvco/f of 0.32 to 0.6 per volt in every band is not met (top bands below 0.32, pending with the jitter and phase margin work); model assertion **pending** (model bench) |
| DR-2 | search keeps the wrong pair | logic bench cases beside bands with c mod 4 = 0 and 3, band 0, the top band, beyond each end | **pending** (logic and its bench); the loop bench's own band choice (bench/pll.py) already ends on the bracketing pair and keeps the nearer |
| DR-3 | static phase error used up by the block budgets | pump bench product at both window ends; model assertion | **pending** (pump bench); the pump's design deck (bench/blocks/cp.sp) gives 0.8 to 1.0 ps at tt, 0.4 ps at ff and 3.3 to 3.5 ps at ss against 3 ps; the transistor loop at tt measures the whole static error (not yet: the tt loop had not held lock for 64 cycles within its run, its error settling through 8.3 ps) |
| DR-4 | wake pairs the wrong edges; bias unsettled after standby | the divider's reset state: bench/blocks/div16_first_edge.sp (first rising fb on the 16th clk edge) at tt, ss and ff in the tests, with the planted fault div16_first_edge_8 (fb from NOT q4, first edge on the 8th) caught by `signoff run`; the ring's own stop: ip/ring.sp (the same stop devices in every stage, n0 held high and the rest settled, one known state; every ring bench run starts from it); vtoi has no enable, so it stays on in standby; the standby and wake on transistors | divider reset state and ring stop **built and shown**; the loop deck's standby and wake (row wake_relock) **pending** (logic) |
| DR-5 | lock flag returns 2 us after every wake | model assertion, logic bench | **pending** (logic, model) |
| DR-6 | a lost reference leaves lock high | logic bench: reference stopped while locked | **pending** (logic) |
| DR-7 | endless re-search | logic bench with a band that cannot hold the target | **pending** (logic) |
| DR-8 | CI time not closed | the loop deck's cost, measured below; CI prints each bench's wall time (.ci/run, from each bench's wall_s) | **shown**: the plan's 25 min a corner for a 4.5 us deck does not close (below) |
| DR-9 | phase margin closes at 49 deg | model.pm_min_deg over every band, every corner | **pending** (model bench); its premise, Kvco/f 0.32 to 0.6 per volt in every band, does not hold yet (DR-1) |
| DR-10 | phase spacing against 15 mV per device | phases bench, 20 seeds, every corner | **pending** (phases bench); the ring's starve devices are single instances in this first cut, the buffers single instances by their designer's estimate (under 0.5 ps a device) |

## DR-1: the ring bench's band figures

From `signoff run signoff/bosring.toml` on 2026-12-20 (the commit that adds this table's run,
the ring bench at every corner and temperature of the range rows). f_low is band 0 at
vctrl = 0.20 V, f_high band 31 at vdd - 0.20 V; steps are of f at mid-rail between adjacent bands.

| corner, temp | f_low GHz | f_high GHz | least overlap % | largest step % | least step % | Kvco/f per volt |
|---|---|---|---|---|---|---|
| tt, -40 C | 2.727 | 5.881 | 8.4 | 3.69 | 0.81 | 0.31 to 0.63 |
| tt, 25 C | 2.877 | 6.146 | 8.9 | 3.62 | 0.96 | 0.32 to 0.57 |
| tt, 125 C | 3.067 | 6.307 | 8.1 | 3.51 | 0.97 | 0.30 to 0.50 |
| ss, -40 C | 2.971 | 4.710 | 4.9 | 3.34 | -2.00 | 0.23 to 0.52 |
| ss, 25 C | 3.034 | 5.034 | 4.1 | 3.32 | -0.90 | 0.20 to 0.48 |
| ss, 125 C | 3.114 | 5.381 | 3.2 | 3.25 | -0.01 | 0.16 to 0.43 |
| ff, -40 C | 2.422 | 6.198 | 19.9 | 3.80 | 1.46 | 0.59 to 0.73 |
| ff, 25 C | 2.624 | 6.424 | 17.2 | 3.74 | 1.39 | 0.51 to 0.67 |
| ff, 125 C | 2.889 | 6.619 | 13.5 | 3.64 | 1.26 | 0.42 to 0.58 |

The range and overlap rows are met at every corner. The plan's Kvco/f of 0.32 to 0.6 per volt in
every band is not: the top bands at ss fall to 0.16 (the ring nears its unstarved speed there) and
the low bands at ff reach 0.73. Bands are not monotonic at ss. Both stay pending (the jitter and
phase margin work resizes the V-to-I and the legs).

## DR-8: what the transistor loop costs to simulate

Measured for the first issue (design review, DR-8), on this machine (8 cores), one thread a run.

**The deck.** bench/loop.sp around ip/bosring_core.sp: 256 transistor instances (bias 6, pfd 37,
cp 26, ota 30, vmid 8, vtoi 18, ring 30, ten phase_buf 40, div16 45, four divload 16) plus the
filter's ideal R and C. Each BSIM-CMG instance (OSDI) costs about 9 us a Newton iteration, and the
deck takes 3.5 to 4 iterations a time point; device evaluation is 90% of the run.

**The step.** A maximum step above about 3 ps aborts ("Timestep too small", docs/failures.md), so
the candidates are 3 ps and below. Three 800 ns runs of the loop at tt, at 1.5, 2 and 3 ps
(`LOOP_TSTEP=... LOOP_TSTOP=800e-9`, bench/pll.py's loop with the signoff header at tt, run side
by side), compared cycle by cycle. These runs were of the earlier state of the design (ring bench
without the core's wire loads, the first vmid), which did not lock within 800 ns, so the
comparison is of the settling phase error, not of a locked static error:

| step | s a simulated us | mean phase error, last 16 cycles, minus the 1.5 ps run | same, last 64 cycles |
|---|---|---|---|
| 1.5 ps | 5519 | - | - |
| 2 ps | 4189 | -0.09 ps | -0.69 ps |
| 3 ps | 3390 | -0.36 ps | -2.61 ps |

So 2 ps is the largest step here that keeps the phase error within 0.2 ps of the 1.5 ps run over
the last 16 cycles; over the faster-moving 64 before them it is not (0.69 ps). That the static
error of a locked loop holds to 0.2 ps at 2 ps is not shown yet: it needs locked runs at 1.5 and
2 ps, each about 45 minutes of one core. The loop bench runs at 2 ps.

**What a loop run costs.** 4.2 ks a simulated us at 2 ps (runs sharing the machine; 4.7 ks in a
20 ns run). This issue's deck is 640 ns (40 ns of force, some 300 ns to lock, 64 locked cycles):
in the CI run of 2026-12-20 the tt loop took 1940 s and the ss loop 1872 s (2.9 ks a simulated us, band search included, beside the drift and ring benches), within the bench's 60 minutes; the ring bench took 1230 to 1570 s a corner and temperature, the drift bench 470 to 520 s. The tt loop had not held lock for 64 cycles by 640 ns; 900 ns (about 45 minutes) is the next run.

**The plan's full loop sequence.** About 4.5 us (reset, search with M = 64 and Tband 40 ns, lock
with W = 32 and K = 2, 64 cycles, a 50 ps reference step, standby and wake): 4.5 x 4.19 ks =
18.9 ks, **5.2 hours** a corner at 2 ps (4.2 hours at 3 ps). Three corners side by side on 8 cores
take as long as one: 5.2 hours of wall time, against the plan's 25 minutes a corner and CI's
120 minutes for the whole run. DR-8's plan does not close by a factor of 12. Ways to close it,
for the issue that builds the logic: run the sequence as segments from saved states (each segment
starting from the last one's node voltages through .ic, so a corner's 4.5 us becomes four or five
runs side by side); keep the search out of the transistor deck (the search is a count: the ring
bench's band figures decide it, and the model covers it); shorten what remains (lock at W = 32,
K = 2 is already short); and trim the deck's instance count (the OTA's 30 and the detector's 37
devices are the largest after the buffers).
