#!/usr/bin/env python3
# ----------------------------------------------------------------
# column_figures.py    column bench figures from one frame
# ----------------------------------------------------------------
"""Reads run.log, run.sp and frame_tap.txt of a column or uniform run in
$SIGNOFF_DIR (or the folder given) and prints its figures as 'name = value'."""

import bisect
import os
import re
import statistics
import sys
from pathlib import Path

ROWS = 16
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "": 1.0}
TAP_FILE = "frame_tap.txt"
LOST_STEP = "XSPICE time is behind vtime"
# A failed operating point falls back to a transient start from zero, which
# leaves the threshold line and the latches wherever that start ends.
TRANSIENT_OP = "Transient op started"

# A pixel counts as delivering when at least half of its photocurrent leaves
# its anode and the anode sits within 50 mV of V_EH.
DELIVER_SHARE = 0.5
ANODE_WINDOW = 0.05
TINT_RANGE = (50e-12 * 0.999, 500e-12 * 1.001)

# event_time counts the clock edge that first sampled the request, from the
# edge at which reset fell, so it lies 0 to 1 cycle after the request edge.
# EDGE_SLACK covers the bridges and buffers between the rig and the
# controller, and an output delay of up to 100 ns in the co-simulation. The
# half-supply crossing is interpolated, but the input bridge reads the
# request only at the first time point above its upper threshold, which can
# lie two maximum steps (t_max) later when the edge falls inside one step.
CLOCK_PERIOD = 1e-6
EDGE_SLACK = 150e-9

# A bench with readout = 0 stops at the last firing, so only the firing is
# judged there. Readout, order, event times and harvest belong to the column
# bench, which runs with readout = 1.
READOUT_MODES = (0, 1)


class BenchError(Exception):
    pass


# ---------------------------------------------------------------- readers

def spice_number(word):
    match = re.fullmatch(rf"({NUMBER})(meg|[tgkmunpf])?\w*", word.strip().lower())
    if not match:
        raise BenchError(f"not a number: {word!r}")
    return float(match[1]) * SCALE[match[2] or ""]


def read_log(text):
    """'name = number' lines of an ngspice log; later lines win."""
    values = {}
    for name, value in re.findall(rf"(?m)^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?![\w.])", text):
        values[name.lower()] = float(value)
    return values


def read_failed(text):
    """Names of the measures that ngspice reported as failed."""
    return {name.lower() for name in re.findall(r"(?m)^\s*meas\s+\w+\s+(\w+)\s.*\bfailed!\s*$", text)}


def read_params(text):
    params = {}
    for line in re.findall(r"(?im)^\.(?:cs)?param\s+(.*)$", text):
        for name, value in re.findall(r"(\w+)\s*=\s*([^\s{}]+)", line):
            try:
                params[name.lower()] = spice_number(value)
            except BenchError:
                continue
    return params


def read_events(text, kind="column_event"):
    """(row, time) in the order the controller logged them, from its 'KIND ROW TIME' lines."""
    events = []
    for line in text.splitlines():
        if not line.startswith(kind):
            continue
        match = re.fullmatch(rf"{kind} (\d+) (\d+)", line.strip())
        if not match or int(match[1]) >= ROWS:
            raise BenchError(f"garbled {kind} line: {line.strip()!r}")
        events.append((int(match[1]), int(match[2])))
    return events


def read_tap(text):
    """Columns time, v(xcol.tap) and v(vdd_pix) of the wrdata file."""
    lines = text.split("\n")
    if lines[0].split() != ["time", "v(xcol.tap)", "v(vdd_pix)"]:
        raise BenchError(f"{TAP_FILE} has the header {lines[0].strip()!r}")
    rows = []
    for line in lines[1:]:
        if not line.strip():
            continue
        try:
            rows.append(tuple(map(float, line.split())))
        except ValueError:
            raise BenchError(f"garbled line in {TAP_FILE}: {line.strip()!r}") from None
        if len(rows[-1]) != 3:
            raise BenchError(f"garbled line in {TAP_FILE}: {line.strip()!r}")
    if len(rows) < 2 or any(later[0] < earlier[0] for earlier, later in zip(rows, rows[1:])):
        raise BenchError(f"{TAP_FILE} holds no rising time scale")
    return [list(column) for column in zip(*rows)]


def count_lost_steps(text):
    return sum(LOST_STEP in line for line in text.splitlines())


# ---------------------------------------------------------------- figures

