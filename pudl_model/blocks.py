# =============================================================================
# blocks.py  Block decks of the model bench and their checks
# =============================================================================

import importlib.util
import os
import re
import subprocess
from pathlib import Path

from pudl_model import measure

ROOT = Path(__file__).resolve().parent.parent

# loads of the loop runs, A
LOOP_LOADS        = (0.1e-3, 1e-3, 10e-3, 20e-3)
STANDING_LOAD_OHM = 12e3
SWEEP_POINTS      = 200

# levels of the whole regulator, with the chip-side pin drive
LEVELS = ("circuits/pudl.spice", "benches/pudl_pins.inc")
PINS = ROOT / "benches" / "pudl_pins.inc"


def _trim_bench():
    spec = importlib.util.spec_from_file_location("trim_bench", ROOT / "benches" / "trim.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# printed figures and the transient-fallback check, as the trim bench reads them
_trim = _trim_bench()
figure = _trim.figure
check_log = _trim.check_log
Fallback = _trim.Fallback


class BlockError(RuntimeError):
    pass


# =============================================================================
# Netlists
# =============================================================================

def netlist_kinds(text: str) -> dict[str, str]:
    """'extracted' or 'schematic' for every cell of a signoff cells netlist."""
    kinds = {}
    for match in re.finditer(r"(?m)^\*\s+(\w+)(,\s*extracted\b)?[^\n]*\n\.subckt\s+(\w+)\b", text):
        if match.group(1) != match.group(3):
            raise BlockError(f"the netlist's comment names {match.group(1)} above subcircuit {match.group(3)}")
        kinds[match.group(3)] = "extracted" if match.group(2) else "schematic"
    return kinds


def spice_number(text: str) -> float:
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise BlockError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def bench_load_capacitance(text: str) -> float:
    """The vout decoupling of the pin drive (Cload vout 0 VALUE)."""
    found = re.findall(r"(?im)^\s*cload\s+vout\s+0\s+(\S+)\s*$", text)
    if len(found) != 1:
        raise BlockError(f"the pin drive holds {len(found)} 'Cload vout 0' lines, not one")
    return spice_number(found[0])


# =============================================================================
# Runs
# =============================================================================

def check_run(name: str, returncode: int, log: str, deck: str = "") -> None:
    """Fail a block run on an ngspice error, a failed measure or a transient
    fallback with ngspice's default settings."""
    error = re.search(r"(?im)^\s*error\b.*$", log)
    if error:
        raise BlockError(f"block run {name}: ngspice error: {error.group(0).strip()}")
    failed = re.search(r"(?im)^.*\bmeas\w*\b.*\bfailed!?.*$", log)
    if failed:
        raise BlockError(f"block run {name}: measure failed: {failed.group(0).strip()}")
    if returncode != 0:
        raise BlockError(f"block run {name}: ngspice exited with {returncode}")
    try:
        check_log(log, name, deck)
    except Fallback as problem:
        raise BlockError(f"block run {name}: {problem}") from None


def run(folder: Path, name: str, deck: str, outputs: tuple[str, ...] = ()) -> str:
    """Write NAME.sp in the folder, run it with one thread and return its log."""
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                          text=True, env=environment)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    check_run(name, done.returncode, log, deck)
    for output in outputs:
        if not (folder / output).is_file():
            raise BlockError(f"block run {name}: it wrote no {output}")
    return log


def figures(name: str, log: str, names) -> dict[str, float]:
    values = {}
    for wanted in names:
        try:
            values[wanted] = figure(log, wanted)
        except ValueError as problem:
            raise BlockError(f"block run {name}: {problem}") from None
    return values


# =============================================================================
# Decks
# =============================================================================

def _deck(title: str, header: Path, netlist: str, body: str, levels: bool = False) -> str:
    includes = "".join(f".include {ROOT / level}\n" for level in LEVELS) if levels else ""
    return (f"PUDL model parameters: {title}\n.include {header}\n.include {netlist}\n"
            f"{includes}{body.strip()}\n.end\n")


REGULATOR = """
Vsup   vsup  0  {vdd}
Vrefs  vrefs 0  0.6
* the digital domain draws 0.1 mA as 12 kOhm, the rest through a sink
Rkeep  vout  0  12k
"""

# Nothing inside pudl is started, as an integrator's deck starts nothing
# there. The operating point of the whole regulator is ngspice's transient
# operating point alone, as the trim bench sets it (PUDL design notes,
# Section 12.9).
OPTRAN = _trim.OPTRAN + "\n"
OPTRAN_SWEEP = _trim.OPTRAN_SWEEP + "\n"


