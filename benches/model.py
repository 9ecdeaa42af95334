#!/usr/bin/env python3
# =============================================================================
# model.py  Model bench: block parameters, model and transistor step
# =============================================================================

import math
import os
import subprocess
import sys
import time
from contextlib import contextmanager
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from pudl_model import blocks, measure, params  # noqa: E402
from pudl_model.blocks import LOOP_LOADS, STANDING_LOAD_OHM, SWEEP_POINTS, BlockError  # noqa: E402
from pudl_model.measure import MeasureError  # noqa: E402

MODEL       = ROOT / "model" / "pudl.sv"
RUNNER      = ROOT / "model" / "run_pudl.sv"
TESTBENCH   = ROOT / "model" / "tb_pudl.sv"
PARAMS_FILE = "pudl_params.txt"

REGULATING_V   = (1.1, 1.3)
VREF_V         = 0.6
READING_LOAD_A = 10e-3
FIT_LOW_A      = 0.1e-3
FIT_HIGH_A     = 20e-3
CGATE_LOAD_A   = 10e-3
SOFTSTART_V    = (0.3, 0.9)
BIAS_ON_SHARE  = 0.1
BIAS_BAND      = 0.1


def note(text: str) -> None:
    print(f"note: {text}", file=sys.stderr)


@contextmanager
def reading(name: str):
    """Name the run in any measurement that fails while its results are read."""
    try:
        yield
    except MeasureError as problem:
        raise BlockError(f"{name}: {problem}") from None


# =============================================================================
# Block runs and what each gives
# =============================================================================

class Runs:
    """Block runs of one corner in one folder, each timed."""

    def __init__(self, folder: Path, header: Path, netlist: Path):
        self.folder, self.header, self.netlist = folder, header, netlist

    def run(self, name: str, deck: str, outputs: tuple[str, ...] = ()) -> str:
        start = time.monotonic()
        log = blocks.run(self.folder, name, deck, outputs)
        note(f"block run {name} took {time.monotonic() - start:.1f} s")
        return log

    def table(self, output: str, vectors: int):
        return measure.read_wrdata((self.folder / output).read_text(), vectors, output)


def regulating(name: str, vout: list[float]) -> None:
    low, high = min(vout), max(vout)
    if low < REGULATING_V[0] or high > REGULATING_V[1]:
        raise BlockError(f"block run {name}: vout spans {low:.4f} to {high:.4f} V, not regulating")


def regulator_dc_figures(sink: list[float], vout: list[float], isup: list[float], n1: list[float]) -> dict:
    """Trim reading, output resistance, supply-current fit and n1 at the loop loads."""
    if len(sink) != SWEEP_POINTS:
        raise BlockError(f"block run regulator_dc: the load sweep has {len(sink)} points, not {SWEEP_POINTS}")
    regulating("regulator_dc", vout)
    load = [current + level / STANDING_LOAD_OHM for current, level in zip(sink, vout)]
    quiescent = [-supply - drawn for supply, drawn in zip(isup, load)]
    # The ends carry 12 kOhm's share of vout, a few ppm off 0.1 and 20 mA, so
    # the loop loads are read at the nearest end.
    ends = [min(max(current, load[0]), load[-1]) for current in LOOP_LOADS]
    if any(abs(end / current - 1) > 1e-3 for end, current in zip(ends, LOOP_LOADS)):
        raise BlockError(f"block run regulator_dc: the sweep spans {load[0]:g} to {load[-1]:g} A")

    # the sweep's points lie evenly over the load, so the fit takes them as they are
    iq0, kq = measure.line_fit(load, quiescent)
    return {
        "v0_v": measure.interpolate(load, vout, READING_LOAD_A),
        "rout_ohm": (vout[0] - vout[-1]) / (load[-1] - load[0]),
        "iq0_a": iq0,
        "kq": kq,
        "n1_v": [measure.interpolate(load, n1, end) for end in ends],
        "points": [min(range(len(load)), key=lambda index: abs(load[index] - end)) for end in ends],
    }