def window_average(time, value, start, stop):
    """Mean of a piecewise-linear waveform from start to stop."""
    if not time[0] <= start < stop <= time[-1]:
        raise BenchError(f"window {start:.4g} to {stop:.4g} s lies outside the waveform")

    def at(moment):
        index = min(max(bisect.bisect_right(time, moment), 1), len(time) - 1)
        t0, t1 = time[index - 1], time[index]
        share = 0.0 if t1 == t0 else (moment - t0) / (t1 - t0)
        return value[index - 1] + share * (value[index] - value[index - 1])

    first, last = bisect.bisect_right(time, start), bisect.bisect_left(time, stop)
    points = [(start, at(start))] + list(zip(time[first:last], value[first:last])) + [(stop, at(stop))]
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def order_faults(iph, reported):
    """Rows reported out of photocurrent order: any pair that is inverted marks both."""
    wrong = set()
    for first in range(len(reported)):
        for second in range(first + 1, len(reported)):
            a, b = reported[first], reported[second]
            if iph[b] > iph[a]:
                wrong.update((a, b))
    return wrong


def figures(values, params, events, flags=(), failed=(), tap=None, lost_steps=0):
    missing = [name for name in ("c_int", "t_frame") if name not in values]
    missing += [name for name in [f"iph{row}" for row in range(ROWS)] + ["v_eh", "t_max", "readout"]
                if name not in params]
    if missing:
        raise BenchError(f"the run printed no {', '.join(missing)}")
    if params["readout"] not in READOUT_MODES:
        raise BenchError(f"readout = {params['readout']:g} is neither 0 nor 1")
    readout = params["readout"] == 1
    if tap is None:
        raise BenchError(f"no {TAP_FILE}")
    iph = [params[f"iph{row}"] for row in range(ROWS)]
    t_frame, c_int = values["t_frame"], values["c_int"]
    if not 0.3e-12 < c_int < 3e-12:
        raise BenchError(f"C_int {c_int:.3g} F is implausible")
    time, tap_voltage, pix_voltage = tap

    faulty, t_int, expected = set(), {}, {}
    rows_reported = [row for row, _ in events]
    for row in range(ROWS):
        again = f"t_again{row}"
        if again in values:
            faulty.add(row)
        elif again not in failed:
            raise BenchError(f"the run printed neither {again} nor its failed measure")

        fire = values.get(f"t_fire{row}")
        if fire is None or fire <= t_frame:
            faulty.add(row)
        else:
            t_int[row] = fire - t_frame
            swing = (window_average(time, pix_voltage, t_frame, fire)
                     - window_average(time, tap_voltage, t_frame, fire))
            if swing <= 0:
                raise BenchError(f"row {row}: V_th at or above the pixel supply")
            expected[row] = c_int * swing / iph[row]

        if not readout:
            continue

        if rows_reported.count(row) != 1 or row in flags:
            faulty.add(row)
        for reported, cycles in events:
            if reported == row and row in t_int:
                lag = cycles * CLOCK_PERIOD - t_int[row]
                if not -EDGE_SLACK <= lag <= CLOCK_PERIOD + EDGE_SLACK + 2 * params["t_max"]:
                    faulty.add(row)

        anode, current = values.get(f"v_anode{row}"), values.get(f"i_anode{row}")
        if anode is None or current is None:
            faulty.add(row)
        elif abs(anode - params["v_eh"]) > ANODE_WINDOW or current < DELIVER_SHARE * iph[row]:
            faulty.add(row)
    if readout:
        faulty |= order_faults(iph, rows_reported)

    result = {"faults": len(faulty), "lost_steps": lost_steps}
    in_range = [row for row in range(ROWS) if TINT_RANGE[0] <= iph[row] <= TINT_RANGE[1]]
    if in_range and all(row in t_int for row in in_range):
        errors = [abs(t_int[row] - expected[row]) / expected[row] for row in in_range]
        result["tint_error_pct"] = 100 * max(errors)
    if len(set(iph)) == 1 and len(t_int) == ROWS:
        times = list(t_int.values())
        result["fpn_pct"] = 100 * statistics.pstdev(times) / statistics.fmean(times)
    if readout and all(f"i_anode{row}" in values for row in range(ROWS)):
        result["harvest_min_pct"] = 100 * min(values[f"i_anode{row}"] / iph[row] for row in range(ROWS))
    for row in sorted(t_int):
        result[f"t_int{row}_us"] = 1e6 * t_int[row]
    return result


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ""))
    try:
        if not folder.is_dir():
            raise BenchError(f"no run folder {folder}")
        for name in ("run.log", "run.sp", TAP_FILE):
            if not (folder / name).is_file():
                raise BenchError(f"{folder / name} is missing")
        log = (folder / "run.log").read_text()
        if TRANSIENT_OP in log:
            raise BenchError("the operating point did not converge and the run started from a transient op")
        result = figures(read_log(log), read_params((folder / "run.sp").read_text()), read_events(log),
                         flags={row for row, _ in read_events(log, "column_flag")}, failed=read_failed(log),
                         tap=read_tap((folder / TAP_FILE).read_text()), lost_steps=count_lost_steps(log))
    except BenchError as error:
        print(f"column_figures: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
