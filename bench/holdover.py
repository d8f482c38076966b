#!/usr/bin/env python3
"""Holdover bench: a lost reference while locked (design review RV-17), on transistors.

    python3 bench/holdover.py      (run by signoff at each corner: the row holdover_droop)

One run of bench/holdover.sp under the sign-off header and netlist (cells pfd cp ota lpf vmid
bias reflost): the detector, pump, OTA, filter, vmid (off), bias and the lost-reference flop,
with an ideal fb at 250 MHz and the reference locked to it (phase 0) for NREF rising edges, then
stopped, lock = 1 and cp_en = 1 throughout the locked part. The deck runs TAFTER past the first
missing edge's due time, so that the charge taken from C2 has shared itself with C1 (R1 C1 C2 /
(C1 + C2), 7.5 ns at tt, 10.8 at ss: 80 ns leaves settle_mv, vctrl less C1's node, at a few uV).
Prints the deck's figures (droop_mv, charge_fc, pump_on_ns, ref_lost_ns, false_trip and the
checks beside them), the deck's instances and simulated ns, and wall_s. Exits non-zero if the
simulation fails, stops early or a measure fails; a pump that never opens within the deck is
printed as pump_opened = 0 with its droop (no pump_on_ns), not as a failure.
"""
import os, sys, time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice  # noqa: E402

NREF = 10          # reference rising edges before it stops: lock is high over the last nine
TAFTER = 80e-9     # after the first missing edge's due time
TSTEP = 2e-12      # maximum step (known here: ASAP7 decks abort above 3 ps)
T0, TPER = 1e-9, 4e-9
FIGURES = ["droop_mv", "charge_fc", "pump_opened", "ref_lost_seen", "false_trip", "locked_drift_mv",
           "settle_mv", "charge_droop_mv", "vctrl_before_v"]
# printed by the deck only when the event came within it (pump_opened, ref_lost_seen = 1): a pump
# that never opens is the circuit's result, which droop_mv prices, not a failed measure
EVENTS = [("pump_on_ns", "pump_opened"), ("ref_lost_ns", "ref_lost_seen")]
CELLS = ["pfd", "cp", "ota", "lpf", "vmid", "bias", "reflost"]


def fail(msg):
    print(f"holdover.py: {msg}", file=sys.stderr)
    sys.exit(1)


def instances():
    """BSIM-CMG instances (names N...) of the deck's cells in the sign-off netlist."""
    n, cur = {}, None
    for line in open(spice.env("SIGNOFF_NETLIST")):
        w = line.split()
        if not w or w[0].startswith("*"):
            continue
        if w[0].lower() == ".subckt":
            cur = w[1].lower()
            n[cur] = 0
        elif w[0].lower() == ".ends":
            cur = None
        elif cur is not None and w[0][0] in "Nn":
            n[cur] += 1
    missing = [c for c in CELLS if c not in n]
    if missing:
        fail(f"cells missing from the netlist: {missing}")
    return sum(n[c] for c in CELLS)


def main():
    t_start = time.time()
    out = os.path.join(spice.env("SIGNOFF_DIR"), "runs", "holdover")
    tstop = T0 + NREF * TPER + 10e-12 + TAFTER
    print(f"# holdover bench at {os.environ.get('SIGNOFF_CORNER')} {os.environ.get('SIGNOFF_TEMP')} C: "
          f"reference stopped after {NREF} edges, {tstop * 1e9:.1f} ns at {TSTEP * 1e12:g} ps")
    try:
        log, wall = spice.run(out, "holdover bench", f"nref={NREF} tafter={TAFTER:g} tstep={TSTEP:g}",
                              ["bench/holdover.sp"], tstop)
    except spice.SimError as e:
        fail(str(e))
    try:
        vals = spice.values(log, FIGURES)
        for flag in ("false_trip", "pump_opened", "ref_lost_seen"):
            if vals[flag] not in (0.0, 1.0):
                fail(f"{flag} = {vals[flag]}")
        vals.update(spice.values(log, [n for n, f in EVENTS if vals[f] == 1.0]))
    except spice.SimError as e:
        fail(f"{e} (see {out})")
    for name in FIGURES + [n for n, f in EVENTS if vals[f] == 1.0]:
        print(f"{name} = {vals[name]:.6g}")
    n = instances()
    print(f"instances = {n}")
    print(f"simulated_ns = {tstop * 1e9:.1f}")
    print(f"sim_wall_s = {wall:.1f}")
    print(f"wall_s = {time.time() - t_start:.1f}")


if __name__ == "__main__":
    main()