def regulator_dc(header, netlist) -> str:
    return _deck("whole regulator, DC load sweep at code 0", header, netlist, REGULATOR + """
Iload  vout  0  0
X1 vdd 0 vout vref trim0 trim1 trim2 trim3 pudl

.control
""" + OPTRAN_SWEEP + """* the stop lies just past 19.9 mA so that rounding keeps the last point
dc Iload 0 19.91m 0.1m
wrdata regulator_dc.txt v(vout) i(vsup) v(x1.n1)
set filetype=ascii
write regulator_dc.raw
.endc
""", levels=True)


LOOP_ONE = """
alter @vz[acmag]=1
alter @iz[acmag]=0
ac dec 40 1k 1g
let tv = -v(n1)/v(bin)
set vplot = $curplot
alter @vz[acmag]=0
alter @iz[acmag]=1
ac dec 40 1k 1g
let ib = -i(vz)
let ti = (1 - ib)/ib
let tv = {{$vplot}}.tv
let t = (tv*ti - 1)/(tv + ti + 2)
let tmag = mag(t)
let tdeg = 180/pi*cph(t)
wrdata loop_{index}.txt tmag tdeg
"""


def regulator_loop(header, netlist, index: int, load: float) -> str:
    """One loop load a deck."""
    return _deck(f"whole regulator, loop broken at the buffer input (Tian), {load * 1e3:g} mA",
                 header, netlist, REGULATOR + f"""
* The sink folds back as vout falls to 0 V, so no operating point can settle
* with vout far below ground.
Bload  vout  0  i = {load - 0.1e-3:g} * tanh(v(vout) / 0.1)

* series voltage probe and shunt current probe, both zero at DC
Vz     bin   n1  dc 0 ac 0
Iz     0     n1  dc 0 ac 0
X1 vdd 0 vout vref trim0 trim1 trim2 trim3 n1 bin n1 pudl_open

.control
""" + OPTRAN + LOOP_ONE.format(index=index) + ".endc\n", levels=True)


def regulator_startup(header, netlist) -> str:
    return _deck("whole regulator, start-up from a 10 us supply ramp at 12 kOhm", header, netlist, """
* supply and reference ramp together from 1 us
Vsup   vsup  0  pwl(0 0 1u 0 11u {vdd})
Vrefs  vrefs 0  pwl(0 0 1u 0 11u 0.6)
Rload  vout  0  12k
X1 vdd 0 vout vref trim0 trim1 trim2 trim3 pudl
.save v(vout)

.control
tran 20n 30u
wrdata regulator_startup.txt v(vout)
.endc
""", levels=True)


def transistor_step(header, netlist) -> str:
    return _deck("whole regulator, 1 to 20 mA load step with a 1 us edge", header, netlist, REGULATOR + """
* the sink folds back toward 0 V, so no operating point settles with vout
* below ground; at 1.2 V it is the ideal sink
Vctl   ctl   0  pwl(0 0.9m 20u 0.9m 21u 19.9m 60u 19.9m)
Bload  vout  0  i = v(ctl) * tanh(v(vout) / 0.1)
X1 vdd 0 vout vref trim0 trim1 trim2 trim3 pudl
.save v(vout)

.control
""" + OPTRAN + """tran 10n 60u
wrdata transistor_step.txt v(vout)
.endc
""", levels=True)


def _pin_levels(code: int, vdd: float) -> list[float]:
    bits = code & 0b1111
    return [vdd * ((bits >> index) & 1) for index in range(4)]


# next-stage input diodes of the bias lines, as drawn in each block:
# amplifier XMPB, buffer XMPB and divider XMPD
BIAS_LOADS = {
    "ib_ea":  "sg13_hv_pmos w=4u  l=4u ng=2 ad=1.6p as=1.6p pd=9.6u  ps=9.6u",
    "ib_buf": "sg13_hv_pmos w=4u  l=1u ng=1 ad=1.6p as=1.6p pd=9.6u  ps=9.6u",
    "ib_div": "sg13_hv_pmos w=10u l=4u ng=1 ad=4p   as=4p   pd=21.6u ps=21.6u",
}


