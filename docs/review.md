# bosring: the project's review table

One row per finding of the plan's design review (DR-1 to DR-10): the fix the plan carries, the
test or run that shows it here, and its state: **shown** (a run here shows the fix holding),
**built** (the part is in, its showing run is still to come), or **pending** (with the issue
or part that builds it). The cases of the second review of the plan are at the end of this page,
under "Second review of the plan".

| # | finding | test or run that shows it | state |
|---|---|---|---|
| DR-1 | bands narrower than the search's landing error | ring bench (bench/ring.py) prints each band's step, span and Kvco/f at every corner and temperature; the model's assertion: locked vctrl inside the window at 220 and 280 MHz (model/checks.sv) | **shown**: the band figures at every corner and temperature after the V-to-I's redesign (RV-7; table below): steps 1.13 to 3.79%, Kvco/f 0.379 to 0.487 per volt, monotonic everywhere; the assertion never fired in the model bench (`signoff sim signoff/bosring.toml model --corner C -j 3`, commit d759c76, every corner and temperature, 36 model runs: 3 references x 4 runs a corner) |
| DR-2 | search keeps the wrong pair | logic bench (bench/logic), cases dr2_c8_near8, dr2_c8_near9, dr2_c11_near11, dr2_c11_near12 (beside bands with c mod 4 = 0 and 3), dr2_band0_near0, dr2_band0_near1, dr2_band31_near30, dr2_band31_near31, dr2_beyond_low, dr2_beyond_high; planted fault logic_keeps_last_band (keeps the last band measured) | **shown** in the logic bench on the first real-number models (every case passes; the fault is caught by the row logic_bench); the loop bench's own band choice (bench/pll.py) also ends on the bracketing pair and keeps the nearer |
| DR-3 | static phase error used up by the block budgets | pump bench: (\|Iup - Idn\| / Icp) x reset pulse at both window ends, every corner and temperature; model assertion: static phase error <= 8 ps wherever it locks | **shown**: the product is at most 3.0 ps (ss, 125 C: 6.2% of Icp x 48.4 ps), 2.1 ps at tt and 1.9 ps at ff (pump bench, `signoff sim signoff/bosring.toml pump --corner C`) against the plan's 3 ps; the assertion never fired in the model bench (`signoff sim signoff/bosring.toml model --corner C -j 3`, commit d759c76, every corner and temperature, 36 model runs: 3 references x 4 runs a corner) (the model's worst static error 2.2 ps, ff, 125 C); the transistor loop at tt 1.69 ps (loop bench, same commit) |
| DR-4 | wake pairs the wrong edges; bias unsettled after standby | the divider's reset state (bench/blocks/div16_first_edge.sp, planted fault div16_first_edge_8); the ring's stop (ip/ring.sp); vtoi stays on in standby; the model assertion: the first comparison after a wake within one ring period | divider reset state and ring stop **built and shown**; the assertion **shown** for wakes from standby: never fired in the model bench (`signoff sim signoff/bosring.toml model --corner C -j 3`, commit d759c76, every corner and temperature, 36 model runs: 3 references x 4 runs a corner), worst first error 63.6 ps (ss, 125 C) against ring periods of 223 to 296 ps. The realignment after a lost reference is printed, not asserted (holdover_first_error_ps, up to 246 ps at ff, 125 C): the detector holds DN until the watchdog clears cp_en, so vctrl moves before the filter holds (Design failures, Logic and models; pending holdover-return-dr4); the transistor wake **shown**: the wake bench (bench/pll.py wake: the whole core with the logic through d_cosim, sleep held through reset, C1 and C2 at the locked vctrl less 10 us of standby's droop, the logic's WAKE on one reference edge) gives a first comparison of 18.8 ps at tt and -25.3 ps at ff against ring periods of about 250 ps, wake_relock 152 ns (tt) and 172 ns (ff), the model from the same start within 8.4% and 6.0% (design runs of commit d5d24e0, `signoff sim signoff/bosring.toml wake --corner C` with patience for the loaded machine); in the sign-off run of ffdef2d: first comparison 19.6 ps (tt) and 57.2 ps (ss), wake_relock 152 and 52 ns, model_error_pct 7.94 and 7.54% and at ff -24.6 ps, 172 ns and 5.51%; in the sign-off run of 6693895 (the controls' edges ramped, commit 35a8a8f): wake_relock 152 ns (tt), 44 (ss), 184 (ff), model_error_pct 14.88, 5.12 and 6.15% |
| DR-5 | lock flag returns 2 us after every wake | logic bench cases dr5_wake_220, dr5_wake_280, dr5_wake_from_reset; the model assertion: lock within 1 us of every wake | **shown** in the logic bench (lock 882 ns after the wake at 220 MHz, 693 ns at 280 MHz) and by the assertion, which never fired in the model bench (`signoff sim signoff/bosring.toml model --corner C -j 3`, commit d759c76, every corner and temperature, 36 model runs: 3 references x 4 runs a corner) (also after a lost reference's return: 916 to 920 ns) |
| DR-6 | a lost reference leaves lock high | logic bench case dr6_ref_lost; the model's holdover: the reference stopped 2.4 us while locked, no lock flag more than 100 ns after its last edge (assertion) and a relock after its return | **shown** in the logic bench (lock and cp_en low 44 ns after the last reference edge) and in the model: the assertion never fired and every run relocked within 920 ns of the return, in the model bench (`signoff sim signoff/bosring.toml model --corner C -j 3`, commit d759c76, every corner and temperature, 36 model runs: 3 references x 4 runs a corner) |
| DR-7 | endless re-search | logic bench case dr7_band_cannot_hold (a model ring whose band cannot hold the target: the second failed acquisition on it ends in fail) | **shown** in the logic bench |
| DR-8 | CI time not closed | the loop deck's cost, measured below; CI prints each bench's wall time (.ci/run, from each bench's wall_s) | **shown**: the plan's 25 min a corner for a 4.5 us deck does not close (below) |
| DR-9 | phase margin (stretch) closes at 49 deg | model.pm_min_deg: the exact loop gain at every (band, vctrl) that holds 3.52 to 4.48 GHz inside the window, with the fitted Kvco, Icp and R1 C1 C2 at the corner | **shown** (stretch met): least 51.99 deg (ff, 125 C), 54.69 at ff, -40 C, 59.32 at ss, 125 C, 61.64 at tt, in the model bench (`signoff sim signoff/bosring.toml model --corner C -j 3`, commit d759c76, every corner and temperature, 36 model runs: 3 references x 4 runs a corner); crossover at 250 MHz 4.10 (ff) to 5.08 MHz (ss, 25 C) |
| DR-10 | phase spacing against 15 mV per device | phases bench, 20 seeds, every corner | phases bench **built** (bench/phases.py, bench/phases.sp: 20 fixed seeds, mm = 1, each set to 4.000 GHz by the search's band and vctrl inside the window); spacing **missed**: with the product's ring (one 12-fin starve device a side a stage, gm/I 15 to 18 per volt) 26.6 ps at tt, 16.5 ps at ss (design runs of the phases bench, branch phases, commit 5eff82a/8811998, machine loaded); the split into one-fin instances (gm/I about 10) gave 11.8, 10.3 and 13.2 ps but was **not kept**: its 75 instances put the loop and step benches past 45 minutes (Design failures, Ring and V-to-I); the arithmetic there shows 3 ps needs about nine times the ring's current and instances; in the sign-off run of ffdef2d (.ci/run in a clean clone, 2026-12-21): spacing 26.59 ps at tt, 16.48 at ss, 36.17 at ff over the 18 seeds with an operating point (ff not measured: two seeds find none, pending phases-ff-op); duty 34.0 to 61.3% (tt), 38.4 to 57.9% (ss), 30.1 to 64.6% (ff); untuned seeds 2, 0, 1; 730 to 904 s a run; in the sign-off run of 6693895 (.ci/run in a clean clone, 2026-12-22; every seed simulated at ff since the bench holds the divider's reset-isolated nodes for its operating point): spacing 46.46 ps at tt, 31.44 at ss, 60.30 at ff; duty 34.6 to 63.4% (tt), 37.7 to 59.7% (ss), 31.7 to 66.9% (ff); untuned seeds 1, 0, 3; 473 to 582 s a run; with the ring in units (issue 16, RV-13 below: every device one instance of m one-fin units, the starve devices at gm/I 6.3 to 9.7 per volt), in the sign-off runs of 31f585b (design) and f329e67 (CI): spacing **met**, 1.50 ps at tt, 1.47 at ss, 1.83 at ff; duty 46.5 to 49.3%; no untuned seed; 781 to 952 s a run beside a second whole run |

## Review of the first transistor loop (RV-1 to RV-12)

The findings of the review held on the first loop (design review, "Review of the first
transistor loop"), with the test or run that shows each fixed here and its state. The second
review of the plan's case on lock by count alone (the slipping case) is entered with them.

| # | finding | test or run that shows it | state |
|---|---|---|---|
| RV-1 | the plan's loop deck cannot close in CI | loop, step and wake benches of at most 600 ns each; CI prints every bench's wall time | **built**: bench/pll.py loop, step and wake, each one deck of the whole core with the logic in Verilator through d_cosim (bench/cosim/core.sp, bench/cosim/bosring_cosim.sv; the host's register writes in bench/cosim/cfg_loader.sv), at most 385 ns simulated, each printing instances, simulated ns, their product and its CPU; the real-number model from each bench's own start (bench/model/start.py). The plan's loop start at mid-rail was run once on transistors (tt, band 7, 600 ns, pd_wide tied low, design run of commit 0b072bb's deck, 4628 s on a loaded machine): ACQUIRE at 104.5 ns, error peak 306 ps at 157 ns, within 10 ps from 472.5 ns, 32 cycles so by 600 ns, the logic's lock flag at 512.5 ns; 64 settled cycles need about 750 ns, past the bench's 600 ns and 45 minutes, so the loop bench starts with C1 and C2 charged so that FORCE leaves the loop at its locked vctrl (Design failures, Logic and models). Sign-off run of ffdef2d (.ci/run in a clean clone, 8 cores, 414 instances): loop 2566 s at tt and 2448 s at ss, and at ff ended by signoff at its 45 minutes (385 ns x 414 = 159,390 instance-ns, past the plan's 150,000 with the window flop and the detector's input buffers); step 2379, 2266 and 2691 s; wake 2013, 1887 and 1957 s. The loop runs the logic's whole sequence and its lock flag rises (tt, 272 ns after ACQUIRE) but the detector error is not within 10 ps for 64 cycles by 385 ns: ALIGN releases the divider on a running ring, so the first comparison is up to a ring period off (+41.8 ps at tt, -46.4 ps at ss; pending loop_locks) |
| RV-2 | static phase error at its limit | pump bench (bench/pump.py): the static error estimate at both window ends at every corner and temperature, with the reset pulse, the up/upb and dn/dnb skews and the pump's path skew; loop bench at three corners | **built**: UP and DN drive alike (a transmission gate held on by en before each of the four switch gates, no one-sided enable stack), a symmetric reset gate (ip/pfd.sp); the estimate is within 4 ps at tt, ss (125 C) and ff (3.11, 2.06, 2.37 ps at the worse end) and at the other temperatures but two: ss at -40 C 5.40 ps and 25 C 4.50 ps (low window end; the pump's path skew, +5.9 ps there, moves with vctrl): **not met** there, pending (pump-spe-ss); the plan's detector budgets **not met**: reset pulse 25.3 (ff) to 48.4 ps (ss) against 30 to 45 ps, skews up to 2.1 and 3.2 ps against 1 ps (pending pfd-reset-pulse); the transistor loop (loop bench, commit 8462f4c): tt 1.69 ps (was 4.20), ff 0.31 ps, ss 8.06 ps, missed and not settled (halves 0.45 ps apart); cause found (Design failures, Pump side): the detector's flops fired at a point that moved with the edge's slope, and fb's edge follows the corner while the reference's does not; with alike input buffers on ref and fb in the detector (commit e251206) the loop is **shown** within budget: ss 1.54 ps (halves -1.553 and -1.534), tt 0.52 ps (halves 0.548 and 0.494), ff 1.47 ps (halves -1.496 and -1.441; was 0.31: fb's faster edge no longer offsets the pump's own error) (`signoff sim signoff/bosring.toml loop --corner C`), all within the 4 ps budget and near the pump bench's estimates; reset pulse and skews at ss as before (pump bench: 48.48 ps, up/upb 1.27, dn/dnb 2.73 ps, against 48.39, 1.25 and 2.69) |
| RV-3 | the static error figure can move on artefacts | loop bench prints the means of the 64-cycle window's halves; a locked loop at 1 and 2 ps steps; fb loaded as in the product | **built**: the halves are printed (4.31 and 4.10 ps at tt, 0.21 ps apart) and fb carries the logic's 2 fF in the loop and ring decks; the step comparison **shown** on a locked loop at tt (commit 0b072bb, DR-8 below): over the last 32 cycles the 2 ps run is 0.10 ps off the 1 ps run (-1.779 against -1.877 ps, each run's halves within 0.1 ps), the 3 ps run 0.67 ps off; so 2 ps is the largest that keeps the static error within 0.3 ps; the loop, step and wake benches run at 1.97 ps, just under it, for the rounding found under RV-4 |
| RV-4 | the loop at ff aborts | loop, step and wake at ff reach their stop time | loop **shown** to reach its stop time at ff with this issue's detector, pump and V-to-I (loop bench, `signoff sim signoff/bosring.toml loop --corner ff`, commit 8462f4c: 326.5 ns, static error 0.31 ps, halves agreeing); the old abort was reproduced from commit 72e7ef4 and narrowed by swapping leaves (Design failures, Simulator and benches): issue 7's detector and pump, filter, OTA and vmid leave it; issue 7's bias and V-to-I alone remove it (band 5 there, 13 before), its ring, buffers and divider alone do not; today's deck held in reset over the same reference edges runs through; the named branch (vcpen, vringen) is not the failing node; a new abort of the same signature (a 2.5e-24 s step at the reference's falling corner, 6.5 ns, wake deck at ff, 2 ps) was found to be the sum of whole 2 ps steps landing a rounding error short of a source's corner, and a 1.97 ps maximum step ran past it (Design failures, Simulator and benches); loop, step and wake at ff run at 1.97 ps: in the sign-off run of ffdef2d the step at ff reached its stop time (2691 s), the loop at ff was ended by signoff's 45 minutes, not by an abort |
| RV-5 | mismatch is not averaged | phases bench over 20 seeds; pump bench stretch row static_error_seeds | pump **built**: each mirror device of the pump's ratio is ten self-cascode units (ip/cp.sp; ten separate stacks until the unit rule made each half one instance of m = 10, RV-13 below); over 20 seeds sigma((Iup - Idn) / Icp) is 9.2 to 12.6% (the review measured 82%); static_error_seeds (stretch) **missed**: 10.3 to 11.3 ps at ss, about 9 at tt, 7.8 at ff against 8 (pump bench); the mirrors run in moderate, not strong, inversion (strong-inversion units lost 12 to 18% at the window's ends at ss: Design failures, Pump side); the ring and the lane buffers: phases bench **built**; their split into one-fin instances was **tried and not kept** (DR-10 above: the loop deck's budget); static_error_seeds 13.7 ps at ss after the detector's input buffers (design run, each seed now a different draw); the ring and the lane buffers in units since issue 16 (RV-13 below): one buffer's delay sigma 0.20 to 0.26 ps at tt, ss and ff (bench/blocks/phase_buf_sigma.sp), the phases rows met |
| RV-6 | V-to-I and bias noise dominates the jitter | model bench rj_ps at ss with every source named | **built**: ip/vtoi.sp on two alike sides, each a fixed mirror filtered at 530 Hz (3 MOhm, 100 pF; since RV-18's fast start 3.5 and 1.1 kHz, Cf1 15 pF and Cf2 47 pF, 0.97 ps by the same deck on fff911e) beside a small vctrl share (about 9% at mid-rail), 2.9 mW with the bias; bench/blocks/vtoi_noise.sp at ss gives 0.89 ps by the review's arithmetic (a = 0.7), 1.14 ps with the ring's measured gain (was 10.9); model/jitter.py in the model bench counts it at 1.15 ps at ss, 125 C (was 16.8 ps): **not met** against the plan's 1 ps by 0.15 ps (the two side diodes at the starve devices' density); the jitter row itself is missed on the ring's own noise (pending, jitter); with the V-to-I in units at a quarter of its current (issue 16, 0.78 mW with the ring's 1.32 mW): the V-to-I and bias 2.26 ps at ss in the model bench (1.77 ps by bench/blocks/vtoi_noise.sp), the jitter row **met** at 2.65 ps (sign-off runs of 31f585b (design) and f329e67 (CI)); the plan's 1 ps not (pending review-case-3) |
| RV-7 | bands out of the plan's gain range, not monotonic | ring bench: monotonic and Kvco/f at every corner and temperature | **shown** by `signoff sim signoff/bosring.toml ring` at tt, ss and ff, every temperature: Kvco/f 0.379 to 0.487 per volt (was 0.16 to 0.73), steps 1.13 to 3.79%, monotonic at all nine (table in DR-1 below, from the sign-off run); the band legs of the vctrl share grow faster than the fixed legs, and Rx makes the fixed unit follow R and vdd as the share does; the filter recomputed from the new gain (tt, band 7, 1.815 GHz/V: 5.54 kOhm, 23 pF, 1.44 pF, arithmetic in ip/lpf.sp); the model's pm_min_deg at every band (DR-9) |
| RV-8 | sizing comments state sizes the devices do not have | reading each leaf | **shown**: every device and header comment of ip/ read against its netlist and made true (fins, currents, ratios, gm/I from an operating point at tt); Cw_gnd on gnm renamed Cw_gnm, vmid's fb (NOT force) renamed forceb; the circuit compared unchanged with comments stripped; doc/ folded into docs/ (this page's last section) |
| RV-9 | the ring bench costs more than the loop | CI wall times; the ring bench's figures against the old bench's | **shown** by `signoff sim signoff/bosring.toml ring` at tt, ss and ff: all 96 points of a corner and temperature in one stepped transient (bench/ring_sweep.sp, 206 ns), 307 to 415 s of one core each (was about 23 minutes); every printed figure within 0.21% of the old bench's, run again at full digits at all nine corner-temperature points (largest: ff, -40 C, step_min_pct 1.455 to 1.452); per band at tt, 25 C, 67 ppm at most (14 ppm rms); monotonic unchanged (1 at tt and ff, 0 at ss). The drift bench uses the same deck: 254 to 276 s (was 470 to 520), its margins unchanged; with the V-to-I of RV-6 (204 instances in the ring deck, was 155) four periods a point took 626 s at ff, -40 C: now two periods a point (bench/ring.py), 398 s there and 333 s at tt, 25 C, with the same figures to 0.2% (ff, -40 C: f_low 3.1785 against 3.179 GHz, f_high 7.5161 against 7.516, overlap 11.39% both, largest step 3.783 against 3.79%) |
| RV-10 | a band kept over temperature leaves the window | drift bench, row fixed_code_drift | **pending** (beyond the specification; after the brief stands); the ring in units moves more over temperature: -72.9 mV at tt, -147.5 at ss, +0.4 at ff (sign-off runs of 31f585b (design) and f329e67 (CI); pending fixed_code_drift) |
| RV-11 | under mismatch the ring's frequency and duty scatter | phases bench: spacing, duty and tuned_seeds over 20 seeds at every corner | **built** for the bias chain: 3 mirror stages from ibias to the N starve devices and 4 to the P (were 5 and 6), the fixed unit's reference at gm/I 7 to 10, the side diodes six instances each; bench/blocks/ring_seeds.sp (tt, band 8, mid-rail, 20 fixed seeds, mm = 1): before, one seed below 0.6 GHz and the rest 0.73 to 6.85 GHz (sigma 1.90 GHz); after, all 20 from 2.96 to 5.78 GHz (mean 4.01, sigma 0.66 GHz, 16%); left: the ring's own starve devices (single 12-fin instances, RV-5) and three single bias devices in weak inversion; the phases bench **built**: 2 untuned seeds of 20 at tt, 0 at ss, 1 at ff with the product's ring (design runs, machine loaded), the fast ones from the bias chain's own mismatch; at ff seeds 5 and 12 find no operating point (cause not found: Design failures, Simulator and benches), so the bench exits 1 there; since issue 16 (the bias chain, the V-to-I and the ring in units) no untuned seed at tt, ss or ff, and every ff seed has its operating point (sign-off runs of 31f585b (design) and f329e67 (CI)) |
| RV-12 | neither README command works on a fresh machine | tests/test_deps.py (every import listed in requirements.txt; `make lock` and `make test` depend on `make deps`; .ci/run installs through make), and a run of `make deps` into a fresh Python with numpy only and an empty HOME | **shown**: in a fresh venv (numpy only, HOME empty) `make deps` installed scipy, control, matplotlib and pytest and imported all five, in 20 s |
| case 2 | lock judged by count alone stays high while slipping (second review of the plan) | logic bench case slip_0p3pct (a band 0.3% short, vctrl at its limit, slipping a cycle every few hundred); planted fault logic_lock_by_count (lock on the count alone) | **shown** in the logic bench: lock never rises; the fault is caught (lock held for 58,179 cycles with vctrl at the rail). The logic reads pd_wide, a window flop beside the detector, added to the plan's ports (rtl/README.md); that flop is built in transistors (ip/pdwide.sp; its threshold's spread and hysteresis pending, pdwide-open) |

## Review of the corners work (RV-13 to RV-20)

The findings of the review held on the corners work (design review, "Review of the corners
work"), entered as each is worked.

| # | finding | test or run that shows it | state |
|---|---|---|---|
| RV-13 | averaging is tied to instances (the unit rule, architecture, Conventions) | design deck bench/blocks/unit_rule.sp with its driver: one instance of m = 10 drawing 15 mV / sqrt(10) against ten separate instances of 15 mV each, (a) on a mirror like the pump's NMOS sink (ten self-cascode units, DC current and noise current at 1 MHz by .noise) and (b) on one ring stage with its loads (both starve devices as ten 1-fin units; delay vdd/2 to vdd/2), seeds 1 to 100; tests/test_unit_rule.py; the loop deck's instance count | the rule **shown** (`python3 bench/blocks/unit_rule.py tt`, which runs `bench/blocks/run.sh bench/blocks/unit_rule.sp tt`; commit 7e2e299; 621 s wall, 618 s CPU): sigma of the m = 10 form and of the separate form, and their ratio: mirror DC current 4.029 and 3.915 uA, **1.029** (means 49.80 and 50.10 uA, nominal 49.96); noise current at 1 MHz 0.354 and 0.356 pA/rtHz, **0.994** (means 8.98 and 8.85, nominal 9.02); stage delay, mean of both edges, 1.132 and 1.186 ps, **0.954** (means 27.58 and 27.40 ps, nominal 27.58); its rising edge 1.877 and 1.823 ps, 1.029, its falling edge 1.551 and 1.709 ps, 0.908: every ratio inside 0.82 to 1.22, the 95% band of two sigmas of 100 seeds each when the spreads are equal; at mm = 0 the two forms agree (DC to 1.2e-7, noise to 1.1e-9, both delays exactly); each seed draws its own part (100 distinct a form) and seed 1 drawn again repeats it. The unit rule **built** in the product (commits b31c5d3 to e2b1cb2): the pump's four ten-unit stacks each two instances of m = 10, its ib diode m = 2 (ip/cp.sp); the V-to-I's input diode, its copy and nm's diode m = 2, its side diodes m = 6 (ip/vtoi.sp); divload one inverter of m = 2 (ip/divload.sp). One bosring_core: **414 instances before, 319 after** (cp 102 to 28, vtoi 67 to 54, four divloads 16 to 8): the loop bench's 385 ns come to 122,815 instance-ns (were 159,390; RV-20's 100,000 for the slower machine not yet met); the pump bench's loop deck 192 to 118, its part deck 184 to 110; the ring deck 204 to 183. Pump bench, tt, 25 C (`signoff sim signoff/bosring.toml pump --corner tt --at temp=25`, commit 1807e36 before, aeafd80 after, run side by side): every nominal figure the same to its printed digits (window mismatch 2.92%, Icp 47.49 uA, reset pulse 34.13 ps, static error 3.17 ps low end and -0.494 ps high end, spur -111.46 and -111.45 dBc from V1 0.652 and 0.653 uV); the seeds' figures differ, their draws made differently (spe_seeds 11.027 and 11.818 ps, mismatch sigma 12.1 and 15.29%, 20 seeds); 615 s wall and 612 s CPU before, 374 and 372 after. Ring bench, tt, 25 C, after: every figure as before (f_low 2.9622 GHz, f_high 6.6225, overlap 9.711%, steps 3.68 and 1.244%, Kvco/f 0.4259 to 0.4688 per volt, monotonic), every band within 1.8 ppm; 549 s wall and 528 s CPU, against 601 and 576 before (commit 1807e36, run beside it). The ring with its power in units (issue 16) **built** in the product (branch ring16, d73240b, merged with the lane buffers' input stage at 12/15 units, commit 31f585b): every device of the ring, the V-to-I, the bias and the ten buffers one instance of m one-fin units (the ring 34 instances as before; its starve devices 150 P and 120 N units at gm/I 8.2 and 7.4 per volt at tt, 6.3 and 6.4 at ss, 9.7 and 8.2 at ff, -40 C, bench/blocks/vtoi_noise.sp). Power by block at tt, 4.000 GHz (`python3 bench/blocks/power.py tt` on 31f585b, docs/power.md): ring **1.318 mW** (was 0.030), buffers 0.404, V-to-I 0.782 and bias 0.020 (**0.802**, was 2.95), whole core 2.657 mW (was 3.432). Phases bench in the sign-off run of f329e67 (.ci/run in a clean clone, 2026-12-23; the same figures in the design run of 31f585b): spacing 1.50 ps at tt, 1.47 at ss, 1.83 at ff; duty 46.9 to 49.2% (tt), 47.6 to 49.3% (ss), 46.5 to 49.0% (ff); no untuned seed (first ring: 34.8, 23.1 and 45.5 ps, duty 34.2 to 65.6%). One buffer's delay sigma 0.21/0.23 ps at tt (rising/falling), 0.22/0.26 at ss, 0.20/0.21 at ff (bench/blocks/phase_buf_sigma.sp, 40 buffers, seed 7; the first buffers 0.79/0.99 at tt). The V-to-I's noise 1.77 ps at ss against the plan's 1 ps (pending review-case-3). The first merge was held back because the whole-core decks at ff, -40 C stopped with Timestep too small at the 1.97 ps step: the cause was the buffers' input stage at 24/30 units (fanout 1, edges of about 2 ps at ff, -40 C), fixed at 12/15 (Design failures, Ring and V-to-I) |
| RV-14 | the loop from reset no longer shows lock at typical: ALIGN released the divider on a running ring | loop bench at three corners (bench/pll.py loop: the whole core with the logic in Verilator through d_cosim, from reset: FORCE, ALIGN, ACQUIRE, the logic's lock flag); the model's DR-4 assertion on ALIGN's release; logic bench checks that ALIGN holds ring, divider, detector and pump and releases them on one edge | **shown**: rtl/seq.sv stops the ring in ALIGN and releases ring_en, div_rst, pfd_rst and cp_en on one reference edge into ACQUIRE (commit ceda669); ACQUIRE's first window begins one cycle after the release (a window begun on it counted 31 of 32, and 30 at ff, and the lock flag came a window late: Design failures, Logic and models); the first comparison after a restart is e0 = Tcq + d_en + 5 td + d_buf + t_div - T, which the faster divider (t_div 49.0, 70.4, 35.4 ps at tt, ss, ff, was 83.2, 124.8, 57.8: bench/blocks/div16_delay.sp) and the ring's en buffer (16 ps at tt: bench/blocks/ring_restart.sp) centre: loop bench at commit ed9801e's circuits (`signoff sim` of the loop at each corner with patience 3, the machine loaded, design runs; the model from the deck's own start sets the deck's stop time): tt e0 -4.8 ps, phase_locked 1 and the lock flag 1 (locked), lock_time 4 ns, deck 352 ns; ss e0 +18.6 ps, locked, 32 ns, 370 ns; ff e0 -26.2 ps, locked, 24 ns, 347 ns (before the en buffer: ff -40.9 ps overshot to +11.2 ps and missed by 13 cycles); the lock flag 276 ns after ACQUIRE at all three; power_mw 3.3145 at tt; static_phase_error **not shown**: the window's halves differ by 2.52 (tt), 0.91 (ss) and 4.77 ps (ff), the restart's kick still decaying through the zero's R1 C1 tail (pending, static_phase_error); the model's DR-4 assertion judges ALIGN's release (model/checks.sv: aligns, align_first_error_ps, 59.6 ps at tt, 25 C, under a ring period); logic bench 57 cases pass; in the sign-off run of 6693895 (.ci/run in a clean clone, 2026-12-22, the controls' edges ramped as the logic's others, commit 35a8a8f): locked at every corner, first comparison +9.76 ps at tt (model 6.82), +33.17 at ss (30.48), -12.01 at ff (-14.57), within 10 ps from 44, 40 and 8 ns after ACQUIRE, the lock flag 276 ns after it at all three, power_mw 3.3145 at tt; static_phase_error still **not shown**: halves 2.61 and 1.11 ps (tt), -3.81 and -1.98 (ss), 5.39 and 1.96 (ff) |
| RV-15 | the static error passes 8 ps at the window ends at ss, unseen | pump bench: the locked offset by charge (the part deck's net charge into vctrl over one reference cycle, ref and fb rising together, over Icp) at 0.20 V and vdd - 0.20 V, every corner and temperature, nominal (static_error_window_ends_ps) and over the 20 seeds (locked_offset_seeds_ps); the project row static_error_window_ends <= 8 ps | **measured and gated, not met** (commit c5bf401 on the pump of 6693895: design runs of the pump bench, `signoff sim signoff/bosring.toml pump --corner C --at temp=T`, at tt 25 C, ss -40, 25 and 125 C and ff 25 C, of its part deck alone at the other four points): the worse end 6.56 to 7.19 ps at -40 C and at tt and ff, 25 C; 8.14 ps at ss, 25 C; 8.82, 10.51 and 9.33 ps at 125 C (tt, ss, ff), where the crossing estimate gave about 2 to 3 ps: the finding **shown** (it gave 7.7 and 9.6 ps at ss). Complementary switches tried three ways and not kept (Design failures, Pump side: 24 P + 32 N gave 3.40 ps at tt, 25 C but 11.41 at ss, 125 C and passed vdum's error to vctrl, seeds to 200 ps); with the OTA of RV-16, in the sign-off run of c30b9b6 (.ci/run in a clean clone, 2026-12-22): 5.05 to 7.53 ps at eight of the nine points and 8.11 ps at ss, 125 C (-6.60 at 0.20 V, +8.11 at the top), the row's only miss; the complementary switches with that OTA, 7.14 ps there but the seeds' locked offsets 44.4 against 26.0 ps, not kept; then the PMOS mirror units at 6 fins (commit b86c5b9, lower Vdsat at the top of the window): 4.70 to 7.03 ps at all nine points (design runs of the pump bench), the row **met**, the same figures in the sign-off run of 7a2ade9 (.ci/run in a clean clone, 2026-12-22); the plan's 4 ps not (pending pump-spe-ss) |
| RV-16 | the OTA cannot carry the pump's DC mismatch current | bench/blocks/ota.sp loaded with +15, 0 and -15 uA into vdum at 0.20 V, vdd/2 and vdd - 0.20 V, every corner and temperature; a 50 uA, 50 ps pump step on Cdum; the pump bench before and after | **shown** (commits 1fea8a0 and dd26027, `bench/blocks/run.sh bench/blocks/ota.sp C` at tt, ss, ff and at -40 and 125 C each): worst vdum - vctrl at +-15 uA 1.63 mV (tt), 2.80 (ss), 1.47 (ff), 2.8 mV or less at every corner and temperature (the OTA before: 464, 394, 539 mV); unloaded 1.4 mV or less (was 2.4 to 4.0); the pump step back within 1 mV in 0.12 to 0.28 ns; supply 70 uA at tt (was 28); 31 transistors (was 30) with a Miller capacitor and its resistor. Pump bench at tt 25 C and ss 125 C before and after: every figure within 0.2 ps, 0.2 uA or 0.2% but the spur (-111.07 to -112.02 dBc at tt), the seeds' estimate (13.48 to 14.28 ps at ss) and the leakage at en = 0 (0.205 to 1.677 nA at ss, under the plan's 2 nA: the open switch now sees the vdum switch's own drop); a first two-stage form missed at 125 C (Design failures, Pump side). Left: the OTA's random offset under mismatch, 23 to 36 mV sigma over 20 seeds at tt, before and after |
| RV-17 | a lost reference drains the filter before the watchdog acts | a transistor deck of the detector, pump and filter with the reference stopped while locked (bench/holdover.py, bench/holdover.sp), the project's row holdover_droop <= 10 mV; the model's holdover figure | **built** (commits 87a3ce9 to a34a57d, merged in 1de0445): ip/reflost.sp, a static master-slave flop of 27 instances beside the detector, samples dn at fb's falling edge while lock is high and, finding it high, raises ref_lost and opens the pump (the pump's en is its en_cp = cp_en AND NOT ref_lost); lock low clears it. The logic takes ref_lost through two fb flops into the watchdog, which clears lock and cp_en at once and sets STATUS.ref_lost (rtl/ref_watch.sv, commit 4a86ee6). Design runs, `signoff sim build/design.toml holdover --corner C` on 87a3ce9: droop 4.09 mV at tt, 3.50 at ss, 5.15 at ff, the pump open 2.05 to 2.13 ns after the missing edge's due time, no false trip over nine locked cycles; 5.83 mV at ff with a 220 MHz reference (a copy of the deck through bench/blocks/run.sh). Its load on the detector (bench/blocks/reflost_skew.sp): up/upb +0.14 to +0.28 ps, dn/dnb -0.04 to +0.11 ps, the pump's charge a cycle under 0.01 fC. Sampling at fb's rising edge, as the plan words it, drained 10.06 mV at ff in an earlier cut (Design failures, Pump side; pending plan-rv17-edge). Planted fault reflost_no_gate (en_cp = cp_en whatever ref_lost): 283 mV at tt, the row missed (a copy of 1de0445). Model bench (model/reflost.sv), `signoff sim build/design.toml model --corner tt` on fff911e: holdover droop 2.24 mV in the model, the first comparison after the return 13.7 ps (337 ps at ff with the watchdog alone). Logic bench dr6_ref_lost: the pump open 5.2 ns after the reference stops, cp_en and lock low after 16.2 ns; in the sign-off run of f9df911 (.ci/run in a clean clone, 2026-12-22): holdover_droop 4.09 / 3.50 / 5.15 mV at tt / ss / ff, the fault reflost_no_gate caught, the model's first comparison after the return 12.8 to 29.5 ps over every corner and temperature |
| RV-18 | after power-up the search runs on a V-to-I that is still off | a V-to-I start deck from power-up (bench/blocks/vtoi_start.sp); the model's cold lock from power-up | **built** (commits 481ed0a to 3a13df4, merged in fff911e): ip/vtoi.sp's port fast closes a transmission gate across each gate filter's resistor, and a diode from ib into nm moves Cf1's charge into Cf2; the copy diodes NPc and NNm are 16 units (were 2) so that gn charges fast, and Cf1 and Cf2 are 15 and 47 pF (were 100; 8 instances more). A switched replica of nm's branch was tried first and dropped: over 8 seeds at tt it left the P side -7.9 to +11.7% at release, frozen for hundreds of us (Design failures, Ring and V-to-I). The logic drives fast from its own flop vtoi_fast, high in RESET and FORCE (force_mid stays on through SEARCH, which needs vctrl at mid-rail; pending plan-fast-port). Design runs, `bench/blocks/run.sh bench/blocks/vtoi_start.sp C` (fast released at 1.07 us, FORCE at 280 MHz): each side within 1% (N / P) from 0.37 / 0.46 us at tt, 0.56 / 0.72 at ss 125 C, 0.55 / 0.72 at ss -40 C, 0.22 / 0.28 at ff -40 C, 0.23 / 0.28 at ff 125 C; the error after release at most +0.30% (the leakage offset across Rf that the shorted filters remove), over 8 seeds at each point (bench/blocks/vtoi_start_seeds.sp) +0.07 to +0.35%; with fast = 0 the side currents within 0.054% of before; V-to-I noise at ss 0.97 ps (bench/blocks/vtoi_noise.sp, was 0.89); power 2.99 mW with the bias (was 2.90); the ring bench's rows at tt within 0.04%. Model bench (model/vtoi.sv fitted by bench/model/vtoi_start.sp), `signoff sim build/design.toml model --corner tt` on fff911e: cold lock from power-up 7.28 us at tt, 25 C (8.28 at -40 and 125 C), the V-to-I 99.999% settled when the search starts, no assertion; logic bench cases rv18_cold_250 and rv18_cold_280; in the sign-off run of f9df911: cold lock from power-up 7.1 to 9.0 us at every corner and temperature, no assertion fired. The whole-core decks hold the core's fast low (bench/cosim/core.sp: their 4-cycle FORCE is far shorter than the fast start's settling; pending vtoi-fast-short-pulse) |
| RV-19 | registers written while a count runs break the search and the lock window | logic bench cases rv19_w_write_early, _middle, _last, _end, _wake (W written into a running window), rv19_m_write_early, _middle, _last (M into a search's trials), rv19_k_write_early, _middle, _last (LOCK into an acquisition begun with K = 3), rv19_thr_write_early, _middle, _last (the fail threshold into a search), rv19_thr_floor_m64 (threshold 1 written at M = 64, the target midway between bands) | **shown** in the logic bench (`bench/logic/run.sh`, commits 1d3db68 to 1eb5733, merged with the ALIGN change): a window latches its length when it starts (rtl/lock_detect.sv), a search latches M and the fail threshold (rtl/band_search.sv), an acquisition latches W, K and Tacq (rtl/seq.sv), so a write lands on the next window, search or acquisition; the fail threshold's floor is ceil(256 (2% + 1/M)): 10 at M = 64, 8 at 128, 7 at 256 (rtl/regs.sv; the default 10 passes at every M). Against the previous logic the new cases fail as the review found (a 2080-cycle window and lock lost; band 3 kept for 7 and FAIL; the acquisition failed at once); with the new logic all 57 cases pass (failures = 0, short_band_flagged = 2, short_band_false_locks = 0, 156 s); lint -Wall clean, Yosys finds no latch, 300 flops (277 before); the outputs of the 42 earlier cases and of the transistor decks' register writes (bench/cosim/cfg_loader.sv) cycle for cycle the same |
| RV-20 | the sign-off does not fit CI on the slower machine (the loop runs past their 45 minutes) | every bench's wall_s and cpu_s in CI's printout; instances and instance-ns printed by the loop, step and wake benches | **cut, not yet shown on the slower machine**: the unit rule (RV-13) took one core from 414 to 321 instances (319, then the divider -2 and the ring's en buffer +4); the loop deck's length is set from the model's own way into lock from the deck's start (347 to 375 ns, was 385), the open-loop run 13 ns (was 22), the pump bench nine runs (was twelve; every pump row stands at three temperatures), the model bench's CPU 401 to 419 s with the jitter estimate (was 653 to 812) on the slower machine: loop 111,387 to 120,375 instance-ns (was 159,390 at ff), step 122,465, wake 99,032. The step at 3 ps (the review's part 4) was tried and **rejected**: the wake at tt moved its model agreement from 13.74% (1.97 ps) to 20.68% (2.97 ps), past the 1% the review allows and past the row's 20%, and a step run at 2.97 ps had not finished after 135 minutes (design runs, tt; Design failures, Simulator and benches), so the decks keep 1.97 ps. Limits set from the slower machine's quiet times: loop, step and wake 60 minutes, ring 15, drift 10, logic 6, pump 11, phases 33, model 16, flow 30 (signoff/bosring.toml, with each measurement beside it). Sign-off run of 6693895 (.ci/run in a clean clone, 2026-12-22, this session's machine, the faster kind: the ring at tt, 25 C 196 s beside seven other jobs): whole .ci/run 45 minutes (spec 2552 s), loop 1169 to 1252 s, step 1142 to 1261 s, wake 872 to 983 s, ring 177 to 229 s, pump 184 to 213 s, phases 473 to 582 s, model 110 to 240 s, drift 125 to 149 s, logic 76 s, flow 540 s: every run within two-thirds of its limit there; the sum of its runs' wall times 18,153 s (loop, step and wake 10,033 s of it). CI's run of 92b429f (before the inverted controls' ramp; the machine CI gave it): 83 minutes, step 2041 to 2313 s, wake 1670 to 2002 s, phases 759 to 905 s, ring 283 to 365 s, pump 281 to 332 s, model 172 to 307 s, all within two-thirds. On the slower machine the design runs at tt (about eight jobs beside them) gave loop 2292 to 2457 s and step 2354 s, at two-thirds of 60 minutes (2400 s) or up to 57 s past it: pending, loop-step-cpu. The 40% cut of the whole sign-off's CPU against the review's figures is not shown on that machine (none in this session). Sign-off run of c30b9b6 (the OTA of RV-16, 322 instances; same machine kind): whole .ci/run 44 minutes (spec 2373 s), loop 1008 to 1104 s, step 972 to 1151 s, wake 827 to 966 s, ring 188 to 265 s, pump 164 to 177 s, phases 381 to 470 s, model 105 to 203 s, flow 564 s; and of 7a2ade9 (the pump's PMOS units at 6 fins; the last run of the day): whole .ci/run 47 minutes (spec 2663 s), loop 1167 to 1273 s, step 1158 to 1283 s, wake 945 to 1019 s, ring 223 to 286 s, pump 194 to 216 s, phases 464 to 573 s, model 106 to 233 s, flow 540 s: every run within two-thirds of its limit on this machine; sign-off run of f329e67 (the ring in units, issue 16; .ci/run in a clean clone, 2026-12-23, this faster machine, other simulations beside it for its first ten minutes): whole .ci/run 53 minutes (spec 2953 s), loop 1160 to 1288 s, step 1143 to 1384 s, wake 933 to 1112 s, ring 262 to 475 s, pump 179 to 218 s, phases 371 to 438 s, model 118 to 316 s, drift 113 to 124 s, holdover 72 to 76 s, logic 70 s, flow 535 s: every run within two-thirds of its limit |

## Review of the ring in units and of the plan's amendments (RV-21 to RV-30)

| # | finding | test or run that shows it | state |
|---|---|---|---|
| RV-21 | a reset while asleep wakes on the reset band with no search, on a V-to-I that never settled | logic bench cases (reset while asleep, then a wake with and without a band written; a reset with sleep held one cycle); the V-to-I start deck with the shortest fast | **pending**: the logic's repair is not built (signoff/pending, vtoi-fast-short-pulse) |
| RV-22 | the lost-reference flop is benched on a 50% fb that the divider does not give | the holdover bench driven by the divider's own fb, its trip margin printed | **pending** |
| RV-23 | the fail threshold fails the nearest band at ff, -40 C on a part that locks | the model bench's cold lock at 220 MHz, ff, -40 C, reset held 10, 11 and 12 cycles | **pending** |
| RV-24 | legal LOCK values make a healthy loop fail | logic bench cases at the LOCK extremes | **pending** |
| RV-25 | the loop-class decks have no margin on the slower machine | the static phase error from the settle bench, so that the loop bench's from-reset deck stays at its least length (340 to 375 ns, set by the lock flag and 64 cycles within 10 ps); CI's wall times | **shown for the static error, not for the slower machine's margin**: the static phase error is the settle bench's (RV-29 below); the loop, step and wake decks did not grow (signoff/pending, loop-step-cpu) |
| RV-26 | a monitor that trips at the window's edge spends the drift budget twice | the window monitor's deck over corners, temperatures and 20 seeds; a model case at band 0, ff, -40 C near the window's edge | **pending**: no window monitor is built |
| RV-27 | the monitor's hysteresis latches lock off after a normal sleep | a model wake with the lock point 5 mV inside the window and 25 mV of droop | **pending** |
| RV-28 | no single temperature part meets the drift | the drift bench at every corner, over temperature and over vdd | **pending** (signoff/pending, fixed_code_drift) |
| RV-29 | the settling run does not fit in the loop bench's time | a bench of its own, settle (bench/settle.py), at every corner: instances and simulated ns printed, its own limit | **shown** in the sign-off run of adb065d (.ci/run in a clean clone, 2026-12-23, 50 minutes): 234 instances, 534.5, 482.5 and 462.5 ns simulated at tt, ss and ff (108,000 to 125,000 instance-ns), 561, 510 and 489 s wall of the bench's 45 minutes on the faster machine; static phase error 0.164 ps at tt, 1.296 at ss, 0.023 at ff (halves -0.272 and -0.057 ps at tt, -1.438 and -1.154 at ss, -0.078 and 0.032 at ff); in design runs on 95cf703 the same at tt and ff and 1.228 ps at ss (its checks every 16 cycles, not 8). The step's bias, as RV-3 asks of a new deck: at tt with a 1 ps step the same 64 cycles read -0.328 ps against -0.235 at 1.97 ps (0.09 ps apart). The loop bench at tt in the same sign-off run: halves -0.649 and -0.753 ps, 0.701 ps, 0.54 ps from the settling run, within the 1 ps the two runs must agree by; at ss and ff its window has not settled (-4.709 and -2.841, 1.628 and 0.429 ps), as before; sign_right 1 at every corner (10 of its first comparisons checked). count_right read 0 at ss and ff there: its window's bounds were its reference edges, so an fb edge a few ps early fell out; now counted from half a period before each edge: count_right 1 at ss in a design run of c9f1931 (`signoff sim signoff/bosring.toml loop --corner ss`: 64 fb edges, a 379 ns deck where the model's way into lock, read with 1 ps of allowance, had set 453 ns in the sign-off run; locked with 71 cycles within 10 ps; 1168 s). fb reaches the detector in 10.80 ps (20-80%) against the transistor divider's 11.24 at tt (17.49 and 18.20 at ss, 7.09 and 7.38 at ff); at the detector's 0.07 ps a ps of fb edge (ip/div16.sp) that is under 0.05 ps |
| RV-30 | a flag "sticky until read" has no read to clear it | a logic bench case with a monitor event while the host holds STATUS's address | **pending** |
| crossings | each block's shortest bench at slow and cold, fast and hot at low supply, and passives against transistors | `make crossings` (bench/crossings.py), its table docs/crossings.md | **run** (`make crossings` on 09f2ccd, 15.2 minutes): 130 figures over 44 runs, 13 missed, every bench ran to its end. The ring's range rows, the holdover droop, the pump's currents, the OTA, phase_buf and div16 are met at all four points. Missed, each on the pending list with its reason: the window flop's threshold at both passives' crossings (142.5 and 260 ps against 150 to 250; crossing-pdwide), the detector's up/upb skew at ss, -40 C and its reset pulse at ff with R and C at 1.2 (crossing-pfd), vmid's preset at ff with R and C at 1.2 (+5.2 mV against 5; vmid-preset-time), divload's charge against the divider's at every point (1.29 to 1.34; divload-charge). The vmid, div16 and divload design decks were mended to run where their operating point had failed |

## DR-1: the ring bench's band figures

From `signoff run signoff/bosring.toml` on commit 31f585b (2026-12-22; the ring with its power in
units, issue 16, and the lane buffers' input stage at 12/15 units; the ring bench at two periods a
point and a 2 ps step), the run that README's results name. f_low is band 0 at vctrl = 0.20 V,
f_high band 31 at vdd - 0.20 V; steps are of f at mid-rail between adjacent bands; wall s is the
bench's own wall time in that run (the machine shared with a second whole run beside it).

| corner, temp | f_low GHz | f_high GHz | least overlap % | largest step % | least step % | Kvco/f per volt | monotonic | wall s |
|---|---|---|---|---|---|---|---|---|
| tt, -40 C | 3.219 | 6.796 | 10.6 | 3.27 | 1.24 | 0.439 to 0.489 | 1 | 255 |
| tt, 25 C | 3.146 | 6.525 | 9.9 | 3.28 | 1.17 | 0.418 to 0.455 | 1 | 250 |
| tt, 125 C | 2.997 | 6.009 | 8.6 | 3.26 | 1.11 | 0.359 to 0.401 | 1 | 233 |
| ss, -40 C | 3.011 | 6.092 | 9.1 | 3.13 | 1.18 | 0.441 to 0.489 | 1 | 249 |
| ss, 25 C | 2.914 | 5.818 | 8.6 | 3.17 | 1.13 | 0.425 to 0.460 | 1 | 240 |
| ss, 125 C | 2.752 | 5.339 | 7.6 | 3.16 | 1.05 | 0.362 to 0.410 | 1 | 227 |
| ff, -40 C | 3.410 | 7.429 | 12.0 | 3.36 | 1.28 | 0.432 to 0.482 | 1 | 265 |
| ff, 25 C | 3.363 | 7.167 | 11.1 | 3.35 | 1.22 | 0.408 to 0.446 | 1 | 255 |
| ff, 125 C | 3.233 | 6.631 | 9.7 | 3.32 | 1.10 | 0.353 to 0.391 | 1 | 401 |

The range and overlap rows are met at every corner and temperature (the nearest, range_low at ff,
-40 C: 3.410 GHz against 3.52), every step lies within 1.05 to 3.36% (the plan's 4%), Kvco/f
within 0.353 to 0.489 per volt (the plan's 0.32 to 0.6) and the bands are monotonic everywhere
(RV-7). The first ring's figures (single 12-fin starve devices; sign-off run of 4808c98,
2026-12-21: f_low 2.584 to 3.190 GHz, f_high 5.425 to 7.516, steps 1.13 to 3.78%, Kvco/f 0.379 to
0.487) and the first V-to-I's (2026-12-20: Kvco/f 0.16 to 0.73 per volt, a -2.0% step at ss,
-40 C) are in this page's history.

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

**The step on a locked loop (RV-3).** The loop bench at tt from its start near lock, commit
0b072bb (the detector before its input buffers), at 1, 2 and 3 ps, each run's own band search
and open-loop run (so each starts from its own v_lock), 200 ns of closed loop:
`LOOP_TSTEP=2e-12 LOOP_TRUN=200e-9 signoff sim signoff/bosring.toml loop --corner tt --out ...`
(likewise 3e-12). 200 ns holds 50 reference cycles, not the 64 the bench needs, so the bench
printed no figure and exited 1; the figures below come from each run's own loop.dat through
bench/pll.py's edge and pairing functions, over the last 32 and 48 cycles. The 1 ps run passed
the bench's 45 minutes under signoff and was ended; it was run again as `LOOP_TSTEP=1e-12
LOOP_TRUN=200e-9 python3 bench/pll.py loop` with that run's header, netlist and start-up file
(SIGNOFF_HEADER, SIGNOFF_NETLIST, SPICE_USERINIT_DIR, SIGNOFF_VDD=0.7). The machine ran 10 to 11
jobs on 8 cores, so the times are high against DR-8's.

| step | closed-loop wall s (204.55 ns) | s a simulated us | mean e, last 32 cycles (halves) | last 48 (halves) | minus the 1 ps run, last 48, mean / largest cycle |
|---|---|---|---|---|---|
| 1 ps | 2140 | 10460 | -1.877 ps (-1.925, -1.829) | -1.657 (-1.457, -1.856) | - |
| 2 ps | 1410 | 6893 | -1.779 ps (-1.825, -1.733) | -1.543 (-1.323, -1.762) | 0.114 / 0.204 ps |
| 3 ps | 1169 | 5714 | -1.203 ps (-1.275, -1.131) | -1.116 (-1.063, -1.168) | 0.541 / 0.716 ps |

2 ps keeps the static error within 0.1 ps of the 1 ps run (within 0.3 ps, RV-3); 3 ps does not
(0.67 ps over the last 32 cycles). The 48-cycle halves are 0.4 ps apart in every run (the loop's
slow tail from the start, figures still moving), the 32-cycle halves within 0.1 ps.

**What a loop run costs.** 4.2 ks a simulated us at 2 ps (runs sharing the machine; 4.7 ks in a
20 ns run). This issue's deck is 640 ns (40 ns of force, some 300 ns to lock, 64 locked cycles):
in the CI run of 2026-12-20 the tt loop took 1940 s and the ss loop 1872 s (2.9 ks a simulated us, band search included, beside the drift and ring benches), within the bench's 60 minutes; the ring bench took 1230 to 1570 s a corner and temperature, the drift bench 470 to 520 s. The tt loop had not held lock for 64 cycles by 640 ns; 900 ns (about 45 minutes) is the next run.

**The loop bench from a start near lock** (`signoff sim signoff/bosring.toml loop --corner tt`,
2026-12-20, with three to four other jobs on the machine): 256 instances plus the logic's 2 fF
on fb; the band search and the band's gain, seven ring-deck runs (95 s); a 22 ns open-loop run of
the core (84 s); 304.5 ns of closed loop at 2 ps (873 s, 2.87 ks a simulated us); 1052 s in all,
against the bench's 45 minutes. The three corners run side by side, one core each, so the loop
bench costs about 18 minutes of CI's wall time. Its figures at tt: phase_locked 1 from the first
comparison (0.3 ps), static_phase_error_ps 4.20 (halves 4.31 and 4.10 ps), power_mw 0.554.
In CI (.ci/run in a clean clone of e184f5b, 2026-12-21, every bench side by side on 8 cores) the
loop bench took 1101 s at tt, 1094 s at ss and 1253 s at ff, the ring bench 359 to 412 s a
corner and temperature, the drift bench 227 to 242 s and the logic bench 90 s; the whole .ci/run
32 minutes.

**After issue 8** (the sign-off run of ffdef2d in .ci/run, a clean clone, 2026-12-21, 8 cores):
the loop, step and wake decks hold 414 instances (the 382 of issue 7, the window flop's 24, the
detector's input buffers' 8) with the logic in Verilator through d_cosim, at a 1.97 ps maximum
step. Each run, its band search on the ring deck, its block fit and its deck (wall s): loop 2566
(tt), 2448 (ss), ended at 45 minutes (ff); step 2379, 2266, 2691; wake 2013, 1887, 1957; the
decks ran at 5.9 to 6.6 ks a simulated us beside seven other jobs (4.0 to 5.0 in the design runs
beside fewer). The loop and step runs at ff came to 45 minutes, their least length being fixed
(the logic's 26 cycles to ACQUIRE and 64 cycles of window; the step's settled start and its
response): the whole .ci/run took 97.5 minutes (its spec check 5672 s).

**The band search on transistors (`make search`, once at tt, not in CI).** The loop bench's deck
with the logic searching on its own (bench/cosim/bosring_search.sv: the host writes no band;
M = 64, TBAND = 4 cycles, the shortest the registers allow), from reset with force_mid on, 1.9 us
simulated at a 2 ps step (the deck of commit 85c96cb: 382 instances, before the window flop and
the detector's input buffers; pd_wide tied low): the search kept **band 7**, the band the loop
bench's own ring-deck search keeps at tt, and ALIGN came at **1520.5 ns**; the run ended 380 ns
into ACQUIRE, before the logic's lock. 10457 s of wall time for the deck (5.5 ks a simulated us,
the machine shared with four to ten other jobs), 8956 s of CPU, 10478 s in all
(build/search.log of that run).

**After issue 7** (the sign-off run of 4808c98 in .ci/run, 2026-12-21): the loop deck holds 382
instances (bias 6, pfd 38, cp 102, ota 30, vmid 8, vtoi 67, ring 30, ten phase_buf 40, div16 45,
four divload 16): 382 x 326.5 ns = 125,000 instance-ns against the plan's 150,000. The loop bench
took 1673 s at tt, 1489 s at ss and 1834 s at ff (4.4 to 5.6 ks a simulated us, eight jobs side
by side), within its 45 minutes. The new benches: pump 284 to 332 s a run (12 runs: each corner's
own and its three temperatures); model 206 to 675 s (cpu_s the same): the four runs with the
jitter estimate took 395 to 675 s, and one of them (ff, -40 C, the corner's own temperature
run a second time under the relock row) passed the plan's 10 minutes of one core on the loaded
machine: 672 s of CPU, against 434 s for the same work in the corner's own run (ss, 125 C: 579
against 393 s). The whole .ci/run took 44 minutes.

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

## Second review of the plan: cases that held

Cases from the second review of the plan (read from the plan and the specification, nothing
simulated then), each checked here with the shortest simulation that shows it. Only the cases
that held for the plan are entered. The project's own review table, finding by finding, is
at the top of this page.

### 1. A band kept over temperature runs out of control window

The band is searched once, at power-up, and kept. The plan leaves 45 mV (1.4% of frequency) of
the half-window for drift, and no block limits how far a fixed band moves with temperature.
Shown by bench/drift.py (in `signoff run signoff/bosring.toml`, 2026-12-20): at each corner's
process and supply the band is searched at -40 or 125 C, as the logic does, for 3.52, 4.0 and
4.48 GHz, then kept at the other extreme, where the vctrl that holds the target is found from
the ring bench's f(vctrl). Margin to the window (negative: outside it):

- tt: searched at -40 C, kept at 125 C: -43, -43, -32 mV; searched at 125 C, kept at -40 C:
  +2, -25, -17 mV.
- ss: -43, -289, -757 mV; +49, -124, -186 mV.
- ff: -87, -85, -75 mV; -36, -49, -31 mV.

The ring, starved lightly and biased from a V-to-I whose slvt device follows temperature, moves
by some 5% (tt, ff) to 13% (ss) at a fixed band between -40 and 125 C, against the 1.4% the plan
leaves. The case holds; it stays open on the pending list with the row's figure.

The case is kept as a row of the project's own configuration: `fixed_code_drift`
(`drift.window_margin_mv >= 0`, bench/drift.py): at every corner the band is searched at one
temperature extreme for 3.52, 4.0 and 4.48 GHz and kept, and at the other extreme the vctrl that
holds the target must lie inside 0.20 V .. vdd - 0.20 V.

### 2. Lock judged by count alone stays high while the loop slips

With W = 256 and a band whose top is 0.3% short of the target, each window counts 255 or 256 fb
edges, so `|count - W| <= 1` holds in every window while the phase slips a whole reference
cycle about every 333 cycles. After a wake, one window of 64 accepts 1.5% and raises lock at
0.3 us, before the plan's own 0.8 us of settling. This holds by the plan's arithmetic; nothing
could be simulated, as the logic is not built. The rule is now in the logic's description
(rtl/README.md): lock also needs every detector pulse in the window under 200 ps, and after a
wake lock waits out the 0.8 us settling; the case stands on the pending list until the logic and
its bench exist.

### 3. Bias and V-to-I noise is left out of the jitter budget

The ring's current is mirrored from the 10 uA reference through the bias block and the V-to-I;
every device on that path adds current noise that the ring turns into frequency noise, and the
plan's budget counts only the ring, the pump and the filter.

Shown at ss (125 C) by bench/blocks/vtoi_noise.sp, a .noise run of bias and vtoi feeding a
replica of one ring starve device: nbias carries 12.4 nV/rtHz at 1 MHz and 10 nV/rtHz at
10 MHz. At the starve device's gm/I of 12.8 per volt that is 1.6e-7 of its current per rtHz, the
same order as the case's 1.5e-7, and from the N side alone. By the case's arithmetic (f x 0.7,
the ring's d ln f / d ln I, times that; phase variance Sf pi / (2 fc) at 5 MHz) it is about
10 ps rms against the 4 ps limit. The case holds.

Filtering the 10 uA mirror line into vtoi (16 kOhm and 100 pF, 100 kHz, now in vtoi) takes the
bias chain's part out: 41 to 31 nV/rtHz at 100 kHz, but only 12.6 to 12.4 nV/rtHz at 1 MHz. The
rest is the V-to-I's own mirrors and the nbias and pbias diodes. Scaling every vtoi device and
current ten times (same current density, so the same bias voltages and ring) cut it to
4.0 nV/rtHz at 1 MHz (measured, in a copy; 1.6 mW more), still about 3 ps by the same
arithmetic for the N side alone. The case stays open on the pending list: the fix the budget
needs (a filtered fixed path beside a small unfiltered vctrl path, or a larger and quieter V-to-I)
goes with model/jitter.py, which must count bias and V-to-I noise.

**The fix (issue 7).** ip/vtoi.sp now carries most of the ring's current through fixed mirrors
whose gate lines are filtered at 530 Hz (3 MOhm and 100 pF; RV-18's fast start later cut the
capacitors to 15 and 47 pF, 3.5 and 1.1 kHz, and the deck's figure to 0.97 ps), on two alike sides (one for nbias,
one for pbias), with a small unfiltered vctrl share (about 9% at mid-rail) for Kvco. The design
deck (`bench/blocks/run.sh bench/blocks/vtoi_noise.sp ss`, both bias lines with their
correlation) gives 0.89 ps by the case's arithmetic, from 10.9 ps. model/jitter.py counts both
lines from .noise through the real loop: at ss, 125 C the V-to-I and bias share was 16.8 ps on
the first V-to-I (larger than the case's 10 ps: the case counted the N side only, the loop at ss
crosses at 3.7 MHz, not 5, and flicker adds below the crossover) and is 1.15 ps on the new one
(model bench, `signoff sim signoff/bosring.toml model --corner ss --at temp=125`, commit 4382de1),
against the plan's 1 ps. The case's own concern is closed; the jitter row is now held by the
ring's own devices (8.97 ps of 9.07 ps at ss), pending.
