# ----------------------------------------------------------------
# trim_figures.py    trim bench figures from the run log
# ----------------------------------------------------------------

import re

import column_figures as cf

TARGET = 400
DEFAULT_CODE = 8
CODES = range(16)
TOP_COUNT = 0xFFFF
LOST_STEP = "XSPICE time is behind vtime"
# A failed operating point falls back to a transient start from zero, which
# leaves the pixel latch wherever that start ends.
TRANSIENT_OP = "Transient op started"

# A second firing is rare, so frame_control.spice's t_again measures
# normally fail; any other error line voids the frame.
FRAME_MAY_FAIL = r"t_again\d+"
REFERENCE_ROW = 0

# The column benches' reader errors are this bench's errors too.
BenchError = cf.BenchError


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


def spice_errors(text, may_fail=None):
    """Error lines of an ngspice log, less failed measures whose names match may_fail."""
    errors = []
    for line in text.splitlines():
        if not line.lstrip().lower().startswith("error"):
            continue
        measure = re.match(r"\s*error:\s*measure\s+(\w+)\s", line, re.IGNORECASE)
        if may_fail and measure and re.fullmatch(may_fail, measure[1].lower()):
            continue
        errors.append(line.strip())
    return errors


def read_code(values, vdd_periph):
    """vth_code as the frame starts, from the measures vth_bit3 .. vth_bit0."""
    code = 0
    for bit in (3, 2, 1, 0):
        level = values.get(f"vth_bit{bit}")
        if level is None:
            raise BenchError(f"the frame printed no vth_bit{bit}")
        if level > 0.9 * vdd_periph:
            code |= 1 << bit
        elif level > 0.1 * vdd_periph:
            raise BenchError(f"vth_code{bit} sits at {level:.3g} V, between the rails")
    return code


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


def frame_figures(text, code, vdd_periph, t_max, delay, target=TARGET):
    """Figures of the frame at trim_code from its ngspice log.

    The count is the controller's own event_time of row 0. T_int runs from
    the fall of the column's reset line to the rise of row 0's request line,
    both through half of vdd_periph. The reset line falls delay (the
    controller's output delay) after the edge from which the count runs.
    """
    if TRANSIENT_OP in text:
        raise BenchError("the frame's operating point did not converge and it started from a transient op")
    lost = count_lost_steps(text)
    if lost:
        raise BenchError(f"{lost} frame time steps rejected after the controller had moved ({LOST_STEP!r})")
    errors = spice_errors(text, FRAME_MAY_FAIL)
    if errors:
        raise BenchError(f"the frame run reported: {errors[0]}")

    values = cf.read_log(text)
    applied = read_code(values, vdd_periph)
    if applied != code:
        raise BenchError(f"the frame ran at vth_code {applied}, not at trim_code {code}")

    events = {}
    for row, time in cf.read_events(text):
        if row in events:
            raise BenchError(f"row {row} was reported twice in the frame")
        events[row] = time
    missing = sorted(set(range(cf.ROWS)) - set(events))
    if missing:
        raise BenchError(f"the frame ended without the events of rows {missing}")
    flagged = sorted({row for row, _ in cf.read_events(text, "column_flag")})
    if flagged:
        raise BenchError(f"the controller flagged rows {flagged}")

    missing = [name for name in ("t_frame", f"t_fire{REFERENCE_ROW}") if name not in values]
    if missing:
        raise BenchError(f"the frame printed no {', '.join(missing)}")
    t_int = values[f"t_fire{REFERENCE_ROW}"] - values["t_frame"]
    if t_int <= 0:
        raise BenchError(f"row {REFERENCE_ROW} requested before reset fell")
    count = events[REFERENCE_ROW]
    lag = count * cf.CLOCK_PERIOD - delay - t_int
    if not -cf.EDGE_SLACK <= lag <= cf.CLOCK_PERIOD + cf.EDGE_SLACK + 2 * t_max:
        raise BenchError(f"row {REFERENCE_ROW}'s event time of {count} cycles is {lag * 1e6:.3g} us off its request")

    result = {
        "frame_count": count,
        "frame_error_pct": 100 * abs(count - target) / target,
        "t_int_frame_us": 1e6 * t_int,
    }
    for row in range(cf.ROWS):
        result[f"frame_event{row}"] = events[row]
    return result


