# ----------------------------------------------------------------
# trim_figures.py    trim bench figures from the run log
# ----------------------------------------------------------------

import re

TARGET = 400
DEFAULT_CODE = 8
CODES = range(16)
TOP_COUNT = 0xFFFF
LOST_STEP = "XSPICE time is behind vtime"
# A failed operating point falls back to a transient start from zero, which
# leaves the pixel latch wherever that start ends.
TRANSIENT_OP = "Transient op started"


class BenchError(Exception):
    pass


# ---------------------------------------------------------------- readers

def read_lines(text, keyword, fields):
    """Integer fields of every line that starts with keyword; a garbled one fails."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != keyword:
            continue
        if len(words) != fields + 1 or not all(re.fullmatch(r"\d+", word) for word in words[1:]):
            raise BenchError(f"garbled {keyword} line: {line.strip()!r}")
        rows.append(tuple(int(word) for word in words[1:]))
    return rows


def read_trials(text):
    trials = read_lines(text, "trim_trial", 2)
    for code, count in trials:
        if code not in CODES or count > TOP_COUNT:
            raise BenchError(f"trial out of range: code {code}, count {count}")
    return trials


def read_result(text):
    results = read_lines(text, "trim_result", 1)
    if not results:
        raise BenchError("trim_done never rose")
    if len(results) > 1:
        raise BenchError(f"{len(results)} searches ended in one run")
    code = results[0][0]
    if code not in CODES:
        raise BenchError(f"trim_code {code} out of range")
    return code


def count_lost_steps(text):
    return sum(LOST_STEP in line for line in text.splitlines())


# ---------------------------------------------------------------- figures

def figures(text, target=TARGET):
    """Figures of one trim run. The count at trim_code is that of the last
    trial at that code, and the untrimmed count is that of the first trial,
    which the search runs at the default code."""
    if TRANSIENT_OP in text:
        raise BenchError("the operating point did not converge and the run started from a transient op")
    lost = count_lost_steps(text)
    if lost:
        raise BenchError(f"{lost} time steps rejected after the controller had moved ({LOST_STEP!r})")
    trials = read_trials(text)
    code = read_result(text)
    if not trials:
        raise BenchError("the run logged no trial")
    if trials[0][0] != DEFAULT_CODE:
        raise BenchError(f"the first trial ran at code {trials[0][0]}, not {DEFAULT_CODE}")
    counts = [count for trial_code, count in trials if trial_code == code]
    if not counts:
        raise BenchError(f"no trial ran at trim_code {code}")
    count, untrimmed = counts[-1], trials[0][1]
    return {
        "error_pct": 100 * abs(count - target) / target,
        "untrimmed_error_pct": 100 * abs(untrimmed - target) / target,
        "code": code,
        "count": count,
        "untrimmed_count": untrimmed,
        "trials": len(trials),
        "xspice_behind": lost,
    }