def regulator_loop_figures(folder: Path) -> dict:
    values = {}
    for index, load in enumerate(LOOP_LOADS):
        output = f"loop_{index}.txt"
        frequency, (magnitude, phase) = measure.read_wrdata((folder / output).read_text(), 2, output)
        crossover, margin = measure.loop_figures(frequency, magnitude, phase, f"{load * 1e3:g} mA")
        values[f"fc{index}_hz"], values[f"pm{index}_deg"] = crossover, margin
    return values


def softstart_slope(times: list[float], vout: list[float]) -> float:
    regulating("regulator_startup", vout[-1:])
    low, high = SOFTSTART_V
    rise = (measure.first_crossing(times, vout, high, True, "vout")
            - measure.first_crossing(times, vout, low, True, "vout"))
    return (high - low) / rise


def divider_figures(log: str) -> dict:
    values = blocks.figures("divider", log, ["rdiv_ohm"] + [f"level_{index}" for index in range(16)])
    levels = [values[f"level_{index}"] for index in range(16)]
    steps = [upper - lower for lower, upper in zip(levels, levels[1:])]
    if min(steps) <= 0:
        raise BlockError("block run divider: the output does not rise with every code")
    return {"code_step_v": (levels[-1] - levels[0]) / 15, "rdiv_ohm": values["rdiv_ohm"]}


def buffer_figures(gate: list[float], pull: list[float], ipass: list[float]) -> dict:
    """Pull-up line over 0.1 to 20 mA and the gate level of every load."""
    # Near the supply the pass current is leakage and not monotonic, so the
    # sweep is read from half the lightest load on.
    start = next((index for index, current in enumerate(ipass) if current >= FIT_LOW_A / 2), None)
    if start is None:
        raise BlockError("block run buffer_pull: the pass current never reaches 0.1 mA")
    gate, pull, ipass = gate[start:], pull[start:], ipass[start:]
    if any(later <= earlier for earlier, later in zip(ipass, ipass[1:])):
        raise BlockError("block run buffer_pull: the pass current does not rise as the gate falls")
    if ipass[0] > FIT_LOW_A or ipass[-1] < FIT_HIGH_A:
        raise BlockError(f"block run buffer_pull: the pass current spans {ipass[0]:g} to {ipass[-1]:g} A, "
                         f"not {FIT_LOW_A:g} to {FIT_HIGH_A:g} A")
    floor, share = measure.line_fit(*measure.resample(ipass, pull, FIT_LOW_A, FIT_HIGH_A, SWEEP_POINTS))
    loads = list(LOOP_LOADS) + [CGATE_LOAD_A]
    levels = [measure.interpolate(ipass, gate, load) for load in loads]
    return {"buffer_floor_a": floor, "buffer_share": share, "gate_v": levels[:-1], "cgate_gate_v": levels[-1]}


def amplifier_figures(log: str) -> dict:
    names = [f"{kind}_{index}" for index in range(len(LOOP_LOADS)) for kind in ("pull", "push", "ipass", "gm")]
    values = blocks.figures("amplifier_drive", log, names)
    for index, load in enumerate(LOOP_LOADS):
        if abs(values[f"ipass_{index}"] / load - 1) > 0.05:
            raise BlockError(f"block run amplifier_drive: the pass current is {values[f'ipass_{index}']:g} A, "
                             f"not {load:g} A")
    ipass = [values[f"ipass_{index}"] for index in range(len(LOOP_LOADS))]
    pull = [values[f"pull_{index}"] for index in range(len(LOOP_LOADS))]
    push = [values[f"push_{index}"] for index in range(len(LOOP_LOADS))]
    gm = [values[f"gm_{index}"] for index in range(len(LOOP_LOADS))]
    if min(gm) <= 0:
        raise BlockError("block run amplifier_drive: a transconductance is not positive")
    floor, share = measure.line_fit(ipass, pull)
    return {"tail_floor_a": floor, "tail_share": share, "pull_a": pull, "push_a": push, "gm_a_per_v": gm}


