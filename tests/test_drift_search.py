"""The drift bench's batched search (bench/drift.py) on a made-up ring, no simulation."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import drift  # noqa: E402

VDD = 0.7


def f_ghz(band, vc, temp):
    """3.0 GHz in band 0 at mid-rail, 2 % a band, 1.5 GHz/V, 3 % slower at 125 C."""
    return 3.0 * 1.02 ** band * (1 + 1.5 / 3.0 * (vc - VDD / 2)) * (0.97 if temp == 125 else 1.0)


@pytest.fixture
def ring(monkeypatch, tmp_path):
    calls = []

    def sweep(points, folder, title, lines=(), settle=None, **_):
        temp = 125 if ".temp 125" in lines else None
        calls.append((list(points), temp))
        return {(b, vc): f_ghz(b, vc, temp) for b, vc in points}, 1e-9

    monkeypatch.setattr(drift.ring_bench, "sweep", sweep)
    r = drift.Ring(str(tmp_path), VDD)
    r.calls = calls
    return r


def nearest_band(target_hz, temp):
    return min(range(32), key=lambda b: abs(f_ghz(b, VDD / 2, temp) * 1e9 - target_hz))


def test_search_finds_the_nearer_band_for_every_target_at_once(ring):
    bands = drift.search(ring, VDD, None, drift.TARGETS)
    for t in drift.TARGETS:
        assert bands[t] == nearest_band(t, None)
    # one transient a step of the binary search, all targets together, and one for the pairs
    assert ring.runs == len(ring.calls) <= 6
    assert len(ring.calls[0][0]) == 1          # every search starts at band 15


def test_each_point_is_simulated_once(ring):
    drift.search(ring, VDD, None, drift.TARGETS)
    n = len(ring.f)
    drift.search(ring, VDD, None, drift.TARGETS)
    assert len(ring.f) == n and ring.runs == len(ring.calls)


def test_a_transient_steps_bands_up_and_vctrl_up_then_down(ring):
    ring.measure([(b, v, None, VDD) for b in (9, 4) for v in (0.2, 0.35, 0.5)])
    points = ring.calls[-1][0]
    assert points == [(4, 0.2), (4, 0.35), (4, 0.5), (9, 0.5), (9, 0.35), (9, 0.2)]


def test_cases_keep_the_band_and_find_vctrl_at_the_other_temperature(ring):
    res = drift.cases(ring, (None, VDD), (125, VDD), drift.TARGETS)
    for c1, c2, target, band, vc, margin in res:
        assert band == nearest_band(target, None)
        # the made-up ring is linear in vctrl, so the interpolation is exact
        assert f_ghz(band, vc, 125) * 1e9 == pytest.approx(target, rel=1e-9)
        assert margin == pytest.approx(1e3 * min(vc - 0.2, VDD - 0.2 - vc))
    # 3 % slower when hot: the kept band needs 40 to 80 mV above mid-rail
    assert all(VDD / 2 + 0.04 < r[4] < VDD / 2 + 0.085 for r in res)
