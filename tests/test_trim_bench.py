# =============================================================================
# test_trim_bench.py  Measurements of the trim bench
# =============================================================================
import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

from pudl_trim.trim import pins

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("trim_bench", ROOT / "benches" / "trim.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

HEADER = """* tt
.lib /models/cornerMOShv.lib mos_tt_mismatch
.option seed=3
.temp -40
.param vdd=2.25
"""


# reading conditions

def test_reading_header_sets_temperature_and_supply():
    text = bench.reading_header(HEADER, 27, 2.5)
    assert ".temp 27\n" in text
    assert ".param vdd=2.5\n" in text
    assert "-40" not in text and "2.25" not in text


def test_reading_header_keeps_seed_and_models():
    text = bench.reading_header(HEADER, 27, 2.5)
    assert ".option seed=3" in text
    assert "mos_tt_mismatch" in text


def test_reading_header_without_temperature_fails():
    with pytest.raises(ValueError):
        bench.reading_header(HEADER.replace(".temp -40\n", ""), 27, 2.5)


# printed figures

def test_figure_reads_value():
    assert bench.figure("x\nreading_v = 1.19625\n", "reading_v") == pytest.approx(1.19625)


def test_figure_reads_exponent():
    assert bench.figure("lowest_v = 1.1975e+00\n", "lowest_v") == pytest.approx(1.1975)


@pytest.mark.parametrize("text", [
    "",
    "reading = 1.2\n",
    "reading_v = \n",
    "reading_v = abc\n",
    "reading_v = nan\n",
    "reading_v = 1.2\nreading_v = 1.3\n",
])
def test_figure_missing_or_garbled_fails(text):
    with pytest.raises(ValueError):
        bench.figure(text, "reading_v")


# worst error of a sweep

def test_worst_error_known_answer():
    assert bench.worst_error_mv(1.190, 1.205) == pytest.approx(10.0)


def test_worst_error_picks_the_larger_side_in_both_orders():
    assert bench.worst_error_mv(1.197, 1.212) == pytest.approx(12.0)
    assert bench.worst_error_mv(1.188, 1.203) == pytest.approx(12.0)


def test_worst_error_both_above_nominal():
    assert bench.worst_error_mv(1.206, 1.209) == pytest.approx(9.0)


def test_worst_error_swapped_extremes_fail():
    with pytest.raises(ValueError):
        bench.worst_error_mv(1.205, 1.190)


def test_sweeps_of_a_log_known_answer():
    text = (CASES / "trim_sweep.log").read_text()
    assert bench.sweep_error_mv(text, "untrimmed") == pytest.approx(8.88)
    assert bench.sweep_error_mv(text, "trimmed") == pytest.approx(2.41)


def test_sweep_with_missing_points_fails():
    text = (CASES / "trim_sweep.log").read_text().replace("trimmed_points = 200", "trimmed_points = 120")
    with pytest.raises(ValueError):
        bench.sweep_error_mv(text, "trimmed")


def test_sweep_without_point_count_fails():
    text = (CASES / "trim_sweep.log").read_text().replace("untrimmed_points = 200\n", "")
    with pytest.raises(ValueError):
        bench.sweep_error_mv(text, "untrimmed")


# transient fallback

def test_log_with_default_transient_fallback_fails():
    with pytest.raises(RuntimeError, match="transient fallback"):
        bench.check_log((CASES / "trim_fallback.log").read_text(), "reading.sp", "op\n")


def test_log_with_the_decks_transient_fallback_passes():
    deck = bench.READING
    assert bench.OPTRAN in deck
    bench.check_log((CASES / "trim_fallback.log").read_text(), "reading.sp", deck)


def test_log_without_fallback_passes():
    bench.check_log((CASES / "trim_sweep.log").read_text(), "sweep.sp")


# decks drive the pins only

def test_decks_start_no_node_inside_pudl():
    text = bench.deck("t", Path("h.spice"), "n.spice", bench.CIRCUIT % {"load": 0}, bench.STARTS,
                      bench.SWEEP % {"pins": ""})
    starts = [line for line in text.splitlines() if line.lower().startswith((".nodeset", ".ic"))]
    assert starts == []
    assert "uic" not in text.lower()


# pins of the picked code

def test_pin_sources_follow_code_sign():
    up = bench.pin_sources(pins(1), 2.5)
    down = bench.pin_sources(pins(-1), 2.5)
    assert "alter Vt0 = 2.5" in up and "alter Vt3 = 0" in up
    assert "alter Vt3 = 2.5" in down and "alter Vt1 = 2.5" in down
    assert up != down


# command

def test_bench_without_signoff_environment_fails():
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "trim.py")], cwd=ROOT,
                         capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert run.returncode != 0
    assert "environment" in run.stderr
