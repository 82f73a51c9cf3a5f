# ----------------------------------------------------------------
# test_trim_frame.py    known answers for the trim bench's frames
# ----------------------------------------------------------------

import math
import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import trim  # noqa: E402
import trim_figures as tf  # noqa: E402

KNOWN = (ROOT / "tests" / "cases" / "trim_frame_known.log").read_text()
CODE, PERIPH, T_MAX, DELAY = 1, 1.8, 1e-6, 1.1e-6
T_FRAME = 1.0e-3


def frame_log(counts, fires, code=CODE, order=None, extra=""):
    """A frame log with each row's event count and request time (s after T_FRAME)."""
    rows = order if order is not None else range(16)
    lines = [f"column_event {row} {counts[row]}" for row in rows]
    lines.append(f"t_frame = {T_FRAME:.9e}")
    lines += [f"t_fire{row} = {T_FRAME + fire:.9e}" for row, fire in enumerate(fires)]
    lines += ["Error: measure  t_again0  when(WHEN) : out of interval",
              " meas tran t_again0 when v(req_row0)=9.000000e-01 rise=2 from=1.0e-03 failed!"]
    lines += [f"vth_bit{bit} = {PERIPH if code >> bit & 1 else 2e-9:.6e}" for bit in (3, 2, 1, 0)]
    return "\n".join(lines) + "\n" + extra


def figures(text, code=CODE):
    return tf.frame_figures(text, code, PERIPH, T_MAX, DELAY)


# ---------------------------------------------------------------- frame, known answers
def test_known_frame():
    result = figures(KNOWN)
    assert result["frame_count"] == 423
    assert result["frame_error_pct"] == pytest.approx(5.75, abs=1e-9)
    assert result["t_int_frame_us"] == pytest.approx(420.905, abs=1e-6)
    assert [result[f"frame_event{row}"] for row in range(16)] == [423] * 16


@pytest.mark.parametrize("count, error", [(412, 3.0), (388, 3.0), (400, 0.0), (436, 9.0)])
def test_error_either_side_of_target(count, error):
    fire = count * 1e-6 - DELAY - 0.5e-6
    result = figures(frame_log([count] * 16, [fire] * 16))
    assert result["frame_error_pct"] == pytest.approx(error, abs=1e-9)
    assert result["t_int_frame_us"] == pytest.approx(1e6 * fire, abs=1e-6)


@pytest.mark.parametrize("order", [list(range(16)), list(range(15, -1, -1))])
def test_row_zero_taken_in_either_order(order):
    counts = [430] + [410] * 15
    fires = [428.4e-6] + [408.4e-6] * 15
    result = figures(frame_log(counts, fires, order=order))
    assert result["frame_count"] == 430
    assert result["t_int_frame_us"] == pytest.approx(428.4, abs=1e-6)
    assert result["frame_event1"] == 410 and result["frame_event15"] == 410


def test_row_zero_request_not_another_row():
    counts = [410] + [430] * 15
    fires = [408.4e-6] + [428.4e-6] * 15
    result = figures(frame_log(counts, fires))
    assert result["frame_count"] == 410
    assert result["t_int_frame_us"] == pytest.approx(408.4, abs=1e-6)


def test_code_read_from_the_lines():
    for code in (0, 5, 10, 15):
        assert figures(frame_log([412] * 16, [410.4e-6] * 16, code=code), code=code)["frame_count"] == 412


# ---------------------------------------------------------------- frame, failures
GOOD = frame_log([412] * 16, [410.4e-6] * 16)


@pytest.mark.parametrize("text", [
    "",
    GOOD.replace("column_event 0 412\n", ""),
    GOOD.replace("column_event 9 412\n", ""),
    GOOD + "column_event 3 415\n",
    GOOD.replace("column_event 0 412", "column_event 0 41x"),
    GOOD.replace("column_event 0 412", "column_event 16 412"),
    GOOD + "column_flag 4 412\n",
    GOOD + "XSPICE time is behind vtime\n",
    GOOD + "Note: Transient op started\n",
    GOOD + "Error: measure  t_fire3  when(WHEN) : out of interval\n",
    GOOD + "Error on line 12: unknown parameter\n",
    re.sub(r"t_frame = \S+\n", "", GOOD),
    re.sub(r"t_fire0 = \S+\n", "", GOOD),
    re.sub(r"t_fire0 = \S+\n", "t_fire0 = 0.9e-3\n", GOOD),
    GOOD.replace("column_event 0 412", "column_event 0 824"),
    GOOD.replace("column_event 0 412", "column_event 0 406"),
    re.sub(r"vth_bit2 = \S+\n", "", GOOD),
    re.sub(r"vth_bit0 = \S+\n", "vth_bit0 = 0.9\n", GOOD),
    frame_log([412] * 16, [410.4e-6] * 16, code=3),
], ids=["empty", "no_row_zero", "no_row_nine", "row_twice", "garbled_event", "row_out_of_range",
        "flagged", "lost_step", "transient_op", "other_measure_failed", "spice_error", "no_t_frame",
        "no_t_fire0", "fire_before_frame", "count_doubled", "count_before_request", "no_code_bit",
        "code_bit_between_rails", "other_code"])
def test_bad_frame_fails(text):
    with pytest.raises(tf.BenchError):
        figures(text)


def test_only_named_measures_may_fail():
    text = "Error: measure  t_again12  when(WHEN) : out of interval\nError: measure  t_fire2  x\n"
    assert tf.spice_errors(text, tf.FRAME_MAY_FAIL) == ["Error: measure  t_fire2  x"]
    assert len(tf.spice_errors(text)) == 2


