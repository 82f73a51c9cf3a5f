# ----------------------------------------------------------------
# test_model_figures.py    model bench parameters and figures
# ----------------------------------------------------------------

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model_figures as figures  # noqa: E402

C_INT = 1.0e-12


def delay_run(t_cross, t_line, t_row):
    return {"t_cross": t_cross, "t_line": t_line, "t_row": t_row}


# ---------------------------------------------------------------- readers

def test_values_read_with_exponents():
    values = figures.read_values("c_int = 1.0931047500e-12\nleakage = -7.3e-14\nnoise\n")
    assert values == {"c_int": 1.09310475e-12, "leakage": -7.3e-14}


def test_codes_known_answer():
    text = "\n".join(f"model_code {code} {0.3 - 0.005 * code:.4f} {0.301 - 0.005 * code:.4f}" for code in range(16))
    taps, lines = figures.read_codes("noise\n" + text)
    assert taps[0] == pytest.approx(0.3) and taps[15] == pytest.approx(0.225)
    assert lines[8] == pytest.approx(0.261)


def test_codes_missing_one_fail():
    text = "\n".join(f"model_code {code} 0.3 0.3" for code in range(15))
    with pytest.raises(figures.FigureError):
        figures.read_codes(text)


def test_codes_garbled_fail():
    text = "\n".join(f"model_code {code} 0.3 0.3" for code in range(16)) + "\nmodel_code 3 0.3x 0.2"
    with pytest.raises(figures.FigureError):
        figures.read_codes(text)


def test_column_currents_read():
    currents = figures.read_currents((ROOT / "benches" / "column.sp").read_text())
    assert currents[5] == pytest.approx(50e-12) and currents[9] == pytest.approx(5e-9)


def test_column_currents_missing_fail():
    with pytest.raises(figures.FigureError):
        figures.read_currents(".param iph0=1n iph1=2n\n")


def test_frame_read():
    text = "model_tint 3 471879.735\nmodel_event 3 472 0\nmodel_frame_ns 5.0\nmodel_done 1\n"
    t_int, events, done = figures.read_frame(text)
    assert t_int == {3: pytest.approx(471.879735e-6)}
    assert events == [(3, 472, 0)] and done


@pytest.mark.parametrize("text", ["model_tint 3 47x\nmodel_done 1\n", "model_tint 3 1.0\n", "model_event 3\nmodel_done 1\n"])
def test_frame_garbled_or_cut_fail(text):
    with pytest.raises(figures.FigureError):
        figures.read_frame(text)


# ---------------------------------------------------------------- currents

def test_column_bench_shuffle_reproduced():
    # Row 6 of the column bench carries exactly 500 pA in place of 428.8 pA.
    column = figures.read_currents((ROOT / "benches" / "column.sp").read_text())
    ours = figures.shuffled(figures.log_currents(50e-12, 5e-9))
    assert ours[6] == pytest.approx(428.8e-12, rel=1e-3)
    assert column[6] == pytest.approx(500e-12, rel=1e-9)
    assert column[:6] + column[7:] == pytest.approx(ours[:6] + ours[7:], rel=1e-3)


def test_order_frame_spans_three_decades():
    currents = figures.shuffled(figures.log_currents(5e-12, 5e-9))
    assert min(currents) == pytest.approx(5e-12) and max(currents) == pytest.approx(5e-9)
    assert currents.index(min(currents)) == 5


# ---------------------------------------------------------------- parameters

def test_delay_table_known_answer():
    # 500 pA with 100 pA of leakage: slope 600 V/s, comparator 30 us
    runs = [(500e-12, delay_run(100e-6, 130e-6, 132e-6)), (5e-9, delay_run(50e-6, 70e-6, 71e-6))]
    slopes, delays, row_delay = figures.delay_table(runs, C_INT, 100e-12)
    assert slopes == pytest.approx([600.0, 5100.0])
    assert delays == pytest.approx([30e-6, 20e-6])
    assert row_delay == pytest.approx(1e-6)


