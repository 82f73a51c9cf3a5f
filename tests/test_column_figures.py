# ----------------------------------------------------------------
# test_column_figures.py    known answers for the column figures
# ----------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import column_figures as cf  # noqa: E402

C_INT, V_PIX, V_TAP, T_FRAME = 1.0e-12, 0.45, 0.25, 2.0e-3
IPH = [50e-12 * 100 ** (k / 15) for k in range(16)]


def run(errors=None, order=None, iph=IPH, **changes):
    """values, params and events of a clean frame; errors maps row to a relative T_int error."""
    errors = errors or {}
    values = {"c_int": C_INT, "t_frame": T_FRAME, "v_tap": V_TAP, "v_pix": V_PIX}
    for row, current in enumerate(iph):
        values[f"t_fire{row}"] = T_FRAME + C_INT * (V_PIX - V_TAP) / current * (1 + errors.get(row, 0.0))
        values[f"v_anode{row}"] = 0.15
        values[f"i_anode{row}"] = 0.95 * current
    values.update(changes)
    params = {f"iph{row}": current for row, current in enumerate(iph)} | {"v_eh": 0.15}
    events = order if order is not None else sorted(range(16), key=lambda row: -iph[row])
    return values, params, events


# ---------------------------------------------------------------- known answers

def test_clean_frame():
    result = cf.figures(*run())
    assert result["faults"] == 0
    assert result["tint_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert result["t_int0_us"] == pytest.approx(4000.0, rel=1e-6)


def test_tint_error_known():
    result = cf.figures(*run({3: 0.03}))
    assert result["tint_error_pct"] == pytest.approx(3.0, rel=1e-6)


def test_tint_error_ignores_rows_above_500pa():
    result = cf.figures(*run({15: 0.5}))
    assert result["tint_error_pct"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("first, second", [(0.02, -0.05), (-0.05, 0.02)])
def test_worst_error_either_order_and_sign(first, second):
    result = cf.figures(*run({1: first, 5: second}))
    assert result["tint_error_pct"] == pytest.approx(5.0, rel=1e-6)


def test_fpn_known():
    uniform = [500e-12] * 16
    spread = {row: (0.02 if row % 2 else -0.02) for row in range(16)}
    result = cf.figures(*run(spread, iph=uniform))
    assert result["fpn_pct"] == pytest.approx(2.0, rel=1e-6)
    assert result["faults"] == 0


# ---------------------------------------------------------------- faults

def test_swapped_report_order():
    order = sorted(range(16), key=lambda row: -IPH[row])
    order[4], order[5] = order[5], order[4]
    assert cf.figures(*run(order=order))["faults"] == 2


def test_reported_twice_and_missing():
    order = sorted(range(16), key=lambda row: -IPH[row])
    order[-1] = order[-2]
    assert cf.figures(*run(order=order))["faults"] == 2


def test_not_fired():
    values, params, events = run()
    del values["t_fire7"]
    result = cf.figures(values, params, events)
    assert result["faults"] == 1
    assert "tint_error_pct" not in result


def test_not_delivering():
    assert cf.figures(*run(i_anode2=0.3 * IPH[2]))["faults"] == 1
    assert cf.figures(*run(v_anode9=0.0))["faults"] == 1


# ---------------------------------------------------------------- readers

EVENTS = """Doing analysis at TEMP = 27.000000
column_event 10 412
t_fire3             =  1.250000e-04 targ=  1.2e-04 trig=  0.0e+00
column_event 3 530
"""


def test_read_events():
    assert cf.read_events(EVENTS) == [10, 3]
    assert cf.read_events("no events here\n") == []


def test_read_log_and_params():
    log = "t_fire3             =  1.250000e-04 targ=  1.2e-04 trig=  0.0e+00\nc_int = 1.01e-12\n"
    assert cf.read_log(log) == {"t_fire3": 1.25e-4, "c_int": 1.01e-12}
    assert cf.read_params(".param iph0=500p iph1=1.5n v_eh=0.15\n")["iph1"] == pytest.approx(1.5e-9)


def test_garbled_events_fail():
    with pytest.raises(cf.BenchError):
        cf.read_events("column_event x 12\n")
    with pytest.raises(cf.BenchError):
        cf.read_events("column_event 16 12\n")


def test_missing_values_fail():
    values, params, events = run()
    del values["c_int"]
    with pytest.raises(cf.BenchError):
        cf.figures(values, params, events)


def test_missing_folder_fails(tmp_path):
    assert cf.main(["column_figures", str(tmp_path / "absent")]) == 1
    (tmp_path / "run.log").write_text("c_int = 1e-12\n")
    assert cf.main(["column_figures", str(tmp_path)]) == 1
