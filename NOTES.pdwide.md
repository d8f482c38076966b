# NOTES.pdwide: the detector's window flop (pd_wide) in transistors

Branch pdwide. The work is done and committed. The one thing not closed is RV-2: the cell's load
pushes the detector's up/upb skew past 1 ps at tt and ff (below, "Left open").

## What was built

- **ip/pdwide.sp**, `.subckt pdwide up dn pfd_rst pd_wide vdd vss`. It has 24 BSIM-CMG
  instances, one ideal R (330 kOhm x rscale) and 12 wire loads. It takes **up and dn**, not upb
  and dnb (see "Load on the detector" for why).
  - p = up OR dn, as pb = NOR(up, dn). pbd is pb two inverters later.
  - While pbd = 0, x charges from vdd through Rd and a 4-fin switch. When pbd = 1, x is reset at
    once (3-fin NMOS).
  - Cx is device capacitance only (drains and gates, 10 fins, plus wire). No ideal C, so only Rd
    moves with rscale. This is why Twide spreads 1.5x from ff to ss, not about 2x as a gate chain
    or 2.25x as R x C would.
  - State is held by a latch of q (pd_wide before a two-inverter buffer) and w:
    - w is armed high during a pulse and pulled low when x passes Vtrip. q is set as soon as w
      falls: a pulse still high about Twide after it rose sets pd_wide during the pulse, as
      model/pfd.sv does.
    - At the pulse's end, pb turns on q's clear path (NNt over NNq, on w) while pbd still arms w
      and x is not yet reset. The decision is therefore made before x's reset, with no race.
    - NNk (w held low by q = 1) has its own tail on pbd, so q's old value takes no part in the
      decision.
    - Between pulses both nodes are static.
  - At rest there is no current but leakage.
- **bench/blocks/pdwide.sp**, the design deck: `bench/blocks/run.sh bench/blocks/pdwide.sp
  CORNER`, with `TEMP=T` for other temperatures. It has three instances:
  - X1, the sequence:
    - up 40, up 250, up 150, up 400, up 40;
    - dn 400, dn 150, dn 250, dn 40;
    - up 400, then pfd_rst;
    - up 400; up 250 with dn for its last 35 ps; up 25 after a wide pulse; up 400; a locked-like
      up 40 / dn 35.

    It prints pd_wide after each pulse with the expected value, the set time during a 400 ps
    pulse, the 20-80 % edges into 1 fF, a glitch check, and the supply current at rest in both
    states and under pfd_rst.
  - X2, the threshold: an 80 to 400 ps bisection, 7 runs (2.5 ps), done twice: once from
    pd_wide = 0 (after a 40 ps pulse) and once from pd_wide = 1 (after a 400 ps pulse).
  - X3, the load: the charge drawn by up and by dn over each edge, divided by vdd.

  The deck exits 1 on a wrong pulse, a failed run or a glitch. It takes about 2 minutes of one
  core a corner.
- **bench/blocks/pdwide_skew.sp**: the detector and pump (as in bench/blocks/pfd.sp, phase 0),
  without and with the cell on up and dn. It prints the up/dn, up/upb and dn/dnb skews, the reset
  pulse and the charge, with their changes. About 30 s a corner.
- **signoff/bosring.toml**: "pdwide" added to library.cells (`signoff validate` passes). I did
  not add it to the loop bench's cell list: that list goes with bosring_core, which the lead
  edits.

## Figures

**Netlist.** Every figure below is from the same circuit: commits a3b089b, 0de75b2 and the
final d0277db/fdf5128. The later commits changed comments only; I compared the netlists with
comments stripped and sorted.

**Bench versions.** Runs at 0de75b2 used the deck with the supply-current lines. The
temperature runs were at a3b089b, a deck without the current lines but otherwise the same.

**Threshold.** The widest pulse read as narrow, to 2.5 ps. Command:
`[TEMP=T] bench/blocks/run.sh bench/blocks/pdwide.sp C`

| corner, temp | from pd_wide = 0 | from pd_wide = 1 | set during 400 ps pulse | commit |
|---|---|---|---|---|
| tt, 25 C | 202.5 ps | 185 ps | 248 ps | 0de75b2 |
| tt, -40 C | 205 | 187.5 | 247 | a3b089b |
| tt, 125 C | 205 | 187.5 | 246 | a3b089b |
| ss, 125 C | 242.5 | 220 | 301 | 0de75b2 |
| ss, 25 C | 240 | 220 | 304 | a3b089b |
| ss, -40 C | 242.5 | 222.5 | 303 | a3b089b |
| ff, -40 C | 175 | 157.5 | 204 | 0de75b2 |
| ff, 25 C | 172.5 | 157.5 | 205 | a3b089b |
| ff, 125 C | 175 | 160 | 204 | a3b089b |

- **Range.** The threshold runs from 157.5 to 242.5 ps, against the 120 to 320 ps asked. ss/ff
  is 1.39 from state 0.
- **Temperature** moves it by 3 ps at most. Rd is an ideal R with no temperature coefficient in
  this project: a real resistor's coefficient would add to that.
