# Notes of the pump helper (issue 7, parts 1 and 2)

For the lead to fold into docs/failures.md ("Pump side") and docs/review.md (DR-3, RV-2, RV-5).
Everything below was run on branch pump; each figure names its command. Corner runs of the pump
bench were made with `signoff sim signoff/bosring.toml pump --corner C --at temp=T` from copies
of this worktree at commits de97001 (tt 25, ss 125, ff -40, ss 25, ff 25, tt 125) and 8c62f28
(tt -40, ss -40, ff 125: the same circuit, a shorter part transient), one core each. The last
commit (d250497) puts the detector's two x-reset devices back to rvt (Design failures, 'slvt x-reset
devices'); after it only the part deck was rerun at the three corners (PUMP_SKIP_LOOP=1
PUMP_SEEDS=0, table below): the spur, the seeds and the loop bench are of de97001's detector.

## What was built

- bench/pump.py, bench/pump_loop.sp, bench/pump_spe.sp: the pump bench (signoff bench "pump").
  1. The ring's gain: bench/ring.py's sweep() three times (bands 0, 4, .., 28, 31 at vdd/2; the
     bands inside the bracketing pair; the nearest band at v_est -+ 20 mV): 46 to 76 s.
  2. The locked loop: transistor pfd, cp, ota, lpf, vmid (force tied low) and bias, around
     ip/behav's vco_b (f0 = 4 GHz at the ring's vctrl for 4 GHz, gain = the ring's Kvco there)
     and div16_b; ideal 250 MHz reference (20 ps edges); fb loaded with the logic's 2 fF; C1 and
     C2 start at that vctrl and the first fb edge is aimed at a reference edge. 30 ns of settling,
     then vctrl over the last 10 whole reference cycles, its straight-line drift removed:
     V1 at fref, ref_spur_dbc = 20 log10(Kvco V1 / (2 fref)). About 120 to 140 s at 2 ps.
  3. One part at both window ends (vctrl held at 0.20 V, then vdd - 0.20 V, by a source): four
     DC operating points (up = dn = 1: Iup - Idn; up only: Iup; en = 0 with both levels: the
     leakage) and a 0.52 ns transient with ref and fb rising together: reset pulse, up/upb and
     dn/dnb skews (both edges), path skew s = (t_gpo_fall - t_gno_rise) - (t_gpo_rise -
     t_gno_fall) at vdd/2 on the pump's switch gates, and the static error estimate
     e = -(Iup - Idn) / Icp x W + s (fb after ref where the cycle's charge balances).
     The pump's inputs reach it from the detector through 1-Ohm ideal switches (0.03 ps), or
     from static levels for the DC points, so every analysis sees the same devices.
  4. The same part deck for seeds 1 to 20 with mm = 1, the seed written before the header
     (ngspice keeps the first `.option seed`; the header's seed=1 would win otherwise):
     spe_seeds_ps = worst |e| over 20 seeds and both ends; mismatch_seeds_sigma_pct.
- ip/cp.sp: each mirror device of the up/down ratio (NR, NPB, NS, NPS) is ten separate unit
  stacks (self-cascode, rvt below, slvt above; NMOS 2 + 2 fins, PMOS 4 + 4 fins, 5 uA a unit);
  the PMOS diode carries the full 50 uA (1:1 PMOS mirror). All four switches 32 fins slvt; every
  switch gate is driven from one detector output through a 3 + 3-fin transmission gate held on by
  en, with a 1-fin keeper for en = 0 (gpo = upb, gpd = up, gno = dn, gnm = dnb): UP and DN
  alike, no enable stack on one side. 26 instances before, 102 now.
- ip/pfd.sp: reset gate g1 symmetric (a pull-up from dn gated by ya and its mirror image from up
  gated by yb); delay chain, y's pull-up and output stage slvt, x's reset device rvt 5 fins;
  outputs 10 P / 8 N fins, upb/dnb transmission gates 2 + 2 fins. 37 instances before, 38 now.
  ip/ota.sp unchanged. bench/pump_pfd_hold.sp: a design deck, a 3.7 ns UP and DN pulse held.
- The loop deck (bench/loop.sp around ip/bosring_core.sp) grows from 256 to 333 instances:
  333 x 326.5 ns (22 open + 304.5 closed) = 109,000 instance-ns, against the 150,000 budget.

## Figures (pump bench, nominal part, mm = 0)

Nine runs of the whole bench (de97001; tt -40, ss -40, ff 125 at 8c62f28). e lo, e hi: the static
error estimate at vctrl = 0.20 V and vdd - 0.20 V (fb after ref); seeds: spe_seeds_ps; sigma:
mismatch_seeds_sigma_pct; wall: the bench's wall_s.

| corner, temp | spur dBc | Kvco GHz/V | window % | Icp uA | Icp/ib | ib_cp uA | leak nA | reset ps | up/upb ps | dn/dnb ps | path skew ps | e lo ps | e hi ps | seeds ps | sigma % | wall s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, -40 C | -98.69 | 2.3437 | 1.756 | 44.044 | 4.9650 | 8.871 | 0.0471 | 29.620 | -1.572 | -1.615 | 4.025 | 3.612 | 0.416 | 8.905 | 11.66 | 415 |
| tt, 25 C | -104.19 | 2.1782 | 2.722 | 45.031 | 4.9458 | 9.105 | 0.0475 | 32.367 | -1.216 | 1.486 | 3.923 | 3.079 | -0.366 | 9.187 | 9.69 | 562 |
| tt, 125 C | -101.94 | 1.9245 | 5.782 | 46.572 | 4.8898 | 9.524 | 0.3378 | 36.258 | 0.978 | 2.835 | 3.369 | 1.273 | 0.748 | 9.153 | 9.49 | 529 |
| ss, -40 C | -108.36 | 1.3426 | 2.056 | 41.282 | 4.9511 | 8.338 | 0.0257 | 37.352 | -2.075 | -2.191 | 5.802 | 5.331 | 1.907 | 10.695 | 10.71 | 425 |
| ss, 25 C | -105.31 | 1.2878 | 3.369 | 41.662 | 4.9219 | 8.465 | 0.0250 | 40.936 | -1.549 | -1.713 | 5.522 | 4.498 | 1.130 | 10.383 | 9.15 | 526 |
| ss, 125 C | -103.99 | 1.3542 | 6.209 | 42.435 | 4.8521 | 8.746 | 0.1950 | 45.700 | 1.193 | 2.709 | 4.632 | 2.024 | 1.732 | 11.149 | 9.58 | 489 |
| ff, -40 C | -88.81 | 2.8703 | 1.622 | 46.674 | 4.9749 | 9.382 | 0.0881 | 24.482 | -1.158 | 1.271 | 2.727 | 2.335 | -0.798 | 7.799 | 12.60 | 573 |
| ff, 25 C | -93.84 | 2.6182 | 2.797 | 48.096 | 4.9635 | 9.690 | 0.0904 | 26.597 | -0.889 | 2.049 | 2.707 | 1.967 | -0.748 | 7.815 | 10.30 | 499 |
| ff, 125 C | -103.42 | 2.2732 | 5.934 | 50.239 | 4.9182 | 10.215 | 0.5311 | 29.719 | 0.788 | 3.210 | 2.311 | 0.548 | 0.632 | 7.832 | 9.53 | 389 |

After d250497 (x-reset devices rvt), part deck only (`PUMP_SKIP_LOOP=1 PUMP_SEEDS=0 signoff sim
signoff/bosring.toml pump --corner C --at temp=T`, 13 to 19 s each):

| corner, temp | window % | Icp uA | leak nA | reset ps | up/upb ps | dn/dnb ps | path skew ps | e lo ps | e hi ps |
|---|---|---|---|---|---|---|---|---|---|
| tt, 25 C | 2.722 | 45.031 | 0.0475 | 33.977 | -1.216 | 1.487 | 3.996 | 3.110 | -0.536 |
| ss, 125 C | 6.209 | 42.435 | 0.1950 | 48.376 | 1.263 | 2.718 | 4.721 | 1.961 | 1.586 |
| ff, -40 C | 1.621 | 46.674 | 0.0882 | 25.596 | -1.158 | 1.271 | 2.785 | 2.374 | -0.940 |

Icp with this worktree's bias block is 41.3 (ss, -40 C) to 50.2 uA (ff, 125 C), because ib_cp
delivers 8.34 to 10.2 uA, not 10; the pump itself gives Icp = 4.85 to 4.97 ib (icp_per_ib), so
with the 10 uA the bias helper keeps into the pump's diode Icp is 48.5 to 49.7 uA, inside
50 uA +-10% at every corner and temperature, both window ends. Leakage into vctrl at en = 0:
0.53 nA at most (ff, 125 C), against 2 nA. Rows: reference_spur met everywhere (worst
-88.8 dBc, ff, -40 C), pump_window met everywhere (worst 6.2%, ss, 125 C), static_error_seeds
(stretch) missed at tt and ss. Wall time a run: 389 to 573 s (the three de97001 runs at the
corners' own temperatures were 489 to 573 s; 8c62f28 cut the seeds' part runs by about a third).

## Loop bench at tt, with these leaves

`signoff sim signoff/bosring.toml loop --corner tt` (a copy of this worktree, the circuit of the
commit that adds the pump bench): band 8, phase_locked 1 from the first comparison (0.32 ps),
static_phase_error_ps 2.05 (halves -2.10 and -2.00 ps, agree), power_mw 0.579, peak phase error
2.21 ps; 304.5 ns closed loop in 1155 s of one core (3.79 ks a simulated us, 333 instances),
wall_s 1271. Before (README, e184f5b): 4.20 ps, 0.554 mW, 2.87 ks a simulated us at 256.

## Design failures (what, cause, fix)

- **Strong-inversion pump mirrors lost 12 to 20% at the window ends at ss.** Units at 5 uA a fin
  (NMOS 1 fin, PMOS 2) matched well over seeds (sigma((Iup - Idn)/Iup) 9% at tt in a 20-copy
  DC deck) but the self-cascodes left saturation with 0.2 V less the switch drop at 0.665 V,
  125 C: 11 to 18% mismatch at the ends. Cause: the control window leaves the sources under
  0.2 V, and strong inversion needs more. Fix: moderate inversion (NMOS 2.5 uA a fin, PMOS 1.25)
  in ten units, 32-fin switches: 6.2% at ss; the seeds' sigma is then 9.6% (ss), and the
  stretch row static_error_seeds is missed (below).
- **Heavier switch gates lengthened the reset pulse** to 73.5 ps at ss (the 32-fin switches
  behind each output). Fix: output inverters 10 P / 8 N fins, flop reset devices 5 and 8 fins,
  slvt throughout the reset path: 45.7 ps at ss (de97001), 48.4 ps after the next entry.
- **slvt x-reset devices ended long detector pulses early at 125 C.** bench/pump_pfd_hold.sp
  (ref 3.7 ns ahead of fb, and the reverse): at ss, 125 C, UP fell 997 ps and DN 989 ps before
  the late edge (tt, 125 C: 1.85 ns before), so the detector could not hold a pulse across a
  cycle during acquisition. Cause: x is dynamic while the clock is high, and the slvt device
  that resets it leaks it down. Fix: rvt, 5 fins (the old detector's flavour): the pulses end
  70 and 69 ps after the late edge at ss, 125 C. Cost: reset pulse 45.7 to 48.4 ps at ss.
- **Reset pulse 30 to 45 ps over corners is out of a gate chain's reach.** An inverter's delay
  moves 1.80 (slvt), 1.86 (lvt), 1.98 (rvt) times from ff (-40 C, 0.735 V) to ss (125 C,
  0.665 V) (a five-inverter chain at FO1 in each flavour, bench/blocks/run.sh at the three
  corners and three temperatures); 45/30 asks 1.5. Attempts: rvt chain (75 ps at ss, earlier),
  lvt (64.5 ps ss, 33 ff), slvt chain and outputs (45.7 ss, 24.2 ff; with the rvt x-reset
  devices 48.4 ss, 25.3 ff). Ideal R and C scale with
  the corner the wrong way (+20% at ss), and the detector has no bias input for a constant
  current. Now: 25.3 (ff) to 48.4 ps (ss); bench/blocks/pfd.sp (charge per cycle against
  phase, -60 to +60 ps) ran at tt, ss and ff during the design, not after the last commit.
  Open: 30 ps at ff and 45 ps at ss cannot both hold without a corner-tracking delay element.
- **upb led up by 5 to 7 ps** once upb drove a transmission gate into a 32-fin gate (the old
  3 + 3-fin always-on gate). Fix: 2 + 2 fins: up/upb within 1.2 ps at every corner run.
- **Skews over 1 ps remain**: up/upb up to 2.1 ps and dn/dnb up to 3.2 ps over the nine runs
  (table); the path skew moves with vctrl (+2.3 to +5.8 ps at 0.20 V, -1.2 to +1.9 ps at the top),
  as the switch gates' Miller charge depends on the switch's drain and source voltages. Not
  fixed in the time; it is what puts the estimate over 4 ps at ss, -40 C and 25 C (low end).
- **The first part deck's DC points failed** ("singular matrix" at the pump's inputs): the
  static-level switches were controlled by (0, ksel), never on. Fix: a complementary control.
- **Seeds in the part deck came out as 40 parts, not 20**: two copies (one at each end) in one
  deck draw separate devices. Fix: one copy, both ends by `alter` of vctrl's source.
- **A later `.option seed` does not override the signoff header's** (ngspice keeps the first).
  Fix: the bench writes its seed before the header include.

## For docs/review.md

Rows to replace the **pending** text of DR-3, RV-2 and RV-5 (pump part). Commands: the pump bench
as above (`signoff sim signoff/bosring.toml pump --corner C --at temp=T`), the loop bench
`signoff sim signoff/bosring.toml loop --corner tt`.

| # | test or run that shows it | state |
|---|---|---|
| DR-3 | pump bench: (\|Iup - Idn\| / Icp) x reset pulse at both window ends, every corner and temperature (table above) | **shown** for the product at every corner and temperature: at most 2.1 ps (tt, 125 C), 2.8 ps (ss, 125 C; 3.0 ps with the rvt x-reset devices, 6.2% x 48.4 ps) and 1.8 ps (ff, 125 C), against the plan's 3 ps; the model assertion **pending** (model bench) |
| RV-2 | pump bench: static error estimate at both window ends at every corner; loop bench at tt | **shown** at the three corners (tt 3.11, ss 1.96, ff 2.37 ps at the worse end, after d250497), **not** at every temperature: ss at -40 C 5.33 ps and at 25 C 4.50 ps (low window end, path skew 5.8 and 5.5 ps; de97001/8c62f28), the rest within 3.6 ps and the loop at tt (static_phase_error_ps 2.05, halves 2.10 and 2.00 ps; was 4.20); drives alike (transmission gates on all four switch gates, no one-sided enable stack) and a symmetric reset gate **built**; the plan's detector budgets **not met**: reset pulse 25.3 (ff) to 48.4 ps (ss) against 30 to 45 ps, up/upb skew up to 2.1 ps and dn/dnb up to 3.2 ps against 1 ps (Design failures above); loop at ss and ff **pending** (not run here) |
| RV-5 (pump) | pump bench, stretch row static_error_seeds (20 seeds, mm = 1, both ends) | **built**, stretch **missed** at tt and ss: spe_seeds_ps 8.9 to 9.2 (tt), 10.4 to 11.1 (ss), 7.80 to 7.83 (ff) ps against 8 (de97001/8c62f28); sigma((Iup - Idn) / Icp) 9.2 to 12.6% over 20 seeds (the review measured 82% on the old pump); mirrors split in ten units each, at moderate, not strong, inversion (the window's headroom at ss, Design failures above) |

## Findings in files I do not own

- ip/bias.sp (bias helper): ib_cp delivers 9.11 uA at tt, 8.75 at ss (125 C), 9.38 at ff
  (-40 C) into the new pump's diode; Icp follows it (42.4 uA at ss). The pump's own ratio holds.
- architecture.md, Blocks table (pfd): "30 to 45 ps over corners" needs a delay whose ss/ff
  ratio is 1.5; this kit's gates give 1.8 to 2.0 (above). The row needs a corner-tracking delay
  or a range that the physics allows; no limit was eased here.
- architecture.md, Blocks table (cp): "mirrors in strong inversion and split" conflicts with
  the 0.2 V the window leaves at ss; a servo that sets the PMOS source's gate so that the
  sources' net current into the dummy node is zero (same devices, so no mirror mismatch) would
  cancel Iup - Idn in a real part, but changes what the OTA does (a plan change for the lead).
- The core's loop deck now holds 333 instances (was 256).