def test_delay_table_negative_delay_kept():
    runs = [(5e-12, delay_run(8.0e-3, 7.5e-3, 7.501e-3)), (5e-9, delay_run(50e-6, 70e-6, 71e-6))]
    _, delays, _ = figures.delay_table(runs, C_INT, 0.0)
    assert delays[0] == pytest.approx(-0.5e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_delay_table_line_from_steepest_run_in_both_orders(order):
    runs = [(50e-12, delay_run(1e-3, 1.01e-3, 1.013e-3)), (5e-9, delay_run(50e-6, 70e-6, 71e-6))][::order]
    slopes, delays, row_delay = figures.delay_table(runs, C_INT, 0.0)
    assert row_delay == pytest.approx(1e-6)
    assert slopes == sorted(slopes) and delays[0] == pytest.approx(10e-6)


def test_delay_table_missing_measure_fail():
    runs = [(50e-12, {"t_cross": 1e-3, "t_row": 1.1e-3}), (5e-9, delay_run(50e-6, 70e-6, 71e-6))]
    with pytest.raises(figures.FigureError):
        figures.delay_table(runs, C_INT, 0.0)


def test_delay_table_request_before_line_fail():
    runs = [(50e-12, delay_run(1e-3, 1.01e-3, 1.0e-3)), (5e-9, delay_run(50e-6, 70e-6, 71e-6))]
    with pytest.raises(figures.FigureError):
        figures.delay_table(runs, C_INT, 0.0)


def test_parameter_text_complete():
    text = figures.parameter_text(0.45, 1.09e-12, 7e-14, [0.25] * 16, [5.0, 50.0], [1e-4, 3e-5], 2e-6, 6e-8)
    names = [line.split()[0] for line in text.splitlines()]
    assert names[:3] == ["vdd_pix", "c_int", "leakage"]
    assert "vth_15" in names and "comparator_delay_1" in names and "delay_points" in names
    assert "slope_0 5\n" in text and "row_delay 2e-06" in text


def test_parameter_text_short_list_fail():
    with pytest.raises(figures.FigureError):
        figures.parameter_text(0.45, 1e-12, 0.0, [0.25] * 15, [5.0], [1e-4], 2e-6, 6e-8)


# ---------------------------------------------------------------- figures

def test_tint_error_known_answer_and_reference_side():
    assert figures.tint_error_pct(103e-6, 100e-6) == pytest.approx(3.0)
    assert figures.tint_error_pct(100e-6, 103e-6) == pytest.approx(2.9126, rel=1e-4)
    assert figures.tint_error_pct(50e-6, 100e-6) == pytest.approx(50.0)


def test_tint_error_zero_reference_fail():
    with pytest.raises(figures.FigureError):
        figures.tint_error_pct(100e-6, 0.0)


def test_order_in_order_is_clean():
    currents = [1e-9, 2e-9, 3e-9]
    assert figures.order_errors(currents, [(2, 1, 0), (1, 2, 0), (0, 3, 0)]) == 0


@pytest.mark.parametrize("events", [[(1, 1, 0), (2, 2, 0), (0, 3, 0)], [(2, 1, 0), (0, 2, 0), (1, 3, 0)]])
def test_order_swapped_pair_marks_both(events):
    assert figures.order_errors([1e-9, 2e-9, 3e-9], events) == 2


def test_order_missing_and_repeated_rows_count():
    currents = [1e-9, 2e-9, 3e-9]
    assert figures.order_errors(currents, [(2, 1, 0), (1, 2, 0)]) == 1
    assert figures.order_errors(currents, [(2, 1, 0), (1, 2, 0), (0, 3, 0), (0, 4, 0)]) == 1


def test_nan_figure_fail():
    with pytest.raises(figures.FigureError):
        figures.check_finite({"tint_error_pct": math.nan})
