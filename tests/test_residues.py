# =============================================================================
# test_residues.py  Trim residue listing per corner and seed
# =============================================================================
import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
VALUES = CASES / "residues_values.csv"
LIMITS = CASES / "residues_limits.toml"

spec = importlib.util.spec_from_file_location("residues", ROOT / "scripts" / "residues.py")
residues = importlib.util.module_from_spec(spec)
spec.loader.exec_module(residues)


def rows(text):
    return {tuple(cell.strip() for cell in line.strip("|").split("|")[:2]): line
            for line in text.splitlines() if line.startswith("| ") and "Corner" not in line}


# known answer

def test_limit_read_from_the_limits_file():
    assert residues.limit_of(LIMITS.read_text()) == 18


def test_worst_per_seed_in_both_orders():
    text = residues.table(residues.read_values(VALUES.read_text()), 18)
    found = rows(text)
    # worst trimmed point second for seed 1, first for seed 2
    assert "| 4.25 | 125 C, 2.75 V |" in found[("tt", "1")]
    assert "| 6.50 | -40 C, 2.25 V |" in found[("tt", "2")]
    # the untrimmed worst is picked on its own, at another point
    assert "| 9.75 | -40 C, 2.25 V |" in found[("tt", "1")]
    assert "| 11.00 | 125 C, 2.75 V |" in found[("tt", "2")]


def test_miss_is_printed():
    text = residues.table(residues.read_values(VALUES.read_text()), 18)
    assert "18.40 (miss, limit 18)" in rows(text)[("slow_cold", "1")]
    assert "miss" not in rows(text)[("tt", "2")]
    assert "1 of 3 corner and seed pairs miss" in text


def test_untrimmed_is_not_judged():
    text = residues.table(residues.read_values(VALUES.read_text()), 18)
    assert "30.00 |" in rows(text)[("slow_cold", "1")]
    assert rows(text)[("slow_cold", "1")].count("miss") == 1


def test_corners_keep_their_order_and_seeds_sort():
    text = residues.table(residues.read_values(VALUES.read_text()), 18)
    assert list(rows(text)) == [("tt", "1"), ("tt", "2"), ("slow_cold", "1")]


# missing or garbled input

@pytest.mark.parametrize("old, new", [
    ("2.5,mV", "abc,mV"),
    ("2.5,mV", "nan,mV"),
    ("2.5,mV", ",mV"),
    ("6.5,mV", "6.5,V"),
    ("tt temp=-40.0 vdd=2.25 sample 1,2.5", "tt temp=-40.0 vdd=2.25,2.5"),
    ("untrimmed_error,tt temp=125.0 vdd=2.75 sample 2,11.0,mV,schematic\n", ""),
    ("row,where,value,unit", "row,place,value,unit"),
])
def test_garbled_values_fail(old, new):
    text = VALUES.read_text()
    assert old in text
    with pytest.raises(ValueError):
        residues.read_values(text.replace(old, new, 1))


def test_repeated_point_fails():
    text = VALUES.read_text() + "trimmed_error,tt temp=-40.0 vdd=2.25 sample 1,2.0,mV,schematic\n"
    with pytest.raises(ValueError):
        residues.read_values(text)


def test_empty_values_fail():
    with pytest.raises(ValueError):
        residues.read_values("")
    with pytest.raises(ValueError):
        residues.read_values("row,where,value,unit,netlist\nfunction,tt,12.3,mV,schematic\n")


def test_limits_without_the_row_fail():
    with pytest.raises(ValueError):
        residues.limit_of(LIMITS.read_text().replace('"trimmed_error"', '"other"'))


def test_command_on_a_missing_file_fails(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "scripts" / "residues.py"),
                          str(tmp_path / "none.csv"), "--limits", str(LIMITS)],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "error" in run.stderr


def test_command_writes_the_table(tmp_path):
    out = tmp_path / "residues.md"
    run = subprocess.run([sys.executable, str(ROOT / "scripts" / "residues.py"), str(VALUES),
                          "--limits", str(LIMITS), "--out", str(out)],
                         capture_output=True, text=True)
    assert run.returncode == 0
    assert out.read_text() == run.stdout
    assert "| slow_cold | 1 | 18.40 (miss" in run.stdout
