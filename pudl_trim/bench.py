# =============================================================================
# bench.py  Trim bench: reading, code pick, trimmed load sweep
# =============================================================================
"""Command bench of the trim rows.

It runs two ngspice decks on the same mismatch sample: the reading at code 0,
10 mA, 2.5 V and 27 C, and the load sweep from 0.1 to 20 mA at the corner,
temperature and supply that signoff hands it, with the code that the trim
procedure picked from the reading.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from pudl_trim.trim import pick

NOMINAL_V = 1.2
READING_TEMP_C = 27
READING_VDD_V = 2.5
READING_LOAD_A = 10e-3
STANDING_LOAD_OHM = 12e3

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ("circuits/pudl_core.spice", "circuits/pudl.spice", "benches/pudl_pins.inc")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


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
    """The one value printed as 'name = number'; a missing, repeated or
    non-finite value is an error."""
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


def deck(title: str, header_path: Path, netlist: str, body: str) -> str:
    includes = "".join(f".include {ROOT / level}\n" for level in LEVELS)
    return f"{title}\n.include {header_path}\n.include {netlist}\n{includes}{body}\n.end\n"


def pin_sources(levels, vdd: float) -> str:
    trim3, trim2, trim1, trim0 = levels
    values = {"Vt3": trim3, "Vt2": trim2, "Vt1": trim1, "Vt0": trim0}
    return "".join(f"alter {name} = {level * vdd:g}\n" for name, level in values.items())


READING_BODY = """
Vsup   vsup  0  {vdd}
Vrefs  vrefs 0  0.6
Rkeep  vout  0  12k
Iload  vout  0  %(load)g
X1 vdd 0 vout vref trim0 trim1 trim2 trim3 pudl
* the slew aid's diode node starts at its steady state
.nodeset v(vout)=1.2 v(x1.xopen.xcore.dd)=0
.control
op
let reading = v(vout)
echo "reading_v = $&reading"
.endc
"""

SWEEP_BODY = """
Vsup   vsup  0  {vdd}
Vrefs  vrefs 0  0.6
Rkeep  vout  0  12k
Iload  vout  0  0
X1 vdd 0 vout vref trim0 trim1 trim2 trim3 pudl
* the slew aid's diode node starts at its steady state
.nodeset v(vout)=1.2 v(x1.xopen.xcore.dd)=0
.control
%(pins)s
* 12 kOhm carries 0.1 mA; the sink adds up to 19.9 mA
dc Iload 0 19.91m 0.1m
let lowest = vecmin(v(vout))
let highest = vecmax(v(vout))
echo "lowest_v = $&lowest"
echo "highest_v = $&highest"
.endc
"""


def simulate(folder: Path, name: str, text: str) -> str:
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?im)^\s*error\b", done.stdout):
        raise RuntimeError(f"ngspice failed on {name}.sp; see {folder / (name + '.log')}")
    return done.stdout


def main() -> int:
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"error: the signoff environment is incomplete ({error})", file=sys.stderr)
        return 2

    try:
        reading_path = folder / "reading_header.spice"
        reading_path.write_text(reading_header(header.read_text(), READING_TEMP_C, READING_VDD_V))
        text = simulate(folder, "reading", deck("PUDL trim reading at code 0", reading_path, netlist,
                                                 READING_BODY % {"load": READING_LOAD_A - NOMINAL_V / STANDING_LOAD_OHM}))
        reading = figure(text, "reading_v")
        result = pick(reading)

        text = simulate(folder, "sweep", deck("PUDL trimmed load sweep", header, netlist,
                                              SWEEP_BODY % {"pins": pin_sources(result.pins, vdd).strip()}))
        error = worst_error_mv(figure(text, "lowest_v"), figure(text, "highest_v"))
    except (ValueError, RuntimeError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1

    print(f"reading_v = {reading:.6f}")
    print(f"code = {result.code}")
    print(f"clamped = {int(result.clamped)}")
    print(f"untrimmed_mv = {1000 * abs(reading - NOMINAL_V):.4f}")
    print(f"error_mv = {error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
