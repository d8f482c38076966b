# Notes of the pump helper (issue 7, parts 1 and 2)

For the lead to fold into docs/failures.md ("Pump side") and docs/review.md (DR-3, RV-2, RV-5).
Everything below was run on branch pump; each figure names its command. Corner runs of the pump
bench were made with `signoff sim signoff/bosring.toml pump --corner C --at temp=T` from a copy
of this worktree at the commit that adds this file's first version (the same circuit and
scripts), one core each.

## What was built

- bench/pump.py, bench/pump_loop.sp, bench/pump_spe.sp: the pump bench (signoff bench "pump").
  1. The ring's gain: bench/ring.py's sweep() three times (bands 0, 4, .., 28, 31 at vdd/2; the
     bands inside the bracketing pair; the nearest band at v_est -+ 20 mV): 46 to 61 s.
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
  gated by yb); delay chain, flop reset devices and output stage slvt; outputs 10 P / 8 N fins,
  upb/dnb transmission gates 2 + 2 fins. 37 instances before, 38 now. ip/ota.sp unchanged.
- The loop deck (bench/loop.sp around ip/bosring_core.sp) grows from 256 to 333 instances:
  333 x 326.5 ns (22 open + 304.5 closed) = 109,000 instance-ns, against the 150,000 budget.

## Figures (pump bench, nominal part, mm = 0)

FIGURES_TABLE

Icp with this worktree's bias block is 42.4 to 46.8 uA, because ib_cp delivers 8.75 to 9.38 uA,
not 10; the pump itself gives Icp = 4.85 to 4.97 ib (icp_per_ib), so with the 10 uA the bias
helper keeps into the pump's diode Icp is 48.5 to 49.7 uA, inside 50 uA +-10% at every corner.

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
  slvt throughout the reset path: 45.7 ps at ss.
- **Reset pulse 30 to 45 ps over corners is out of a gate chain's reach.** An inverter's delay
  moves 1.80 (slvt), 1.86 (lvt), 1.98 (rvt) times from ff (-40 C, 0.735 V) to ss (125 C,
  0.665 V) (a five-inverter chain at FO1 in each flavour, bench/blocks/run.sh at the three
  corners and three temperatures); 45/30 asks 1.5. Attempts: rvt chain (75 ps at ss, earlier),
  lvt (64.5 ps ss, 33 ff), slvt chain and outputs (45.7 ss, 24.2 ff). Ideal R and C scale with
  the corner the wrong way (+20% at ss), and the detector has no bias input for a constant
  current. Best: 24.2 to 45.7 ps; the pump's switches turn fully on within the 24 ps at ff
  (the charge per cycle stays linear through 0 in bench/blocks/pfd.sp: 0.13 ps offset at ff).
  Open: 30 ps at ff and 45 ps at ss cannot both hold without a corner-tracking delay element.
- **upb led up by 5 to 7 ps** once upb drove a transmission gate into a 32-fin gate (the old
  3 + 3-fin always-on gate). Fix: 2 + 2 fins: up/upb within 1.2 ps at every corner run.
- **dn/dnb skew stays 1.3 to 2.7 ps** (worst at the low window end at ss): dn also feeds g1's
  pull-up and drives a switch that turns on while dnb's turns off. Not fixed in the time.
- **The first part deck's DC points failed** ("singular matrix" at the pump's inputs): the
  static-level switches were controlled by (0, ksel), never on. Fix: a complementary control.
- **Seeds in the part deck came out as 40 parts, not 20**: two copies (one at each end) in one
  deck draw separate devices. Fix: one copy, both ends by `alter` of vctrl's source.
- **A later `.option seed` does not override the signoff header's** (ngspice keeps the first).
  Fix: the bench writes its seed before the header include.

## For docs/review.md

REVIEW_ROWS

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
