"""The model bench's window-flop ladder (bench/model/run.py) on made-up waveforms."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench" / "model"))
import run  # noqa: E402

VDD = 0.7
PERIOD = 0.6e-9
T_FIRST = 1e-9
EDGE = 10e-12


def ramp(t, t0, rising):
    x = np.clip((t - t0) / EDGE + 0.5, 0.0, 1.0)
    return x if rising else 1.0 - x


def ladder(widths, threshold, settle=30e-12):
    """up's pulses of the given widths (at vdd/2), one a cycle from T_FIRST; pd_wide rises after
    the first pulse wider than threshold and stays high."""
    t = np.arange(0.0, T_FIRST + (len(widths) + 0.5) * PERIOD, 0.5e-12)
    up = np.zeros_like(t)
    pd_wide = np.zeros_like(t)
    set_at = None
    for k, w in enumerate(widths):
        t0 = T_FIRST + k * PERIOD + 15e-12
        up += np.minimum(ramp(t, t0, True), ramp(t, t0 + w, False))
        if set_at is None and w > threshold:
            set_at = t0 + w + settle
    if set_at is not None:
        pd_wide = ramp(t, set_at, True)
    return t, VDD * up, VDD * pd_wide


def test_known_threshold():
    widths = 150e-12 + 10e-12 * np.arange(12)
    t, up, pd_wide = ladder(widths, 195e-12)
    w, s = run.ladder_states(t, up, pd_wide, VDD, T_FIRST, PERIOD, len(widths))
    assert np.allclose(w, widths, atol=0.1e-12)
    assert list(s) == [0] * 5 + [1] * 7
    narrow, wide = run.ladder_threshold(w, s)
    assert narrow == pytest.approx(190e-12, abs=0.1e-12) and wide == pytest.approx(200e-12, abs=0.1e-12)


def test_threshold_moves_with_the_flop():
    widths = 150e-12 + 10e-12 * np.arange(12)
    for threshold, expect in ((172e-12, 180e-12), (238e-12, 240e-12)):
        t, up, pd_wide = ladder(widths, threshold)
        _, wide = run.ladder_threshold(*run.ladder_states(t, up, pd_wide, VDD, T_FIRST, PERIOD, len(widths)))
        assert wide == pytest.approx(expect, abs=0.1e-12)


def test_inverted_up_fails():
    widths = 150e-12 + 10e-12 * np.arange(6)
    t, up, pd_wide = ladder(widths, 195e-12)
    with pytest.raises(ValueError):
        run.ladder_states(t, VDD - up, pd_wide, VDD, T_FIRST, PERIOD, len(widths))


def test_pd_wide_halfway_fails():
    widths = 150e-12 + 10e-12 * np.arange(6)
    t, up, _ = ladder(widths, 1.0)
    with pytest.raises(ValueError, match="pd_wide"):
        run.ladder_states(t, up, np.full_like(t, VDD / 2), VDD, T_FIRST, PERIOD, len(widths))


def test_missing_pulse_fails():
    widths = 150e-12 + 10e-12 * np.arange(6)
    t, up, pd_wide = ladder(widths, 195e-12)
    up[(t > T_FIRST + 2.5 * PERIOD) & (t < T_FIRST + 3.5 * PERIOD)] = 0.0
    with pytest.raises(ValueError, match="cycle 3"):
        run.ladder_states(t, up, pd_wide, VDD, T_FIRST, PERIOD, len(widths))


def test_short_or_garbled_waveform_fails():
    widths = 150e-12 + 10e-12 * np.arange(6)
    t, up, pd_wide = ladder(widths, 195e-12)
    with pytest.raises(ValueError):
        run.ladder_states(t, up, pd_wide, VDD, T_FIRST, PERIOD, len(widths) + 2)
    with pytest.raises(ValueError):
        run.ladder_states(t, up[:-1], pd_wide, VDD, T_FIRST, PERIOD, len(widths))
    bad = up.copy()
    bad[100] = np.nan
    with pytest.raises(ValueError):
        run.ladder_states(t, bad, pd_wide, VDD, T_FIRST, PERIOD, len(widths))


def test_threshold_outside_the_ladder_fails():
    w = 150e-12 + 10e-12 * np.arange(5)
    with pytest.raises(ValueError, match="never"):
        run.ladder_threshold(w, [0, 0, 0, 0, 0])
    with pytest.raises(ValueError, match="always"):
        run.ladder_threshold(w, [1, 1, 1, 1, 1])


def test_ladder_in_either_order():
    w = 150e-12 + 10e-12 * np.arange(5)
    with pytest.raises(ValueError, match="fell again"):
        run.ladder_threshold(w, [0, 1, 0, 1, 1])
    with pytest.raises(ValueError, match="rise"):
        run.ladder_threshold(w[::-1], [0, 0, 1, 1, 1])
    assert run.ladder_threshold(w, [0, 0, 1, 1, 1]) == (w[1], w[2])