- **Hysteresis.** The threshold is 15 to 23 ps lower once pd_wide is 1. Two causes: w's rise at a
  pulse's start couples into x, and NPk helps arm w only while q = 0.
- **Sequence.** Every pulse reads as expected at all nine corner-temperature points: 40 -> 0,
  150 -> 0, 250 -> 1, 400 -> 1 on up and on dn; pfd_rst -> 0; a 25 ps pulse after a wide one
  -> 0; the detector-like pairs. The margins are thin at two ends:
  - 150 ps from pd_wide = 1 at ff, against a threshold of 157.5;
  - 250 ps from pd_wide = 0 at ss, against 242.5.
- **"Set during a 400 ps pulse"** is the time from up's rise to pd_wide's rise. It is 45 to
  60 ps later than the end-of-pulse threshold, because q is set only once w has fallen well
  below its trip. A pulse between the two is flagged at its end, not during it.

**Output edges into 1 fF** (20-80 %), rise / fall:

| corner | rise | fall |
|---|---|---|
| tt | 10.1 ps | 8.5 ps |
| ss, 125 C | 15.6 | 12.4 |
| ss, -40 C | 12.3 | 10.4 |
| ff, -40 C | 6.7 | 5.9 |
| ff, 125 C | 8.4 | 7.2 |

**Glitch check.** pd_wide stays above vdd - 1 mV through a wide pulse's end after it was set,
and under 0.2 mV while low.

**Supply at rest** (leakage), in state 0 / state 1 / pfd_rst held:

| corner | state 0 | state 1 | pfd_rst held |
|---|---|---|---|
| tt | 0.79 nA | 6.6 nA | 0.79 nA |
| ss, 125 C | 25 | 94 | 25 |
| ff, -40 C | 0.12 | 1.5 | 0.13 |

At ss, 125 C, w sits at 1.3 mV in state 1 (hot leakage against NNk): checked with a probe deck,
not committed.

**Load on up and dn** (design deck, X3):

| corner | up | dn |
|---|---|---|
| tt | 0.157 to 0.159 fF | 0.163 to 0.166 fF |
| ss | 0.144 to 0.146 | 0.147 to 0.149 |
| ff | 0.183 to 0.184 | 0.189 to 0.190 |

dn sits 4 % above up: the NOR's series PMOS order.

**Detector with and without the cell** (`bench/blocks/run.sh bench/blocks/pdwide_skew.sp C`,
commit 0de75b2), each figure without -> with the cell:

| corner | up after dn | upb fall - up rise | dnb fall - dn rise | reset pulse change |
|---|---|---|---|---|
| tt | -1.518 -> -1.521 ps | -0.885 -> -1.295 | -0.050 -> -0.470 | +0.04 ps |
| ss | -1.375 -> -1.384 | -0.308 -> -0.872 | 0.978 -> 0.408 | +0.09 |
| ff | -1.563 -> -1.589 | -0.916 -> -1.249 | -0.211 -> -0.562 | -0.04 |

- The up/dn skew, which sets the static error, moves by 0.03 ps at most: the two loads are alike.
- up/upb and dn/dnb move by -0.33 to -0.57 ps. The cell slows up and dn but not upb and dnb.
  up/upb then passes 1 ps at tt (1.30) and ff (1.25); before, 0.92 was the largest.

## Load on the detector: up and dn, not upb and dnb

- **Tried the other way.** I put the same cell on upb and dnb: a temporary deck, with a 1-fin
  NOR PMOS build, which was not kept. The skews moved the other way, by +0.2 to +0.32 ps:
  - tt: up/upb -0.68, dn/dnb +0.18;
  - ss: +0.01, +1.29;
  - ff: -0.71, -0.11.

  The worst is then 1.29 ps (ss, dn/dnb), against 1.25 to 1.30 with up and dn.
- **Cost.** On upb/dnb the cell needs a NAND and one more inverter to get pb ahead of pbd: 26
  instances.
- So I kept up and dn. Neither choice keeps every up/upb and dn/dnb skew under 1 ps by itself.
  The fix belongs to the detector: see "Left open".

## How it connects (for the lead; ip/bosring_core.sp not edited)

- Add pd_wide to bosring_core's ports (beside fb) and one line, where up and dn are the
  detector's outputs, the nets already shared by Xpfd and Xcp:

      Xpdw  up dn pfd_rst pd_wide vdd vss pdwide

- pfd_rst is the core's pfd_rst port, the one Xpfd takes.
- pd_wide goes out to the logic's pd_wide input (rtl/README.md), through the loop deck's bridge
  into the d_cosim logic. The core's usual `Cw_pd_wide pd_wide vss {cwire*cscale}` belongs there
  if pd_wide stays a local net.
- Add "pdwide" to the loop bench's `cell = [...]` in signoff/bosring.toml when the core includes
  it.
- **Output:** rise 10.1 ps and fall 8.5 ps (20-80 %) into 1 fF at tt; 6 to 16 ps over corners. It
  is static between pulses.
