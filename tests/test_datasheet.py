# =============================================================================
# test_datasheet.py  Datasheet tables and curves from a sign-off run
# =============================================================================
import importlib.util
import json
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
RUN = CASES / "datasheet_run"
CONFIG = Path("tests/cases/datasheet_config.toml")
CORE_CONFIG = Path("tests/cases/datasheet_core_config.toml")
CURVES = {"loop_gain.png", "psrr.png", "load_step.png", "startup.png", "regulation.png", "trim_code.png"}


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "scripts" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


tables = load("datasheet_tables")
plots = load("datasheet_plots")


def results(run=RUN):
    name, found = tables.results_of(run / "pudl", ROOT / CONFIG)
    assert name == "pudl"
    return {result.row.name: result for result in found}


def copy_run(tmp_path):
    shutil.copytree(RUN, tmp_path / "run")
    return tmp_path / "run"


# =============================================================================
# Tables
# =============================================================================

def test_rows_of_the_configuration_and_its_include():
    assert list(results()) == ["load_regulation", "phase_margin_light", "psrr_100k", "untrimmed_error",
                               "quiescent_current", "model_agreement", "release_peak"]


def test_status_of_each_kind_of_row():
    found = results()
    assert tables.status(found["load_regulation"]) == "met"
    assert tables.status(found["psrr_100k"]) == "stretch, missed"
    assert tables.status(found["untrimmed_error"]) == "stretch, reported"
    assert tables.status(found["release_peak"]) == \
        "unmet, pending: three attempts in the design notes (Load release) left it unmet"
    assert tables.status(found["model_agreement"]) == \
        "not measured, pending: the real-number SystemVerilog model and the model bench are not built yet"


def test_typical_and_worst_follow_the_limit():
    found = results()
    assert tables.typical_text(found["phase_margin_light"]) == "70.12 deg"
    assert tables.worst_text(found["phase_margin_light"]) == "63.69 deg (slow_cold)"
    assert tables.worst_text(found["load_regulation"]) == "2.478 mV (slow_cold)"
    assert tables.worst_text(found["psrr_100k"]) == "24.86 dB (tt)"
    assert tables.typical_text(found["untrimmed_error"]) == "0.6 to 2.98 mV"
    assert tables.worst_text(found["untrimmed_error"]) == "4.97 mV (slow_cold, 125 C, seed 1)"
    assert tables.worst_text(found["quiescent_current"]) == "tt only"
    assert tables.worst_text(found["model_agreement"]) == "none"


def test_netlist_read_from_the_cells_of_each_run():
    found = results()
    assert found["load_regulation"].netlist == "extracted core"
    assert found["quiescent_current"].netlist == ""


def test_shortened_reasons():
    assert tables.short_reason("1.5 V at tt against 1.32 V: n1 lags the supply; answered later") == \
        "n1 lags the supply"
    assert tables.short_reason("not built yet") == "not built yet"
    cut = tables.short_reason("word " * 40)
    assert cut.endswith(" ...") and len(cut) <= tables.REASON_CHARACTERS + 4


def test_report_that_disagrees_with_the_values_fails(tmp_path):
    run = copy_run(tmp_path)
    path = run / "pudl" / "report.json"
    report = json.loads(path.read_text())
    for item in report["checks"]["spec"]["items"]:
        if item["name"] == "release_peak":
            item["status"] = "pass"
    path.write_text(json.dumps(report))
    with pytest.raises(tables.TableError, match="release_peak"):
        tables.status(results(run)["release_peak"])


@pytest.mark.parametrize("line, message", [
    ("nonsense,tt,1.0,mV,schematic", "not in the configuration"),
    ("load_regulation,tt,abc,mV,schematic", "not a number"),
    ("load_regulation,tt,nan,mV,schematic", "cannot read"),
    ("load_regulation,tt,1.0,V,schematic", "unit"),
])
def test_bad_value_lines_fail(tmp_path, line, message):
    run = copy_run(tmp_path)
    path = run / "pudl" / "spec" / "values.csv"
    path.write_text(path.read_text() + line + "\n")
    with pytest.raises(tables.TableError, match=message):
        results(run)


def test_row_that_the_run_never_judged_fails(tmp_path):
    config = tmp_path / "newer.toml"
    config.write_text((ROOT / CONFIG).read_text() + '\n[[spec]]\nname = "later"\nfigure = "later.x"\nmax = 1\n')
    with pytest.raises(tables.TableError, match="no item for row later"):
        tables.results_of(RUN / "pudl", config)


