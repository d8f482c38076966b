# The logic bench

bosring_ctrl (rtl/) closed around the real-number models (model/) in Verilator with --timing:
reference, ring, divider, detector with its pd_wide window flop, pump, filter and vmid, the
logic's outputs reaching the models 20 ps after each reference edge (a flop's clock-to-output).
One build, one run a case (bench/logic/tb.sv, +case=NAME). bench/logic/run.sh runs them all; the
[[bench]] named logic in signoff/bosring.toml runs it as a command bench with no corners:

    bench/logic/run.sh                           # by hand; builds in build/logic/
    signoff sim signoff/bosring.toml logic       # builds in $SIGNOFF_DIR

Beside it, the reset test (bench/logic/reset.sh, bench/logic/reset_tb.sv; row logic_reset_icarus):
bosring_ctrl alone in Icarus Verilog, four-state, failing on a build error or any unknown output
or register read-back as rst_n falls, while it is low and for 400 cycles after (`make reset`).

It prints `failures = N` (every failed case, every warning or error of `verilator --lint-only
-Wall` on rtl/, and 1 if Yosys's read_slang and synth fail, its check finds a problem or any latch
is left; a tool that cannot run counts as a failure), `short_band_flagged` and
`short_band_false_locks` (the two short-band cases), and a comment line a case,
`# case NAME pass|fail`, with the checks that failed. Every wait is bounded by a count of
reference cycles, or of simulated ns where the reference is stopped; a last guard ends any run at
400 us simulated. The models draw nothing; the one seed is Verilator's, fixed at 1, which sets
every variable that no reset or initial value sets (+verilator+rand+reset+2), so that the
logic's reset, not a zero start, is what the cases see. The whole bench, build
included, takes 156 to 183 s on the slower machine with other jobs beside it (57 cases then; 67 now, 76 s on the faster machine alone; the
single-job Verilator build is most of it).

Targets are placed by band position p: a frequency between the mid-rail frequencies of bands
floor(p) and floor(p) + 1 in their ratio (beyond the ends by the end step), fref = f / 16. The
expected band is the one whose mid-rail frequency is nearest, from the same model ring.

Checks in every case: cp_en only with the detector, ring and divider released and force_mid off;
fail never with lock or cp_en; lock only in LOCKED; at standby the pump off and detector reset
(edge k) before the ring stops with the divider reset (edge k + 1); at a wake ring_en, div_rst,
pfd_rst and cp_en on one edge, and the first fb edge within a ring period of reference edge
j + 1 (DR-4); vctrl inside the control window whenever lock rises (DR-1); vtoi_fast high in
RESET and FORCE, each pulse at least 384 cycles and none longer outside those states (RV-21); no
ACQUIRE or WAKE on the reset band 16 unless a search or a CTRL write gave it (RV-21). The rv19 cases also
read every window of the fb counter from its start and done pulses: its length in reference
cycles, its count and result, and the edge a register write landed on.

