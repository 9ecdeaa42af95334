# =============================================================================
# test_model_bench.py  Measurements and parameter file of the model bench
# =============================================================================
import cmath
import importlib.util
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from pudl_model import blocks, measure, params
from pudl_model.blocks import BlockError
from pudl_model.measure import MeasureError
from pudl_model.params import ParameterError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PARAMS_TT = CASES / "model_params_tt.txt"
TT_VDD = 2.5
AGREEMENT_PCT = 25

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def altered(text: str, name: str, change) -> str:
    """The file with one parameter's value replaced by change(old value text)."""
    pattern = re.compile(rf"(?m)^({re.escape(name)}\s+)(\S+)")
    assert len(pattern.findall(text)) == 1
    return pattern.sub(lambda match: match.group(1) + change(match.group(2)), text)


# =============================================================================
# Load-step dip
# =============================================================================

def test_runner_waveform_gives_its_dip():
    times, vout = measure.read_waveform((CASES / "model_dip.txt").read_text(), "model_dip.txt")
    assert measure.undershoot_mv(times, vout) == pytest.approx(126.6)


def test_wrdata_waveform_gives_its_dip():
    text = (CASES / "model_dip_wrdata.txt").read_text()
    times, vout = measure.read_waveform(text, "model_dip_wrdata.txt")
    assert measure.undershoot_mv(times, vout) == pytest.approx(150.0)


def test_waveform_ending_before_the_window_fails():
    text = (CASES / "model_dip.txt").read_text()
    short = "\n".join(line for line in text.splitlines() if not line.startswith("6.0"))
    with pytest.raises(MeasureError):
        measure.undershoot_mv(*measure.read_waveform(short, "short"))


@pytest.mark.parametrize("old, new", [("1.073400000e+00", "nan"), ("1.073400000e+00", "1.07x")])
def test_garbled_waveform_fails(old, new):
    text = (CASES / "model_dip.txt").read_text().replace(old, new)
    with pytest.raises(MeasureError):
        measure.read_waveform(text, "garbled")


# =============================================================================
# Agreement
# =============================================================================

def test_error_is_the_same_above_and_below():
    assert measure.error_pct(180.0, 150.0) == pytest.approx(20.0)
    assert measure.error_pct(120.0, 150.0) == pytest.approx(20.0)


def test_error_without_a_transistor_dip_fails():
    with pytest.raises(MeasureError):
        measure.error_pct(100.0, 0.0)


# =============================================================================
# Loop figures
# =============================================================================

def loop(frequency: float) -> complex:
    """Return ratio with two poles at 1 kHz, a zero at 1 MHz and a pole at 100 MHz."""
    s = 1j * frequency
    return 1e7 * (1 + s / 1e6) / ((1 + s / 1e3) ** 2 * (1 + s / 1e8))


def phase_deg(frequency: float) -> float:
    return math.degrees(math.atan(frequency / 1e6) - 2 * math.atan(frequency / 1e3) - math.atan(frequency / 1e8))


def solve(function, low: float, high: float) -> float:
    for _ in range(200):
        middle = math.sqrt(low * high)
        if (function(low) > 0) == (function(middle) > 0):
            low = middle
        else:
            high = middle
    return middle


def test_loop_figures_known_answer():
    frequency = [1e3 * 10 ** (index / 40) for index in range(241)]
    crossover, margin = measure.loop_figures(
        frequency, [abs(loop(f)) for f in frequency], [phase_deg(f) for f in frequency], "analytic")
    exact = solve(lambda f: abs(loop(f)) - 1, 1e6, 1e9)
    assert crossover == pytest.approx(exact, rel=2e-3)
    assert margin == pytest.approx(180 + phase_deg(exact), abs=0.2)
    assert cmath.phase(loop(exact)) == pytest.approx(math.radians(phase_deg(exact)))


def test_loop_without_a_crossing_fails():
    frequency = [1e3 * 10 ** (index / 40) for index in range(241)]
    with pytest.raises(MeasureError, match="crossing"):
        measure.loop_figures(frequency, [1e9] * 241, [phase_deg(f) for f in frequency], "flat")