def bias_feed(**nets: str) -> str:
    """The bias generator at the corner feeding the named block inputs.

    An output that feeds no block of the run drives a copy of its own next
    stage's input diode, so the generator runs at its working point.
    """
    unknown = set(nets) - set(BIAS_LOADS)
    if unknown:
        raise BlockError(f"the bias generator has no output {sorted(unknown)[0]}")
    lines = ["* the bias generator and its wire loads, as in pudl_open"]
    wired = {output: nets.get(output, output) for output in BIAS_LOADS}
    lines.append(f"Xbias  vdd 0 {wired['ib_ea']} {wired['ib_buf']} {wired['ib_div']} pudl_bias")
    for output, net in wired.items():
        lines.append(f"XW{output[3:]:<4} {net} 0 cparasitic c=30f")
        if output not in nets:
            lines.append(f"XL{output[3:]:<4} {net} {net} vdd vdd {BIAS_LOADS[output]}")
    return "\n".join(lines) + "\n"


def divider(header, netlist, vdd: float) -> str:
    codes = ""
    for code in range(-8, 8):
        levels = _pin_levels(code, vdd)
        codes += "".join(f"alter Vt{index} dc = {level:g}\n" for index, level in enumerate(levels))
        codes += f"op\nlet level = 0.6*v(vout)/v(fb)\necho \"level_{code + 8} = $&level\"\n"
    return _deck("divider with the bias generator, 16 codes and string resistance", header, netlist, """
Vsup   vsup  0  {vdd}
Rsup   vsup  vdd 1
* vout held at the set point; fb carries only the input pair's gates, which
* draw no DC current, so it is left without a load
Vout   vout  0  1.2
""" + bias_feed(ib_div="ib") + """

Vt0    t0s   0  0
Vt1    t1s   0  0
Vt2    t2s   0  0
Vt3    t3s   0  0
Rt0    t0s   trim0  1k
Rt1    t1s   trim1  1k
Rt2    t2s   trim2  1k
Rt3    t3s   trim3  1k

XDUT   vdd 0 vout fb ib trim0 trim1 trim2 trim3 pudl_divider

.control
* string current at code 0
op
let rdiv = -v(vout)/i(vout)
echo "rdiv_ohm = $&rdiv"

* output that each code regulates to, vout = 0.6 V / (fb/vout)
""" + codes + ".endc\n")


BUFFER = """
Vsup   vsup  0  {vdd}
Rsup   vsup  vdd 1
Vout   vout  0  1.2
""" + bias_feed(ib_buf="ib") + """
* adapt into a copy of the amplifier's adapt diode (XMPA)
XMA    adapt adapt vdd vdd sg13_hv_pmos w=40u l=1u ng=5 ad=16p as=16p pd=88u ps=88u
* bin at the supply holds the follower and its shunt off
Vbin   bin   0  {vdd}
XBUF   vdd 0 bin gate sense ib adapt pudl_buffer
XPASS  vdd gate vout sense pudl_pass
"""


def buffer_pull(header, netlist, vdd: float) -> str:
    return _deck("buffer with the pass array, gate held, bin high", header, netlist, BUFFER + f"""
Vgate  gate  0  {vdd:g}

.control
* pull-up current into the held gate against the pass current into vout
dc Vgate {vdd:g} 0.5 -5m
wrdata buffer_pull.txt i(vgate) i(vout)
.endc
""")


CGATE_HZ = 1e6


def pass_gate_ac(header, netlist, gate_v: float) -> str:
    return _deck("pass array with the buffer, AC at the held gate", header, netlist, BUFFER + f"""
Vgate  gate  0  dc {gate_v:.6g} ac 1

.control
op
let ipass = i(vout)
echo "ipass_a = $&ipass"
ac lin 1 {CGATE_HZ:g} {CGATE_HZ:g}
let cgate = -imag(i(vgate))/(2*pi*{CGATE_HZ:g})
echo "cgate_f = $&cgate"
.endc
""")


FB_OFFSET_V = 0.1
# the amplifier's transconductance into the held n1, far below any pole
GM_HZ = 1e3