def edge_side(rates: list[float], currents: list[float], name: str) -> tuple[float, float, float]:
    """Threshold rate, gain above it and cap of one side of the load-edge path.

    The cap is the largest current. The gain comes from the first two points
    that carry more than 5 % of it, or from the point before that and the
    first one, so a side that caps early still gets the slope of its onset.
    """
    cap = max(currents)
    if cap <= 0:
        raise BlockError(f"block run {name}: the path puts out no current at any rate")
    above = [index for index, current in enumerate(currents) if current > 0.05 * cap]
    first = above[0]
    pair = (first - 1, first) if first > 0 else (0, 1)
    (r0, r1), (i0, i1) = [rates[k] for k in pair], [currents[k] for k in pair]
    if i1 <= i0 or r1 <= r0:
        raise BlockError(f"block run {name}: the path's current does not rise with the rate")
    gain = (i1 - i0) / (r1 - r0)
    # a side that conducts from the first ramp has no threshold to speak of
    return max(0.0, r1 - i1 / gain), gain, cap


def edge_figures(log: str, name: str) -> dict:
    """Rise and fall currents of the load-edge run, each side positive."""
    found = {"rise": ([], []), "fall": ([], [])}
    for index, (direction, rate, _, _) in enumerate(blocks.edge_segments()):
        current = blocks.figures(name, log, [f"edge_{direction}_{index}_a"])[f"edge_{direction}_{index}_a"]
        found[direction][0].append(rate)
        found[direction][1].append(current if direction == "rise" else -current)
    return found


def bias_current(output: str, runs: Runs):
    times, (supply, *sinks) = runs.table(output, 4)
    total = [sum(values) for values in zip(*sinks)]
    return times, supply, total


def bias_final(times: list[float], total: list[float], span_s: float, name: str) -> float:
    final = measure.mean_over(times, total, times[-1] - span_s, times[-1])
    if final <= 0:
        raise BlockError(f"block run {name}: the bias current ends at {final:g} A")
    return final


def bias_on_voltage(times, supply, total) -> float:
    final = bias_final(times, total, 0.1 * blocks.SLOW_HOLD_S, "bias_slow")
    moment = measure.first_crossing(times, total, BIAS_ON_SHARE * final, True, "the bias current")
    return measure.interpolate(times, supply, moment)


def bias_settling(times, total) -> float:
    final = bias_final(times, total, 5e-6, "bias_ramp")
    start = measure.first_crossing(times, total, BIAS_ON_SHARE * final, True, "the bias current")
    outside = [index for index, value in enumerate(total) if abs(value - final) > BIAS_BAND * final]
    last = outside[-1] if outside else 0
    if not outside or last >= len(total) - 1 or times[last] > times[-1] - 5e-6:
        raise BlockError("block run bias_ramp: the bias current does not settle within the run")
    edge = final * (1 + BIAS_BAND if total[last] > final else 1 - BIAS_BAND)
    y0, y1 = total[last], total[last + 1]
    settled = times[last] + (times[last + 1] - times[last]) * (edge - y0) / (y1 - y0)
    return settled - start


# =============================================================================
# Parameters
# =============================================================================

def kind_note(kinds: dict[str, str], cells: tuple[str, ...]) -> str:
    groups = {}
    for cell in cells:
        if cell not in kinds:
            raise BlockError(f"the netlist holds no cell {cell}")
        groups.setdefault(kinds[cell], []).append(cell)
    return "; ".join(f"{kind} {', '.join(names)}" for kind, names in groups.items())


