#!/usr/bin/env python3
# ----------------------------------------------------------------
# column_figures.py    column bench figures from one frame
# ----------------------------------------------------------------
"""Reads run.log and run.sp of a column or uniform run in $SIGNOFF_DIR (or
the folder given) and prints faults, tint_error_pct and fpn_pct as
'name = value'."""

import math
import os
import re
import statistics
import sys
from pathlib import Path

ROWS = 16
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "": 1.0}

# A pixel counts as delivering when at least half of its photocurrent leaves
# its anode and the anode sits within 50 mV of V_EH.
DELIVER_SHARE = 0.5
ANODE_WINDOW = 0.05
TINT_RANGE = (50e-12 * 0.999, 500e-12 * 1.001)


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


def read_params(text):
    params = {}
    for line in re.findall(r"(?im)^\.param\s+(.*)$", text):
        for name, value in re.findall(r"(\w+)\s*=\s*([^\s{}]+)", line):
            try:
                params[name.lower()] = spice_number(value)
            except BenchError:
                continue
    return params


def read_events(text):
    """Rows in the order the controller reported them, from its 'column_event ROW TIME' lines."""
    events = []
    for line in text.splitlines():
        if not line.startswith("column_event"):
            continue
        match = re.fullmatch(r"column_event (\d+) (\d+)", line.strip())
        if not match or int(match[1]) >= ROWS:
            raise BenchError(f"garbled event line: {line.strip()!r}")
        events.append(int(match[1]))
    return events


# ---------------------------------------------------------------- figures

def order_faults(iph, reported):
    """Rows reported out of photocurrent order: any pair that is inverted marks both."""
    wrong = set()
    for first in range(len(reported)):
        for second in range(first + 1, len(reported)):
            a, b = reported[first], reported[second]
            if iph[b] > iph[a]:
                wrong.update((a, b))
    return wrong


def figures(values, params, events):
    missing = [name for name in ("c_int", "t_frame", "v_tap", "v_pix") if name not in values]
    missing += [f"iph{row}" for row in range(ROWS) if f"iph{row}" not in params]
    if missing or "v_eh" not in params:
        raise BenchError(f"the run printed no {', '.join(missing or ['v_eh'])}")
    iph = [params[f"iph{row}"] for row in range(ROWS)]
    t_frame, swing = values["t_frame"], values["v_pix"] - values["v_tap"]
    if not (0.3e-12 < values["c_int"] < 3e-12) or swing <= 0:
        raise BenchError(f"C_int {values['c_int']:.3g} F or swing {swing:.3g} V is implausible")

    faulty, t_int = set(), {}
    for row in range(ROWS):
        fire = values.get(f"t_fire{row}")
        if fire is None or fire <= t_frame:
            faulty.add(row)
        else:
            t_int[row] = fire - t_frame
        if events.count(row) != 1:
            faulty.add(row)
        anode, current = values.get(f"v_anode{row}"), values.get(f"i_anode{row}")
        if anode is None or current is None:
            faulty.add(row)
        elif abs(anode - params["v_eh"]) > ANODE_WINDOW or current < DELIVER_SHARE * iph[row]:
            faulty.add(row)
    faulty |= order_faults(iph, events)

    result = {"faults": len(faulty)}
    in_range = [row for row in range(ROWS) if TINT_RANGE[0] <= iph[row] <= TINT_RANGE[1]]
    if in_range and all(row in t_int for row in in_range):
        errors = [abs(t_int[row] - values["c_int"] * swing / iph[row]) / (values["c_int"] * swing / iph[row])
                  for row in in_range]
        result["tint_error_pct"] = 100 * max(errors)
    if len(t_int) == ROWS:
        times = list(t_int.values())
        result["fpn_pct"] = 100 * statistics.pstdev(times) / statistics.fmean(times)
    delivered = [values.get(f"i_anode{row}", math.nan) / iph[row] for row in range(ROWS)]
    result["harvest_min_pct"] = 100 * min(delivered) if not any(map(math.isnan, delivered)) else math.nan
    for row in sorted(t_int):
        result[f"t_int{row}_us"] = 1e6 * t_int[row]
    return result


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ""))
    try:
        if not folder.is_dir():
            raise BenchError(f"no run folder {folder}")
        for name in ("run.log", "run.sp"):
            if not (folder / name).is_file():
                raise BenchError(f"{folder / name} is missing")
        log = (folder / "run.log").read_text()
        result = figures(read_log(log), read_params((folder / "run.sp").read_text()), read_events(log))
    except BenchError as error:
        print(f"column_figures: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
