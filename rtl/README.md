# bosring_ctrl: the logic

The control logic is synthesisable SystemVerilog on the reference clock, as the plan lays it out
(the architecture, "Logic: bosring_ctrl"), one module a file:

| module | what it does |
|---|---|
| bosring_ctrl | top: wires the others; resets released on each domain's own clock |
| seq | start-up sequencer, standby, wake and divider realignment; owns every output to the analog blocks |
| band_search | binary search of band[4:0], ending on the nearer of the bracketing pair (the design review, DR-2) |
| lock_detect | fb counted in its own domain by a Gray counter, read through a two-flop synchroniser; windows judged by count and by pd_wide |
| ref_watch | reference watchdog in the fb domain (DR-6) |
| regs | CTRL, SEARCH, LOCK, STATUS |
| sync | two-flop synchroniser (reset release, sleep, pd_wide, ref_lost, the Gray counts, the loss flag) |

Every output to the analog blocks (band, cp_en, pfd_rst, force_mid, vtoi_fast, ring_en, div_rst, lock, fail)
is a flop in seq, set from the state being entered, so the signals the plan moves together change
on one reference edge. No latches, no initial blocks: every flop has an asynchronous reset (or,
for the two flops that carry the loss of the reference, an asynchronous set, their output read as
0 while the reference domain is in reset), released on its own clock. `verilator --lint-only
-Wall` is clean, and Yosys (read_slang, synth) finds no latch; the logic bench runs both and
counts what they find. Beside it, the reset test (bench/logic/reset.sh) builds every file in
Icarus Verilog 13 and reads no output or register unknown as rst_n falls, while it is low or in
the 400 reference cycles after its release.

## Ports

clk_ref, rst_n (asynchronous, active low), fb, sleep, cfg_we, cfg_addr[3:0], cfg_wdata[15:0],
cfg_rdata[15:0], band[4:0], cp_en, pfd_rst, force_mid, ring_en, div_rst, lock, fail: the plan's
list. Two inputs and one output are added:

- **pd_wide** (asynchronous): 1 when the last detector pulse, up or dn, was wider than 200 ps. The
  rule below (lock is never judged by count alone) asks that every detector pulse in a lock window
  be under 200 ps, and no logic clocked by a 4 ns reference can time a 200 ps pulse. So a window
  flop beside the detector (built in transistors in a later issue) sets pd_wide when a pulse is
  still high 200 ps after it rose, and clears it when a pulse ends narrower; the logic
  synchronises it, and a 1 in any cycle of a window fails that window. The real-number detector
  (model/pfd.sv) gives it the same way. pfd_rst clears it.
- **ref_lost** (asynchronous): the lost-reference flop beside the detector (ip/reflost.sp; design
  review RV-17). While lock is high it samples DN at fb's falling edge; DN still high there means
  the reference edge DN waits for never came, so the flop opens the pump itself (its en_cp is
  cp_en AND NOT ref_lost) and raises ref_lost, within a reference period of the missing edge.
  ref_watch takes it through two fb flops and sets ref_lost_fb at once, as its own count of 8 fb
  cycles would later: cp_en and lock fall, STATUS.ref_lost is set, and lock low clears the flop.
  The real-number flop is model/reflost.sv.
- **vtoi_fast** (out, a flop like the others): 1 in RESET and FORCE, and once raised it stays 1
  for at least FAST_CYC = 384 reference cycles (1.37 us at 280 MHz, 1.75 us at 220 MHz), however
  short RESET and FORCE are (a reset with sleep held passes RESET alone, 4 cycles; TFORCE can be
  written down to 4). The V-to-I's filtered mirrors (ip/vtoi.sp) start at the rails after
  power-up; vtoi_fast shorts their filters so that they settle within their 1.2 us fast start
  (design review RV-18, RV-21). The filters' DC operating point is the same shorted or not, so a
  pulse that runs into SEARCH or STANDBY only ends the fast start later. force_mid stays on through
  SEARCH, as the search needs vctrl at mid-rail, so the V-to-I takes a flag of its own rather
  than force_mid. Its real-number model is model/vtoi.sv.

## States (STATUS.STATE)

