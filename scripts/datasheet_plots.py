#!/usr/bin/env python3
# =============================================================================
# datasheet_plots.py  Typical curves of the datasheet from a sign-off run
# =============================================================================

import argparse
import math
import re
import shutil
import sys
import tempfile
from pathlib import Path

try:
    import matplotlib
except ModuleNotFoundError:
    sys.exit("error: this python3 has no matplotlib, which draws the curves")

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PLOTS = ROOT / "doc" / "plots"

TYPICAL = "tt"
CORNERS = ("tt", "slow_cold", "fast_hot")
LOOP_LOADS = (("0.1ma", "0.1 mA"), ("20ma", "20 mA"))
PSRR_LOADS = (("0p1ma", "0.1 mA"), ("1ma", "1 mA"), ("10ma", "10 mA"), ("20ma", "20 mA"))
STARTUP_LOADS = (("12k", "12 kOhm (0.1 mA)"), ("60", "60 Ohm (20 mA)"))

NOMINAL_MV = 1200.0
STEP_MV = 4.0
STEP_LEAD_US = 1.0
STEP_WINDOW_US = 10.0
STARTUP_WINDOW_US = 30.0

WIDTH_IN = 6.0
HEIGHT_IN = 3.5
DPI = 100

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.I)


class PlotError(Exception):
    pass


# =============================================================================
# Reading a run
# =============================================================================

def spice_number(word: str, params: dict[str, float] | None = None) -> float:
    """A SPICE number with its scale suffix, or a {name} from the deck's .params."""
    word = word.strip()
    braced = re.fullmatch(r"\{\s*(\w+)\s*\}", word)
    if braced:
        name = braced[1].lower()
        if params is None or name not in params:
            raise PlotError(f"the parameter {name} is not set in the deck")
        return params[name]
    match = NUMBER.match(word)
    if not match:
        raise PlotError(f"'{word}' is not a number")
    return float(match[1]) * SUFFIX.get((match[2] or "").lower(), 1.0)


