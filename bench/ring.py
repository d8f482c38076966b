#!/usr/bin/env python3
"""Ring bench: every band's frequency at vctrl = 0.20 V, vdd/2 and vdd - 0.20 V.

Run by signoff (command bench) at each corner and temperature of the range rows; writes one
wrapper deck a run in $SIGNOFF_DIR/runs, each including $SIGNOFF_HEADER, $SIGNOFF_NETLIST and
bench/ring.sp. Prints f_low_ghz, f_high_ghz, overlap_min_pct, and for each band its step to the
next, its span across the window and its Kvco/f (design review, DR-1).
Writes tuning_CORNER_TEMP.csv in $SIGNOFF_DIR; bench/plot_tuning.py plots it (make tuning).
"""
import os, sys, time, subprocess, concurrent.futures as cf

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BANDS = range(32)
if os.environ.get("RING_BANDS"):  # design aid only: a subset of bands
    BANDS = [int(b) for b in os.environ["RING_BANDS"].split(",")]


def fail(msg):
    print(f"ring.py: {msg}", file=sys.stderr)
    sys.exit(1)


def simulate(band, vc, tag, out):
    """One ngspice run: frequency of ph0 for this band at control voltage vc."""
    bits = " ".join(f"b{i}={(band >> i) & 1}" for i in range(5))
    try:
        log, _ = spice.run(os.path.join(out, f"b{band:02d}_{tag}"), f"ring bench, band {band}, "
                           f"vctrl {vc:.4f} V", f"{bits} vc={vc:.5f}", ["bench/ring.sp"], spice.RING_TSTOP,
                           timeout=600)
        t1, t2 = spice.measures(log, ["t1", "t2"])
    except (spice.SimError, subprocess.TimeoutExpired) as e:
        fail(f"band {band} vctrl {vc:.4f}: {e}")
    return 4 / (t2 - t1) / 1e9


def main():
    t_start = time.time()
    vdd = float(os.environ["SIGNOFF_VDD"])
    out = os.path.join(os.environ["SIGNOFF_DIR"], "runs")
    points = {"low": 0.20, "mid": vdd / 2, "high": vdd - 0.20}
    jobs = int(os.environ.get("RING_JOBS", "1"))  # signoff runs the corners side by side
    with cf.ThreadPoolExecutor(jobs) as ex:
        fut = {(b, t): ex.submit(simulate, b, v, t, out) for b in BANDS for t, v in points.items()}
        f = {k: v.result() for k, v in fut.items()}
    window = points["high"] - points["low"]
    print(f"# ring bench at {os.environ.get('SIGNOFF_CORNER')} {os.environ.get('SIGNOFF_TEMP')} C, "
          f"window {points['low']:.3f}..{points['high']:.3f} V")
    print("# band  f_low  f_mid  f_high (GHz)  span_pct  kvco_per_v  step_pct")
    steps, overlaps, kv = [], [], []
    for b in BANDS:
        lo, mid, hi = f[(b, "low")], f[(b, "mid")], f[(b, "high")]
        span = 100 * (hi - lo) / mid
        kvf = (hi - lo) / window / mid
        kv.append(kvf)
        line = f"# {b:4d} {lo:6.3f} {mid:6.3f} {hi:6.3f}  {span:8.2f}  {kvf:8.3f}"
        if b + 1 in BANDS:
            step = 100 * (f[(b + 1, "mid")] / mid - 1)
            steps.append(step)
            overlaps.append(100 * (hi - f[(b + 1, "low")]) / f[(b + 1, "low")])
            line += f"  {step:7.2f}"
        print(line)
    if list(BANDS) != list(range(32)):
        return  # a design subset prints no figures
    # lowest band reaches down, highest band reaches up: the whole range, ends included
    print(f"f_low_ghz = {min(f[(b, 'low')] for b in BANDS):.4f}")
    print(f"f_high_ghz = {max(f[(b, 'high')] for b in BANDS):.4f}")
    print(f"overlap_min_pct = {min(overlaps):.3f}")
    print(f"step_max_pct = {max(steps):.3f}")
    print(f"step_min_pct = {min(steps):.3f}")
    print(f"kvco_per_v_min = {min(kv):.4f}")
    print(f"kvco_per_v_max = {max(kv):.4f}")
    print(f"monotonic = {int(min(steps) > 0)}")
    print(f"wall_s = {time.time() - t_start:.0f}")
    tag = f"{os.environ.get('SIGNOFF_CORNER')}_{os.environ.get('SIGNOFF_TEMP')}"
    with open(os.path.join(os.environ["SIGNOFF_DIR"], f"tuning_{tag}.csv"), "w") as fh:
        fh.write("band,vctrl,f_ghz\n")
        for (b, t), v in sorted(f.items()):
            fh.write(f"{b},{points[t]:.4f},{v:.5f}\n")


if __name__ == "__main__":
    main()