def test_missing_values_file_fails(tmp_path):
    run = copy_run(tmp_path)
    (run / "pudl" / "spec" / "values.csv").unlink()
    with pytest.raises(tables.TableError, match="missing"):
        results(run)


def test_model_table_without_a_model_bench():
    text = tables.model_table(RUN / "pudl", "T1")
    assert text.count("not in this run") == 3 * len(tables.MODEL_FIGURES)


def test_model_table_with_a_model_bench(tmp_path):
    run = copy_run(tmp_path)
    folder = run / "pudl" / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("undershoot_mv = 140.5\ntransistor_undershoot_mv = 152.9\n"
                                        "undershoot_error_pct = 8.11\n")
    text = tables.model_table(run / "pudl", "T1")
    assert "     - 140.5\n     - 152.9\n     - 8.11\n" in text
    assert text.count("not in this run") == 2 * len(tables.MODEL_FIGURES)

    (folder / "command.log").write_text("undershoot_mv = 140.5\n")
    with pytest.raises(tables.TableError, match="transistor_undershoot_mv"):
        tables.model_table(run / "pudl", "T1")


def test_tables_written_for_both_configurations(tmp_path):
    out = tmp_path / "tables.rst"
    assert tables.main([str(RUN / "pudl"), "T1", "--config", str(CONFIG), "--core-config", str(CORE_CONFIG),
                        "--out", str(out)]) == 0
    text = out.read_text()
    assert ".. list-table:: Configuration pudl, run T1" in text
    assert ".. list-table:: Configuration pudl_core, run T1" in text
    assert ".. list-table:: Model agreement, run T1" in text
    assert r"highest VOUT after a release, \*own\* row" in text
    assert r"\|VOUT(0.1 mA) - VOUT(20 mA)\|" in text
    entries = [line for line in text.splitlines() if line.startswith("   * - ")]
    assert len(entries) == (1 + 7) + (1 + 1) + (1 + 3)


# =============================================================================
# Curves
# =============================================================================

def test_every_curve_drawn(tmp_path):
    assert plots.main([str(RUN / "pudl"), "T1", "--out", str(tmp_path)]) == 0
    drawn = {path.name: path.stat().st_size for path in tmp_path.glob("*.png")}
    assert set(drawn) == CURVES
    assert all(1000 < size < 150_000 for size in drawn.values())


@pytest.mark.parametrize("damage, message", [
    (lambda run: (run / "pudl/spec/psrr/tt/psrr_20ma.txt").unlink(), "psrr_20ma.txt"),
    (lambda run: (run / "pudl/spec/regulation/fast_hot/regulation.txt").write_text(" i-sweep v(vout)\n 0 1.2\n"),
     "fewer than two"),
    (lambda run: (run / "pudl/spec/divider/tt/divider_codes.txt").write_text(
        " trim_code vout_mv\n -8 1168\n -7 nan\n -6 1176\n"), "not finite"),
    (lambda run: (run / "pudl/spec/loadstep/tt/loadstep.txt").write_text(" time v(vout)\n 0 1.2\n 1e-6\n 2e-6 1.2\n"),
     "expected 2"),
    (lambda run: (run / "pudl/spec/stability/tt/loop_0.1ma.txt").write_text(" 1e3 1.0 -90\n 1e4 0.5 -95\n 1e5 0.1 -99\n"),
     "no header"),
    (lambda run: shutil.rmtree(run / "pudl/spec/startup"), "missing run folder"),
])
def test_a_bad_curve_draws_nothing(tmp_path, capsys, damage, message):
    run = copy_run(tmp_path)
    damage(run)
    out = tmp_path / "plots"
    assert plots.main([str(run / "pudl"), "T1", "--out", str(out)]) == 1
    assert message in capsys.readouterr().err
    assert not out.exists() or not any(out.iterdir())


def test_spice_numbers():
    assert plots.spice_number("19.9m") == pytest.approx(0.0199)
    assert plots.spice_number("12k") == 12e3
    assert plots.spice_number("1meg") == 1e6
    assert plots.spice_number("{vdd}", {"vdd": 2.5}) == 2.5
    with pytest.raises(plots.PlotError):
        plots.spice_number("{vdd}", {})


def test_supply_ramp_read_from_the_deck():
    deck = (RUN / "pudl/spec/startup/tt/run.sp").read_text()
    times, levels = plots.pwl(deck, "Vsup")
    assert times == pytest.approx([0, 1e-6, 11e-6])
    assert levels == [0, 0, 2.5]
