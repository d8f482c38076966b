"""Band search of the loop, step and wake benches on made-up tuning curves"""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import pll  # noqa: E402

TARGET = pll.N * pll.FREF


def binary(f, target):
    """The logic's search: halve 0..31 and keep the nearer of the bracketing pair."""
    lo, hi, seen = 0, 31, set()
    while hi - lo > 1:
        mid = (lo + hi) // 2
        seen.add(mid)
        lo, hi = (mid, hi) if f[mid] < target else (lo, mid)
    seen |= {lo, hi}
    return min((lo, hi), key=lambda b: abs(f[b] - target)), len(seen)


def curves():
    rng = np.random.default_rng(7)
    for _ in range(400):
        steps = rng.uniform(1.010, 1.036, 31)
        f0 = rng.uniform(2.4e9, 4.1e9)
        yield f0 * np.concatenate([[1.0], np.cumprod(steps)])
    # beyond either end of the range
    yield 4.2e9 * 1.02 ** np.arange(32)
    yield 2.0e9 * 1.02 ** np.arange(32)


@pytest.mark.parametrize("f", list(curves()))
def test_same_band_as_the_logic(f, monkeypatch):
    calls = []

    def ring_freq(band, vc, out, tag="mid", f_low=None):
        # a floor handed to the deck must lie under the band's own frequency (a ring below the
        # ring bench's floor only reruns its deck at full length)
        if f_low is not None and f[band] >= pll.ring.f_floor_units(band):
            assert f_low < f[band]
        calls.append(band)
        return f[band]

    monkeypatch.setattr(pll, "ring_freq", ring_freq)
    band, measured = pll.search_band(0.7, TARGET, "/nonexistent")
    kept, n_binary = binary(f, TARGET)
    assert band == kept
    assert calls[0] == 15 and len(set(calls)) == len(calls)
    assert all(measured[b] == f[b] for b in measured)
    assert len(calls) <= n_binary



def test_a_short_deck_runs_again_in_full(monkeypatch):
    stops = []

    def run(folder, title, params, decks, stop, **kw):
        stops.append(stop)
        return ("full" if stop == pll.spice.RING_TSTOP else "short"), 0.0

    def measures(log, names):
        if log == "short":
            raise pll.spice.SimError("a measure failed")
        return [0.5e-9, 1.5e-9]

    monkeypatch.setattr(pll.spice, "run", run)
    monkeypatch.setattr(pll.spice, "measures", measures)
    assert pll.ring_freq(10, 0.35, "/nonexistent", f_low=4e9) == pytest.approx(4e9)
    assert stops[0] < pll.spice.RING_TSTOP and stops[1:] == [pll.spice.RING_TSTOP]
