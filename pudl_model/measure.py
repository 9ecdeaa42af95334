# =============================================================================
# measure.py  Waveform, AC and fit measurements of the model bench
# =============================================================================

import bisect
import math
import re

# load step of the loadstep bench's first edge
STEP_BEFORE_S = 19.9e-6
STEP_START_S  = 20e-6
STEP_STOP_S   = 60e-6



class MeasureError(ValueError):
    pass


# =============================================================================
# Tables
# =============================================================================

def read_table(text: str, columns: int, name: str) -> list[tuple[float, ...]]:
    """Rows of a whitespace table of exactly `columns` finite numbers; '#' starts a comment."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        body = line.split("#", 1)[0].strip()
        if not body:
            continue
        fields = body.split()
        if len(fields) != columns:
            raise MeasureError(f"{name}: line {number} has {len(fields)} fields, not {columns}")
        try:
            row = tuple(float(field) for field in fields)
        except ValueError:
            raise MeasureError(f"{name}: line {number} is garbled") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{name}: line {number} holds a non-finite value")
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{name}: {len(rows)} rows of data")
    return rows


def read_wrdata(text: str, vectors: int, name: str) -> tuple[list[float], list[list[float]]]:
    """Scale and vectors of an ngspice wrdata file of real vectors, each after its
    own scale column. A swept source's scale may fall."""
    rows = read_table(text, 2 * vectors, name)
    scale = [row[0] for row in rows]
    for row in rows:
        if any(row[2 * index] != row[0] for index in range(vectors)):
            raise MeasureError(f"{name}: the scale columns differ")
    steps = [later - earlier for earlier, later in zip(scale, scale[1:])]
    if not (all(step > 0 for step in steps) or all(step < 0 for step in steps)):
        raise MeasureError(f"{name}: the scale is not monotonic")
    return scale, [[row[2 * index + 1] for row in rows] for index in range(vectors)]


RUNNER_COLUMNS = ["time_s", "vout_v", "idd_a"]


def read_waveform(text: str, name: str) -> tuple[list[float], list[float]]:
    """Time and vout of the model runner's 'time_s vout_v idd_a' table, whose
    first line names its columns, or of a one-vector wrdata file (the transistors')."""
    lines = text.splitlines()
    first = next((index for index, line in enumerate(lines) if line.split("#", 1)[0].strip()), None)
    if first is not None and lines[first].split("#", 1)[0].split() == RUNNER_COLUMNS:
        rows = read_table("\n".join(lines[first + 1:]), 3, name)
        times, vout = [row[0] for row in rows], [row[1] for row in rows]
        if any(later <= earlier for earlier, later in zip(times, times[1:])):
            raise MeasureError(f"{name}: the time does not rise")
        return times, vout
    times, (vout,) = read_wrdata(text, 1, name)
    return times, vout


# =============================================================================
# Interpolation and crossings
# =============================================================================

def interpolate(xs: list[float], ys: list[float], x: float) -> float:
    """Linear interpolation on a rising scale; no extrapolation."""
    if not xs[0] <= x <= xs[-1]:
        raise MeasureError(f"{x:g} lies outside {xs[0]:g} to {xs[-1]:g}")
    index = bisect.bisect_left(xs, x)
    if xs[index] == x:
        return ys[index]
    x0, x1, y0, y1 = xs[index - 1], xs[index], ys[index - 1], ys[index]
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def crossings(xs: list[float], ys: list[float], level: float, rising: bool) -> list[float]:
    """Every x where ys passes level in one direction, linearly interpolated."""
    found = []
    for index in range(len(xs) - 1):
        y0, y1 = ys[index], ys[index + 1]
        if (rising and y0 < level <= y1) or (not rising and y0 > level >= y1):
            found.append(xs[index] + (xs[index + 1] - xs[index]) * (level - y0) / (y1 - y0))
    return found


def first_crossing(xs, ys, level, rising, name):
    found = crossings(xs, ys, level, rising)
    if not found:
        raise MeasureError(f"{name} never {'rises' if rising else 'falls'} through {level:g}")
    return found[0]


def mean_over(xs: list[float], ys: list[float], low: float, high: float) -> float:
    """Trapezoidal mean of ys from low to high on an uneven scale."""
    if not xs[0] <= low < high <= xs[-1]:
        raise MeasureError(f"the mean's span {low:g} to {high:g} lies outside the data")
    points = [(low, interpolate(xs, ys, low))]
    points += [(x, y) for x, y in zip(xs, ys) if low < x < high]
    points.append((high, interpolate(xs, ys, high)))
    area = sum((x1 - x0) * (y0 + y1) / 2 for (x0, y0), (x1, y1) in zip(points, points[1:]))
    return area / (high - low)


# =============================================================================
# Load step
# =============================================================================