def amplifier_drive(header, netlist, gate_levels: list[float], n1_levels: list[float]) -> str:
    points = ""
    for index, (gate, n1) in enumerate(zip(gate_levels, n1_levels)):
        points += f"""
alter Vgate dc = {gate:.6g}
alter Vn1 dc = {n1:.6g}
alter Vfb dc = {0.6 - FB_OFFSET_V:g}
op
let drive = -i(vn1)
let ipass = i(vout)
echo "pull_{index} = $&drive"
echo "ipass_{index} = $&ipass"
alter Vfb dc = {0.6 + FB_OFFSET_V:g}
op
let drive = i(vn1)
echo "push_{index} = $&drive"
alter Vfb dc = 0.6
ac lin 1 {GM_HZ:g} {GM_HZ:g}
let gm = mag(i(vn1))
echo "gm_{index} = $&gm"
"""
    return _deck("amplifier with its load share, n1 held, fb 100 mV off vref and at vref", header, netlist, """
Vsup   vsup  0  {vdd}
Rsup   vsup  vdd 1
Vout   vout  0  1.2
Vref   vref  0  0.6
Vfb    fb    0  dc 0.5 ac 1
Vn1    n1    0  1
""" + bias_feed(ib_ea="ibea", ib_buf="ibbuf") + """
* the load share comes from the buffer's sense mirror, with the pass gate held
* at each load's level and bin at the supply
Vbin   bin   0  {vdd}
Vgate  gate  0  {vdd}
XEA    vdd 0 vref fb n1 vout ibea adapt pudl_ea
XBUF   vdd 0 bin gate sense ibbuf adapt pudl_buffer
XPASS  vdd gate vout sense pudl_pass

.control
""" + points + ".endc\n")


CM_HZ = 100e3


def amplifier_ac(header, netlist, n1_v: float) -> str:
    return _deck("amplifier with the bias generator, AC from vout into the held n1", header, netlist, f"""
Vsup   vsup  0  {{vdd}}
Rsup   vsup  vdd 1
Vout   vout  0  dc 1.2 ac 1
Vref   vref  0  0.6
Vfb    fb    0  0.6
Vn1    n1    0  dc {n1_v:.6g} ac 0
""" + bias_feed(ib_ea="ib") + f"""
* adapt carries no load share here
XEA    vdd 0 vref fb n1 vout ib adapt pudl_ea

.control
ac lin 1 {CM_HZ:g} {CM_HZ:g}
let cm = imag(i(vn1))/(2*pi*{CM_HZ:g})
echo "cm_f = $&cm"
.endc
""")


BIAS = """
Rsup   vsup  vdd  1
Xbias  vdd 0 ib_ea ib_buf ib_div pudl_bias

* next-stage input diodes with series ammeters, each as drawn in its block:
* amplifier XMPB, buffer XMPB and divider XMPD
Vea    lea   ib_ea  0
Vbuf   lbuf  ib_buf 0
Vdiv   ldiv  ib_div 0
XLea   lea  lea  vdd vdd sg13_hv_pmos w=4u  l=4u ng=2 ad=1.6p as=1.6p pd=9.6u  ps=9.6u
XLbuf  lbuf lbuf vdd vdd sg13_hv_pmos w=4u  l=1u ng=1 ad=1.6p as=1.6p pd=9.6u  ps=9.6u
XLdiv  ldiv ldiv vdd vdd sg13_hv_pmos w=10u l=4u ng=1 ad=4p   as=4p   pd=21.6u ps=21.6u

* wire loads of the bias lines, as in pudl_open
XWea   ib_ea  0  cparasitic c=30f
XWbuf  ib_buf 0  cparasitic c=30f
XWdiv  ib_div 0  cparasitic c=30f
.save v(vdd) i(vea) i(vbuf) i(vdiv)
"""

SLOW_RAMP_S = 1e-3
SLOW_HOLD_S = 0.2e-3


def bias_slow(header, netlist) -> str:
    stop = 1e-6 + SLOW_RAMP_S + SLOW_HOLD_S
    return _deck("bias alone, slow supply ramp", header, netlist, f"""
Vsup   vsup  0  pwl(0 0 1u 0 {1e-6 + SLOW_RAMP_S:g} {{vdd}})
""" + BIAS + f"""
.control
tran 100n {stop:g} 0 200n
wrdata bias_slow.txt v(vdd) i(vea) i(vbuf) i(vdiv)
.endc
""")


def bias_ramp(header, netlist) -> str:
    return _deck("bias alone, 10 us supply ramp", header, netlist, """
Vsup   vsup  0  pwl(0 0 1u 0 11u {vdd})
""" + BIAS + """
.control
tran 10n 60u 0 20n
wrdata bias_ramp.txt v(vdd) i(vea) i(vbuf) i(vdiv)
.endc
""")