def measure_parameters(runs: Runs, kinds: dict[str, str], vdd: float) -> tuple[dict, dict]:
    header, netlist, folder = runs.header, runs.netlist, runs.folder
    whole = kind_note(kinds, ("pudl_core", "pudl_bias", "pudl_divider"))
    values, sources = {}, {}

    def record(found: dict, source: str) -> None:
        for name, value in found.items():
            if name in params.NAMES:
                values[name], sources[name] = value, source

    # whole regulator, DC
    runs.run("regulator_dc", blocks.regulator_dc(header, netlist), ("regulator_dc.txt", "regulator_dc.raw"))
    with reading("block run regulator_dc"):
        sink, (vout, isup, n1) = runs.table("regulator_dc.txt", 3)
        dc = regulator_dc_figures(sink, vout, isup, n1)
    record({"v0_v": dc["v0_v"]}, f"regulator_dc: vout at code 0 and 10 mA ({whole})")
    record({"rout_ohm": dc["rout_ohm"]}, f"regulator_dc: DC load sweep, 0.1 and 20 mA ends ({whole})")
    record({"iq0_a": dc["iq0_a"], "kq": dc["kq"]},
           f"regulator_dc: supply less load current, line fit over 0.1 to 20 mA ({whole})")

    # whole regulator, loop
    for index, load in enumerate(LOOP_LOADS):
        runs.run(f"regulator_loop_{index}", blocks.regulator_loop(header, netlist, index, load),
                 (f"loop_{index}.txt",))
    with reading("block run regulator_loop"):
        loop = regulator_loop_figures(folder)
    for index, load in enumerate(LOOP_LOADS):
        record({f"{kind}{index}_{unit}": loop[f"{kind}{index}_{unit}"]
                for kind, unit in (("fc", "hz"), ("pm", "deg"))},
               f"regulator_loop: Tian return ratio at the buffer input, {load * 1e3:g} mA ({whole})")
        record({f"load{index}_a": load}, "bench value: load of regulator_loop")

    # whole regulator, start-up
    runs.run("regulator_startup", blocks.regulator_startup(header, netlist), ("regulator_startup.txt",))
    with reading("block run regulator_startup"):
        times, (rise,) = runs.table("regulator_startup.txt", 1)
        record({"softstart_v_per_s": softstart_slope(times, rise)},
               f"regulator_startup: vout slope from 0.3 to 0.9 V, 10 us supply ramp, 12 kOhm ({whole})")

    # divider
    divider_kind = kind_note(kinds, ("pudl_divider", "pudl_bias"))
    log = runs.run("divider", blocks.divider(header, netlist, vdd))
    string = divider_figures(log)
    record({"code_step_v": string["code_step_v"]}, f"divider: mean step over the 16 codes, vout held ({divider_kind})")
    record({"rdiv_ohm": string["rdiv_ohm"]}, f"divider: vout over the string current at code 0 ({divider_kind})")

    # buffer and pass array
    drive = kind_note(kinds, ("pudl_buffer", "pudl_pass", "pudl_bias"))
    runs.run("buffer_pull", blocks.buffer_pull(header, netlist, vdd), ("buffer_pull.txt",))
    with reading("block run buffer_pull"):
        gate, (pull, ipass) = runs.table("buffer_pull.txt", 2)
        buffer = buffer_figures(gate, pull, ipass)
    record({"buffer_floor_a": buffer["buffer_floor_a"], "buffer_share": buffer["buffer_share"]},
           f"buffer_pull: pull-up into the held gate, bin high, line fit over 0.1 to 20 mA ({drive})")

    log = runs.run("pass_gate_ac", blocks.pass_gate_ac(header, netlist, buffer["cgate_gate_v"]))
    gate_ac = blocks.figures("pass_gate_ac", log, ["ipass_a", "cgate_f"])
    if abs(gate_ac["ipass_a"] / CGATE_LOAD_A - 1) > 0.05:
        raise BlockError(f"block run pass_gate_ac: the pass current is {gate_ac['ipass_a']:g} A, "
                         f"not {CGATE_LOAD_A:g} A")
    record({"cgate_f": gate_ac["cgate_f"]},
           f"pass_gate_ac: gate capacitance at 10 mA and {blocks.CGATE_HZ / 1e6:g} MHz, bin high ({drive})")

    # amplifier
    amplifier = kind_note(kinds, ("pudl_ea", "pudl_buffer", "pudl_pass", "pudl_bias"))
    log = runs.run("amplifier_drive", blocks.amplifier_drive(header, netlist, buffer["gate_v"], dc["n1_v"]))
    with reading("block run amplifier_drive"):
        tail = amplifier_figures(log)
    record({"tail_floor_a": tail["tail_floor_a"], "tail_share": tail["tail_share"]},
           f"amplifier_drive: n1 pulled down with fb 100 mV below vref, n1 at its regulator_dc level, "
           f"line fit over the loop loads ({amplifier})")
    for index, load in enumerate(LOOP_LOADS):
        note(f"amplifier at {load * 1e3:g} mA: pulls {tail['pull_a'][index] * 1e6:.3f} uA, "
             f"pushes {tail['push_a'][index] * 1e6:.3f} uA")

    n1_mid = measure.interpolate(list(LOOP_LOADS), dc["n1_v"], CGATE_LOAD_A)
    log = runs.run("amplifier_ac", blocks.amplifier_ac(header, netlist, n1_mid))
    record(blocks.figures("amplifier_ac", log, ["cm_f"]),
           f"amplifier_ac: amplifier with the bias generator, AC from vout into the held n1 at "
           f"{blocks.CM_HZ / 1e3:g} kHz ({kind_note(kinds, ('pudl_ea', 'pudl_bias'))})")

    # The loop's zero is read from the amplifier as beta*gm1/Cm, the rate at
    # which it moves n1 per volt of output error. The loop phase hides it
    # where the amplifier's own output pole lies close by.
    beta = VREF_V / values["v0_v"]
    for index, load in enumerate(LOOP_LOADS):
        record({f"fz{index}_hz": beta * tail["gm_a_per_v"][index] / (2 * math.pi * values["cm_f"])},
               f"amplifier_drive and amplifier_ac: beta*gm1/(2*pi*Cm) at {load * 1e3:g} mA, beta = vref/v0 "
               f"({amplifier})")

    # load-edge path: gain and threshold of each side from the heavy load,
    # where the push is not capped, the push cap at 0.1 and 1 mA
    edge = kind_note(kinds, ("pudl_edge", "pudl_bias"))
    sides = {}
    for load in blocks.EDGE_SHARE_LOADS:
        name = f"edge_rate_{load * 1e3:g}ma".replace(".", "p")
        log = runs.run(name, blocks.edge_rate(header, netlist, load))
        with reading(f"block run {name}"):
            sides[load] = edge_figures(log, name)
    light, middle, heavy = (sides[load] for load in blocks.EDGE_SHARE_LOADS)
    with reading("block runs edge_rate"):
        rise_rate, rise_gain, _ = edge_side(*heavy["rise"], "edge_rate")
        fall_rate, fall_gain, fall_cap = edge_side(*heavy["fall"], "edge_rate")
        cap_light, cap_middle = max(light["rise"][1]), max(middle["rise"][1])
    low, high = blocks.EDGE_SHARE_LOADS[0], blocks.EDGE_SHARE_LOADS[1]
    record({"edge_rise_rate_v_per_s": rise_rate, "edge_rise_gain_a_s_per_v": rise_gain,
            "edge_fall_rate_v_per_s": fall_rate, "edge_fall_gain_a_s_per_v": fall_gain,
            "edge_fall_cap_a": fall_cap},
           f"edge_rate: vout ramps of 0.05 to 0.5 V/us into the path alone, aid held, sense current of "
           f"{blocks.EDGE_SHARE_LOADS[-1] * 1e3:g} mA; onset slope and largest current of each side ({edge})")
    record({"edge_push_cap0_a": cap_light, "edge_push_share": (cap_middle - cap_light) / (high - low)},
           f"edge_rate: largest push at {low * 1e3:g} mA of sense current, and its slope to {high * 1e3:g} mA "
           f"({edge})")
    log = runs.run("edge_window", blocks.edge_window(header, netlist))
    window = blocks.figures("edge_window", log, ["edge_fb_g_v", "edge_fb_h_v"])
    beta = VREF_V / values["v0_v"]
    record({"edge_window_low_v": (VREF_V - window["edge_fb_g_v"]) / beta,
            "edge_window_high_v": (window["edge_fb_h_v"] - VREF_V) / beta},
           f"edge_window: fb swept about vref, where each side's blocking node crosses half the "
           f"supply, over beta = vref/v0 ({edge})")

    # bias
    bias = kind_note(kinds, ("pudl_bias",))
    runs.run("bias_slow", blocks.bias_slow(header, netlist), ("bias_slow.txt",))
    with reading("block run bias_slow"):
        record({"von_v": bias_on_voltage(*bias_current("bias_slow.txt", runs))},
               f"bias_slow: supply where the bias current passes 10 % of final, "
               f"{blocks.SLOW_RAMP_S * 1e3:g} ms ramp ({bias})")
    runs.run("bias_ramp", blocks.bias_ramp(header, netlist), ("bias_ramp.txt",))
    with reading("block run bias_ramp"):
        times, _, total = bias_current("bias_ramp.txt", runs)
        record({"tbias_s": bias_settling(times, total)},
               f"bias_ramp: from 10 % of final until within 10 % of final, 10 us ramp ({bias})")

    # bench values
    record({"cload_f": blocks.bench_load_capacitance(blocks.PINS.read_text())},
           "bench value: Cload of the pin drive")
    return values, sources