def undershoot_mv(times: list[float], vout: list[float]) -> float:
    """vout at 19.9 us less the lowest vout from 20 to 60 us, in mV."""
    if times[0] > STEP_BEFORE_S or times[-1] < STEP_STOP_S:
        raise MeasureError(f"the waveform runs from {times[0]:g} to {times[-1]:g} s, "
                           f"not over {STEP_BEFORE_S:g} to {STEP_STOP_S:g} s")
    before = interpolate(times, vout, STEP_BEFORE_S)
    window = [interpolate(times, vout, STEP_START_S), interpolate(times, vout, STEP_STOP_S)]
    window += [v for t, v in zip(times, vout) if STEP_START_S <= t <= STEP_STOP_S]
    return 1000 * (before - min(window))


def error_pct(model: float, transistors: float) -> float:
    """|model - transistors| / transistors in percent."""
    if not (math.isfinite(model) and math.isfinite(transistors)):
        raise MeasureError("an undershoot is not finite")
    if transistors <= 0:
        raise MeasureError(f"the transistors' undershoot is {transistors:g} mV, no dip to compare")
    return 100 * abs(model - transistors) / transistors


# =============================================================================
# Loop gain
# =============================================================================

def _log_crossing(f0, f1, y0, y1, level):
    return math.exp(math.log(f0) + (math.log(f1) - math.log(f0)) * (level - y0) / (y1 - y0))


def loop_figures(frequency: list[float], magnitude: list[float], phase_deg: list[float],
                 name: str) -> tuple[float, float]:
    """Crossover and phase margin of a return ratio.

    The crossover is the first fall of |T| through 1, interpolated on log axes.
    """
    if frequency[0] <= 0 or any(m <= 0 for m in magnitude):
        raise MeasureError(f"{name}: frequency and magnitude must be positive")
    if magnitude[0] <= 1:
        raise MeasureError(f"{name}: the loop gain starts at {magnitude[0]:g}, not above 1")

    crossover = None
    for index in range(len(frequency) - 1):
        if magnitude[index] > 1 >= magnitude[index + 1]:
            f0, f1 = frequency[index], frequency[index + 1]
            y0, y1 = math.log(magnitude[index]), math.log(magnitude[index + 1])
            crossover = _log_crossing(f0, f1, y0, y1, 0.0)
            share = (math.log(crossover) - math.log(f0)) / (math.log(f1) - math.log(f0))
            phase = phase_deg[index] + share * (phase_deg[index + 1] - phase_deg[index])
            break
    if crossover is None:
        raise MeasureError(f"{name}: no unity-gain crossing")
    margin = 180 + phase
    return crossover, margin


def raw_point(raw: str, index: int) -> dict[str, float]:
    """Node voltages at one point of a real ASCII raw file, such as a DC sweep."""
    head, found, values = raw.partition("\nValues:\n")
    count = re.search(r"(?m)^No\. Variables:\s*(\d+)\s*$", head)
    points = re.search(r"(?m)^No\. Points:\s*(\d+)\s*$", head)
    if not found or not count or not points:
        raise MeasureError("the raw file has no variables, points or values")
    count, points = int(count.group(1)), int(points.group(1))
    names = [line.split()[1] for line in head.partition("\nVariables:\n")[2].strip().splitlines()]
    numbers = values.split()
    if len(names) != count or len(numbers) != points * (count + 1):
        raise MeasureError("the raw file's variables and values do not agree")
    if not 0 <= index < points:
        raise MeasureError(f"the raw file has {points} points, no point {index}")
    start = index * (count + 1)
    if numbers[start] != str(index):
        raise MeasureError(f"point {index} of the raw file is numbered {numbers[start]}")

    voltages = {}
    for name, text in zip(names, numbers[start + 1:start + 1 + count]):
        node = re.fullmatch(r"v\((.+)\)", name)
        if not node or "#" in name:
            continue
        value = float(text)
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite at point {index}")
        voltages[node.group(1)] = value
    if not voltages:
        raise MeasureError("the raw file holds no node voltage")
    return voltages


# =============================================================================
# Fits
# =============================================================================

def line_fit(xs: list[float], ys: list[float]) -> tuple[float, float]:
    """Least-squares intercept and slope."""
    count = len(xs)
    if count < 2 or len(ys) != count:
        raise MeasureError("a line fit needs two or more points")
    mean_x, mean_y = sum(xs) / count, sum(ys) / count
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise MeasureError("a line fit needs two different x")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return mean_y - slope * mean_x, slope


def resample(xs: list[float], ys: list[float], low: float, high: float, points: int) -> tuple[list, list]:
    """ys at evenly spaced x from low to high, so a fit weighs the range evenly."""
    grid = [low + (high - low) * index / (points - 1) for index in range(points)]
    return grid, [interpolate(xs, ys, x) for x in grid]
