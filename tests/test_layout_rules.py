# =============================================================================
# test_layout_rules.py  Tests of the own layout rule measurement
# =============================================================================
import json
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches/layout_rules.py"
CASES  = ROOT / "tests/cases/layout_rules.json"

LUB_LIMIT_UM     = 20.0
LUB_TOLERANCE_UM = 0.02
SPACING_CAP_UM   = 2.0

with open(CASES) as file:
    CASE_TABLE = json.load(file)["cases"]

MEASURED = [name for name, case in CASE_TABLE.items() if "expect" in case]
REFUSED  = [name for name, case in CASE_TABLE.items() if "error" in case]


# -----------------------------------------------------------------------------
# Running the script
# -----------------------------------------------------------------------------

@pytest.fixture(scope="session")
def python_exe():
    path = os.environ.get("PYTHON_EXE")
    if not path:
        pytest.fail("PYTHON_EXE is not set; the layout rule script runs under the Python that has klayout")
    if not os.access(path, os.X_OK):
        pytest.fail(f"PYTHON_EXE={path} is not an executable")
    return path


@pytest.fixture(scope="session")
def drawn(python_exe, tmp_path_factory):
    folder = tmp_path_factory.mktemp("layout_cases")
    subprocess.run([python_exe, str(ROOT / "tests/layout_case.py"), str(CASES), str(folder)],
                   check=True, timeout=300)
    return folder


def measure(python_exe, *arguments):
    return subprocess.run([python_exe, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, timeout=300)


def figures(stdout):
    found = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", stdout):
        assert name not in found, f"{name} printed twice"
        found[name] = float(value)
    return found


def place(line):
    match = re.search(r"at x (-?[\d.]+) y (-?[\d.]+) um", line)
    assert match, f"no place in: {line}"
    return float(match[1]), float(match[2])


def line_of(stdout, start):
    lines = [line for line in stdout.splitlines() if line.startswith(start)]
    assert len(lines) == 1, f"expected one line starting '{start}' in:\n{stdout}"
    return lines[0]


# -----------------------------------------------------------------------------
# Drawn cases with a known answer
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name", MEASURED)
def test_drawn_case(python_exe, drawn, name):
    expect = CASE_TABLE[name]["expect"]
    done = measure(python_exe, drawn / f"{name}.gds")
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert set(found) == {"lub_distance_um", "spacing_margin_um"}

    if "lub_distance_um" in expect:
        distance = found["lub_distance_um"]
        assert distance == pytest.approx(expect["lub_distance_um"], abs=LUB_TOLERANCE_UM)
        assert (distance <= LUB_LIMIT_UM) == (expect["lub_distance_um"] <= LUB_LIMIT_UM)
    if "lub_at" in expect:
        farthest = place(line_of(done.stdout, "farthest N+"))
        assert farthest == pytest.approx(expect["lub_at"], abs=0.25)

    if "spacing_margin_um" in expect:
        margin = found["spacing_margin_um"]
        assert margin == pytest.approx(expect["spacing_margin_um"], abs=0.0005)
        assert (margin >= 0) == (expect["spacing_margin_um"] >= 0)
        if expect["rule"] is None:
            assert margin == SPACING_CAP_UM
            line_of(done.stdout, "no wide line")
        else:
            worst = line_of(done.stdout, "smallest spacing margin")
            assert f" {expect['rule']} on " in worst
            if "spacing_at" in expect:
                assert place(worst) == pytest.approx(expect["spacing_at"], abs=0.25)


def test_top_cell_by_argument(python_exe, drawn):
    done = measure(python_exe, drawn / "other_top_cell.gds", "--top", "other")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["lub_distance_um"] == pytest.approx(4.0, abs=LUB_TOLERANCE_UM)


# -----------------------------------------------------------------------------
# Inputs that must fail
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name", REFUSED)
def test_refused_case(python_exe, drawn, name):
    done = measure(python_exe, drawn / f"{name}.gds")
    assert done.returncode != 0
    assert CASE_TABLE[name]["error"] in done.stderr
    assert not figures(done.stdout)


def test_missing_gds_fails(python_exe, tmp_path):
    done = measure(python_exe, tmp_path / "absent.gds")
    assert done.returncode != 0
    assert "no GDS file" in done.stderr
    assert not figures(done.stdout)


def test_garbled_gds_fails(python_exe, tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a stream file\n")
    done = measure(python_exe, garbled)
    assert done.returncode != 0
    assert "cannot read" in done.stderr
    assert not figures(done.stdout)
