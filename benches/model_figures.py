# ----------------------------------------------------------------
# model_figures.py    model bench parameters and figures
# ----------------------------------------------------------------

import math
import re

ROWS = 16
CODES = 16
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# Row k of the column bench carries the current of rank SHUFFLE[k] (0 is the
# dimmest) of 16 log-spaced currents, so firing order is not row order.
SHUFFLE = (9, 2, 14, 5, 11, 0, 7, 13, 3, 15, 6, 1, 10, 4, 12, 8)


class FigureError(Exception):
    pass


# ---------------------------------------------------------------- readers

def read_values(text):
    """'name = number' lines of an ngspice log; later lines win."""
    values = {}
    for name, value in re.findall(rf"(?m)^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?![\w.])", text):
        values[name.lower()] = float(value)
    return values


def require(values, names, source):
    missing = [name for name in names if name not in values]
    if missing:
        raise FigureError(f"{source} printed no {', '.join(missing)}")
    return [values[name] for name in names]


def read_codes(text):
    """Tap and line voltage of every code, from 'model_code CODE TAP LINE' lines."""
    taps, lines = {}, {}
    for line in text.splitlines():
        if not line.startswith("model_code"):
            continue
        match = re.fullmatch(rf"model_code (\d+) ({NUMBER}) ({NUMBER})", line.strip())
        if not match or int(match[1]) >= CODES:
            raise FigureError(f"garbled code line: {line.strip()!r}")
        code = int(match[1])
        taps[code], lines[code] = float(match[2]), float(match[3])
    if sorted(taps) != list(range(CODES)):
        raise FigureError(f"the ladder run gave codes {sorted(taps)}, not 0 to {CODES - 1}")
    return [taps[code] for code in range(CODES)], [lines[code] for code in range(CODES)]


def read_currents(text):
    """iph0 .. iph15 of a deck's .param lines."""
    params = {}
    for line in re.findall(r"(?im)^\.param\s+(.*)$", text):
        for name, value in re.findall(rf"(iph\d+)\s*=\s*({NUMBER})(?![\w.])", line):
            params[name.lower()] = float(value)
    return require(params, [f"iph{row}" for row in range(ROWS)], "the column deck")


def read_frame(text):
    """T_int of each row (s), the controller's events and whether the frame ended."""
    t_int, events, done = {}, [], None
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].startswith("model_"):
            continue
        try:
            if words[0] == "model_tint" and len(words) == 3:
                t_int[int(words[1])] = float(words[2]) * 1e-9
            elif words[0] == "model_event" and len(words) == 4:
                events.append((int(words[1]), int(words[2]), int(words[3])))
            elif words[0] == "model_done" and len(words) == 2:
                done = int(words[1]) == 1
            elif words[0] != "model_frame_ns":
                raise ValueError
        except ValueError:
            raise FigureError(f"garbled model line: {line.strip()!r}") from None
    if done is None:
        raise FigureError("the model run ended without its model_done line")
    return t_int, events, done


# ---------------------------------------------------------------- currents

def log_currents(low, high, count=ROWS):
    return [low * (high / low) ** (index / (count - 1)) for index in range(count)]


def shuffled(currents):
    return [currents[rank] for rank in SHUFFLE]


# ---------------------------------------------------------------- parameters

def delay_table(runs, c_int, leakage):
    """Comparator delay against input slope from the delay runs.

    Each run is (photocurrent, values) with t_cross (V_n at the line),
    t_line (the row line starting to fall) and t_row (the 1.8 V request).
    The comparator may trip a little before the crossing, so its delay can
    be negative. The slope counts the leakage, which discharges V_n with the
    photocurrent. Returns rising slopes (V/s), their delays (s) and the
    row line and shifter delay (s) of the steepest run, whose time step is
    the finest; a slow run's coarse step blurs this short edge.
    """
    if len(runs) < 2:
        raise FigureError("the delay table needs at least two runs")
    points = []
    for current, values in runs:
        t_cross, t_line, t_row = require(values, ["t_cross", "t_line", "t_row"], f"the {current:g} A delay run")
        if not t_line < t_row:
            raise FigureError(f"the {current:g} A delay run has its request before its row line")
        points.append(((current + leakage) / c_int, t_line - t_cross, t_row - t_line))
    points.sort()
    if any(later[0] <= earlier[0] for earlier, later in zip(points, points[1:])):
        raise FigureError("two delay runs have the same slope")
    if points[0][0] <= 0:
        raise FigureError("leakage outweighs the smallest photocurrent")
    return [slope for slope, _, _ in points], [delay for _, delay, _ in points], points[-1][2]


def parameter_text(vdd, c_int, leakage, lines, slopes, delays, row_delay, col_delay, comment=""):
    if len(lines) != CODES or len(slopes) != len(delays):
        raise FigureError("a parameter list has the wrong length")
    rows = [f"# {comment}"] if comment else []
    rows += [f"vdd_pix {vdd:.6g}", f"c_int {c_int:.6g}", f"leakage {leakage:.6g}"]
    rows += [f"vth_{code} {level:.6g}" for code, level in enumerate(lines)]
    rows += [f"delay_points {len(slopes)}"]
    for point, (slope, delay) in enumerate(zip(slopes, delays)):
        rows += [f"slope_{point} {slope:.6g}", f"comparator_delay_{point} {delay:.6g}"]
    rows += [f"row_delay {row_delay:.6g}", f"col_delay {col_delay:.6g}"]
    return "\n".join(rows) + "\n"


# ---------------------------------------------------------------- figures

def tint_error_pct(model, reference):
    if reference <= 0 or model <= 0:
        raise FigureError(f"T_int of {model:g} s (model) or {reference:g} s (transistors) is not positive")
    return 100 * abs(model - reference) / reference


def order_errors(currents, events):
    """Rows reported out of photocurrent order, or never or twice reported.

    Any inverted pair marks both of its rows.
    """
    reported = [row for row, *_ in events]
    wrong = {row for row in range(len(currents)) if reported.count(row) != 1}
    for first in range(len(reported)):
        for second in range(first + 1, len(reported)):
            a, b = reported[first], reported[second]
            if currents[b] > currents[a]:
                wrong.update((a, b))
    return len(wrong)


def ratio(slow, fast):
    if fast <= 0:
        raise FigureError("a CPU time of zero gives no speed ratio")
    return slow / fast


def check_finite(values):
    for name, value in values.items():
        if not math.isfinite(value):
            raise FigureError(f"{name} is {value}")
    return values
