#!/usr/bin/env python3
# =============================================================================
# trim.py  Trim bench: reading, code pick, load sweeps
# =============================================================================

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from pudl_trim.trim import pick  # noqa: E402

NOMINAL_V = 1.2
READING_TEMP_C = 27
READING_VDD_V = 2.5
READING_LOAD_A = 10e-3
STANDING_LOAD_OHM = 12e3
SWEEP_POINTS = 200

# the core (its extracted netlist), the bias and the divider come in $SIGNOFF_NETLIST
LEVELS = ("circuits/pudl.spice", "benches/pudl_pins.inc")
DIVIDER = "pudl_divider"
DIVIDER_PATH = "x1.xopen.xdiv"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FALLBACK = "Transient op started"


# =============================================================================
# Conditions and printed figures
# =============================================================================

def reading_header(header: str, temp: float, vdd: float) -> str:
    """The corner header with its temperature and supply set to the reading's."""
    lines, seen_temp, seen_vdd = [], False, False
    for line in header.splitlines():
        if re.match(r"\s*\.temp\b", line, re.I):
            line, seen_temp = f".temp {temp:g}", True
        elif re.match(r"\s*\.param\s+vdd\s*=", line, re.I):
            line, seen_vdd = f".param vdd={vdd:g}", True
        lines.append(line)
    if not (seen_temp and seen_vdd):
        raise ValueError("the header sets no .temp or no vdd parameter")
    return "\n".join(lines) + "\n"


