#!/usr/bin/env python3
"""Fixed-code drift bench: the band kept at one temperature extreme must still hold lock,
vctrl inside the control window, at the other (second review of the plan, case 1); and the same
band kept from one end of the supply range to the other (issue 23, part 2).

The band is chosen once, at power-up, and kept over temperature and supply (design review, DR-4:
no search on a wake). At this corner's process, for each target (16 x 220, 250 and 280 MHz):
  1. search at T1 (-40 or 125 C), the corner's supply, as the logic does, at vctrl = vdd/2
     (binary search, then the nearer of the bracketing pair);
  2. keep that band, go to T2 (the other extreme), and find the vctrl at which the band gives
     the target, by interpolating f(vctrl) at 0.20 V, vdd/2 and vdd - 0.20 V;
  3. its margin to the window: min(vctrl - 0.20, vdd - 0.20 - vctrl), in mV; negative when the
     band cannot reach the target inside the window.
Prints window_margin_mv (the least over the six cases; the row fixed_code_drift) and each case as
a comment.
Supply cases, at the corner's own temperature: the same three steps with V1 and V2 the ends of the
specification's supply range, 0.665 and 0.735 V, in place of T1 and T2 (the window's top is
V2 - 0.20 V); prints supply_margin_mv, the least over the six. And the lock point's shift: the
band searched for 4.000 GHz at the corner's supply, its vctrl for 4.000 GHz at that supply less
and plus 10 mV; prints lock_shift_mv_per_10mv, (vctrl(vdd + 10 mV) - vctrl(vdd - 10 mV)) / 2.
Each frequency is one short run of the ring bench's sweep deck (bench/ring_sweep.sp through
bench/ring.py's sweep, one point, 2 periods as the ring bench), with a .temp card, or a .param vdd
card, after the header's; the ring bench's own checks fail the run (exit 1). About 35 points a
corner for the temperature cases, 45 more for the supply's.
"""
import os, sys, time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice  # noqa: E402
import ring as ring_bench  # noqa: E402

TEMPS = (-40, 125)
SUPPLIES = (0.665, 0.735)   # the specification's supply range
TARGETS = (16 * 220e6, 16 * 250e6, 16 * 280e6)
LOW = 0.20
SHIFT_STEP = 0.010          # the lock point's shift per 10 mV of vdd


class Ring:
    """Ring frequencies at this corner's process, each simulated once in this run.

    temp None: the header's temperature; vdd: the supply of the point (the header's unless it
    differs, then a .param vdd card after the header's)."""

    def __init__(self, out, vdd0):
        self.out, self.vdd0, self.f = out, vdd0, {}

    def freq(self, band, vc, temp, vdd):
        key = (band, round(vc, 5), temp, round(vdd, 4))
        if key not in self.f:
            lines, tag = [], f"b{band:02d}_v{vc:.4f}"
            if temp is not None:
                lines.append(f".temp {temp}")
                tag = f"t{temp}_{tag}"
            if abs(vdd - self.vdd0) > 1e-6:
                lines.append(f".param vdd={vdd:.4f}")
                tag = f"vdd{vdd:.4f}_{tag}"
            where = f"{temp} C" if temp is not None else "the corner's temperature"
            f, _ = ring_bench.sweep([(band, vc)], os.path.join(self.out, tag),
                                    f"drift bench, band {band}, vctrl {vc:.4f} V, {where}, vdd {vdd:.4f} V",
                                    lines=lines)
            self.f[key] = f[(band, vc)] * 1e9
        return self.f[key]


def search(ring, vdd, temp, target):
    lo, hi = 0, 31
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if ring.freq(mid, vdd / 2, temp, vdd) < target:
            lo = mid
        else:
            hi = mid
    return min((lo, hi), key=lambda b: abs(ring.freq(b, vdd / 2, temp, vdd) - target))


def vctrl_for(ring, vdd, band, temp, target):
    """Piecewise-linear f(vctrl) through the window's ends and mid-rail; extrapolated outside."""
    v = [LOW, vdd / 2, vdd - LOW]
    f = [ring.freq(band, x, temp, vdd) for x in v]
    i = 0 if target < f[1] else 1
    return v[i] + (target - f[i]) * (v[i + 1] - v[i]) / (f[i + 1] - f[i])


def case(ring, c1, c2, target):
    """c1, c2: (temp, vdd) where the band is searched and where it is kept."""
    band = search(ring, c1[1], c1[0], target)
    vc = vctrl_for(ring, c2[1], band, c2[0], target)
    return c1, c2, target, band, vc, 1e3 * min(vc - LOW, c2[1] - LOW - vc)


def table(kind, res):
    print(f"# {kind}: searched at  kept at  target_ghz  band  vctrl_v  margin_mv")
    for c1, c2, f, b, vc, m in res:
        s1, s2 = ((f"{c[0]:4d} C" if kind == "temperature" else f"{c[1]:.3f} V") for c in (c1, c2))
        print(f"# {s1:>10}  {s2:>8}  {f / 1e9:8.3f}  {b:4d}  {vc:7.4f}  {m:8.1f}")


def main():
    t_start = time.time()
    vdd = float(spice.env("SIGNOFF_VDD"))
    ring_bench.check_decks()
    ring = Ring(os.path.join(spice.env("SIGNOFF_DIR"), "runs"), vdd)
    pairs = ((0, 1), (1, 0))
    res_t = [case(ring, (TEMPS[i], vdd), (TEMPS[j], vdd), f) for i, j in pairs for f in TARGETS]
    res_v = [case(ring, (None, SUPPLIES[i]), (None, SUPPLIES[j]), f) for i, j in pairs for f in TARGETS]
    f0 = TARGETS[1]
    band = search(ring, vdd, None, f0)
    vc_lo, vc_hi = (vctrl_for(ring, vdd + d, band, None, f0) for d in (-SHIFT_STEP, SHIFT_STEP))
    table("temperature", res_t)
    table("supply", res_v)
    print(f"# lock point for {f0 / 1e9:.3f} GHz, band {band} searched at {vdd:.3f} V: vctrl "
          f"{vc_lo:.4f} V at {vdd - SHIFT_STEP:.3f} V, {vc_hi:.4f} V at {vdd + SHIFT_STEP:.3f} V")
    print(f"window_margin_mv = {min(r[5] for r in res_t):.1f}")
    print(f"supply_margin_mv = {min(r[5] for r in res_v):.1f}")
    print(f"lock_shift_mv_per_10mv = {1e3 * (vc_hi - vc_lo) / 2:.2f}")
    print(f"points = {len(ring.f)}")
    spice.print_cost()
    print(f"wall_s = {time.time() - t_start:.0f}")


if __name__ == "__main__":
    main()
