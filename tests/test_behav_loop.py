"""The behavioural loop (bench/behav_loop.sp: behavioural detector, pump, oscillator and divider
around the real filter) locks at typical, 250 MHz: the loop's arithmetic before transistors."""
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_behavioural_loop_locks_at_tt():
    r = subprocess.run([sys.executable, str(ROOT / "bench" / "behav_loop.py"), "tt"],
                       cwd=ROOT, capture_output=True, text=True, timeout=1200)
    figures = dict(re.findall(r"^(\w+) = ([-\d.eE+]+)$", r.stdout, re.M))
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr[-2000:]
    assert figures.get("phase_locked") == "1"
    assert float(figures["static_phase_error_ps"]) <= 8
