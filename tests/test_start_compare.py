"""compare() of bench/model/start.py on made-up responses: the step and wake agreements."""
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench" / "model"))
import start  # noqa: E402

T_NS = 4.0                                   # 250 MHz
STEP = {"kind": "step", "t_step": 200.0, "step_ps": 50.0}


def step_response(scale=1.0, tau=8.0, base=-3.0, n=100):
    """Comparisons from 68.51 ns on: base before the step, then base - 50 exp(-k / tau) scaled,
    from the first reference edge at or after t_step (200.51 ns, moved 50 ps)."""
    t = 0.51 + T_NS * np.arange(17, 17 + n)
    e = np.full(n, base)
    after = t >= 200.0
    k = np.arange(after.sum())
    e[after] = base - scale * 50.0 * np.exp(-k / tau)
    return t + np.where(after, 0.05, 0.0), e


def test_equal_responses_agree():
    c = start.compare(step_response(), step_response(), STEP)
    assert c["model_error_pct"] == 0.0 and c["n_matched"] == 67


def test_step_peak_is_after_the_first_moved_comparison():
    c = start.compare(step_response(), step_response(), STEP)
    assert math.isclose(c["peak_ps_tran"], 50.0 * math.exp(-1 / 8.0), rel_tol=1e-9)
    # settling: |x| <= 5 ps from k = ceil(8 ln 10) = 19 on, 19 periods after 200.51 ns
    assert math.isclose(c["settling_ns_tran"], 200.56 + 19 * T_NS - 200.0, rel_tol=1e-9)


def test_a_larger_response_counts_in_peak_and_trajectory():
    c = start.compare(step_response(), step_response(scale=1.1), STEP)
    assert math.isclose(c["peak_error_pct"], 10.0, rel_tol=1e-6)
    assert 0.5 < c["trajectory_pct"] < 5.0
    assert c["model_error_pct"] >= 10.0


def test_the_base_is_taken_out():
    c = start.compare(step_response(base=-3.0), step_response(base=+4.0), STEP)
    assert c["model_error_pct"] < 1e-9


def test_a_response_that_never_settles_fails():
    # a loop ringing at 20 ps to the end is never within 5 ps of its final value for good
    t, e = step_response()
    after = t >= 200.0
    ring = e.copy()
    ring[after] = -3.0 - 20.0 * np.cos(np.arange(after.sum()) * 2 * np.pi / 7)
    c = start.compare((t, e), (t, ring), STEP)
    assert c["settling_ns_model"] is None
    assert math.isinf(c["settling_pct"]) and math.isinf(c["model_error_pct"])


def test_wake_settling_and_unpaired_edges():
    t = 0.51 + T_NS * np.arange(17, 150)
    k = np.arange(len(t))
    e = 2.0 + 60.0 * np.exp(-k / 10.0)
    # the deck's series also pairs edges before the wake and far edges: neither counts
    tt = np.r_[[4.51, 8.51], t, [t[-1] + T_NS]]
    et = np.r_[[-1800.0, 30.0], e, [2100.0]]
    c = start.compare((tt, et), (t, e), {"kind": "wake", "t_wake": 64.53})
    assert c["model_error_pct"] == 0.0 and c["n_matched"] == len(t)
    # |x| <= 10 ps from 60 exp(-k / 10) <= 10 (k = 18) on
    assert math.isclose(c["settling_ns_tran"], t[18] - 64.53, rel_tol=1e-9)
    c = start.compare((t, e), (t, 2.0 + 66.0 * np.exp(-k / 10.0)), {"kind": "wake", "t_wake": 64.53})
    assert math.isclose(c["peak_error_pct"], 10.0, rel_tol=1e-3)


def test_the_start_search_takes_the_settled_charge_not_a_flat_undershoot(monkeypatch):
    # comparisons from the wake at 48.51 ns: a decaying kick, then a tail that grows with the
    # charge's distance from 0.3400 V; at 0.3432 V the 16 before the step sit flat at the tail's
    # bottom, -30 ps from the settled -2 ps
    def fake_run(sim, fitted, band, v0, t_wake=0.0, t_end=0.0, tag=None, **kw):
        t = 0.51 + T_NS * np.arange(13, int((t_end - 0.51) / T_NS) + 1)
        k = t - 48.51
        tail = -10.0 * (v0 - 0.3400) / 0.001 * np.exp(-((k - 140.0) / 120.0) ** 2)
        return {"t": t, "e": -2.0 + 45.0 * np.exp(-k / 8.0) + tail}
    monkeypatch.setattr(start, "run", fake_run)
    v0, offset, _ = start.v0_settled(None, {}, 15, 0.3400, -2.0, t_wake=38.0, t_step=191.51)
    assert abs(v0 - 0.3400) < start.V0_TOL and offset < 0.1
