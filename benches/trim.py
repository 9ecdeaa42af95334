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

from pudl_model.measure import raw_point  # noqa: E402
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


def check_log(text: str, name: str) -> None:
    """Fail a run whose operating point came from ngspice's transient fallback."""
    if FALLBACK.lower() in text.lower():
        raise Fallback(f"{name}: an operating point came from ngspice's transient "
                           f"fallback ('{FALLBACK}' in its log), so it is no DC solution")


# =============================================================================
# Start values on the divider string
# =============================================================================

def string_nodesets(netlist: str, vout_v: float = NOMINAL_V, path: str = DIVIDER_PATH) -> list[str]:
    """Nodesets for the rppd string of the divider, from vout down to vss,
    each node at its share of the string's squares."""
    body = re.search(rf"(?ims)^\s*\.subckt\s+{DIVIDER}\b.*?^\s*\.ends\b", netlist)
    if not body:
        raise ValueError(f"the netlist holds no subcircuit {DIVIDER}")

    segments = {}
    for line in body.group(0).splitlines():
        fields = line.split()
        if len(fields) < 5 or fields[4].lower() != "rppd":
            continue
        size = dict(re.findall(r"(\w+)\s*=\s*([\d.]+)u", line))
        if "w" not in size or "l" not in size:
            raise ValueError(f"rppd without w or l: {line.strip()}")
        squares = float(size["l"]) / float(size["w"])
        for here, there in ((fields[1], fields[2]), (fields[2], fields[1])):
            segments.setdefault(here.lower(), []).append((there.lower(), squares))

    chain, node, previous = [], "vout", None
    while node != "vss":
        onward = [step for step in segments.get(node, []) if step[0] != previous]
        if len(onward) != 1:
            raise ValueError(f"the string does not run in one line through node {node}")
        previous, (node, squares) = node, onward[0]
        chain.append((node, squares))
        if len(chain) > 1000:
            raise ValueError("the string does not end at vss")

    total = sum(squares for _, squares in chain)
    lines, passed = [], 0.0
    for node, squares in chain[:-1]:
        passed += squares
        lines.append(f".nodeset v({path}.{node})={vout_v * (1 - passed / total):.5f}")
    return lines


# =============================================================================
# Start values from the reading
# =============================================================================

# Sources, trim pins and the nodes that the code moves keep no start value,
# because the sweeps run at other supplies and codes than the reading.
UNSET = re.compile(rf"^(vsup|vrefs|ctl|t[0-3]s|trim[0-3]|{re.escape(DIVIDER_PATH)}\.(s[0-3]n?|n[0-2]_\d+))$")


def operating_point(raw: str) -> dict[str, float]:
    """Node voltages of a one-point ASCII raw file."""
    points = re.search(r"(?m)^No\. Points:\s*(\d+)\s*$", raw.partition("\nValues:\n")[0])
    if not points or int(points.group(1)) != 1:
        raise ValueError("the raw file is not one operating point")
    return raw_point(raw, 0)


def settled_point(raw: str) -> dict[str, float]:
    """Node voltages at the last point of an ASCII transient raw file."""
    points = re.search(r"(?m)^No\. Points:\s*(\d+)\s*$", raw.partition("\nValues:\n")[0])
    if not points or int(points.group(1)) < 1:
        raise ValueError("the settling run's raw file holds no point")
    return {node: value for node, value in raw_point(raw, int(points.group(1)) - 1).items()
            if node != "time"}


def solution_nodesets(voltages: dict[str, float]) -> list[str]:
    return [f".nodeset v({node})={value:.6g}" for node, value in voltages.items()
            if not UNSET.match(node)]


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

# the limit and supply-edge aid branch nodes rest at vdd
READING_STARTS = [".nodeset v(vout)=1.2", ".nodeset v(x1.xopen.xcore.lim_lz)={vdd}",
                  ".nodeset v(x1.xopen.xcore.line_su)={vdd}"]

# The supply rises from 0 as at power-up, the circuit settles for 25 us, and
# only the last microsecond is kept: its node voltages start the reading's
# operating point.
SETTLE_CIRCUIT = """
Vsup   vsup  0  pwl(0 0 1u 0 11u {vdd})
Vrefs  vrefs 0  pwl(0 0 1u 0 11u 0.6)
Rkeep  vout  0  12k
Vctl   ctl   0  %(load)g
Bload  vout  0  i = v(ctl) * tanh(v(vout) / 0.1)
X1 vdd 0 vout vref trim0 trim1 trim2 trim3 pudl
"""

SETTLE = """
.control
tran 100n 25u 24u uic
set filetype=ascii
write settle.raw
.endc
"""

READING = """
.control
op
set filetype=ascii
write reading_op.raw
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
    check_log(log, f"{name}.sp")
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
        starts = READING_STARTS + string_nodesets(netlist.read_text())
        raw = folder / "reading_op.raw"
        raw.unlink(missing_ok=True)

        # reading at code 0, 10 mA, 2.5 V and 27 C
        reading_path = folder / "reading_header.spice"
        reading_path.write_text(reading_header(header.read_text(), READING_TEMP_C, READING_VDD_V))
        load = READING_LOAD_A - NOMINAL_V / STANDING_LOAD_OHM
        # The plain operating point went to the transient fallback on every
        # point once the transient path was in the core, so the reading starts
        # from the node voltages of a short settling run from power-up.
        simulate(folder, "settle", deck("PUDL trim reading, settling from power-up", reading_path, netlist,
                                        SETTLE_CIRCUIT % {"load": load}, [], SETTLE))
        settled = solution_nodesets(settled_point((folder / "settle.raw").read_text()))
        given = {line.partition("=")[0] for line in settled}
        settled += [line for line in starts if line.partition("=")[0] not in given]
        text = simulate(folder, "reading", deck("PUDL trim reading at code 0", reading_path, netlist,
                                                 CIRCUIT % {"load": load}, settled, READING))
        reading = figure(text, "reading_v")
        result = pick(reading)
        solution = solution_nodesets(operating_point(raw.read_text()))

        # code 0 and the picked code at the point's temperature and supply
        # Either start set alone left the first point to the transient
        # fallback on a few seeds at -40 C, so the string's values come second.
        pins = pin_sources(result.pins, vdd).strip()
        for attempt, (name, nodesets) in enumerate((("sweep", solution), ("sweep_string", starts)), 1):
            try:
                text = simulate(folder, name, deck("PUDL load sweeps at code 0 and trimmed", header, netlist,
                                                   CIRCUIT % {"load": 0}, nodesets, SWEEP % {"pins": pins}))
                break
            except Fallback as problem:
                print(f"note: {problem}", file=sys.stderr)
                if attempt == 2:
                    raise
        untrimmed = sweep_error_mv(text, "untrimmed")
        trimmed = sweep_error_mv(text, "trimmed")
    except (OSError, ValueError, RuntimeError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1

    print(f"reading_v = {reading:.6f}")
    print(f"code = {result.code}")
    print(f"clamped = {int(result.clamped)}")
    print(f"sweep_start = {attempt}")
    print(f"untrimmed_mv = {untrimmed:.4f}")
    print(f"error_mv = {trimmed:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