def figure(text: str, name: str) -> float:
    """The one value printed as 'name = number'."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*({NUMBER})\s*$", text)
    if len(found) != 1:
        raise ValueError(f"expected one '{name} = number' line, found {len(found)}")
    value = float(found[0])
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite")
    return value


def worst_error_mv(lowest_v: float, highest_v: float, nominal_v: float = NOMINAL_V) -> float:
    """Largest |VOUT - nominal| over a sweep, from its extremes, in mV."""
    if lowest_v > highest_v:
        raise ValueError("the lowest level is above the highest")
    return 1000 * max(abs(lowest_v - nominal_v), abs(highest_v - nominal_v))


class Fallback(RuntimeError):
    pass


# The operating point is ngspice's transient operating point alone: the
# circuit starts from zero with the supply on and runs 100 us in steps of at
# most 100 ns, about five times the start-up's settling. At slow_cold gmin
# and source stepping find no operating point of the extracted core and leave
# a start from which the transient fails too (PUDL design notes, Section 12.9).
OPTRAN = "optran 0 0 0 100n 100u 0"

# A DC sweep starts from gmin stepping and follows the load by continuation;
# with the setting above, which skips the stepping, ngspice made no progress
# on the sweep in two minutes. Should the stepping fail, the fallback runs
# 100 us.
OPTRAN_SWEEP = "optran 1 1 1 100n 100u 0"


def check_log(text: str, name: str, deck_text: str = "") -> None:
    """Fail a run whose operating point came from ngspice's transient fallback
    with its default settings, 10 us from the state that gmin and source
    stepping left, which need not settle. With the decks' own setting it runs
    100 us from zero."""
    if FALLBACK.lower() in text.lower() and OPTRAN not in deck_text and OPTRAN_SWEEP not in deck_text:
        raise Fallback(f"{name}: an operating point came from ngspice's transient "
                       f"fallback ('{FALLBACK}' in its log) with its default settings, "
                       f"so it need not be settled")


# =============================================================================
# Decks
# =============================================================================

# The sink, set by v(ctl) in amps, folds back toward 0 V as in the stability
# bench, so no operating point settles with vout below ground; at 1.2 V it is
# the ideal sink.
CIRCUIT = """
Vsup   vsup  0  {vdd}
Vrefs  vrefs 0  0.6
Rkeep  vout  0  12k
Vctl   ctl   0  %(load)g
Bload  vout  0  i = v(ctl) * tanh(v(vout) / 0.1)
X1 vdd 0 vout vref trim0 trim1 trim2 trim3 pudl
"""

# Nothing is started, inside pudl or at its pins, as an integrator's deck
# starts nothing.
STARTS: list[str] = []

READING = """
.control
""" + OPTRAN + """
op
let reading = v(vout)
echo "reading_v = $&reading"
.endc
"""

# one load sweep, its points and its extremes printed under a prefix
ONE_SWEEP = """dc Vctl 0 19.91m 0.1m
let points = length(v(vout))
let lowest = vecmin(v(vout))
let highest = vecmax(v(vout))
echo "{prefix}_points = $&points"
echo "{prefix}_lowest_v = $&lowest"
echo "{prefix}_highest_v = $&highest"
"""

SWEEP = ("""
.control
""" + OPTRAN_SWEEP + """
* code 0, then the picked code, in one run so both see one mismatch draw
* 12 kOhm carries 0.1 mA and the sink adds up to 19.9 mA
""" + ONE_SWEEP.format(prefix="untrimmed") + """
%(pins)s
""" + ONE_SWEEP.format(prefix="trimmed") + """.endc
""")


def deck(title: str, header_path: Path, netlist: str, circuit: str, nodesets: list[str],
         control: str) -> str:
    includes = "".join(f".include {ROOT / level}\n" for level in LEVELS)
    starts = "".join(f"{line}\n" for line in nodesets)
    return f"{title}\n.include {header_path}\n.include {netlist}\n{includes}{circuit}{starts}{control}\n.end\n"


def pin_sources(levels, vdd: float) -> str:
    trim3, trim2, trim1, trim0 = levels
    values = {"Vt3": trim3, "Vt2": trim2, "Vt1": trim1, "Vt0": trim0}
    return "".join(f"alter {name} = {level * vdd:g}\n" for name, level in values.items())


def sweep_error_mv(text: str, prefix: str) -> float:
    """Worst error of one printed sweep, which must hold every load point."""
    points = figure(text, f"{prefix}_points")
    if points != SWEEP_POINTS:
        raise ValueError(f"the {prefix} sweep has {points:g} points, not {SWEEP_POINTS}")
    return worst_error_mv(figure(text, f"{prefix}_lowest_v"), figure(text, f"{prefix}_highest_v"))


def simulate(folder: Path, name: str, text: str) -> str:
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?im)^\s*error\b", log):
        raise RuntimeError(f"ngspice failed on {name}.sp; see {folder / (name + '.log')}")
    check_log(log, f"{name}.sp", text)
    return done.stdout


# =============================================================================
# Bench
# =============================================================================

def main() -> int:
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"error: the signoff environment is incomplete ({error})", file=sys.stderr)
        return 2

    try:
        # reading at code 0, 10 mA, 2.5 V and 27 C
        reading_path = folder / "reading_header.spice"
        reading_path.write_text(reading_header(header.read_text(), READING_TEMP_C, READING_VDD_V))
        load = READING_LOAD_A - NOMINAL_V / STANDING_LOAD_OHM
        text = simulate(folder, "reading", deck("PUDL trim reading at code 0", reading_path, netlist,
                                                 CIRCUIT % {"load": load}, STARTS, READING))
        reading = figure(text, "reading_v")
        result = pick(reading)

        # code 0 and the picked code at the point's temperature and supply
        pins = pin_sources(result.pins, vdd).strip()
        text = simulate(folder, "sweep", deck("PUDL load sweeps at code 0 and trimmed", header, netlist,
                                              CIRCUIT % {"load": 0}, STARTS, SWEEP % {"pins": pins}))
        untrimmed = sweep_error_mv(text, "untrimmed")
        trimmed = sweep_error_mv(text, "trimmed")
    except (OSError, ValueError, RuntimeError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1

    print(f"reading_v = {reading:.6f}")
    print(f"code = {result.code}")
    print(f"clamped = {int(result.clamped)}")
    print(f"untrimmed_mv = {untrimmed:.4f}")
    print(f"error_mv = {trimmed:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
