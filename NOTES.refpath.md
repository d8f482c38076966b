# NOTES.refpath: the loop's static error at ss, the step comparison (RV-3), the ff abort (RV-4)

Helper refpath, branch refpath, 2026-12-21 08:34 to 10:50 UTC. Commits on the branch:
e251206 (the detector's input buffers and the design deck bench/blocks/pfd_slope.sp; every loop
and pump figure below is of this commit's circuits), b993742 (failure note, comments in pfd and
div16 only), 91b841d, bc71c90 and 76f90d8 (docs/review.md, docs/failures.md, this file).
Everything asked is done; what is left is under "Unfinished" at the end.

## Part 1: the static error at ss

**Cause (measured).** The detector's flops fire at a point of their clock edge that moves with the
edge's slope: the rvt evaluate device discharges y, which carries the 18-fin slvt output inverter
since issue 7's redesign. fb's edge comes from the divider and follows the corner (20-80 %: about
10 ps at ff, 14 at tt, 22 to 26 ps at ss), while the ideal reference's is 12 ps everywhere; the
old match of fb's edge to the reference's held at tt only. The pump bench and the fitted model
drive the detector with ideal edges of one slope, so neither saw it.

Design deck bench/blocks/pfd_slope.sp (new; detector and pump, both inputs ideal ramps, vctrl
held at 0.337 V by a source, vdum by the OTA; four copies at e = -12, -6, 0, +6 ps; the zero of
the charge over the first compared cycle), at ss:

| detector | fb 20 ps ramp (12 ps 20-80 %) | fb 43 ps ramp (25.8 ps 20-80 %) | slope's effect | y of the fb flop after fb's vdd/2 crossing (ref flop) |
|---|---|---|---|---|
| issue 7's (commit 0b072bb) | +0.195 ps | -5.44 ps | 5.6 ps | 23.9 ps (22.3), 29.9 ps (22.25) |
| with input buffers (e251206) | +0.164 ps | -1.39 ps | 1.6 ps | 28.6 ps (27.0), 30.2 ps (27.0) |

Commands: `OUT=/tmp/refpath/s_ss_20 bench/blocks/run.sh bench/blocks/pfd_slope.sp ss tfb=20p vc=0.337`,
likewise `tfb=43p` (issue 7's detector, run before e251206); the buffered detector was run as the
same deck with a copy of the buffered subcircuit under another name (tfb=20p, 43p) before it went
into ip/pfd.sp. Note: tfb and vc must be given: a `.param` default in the deck overrode them
(my first two runs measured nothing but the default; removed).

**Fix.** Alike input buffers in the detector (ip/pfd.sp): two inverters on each of ref and fb,
the first P:N 5:4 slvt (threshold 332.0 mV against vdd/2 = 332.5 at ss, 344.7 of 350 at tt,
359.4 of 367.5 at ff; DC sweep of single inverters, 2:2 slvt sat 14 to 20 mV low) at fanout 0.55,
the second 3:2 slvt into the flop's clock gates (6 fins). The flops now see edges from alike
drivers; only a fast inverter whose threshold sits at vdd/2 sees the pin's edge. Outputs, reset
path and sizes of the flops unchanged. 8 instances more: the loop deck 390 (was 382); 390 x
about 370 simulated ns (44 open, 326.5 closed) = 144,300, within the 150,000 budget.

**Loop bench after the fix** (commit e251206, `signoff sim signoff/bosring.toml loop --corner C
--out /tmp/refpath/fix_loop_C`, 2 ps, from the start near lock, 300 ns closed loop):

| corner | static_phase_error_ps | halves (ps) | rms | before (sign-off of 4808c98) | wall s (closed loop) |
|---|---|---|---|---|---|
| ss | 1.543 | -1.553, -1.534 (agree) | 0.070 | 8.062 (-8.29, -7.84) | 1723 |
| tt | 0.521 | 0.548, 0.494 (agree) | 0.035 | 1.69 | 1945 |
| ff | 1.468 | -1.496, -1.441 (agree) | 0.065 | 0.311 | 1639 |

power_mw at ss 2.9208 (was 2.9201), tt 3.318, ff 4.078. At ff the error grew (0.31 to 1.47 ps):
fb's edge there (9 ps) is faster than the reference's (12 ps), which with the old detector offset
the pump's own error; the three corners now sit near the pump bench's estimates (1.5 to 2.4 ps).
fb's 20-80 % edge in these runs: ss 25.3, tt 14.9, ff 9.1 ps (sign-off run: 22.3, 12.7, 7.4 by the same
measure, /tmp/refpath/ana/edge.py on loop.dat). fb's edge in the ss loop: 25.3 ps 20-80 % (the
buffers' 9 fins of slvt gate on fb; it was 22.3 ps by the same measure in the sign-off run's
loop.dat, which the lead's figure gives as 26 ps). What is left (1.5 ps at ss and ff) is near
the pump bench's estimates of the pump's own error (1.99 ps at ss, 2.37 at ff); the buffers' own
slope sensitivity (about 0.07 ps a ps of edge) can account for about 1 ps at ss only. A stronger
fb driver in div16 is the next try (not tried: one more 35-minute ss loop did not fit).