# =============================================================================
# Parameter file
# =============================================================================

def test_bench_file_reads():
    values = params.read_params(PARAMS_TT)
    assert set(values) == set(params.NAMES)
    assert values["cload_f"] == pytest.approx(500e-12)


@pytest.mark.parametrize("name", params.NAMES)
def test_swapped_sign_is_caught(name):
    text = altered(PARAMS_TT.read_text(), name, lambda value: value[1:] if value.startswith("-") else "-" + value)
    with pytest.raises(ParameterError, match=name):
        params.parse_params(text)


@pytest.mark.parametrize("change, message", [
    (lambda text: altered(text, "cm_f", lambda value: ""), "not 'name value'"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("cm_f")), "cm_f is missing"),
    (lambda text: text + "fc1_hz 1e6\n", "fc1_hz is repeated"),
    (lambda text: altered(text, "fz2_hz", lambda value: "1.5.7e6"), "garbled"),
    (lambda text: altered(text, "fz2_hz", lambda value: "1,5e6"), "garbled"),
    (lambda text: altered(text, "cgate_f", lambda value: value + " 3"), "not 'name value'"),
    (lambda text: altered(text, "pm1_deg", lambda value: "nan"), "not finite"),
    (lambda text: altered(text, "fc0_hz", lambda value: "inf"), "not finite"),
    (lambda text: text + "fc4_hz 1e6\n", "unknown"),
])
def test_bad_file_fails_clearly(change, message):
    with pytest.raises(ParameterError, match=message):
        params.parse_params(change(PARAMS_TT.read_text()))


def test_writer_refuses_a_value_without_its_run():
    values = params.read_params(PARAMS_TT)
    sources = {name: "run" for name in params.NAMES}
    del sources["kq"]
    with pytest.raises(ParameterError, match="kq"):
        params.format_params(values, sources, "title")


def test_writer_refuses_a_non_finite_value():
    values = dict(params.read_params(PARAMS_TT), tbias_s=math.nan)
    with pytest.raises(ParameterError, match="tbias_s"):
        params.format_params(values, {name: "run" for name in params.NAMES}, "title")


def test_written_file_reads_back(tmp_path):
    values = params.read_params(PARAMS_TT)
    path = tmp_path / "params.txt"
    params.write_params(path, values, {name: f"run of {name}" for name in params.NAMES}, "title")
    assert params.read_params(path) == pytest.approx(values, rel=1e-6)
    assert "# run of softstart_v_per_s" in path.read_text()


# =============================================================================
# A loop figure off by two moves the model past agreement
# =============================================================================

@pytest.fixture(scope="module")
def runner(tmp_path_factory):
    # a missing Verilator or model file raises here, so the test fails
    return bench.verilate(tmp_path_factory.mktemp("model"), bench.RUNNER)


def test_halved_crossovers_move_the_model_past_agreement(runner, tmp_path):
    text = PARAMS_TT.read_text()
    halved = text
    for index in range(4):
        halved = altered(halved, f"fc{index}_hz", lambda value: f"{float(value) / 2:.7g}")
    (tmp_path / "halved_params.txt").write_text(halved)

    unaltered = bench.model_undershoot_mv(runner, tmp_path, PARAMS_TT, TT_VDD, "unaltered")
    off = bench.model_undershoot_mv(runner, tmp_path, tmp_path / "halved_params.txt", TT_VDD, "halved")
    assert measure.error_pct(off, unaltered) > AGREEMENT_PCT


# =============================================================================
# Block runs
# =============================================================================

@pytest.mark.parametrize("case, message", [
    ("model_ngspice_error.log", "ngspice error"),
    ("model_measure_failed.log", "block run divider"),
    ("model_fallback.log", "transient fallback"),
])
def test_failed_block_run_fails_clearly(case, message):
    with pytest.raises(BlockError, match=message):
        blocks.check_run("divider", 0, (CASES / case).read_text())