# vout ramps of the load-edge run, V/s, each 0.4 V long, up then down
EDGE_RATES   = (0.05e6, 0.1e6, 0.2e6, 0.5e6)
EDGE_SWING_V = 0.4
EDGE_HOLD_S  = 2e-6
# loads whose sense current (1/100 of the load) sets the push cap, A: two
# where the cap is reached, one where it is not
EDGE_SHARE_LOADS = (0.1e-3, 1e-3, 20e-3)


def edge_segments() -> list[tuple[str, float, float, float]]:
    """(direction, rate, start, end) of each ramp of the load-edge run."""
    segments, t = [], EDGE_HOLD_S
    for rate in EDGE_RATES:
        for direction in ("rise", "fall"):
            length = EDGE_SWING_V / rate
            segments.append((direction, rate, t, t + length))
            t += length + EDGE_HOLD_S
    return segments


def edge_rate(header, netlist, load: float) -> str:
    """Load-edge path alone: vout ramps, aid held near n1's level."""
    points, level, t = ["0 1.0"], 1.0, 0.0
    measures = ""
    for index, (direction, rate, start, end) in enumerate(edge_segments()):
        level_end = level + (EDGE_SWING_V if direction == "rise" else -EDGE_SWING_V)
        points += [f"{start:.9g} {level:g}", f"{end:.9g} {level_end:g}"]
        level = level_end
        # the last quarter of the ramp, where the detector has settled
        measures += (f"let i{index} = -999\n"
                     f"meas tran i{index} avg i(vaid) from={end - (end - start) / 4:.9g} to={end:.9g}\n"
                     f"echo \"edge_{direction}_{index}_a = $&i{index}\"\n")
    stop = edge_segments()[-1][3] + EDGE_HOLD_S
    return _deck(f"load-edge path alone, vout ramps, sense current of {load * 1e3:g} mA", header, netlist, f"""
Vsup   vsup  0  {{vdd}}
Rsup   vsup  vdd 1
Vout   vout  0  pwl({' '.join(points)})
* fb and vref equal, so neither side is blocked
Vref   vref  0  0.6
Vfb    fb    0  0.6
* aid held at n1's light-load level; the current into it is the path's output
Vaid   aid   0  1.5
* a copy of the buffer's sense diode (XMSC over XMSD) at the load's 1/100;
* the path's feed adds to it, as in the core
XMSC   sense sense ns 0 sg13_hv_nmos w=88u l=1u ng=11 ad=35.2p as=35.2p pd=193.6u ps=193.6u
XMSD   ns    sense 0  0 sg13_hv_nmos w=22u l=1u ng=11 ad=8.8p as=8.8p pd=61.6u ps=61.6u
Isense vdd   sense {load / 100:.6g}
""" + bias_feed(ib_ea="ib") + f"""
* the amplifier's bias diode (XMPB), whose gate the path's trickles copy
XMPB   ib ib vdd vdd {BIAS_LOADS['ib_ea']}
XDUT   vdd 0 vout fb vref aid sense ib x pudl_edge

.control
tran 2n {stop:.9g}
{measures}.endc
""")


EDGE_WINDOW_POINTS = 81


def edge_window(header, netlist) -> str:
    """fb swept about vref: where each side's blocking node switches.

    g blocks the rise side and falls as fb rises to vref; h blocks the fall
    side and rises as fb passes it.
    """
    return _deck("load-edge path alone, fb swept about vref", header, netlist, """
Vsup   vsup  0  {vdd}
Rsup   vsup  vdd 1
Vout   vout  0  1.2
Vref   vref  0  0.6
Vfb    fb    0  0.6
Vaid   aid   0  1.5
XMSC   sense sense ns 0 sg13_hv_nmos w=88u l=1u ng=11 ad=35.2p as=35.2p pd=193.6u ps=193.6u
XMSD   ns    sense 0  0 sg13_hv_nmos w=22u l=1u ng=11 ad=8.8p as=8.8p pd=61.6u ps=61.6u
Isense vdd   sense 1u
""" + bias_feed(ib_ea="ib") + f"""
* the amplifier's bias diode (XMPB), whose gate the path's trickles copy
XMPB   ib ib vdd vdd {BIAS_LOADS['ib_ea']}
XDUT   vdd 0 vout fb vref aid sense ib x pudl_edge

.control
dc Vfb 0.54 0.66 0.5m
let half = v(vdd)[0]/2
let fbg = -999
let fbh = -999
meas dc fbg when v(xdut.g)=half fall=1
meas dc fbh when v(xdut.h)=half rise=1
echo "edge_fb_g_v = $&fbg"
echo "edge_fb_h_v = $&fbh"
.endc
""")
