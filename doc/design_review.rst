Design review findings
======================

Every finding of the design reviews of bosring is one row below: DR-1 to DR-10 from the review
of the plan, RV-1 to RV-39 from the reviews of later work, and cases 1 to 3 of the second review
of the plan. Severity is high where a row of the specification or the function of the part
fails, medium where a budget or plan figure is missed or a test is missing, and low for
documentation. Runs are named by command and commit, open items by their key in signoff/pending,
and the story behind each fix is in Design failures.

.. list-table::
   :header-rows: 1
   :widths: 6 30 6 26 26 10

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - DR-1
     - ss, 280 MHz, Kvco 1.5 GHz/V: a band spans 1.4 steps of 6.3%, so the target lands 141 mV from mid-rail, past the 132 mV half-window
     - high
     - 32 bands, steps <= 4%, Kvco/f 0.32 to 0.6 per volt, loop re-centred at 1.6 GHz/V, V-to-I re-weighted (11658a3)
     - ring bench, steps 1.05 to 3.36% and Kvco/f 0.353 to 0.489 (``signoff run signoff/bosring.toml``, 31f585b), model window assertion (adb065d)
     - met
   * - DR-2
     - target at band position 8.4: the search keeps 9 although 8 is nearer, and band 0 is never measured
     - high
     - end on the bracketing pair (c, c+1) and keep the nearer, M of 64 at least (rtl/band_search.sv, 4fbb413)
     - logic bench cases ``dr2_*`` and fault logic_keeps_last_band (``signoff run signoff/bosring.toml``, adb065d)
     - met
   * - DR-3
     - pump mismatch of 10% times an 80 ps reset pulse is 8.0 ps of static phase error before leakage and skew
     - high
     - (Iup - Idn) / Icp x reset pulse <= 3 ps across the window, stacked current sources (d759c76)
     - pump bench product 3.0 ps (d759c76), model 8 ps assertion and static_phase_error 1.296 ps (``signoff run signoff/bosring.toml``, adb065d)
     - met (pending: pump-spe-ss)
   * - DR-4
     - pfd_rst released one edge after the ring gives a 3.8 ns DN pulse (0.34 V kick), and vtoi off in standby loses about 4 ns
     - high
     - bias and vtoi on in standby, ring_en, div_rst, pfd_rst and cp_en on one edge, first fb edge on the 16th clock (98c7a91, 4fbb413)
     - wake bench, wake_relock 24 to 164 ns, model assertion, fault div16_first_edge_8 (``signoff run signoff/bosring.toml``, adb065d)
     - met (pending: holdover-return-dr4)
   * - DR-5
     - K = 2 windows of W = 256 bring the lock flag back 1.8 to 2.3 us after every wake
     - high
     - after a wake, wait 128 reference cycles and judge one window of 64 by count and pd_wide (4fbb413)
     - logic bench cases ``dr5_wake_*``, model assertion of lock within 1 us (``signoff run signoff/bosring.toml``, adb065d)
     - met
   * - DR-6
     - reference stops while locked: lock stays 1, DN pulls vctrl to 0 in about 140 ns and the ring falls 13%
     - high
     - fb-domain watchdog clears lock and cp_en after 8 fb cycles with no reference edge and sets ref_lost (rtl/ref_watch.sv, 4fbb413)
     - logic bench case dr6_ref_lost, model holdover and relock (``signoff run signoff/bosring.toml``, adb065d)
     - met
   * - DR-7
     - lock point outside the window: the search picks the same band forever, with neither lock nor fail
     - high
     - a second failed acquisition on the same band ends in FAIL (rtl/seq.sv, 4fbb413)
     - logic bench case dr7_band_cannot_hold (``signoff run signoff/bosring.toml``, adb065d)
     - met
   * - DR-8
     - relock over 9 temperature points as whole transistor loops is 9 to 18 runs of an unproven 25 min each
     - medium
     - loop deck cost measured (4.2 ks of one core a simulated us at 2 ps), whole sequence replaced by RV-1's short benches (4322edc)
     - loop deck timed at 1.5, 2 and 3 ps (4322edc), every bench's wall_s printed by .ci/run (adb065d)
     - met
   * - DR-9
     - ff, Kvco 1.0 GHz/V, Icp -15%, R and C -20%: phase margin 49.0 deg at 2.64 MHz
     - high
     - DR-1's Kvco/f range with Icp within 10% gives 50.8 deg, filter set from the measured gain (664fafe)
     - model bench pm_min_deg, phase_margin least 55.3 deg at ff (``signoff run signoff/bosring.toml``, adb065d)
     - met
   * - DR-10
     - a starved stage at gm/I of 12 per volt gives about 4.5 ps sigma a transition, and m= and nfin share one draw
     - high
     - starve lightly and average by units, ring and buffers in one-fin units (90a9a83, 31f585b)
     - phases bench, spacing 1.47 to 1.83 ps over 20 seeds (``signoff run signoff/bosring.toml``, adb065d)
     - met
   * - RV-1
     - 256 instances at 4.2 ks of one core a simulated us make the planned 4.5 us sequence 5.2 h a corner
     - medium
     - loop, step and wake benches of at most 600 ns side by side, the search only in make search (85c96cb, 406f3b2)
     - loop, step and wake at three corners, 898 to 1281 s a run (``signoff run signoff/bosring.toml``, adb065d)
     - met
   * - RV-2
     - tt 8.3 ps while settling, 4.5 ps of it from unlike UP and DN drives, about 9 to 10 ps at ss at one window end
     - high
     - UP and DN drives alike with a symmetric reset gate (d759c76), alike input buffers on ref and fb (e251206)
     - settle bench, static_phase_error 0.023 to 1.296 ps, and pump bench (``signoff run signoff/bosring.toml``, adb065d)
     - built (pending: pump-spe-ss, pfd-reset-pulse)
   * - RV-3
     - the 64-cycle mean is taken with no settling test, the 2 ps step's bias is not shown, and fb has no logic load
     - medium
     - the window's halves agree within 0.3 ps or no figure, a 1.97 ps step, fb loaded with 2 fF (af1c9ab, d5d24e0)
     - locked loop at 1, 2 and 3 ps, 2 ps within 0.10 ps of 1 ps (0b072bb), settle bench at 1 ps within 0.09 ps (adb065d)
     - met
   * - RV-4
     - ff: "Timestep too small" at 20.5 ns at a 2 ps step, on a reference edge with the detector in reset
     - medium
     - abort went with the V-to-I's redesign (11658a3), decks at 1.97 ps so no step sum lands short of a source corner (d5d24e0)
     - loop, step and wake at ff reach their stop time (``signoff run signoff/bosring.toml``, adb065d)
     - met
   * - RV-5
     - single 12-fin starve devices give about 10 ps worst spacing of 20 seeds, and the pump's sigma(Iup - Idn) is 82% of Icp
     - high
     - pump mirrors as ten-unit stacks in moderate inversion (d759c76), ring and buffers in units (90a9a83)
     - phases bench spacing 1.47 to 1.83 ps, pump bench static_error_seeds 18.44 ps (``signoff run signoff/bosring.toml``, adb065d)
     - built (pending: stretch-rows)
   * - RV-6
     - ss: 1.6e-7 of starve current per root hertz from the V-to-I's own mirrors, about 10 ps rms against 4 ps
     - high
     - most of the ring current through gate-filtered fixed mirrors beside a small vctrl share (11658a3)
     - model bench jitter 2.65 ps rms at ss with every source named (``signoff run signoff/bosring.toml``, adb065d)
     - met (pending: review-case-3)
   * - RV-7
     - Kvco/f 0.16 to 0.73 per volt against 0.32 to 0.6, and a -2.0% band step at ss, -40 C
     - high
     - band legs and V-to-I shares re-weighted, Rx makes the fixed unit follow R and vdd (11658a3)
     - ring bench, Kvco/f 0.353 to 0.489 and monotonic at every corner and temperature (``signoff run signoff/bosring.toml``, 31f585b)
     - met
   * - RV-8
     - comments give fins and currents the devices do not have, Cw_gnd sits on gnm, and doc/ stands beside docs/
     - low
     - every comment made true of its device, Cw_gnm and forceb renamed, one documents folder (15082e8)
     - reading each leaf, netlists equal with comments stripped (15082e8)
     - met
   * - RV-9
     - 96 ring runs of 3 ns a corner and temperature at 23 min each, 207 min of one core a sign-off
     - medium
     - all 96 points in one stepped transient (e423069), two periods a point (4382de1)
     - ring bench 191 to 221 s a corner and temperature (``signoff run signoff/bosring.toml``, adb065d)
     - met
   * - RV-10
     - band searched at -40 C and kept at 125 C: -757 mV at ss, -87 mV at ff, -43 mV at tt
     - high
     - a weak-inversion temperature part on the V-to-I's input line, about 40% of it (8ee07ac, bf248a7)
     - drift bench, fixed_code_drift 82.9, 79.9 and 76.6 mV at tt, ss and ff (``signoff run signoff/bosring.toml``, 708d221)
     - met
   * - RV-11
     - tt, band 8, 9 seeds: 1.24 to 6.85 GHz, and near 4 GHz a spacing error of 6.7 to 13 ps and duty of 46 to 58%
     - high
     - 3 and 4 mirror stages from ibias to the starve devices (11658a3), bias and V-to-I mirrors in units (60f7e1a)
     - phases bench, no untuned seed of 20, duty 46.5 to 49.3% (``signoff run signoff/bosring.toml``, adb065d)
     - met
   * - RV-12
     - on a fresh machine make lock fails on import matplotlib after its loop, and make test fails on pytest
     - medium
     - make deps installs requirements.txt ahead of both commands, and .ci/run installs through make (041ea12)
     - tests/test_deps.py (``python3 -m pytest -q tests``), make deps in a fresh venv with numpy only (041ea12)
     - met
   * - RV-13
     - the ring draws 30 uW while its V-to-I and bias burn 2.90 mW, and 12-fin starve devices give 16.5 to 36.2 ps spacing
     - high
     - the unit rule (m = M, draw over sqrt(M)), ring 1.318 mW and V-to-I with bias 0.802 mW in units (90a9a83)
     - ``python3 bench/blocks/unit_rule.py tt`` (7e2e299), ``python3 bench/blocks/power.py tt`` (31f585b), phases and jitter rows (adb065d)
     - met
   * - RV-14
     - ALIGN releases the divider on a running ring: first comparison +41.8 ps at tt, locks_typical missed
     - high
     - ALIGN stops the ring and releases ring_en, div_rst, pfd_rst and cp_en on one edge (ceda669), ring en buffer (ed9801e)
     - loop bench at three corners, locks_typical and loop_locks met (``signoff run signoff/bosring.toml``, adb065d)
     - met
   * - RV-15
     - ss, net charge a cycle over Icp: 7.7 ps at vctrl 0.20 V and 9.6 ps at 0.465 V, where the estimate gave about 2 ps
     - high
     - the OTA of RV-16 and the pump's PMOS units at 6 fins (b86c5b9), complementary switches tried and not kept
     - pump bench, static_error_window_ends 4.70 to 7.03 ps (``signoff run signoff/bosring.toml``, adb065d)
     - met (pending: rv15-window-ends)
   * - RV-16
     - a single-stage follower leaves vdum 20 mV off vctrl at ss, and 20 to 50 mV at one sigma of pump mismatch
     - medium
     - two-stage OTA with a class-A output and Miller compensation (dd26027)
     - ``bench/blocks/run.sh bench/blocks/ota.sp C`` at +-15 uA, 2.8 mV worst at every corner and temperature (dd26027)
     - met (pending: ota-offset-seeds)
   * - RV-17
     - the pump runs about 40 ns after a lost reference: 2 pC off 24.4 pF, about 80 mV, 3.7% low in holdover
     - high
     - a flop samples dn at fb's falling edge and opens the pump (87a3ce9, 1de0445), the logic takes ref_lost (4a86ee6)
     - holdover bench, holdover_droop 3.50 to 5.15 mV, fault reflost_no_gate (``signoff run signoff/bosring.toml``, adb065d)
     - met (pending: plan-rv17-edge)
   * - RV-18
     - the gate filters start with gp at vdd and need about 1.5 ms, so the search runs on 0.38 mA and ends in FAIL
     - high
     - port fast shorts the gate filters while vtoi_fast is high in RESET and FORCE, Cf1 15 pF and Cf2 47 pF (481ed0a, fff911e)
     - ``bench/blocks/run.sh bench/blocks/vtoi_start.sp C`` (fff911e), cold_lock 8.95 us worst (``signoff run signoff/bosring.toml``, adb065d)
     - met (pending: vtoi-fast-short-pulse)
   * - RV-19
     - W written under a running window runs it 2039 cycles, M written mid-trial keeps band 3 for 7, FAIL_THR = 1 fails the nearest band
     - high
     - counts latch their lengths when they start, fail threshold floor ceil(256 (2% + 1/M)) (1d3db68, 9244ef1, 438f1df, d68cfce)
     - logic bench cases ``rv19_*`` (``signoff run signoff/bosring.toml``, adb065d)
     - met
   * - RV-20
     - quiet, the loop runs 2448 to 2566 s of its 2700 s, and a loaded clean clone ended SIGNOFF FAIL after 2 h 0 min
     - medium
     - fewer instances (RV-13), shorter decks, nine pump runs, limits from the slower machine's quiet times (47bca99)
     - .ci/run 50 min, every run within two-thirds of its limit on the faster machine (``signoff run signoff/bosring.toml``, adb065d)
     - built (pending: loop-step-cpu)
   * - RV-21
     - rst_n pulsed while asleep: the wake locks on band 16 with no search and a V-to-I fast for 21 to 27 ns, lock high as vctrl falls to 0.002 V
     - high
     - a wake after rst_n with no band written runs FORCE and SEARCH, vtoi_fast held 384 cycles (1.37 us at 280 MHz), a vctrl window monitor
     - logic bench cases rv21_* (`signoff sim signoff/bosring.toml logic`, 5e59185), model bench row wake_after_reset_asleep
     - met (monitor: pending vmon)
   * - RV-22
     - ip/div16.sp gives fb 1.0 ns high where the holdover deck assumed 2 ns, so the flop's trip margin is about 0.9 ns
     - high
     - the flop samples dn at the fall of the divider's q4, half a reference period after fb rises (ip/div16.sp, ip/reflost.sp)
     - holdover bench on the divider's own fb at 3.52 and 4.48 GHz, margin 1.690 ns least (``signoff sim signoff/bosring.toml holdover``, dd17a59), row holdover_trip_margin
     - met (pending: plan-div16-q4)
   * - RV-23
     - ff, -40 C, 220 MHz: band 0 counts 134 of 128 but reaches 3.52 GHz at 0.27 V, and the default threshold ends in FAIL
     - high
     - an end band past the fail threshold gets one acquisition before FAIL (rtl/seq.sv)
     - logic bench cases rv23_band0_past_threshold, short_all_* (5e59185), model bench row cold_lock_reset_phase
     - met
   * - RV-24
     - LOCK = 0x0128 written in FORCE: two acquisitions time out and FAIL at 14.5 us, as Tacq omits the first window after ALIGN
     - high
     - Tacq = 256 TACQ + (K + 1) W, one window more than lock needs for the one that pull-in fails
     - logic bench cases rv24_lock_0128, rv24_lock_011a, rv24_lock_042a, rv24_k8_w1024_wake (5e59185)
     - met
   * - RV-25
     - a machine 1.45 times slower ran the loop 1759 to 1967 s, and the slower machine reaches about 2700 s at ff against 2400
     - medium
     - the settle bench takes the static phase error, so the from-reset deck stays at its least length (95cf703, c9f1931)
     - loop, step and wake 898 to 1281 s against 2400 s on the faster machine (``signoff run signoff/bosring.toml``, adb065d)
     - built (pending: loop-step-cpu)
   * - RV-26
     - ss, 0.665 V: a trip allowed up to 0.215 V clears lock on a legal 0.205 V lock point, and at band 0 DR-7 ends in FAIL
     - high
     - the monitor trips outside the window at every corner, temperature and seed, and the drift budget is the window's alone
     - the monitor's deck and the model wake near the window's edge, not built yet
     - pending: vmon
   * - RV-27
     - lock point 0.225 V at ss with 25 mV of droop wakes at 0.200 V, and the tripped monitor releases only above 0.235 V
     - high
     - the monitor is ignored in WAKE and ACQUIRE and armed in LOCKED, its hysteresis toward the window
     - the monitor's deck and the model wake near the window's edge, not built yet
     - pending: vmon
   * - RV-28
     - the ring needs 5.2 to 12.4% by corner and band, and a PTAT branch sized for tt leaves about 1.7% at ss and ff against 1.4%
     - high
     - a dV / Rpt part rising 52% at every corner, Rtv raised so that Kvco/f stays within 0.365 to 0.576, today's band steps kept (8ee07ac, bf248a7)
     - drift bench over temperature and vdd with searches at both extremes, lock shift -7.3, -15.3 and -4.4 mV per 10 mV, supply margin -1.3 mV at ss (``signoff run signoff/bosring.toml``, 708d221)
     - built (pending: drift-supply)
   * - RV-29
     - the settling run needs about 300 ns of 171 instances from +51.4 ps at ss, past the loop bench's 60 min with the from-reset deck
     - medium
     - a settle bench of its own beside the loop bench, with its own limit and instance-ns printed (95cf703)
     - settle bench at every corner, 489 to 561 s of its 45 min (``signoff run signoff/bosring.toml``, adb065d)
     - met
   * - RV-30
     - cfg_rdata is a decode of cfg_addr, so a sticky flag never clears or clears one edge after it is set while the host holds STATUS
     - high
     - the monitor's STATUS flags are cleared by writing 1, as REF_LOST is
     - the monitor's deck and the model wake near the window's edge, not built yet
     - pending: vmon
   * - RV-31
     - chopping a one-bit comparator leaves a dead band as wide as its offset, about 3% of duty a sigma
     - high
     - the offset cancelled across a straight and a swapped search, the input pair in units (plan)
     - the corrector is not built
     - pending: dcc
   * - RV-32
     - a trim in the buffer's input stage moves the rising edge 0.3 to 4.7 ps, past the spacing row with five lanes at different codes
     - high
     - the trim in a stage driven by a sharp internal edge (plan)
     - the corrector is not built
     - pending: dcc
   * - RV-33
     - five bits of parallel legs cannot give the range at ff, 3.52 GHz and the step at ss, 4.48 GHz
     - high
     - six bits with weights that add, range +-7.5%, step <= 0.5% (plan)
     - the corrector is not built
     - pending: dcc
   * - RV-34
     - calibration one phase and one bit at a time takes 14.3 to 18.2 us, and 128 cycles leave the averager unsettled at ss
     - medium
     - bits set on all five phases at once, the wait counted in time (plan)
     - the corrector is not built
     - pending: dcc
   * - RV-35
     - a calibration on transistors takes 21 to 31 hours of one core a seed, and the core decks grow to about 450 instances
     - medium
     - the phases bench steps each seed's codes in one short transient; the core decks' cost cut first (RV-38)
     - the corrector is not built
     - pending: dcc
   * - RV-36
     - a band kept over temperature leaves the window on seeded parts: 43.6 mV below 0.20 V (ff, seed 6, 220 MHz)
     - high
     - the V-to-I's mirrors in more units, fixed_code_drift over the phases bench's 20 seeds
     - not built
     - pending: rv36-band-seeds
   * - RV-37
     - the drift rows sample three reference frequencies, and the worst lies between them (31.4 mV at ff, 220.03 MHz)
     - medium
     - every band boundary in 220 to 280 MHz searched at the first temperature
     - not built
     - pending: rv37-band-frequencies
   * - RV-38
     - a clean clone's .ci/run took 110.9 of CI's 120 minutes on a machine 1.19 times slower than the faster, and the step bench stepped at -33.9 ps on the wake's undershoot at ss
     - high
     - the ring sweep as the model bench's, the holdover droop deck to 10 ns after the missing edge, the fault reflost_no_gate on that deck alone, the settle deck with the V-to-I's input alone, the wake deck to 180 ns after the wake, abstol 0.1 nA and vntol 0.1 mV on the whole-core decks, the step 140 ns after a settled wake and 170 ns after it, bench budgets for a machine two times slower
     - .ci/run in a clean clone of fe223dd: SIGNOFF PASS in 64.7 minutes (108 for 708d221 on the same machine kind), spec runs 26,403 s of one core against about 33,200, faults 351 s; step at -0.3, -2.8 and 0.2 ps before the step (tt, ss, ff); the wake cut to 180 ns failed at ff in the run of f0f9f03 and was undone
     - built (pending: loop-step-cpu)
   * - RV-39
     - the logic did not build in Icarus (rtl/seq.sv line 119); STATUS0.REF_LOST read unknown until two reference edges of a reset
     - medium
     - if/else; lost_ref reads 0 in reset
     - reset test (row logic_reset_icarus), fault status_flop_no_reset
     - met
   * - Case 1
     - a band searched at one temperature extreme and kept leaves the window at the other, -757 mV at ss against 45 mV of drift budget
     - high
     - the V-to-I's temperature part of RV-28, and a model bench scene that searches at one extreme and wakes at the other (8faa1bd)
     - drift bench 76.6 mV least, model bench fixed_code_drift_model 64.7 mV least (ff, 125 C) (``signoff run signoff/bosring.toml``, 708d221)
     - met
   * - Case 2
     - W = 256 with a band 0.3% short: every window counts 255 or 256, and lock stays high while the phase slips a cycle every 333
     - high
     - lock also needs every detector pulse in the window under 200 ps (pd_wide), window flop in transistors (4fbb413, a3b089b)
     - logic bench case slip_0p3pct and fault logic_lock_by_count (``signoff run signoff/bosring.toml``, adb065d)
     - met (pending: pdwide-open)
   * - Case 3
     - bias and V-to-I noise, about 10 ps rms at ss, is left out of the 4 ps jitter budget
     - high
     - filtered fixed mirrors beside a small vctrl share (11658a3), and model/jitter.py counts both bias lines (4382de1)
     - model bench V-to-I and bias share 2.26 ps at ss (``signoff run signoff/bosring.toml``, f329e67)
     - built (pending: review-case-3)
