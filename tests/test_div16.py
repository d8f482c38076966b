"""DR-4: the divider's first rising fb edge after rst falls is the 16th clk edge, at every
corner (bench/blocks/div16_first_edge.sp; the planted fault div16_first_edge_8 breaks it)."""
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_first_fb_edge_is_the_16th(corner):
    r = subprocess.run([str(ROOT / "bench" / "blocks" / "run.sh"),
                        "bench/blocks/div16_first_edge.sp", corner],
                       cwd=ROOT, capture_output=True, text=True, timeout=600)
    m = re.search(r"^first_fb_edge = (\S+)", r.stdout, re.M)
    assert r.returncode == 0 and m and float(m.group(1)) == 16, r.stdout[-1500:]