def test_nonzero_exit_fails():
    with pytest.raises(BlockError, match="exited with 1"):
        blocks.check_run("divider", 1, (CASES / "model_divider.log").read_text())


def test_clean_block_run_gives_its_figures():
    log = (CASES / "model_divider.log").read_text()
    blocks.check_run("divider", 0, log)
    found = bench.divider_figures(log)
    assert found["rdiv_ohm"] == pytest.approx(238607)
    assert found["code_step_v"] == pytest.approx(0.004, rel=1e-3)


def test_missing_measure_fails_clearly():
    log = (CASES / "model_divider.log").read_text()
    log = "\n".join(line for line in log.splitlines() if not line.startswith("level_5 ="))
    with pytest.raises(BlockError, match="block run divider.*level_5"):
        bench.divider_figures(log)


def test_netlist_kinds():
    text = "* The cells\n* pudl_core, extracted by Magic\n.subckt pudl_core a b\n.ends\n* pudl_bias\n.subckt pudl_bias a\n.ends\n"
    assert blocks.netlist_kinds(text) == {"pudl_core": "extracted", "pudl_bias": "schematic"}


def test_bench_load_capacitance_from_the_pin_drive():
    assert blocks.bench_load_capacitance(blocks.PINS.read_text()) == pytest.approx(500e-12)


def test_bench_without_signoff_environment_fails():
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "model.py")], cwd=ROOT,
                         capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert run.returncode != 0
    assert "environment" in run.stderr


# =============================================================================
# Start of a loop load from the DC sweep
# =============================================================================

def test_raw_point_gives_the_node_voltages_of_one_point():
    voltages = measure.raw_point((CASES / "model_sweep_point.txt").read_text(), 1)
    assert voltages == {"vout": 1.199, "x1.n1": 0.93, "x1.xopen.xcore.gate": 2.05}


def test_raw_point_out_of_range_fails():
    with pytest.raises(MeasureError, match="no point 2"):
        measure.raw_point((CASES / "model_sweep_point.txt").read_text(), 2)


def test_truncated_raw_fails():
    text = (CASES / "model_sweep_point.txt").read_text().rsplit("\n", 3)[0]
    with pytest.raises(MeasureError, match="do not agree"):
        measure.raw_point(text, 0)


def test_loop_deck_starts_no_node_inside_pudl():
    text = blocks.regulator_loop(Path("h.spice"), "n.spice", 3, 20e-3)
    starts = [line for line in text.splitlines() if line.lower().startswith((".nodeset", ".ic"))]
    assert starts == []
    assert blocks.OPTRAN.strip() in text


# =============================================================================
# Load-edge path: threshold, gain and cap of one side
# =============================================================================

EDGE_RATES = [0.05e6, 0.1e6, 0.2e6, 0.5e6]


def test_edge_side_recovers_a_known_side():
    # 1e-10 A per V/s above 0.03 V/us, capped at 20 uA
    currents = [min(20e-6, 1e-10 * (rate - 0.03e6)) for rate in EDGE_RATES]
    threshold, gain, cap = bench.edge_side(EDGE_RATES, currents, "case")
    assert threshold == pytest.approx(0.03e6, rel=1e-6)
    assert gain == pytest.approx(1e-10, rel=1e-6)
    assert cap == pytest.approx(20e-6)


def test_edge_side_takes_the_onset_of_an_early_cap():
    # silent at the first rate, capped from the third: the onset pair is used
    currents = [0.0, 0.4e-6, 0.6e-6, 0.6e-6]
    threshold, gain, cap = bench.edge_side(EDGE_RATES, currents, "case")
    assert gain == pytest.approx(0.4e-6 / 0.05e6)
    assert threshold == pytest.approx(0.05e6)
    assert cap == pytest.approx(0.6e-6)


@pytest.mark.parametrize("currents", [
    [0.0, 0.0, 0.0, 0.0],
    [20e-6, 10e-6, 5e-6, 2e-6],
])
def test_edge_side_refuses_a_side_that_does_not_rise(currents):
    with pytest.raises(BlockError, match="case"):
        bench.edge_side(EDGE_RATES, currents, "case")
