#!/usr/bin/env python3
# =============================================================================
# datasheet_tables.py  Electrical characteristics and model tables
# =============================================================================

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TYPICAL = "tt"
CORNERS = ("tt", "slow_cold", "fast_hot")
WHERE = re.compile(r"^(?P<corner>\w+)(?P<rest>.*)$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
REASON_CHARACTERS = 120

MODEL_BENCH = "model"
MODEL_FIGURES = (("undershoot_mv", "Model undershoot (mV)"),
                 ("transistor_undershoot_mv", "Transistors' undershoot (mV)"),
                 ("undershoot_error_pct", "Error (%)"))


class TableError(Exception):
    pass


@dataclass
class Row:
    name: str
    figure: str
    unit: str = ""
    about: str = ""
    low: float | None = None
    high: float | None = None
    stretch: bool = False

    @property
    def bench(self) -> str:
        return self.figure.split(".", 1)[0]


@dataclass
class Value:
    where: str
    number: float

    @property
    def corner(self) -> str:
        return WHERE.match(self.where)["corner"]


@dataclass
class Result:
    row: Row
    values: list[Value] = field(default_factory=list)
    report_status: str | None = None
    pending: str = ""
    netlist: str = ""


# =============================================================================
# Configuration and run
# =============================================================================

def load_config(path: Path, root: Path = ROOT, seen: tuple = ()) -> dict:
    """A configuration with its included files, their lists joined."""
    if path in seen:
        raise TableError(f"{path} includes itself")
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as problem:
        raise TableError(f"cannot read {path}: {problem}") from None
    includes = data.pop("include", [])
    merged = {}
    for include in [includes] if isinstance(includes, str) else includes:
        for key, value in load_config(root / include, root, seen + (path,)).items():
            merged[key] = merged.get(key, []) + value if isinstance(value, list) else value
    for key, value in data.items():
        merged[key] = merged.get(key, []) + value if isinstance(value, list) else value
    return merged


def rows_of(config: dict) -> list[Row]:
    rows = []
    for spec in config.get("spec", []):
        if "name" not in spec or "figure" not in spec:
            raise TableError(f"a [[spec]] row has no name or no figure: {spec}")
        rows.append(Row(name=spec["name"], figure=spec["figure"], unit=spec.get("unit", ""),
                        about=spec.get("about", ""), low=spec.get("min"), high=spec.get("max"),
                        stretch=bool(spec.get("stretch"))))
    if not rows:
        raise TableError("the configuration has no [[spec]] row")
    names = [row.name for row in rows]
    if len(set(names)) != len(names):
        raise TableError("two [[spec]] rows share a name")
    return rows


def read_values(path: Path, rows: list[Row]) -> dict[str, list[Value]]:
    if not path.is_file():
        raise TableError(f"missing {path}")
    reader = csv.DictReader(path.read_text().splitlines())
    if not reader.fieldnames or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
        raise TableError(f"{path} has no row, where, value and unit columns")
    units = {row.name: row.unit for row in rows}
    values = {row.name: [] for row in rows}
    for line, record in enumerate(reader, start=2):
        name = record["row"]
        if name not in values:
            raise TableError(f"{path}, line {line}: row {name} is not in the configuration")
        if record["unit"] != units[name]:
            raise TableError(f"{path}, line {line}: unit '{record['unit']}', the row says '{units[name]}'")
        try:
            number = float(record["value"])
        except (TypeError, ValueError):
            raise TableError(f"{path}, line {line}: '{record['value']}' is not a number") from None
        if not math.isfinite(number) or not WHERE.match(record["where"] or ""):
            raise TableError(f"{path}, line {line}: cannot read '{record['value']}' at '{record['where']}'")
        values[name].append(Value(record["where"].strip(), number))
    return values


def read_report(path: Path) -> tuple[str, dict[str, dict]]:
    """The configuration's name and the spec check's items by row name, from a run's report."""
    try:
        report = json.loads(path.read_text())
        name, items = report["name"], report["checks"]["spec"]["items"]
    except (OSError, ValueError, KeyError, TypeError) as problem:
        raise TableError(f"cannot read the name and spec items of {path}: {problem}") from None
    return name, {item["name"]: item for item in items if "name" in item}


def netlist_of(run_dir: Path, bench: str) -> str:
    """What a bench simulated, from the cells.spice headers of its runs."""
    kinds = set()
    for path in sorted((run_dir / "spec" / bench).glob("*/cells.spice")):
        headers = re.findall(r"(?m)^\*\s*(\w+)(, extracted by Magic)?\s*$", path.read_text())
        cells = {name: bool(extracted) for name, extracted in headers}
        if cells.get("pudl_core"):
            kinds.add("extracted core")
        elif any(cells.values()):
            kinds.add("extracted")
        elif cells:
            kinds.add("schematic")
        else:
            kinds.add("drawn layout")
    if len(kinds) > 1:
        raise TableError(f"the runs of bench {bench} simulated different netlists: {', '.join(sorted(kinds))}")
    return kinds.pop() if kinds else ""


def results_of(run_dir: Path, config_path: Path, root: Path = ROOT) -> tuple[str, list[Result]]:
    rows = rows_of(load_config(config_path, root))
    values = read_values(run_dir / "spec" / "values.csv", rows)
    name, report = read_report(run_dir / "report.json")
    results = []
    for row in rows:
        item = report.get(row.name, {})
        if not row.stretch and not item:
            raise TableError(f"{run_dir / 'report.json'} has no item for row {row.name}; if the configuration "
                             f"is newer than the run, give the run's own with --config or --core-config")
        results.append(Result(row, values[row.name], item.get("status"), item.get("pending", ""),
                              netlist_of(run_dir, row.bench)))
    return name, results


# =============================================================================
# Judging and wording
# =============================================================================

def number(value: float) -> str:
    return f"{value:.4g}"


def limit_text(row: Row) -> str:
    unit = f" {row.unit}" if row.unit else ""
    if row.low is not None and row.high is not None:
        return f"{number(row.low)} to {number(row.high)}{unit}"
    if row.high is not None:
        return f"at most {number(row.high)}{unit}"
    if row.low is not None:
        return f"at least {number(row.low)}{unit}"
    return "none"


def within(row: Row, value: float) -> bool:
    return (row.low is None or value >= row.low) and (row.high is None or value <= row.high)


def margin(row: Row, value: float) -> float:
    """Distance inside the limit, negative outside; the largest value where there is no limit."""
    sides = [value - row.low] if row.low is not None else []
    sides += [row.high - value] if row.high is not None else []
    return min(sides) if sides else -value


def where_text(where: str) -> str:
    match = WHERE.match(where)
    words = [match["corner"]]
    for key, value in re.findall(r"(\w+)=(\S+)", match["rest"]):
        words.append(f"{value} C" if key == "temp" else f"{value} V" if key == "vdd" else f"{key} {value}")
    seed = re.search(r"\bsample\s+(\d+)", match["rest"])
    if seed:
        words.append(f"seed {seed[1]}")
    return ", ".join(words)


def short_reason(reason: str, limit: int = REASON_CHARACTERS) -> str:
    """The cause in a pending row, without its leading figures, cut at a word."""
    clauses = [clause.strip() for clause in reason.split(";") if clause.strip()]
    if not clauses:
        return ""
    first = clauses[0]
    if ": " in first:
        first = first.split(": ", 1)[1]
    elif re.match(NUMBER, first) and len(clauses) > 1:
        first = clauses[1]
    if len(first) <= limit:
        return first
    cut = first[:limit].rsplit(" ", 1)[0].rstrip(",")
    return cut + " ..."


def status(result: Result) -> str:
    row, numbers = result.row, [value.number for value in result.values]
    bounded = row.low is not None or row.high is not None
    if not numbers:
        state = "not measured"
    elif not bounded:
        state = "reported"
    else:
        state = "met" if all(within(row, value) for value in numbers) else "unmet"

    if row.stretch:
        return {"met": "stretch, met", "unmet": "stretch, missed"}.get(state, f"stretch, {state}")
    expected = "pass" if state == "met" else "fail"
    if result.report_status != expected:
        raise TableError(f"row {row.name} is {state} from values.csv, but the report says {result.report_status}")
    if state != "met" and result.pending:
        return f"{state}, pending: {short_reason(result.pending)}"
    return state


def typical_text(result: Result) -> str:
    numbers = [value.number for value in result.values if value.corner == TYPICAL]
    unit = f" {result.row.unit}" if result.row.unit else ""
    if not numbers:
        return "none"
    if len(numbers) == 1:
        return number(numbers[0]) + unit
    return f"{number(min(numbers))} to {number(max(numbers))}{unit}"


def worst_text(result: Result) -> str:
    if not result.values:
        return "none"
    if {value.corner for value in result.values} == {TYPICAL} and len(result.values) == 1:
        return "tt only"
    worst = min(result.values, key=lambda value: margin(result.row, value.number))
    unit = f" {result.row.unit}" if result.row.unit else ""
    return f"{number(worst.number)}{unit} ({where_text(worst.where)})"


# =============================================================================
# reStructuredText
# =============================================================================

def escape(text: str) -> str:
    return re.sub(r"([\\|*`])", r"\\\1", text)


def list_table(title: str, header: list[str], body: list[list[str]], widths: list[int]) -> str:
    """A list-table; an entry's paragraphs are parted by blank lines."""
    lines = [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for entries in [header] + body:
        if len(entries) != len(widths):
            raise TableError(f"a row of table '{title}' has {len(entries)} entries, not {len(widths)}")
        for index, entry in enumerate(entries):
            opening = "   * - " if index == 0 else "     - "
            for count, paragraph in enumerate(entry.split("\n\n")):
                if count:
                    lines.append("")
                for line in paragraph.splitlines() or [""]:
                    lines.append((opening if opening else "       ") + line.rstrip())
                    opening = ""
    return "\n".join(lines) + "\n"


def characteristics(configuration: str, results: list[Result], run: str) -> str:
    header = ["Row", "Limit", "Typical (tt)", "Worst", "Netlist", "Status"]
    body = []
    for result in results:
        row = result.row
        name = f"``{row.name}``" + (f"\n\n{escape(row.about)}" if row.about else "")
        body.append([name, limit_text(row), typical_text(result), escape(worst_text(result)),
                     result.netlist or "none", escape(status(result))])
    intro = f"The rows of configuration {configuration} in run {run} are listed below.\n\n"
    return intro + list_table(f"Configuration {configuration}, run {run}", header, body, [34, 12, 12, 18, 10, 14])


def model_figures(run_dir: Path, corner: str) -> dict[str, float] | None:
    """Figures the model bench printed at one corner; None where it did not run."""
    folder = run_dir / "spec" / MODEL_BENCH / corner
    if not folder.is_dir():
        return None
    logs = [path for path in (folder / "run.log", folder / "command.log") if path.is_file()]
    if not logs:
        raise TableError(f"{folder} holds no run.log or command.log")
    printed = {}
    for path in logs:
        for name, text in re.findall(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})\s*$", path.read_text()):
            printed[name] = float(text)
    found = {}
    for name, _ in MODEL_FIGURES:
        if name not in printed or not math.isfinite(printed[name]):
            raise TableError(f"the model bench printed no {name} in {folder}")
        found[name] = printed[name]
    return found


def model_table(run_dir: Path, run: str) -> str:
    header = ["Corner"] + [label for _, label in MODEL_FIGURES]
    body = []
    for corner in CORNERS:
        found = model_figures(run_dir, corner)
        if found is None:
            body.append([corner] + ["not in this run"] * len(MODEL_FIGURES))
        else:
            body.append([corner] + [number(found[name]) for name, _ in MODEL_FIGURES])
    intro = f"The model's undershoot on the 1 to 20 mA step against the transistors' in run {run} is listed below.\n\n"
    return intro + list_table(f"Model agreement, run {run}", header, body, [16, 28, 28, 28])


# =============================================================================
# Command line
# =============================================================================

def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Write the datasheet's tables from a sign-off run.")
    parser.add_argument("run_dir", type=Path, help="the regulator's sign-off output folder, e.g. build/signoff/pudl")
    parser.add_argument("run_name", help="the run's name for the captions, e.g. E3")
    parser.add_argument("--core-dir", type=Path, help="the drawn core's output folder (default: pudl_core beside RUN_DIR)")
    parser.add_argument("--config", type=Path, default=Path("signoff/pudl.toml"))
    parser.add_argument("--core-config", type=Path, default=Path("signoff/pudl_core.toml"))
    parser.add_argument("--out", type=Path, help="file for the tables (default: standard output)")
    args = parser.parse_args(argv)
    core_dir = args.core_dir or args.run_dir.parent / "pudl_core"

    try:
        parts = [characteristics(*results_of(args.run_dir, ROOT / args.config), args.run_name),
                 characteristics(*results_of(core_dir, ROOT / args.core_config), args.run_name),
                 model_table(args.run_dir, args.run_name)]
    except TableError as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1

    text = "\n".join(parts)
    if args.out:
        args.out.parent.mkdir(parents=True, exist_ok=True)
        args.out.write_text(text)
        print(f"wrote {args.out}")
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