- **Cost in the loop deck:** 24 more BSIM instances (382 -> 406, about +6 % of the loop's time a
  simulated ns).
- **Step:** at tt the flop alone ran its pulse sequence at a 2 ps maximum step (a scratch deck,
  not committed). The 1.5 ps in its design deck is for the simulator quirk below, which came with
  the flop removed too. Its effect on the loop deck's 2 ps step is not yet tried.

## What failed, and why (for docs/failures.md, a block "Window flop (pdwide)")

- **A narrow pulse after a wide one left pd_wide at 1.**
  - Cause: in the first latch, both NMOS of the cross-coupled pair (q, w) shared one tail on pb.
    At the pulse's end q (boosted to 0.81 V by w's rise) and w (0.67 V) were both high, so q's
    old value won.
  - Fix: w is armed from pbd, two gates after pb, so the arming holds w through the decision.
    The clear device NNq is lvt with 3 fins; NNk is sram with 1 fin.
- **Twide shrank and followed the old state.**
  - Cause: w's rise at a pulse's start coupled into x through the gate-drain capacitance of the
    x devices. With only gate capacitance on x, x rose 0.14 V with w.
  - Fix: the pull-up's x device moved to the vdd side; Rd moved to the vdd side, so that the
    switch's and reset's drains (7 fins) sit on x; NNx went down to 1 fin.
- **Hysteresis of 32 ps.**
  - Cause: NNk (q's old value) took part in the pulse-end decision through the shared tail.
  - Fix: NNk got its own tail on pbd (20 ps), and NNx went from 2 fins to 1 (12 to 17 ps).
  - Left: 15 to 23 ps.
- **The design deck stopped with "Timestep too small" at 6.245 ns** (timestep 2.5e-24, "trouble
  with node vdn3#branch") at a 2 ps maximum step.
  - It stopped at the same point of a source's corner with the flop under test removed from the
    deck, and did not stop at 1.9 ps.
  - Cause: not found (the simulator's handling of the source's breakpoint).
  - Fix: 1.5 ps maximum step in the deck, as the div16 design deck uses.
- **Operating point failed, "trouble with node x1.n1"** (the NOR's series node):
  - at tt without rshunt, with the deck's spare sources present;
  - at ff, -40 C even with rshunt, once the NOR's PMOS were 1 fin each (tried to lighten up and
    dn).

  Fix: `.options rshunt=1e12 itl1=1000` as the loop deck sets, and the NOR's PMOS kept at
  2 fins.

## Left open (for signoff/pending)

- **pdwide-rv2-skew.** The cell's 0.16 fF on up and dn moves up/upb and dn/dnb by -0.33 to
  -0.57 ps. up/upb goes to 1.30 ps at tt and 1.25 at ff, against RV-2's 1 ps; before, 0.92 was
  the largest. The up/dn skew moves 0.03 ps at most. The fix belongs to the detector (ip/pfd.sp,
  not mine): re-balance its always-on gates (NPa5/NNa5, NPb5/NNb5, 2 + 2 fins) with the cell in
  place, or put an equal load on upb and dnb.
- **pdwide-wiring.** The cell is not yet in ip/bosring_core.sp or the loop deck (the lead's). It
  is not yet seen by the logic in a transistor run.
- **pdwide-seeds** (partly done). I ran four fixed seeds at tt only, with mm = 1 and
  `set rndseed=K`, K = 1 to 4, added to the .spiceinit that run.sh writes. Each seed was
  `bench/blocks/run.sh bench/blocks/pdwide.sp tt mm=1` (circuit of 0de75b2), then ngspice
  re-run in that folder.
  - Every pulse read as expected and no run failed.
  - Threshold from pd_wide = 0: 205, 195, 202.5, 192.5 ps. From pd_wide = 1: 187.5, 180, 185,
    172.5 ps.
  - Set during a pulse: 242 to 254 ps. Load on up: 0.157 to 0.161 fF; on dn: 0.161 to 0.165 fF.

  Left: seeds at ss and ff, and a seed loop in the deck itself (run.sh has no seed option).
- **pdwide-model.** model/pfd.sv uses T_WIDE = 200 ps and sets pd_wide exactly at T_WIDE. The
  transistors give:
  - a threshold of 158 to 243 ps over corners, with 15 to 23 ps of hysteresis;
  - a set during a pulse 45 to 60 ps later than the end-of-pulse threshold.

  The model could take T_WIDE a corner from this deck if the logic bench should see it.
- **Ideal Rd.** 330 kOhm, with no temperature coefficient in this project. A real high-value
  resistor would add its coefficient to Twide's 3 ps over temperature.

## Found in files I may not touch

- Nothing wrong found. One context note for the review rows: at phase 0 the detector's own up/dn
  skew is -1.4 to -1.6 ps at tt, ss and ff in this deck (pfd + pump, ideal 20 ps edges), already
  past RV-2's 1 ps without this cell. It is consistent with the review's "skews up to 2.1 and
  3.2 ps" pending as pfd-reset-pulse.