def fused_frame_figures(text, params, tap, code, vdd_periph):
    """Figures of the frame at trim_code under the column bench's photocurrents.

    T_int of every pixel from 50 to 500 pA against C_int (VDD - V_th) / I_ph,
    with C_int from the replica pixel and V_th the tap averaged up to that
    pixel's firing (column_figures). params are the deck's, tap the text of
    its frame_tap.txt. A pixel that fires twice or never, a row reported
    twice, never or flagged, or rows reported out of photocurrent order void
    the frame.
    """
    if TRANSIENT_OP in text:
        raise BenchError("the fused frame's operating point did not converge and it started from a transient op")
    lost = count_lost_steps(text)
    if lost:
        raise BenchError(f"{lost} fused frame time steps rejected after the controller had moved ({LOST_STEP!r})")
    errors = spice_errors(text, FRAME_MAY_FAIL)
    if errors:
        raise BenchError(f"the fused frame reported: {errors[0]}")

    values = cf.read_log(text)
    applied = read_code(values, vdd_periph)
    if applied != code:
        raise BenchError(f"the fused frame ran at vth_code {applied}, not at trim_code {code}")
    events = cf.read_events(text)
    reported = [row for row, _ in events]
    wrong = sorted(row for row in range(cf.ROWS) if reported.count(row) != 1)
    if wrong:
        raise BenchError(f"rows {wrong} were not reported exactly once in the fused frame")
    flagged = sorted({row for row, _ in cf.read_events(text, "column_flag")})
    if flagged:
        raise BenchError(f"the controller flagged rows {flagged} in the fused frame")

    result = cf.figures(values, params, events, failed=cf.read_failed(text), tap=cf.read_tap(tap))
    if result["faults"]:
        raise BenchError(f"{result['faults']} pixels did not fire exactly once in the fused frame")
    if "tint_error_pct" not in result:
        raise BenchError("the fused frame has no pixel from 50 to 500 pA")
    iph = [params[f"iph{row}"] for row in range(cf.ROWS)]
    disordered = sorted(cf.order_faults(iph, reported))
    if disordered:
        raise BenchError(f"rows {disordered} were reported out of photocurrent order in the fused frame")
    fused = {"fused_tint_error_pct": result["tint_error_pct"]}
    for row in range(cf.ROWS):
        fused[f"fused_t_int{row}_us"] = result[f"t_int{row}_us"]
    return fused


def model_frame_figures(t_int, events, done, t_int_transistors):
    """Figures of the model's frame at trim_code against the transistors'.

    t_int and events are those of model_figures.read_frame. The model's
    T_int runs from the fall of its reset input to the rise of row 0's
    request, as in the transistor frame.
    """
    if not done:
        raise BenchError("the model's frame did not end")
    if REFERENCE_ROW not in t_int:
        raise BenchError(f"row {REFERENCE_ROW} of the model never requested")
    if t_int_transistors <= 0 or t_int[REFERENCE_ROW] <= 0:
        raise BenchError("a T_int of row 0 is not positive")
    reported = [(time, flag) for row, time, flag in events if row == REFERENCE_ROW]
    if len(reported) != 1:
        raise BenchError(f"the model reported row {REFERENCE_ROW} {len(reported)} times")
    count, flag = reported[0]
    if flag:
        raise BenchError(f"the model's controller flagged row {REFERENCE_ROW}")
    model = t_int[REFERENCE_ROW]
    return {
        "model_frame_count": count,
        "model_error_pct": 100 * abs(model - t_int_transistors) / t_int_transistors,
        "t_int_model_us": 1e6 * model,
    }
