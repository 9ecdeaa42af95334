#!/usr/bin/env python3
# =============================================================================
# residues.py  Trim residues per corner and mismatch seed
# =============================================================================

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

TRIMMED = "trimmed_error"
UNTRIMMED = "untrimmed_error"
WHERE = re.compile(r"^(?P<corner>\S+)(?P<point>(?:\s+\w+=\S+)*)\s+sample\s+(?P<seed>\d+)$")


def limit_of(limits_text: str, row: str = TRIMMED) -> float:
    """The max of one row of a limits file."""
    for spec in tomllib.loads(limits_text).get("spec", []):
        if spec.get("name") == row:
            if "max" not in spec:
                raise ValueError(f"row {row} has no max")
            return float(spec["max"])
    raise ValueError(f"no row {row} in the limits")


def read_values(text: str) -> dict:
    """Per-point values of both trim rows, keyed (corner, seed, point)."""
    reader = csv.DictReader(text.splitlines())
    if not reader.fieldnames or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
        raise ValueError("the values file has no row, where, value and unit columns")

    values = {TRIMMED: {}, UNTRIMMED: {}}
    for line, record in enumerate(reader, start=2):
        if record["row"] not in values:
            continue
        match = WHERE.match((record["where"] or "").strip())
        if not match:
            raise ValueError(f"line {line}: cannot read where '{record['where']}'")
        if record["unit"] != "mV":
            raise ValueError(f"line {line}: unit '{record['unit']}', expected mV")
        try:
            value = float(record["value"])
        except (TypeError, ValueError):
            raise ValueError(f"line {line}: value '{record['value']}' is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"line {line}: value '{record['value']}' is not finite")
        key = (match["corner"], int(match["seed"]), match["point"].strip())
        if key in values[record["row"]]:
            raise ValueError(f"line {line}: a second value for {record['row']} at {record['where']}")
        values[record["row"]][key] = value

    if not values[TRIMMED]:
        raise ValueError(f"the values file holds no {TRIMMED} value; signoff lists none "
                         f"when a run of the row gave no value")
    if values[TRIMMED].keys() != values[UNTRIMMED].keys():
        missing = sorted(values[TRIMMED].keys() ^ values[UNTRIMMED].keys())
        raise ValueError(f"the two trim rows cover different points, first {missing[0]}")
    return values


def worst(values: dict) -> dict:
    """Worst value and its point for each (corner, seed)."""
    found = {}
    for (corner, seed, point), value in values.items():
        best = found.get((corner, seed))
        if best is None or value > best[0]:
            found[(corner, seed)] = (value, point)
    return found


def point_text(point: str) -> str:
    fields = dict(field.split("=", 1) for field in point.split())
    parts = []
    if "temp" in fields:
        parts.append(f"{float(fields.pop('temp')):g} C")
    if "vdd" in fields:
        parts.append(f"{float(fields.pop('vdd')):g} V")
    parts += [f"{name}={value}" for name, value in fields.items()]
    return ", ".join(parts) or "corner"


def table(values: dict, limit: float) -> str:
    trimmed, untrimmed = worst(values[TRIMMED]), worst(values[UNTRIMMED])
    corners = list(dict.fromkeys(corner for corner, _, _ in values[TRIMMED]))
    lines = [
        "| Corner | Seed | Worst trimmed error (mV) | At | Worst untrimmed error (mV) | At |",
        "|---|---|---|---|---|---|",
    ]
    misses = 0
    for corner in corners:
        for seed in sorted(seed for c, seed in trimmed if c == corner):
            value, point = trimmed[(corner, seed)]
            mark = ""
            if value > limit:
                mark, misses = f" (miss, limit {limit:g})", misses + 1
            raw, raw_point = untrimmed[(corner, seed)]
            lines.append(f"| {corner} | {seed} | {value:.2f}{mark} | {point_text(point)} "
                         f"| {raw:.2f} | {point_text(raw_point)} |")
    seeds = len(trimmed)
    lines.append("")
    lines.append(f"{misses} of {seeds} corner and seed pairs miss the {limit:g} mV limit after trim.")
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Trim residues per corner and seed as a Markdown table")
    parser.add_argument("values", nargs="?", default="build/signoff/pudl/spec/values.csv")
    parser.add_argument("--limits", default="signoff/pudl.limits.toml")
    parser.add_argument("--out", help="write the table here as well as to stdout")
    args = parser.parse_args(argv)

    try:
        limit = limit_of(Path(args.limits).read_text())
        text = table(read_values(Path(args.values).read_text()), limit)
    except (OSError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    sys.stdout.write(text)
    if args.out:
        Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
