"""The loop bench's arithmetic on made-up edges: pairing, lock and static error."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import pll  # noqa: E402

T = 4e-9


def edges(n, error_ps):
    tr = 1e-9 + T * np.arange(n)
    return tr, tr + np.asarray(error_ps) * 1e-12


def test_rising_edges_interpolate():
    t = np.linspace(0, 1e-9, 11)
    v = np.where(t >= 0.45e-9, 0.7, 0.0)
    v[4], v[5] = 0.2, 0.5          # crosses 0.35 between 0.4 and 0.5 ns
    assert np.allclose(pll.rising_edges(t, v, 0.35), [0.45e-9])


def test_settles_and_stays():
    err = np.r_[np.linspace(200, 20, 30), np.full(80, 3.0)]
    tr, tf = edges(len(err), err)
    tr2, e, start = pll.phase_errors(tr, tf, 0.5e-9)
    assert start == 30 and np.allclose(e[start:], 3.0)


def test_a_late_slip_is_not_lock():
    err = np.r_[np.full(100, 2.0), [40.0], np.full(20, 2.0)]
    tr, tf = edges(len(err), err)
    assert pll.phase_errors(tr, tf, 0.5e-9)[2] is None


def test_sign_fb_lagging_is_positive():
    tr, tf = edges(80, np.full(80, -5.0))
    _, e, start = pll.phase_errors(tr, tf, 0.5e-9)
    assert start == 0 and np.allclose(e, -5.0)
