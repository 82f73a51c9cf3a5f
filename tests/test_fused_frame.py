# ----------------------------------------------------------------
# test_fused_frame.py    known answers for the frame at the trim code
# ----------------------------------------------------------------
# The fused frame runs the column bench's photocurrents at the code that
# the trim search found. Its logs here are written by frame_log below: a
# flat 0.45 V supply and a 0.30 V tap give a swing of 0.15 V, and with
# C_int = 1 pF a pixel at I takes 0.15e-12 / I seconds by the equation.

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import column_figures as cf  # noqa: E402
import trim_figures as tf  # noqa: E402

PARAMS = cf.read_params((ROOT / "benches" / "fused_frame.sp").read_text())
IPH = [PARAMS[f"iph{row}"] for row in range(16)]
CODE, PERIPH, T_FRAME, SWING, C_INT = 0, 1.62, 1.0e-3, 0.15, 1e-12
TAP = "time v(xcol.tap) v(vdd_pix)\n" + "".join(f"{t:.6e} 0.30 0.45\n" for t in (0.0, 4e-3, 8e-3))


def frame_log(scale=None, code=CODE, order=None, extra=""):
    """A fused frame log; scale maps a row to the factor on its ideal T_int."""
    scale = scale or {}
    t_int = {row: (1 + scale.get(row, 0.0)) * C_INT * SWING / IPH[row] for row in range(16)}
    rows = order if order is not None else sorted(range(16), key=lambda row: t_int[row])
    lines = [f"column_event {row} {int(t_int[row] * 1e6) + 1}" for row in rows]
    lines += [f"c_int = {C_INT:.6e}", f"t_frame = {T_FRAME:.9e}"]
    lines += [f"t_fire{row} = {T_FRAME + t_int[row]:.9e}" for row in range(16)]
    for row in range(16):
        lines.append(f"Error: measure  t_again{row}  when(WHEN) : out of interval")
        lines.append(f" meas tran t_again{row} when v(req_row{row})=8.100000e-01 rise=2 from=1.0e-03 failed!")
    lines += [f"vth_bit{bit} = {PERIPH if code >> bit & 1 else 2e-9:.6e}" for bit in (3, 2, 1, 0)]
    return "\n".join(lines) + "\n" + extra


def figures(text, tap=TAP, code=CODE):
    return tf.fused_frame_figures(text, PARAMS, tap, code, PERIPH)


# ---------------------------------------------------------------- deck
def test_deck_has_the_column_bench_currents():
    column = cf.read_params((ROOT / "benches" / "column.sp").read_text())
    assert IPH == [column[f"iph{row}"] for row in range(16)]
    assert min(IPH) == pytest.approx(50e-12) and IPH[6] == pytest.approx(500e-12)


def test_deck_sets_the_trim_code_after_the_rig():
    text = (ROOT / "benches" / "fused_frame.sp").read_text()
    rig = text.index("column_rig.spice")
    assert re.search(r"(?m)^\.param\s+fuse_code=\{trim_code\}", text[rig:])


# ---------------------------------------------------------------- known answers
def test_exact_frame_gives_zero():
    result = figures(frame_log())
    assert result["fused_tint_error_pct"] == pytest.approx(0.0, abs=1e-4)
    # row 5 is the 50 pA pixel: 0.15 pF V / 50 pA = 3 ms
    assert result["fused_t_int5_us"] == pytest.approx(3000.0, abs=0.01)


@pytest.mark.parametrize("scale, error", [
    ({5: -0.08}, 8.0), ({5: 0.08}, 8.0), ({6: 0.10}, 10.0), ({5: -0.04, 6: 0.07}, 7.0),
    ({5: 0.07, 6: -0.04}, 7.0), ({9: 0.30, 5: 0.03}, 3.0)])
def test_worst_pixel_from_50_to_500_pa(scale, error):
    # unequal errors in both orders; row 9 (5 nA) lies outside the range
    assert figures(frame_log(scale))["fused_tint_error_pct"] == pytest.approx(error, abs=1e-4)


def test_swing_from_the_tap_not_a_fixed_one():
    tap = TAP.replace(" 0.30 ", " 0.375 ")
    # half the swing: every pixel twice as slow as its equation
    assert figures(frame_log(), tap=tap)["fused_tint_error_pct"] == pytest.approx(100.0, abs=1e-3)


def test_code_read_from_the_lines():
    for code in (0, 2, 9, 15):
        assert figures(frame_log(code=code), code=code)["fused_tint_error_pct"] == pytest.approx(0.0, abs=1e-4)


# ---------------------------------------------------------------- failures
GOOD = frame_log()


@pytest.mark.parametrize("text", [
    "",
    GOOD.replace("column_event 5 ", "column_event 5x "),
    re.sub(r"column_event 5 \d+\n", "", GOOD),
    GOOD + "column_event 3 900\n",
    GOOD + "column_flag 4 412\n",
    GOOD + "XSPICE time is behind vtime\n",
    GOOD + "Note: Transient op started\n",
    GOOD + "Error on line 12: unknown parameter\n",
    re.sub(r"c_int = \S+\n", "", GOOD),
    re.sub(r"t_frame = \S+\n", "", GOOD),
    re.sub(r"t_fire5 = \S+\n", "", GOOD),
    GOOD.replace(" meas tran t_again5 ", " meas tran t_other ") + "t_again5 = 4.5e-3\n",
    re.sub(r"vth_bit1 = \S+\n", "", GOOD),
    frame_log(code=3),
    frame_log(order=list(range(16))),
], ids=["empty", "garbled_event", "row_missing", "row_twice", "flagged", "lost_step", "transient_op",
        "spice_error", "no_c_int", "no_t_frame", "no_fire_50pa", "fired_twice", "no_code_bit",
        "other_code", "out_of_order"])
def test_bad_frame_fails(text):
    with pytest.raises(tf.BenchError):
        figures(text)


@pytest.mark.parametrize("tap", ["", TAP.replace("0.30 0.45\n4", "0.3O 0.45\n4"),
                                 TAP.replace("v(xcol.tap)", "v(tap)"), TAP.splitlines()[0] + "\n"],
                         ids=["empty", "garbled", "other_header", "no_rows"])
def test_bad_tap_fails(tap):
    with pytest.raises(tf.BenchError):
        figures(GOOD, tap=tap)