# ---------------------------------------------------------------- model frame
def model_events(first, second, count=430, flag=0):
    return [(first, count if first == 0 else 410, flag if first == 0 else 0),
            (second, count if second == 0 else 410, flag if second == 0 else 0)]


@pytest.mark.parametrize("model, error", [(441e-6, 5.0), (399e-6, 5.0), (420e-6, 0.0)])
def test_model_error_either_side(model, error):
    result = tf.model_frame_figures({0: model, 1: 300e-6}, model_events(0, 1), True, 420e-6)
    assert result["model_error_pct"] == pytest.approx(error, abs=1e-9)
    assert result["t_int_model_us"] == pytest.approx(1e6 * model, abs=1e-6)


@pytest.mark.parametrize("first, second", [(0, 1), (1, 0)])
def test_model_row_zero_in_either_order(first, second):
    result = tf.model_frame_figures({0: 441e-6, 1: 300e-6}, model_events(first, second), True, 420e-6)
    assert result["model_frame_count"] == 430
    assert result["model_error_pct"] == pytest.approx(5.0, abs=1e-9)


def test_model_row_zero_t_int_not_another_row():
    result = tf.model_frame_figures({0: 300e-6, 1: 441e-6}, model_events(0, 1), True, 420e-6)
    assert result["t_int_model_us"] == pytest.approx(300.0, abs=1e-6)


@pytest.mark.parametrize("t_int, events, done, reference", [
    ({0: 441e-6}, model_events(0, 1), False, 420e-6),
    ({1: 441e-6}, model_events(0, 1), True, 420e-6),
    ({0: 441e-6}, model_events(1, 2), True, 420e-6),
    ({0: 441e-6}, model_events(0, 1) + [(0, 431, 0)], True, 420e-6),
    ({0: 441e-6}, model_events(0, 1, flag=1), True, 420e-6),
    ({0: 441e-6}, model_events(0, 1), True, 0.0),
    ({0: -1e-6}, model_events(0, 1), True, 420e-6),
], ids=["not_done", "no_row_zero_request", "no_row_zero_event", "row_zero_twice", "flagged",
        "no_transistor_t_int", "negative_model_t_int"])
def test_bad_model_frame_fails(t_int, events, done, reference):
    with pytest.raises(tf.BenchError):
        tf.model_frame_figures(t_int, events, done, reference)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus")
def test_model_frame_runs_at_the_trim_code(tmp_path, monkeypatch):
    # Code 9 of the known parameters sits at 0.20 V: 0.25 V at 600 V/s, plus
    # the comparator delay at that slope and 2 us of row line (code 8 would
    # give 347.55 us).
    def fit_model(place, *args, **kwargs):
        return ROOT / "tests" / "cases" / "model_known.params", {}, {}

    monkeypatch.setattr(trim.mb, "ROOT", ROOT)
    monkeypatch.setattr(trim.mb, "fit_model", fit_model)
    expected = 1e6 * 0.25e-12 / 600e-12 + 20 - 10 * math.log(6) / math.log(10) + 2
    result, blocks_cpu, model_cpu = trim.model_frame(tmp_path, "h.spice", "n.spice", 9, 0.45, 1.8, "tt",
                                                     1.05e-6 * expected)
    assert result["t_int_model_us"] == pytest.approx(expected, abs=0.01)
    assert result["model_error_pct"] == pytest.approx(100 * 0.05 / 1.05, abs=0.01)
    assert result["model_frame_count"] == math.ceil(expected)
    assert blocks_cpu == 0 and model_cpu >= 0


# ---------------------------------------------------------------- decks
def test_frame_deck_currents_uniform():
    params = trim.cf.read_params((ROOT / "benches" / "trim_frame.sp").read_text())
    assert [params[f"iph{row}"] for row in range(16)] == [pytest.approx(500e-12, rel=1e-9)] * 16


def fuse_codes(deck):
    return re.findall(r"(?m)^\.param\s+fuse_code=(\S+)", trim.expand((ROOT / "benches" / deck).read_text()))


def test_frame_deck_sets_the_code_after_the_rig():
    assert fuse_codes("trim_frame.sp")[-1] == "{trim_code}"


@pytest.mark.parametrize("deck", ["column.sp", "uniform.sp", "power.sp"])
def test_column_decks_keep_code_8(deck):
    assert fuse_codes(deck) == ["8"]


def test_expand_inlines_nested_includes(tmp_path, monkeypatch):
    monkeypatch.setattr(trim, "ROOT", tmp_path)
    (tmp_path / "a.spice").write_text("* a\n.include $ROOT/b.spice\nxa 1 2 sky130_fd_sc_hd__buf_1\n")
    (tmp_path / "b.spice").write_text("* b\nxb 1 2 sky130_fd_sc_hd__buf_2\n")
    text = trim.expand("* deck\n.include $ROOT/a.spice\n.include other.spice\n")
    assert text == "* deck\n* a\n* b\nxb 1 2 sky130_fd_sc_hd__buf_2\n\nxa 1 2 sky130_fd_sc_hd__buf_1\n\n.include other.spice\n"


def test_expand_fails_on_a_missing_include(tmp_path, monkeypatch):
    monkeypatch.setattr(trim, "ROOT", tmp_path)
    with pytest.raises(OSError):
        trim.expand("* deck\n.include $ROOT/absent.spice\n")


def test_compose_puts_parameters_ahead_of_the_body():
    text = trim.compose("* title\n.include $ROOT/x.spice\nr1 a 0 1k\n", "h.spice", "n.spice", "c.spice",
                        {"trim_code": 5})
    assert text.splitlines() == ["* title", ".include h.spice", ".include n.spice", ".include c.spice",
                                 ".param trim_code=5", f".include {ROOT}/x.spice", "r1 a 0 1k"]