| code | state | cp_en | pfd_rst | force_mid | ring_en | div_rst | lock | fail |
|---|---|---|---|---|---|---|---|---|
| 0 | RESET | 0 | 1 | 1 | 1 | 1 | 0 | 0 |
| 1 | FORCE | 0 | 1 | 1 | 1 | 0 | 0 | 0 |
| 2 | SEARCH | 0 | 1 | 1 | 1 | 0 | 0 | 0 |
| 3 | ALIGN | 0 | 1 | 0 | 0 | 1 | 0 | 0 |
| 4 | ACQUIRE | 1 | 0 | 0 | 1 | 0 | 0 | 0 |
| 5 | LOCKED | 1 | 0 | 0 | 1 | 0 | 1 | 0 |
| 6 | STOP (standby edge k) | 0 | 1 | 0 | 1 | 0 | 0 | 0 |
| 7 | STANDBY (edge k + 1) | 0 | 1 | 0 | 0 | 1 | 0 | 0 |
| 8 | WAKE | 1 | 0 | 0 | 1 | 0 | 0 | 0 |
| 9 | HOLD (reference lost) | 0 | 1 | 0 | 1 | 0 | 0 | 0 |
| 10 | FAIL | 0 | 1 | 1 | 1 | 0 | 0 | 1 |

vtoi_fast (not in the table) is 1 in RESET and FORCE and for the rest of its 384 cycles after
it rose, and 0 otherwise.

- RESET: band 16, the divider held in reset (its TSPC stages have no static state of their own:
  at -40 C, ff, the core's operating point with the divider out of reset and its clock at rest
  found no solution); 4 cycles for the synchronisers to fill, then FORCE, or STOP and STANDBY when
  sleep is held through reset. band then holds the reset value 16, which no search found, so the
  wake from there runs FORCE and SEARCH, unless the host writes CTRL with BAND_OVR in STANDBY: the
  wake then runs on that band with no search (design review RV-21).
- FORCE: Tforce cycles (vctrl to mid-rail through vmid). Then SEARCH, or, with CTRL.BAND_OVR,
  straight to ALIGN on CTRL.BAND (a re-search after a failed acquisition searches regardless).
- SEARCH: trials from 16 down the bits; each waits Tband cycles, then counts fb over M cycles. M
  and FAIL_THR are the ones written when the search began (latched; a write lands on the next
  search). A count at most M keeps the trial's bit. After five trials the kept code c and c + 1 bracket the
  target; the one not measured is measured (only band 0 can be left unmeasured, when every trial
  was rejected), and the nearer to M is kept, a tie keeping c. A kept band that misses M by
  more than FAIL_THR/256 of M is an end band (every band short, or every band beyond: a band
  between two others always passes the threshold's floor). It gets one acquisition, because its
  vctrl range may still reach the target at a corner (design review RV-23: band 0 at ff, -40 C
  runs 4.3% above 3.52 GHz at mid-rail and locks at 0.27 V). If that acquisition times out, the
  logic goes to FAIL with no second search.
- ALIGN: force_mid off, the ring stopped (ring_en low) with the divider and detector in reset for
  2 cycles (the ring stops within a period of ring_en falling, the TSPC divider within a gate
  delay of div_rst), then ring_en, div_rst, pfd_rst and cp_en released on one edge into ACQUIRE,
  as on a wake: ACQUIRE's first fb edge is the 16th from a stopped ring and meets the next reference edge
  (DR-4; design review RV-14: released on a running ring, the first comparison was up to a ring
  period off).
- ACQUIRE: windows of W cycles, with the W, K and TACQ written when the acquisition began (at
  ALIGN's release, a wake or a loss of lock; latched, so a write lands on the next acquisition;
  LOCKED's windows take W afresh at each window's start); the first after ALIGN begins one cycle after the release, since
  the release cycle holds no fb edge (begun at the release, it counted 31 of W = 32, and 30 at ff,
  where the first comparisons change sign inside it, so the lock flag came a window late). K
  windows in a row with |count - W| <= 1 and no pd_wide raise lock (LOCKED). Not locked within Tacq = 256 x TACQ + (K + 1) x W cycles: FORCE and SEARCH again; a
  second failed acquisition on the same band, or a fourth since the last lock or search request,
  ends in FAIL (DR-7).
- LOCKED: windows go on; one with |count - W| >= 2 or a pd_wide drops lock (back to ACQUIRE).
- STANDBY: on sleep, edge k (STOP) turns the pump off and resets the detector; edge k + 1 stops
  the ring and resets the divider. The band stays. Once STOP is entered, STANDBY is always
  reached, however short the sleep was (a one-cycle sleep gives one cycle of standby and a wake).
  Sleep in FORCE or SEARCH (no band yet) wakes into FORCE and searches again.
- WAKE: ring_en, div_rst, pfd_rst and cp_en on one edge j, so the first fb edge (the 16th ring
  edge, DR-4) meets reference edge j + 1. Lock waits 128 cycles of settling, then one window of
  64 with both tests (DR-5): pass, LOCKED; fail, ACQUIRE, Tacq counting from the wake.
- HOLD: ref_watch, in the fb domain, sees no reference edge for 8 fb cycles, or the lost-reference
  flop's ref_lost through its two fb flops (2 to 3 fb cycles; while locked the flop has opened the
  pump itself already), and clears cp_en and
  lock at once (asynchronously: their clock has stopped) and sets STATUS.REF_LOST; the filter
  holds. When the reference returns the logic passes HOLD, STOP and STANDBY (one cycle) and wakes
  as above (DR-6). A loss during FORCE or SEARCH searches again after the return.
