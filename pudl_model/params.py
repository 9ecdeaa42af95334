# =============================================================================
# params.py  Model parameter file: write, read, check
# =============================================================================

import math
import re
from pathlib import Path

# every name of the file, in the order written
NAMES = (
    "v0_v", "code_step_v", "rout_ohm", "rdiv_ohm", "cload_f",
    "load0_a", "load1_a", "load2_a", "load3_a",
    "fc0_hz", "fc1_hz", "fc2_hz", "fc3_hz",
    "pm0_deg", "pm1_deg", "pm2_deg", "pm3_deg",
    "fz0_hz", "fz1_hz", "fz2_hz", "fz3_hz",
    "buffer_floor_a", "buffer_share", "cgate_f",
    "tail_floor_a", "tail_share", "cm_f",
    "iq0_a", "kq",
    "von_v", "tbias_s", "softstart_v_per_s",
    "edge_rise_rate_v_per_s", "edge_rise_gain_a_s_per_v",
    "edge_fall_rate_v_per_s", "edge_fall_gain_a_s_per_v", "edge_fall_cap_a",
    "edge_push_cap0_a", "edge_push_share", "edge_window_low_v", "edge_window_high_v",
)

# the only names that may be zero
MAY_BE_ZERO = ("rout_ohm", "kq", "edge_rise_rate_v_per_s", "edge_fall_rate_v_per_s")

# A load share is a fitted slope and may come out a little negative where a
# device carries none; its current, floor plus share at the highest loop
# load, must still be positive.
SHARES = {"buffer_share": "buffer_floor_a", "tail_share": "tail_floor_a"}

NAME = re.compile(r"[a-z][a-z0-9_]*")


class ParameterError(ValueError):
    pass


# =============================================================================
# Checks
# =============================================================================

def check_value(name: str, value: float) -> None:
    if not math.isfinite(value):
        raise ParameterError(f"parameter {name} is not finite ({value!r})")
    if name in SHARES:
        return
    if name in MAY_BE_ZERO:
        if value < 0:
            raise ParameterError(f"parameter {name} is negative ({value:g}); it must be zero or positive")
    elif value <= 0:
        raise ParameterError(f"parameter {name} is {value:g}; it must be positive")


def check(values: dict[str, float]) -> None:
    """Every name once, finite and of its sign, and no other name."""
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ParameterError(f"parameter {missing[0]} is missing")
    unknown = sorted(set(values) - set(NAMES))
    if unknown:
        raise ParameterError(f"unknown parameter {unknown[0]}")
    for name in NAMES:
        check_value(name, values[name])
    for share, floor in SHARES.items():
        current = values[floor] + values[share] * values["load3_a"]
        if current <= 0:
            raise ParameterError(f"{floor} + {share} * load3_a is {current:g} A; it must be positive")


# =============================================================================
# Writing
# =============================================================================

def format_params(values: dict[str, float], sources: dict[str, str], title: str) -> str:
    """The file text; sources names the block run and netlist kind of each value."""
    check(values)
    lines = [f"# {title}"]
    width = max(len(name) for name in NAMES)
    for name in NAMES:
        source = sources.get(name, "").strip()
        if not source:
            raise ParameterError(f"parameter {name} names no block run")
        if "\n" in source:
            raise ParameterError(f"the source of {name} is more than one line")
        lines.append(f"{name:<{width}}  {values[name]:<14.7g}  # {source}")
    text = "\n".join(lines) + "\n"
    if parse_params(text) != {name: float(f"{values[name]:.7g}") for name in NAMES}:
        raise ParameterError("the written file does not read back")
    return text


def write_params(path: Path, values: dict[str, float], sources: dict[str, str], title: str) -> None:
    Path(path).write_text(format_params(values, sources, title))


# =============================================================================
# Reading
# =============================================================================

def parse_params(text: str) -> dict[str, float]:
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        body = line.split("#", 1)[0].strip()
        if not body:
            continue
        fields = body.split()
        if len(fields) != 2 or not NAME.fullmatch(fields[0]):
            raise ParameterError(f"line {number} is not 'name value': {line.strip()!r}")
        name, text_value = fields
        if name in values:
            raise ParameterError(f"parameter {name} is repeated on line {number}")
        try:
            value = float(text_value)
        except ValueError:
            raise ParameterError(f"parameter {name} on line {number} is garbled: {text_value!r}") from None
        values[name] = value
    check(values)
    return values


def read_params(path: Path) -> dict[str, float]:
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ParameterError(f"cannot read the parameter file {path}: {error.strerror}") from None
    return parse_params(text)