| case | what it does | passes when |
|---|---|---|
| dr2_c8_near8, dr2_c8_near9 | targets at band positions 8.25 and 8.75 (c mod 4 = 0) | kept 8, 9; lock within 20000 cycles and held |
| dr2_c11_near11, dr2_c11_near12 | 11.25 and 11.75 (c mod 4 = 3) | kept 11, 12; lock |
| dr2_band0_near0, dr2_band0_near1 | 0.25 and 0.75 (every trial rejected: band 0 measured after the five trials) | kept 0, 1; lock |
| dr2_band31_near30, dr2_band31_near31 | 30.25 and 30.75 | kept 30, 31; lock |
| dr2_beyond_low, dr2_beyond_high | -0.6 and 31.6: beyond each end, within the fail threshold | kept 0, 31 (the nearer of the pair); lock |
| short_all_short, short_all_beyond | ring speed 0.45 and 1.5 at 250 MHz: every band short, every band beyond | fail within 20000 cycles (after the end band's one acquisition) and held 4096 more; lock never rises |
| slip_0p3pct | the top band at its vctrl limit (V-to-I range to 0.38 V) 0.3% short of 4 GHz: the loop slips a cycle every ~330 | lock never high longer than one window; a window within one count of W is seen (the count alone would pass) and none is judged good; fail after the second acquisition on the band (DR-7) |
| dr7_band_cannot_hold | the top band 1.5% short at its limit (0.37 V) | fail after exactly two searches, no lock, no third search |
| ref_220, ref_250, ref_280 | cold lock at each reference | nearest band kept; lock within 20000 cycles, held 2048 |
| dr5_wake_220, dr5_wake_280 | lock, sleep 10 us, wake | droop under 25 mV; lock within 1 us of the wake and no sooner than 128 + 64 cycles; no search |
| dr5_wake_from_reset | sleep held through reset, filter charged to the band's locked vctrl less 5 mV, CTRL band override written in STANDBY | STANDBY with band 16 from reset, the code loaded, one wake, lock within 1 us, no search |
| dr6_ref_lost | lock, then the reference stops for 2.4 us and returns | cp_en and lock low within 100 ns; STATUS.REF_LOST set while away and held after; vctrl held within 2 mV once the pump is off; one realignment as a wake; lock again; REF_LOST cleared by writing 1; the pump opened by the lost-reference flop (model/reflost.sv) within one and a half reference periods of the stop and the droop within 10 mV (design review RV-17) |
| rv18_cold_250, rv18_cold_280 | a cold start from power-up: the V-to-I's filtered mirrors at the rails (model/vtoi.sv's power_up) at 250 and 280 MHz (FORCE 1.07 us, the shortest) | the V-to-I within 1% of its settled fixed current when the search starts; lock, no fail (design review RV-18) |
| sleep_one_cycle | a sleep one reference cycle long while locked | standby, one wake, lock again, no search |
| sleep_in_search | sleep 2 us in the middle of the search | STANDBY; the search redone (two searches); nearest band; lock |
| sleep_in_acquire | sleep 2 us during acquisition | one wake, lock, no second search |
| sleep_released_early | two cycles of sleep in FORCE, released before STANDBY is reached | STANDBY passed; nearest band; lock |
| reset_in_STATE | rst_n asserted in each state: reset, force, search, align, acquire, locked, stop, standby, wake, hold, fail | outputs at RESET's values within 0.5 ns, before any edge; then a normal start: one search, the nearest band, lock (fail again for the all-short ring) |
| ovr_band_loaded | CTRL band override (the nearest band) written in FORCE | band loaded at once; ALIGN without a search; lock |
| ovr_band_wrong | band override 2, nine bands short of 4 GHz | the acquisition fails, the re-search ignores the override, keeps the nearest band, locks |
| fail_search_request | every band short: FAIL, held 2000 cycles, then CTRL.SEARCH_REQ | FAIL held with the pump off; the request clears fail and searches again (two searches), fail again, no lock |
| regs_zero, regs_too_large | 0, and 15 or 0xFFFF, written to M_LOG2, W_LOG2, K and TFORCE, then a search request | read back 6, 5, 1, 4 and 8, 10, 8, 1023, the other fields unchanged; lock with those values |
| regs_undefined | 0xFFFF written to every undefined address (and the read-only STATUS word 1) while locked | undefined addresses read 0; CTRL, SEARCH and LOCK unchanged; lock held |
| rv19_w_write_early, rv19_w_write_middle, rv19_w_write_last, rv19_w_write_end | design review RV-19: W written 32 while locked, 2, 128, 255 and 256 cycles into a window of 256 (255: on the edge before its end compare; 256: on the edge that ends it) | the window the write lands in runs 256 and passes, the next runs 32 and passes; lock held 2048 cycles |
| rv19_w_write_wake | W written 1024 32 cycles into a wake's window of 64 | that window runs 64 and raises lock; the next (LOCKED) runs 1024 and passes; one wake, no search (the old logic passed it too: the wake's 64 was a constant there) |
| rv19_m_write_early, rv19_m_write_middle, rv19_m_write_last | M written 64 (from 128) 2 cycles into the first trial's count, 64 into the third's, 127 into the last's | every count of that search runs 128; the nearest band (within one count); lock; after a search request every count runs 64, the nearest band, lock; no fail |
| rv19_k_write_early, rv19_k_write_middle, rv19_k_write_last | an acquisition begun with K 3, W 256, TACQ 8; LOCK written K 4, W 128, TACQ 4 2 cycles into its first window and 128 into the window after one good one; K 1, W 32, TACQ 1 (Tacq 288 cycles, below those already spent) 255 into the window after two good ones | that acquisition's windows all run 256, lock on exactly 3 good windows in a row, no failed acquisition; LOCKED's first window runs the written W; after a search request the next acquisition's windows run the written W and lock comes on exactly the written K |
| rv19_thr_write_early, rv19_thr_write_middle, rv19_thr_write_last | every band 4% short (ring speed), M 256, a search begun with FAIL_THR 15 (5.9%); FAIL_THR 7 (2.7%) written 2 cycles into the first trial's count, 128 into the third's, 255 into the last's | that search's counts run 256, it keeps band 31 and passes, lock; after a search request the next search judges band 31 past 7 and gives it its one acquisition, which locks (RV-23) |
| rv19_thr_floor_m64 | FAIL_THR 0 written with M 64, 128, 256, then 1 with M 64; the target midway between bands 3 and 4 (a 3.5% step, the largest in the reference's range) | reads 10, 8, 7 and 10 (the floor); the nearest band kept (within one count), no fail, lock held 1024 cycles |
| rv21_reset_asleep_wake | lock, sleep, rst_n pulsed 10 cycles in STANDBY, 2 us asleep, wake with no register written | one search, the same band, lock; never ACQUIRE or WAKE on band 16 |
| rv21_reset_asleep_band_written | the same, with CTRL band override (the band found before) written in STANDBY | no search; lock within 1 us of the wake |
| rv21_power_up_asleep_wake | power-up with sleep held and the V-to-I at the rails, 10 us asleep, wake with no write | the V-to-I within 1% at the wake; one search, the nearest band, lock |
| rv21_power_up_asleep_band_written | the same with the stored band written in STANDBY and the filter at its locked vctrl less 5 mV; wake 400 cycles after reset | the V-to-I within 1% at the wake; no search; lock within 1 us of the wake |
| rv21_reset_sleep_one_cycle | sleep held through power-up and released one reference cycle after rst_n | one search, the nearest band, lock |
| rv23_band0_past_threshold | every band beyond the target, band 0 5.5% fast at mid-rail (past the default 3.9%), reaching it inside the window | band 0 judged past the threshold, its one acquisition locks; no fail, one search |
| rv24_lock_0128, rv24_lock_011a, rv24_lock_042a | LOCK written 0x0128 (TACQ 1, K 2, W 256), 0x011A (TACQ 1, K 1, W 1024), 0x042A (TACQ 4, K 2, W 1024) in FORCE | lock in the first acquisition; one search, no fail |
| rv24_k8_w1024_wake | LOCK 0x018A (K 8, W 1024, TACQ 1) written in STANDBY, CTRL.SEARCH_REQ written in WAKE | lock after the requested search, in its first acquisition; no fail |

Planted faults (tests/faults/, signoff/bosring.toml): logic_keeps_last_band fails the DR-2 cases
whose target is nearer the band not measured last (and every case that then keeps the wrong
band); logic_lock_by_count fails slip_0p3pct.