# =============================================================================
# Model
# =============================================================================

def verilate(folder: Path, top: Path) -> Path:
    """Build one Verilator binary of the model with a top file; one job."""
    for source in (MODEL, top):
        if not source.is_file():
            raise BlockError(f"model build: {source.relative_to(ROOT)} does not exist")
    name = top.stem
    build = folder / f"obj_{name}"
    command = ["verilator", "--binary", "--timing", "--build-jobs", "1", "--verilate-jobs", "1",
               "--top-module", name, "-Mdir", str(build), "-o", name, str(MODEL), str(top)]
    start = time.monotonic()
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise BlockError("model build: verilator is not installed") from None
    (folder / f"verilate_{name}.log").write_text(done.stdout + done.stderr)
    binary = build / name
    if done.returncode != 0 or not binary.is_file():
        raise BlockError(f"model build of {name}: verilator failed; see {folder / f'verilate_{name}.log'}")
    note(f"model build {name} took {time.monotonic() - start:.1f} s")
    return binary


def run_binary(folder: Path, binary: Path, arguments: list[str], name: str) -> str:
    start = time.monotonic()
    done = subprocess.run([str(binary)] + arguments, cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise BlockError(f"model run {name}: exited with {done.returncode}; see {folder / (name + '.log')}")
    note(f"model run {name} took {time.monotonic() - start:.1f} s")
    return done.stdout


def model_undershoot_mv(binary: Path, folder: Path, parameter_file: Path, vdd: float, name: str) -> float:
    # the binary runs in the folder, so every path it gets is absolute
    output, parameter_file = (folder / f"{name}.txt").resolve(), Path(parameter_file).resolve()
    output.unlink(missing_ok=True)
    run_binary(folder, binary, [f"+params={parameter_file}", "+case=loadstep", f"+out={output}",
                                f"+vdd={vdd:g}"], name)
    if not output.is_file():
        raise BlockError(f"model run {name}: it wrote no {output.name}")
    return measure.undershoot_mv(*measure.read_waveform(output.read_text(), output.name))


def testbench_failures(binary: Path, folder: Path, parameter_file: Path, vdd: float) -> int:
    log = run_binary(folder, binary, [f"+params={Path(parameter_file).resolve()}", f"+vdd={vdd:g}"],
                     "model_testbench")
    count = blocks.figures("model_testbench", log, ["testbench_failures"])["testbench_failures"]
    if count < 0 or count != int(count):
        raise BlockError(f"model run model_testbench: {count:g} failures is no count")
    return int(count)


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

    start = time.monotonic()
    try:
        kinds = blocks.netlist_kinds(netlist.read_text())
        runs = Runs(folder, header, netlist)
        values, sources = measure_parameters(runs, kinds, vdd)
        parameter_file = folder / PARAMS_FILE
        params.write_params(parameter_file, values, sources,
                            f"PUDL model parameters at corner {os.environ.get('SIGNOFF_CORNER', '?')}, "
                            f"written by benches/model.py")
        written = params.read_params(parameter_file)
        for name in params.NAMES:
            print(f"{name} = {written[name]:.7g}")

        # transistors
        runs.run("transistor_step", blocks.transistor_step(header, netlist), ("transistor_step.txt",))
        with reading("block run transistor_step"):
            times, (vout,) = runs.table("transistor_step.txt", 1)
            regulating("transistor_step", [measure.interpolate(times, vout, measure.STEP_BEFORE_S)])
            transistors = measure.undershoot_mv(times, vout)
        print(f"transistor_undershoot_mv = {transistors:.4f}")

        # model
        runner = verilate(folder, RUNNER)
        with reading("model run model_step"):
            model = model_undershoot_mv(runner, folder, parameter_file, vdd, "model_step")
            error = measure.error_pct(model, transistors)
        failures = testbench_failures(verilate(folder, TESTBENCH), folder, parameter_file, vdd)
    except (OSError, BlockError, MeasureError, params.ParameterError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1

    print(f"undershoot_mv = {model:.4f}")
    print(f"undershoot_error_pct = {error:.4f}")
    print(f"testbench_failures = {failures}")
    note(f"the corner took {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
