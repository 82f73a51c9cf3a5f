# ----------------------------------------------------------------
# test_trim_figures.py    known answers for the trim bench figures
# ----------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import trim  # noqa: E402
import trim_figures as tf  # noqa: E402

KNOWN = (ROOT / "tests" / "cases" / "trim_known.log").read_text()


def log(trials, result):
    lines = [f"trim_trial {code} {count}" for code, count in trials]
    if result is not None:
        lines.append(f"trim_result {result}")
    return "Doing analysis at TEMP = 27.000000\n" + "\n".join(lines) + "\n"


# ---------------------------------------------------------------- known answers
def test_known_log():
    result = tf.figures(KNOWN)
    assert result["code"] == 5
    assert result["count"] == 401
    assert result["untrimmed_count"] == 436
    assert result["error_pct"] == pytest.approx(0.25, abs=1e-9)
    assert result["untrimmed_error_pct"] == pytest.approx(9.0, abs=1e-9)
    assert result["trials"] == 4
    assert result["xspice_behind"] == 0


def test_count_below_target():
    result = tf.figures(log([(8, 352), (12, 397), (14, 421)], 12))
    assert result["error_pct"] == pytest.approx(0.75, abs=1e-9)
    assert result["untrimmed_error_pct"] == pytest.approx(12.0, abs=1e-9)


def test_last_trial_at_code_in_both_orders():
    assert tf.figures(log([(8, 430), (5, 410), (5, 402)], 5))["count"] == 402
    assert tf.figures(log([(8, 430), (5, 402), (5, 410)], 5))["count"] == 410


def test_target_scales_the_error():
    assert tf.figures(KNOWN, target=200)["error_pct"] == pytest.approx(100.5, abs=1e-9)


# ---------------------------------------------------------------- failures
@pytest.mark.parametrize("text", [
    "",
    log([(8, 430), (4, 390)], None),
    KNOWN.replace("trim_trial 6 412", "trim_trial 6 4l2"),
    KNOWN.replace("trim_trial 4 389", "trim_trial 4"),
    KNOWN.replace("trim_result 5", "trim_result five"),
    KNOWN + "trim_result 6\n",
    log([(4, 390), (6, 410)], 6),
    log([(8, 430), (4, 390)], 5),
    log([(8, 430), (16, 390)], 8),
    log([], 8),
    KNOWN + "XSPICE time is behind vtime\n",
    KNOWN + "Note: Transient op started\n",
], ids=["empty", "no_result", "garbled_count", "short_trial", "garbled_result", "two_results",
        "first_not_default", "no_trial_at_code", "code_out_of_range", "no_trials", "lost_step",
        "transient_op"])
def test_bad_log_fails(text):
    with pytest.raises(tf.BenchError):
        tf.figures(text)


def test_settle_count_read_from_the_controller():
    assert trim.settle_cycles("    parameter int TRIM_SETTLE_CYCLES = 12345,\n") == 12345
    with pytest.raises(tf.BenchError):
        trim.settle_cycles("    parameter int TRIM_SETTLE = 12345,\n")


def test_script_fails_without_signoff_folder(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "trim.py")], cwd=tmp_path, env=env,
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "SIGNOFF_HEADER" in run.stderr


def test_kit_cells_cut_and_missing():
    library = (".subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X\nX0 X A VGND VNB n w=1 l=1\n.ends\n"
               ".subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X\nX0 X A VGND VNB n w=2 l=1\n.ends\n")
    cells = trim.kit_cells("xa a 0 0 p p b sky130_fd_sc_hd__buf_2\n", library)
    assert "buf_2" in cells and "buf_1" not in cells and cells.rstrip().endswith(".ends")
    with pytest.raises(tf.BenchError):
        trim.kit_cells("xa a 0 0 p p b sky130_fd_sc_hd__buf_4\n", library)
