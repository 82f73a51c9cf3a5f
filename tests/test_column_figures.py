# ----------------------------------------------------------------
# test_column_figures.py    known answers for the column figures
# ----------------------------------------------------------------

import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import column_figures as cf  # noqa: E402

C_INT, V_PIX, V_TAP, T_FRAME = 1.0e-12, 0.45, 0.25, 2.0e-3
IPH = [50e-12 * 100 ** (k / 15) for k in range(16)]
PERIOD = cf.CLOCK_PERIOD


# ---------------------------------------------------------------- synthetic frames
def flat_tap(tap=V_TAP):
    return [[0.0, 20e-3], [tap, tap], [V_PIX, V_PIX]]


def kicked_tap(kick, width):
    """Tap at V_TAP + kick for width after reset release, then V_TAP."""
    time = [0.0, T_FRAME, T_FRAME + width, T_FRAME + width + 1e-12, 20e-3]
    return [time, [V_TAP, V_TAP + kick, V_TAP + kick, V_TAP, V_TAP], [V_PIX] * 5]


def kicked_tint(current, kick, width):
    """T_int with the mean tap from release to firing, solved by iteration."""
    t_int = C_INT * (V_PIX - V_TAP) / current
    for _ in range(200):
        t_int = C_INT * (V_PIX - V_TAP - kick * min(t_int, width) / t_int) / current
    return t_int


def run(errors=None, order=None, iph=IPH, tint=None, **changes):
    """Inputs of figures() for a clean frame. errors maps a row to a relative T_int error."""
    errors = errors or {}
    values = {"c_int": C_INT, "t_frame": T_FRAME}
    t_int = {}
    for row, current in enumerate(iph):
        ideal = tint(current) if tint else C_INT * (V_PIX - V_TAP) / current
        t_int[row] = ideal * (1 + errors.get(row, 0.0))
        values[f"t_fire{row}"] = T_FRAME + t_int[row]
        values[f"v_anode{row}"] = 0.15
        values[f"i_anode{row}"] = 0.95 * current
    values.update(changes)
    params = {f"iph{row}": current for row, current in enumerate(iph)} | {"v_eh": 0.15, "t_max": 1e-6, "readout": 1}
    rows = order if order is not None else sorted(range(16), key=lambda row: (-iph[row], row))
    events = [(row, math.ceil(t_int[row] / PERIOD)) for row in rows]
    failed = {f"t_again{row}" for row in range(16)} - set(values)
    return {"values": values, "params": params, "events": events, "flags": set(),
            "failed": failed, "tap": flat_tap(), "lost_steps": 0}


def figures(inputs):
    return cf.figures(inputs["values"], inputs["params"], inputs["events"], flags=inputs["flags"],
                      failed=inputs["failed"], tap=inputs["tap"], lost_steps=inputs["lost_steps"])