- FAIL: pump off, lock low, force_mid on, until CTRL.SEARCH_REQ.
- CTRL.SEARCH_REQ restarts at FORCE from any state but RESET (in STANDBY, STOP or HOLD it is taken
  at the wake), and clears the DR-7 memory; FAIL ignores sleep.

Counts are in reference cycles. The wake's 128 cycles of settling are what the pulse and count
tests need after a wake from a held filter (0.58 us at 220 MHz). The plan's 0.8 us is its budget
for settling to 10 ps, which is the wake bench's figure; 0.8 us and a window of 64 would put the
lock flag at 1.09 us at 220 MHz, past DR-5's 1 us. Settling 128 and a window of 64 give the flag
194 cycles after the wake: 0.88 us at 220 MHz, 0.69 us at 280 MHz.

## Register map

Writes land on the rising clk_ref edge with cfg_we high. Values out of range are clamped as they
are written and read back as clamped. cfg_rdata is a plain read of cfg_addr. Undefined addresses
(0x4 to 0x7, 0xA to 0xF) read 0 and ignore writes.

| addr | name | bits | field | range | reset |
|---|---|---|---|---|---|
| 0x0 | CTRL | 0 | SEARCH_REQ: 1 restarts at FORCE (reads 0) | - | 0 |
| | | 1 | BAND_OVR: FORCE goes straight to ALIGN on BAND; a write with it set loads BAND onto band[4:0] at once in FORCE, STANDBY and FAIL | - | 0 |
| | | 6:2 | BAND | 0 to 31 | 16 |
| 0x1 | SEARCH (word 0) | 3:0 | M_LOG2: M = 2^M_LOG2 (64, 128, 256) | 6 to 8 | 7 |
| | | 7:4 | FAIL_THR: a kept band past FAIL_THR/256 of M gets one acquisition, then FAIL | floor to 15; the floor, from the M written with it: 10 at M = 64, 8 at 128, 7 at 256 | 10 (3.9%) |
| | | 15:8 | TBAND: settling cycles before each count | 4 to 255 | 16 |
| 0x2 | SEARCH (word 1) | 15:0 | TFORCE, cycles | 4 to 1023 | 300 (1.2 us at 250 MHz) |
| 0x3 | LOCK | 3:0 | W_LOG2: W = 2^W_LOG2 | 5 to 10 | 8 (256) |
| | | 7:4 | K | 1 to 8 | 2 |
| | | 11:8 | TACQ: Tacq = 256 x TACQ + (K + 1) x W cycles | 1 to 15 | 8 |
| 0x8 | STATUS (word 0) | 3:0 | STATE (table above) | ro | |
| | | 8:4 | BAND: band[4:0] | ro | |
| | | 9 | LOCK | ro | |
| | | 10 | FAIL | ro | |
| | | 11 | REF_LOST: the reference was lost; set at once, held until written 1 | w1c | 0 |
| 0x9 | STATUS (word 1) | 11:0 | COUNT: fb count of the last window or search count | ro | |

