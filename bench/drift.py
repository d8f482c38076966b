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
The searches at one temperature or supply run side by side, one step of each in the same
stepped transient of the ring bench's sweep deck (bench/ring_sweep.sp through bench/ring.py's
sweep, measured as the ring bench measures, 500 ps after a carry or a jump of bands), with a
.temp card or a .param vdd card after the header's; the window's points of the kept bands are
one more such transient a temperature or supply. The ring bench's own checks fail the run (exit
1). About 35 points a corner for the temperature cases, 45 more for the supply's, in about 35
transients.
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
        self.out, self.vdd0, self.f, self.runs = out, vdd0, {}, 0

    @staticmethod
    def key(band, vc, temp, vdd):
        return band, round(vc, 5), temp, round(vdd, 4)

    def measure(self, points):
        """Simulates the points [(band, vctrl, temp, vdd), ...] not yet known, one transient for
        each temperature and supply."""
        todo = [k for k in dict.fromkeys(self.key(*p) for p in points) if k not in self.f]
        for temp, vdd in dict.fromkeys((k[2], k[3]) for k in todo):
            # bands up, vctrl up in one band and down in the next, as the ring bench steps them
            group = [(b, vc) for b, vc, t, v in todo if (t, v) == (temp, vdd)]
            bands = sorted({b for b, _ in group})
            group = [(b, vc) for i, b in enumerate(bands)
                     for vc in sorted((x for c, x in group if c == b), reverse=i % 2 == 1)]
            # skip the plain Newton start: it spends itl1's 1000 iterations on every stopped
            # ring before gmin stepping, which finds the point anyway
            lines, tag = [".options noopiter"], f"run{self.runs:02d}"
            if temp is not None:
                lines.append(f".temp {temp}")
                tag += f"_t{temp}"
            if abs(vdd - self.vdd0) > 1e-6:
                lines.append(f".param vdd={vdd:.4f}")
                tag += f"_vdd{vdd:.4f}"
            where = f"{temp} C" if temp is not None else "the corner's temperature"
            f, _ = ring_bench.sweep(group, os.path.join(self.out, tag),
                                    f"drift bench, {len(group)} points, {where}, vdd {vdd:.4f} V",
                                    lines=lines, n_periods=ring_bench.RING_PERIODS, settle=ring_bench.settle_jump,
                                    floor=ring_bench.f_floor_units, any_phase=True)
            self.runs += 1
            for (b, vc), x in f.items():
                self.f[(b, vc, temp, vdd)] = x * 1e9

    def freq(self, band, vc, temp, vdd):
        key = self.key(band, vc, temp, vdd)
        if key not in self.f:
            self.measure([key])
        return self.f[key]


def search(ring, vdd, temp, targets):
    """The logic's search for each target at once: binary over band at vctrl = vdd/2, then the
    nearer of the bracketing pair. Returns {target: band}."""
    span = {t: [0, 31] for t in targets}
    while any(hi - lo > 1 for lo, hi in span.values()):
        mids = {t: (lo + hi) // 2 for t, (lo, hi) in span.items() if hi - lo > 1}
        ring.measure([(m, vdd / 2, temp, vdd) for m in mids.values()])
        for t, m in mids.items():
            span[t][ring.freq(m, vdd / 2, temp, vdd) >= t] = m
    ring.measure([(b, vdd / 2, temp, vdd) for pair in span.values() for b in pair])
    return {t: min(pair, key=lambda b: abs(ring.freq(b, vdd / 2, temp, vdd) - t)) for t, pair in span.items()}


def vctrl_for(ring, vdd, band, temp, target):
    """Piecewise-linear f(vctrl) through the window's ends and mid-rail; extrapolated outside."""
    v = [LOW, vdd / 2, vdd - LOW]
    f = [ring.freq(band, x, temp, vdd) for x in v]
    i = 0 if target < f[1] else 1
    return v[i] + (target - f[i]) * (v[i + 1] - v[i]) / (f[i + 1] - f[i])


def cases(ring, c1, c2, targets):
    """c1, c2: (temp, vdd) where the bands are searched and where they are kept."""
    bands = search(ring, c1[1], c1[0], targets)
    ring.measure([(b, x, c2[0], c2[1]) for b in bands.values() for x in (LOW, c2[1] / 2, c2[1] - LOW)])
    out = []
    for target in targets:
        vc = vctrl_for(ring, c2[1], bands[target], c2[0], target)
        out.append((c1, c2, target, bands[target], vc, 1e3 * min(vc - LOW, c2[1] - LOW - vc)))
    return out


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
    res_t = [r for i, j in pairs for r in cases(ring, (TEMPS[i], vdd), (TEMPS[j], vdd), TARGETS)]
    res_v = [r for i, j in pairs for r in cases(ring, (None, SUPPLIES[i]), (None, SUPPLIES[j]), TARGETS)]
    f0 = TARGETS[1]
    band = search(ring, vdd, None, [f0])[f0]
    vc_lo, vc_hi = (vctrl_for(ring, vdd + d, band, None, f0) for d in (-SHIFT_STEP, SHIFT_STEP))
    table("temperature", res_t)
    table("supply", res_v)
    print(f"# lock point for {f0 / 1e9:.3f} GHz, band {band} searched at {vdd:.3f} V: vctrl "
          f"{vc_lo:.4f} V at {vdd - SHIFT_STEP:.3f} V, {vc_hi:.4f} V at {vdd + SHIFT_STEP:.3f} V")
    print(f"window_margin_mv = {min(r[5] for r in res_t):.1f}")
    print(f"supply_margin_mv = {min(r[5] for r in res_v):.1f}")
    print(f"lock_shift_mv_per_10mv = {1e3 * (vc_hi - vc_lo) / 2:.2f}")
    print(f"points = {len(ring.f)}")
    print(f"transients = {ring.runs}")
    spice.print_cost()
    print(f"wall_s = {time.time() - t_start:.0f}")


if __name__ == "__main__":
    main()
