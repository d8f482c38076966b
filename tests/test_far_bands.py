"""The model bench's far ring table (bench/model/run.py): the bands it measures and the ones it fills."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench" / "model"))
import run  # noqa: E402


def table(f0=3.0e9, step=1.02):
    """32 bands at three points, each band 2 % above the last, the points 5 % apart."""
    mid = f0 * step ** np.arange(32)
    return np.stack([0.95 * mid, mid, 1.05 * mid], axis=1)


def test_far_bands_are_the_pairs_around_each_target_and_band_16():
    t = table()
    bands = run.far_bands(t)
    for fref in run.FREFS:
        target = run.N * fref
        below = max(b for b in range(32) if t[b, 1] <= target)
        assert below in bands and below + 1 in bands
        assert t[below, 1] <= target < t[below + 1, 1]
    assert 16 in bands
    assert len(bands) <= 7


def test_far_bands_follow_the_table_not_the_band_number():
    # a faster ring moves every pair down
    slow, fast = run.far_bands(table(3.0e9)), run.far_bands(table(3.3e9))
    assert min(b for b in fast if b != 16) < min(b for b in slow if b != 16)


def test_fill_bands_keeps_measured_and_fills_between_and_outside():
    full = {b: [x / 1e9 for x in row] for b, row in enumerate(table())}
    measured = {b: full[b] for b in (5, 6, 10, 11)}
    filled = run.fill_bands(measured)
    assert sorted(filled) == list(range(32))
    for b in (5, 6, 10, 11):
        assert filled[b] == full[b]
    # geometric between 6 and 10, and by the 10-to-11 step above 11, by the 5-to-6 step below 5
    for b in (8, 20, 0):
        assert filled[b] == pytest.approx(full[b], rel=1e-9)


def test_fill_bands_returns_a_whole_table_unchanged():
    full = {b: [1.0 + b, 2.0 + b, 3.0 + b] for b in range(32)}
    assert run.fill_bands(full) is full


def test_fill_bands_fails_on_one_band():
    with pytest.raises(SystemExit):
        run.fill_bands({16: [4.0, 4.1, 4.2]})