M, W and Tforce as fields of their own registers let a write of 0 or of all ones be clamped
(M_LOG2 0 reads 6, 15 reads 8; W_LOG2 0 reads 5, 15 reads 10; K 0 reads 1, 15 reads 8; TFORCE 0
reads 4, 0xFFFF reads 1023). FAIL_THR below its floor reads the floor of the M written in the
same word (a write of 0x1006 reads 0x10A6); the floor is in the rules below. The default Tforce brings vctrl to mid-rail from a rail (vmid); the
floor of 4 cycles serves a start whose vctrl is at mid-rail already (force_mid held through FAIL,
or a start taken with force_mid on, as the transistor decks' operating point). The plan's SEARCH register is two words, its STATUS two.

## Rules the logic keeps, beyond the plan's text, each from a review case

- Lock is not judged by frequency count alone (second review of the plan, case 2). A window of W
  reference cycles whose fb count is within one of W is not enough: a band just short of the
  target, with vctrl at its limit, counts W - 1 or W in every window while the loop slips a
  whole cycle every few hundred. Lock also requires that no detector pulse (up or dn) is wider
  than 200 ps in any reference cycle of the window (pd_wide); a wider pulse in a window drops lock
  (loss of lock), as a count off by two or more does.
- After a wake, lock stays low until the settling time has passed and one window of 64 has then
  met both tests above.
- A count's length is latched when its window or trial starts, so a write lands on the next one
  (the design review, RV-19). Read live, a W or M written smaller than the running count put the
  window's end behind it, and the window ran on until its 11-bit cycle counter wrapped, 2048
  cycles past the new length (a window of 2080 for W = 32 in the logic bench: lock lost); an M
  written during the search had the kept band's count, taken over the old M, weighed against
  the new one (band 3 kept for 7, then FAIL); a K, W or TACQ written smaller during an
  acquisition moved its limit under the cycles already spent (a failed acquisition at once, a
  step towards FAIL). So:
  - each window of the fb counter latches its length (M, W, or 64 after a wake) when it starts;
  - a search latches M and FAIL_THR when it starts, not each trial: its pick weighs two trials'
    counts (c and c + 1) against M and its fail test weighs the kept count against FAIL_THR x M,
    so one search sees one M and one threshold; a write lands on the next search;
  - an acquisition latches W, K and TACQ when it starts (ALIGN's release, a wake, a loss of lock):
    Tacq = 256 x TACQ + (K + 1) x W is sized for K windows of W, so once the limit is latched its
    windows and its lock test must be of the same W and K (K alone, read with >= at each window's
    end, would not break, but a K raised against a latched limit could ask for more windows than
    it leaves); a write lands on the next acquisition, and in LOCKED on the next window;
  - Tband and Tforce are waits, not counts: each ends on a compare with >=, so a write ends the
    running wait at the new length (at once if it is already past it), never wraps, and enters
    no comparison; they are read live.
  A write that lands on the edge that begins a window, search or acquisition reaches the one
  after it.
- The fail threshold's floor passes the nearest band (RV-19). With the target between two bands
  the nearest misses it by at most half the largest band step (steps at most 4% of frequency, the
  architecture: 2%) plus one count of M, 100%/M: 3.6% of M at M = 64, 2.8% at 128, 2.4% at 256.
  In 1/256 of M, rounded up, the floor is ceil(256 x (2% + 1/M)): 10 at M = 64, 8 at 128, 7 at
  256 (3.9%, 3.1%, 2.7%). The old floor of 1 (0.4% at M = 64) failed the nearest band; the default
  10 passes at every M.
- Tacq allows one window more than lock needs (RV-24). The first window after ALIGN or a wake
  fails while the loop pulls in, so with Tacq = 256 x TACQ + K x W, LOCK = 0x0128 (TACQ 1, K 2,
  W 256) timed out twice and ended in FAIL on a healthy loop, as did K 8, W 1024, TACQ 1.
- The band search and these tests are checked in the logic bench (bench/logic/README.md), with a
  model ring whose top band is 0.3% short of the target (slipping) as well as the plan's bands
  well short and beyond.

## Clock domains

- fb domain: the 6-bit Gray counter of fb (lock_detect), the watchdog (ref_watch), each with the
  reset released by fb.
- Reference domain: everything else. Crossings: the fb Gray count (6 bits, two flops), the
  reference's own 3-bit Gray count into the fb domain (two flops), pd_wide and sleep (two flops),
  and ref_lost_fb, which clears cp_en and lock asynchronously and sets the two flops of its
  synchroniser asynchronously (they need no reference edge to see the loss).
- fb may run up to about 2.5 times the reference in the search (the ring's spread at a band far
  from the target): a 6-bit count sampled each reference cycle never wraps between samples. The
  watchdog's 3-bit count of reference edges reads as changed unless fb is slower than an eighth
  of the reference.