def read_columns(path: Path) -> dict[str, list[float]]:
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    if not path.is_file():
        raise PlotError(f"missing curve file {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise PlotError(f"{path} holds fewer than two data rows")
    names = lines[0]
    if any(NUMBER.match(name) for name in names):
        raise PlotError(f"{path} has no header of vector names")

    columns = {name: [] for name in names}
    if len(columns) != len(names):
        raise PlotError(f"{path} names a column twice")
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise PlotError(f"{path}, line {number}: {len(fields)} fields, expected {len(names)}")
        for name, field in zip(names, fields):
            try:
                value = float(field)
            except ValueError:
                raise PlotError(f"{path}, line {number}: '{field}' is not a number") from None
            if not math.isfinite(value):
                raise PlotError(f"{path}, line {number}: '{field}' is not finite")
            columns[name].append(value)
    return columns


def column(columns: dict[str, list[float]], name: str, path: Path) -> list[float]:
    if name not in columns:
        raise PlotError(f"{path} has no column {name} (it has {', '.join(columns)})")
    return columns[name]


def run_folder(run_dir: Path, bench: str, corner: str) -> Path:
    folder = run_dir / "spec" / bench / corner
    if not folder.is_dir():
        raise PlotError(f"missing run folder {folder}")
    return folder


def netlist_kind(folder: Path) -> str:
    """What the run simulated, from the header lines of its cells.spice."""
    path = folder / "cells.spice"
    if not path.is_file():
        raise PlotError(f"missing {path}")
    headers = re.findall(r"(?m)^\*\s*(\w+)(, extracted by Magic)?\s*$", path.read_text())
    cells = {name: bool(extracted) for name, extracted in headers}
    if not cells:
        raise PlotError(f"{path} names no cell")
    if cells.get("pudl_core"):
        return "extracted core"
    if any(cells.values()):
        return "extracted " + ", ".join(name for name, extracted in cells.items() if extracted)
    return "schematic of " + ", ".join(cells)


def deck_text(folder: Path) -> str:
    path = folder / "run.sp"
    if not path.is_file():
        raise PlotError(f"missing {path}")
    return path.read_text()


def deck_params(deck: str) -> dict[str, float]:
    """The deck's .param values; the last definition wins, as in ngspice."""
    params = {}
    for line in re.findall(r"(?im)^\.param\s+(.*)$", deck):
        for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
            try:
                params[name.lower()] = spice_number(value)
            except PlotError:
                continue
    return params


def element_value(deck: str, name: str) -> str:
    found = re.findall(rf"(?im)^{re.escape(name)}\s+\S+\s+\S+\s+(.+)$", deck)
    if len(found) != 1:
        raise PlotError(f"the deck has {len(found)} lines for {name}, expected one")
    return found[0].strip()


def pwl(deck: str, name: str) -> tuple[list[float], list[float]]:
    """Times and levels of the pwl source NAME in the deck."""
    text = element_value(deck, name)
    match = re.search(r"pwl\s*\(([^)]*)\)", text, re.I)
    if not match:
        raise PlotError(f"{name} is not a pwl source: {text}")
    params = deck_params(deck)
    words = re.findall(r"\{[^}]*\}|\S+", match[1])
    if len(words) < 4 or len(words) % 2:
        raise PlotError(f"the pwl of {name} has {len(words)} words")
    numbers = [spice_number(word, params) for word in words]
    return numbers[0::2], numbers[1::2]


def resistance(deck: str, name: str) -> float:
    return spice_number(element_value(deck, name).split()[0], deck_params(deck))


# =============================================================================
# Figures
# =============================================================================

def new_figure(rows: int = 1):
    figure, axes = pyplot.subplots(rows, 1, figsize=(WIDTH_IN, HEIGHT_IN), sharex=True, squeeze=False)
    return figure, [row[0] for row in axes]


def new_grid(rows: int, columns: int):
    figure, axes = pyplot.subplots(rows, columns, figsize=(WIDTH_IN, HEIGHT_IN), sharex="col", sharey="row",
                                   squeeze=False)
    return figure, axes


def finish(figure, title: str, note: str, path: Path) -> Path:
    figure.suptitle(title, fontsize=10)
    figure.text(0.01, 0.01, note, fontsize=7, color="0.35")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    pyplot.close(figure)
    return path


def style(axis, xlabel: str | None, ylabel: str) -> None:
    if xlabel:
        axis.set_xlabel(xlabel, fontsize=8)
    axis.set_ylabel(ylabel, fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(True, which="both", linewidth=0.3, color="0.8")


def note(run: str, kind: str, corner: str) -> str:
    return f"Run {run}, {corner}, {kind}"


def loop_gain(run_dir: Path, run: str, out: Path) -> Path:
    folder = run_folder(run_dir, "stability", TYPICAL)
    figure, (magnitude, phase) = new_figure(2)
    for tag, label in LOOP_LOADS:
        path = folder / f"loop_{tag}.txt"
        data = read_columns(path)
        frequency = column(data, "frequency", path)
        gain_db = [20 * math.log10(value) if value > 0 else -math.inf for value in column(data, "tmag", path)]
        magnitude.semilogx(frequency, gain_db, linewidth=1, label=label)
        phase.semilogx(frequency, column(data, "tdeg", path), linewidth=1, label=label)
    magnitude.axhline(0, color="0.4", linewidth=0.5)
    phase.axhline(-180, color="0.4", linewidth=0.5)
    style(magnitude, None, "|T| (dB)")
    style(phase, "frequency (Hz)", "phase of T (deg)")
    magnitude.legend(fontsize=7)
    return finish(figure, "Loop gain at the buffer input, 500 pF",
                  note(run, netlist_kind(folder), TYPICAL), out / "loop_gain.png")


def supply_rejection(run_dir: Path, run: str, out: Path) -> Path:
    folder = run_folder(run_dir, "psrr", TYPICAL)
    figure, (axis,) = new_figure()
    for tag, label in PSRR_LOADS:
        path = folder / f"psrr_{tag}.txt"
        data = read_columns(path)
        axis.semilogx(column(data, "frequency", path), column(data, "rej", path), linewidth=1, label=label)
    style(axis, "frequency (Hz)", "PSRR (dB)")
    axis.legend(fontsize=7)
    return finish(figure, "Supply rejection against frequency",
                  note(run, netlist_kind(folder), TYPICAL), out / "psrr.png")


def load_step(run_dir: Path, run: str, out: Path) -> Path:
    folder = run_folder(run_dir, "loadstep", TYPICAL)
    path = folder / "loadstep.txt"
    data = read_columns(path)
    time_us = [1e6 * value for value in column(data, "time", path)]
    vout = column(data, "v(vout)", path)

    # the load is the deck's sink plus the standing 12 kOhm
    deck = deck_text(folder)
    times, sink = pwl(deck, "Iload")
    standing = vout[0] / resistance(deck, "Rkeep")
    load_ma = [1e3 * (value + standing) for value in sink]
    edges = [(1e6 * times[index], load_ma[index], load_ma[index + 1])
             for index in range(len(times) - 1) if load_ma[index + 1] != load_ma[index]]
    shown = [edge for edge in edges if edge[2] > edge[1]][:1] + [edge for edge in edges if edge[2] < edge[1]]
    if not shown:
        raise PlotError(f"the Iload of {folder / 'run.sp'} never steps")

    figure, axes = new_grid(2, len(shown))
    for (start, before, after), upper, lower in zip(shown, axes[0], axes[1]):
        window = (start - STEP_LEAD_US, start - STEP_LEAD_US + STEP_WINDOW_US)
        inside = [index for index, time in enumerate(time_us) if window[0] <= time <= window[1]]
        if len(inside) < 2:
            raise PlotError(f"{path} holds no points from {window[0]:g} to {window[1]:g} us")
        upper.plot([time_us[index] for index in inside], [vout[index] for index in inside], linewidth=0.9)
        upper.set_title(f"{before:.3g} to {after:.3g} mA", fontsize=8)
        lower.plot([1e6 * time for time in times] + [time_us[-1]], load_ma + load_ma[-1:], linewidth=0.9, color="C1")
        lower.set_xlim(*window)
        style(upper, None, "vout (V)" if upper is axes[0][0] else "")
        style(lower, "time (us)", "load (mA)" if lower is axes[1][0] else "")
    return finish(figure, "Load steps with 1 us edges, 500 pF",
                  note(run, netlist_kind(folder), TYPICAL), out / "load_step.png")


def start_up(run_dir: Path, run: str, out: Path) -> Path:
    folder = run_folder(run_dir, "startup", TYPICAL)
    figure, (axis,) = new_figure()
    for tag, label in STARTUP_LOADS:
        for settled, line in (("0", "-"), ("1", "--")):
            path = folder / f"startup_{tag}_{settled}.txt"
            data = read_columns(path)
            time_us = [1e6 * value for value in column(data, "time", path)]
            reference = "reference settled first" if settled == "1" else "reference with the supply"
            axis.plot(time_us, column(data, "v(vout)", path), line, linewidth=0.9,
                      color="C0" if tag == STARTUP_LOADS[0][0] else "C1", label=f"{label}, {reference}")

    times, levels = pwl(deck_text(folder), "Vsup")
    axis.plot([1e6 * value for value in times] + [time_us[-1]], levels + levels[-1:],
              linewidth=0.6, color="0.5", label="supply")
    axis.set_xlim(0, STARTUP_WINDOW_US)
    style(axis, "time (us)", "voltage (V)")
    axis.legend(fontsize=6)
    return finish(figure, "Start-up from a 10 us supply ramp",
                  note(run, netlist_kind(folder), TYPICAL), out / "startup.png")


def regulation(run_dir: Path, run: str, out: Path) -> Path:
    figure, (axis,) = new_figure()
    kinds = set()
    for corner in CORNERS:
        folder = run_folder(run_dir, "regulation", corner)
        path = folder / "regulation.txt"
        data = read_columns(path)
        keep = resistance(deck_text(folder), "Rkeep")
        vout = column(data, "v(vout)", path)
        load_ma = [1e3 * (sink + volts / keep) for sink, volts in zip(column(data, "i-sweep", path), vout)]
        axis.plot(load_ma, vout, linewidth=1, label=corner)
        kinds.add(netlist_kind(folder))
    if len(kinds) != 1:
        raise PlotError(f"the regulation runs simulated different netlists: {', '.join(sorted(kinds))}")
    axis.ticklabel_format(axis="y", useOffset=False)
    style(axis, "load (mA)", "vout (V)")
    axis.legend(fontsize=7)
    return finish(figure, "Output against load, code 0",
                  note(run, kinds.pop(), ", ".join(CORNERS)), out / "regulation.png")


def trim_codes(run_dir: Path, run: str, out: Path) -> Path:
    folder = run_folder(run_dir, "divider", TYPICAL)
    path = folder / "divider_codes.txt"
    data = read_columns(path)
    codes = column(data, "trim_code", path)
    if codes != [float(code) for code in range(-8, 8)]:
        raise PlotError(f"{path} does not hold the codes -8 to 7 in order")
    vout_mv = column(data, "vout_mv", path)
    error_uv = [1e3 * (value - NOMINAL_MV - STEP_MV * code) for code, value in zip(codes, vout_mv)]

    figure, (level, error) = new_figure(2)
    level.plot(codes, vout_mv, "o-", markersize=3, linewidth=1)
    error.plot(codes, error_uv, "o-", markersize=3, linewidth=1, color="C1")
    error.axhline(0, color="0.4", linewidth=0.5)
    style(level, None, "vout (mV)")
    style(error, "trim code", "off 1.2 V + 4c (uV)")
    return finish(figure, "Output set by the divider against trim code, fb at 0.6 V",
                  note(run, netlist_kind(folder), TYPICAL), out / "trim_code.png")


PLOTTERS = (loop_gain, supply_rejection, load_step, start_up, regulation, trim_codes)


# =============================================================================
# Command line
# =============================================================================

def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Draw the datasheet's typical curves from a sign-off run.")
    parser.add_argument("run_dir", type=Path, help="the regulator's sign-off output folder, e.g. build/signoff/pudl")
    parser.add_argument("run_name", help="the run's name for the captions, e.g. E3")
    parser.add_argument("--out", type=Path, default=PLOTS, help="folder for the PNGs")
    args = parser.parse_args(argv)

    if not (args.run_dir / "spec").is_dir():
        print(f"error: {args.run_dir} holds no spec folder of a sign-off run", file=sys.stderr)
        return 1

    # Draw into a scratch folder and move the PNGs only when every curve was
    # read, so that a failed run leaves no mix of old and new curves behind.
    failed = []
    with tempfile.TemporaryDirectory() as scratch:
        drawn = []
        for plotter in PLOTTERS:
            try:
                drawn.append(plotter(args.run_dir, args.run_name, Path(scratch)))
            except (PlotError, OSError) as problem:
                print(f"error: {plotter.__name__}: {problem}", file=sys.stderr)
                failed.append(plotter.__name__)
            finally:
                pyplot.close("all")
        if failed:
            print(f"error: no PNG written, {len(failed)} of {len(PLOTTERS)} curves failed", file=sys.stderr)
            return 1
        args.out.mkdir(parents=True, exist_ok=True)
        for path in drawn:
            shutil.move(str(path), args.out / path.name)
            print(f"wrote {args.out / path.name} ({(args.out / path.name).stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
