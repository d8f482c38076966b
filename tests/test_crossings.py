"""The crossings run's reading and judging, on made-up logs (bench/crossings.py)."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import crossings  # noqa: E402


def tuning(mid_by_band, span=0.1, window=0.265, low=0.2):
    """Three points a band: f_mid (1 - span / 2), f_mid, f_mid (1 + span / 2)."""
    rows = []
    for band, mid in mid_by_band.items():
        rows += [(band, low, mid * (1 - span / 2)), (band, low + window / 2, mid),
                 (band, low + window, mid * (1 + span / 2))]
    return rows


def test_figures_reads_echoed_lines_only():
    text = "\n".join([
        "reset_pulse_ps = 33.963",
        "pd_wide_max_while_low_v = 7.6747E-05",
        "leak_off_na = ",
        "icp_lo_ua = abc",
        "tplh                =  1.442e-11 targ=  1.9e-09 trig=  1.8e-09",
        "  tran_stop_ns = 9",
    ])
    assert crossings.figures(text) == {"reset_pulse_ps": 33.963, "pd_wide_max_while_low_v": 7.6747e-05,
                                       "tran_stop_ns": 9.0}


def test_delay_sigmas():
    text = "rise_delay_ps mean 15.4919 sigma 0.206807\nfall_delay_ps mean 16.9992 sigma 0.228675\n"
    assert crossings.delay_sigmas(text) == {"rise_delay_sigma_ps": 0.206807, "fall_delay_sigma_ps": 0.228675}
    assert crossings.delay_sigmas("rise_delay_ps mean 15.49 sigma \n") == {}


def test_pulses_misread_counts_and_needs_the_whole_sequence():
    line = "pulse at {} ns: up_40 pd_wide = 0 (expected 0, ok = {})"
    good = "\n".join(line.format(2 + 4 * k, 1) for k in range(15))
    assert crossings.pulses_misread(good) == 0
    two_bad = "\n".join(line.format(2 + 4 * k, 0 if k in (3, 9) else 1) for k in range(15))
    assert crossings.pulses_misread(two_bad) == 2
    assert crossings.pulses_misread("\n".join(good.splitlines()[:14])) is None


def test_limits():
    assert crossings.Limit(30, 45).met(30) and not crossings.Limit(30, 45).met(45.1)
    assert not crossings.Limit(30, 45).met(29.9)
    assert crossings.Limit(high=1, magnitude=True).met(-0.9)
    assert not crossings.Limit(high=1, magnitude=True).met(-1.2)
    assert not crossings.Limit(high=1).met(1.2) and crossings.Limit(high=1).met(-1.2)
    assert crossings.Limit(low=4.48).met(5.0) and not crossings.Limit(low=4.48).met(4.0)
    assert crossings.Limit(1, 1).met(1) and not crossings.Limit(1, 1).met(1.3)
    assert crossings.Limit(1, 1).text() == "equal to 1"
    assert crossings.Limit(high=5, magnitude=True).text() == "magnitude at most 5"


def test_tuning_in_range_known_answer():
    # bands 0..3 at 3.0, 3.6, 4.0, 5.0 GHz mid: band 0 (2.85..3.15) and 3 (4.75..5.25) miss the range
    rows = tuning({0: 3.0, 1: 3.6, 2: 4.0, 3: 5.0})
    got = crossings.tuning_in_range(rows)
    assert got["kvco_per_v_min_in_range"] == pytest.approx(0.1 / 0.265)
    assert got["kvco_per_v_max_in_range"] == pytest.approx(0.1 / 0.265)
    # steps 0->1 (20%), 1->2 (11.1%) and 2->3 (25%) each touch a band in range
    assert got["step_max_pct_in_range"] == pytest.approx(25.0)


def test_tuning_in_range_picks_the_worst_in_either_order():
    spans = {0: 0.12, 1: 0.09}
    rows = []
    for band, mid in {0: 3.8, 1: 4.0}.items():
        rows += tuning({band: mid}, span=spans[band])
    forward = crossings.tuning_in_range(rows)
    backward = crossings.tuning_in_range(rows[::-1])
    assert forward == backward
    assert forward["kvco_per_v_min_in_range"] == pytest.approx(0.09 / 0.265)
    assert forward["kvco_per_v_max_in_range"] == pytest.approx(0.12 / 0.265)
    assert forward["step_max_pct_in_range"] == pytest.approx(100 * (4.0 / 3.8 - 1))


def test_tuning_in_range_ignores_bands_outside():
    rows = tuning({0: 2.0, 1: 4.0, 2: 7.0}, span=0.1)
    rows = [r if r[0] != 0 else (r[0], r[1], r[2] * (1 + 0.5 * (r[1] - 0.3))) for r in rows]
    got = crossings.tuning_in_range(rows)
    assert got["kvco_per_v_min_in_range"] == pytest.approx(0.1 / 0.265)


@pytest.mark.parametrize("rows", [
    [],
    tuning({0: 4.0})[:2],
    tuning({0: 4.0, 2: 4.1}),
    tuning({0: 1.0, 1: 1.1}),
])
def test_tuning_in_range_fails_on_missing_or_garbled_tables(rows):
    with pytest.raises(ValueError):
        crossings.tuning_in_range(rows)


def test_a_run_that_printed_nothing_is_a_miss(tmp_path):
    bench = crossings.Bench("cp", figures=(
        crossings.Figure("icp_lo_ua", "cp", crossings.Limit(45, 55), "plan, cp budget", "uA"),))
    run = crossings.Run(bench, crossings.POINTS[0], str(tmp_path), rc=0)
    run.values = crossings.read_values(run, "icp_lo_ua = \n")
    crossings.check_run(run)
    (line,) = crossings.judge(run)
    assert line.value == "not printed" and line.status.startswith("missed")


def test_a_deck_whose_own_checks_fail_is_a_miss(tmp_path):
    bench = crossings.Bench("div16", own_checks=True, valid=(("tran_stop_ns", 18e-9), ("meas_failed", 0)),
                            figures=(crossings.Figure("rule_misses", "div16", crossings.Limit(high=0), "plan"),))
    run = crossings.Run(bench, crossings.POINTS[1], str(tmp_path), rc=1)
    run.values = crossings.read_values(run, "tran_stop_ns = 1.8E-08\nmeas_failed = 0\nrule_misses = 0\n")
    crossings.check_run(run)
    lines = crossings.judge(run)
    assert [(l.figure, l.status) for l in lines] == [("rule_misses", "met"), ("own checks", "missed")]


def test_a_failed_deck_that_stopped_is_a_miss_of_the_run(tmp_path):
    bench = crossings.Bench("div16", own_checks=True, valid=(("tran_stop_ns", 18e-9), ("meas_failed", 0)),
                            figures=(crossings.Figure("rule_misses", "div16", crossings.Limit(high=0), "plan"),))
    run = crossings.Run(bench, crossings.POINTS[0], str(tmp_path), rc=1)
    run.values = crossings.read_values(run, "tran_stop_ns = \nmeas_failed = 88\nrule_misses = 11\n")
    crossings.check_run(run)
    lines = crossings.judge(run)
    assert [l.status for l in lines] == ["missed (run not valid)", "missed (stops working)"]
    assert "exit 1" in lines[1].value and "tran_stop_ns not printed" in lines[1].value


def test_pending_for_names_the_corners_key_or_the_crossings():
    line = crossings.Line("pfd", "reset_pulse_ps", "bench/blocks/pfd.sp", "ff-rc12", "27.9", "", "", "missed")
    assert crossings.pending_for(line, {"pfd-reset-pulse"}) == "pfd-reset-pulse"
    assert crossings.pending_for(line, {"crossing-pfd-ff-rc12"}) == "crossing-pfd-ff-rc12"
    assert crossings.pending_for(line, set()) == "none"


def test_a_short_transient_is_a_miss(tmp_path):
    bench = crossings.Bench("pfd", valid=(("tran_stop_ns", 9),), figures=(
        crossings.Figure("reset_pulse_ps", "pfd", crossings.Limit(30, 45), "plan", "ps"),))
    run = crossings.Run(bench, crossings.POINTS[2], str(tmp_path), rc=0)
    run.values = crossings.read_values(run, "tran_stop_ns = 4.2\nreset_pulse_ps = 35\n")
    crossings.check_run(run)
    assert run.problems == ["tran_stop_ns = 4.2, short of 9"]
    assert all(l.status != "met" for l in crossings.judge(run))