**Pump bench at ss** (`signoff sim /tmp/refpath/patience.toml pump --corner ss --at temp=125 -j 1
--out /tmp/refpath/fix_pump_ss125`, where patience.toml is `include = "signoff/bosring.toml"`,
`name = "bosring"`, `patience = 3`; commit e251206; 7 minutes): reference_spur -106.6 dBc (limit
-35, met; was -106.64), pump_window 7.065 % (limit 10, met; unchanged), reset pulse 48.48 ps (was
48.39), up/upb 1.27 ps (1.25), dn/dnb 2.73 ps (2.69), static error estimate 1.985 ps (2.057). So
the detector's outputs, reset pulse and skews are as before within 0.1 ps (not better). The
stretch row static_error_seeds read 13.675 ps (was 11.313): the 8 new devices each take a draw
before the pump's, so all 20 seeds are other parts (mismatch sigma 11.47 % against 10.48 %); the
two figures are not a like-for-like comparison, and the buffers' own offset is one more term.

A first pump run, `signoff sim signoff/bosring.toml pump --corner ss`, ran its four temperature
points side by side (4 jobs, so for 13 minutes I had 5 to 6 ngspice runs going, above my 3
cores: my error, I had not seen that --corner ss spans the temperatures) and each hit the 13-minute
time-out under the machine's load; its ss (125 C) part had printed the same pump_window and
reference_spur figures before the seeds.

## Part 2: RV-3, the step comparison

The brief's LOOP_TRUN=200e-9 holds 50 reference cycles, not 64: the bench printed no figure
(`pll.py: too few reference or feedback edges after the release`, exit 1). The runs' loop.dat
files are intact; the figures below come from them through bench/pll.py's own rising_edges and
phase_errors (window shortened), script /tmp/refpath/ana/steps.py (not committed). All three at
commit 0b072bb (the detector before the buffers; the 2 ps run from an export of that commit, as
the worktree had moved on), tt:

- 3 ps: `LOOP_TSTEP=3e-12 LOOP_TRUN=200e-9 signoff sim signoff/bosring.toml loop --corner tt --out /tmp/refpath/step3_tt` (22:23 wall in all)
- 2 ps: `LOOP_TSTEP=2e-12 LOOP_TRUN=200e-9 signoff sim signoff/bosring.toml loop --corner tt --out /tmp/refpath/step2_tt` (27:28)
- 1 ps: the same under signoff passed the bench's 45 minutes and was ended by signoff (no data).
  Run again as `LOOP_TSTEP=1e-12 LOOP_TRUN=200e-9 python3 bench/pll.py loop` with
  SIGNOFF_HEADER, SIGNOFF_NETLIST and SPICE_USERINIT_DIR from that run's folder, SIGNOFF_VDD=0.7,
  SIGNOFF_CORNER=tt, SIGNOFF_DIR=/tmp/refpath/step1b_tt (39:38 wall in all).