# ---------------------------------------------------------------- known answers
def test_clean_frame():
    result = figures(run())
    assert result["faults"] == 0
    assert result["lost_steps"] == 0
    assert result["tint_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert result["t_int0_us"] == pytest.approx(4000.0, rel=1e-6)
    assert result["harvest_min_pct"] == pytest.approx(95.0, rel=1e-9)
    assert "fpn_pct" not in result


def test_tint_error_known():
    result = figures(run({3: 0.03}))
    assert result["tint_error_pct"] == pytest.approx(3.0, rel=1e-6)


def test_tint_error_ignores_rows_above_500pa():
    result = figures(run({15: 0.5}))
    assert result["tint_error_pct"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("first, second", [(0.02, -0.05), (-0.05, 0.02)])
def test_worst_error_either_order_and_sign(first, second):
    result = figures(run({1: first, 5: second}))
    assert result["tint_error_pct"] == pytest.approx(5.0, rel=1e-6)


def test_tint_uses_mean_tap_up_to_each_firing():
    """A 40 mV kick for 30 us after release: every pixel gets its own mean tap."""
    inputs = run(tint=lambda current: kicked_tint(current, 0.04, 30e-6))
    inputs["tap"] = kicked_tap(0.04, 30e-6)
    result = figures(inputs)
    assert result["faults"] == 0
    assert result["tint_error_pct"] == pytest.approx(0.0, abs=1e-4)


def test_tint_kick_known():
    """Pixels that fired as if the tap were flat, against a 40 mV kick for 30 us."""
    inputs = run()
    inputs["tap"] = kicked_tap(0.04, 30e-6)
    in_range = [current for current in IPH if current <= 500e-12]
    worst = max((V_PIX - V_TAP) / (V_PIX - V_TAP - 0.04 * 30e-6 / (C_INT * (V_PIX - V_TAP) / current)) - 1
                for current in in_range)
    assert figures(inputs)["tint_error_pct"] == pytest.approx(100 * worst, rel=1e-4)


@pytest.mark.parametrize("current, counted", [
    (50e-12 * 0.9992, True), (50e-12 * 0.998, False),
    (500e-12 * 1.0008, True), (500e-12 * 1.002, False),
])
def test_tint_window_bounds(current, counted):
    row = 0 if current < 100e-12 else 7
    iph = list(IPH)
    iph[row] = current
    result = figures(run({row: 0.2}, iph=iph))
    assert result["tint_error_pct"] == pytest.approx(20.0 if counted else 0.0, abs=1e-6)


def test_fpn_known_in_uniform_frame():
    uniform = [500e-12] * 16
    spread = {row: (0.02 if row % 2 else -0.02) for row in range(16)}
    result = figures(run(spread, iph=uniform))
    assert result["fpn_pct"] == pytest.approx(2.0, rel=1e-6)
    assert result["faults"] == 0


def cut_frame(spread):
    """Uniform frame stopped at the last firing: no events, no anode figures."""
    inputs = run(spread, iph=[500e-12] * 16)
    inputs["params"]["readout"] = 0
    inputs["events"] = []
    for row in range(16):
        del inputs["values"][f"v_anode{row}"], inputs["values"][f"i_anode{row}"]
    return inputs


def test_fpn_known_in_cut_frame():
    result = figures(cut_frame({row: (0.03 if row % 2 else -0.03) for row in range(16)}))
    assert result["fpn_pct"] == pytest.approx(3.0, rel=1e-6)
    assert result["faults"] == 0
    assert "harvest_min_pct" not in result


def test_cut_frame_counts_a_silent_pixel():
    inputs = cut_frame({})
    del inputs["values"]["t_fire11"]
    result = figures(inputs)
    assert result["faults"] == 1
    assert "fpn_pct" not in result


def test_cut_frame_counts_a_second_firing():
    inputs = cut_frame({})
    inputs["values"]["t_again2"] = T_FRAME + 1e-4
    inputs["failed"].discard("t_again2")
    assert figures(inputs)["faults"] == 1


def test_full_frame_without_events_is_faulty():
    inputs = run(iph=[500e-12] * 16)
    inputs["events"] = []
    assert figures(inputs)["faults"] == 16


@pytest.mark.parametrize("mode", [0.5, 2, -1])
def test_garbled_readout_fails(mode):
    inputs = run()
    inputs["params"]["readout"] = mode
    with pytest.raises(cf.BenchError):
        figures(inputs)


def test_no_fpn_when_a_pixel_is_silent():
    inputs = run(iph=[500e-12] * 16)
    del inputs["values"]["t_fire4"]
    result = figures(inputs)
    assert "fpn_pct" not in result
    assert result["faults"] == 1


@pytest.mark.parametrize("first, second", [(0.9, 0.7), (0.7, 0.9)])
def test_harvest_worst_either_order(first, second):
    result = figures(run(i_anode3=first * IPH[3], i_anode11=second * IPH[11]))
    assert result["harvest_min_pct"] == pytest.approx(70.0, rel=1e-9)


def test_no_nan_printed():
    inputs = run()
    del inputs["values"]["i_anode6"]
    del inputs["values"]["t_fire2"]
    result = figures(inputs)
    assert not any(math.isnan(value) for value in result.values())
    assert "harvest_min_pct" not in result and "tint_error_pct" not in result


# ---------------------------------------------------------------- faults
def test_swapped_report_order():
    order = sorted(range(16), key=lambda row: -IPH[row])
    order[4], order[5] = order[5], order[4]
    assert figures(run(order=order))["faults"] == 2


def test_reported_twice_and_missing():
    order = sorted(range(16), key=lambda row: -IPH[row])
    order[-1] = order[-2]
    assert figures(run(order=order))["faults"] == 2


def test_not_fired():
    inputs = run()
    del inputs["values"]["t_fire7"]
    result = figures(inputs)
    assert result["faults"] == 1
    assert "tint_error_pct" not in result


@pytest.mark.parametrize("offset", [0.0, -1e-6])
def test_firing_at_or_before_reset_release(offset):
    assert figures(run(t_fire9=T_FRAME + offset))["faults"] == 1


def test_double_firing():
    assert figures(run(t_again5=T_FRAME + 3e-3))["faults"] == 1


def test_flagged_event():
    inputs = run()
    inputs["flags"] = {12}
    assert figures(inputs)["faults"] == 1


@pytest.mark.parametrize("lag, t_max, faults", [
    (0.0, 1e-6, 0), (-0.1, 1e-6, 0), (0.95, 1e-6, 0), (3.1, 1e-6, 0), (3.2, 1e-6, 1), (-0.2, 1e-6, 1),
    (1.3, 0.1e-6, 0), (1.4, 0.1e-6, 1), (4.0, 1e-6, 1),
])
def test_event_time_against_firing(lag, t_max, faults):
    """lag is the time from row 4's firing to the edge its event names, in cycles."""
    inputs = run()
    inputs["params"]["t_max"] = t_max
    cycles = next(time for row, time in inputs["events"] if row == 4)
    inputs["values"]["t_fire4"] = T_FRAME + (cycles - lag) * PERIOD
    assert figures(inputs)["faults"] == faults


def test_zeroed_event_times():
    inputs = run()
    inputs["events"] = [(row, 0) for row, _ in inputs["events"]]
    assert figures(inputs)["faults"] == 16


def test_not_delivering():
    assert figures(run(i_anode2=0.3 * IPH[2]))["faults"] == 1
    assert figures(run(v_anode9=0.0))["faults"] == 1


@pytest.mark.parametrize("share, anode, faults", [
    (0.51, 0.15, 0), (0.49, 0.15, 1), (0.95, 0.15 + 0.049, 0), (0.95, 0.15 - 0.051, 1), (0.95, 0.15 + 0.051, 1),
])
def test_delivery_bounds(share, anode, faults):
    assert figures(run(i_anode8=share * IPH[8], v_anode8=anode))["faults"] == faults


def test_lost_steps_printed():
    inputs = run()
    inputs["lost_steps"] = 3
    assert figures(inputs)["lost_steps"] == 3


# ---------------------------------------------------------------- missing inputs
@pytest.mark.parametrize("name", ["c_int", "t_frame"])
def test_missing_values_fail(name):
    inputs = run()
    del inputs["values"][name]
    with pytest.raises(cf.BenchError):
        figures(inputs)


@pytest.mark.parametrize("name", ["v_eh", "iph0", "iph9", "t_max", "readout"])
def test_missing_params_fail(name):
    inputs = run()
    del inputs["params"][name]
    with pytest.raises(cf.BenchError):
        figures(inputs)


def test_missing_i_anode_is_a_fault():
    inputs = run()
    del inputs["values"]["i_anode13"]
    result = figures(inputs)
    assert result["faults"] == 1


def test_missing_event_lines_fail():
    inputs = run()
    inputs["events"] = []
    assert figures(inputs)["faults"] == 16


def test_missing_second_rise_record_fails():
    inputs = run()
    inputs["failed"].discard("t_again6")
    with pytest.raises(cf.BenchError):
        figures(inputs)


def test_missing_tap_fails():
    inputs = run()
    inputs["tap"] = None
    with pytest.raises(cf.BenchError):
        figures(inputs)


def test_tap_shorter_than_frame_fails():
    inputs = run()
    inputs["tap"] = [[0.0, 3e-3], [V_TAP, V_TAP], [V_PIX, V_PIX]]
    with pytest.raises(cf.BenchError):
        figures(inputs)


def test_implausible_c_int_fails():
    with pytest.raises(cf.BenchError):
        figures(run(c_int=6e-12))


# ---------------------------------------------------------------- readers
LOG = """Doing analysis at TEMP = 27.000000
column_event 10 412
t_fire3             =  1.250000e-04 targ=  1.2e-04 trig=  0.0e+00
Error: measure  t_again3  when(WHEN) : out of interval
 meas tran t_again3 when v(req_row3)=9.000000e-01 rise=2 from=2.000000e-05 failed!
column_event 3 530
column_flag 3 530
Warning: XSPICE time is behind vtime by 1.2e-09
XSPICE time is behind vtime by 3.0e-10
"""


def test_read_events_and_flags():
    assert cf.read_events(LOG) == [(10, 412), (3, 530)]
    assert cf.read_events(LOG, "column_flag") == [(3, 530)]
    assert cf.read_events("no events here\n") == []


def test_read_failed_and_lost_steps():
    assert cf.read_failed(LOG) == {"t_again3"}
    assert "t_again3" not in cf.read_log(LOG)
    assert cf.count_lost_steps(LOG) == 2


def test_read_log_and_params():
    log = "t_fire3             =  1.250000e-04 targ=  1.2e-04 trig=  0.0e+00\nc_int = 1.01e-12\n"
    assert cf.read_log(log) == {"t_fire3": 1.25e-4, "c_int": 1.01e-12}
    assert cf.read_params(".param iph0=500p iph1=1.5n v_eh=0.15\n")["iph1"] == pytest.approx(1.5e-9, rel=1e-9, abs=0.0)
    assert cf.read_params(".csparam t_step=1u t_max=5u\n")["t_max"] == pytest.approx(5e-6, rel=1e-9, abs=0.0)


@pytest.mark.parametrize("line", ["column_event x 12", "column_event 16 12", "column_event 3", "column_event 3 -4"])
def test_garbled_events_fail(line):
    with pytest.raises(cf.BenchError):
        cf.read_events(line + "\n")


TAP = " time            v(xcol.tap)     v(vdd_pix)\n 0.0e+00  2.5e-01  4.5e-01\n 1.0e-03  2.7e-01  4.5e-01\n"


def test_read_tap():
    assert cf.read_tap(TAP) == [[0.0, 1e-3], [0.25, 0.27], [0.45, 0.45]]
    assert cf.window_average(*cf.read_tap(TAP)[:2], 0.0, 1e-3) == pytest.approx(0.26)
    assert cf.window_average(*cf.read_tap(TAP)[:2], 0.5e-3, 1e-3) == pytest.approx(0.265)


@pytest.mark.parametrize("text", [
    "",
    " time v(vdd_pix) v(xcol.tap)\n 0 0.45 0.25\n 1 0.45 0.25\n",
    TAP + " 2.0e-03  nan-ish  4.5e-01\n",
    TAP + " 2.0e-03  2.5e-01\n",
    TAP + " 0.5e-03  2.5e-01  4.5e-01\n",
])
def test_garbled_tap_fails(text):
    with pytest.raises(cf.BenchError):
        cf.read_tap(text)


# ---------------------------------------------------------------- whole run folder
def write_run(folder, inputs):
    values = inputs["values"]
    lines = [f"{name} = {value:.9e}" for name, value in values.items()]
    lines += [f" meas tran {name} when v(x)=0.9 rise=2 failed!" for name in sorted(inputs["failed"])]
    lines += [f"column_event {row} {cycles}" for row, cycles in inputs["events"]]
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    params = inputs["params"]
    (folder / "run.sp").write_text("* deck\n" + "".join(f".param {name}={value:.9e}\n" for name, value in params.items()))
    time, tap, pix = inputs["tap"]
    (folder / cf.TAP_FILE).write_text(" time v(xcol.tap) v(vdd_pix)\n"
                                      + "".join(f" {t:.9e} {a:.9e} {b:.9e}\n" for t, a, b in zip(time, tap, pix)))


def test_main_prints_figures(tmp_path, capsys):
    write_run(tmp_path, run({3: 0.03}))
    assert cf.main(["column_figures", str(tmp_path)]) == 0
    printed = dict(re.findall(r"(?m)^(\w+) = (\S+)$", capsys.readouterr().out))
    assert float(printed["faults"]) == 0
    assert float(printed["tint_error_pct"]) == pytest.approx(3.0, rel=1e-5)
    assert float(printed["lost_steps"]) == 0
    assert "fpn_pct" not in printed and "nan" not in printed.values()


@pytest.mark.parametrize("name", ["run.log", "run.sp", cf.TAP_FILE])
def test_main_fails_on_missing_file(tmp_path, name):
    write_run(tmp_path, run())
    (tmp_path / name).unlink()
    assert cf.main(["column_figures", str(tmp_path)]) == 1


def test_transient_op_fails(tmp_path):
    write_run(tmp_path, run())
    log = tmp_path / "run.log"
    log.write_text("Transient op started\nTransient op finished successfully\n" + log.read_text())
    assert cf.main(["column_figures", str(tmp_path)]) == 1


def test_missing_folder_fails(tmp_path):
    assert cf.main(["column_figures", str(tmp_path / "absent")]) == 1


# ---------------------------------------------------------------- C_int ramp, known capacitor
def deck_lines(path, first, last):
    """Lines of a deck from the one starting with first through the one starting with last."""
    lines = path.read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.strip().startswith(first))
    stop = next(index for index in range(start, len(lines)) if lines[index].strip().startswith(last))
    return lines[start:stop + 1]


def test_cint_ramp_known_capacitor(tmp_path):
    """1 pF with 10 Gohm of leakage, on the replica's ramp and the frame deck's measure."""
    replica = (ROOT / "benches" / "cint_replica.spice").read_text().splitlines()
    source = [line for index, line in enumerate(replica)
              if line.lower().startswith("vcint") or line.lower().startswith(".csparam cint_slope")
              or (line.startswith("+") and replica[index - 1].lower().startswith("vcint"))]
    measure = deck_lines(ROOT / "benches" / "frame_control.spice", "meas tran i_cint_up", "print c_int")
    deck = (ROOT / "tests" / "cases" / "cint_known.sp").read_text().splitlines()
    deck += source + [".control", "set num_threads=1", "tran 0.2u 300u"] + measure + [".endc", ".end"]
    (tmp_path / "cint.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "cint.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    found = re.findall(rf"(?m)^c_int\s*=\s*({cf.NUMBER})\s*$", result.stdout)
    assert len(found) == 1, result.stdout
    assert float(found[0]) == pytest.approx(1.0e-12, rel=0.02, abs=0.0)
