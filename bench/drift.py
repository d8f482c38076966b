#!/usr/bin/env python3
"""Fixed-code drift bench: the band kept at one temperature extreme must still hold lock,
vctrl inside the control window, at the other (second review of the plan, case 1).

The band is chosen once, at power-up, and kept over temperature (design review, DR-4: no search
on a wake). At this corner's process and supply, for each target (16 x 220, 250 and 280 MHz):
  1. search at T1 (-40 or 125 C) as the logic does, at vctrl = vdd/2 (binary search, then the
     nearer of the bracketing pair);
  2. keep that band, go to T2 (the other extreme), and find the vctrl at which the band gives
     the target, by interpolating f(vctrl) at 0.20 V, vdd/2 and vdd - 0.20 V;
  3. its margin to the window: min(vctrl - 0.20, vdd - 0.20 - vctrl), in mV; negative when the
     band cannot reach the target inside the window.
Prints window_margin_mv (the least over the six cases) and each case as a comment.
Each frequency is one short run of the ring bench's sweep deck (bench/ring_sweep.sp through
bench/ring.py's sweep, one point, 4 periods as bench/ring.sp), with a .temp card after the
header's; the ring bench's own checks fail the run (exit 1). About 35 points a corner: 250 to
280 s of one core, against 470 to 520 s with bench/ring.sp, which runs its transient twice.
"""
import os, sys, time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice  # noqa: E402
import ring as ring_bench  # noqa: E402

TEMPS = (-40, 125)
TARGETS = (16 * 220e6, 16 * 250e6, 16 * 280e6)
LOW = 0.20


class Ring:
    """Ring frequencies at this corner, each simulated once in this run."""

    def __init__(self, out):
        self.out, self.f = out, {}

    def freq(self, band, vc, temp):
        key = (band, round(vc, 5), temp)
        if key not in self.f:
            d = os.path.join(self.out, f"t{temp}_b{band:02d}_v{vc:.4f}")
            f, _ = ring_bench.sweep([(band, vc)], d, f"drift bench, band {band}, vctrl {vc:.4f} V, {temp} C",
                                    lines=[f".temp {temp}"])
            self.f[key] = f[(band, vc)] * 1e9
        return self.f[key]


def search(ring, vdd, temp, target):
    lo, hi = 0, 31
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if ring.freq(mid, vdd / 2, temp) < target:
            lo = mid
        else:
            hi = mid
    return min((lo, hi), key=lambda b: abs(ring.freq(b, vdd / 2, temp) - target))


def vctrl_for(ring, vdd, band, temp, target):
    """Piecewise-linear f(vctrl) through the window's ends and mid-rail; extrapolated outside."""
    v = [LOW, vdd / 2, vdd - LOW]
    f = [ring.freq(band, x, temp) for x in v]
    i = 0 if target < f[1] else 1
    return v[i] + (target - f[i]) * (v[i + 1] - v[i]) / (f[i + 1] - f[i])


def case(ring, vdd, t1, target):
    t2 = TEMPS[1] if t1 == TEMPS[0] else TEMPS[0]
    band = search(ring, vdd, t1, target)
    vc = vctrl_for(ring, vdd, band, t2, target)
    return t1, t2, target, band, vc, 1e3 * min(vc - LOW, vdd - LOW - vc)


def main():
    t_start = time.time()
    vdd = float(spice.env("SIGNOFF_VDD"))
    ring_bench.check_decks()
    ring = Ring(os.path.join(spice.env("SIGNOFF_DIR"), "runs"))
    res = [case(ring, vdd, t, f) for t in TEMPS for f in TARGETS]
    print("# searched at  kept at   target_ghz  band  vctrl_v  margin_mv")
    for t1, t2, f, b, vc, m in res:
        print(f"# {t1:6d} C  {t2:6d} C  {f / 1e9:8.3f}  {b:4d}  {vc:7.4f}  {m:8.1f}")
    print(f"window_margin_mv = {min(r[5] for r in res):.1f}")
    print(f"wall_s = {time.time() - t_start:.0f}")


if __name__ == "__main__":
    main()