signoff does pass the environment through (the 3 ps run's deck has tstep=3e-12).

| step | closed-loop wall s | s a simulated us | mean e, last 32 (halves) | last 48 (halves) | minus 1 ps, last 48: mean / worst cycle |
|---|---|---|---|---|---|
| 1 ps | 2140 | 10460 | -1.877 (-1.925, -1.829) | -1.657 (-1.457, -1.856) | - |
| 2 ps | 1410 | 6893 | -1.779 (-1.825, -1.733) | -1.543 (-1.323, -1.762) | 0.114 / 0.204 |
| 3 ps | 1169 | 5714 | -1.203 (-1.275, -1.131) | -1.116 (-1.063, -1.168) | 0.541 / 0.716 |

The largest step within 0.3 ps of the 1 ps run is 2 ps (0.10 ps off over 32 cycles); 3 ps is
0.67 ps off. 3 ps did not abort. The machine carried 10 to 11 jobs on 8 cores, so the times are
high. The 1 ps run at 2140 s for 205 ns passes the bench's 45 minutes once the 44 ns open loop and
the band search are added on a loaded machine: any 1 ps loop run needs patience = 3 or a direct
run. Written into docs/review.md (RV-3 row and DR-8).

## Part 3: RV-4, the ff abort

Reproduced, then narrowed by swapping leaves into an export of commit 72e7ef4 (the tree of the
old failure note; its cells are those of 4322edc, the run that failed). Each run:
`LOOP_TSTOP=24e-9 signoff sim signoff/bosring.toml loop --corner ff --out /tmp/refpath/X` from
the export's root (band search, then the loop deck to 24 ns; pll.py then fails on too few edges,
which is expected; what counts is t_end and the abort line in runs/loop/run0.log). About 2.5 to 5
minutes each.

| run | leaves from 8462f4c (issue 7) | result |
|---|---|---|
| old_ff | none | abort at 20.5 ns, timestep 2.5e-24, "vcpen#branch" (reproduced) |
| oldcp_ff | cp | same abort, vcpen#branch |
| oldnpv_ff | none; old cp's NPv source moved from en to vdd | same abort |
| oldpfd_ff | pfd | same abort, vcpen#branch |
| t1_ff | pfd, cp | same abort, now "vringen#branch" |
| t3_ff | pfd, cp, vmid, lpf, ota | same abort, vcpen#branch |
| t4_ff | pfd, cp, bias, vtoi, ring, div16, phase_buf, divload | runs to 24 ns (band 5, was 13) |
| t5_ff | pfd, cp, bias, vtoi | runs to 24 ns (band 5) |
| t6_ff | pfd, cp, ring, div16, phase_buf, divload | abort at 20.5 ns, vcpen#branch (band 13) |
| t2_ff | today's 8462f4c tree, pll.py changed to hold reset over the 0.5..20.5 ns edges, ring and divider from 1 ns | runs to 24.55 ns |

Shown: the abort is not in the detector or the pump (nor in the filter, OTA, vmid), and the
branch ngspice names is not the failing node (it changed from vcpen to vringen with no change to
either source: both drive only gates). Shown: issue 7's bias and V-to-I (RV-6, RV-7) remove it, its ring,
buffers and divider do not, and today's deck no longer aborts on reference edges in reset at ff.
Not separated: whether it is the old V-to-I's circuit or the band it lands on (the new V-to-I
moves the band from 13 to 5 at ff); the node that fails was not found (ngspice reports only the
branch). Written into the
failure entry (Simulator and benches) and the RV-4 row.

## For docs/failures.md (done in this branch)
- Pump side: the ss static error entry now has its cause and fix (above).
- Simulator and benches: the ff abort entry rewritten with what was shown and what is inferred.

## For the pending list (signoff/pending, not edited)
- `bosring:spec:static_phase_error`: met at ss (1.543 ps), tt (0.521), ff (1.468) with commit
  e251206; the row can go once the lead's sign-off run confirms it.
- static_error_seeds (stretch) at ss: 13.675 ps on a new draw of the 20 parts (was 11.313).
- pfd-reset-pulse and the skews: unchanged by this work (48.48 ps at ss; 1.27 and 2.73 ps).

## Found wrong in files I was not to touch
- The brief (Part 2): LOOP_TRUN=200e-9 does not keep 64 locked cycles: 200 ns is 50 reference
  cycles; 64 need at least 256 ns plus the margin the pairing takes (270e-9).
- README.md's results table still shows the sign-off run of 4808c98 (8.062 ps at ss); I left it
  for the lead's next sign-off run.
- signoff/pending's static_phase_error row describes the 8.06 ps miss; it should change as above.

## Unfinished
- The buffers' remaining slope sensitivity (up to about 1 ps at ss) is not cut further (a
  stronger fb driver is the next try).
- A 64-cycle step comparison (LOOP_TRUN=270e-9 at 1, 2 and 3 ps) was not run.
