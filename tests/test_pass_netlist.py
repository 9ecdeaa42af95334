# =============================================================================
# test_pass_netlist.py  Pass array netlist against its generator and layout
# =============================================================================

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "circuits"))

import pudl_pass  # noqa: E402


def test_committed_netlist_is_generated():
    fresh = subprocess.run([sys.executable, str(ROOT / "circuits/pudl_pass.py")],
                           capture_output=True, text=True, check=True).stdout
    assert (ROOT / "circuits/pudl_pass.spice").read_text() == fresh


def test_layout_draws_the_same_rows():
    script = (ROOT / "layout/pudl_core.tcl").read_text()
    call = re.search(r"^pass_array \{(.*)\} 0\.0", script, re.M)
    assert call, "no pass_array call in the layout script"
    rows = [tuple(int(v) for v in pair) for pair in re.findall(r"\{(\d+) (\d+)\}", call.group(1))]
    assert rows == pudl_pass.ROWS


def test_sense_pairs_mirror_about_the_centre():
    pairs = [(row, sense) for row, (gates, sense) in enumerate(pudl_pass.ROWS) if sense]
    assert len(pairs) == 2
    (row_a, stripe_a), (row_b, stripe_b) = pairs
    gates = pudl_pass.ROWS[row_a][0]
    assert row_a + row_b == len(pudl_pass.ROWS) - 1
    assert stripe_a + stripe_b == gates
    assert stripe_a % 2 == 1 and stripe_b % 2 == 1


def test_fingers_split_vdd_and_drains():
    drains = list(pudl_pass.fingers(6, 3))
    assert drains == [("vout", False), ("vout", False), ("sense", True),
                      ("sense", True), ("vout", False), ("vout", False)]
    assert [d for d, _ in pudl_pass.fingers(4, 0)] == ["vout"] * 4
