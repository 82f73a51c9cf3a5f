# ----------------------------------------------------------------
# test_column_model.py    column model in Icarus, known answers
# ----------------------------------------------------------------

import math
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
KNOWN = ROOT / "tests" / "cases" / "model_known.params"
SOURCES = [ROOT / "model" / "column_model.sv", ROOT / "rtl" / "column_ctrl.sv", ROOT / "benches" / "model_frame_tb.sv"]

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus")


def run_frame(tmp_path, params, currents, *plusargs):
    binary = tmp_path / "frame.vvp"
    command = ["iverilog", "-g2012", "-o", str(binary), f'-DMODEL_PARAMS="{params}"']
    if "trim_start" in (ROOT / "rtl" / "column_ctrl.sv").read_text():
        command.append("-DCOLUMN_CTRL_TRIM")
    subprocess.run(command + [str(path) for path in SOURCES], check=True, capture_output=True)
    current_file = tmp_path / "currents.txt"
    current_file.write_text("".join(f"{current:g}\n" for current in currents))
    done = subprocess.run(["vvp", "-n", str(binary), f"+currents={current_file}", *plusargs],
                          capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def t_int_us(output):
    return {int(words[1]): float(words[2]) * 1e-3 for words in map(str.split, output.splitlines())
            if words[:1] == ["model_tint"]}


def test_known_firing_time(tmp_path):
    # 500 pA plus 100 pA of leakage on 1 pF from 0.45 V to 0.25 V: 333.33 us
    # to the crossing; at 600 V/s the delay is 20 - 10 ln(6)/ln(10) us, and
    # the row line adds 2 us.
    code, output = run_frame(tmp_path, KNOWN, [500e-12] * 8 + [5e-9] * 8)
    assert code == 0, output
    expected = 1e6 * 0.2e-12 / 600e-12 + 20 - 10 * math.log(6) / math.log(10) + 2
    assert t_int_us(output)[0] == pytest.approx(expected, abs=0.01)
    assert t_int_us(output)[15] < t_int_us(output)[0]


@pytest.mark.parametrize("plusargs, line", [((), 0.25), (("+fuse_code=8",), 0.25), (("+fuse_code=9",), 0.20),
                                             (("+fuse_code=7",), 0.30)])
def test_fuse_code_sets_the_line(tmp_path, plusargs, line):
    code, output = run_frame(tmp_path, KNOWN, [500e-12] * 16, *plusargs)
    assert code == 0, output
    expected = 1e6 * (0.45 - line) * 1e-12 / 600e-12 + 20 - 10 * math.log(6) / math.log(10) + 2
    assert t_int_us(output)[0] == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("value", ["16", "x", "1x", "-1", ""])
def test_bad_fuse_code_stops(tmp_path, value):
    code, output = run_frame(tmp_path, KNOWN, [500e-12] * 16, f"+fuse_code={value}")
    assert code != 0 and "fuse_code" in output


def test_dark_pixel_never_fires(tmp_path):
    code, output = run_frame(tmp_path, KNOWN, [0.0] + [-1e-9] + [1e-9] * 14)
    assert code == 0, output
    assert 1 not in t_int_us(output) and 2 in t_int_us(output)


@pytest.mark.parametrize("change", [("c_int 1e-12", "c_int 1e-1x"), ("row_delay 2e-6\n", ""),
                                    ("vth_9 0.20", "vth_9"), ("slope_1 1000", "slope_7 1000")])
def test_bad_parameter_file_stops(tmp_path, change):
    params = tmp_path / "bad.params"
    params.write_text(KNOWN.read_text().replace(*change))
    code, output = run_frame(tmp_path, params, [1e-9] * 16)
    assert code != 0 and "column_model" in output


def test_missing_parameter_file_stops(tmp_path):
    code, output = run_frame(tmp_path, tmp_path / "absent.params", [1e-9] * 16)
    assert code != 0 and "no parameter file" in output
