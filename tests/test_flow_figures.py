# ----------------------------------------------------------------
# test_flow_figures.py    known answers for the flow figures
# ----------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "flow" / "flow_figures.py"
sys.path.insert(0, str(ROOT / "flow"))
import flow_figures as ff  # noqa: E402

INPUTS = {
    "route": CASES / "flow_route.log",
    "antenna": CASES / "flow_checks.log",
    "drc": CASES / "flow_drc.rpt",
    "slow": CASES / "flow_sta_slow.log",
    "fast": CASES / "flow_sta_fast.log",
}


def sta(setup, hold):
    return f"[INFO ORD-0030] Using 1 thread(s).\nworst slack max {setup}\nworst slack min {hold}\n"


def route(*counts, done=True):
    lines = ["[INFO DRT-0194] Start detail routing."]
    lines += [f"[INFO DRT-0199]   Number of violations = {count}." for count in counts]
    if done:
        lines.append("[INFO DRT-0198] Complete detail routing.")
    return "\n".join(lines) + "\n"


def arguments(**changes):
    paths = INPUTS | changes
    return [item for name, path in paths.items() for item in (f"--{name}", str(path))]


# ---------------------------------------------------------------- known answers
def test_known_reports():
    values = ff.figures(*INPUTS.values())
    assert values["violations"] == 2 + 3 + 4
    assert values["slack_slow_ns"] == pytest.approx(0.5304)
    assert values["slack_fast_ns"] == pytest.approx(-2.125)


def test_setup_and_hold_kept_apart():
    slacks = ff.worst_slacks(ff.read(INPUTS["fast"]))
    assert slacks == {"setup": pytest.approx(-2.125), "hold": pytest.approx(0.1875)}


def test_command_prints_figures():
    result = subprocess.run([sys.executable, str(SCRIPT), *arguments()], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "violations = 9",
        "slack_slow_ns = 0.5304",
        "slack_fast_ns = -2.125",
    ]


# ---------------------------------------------------------------- worst and last
@pytest.mark.parametrize("setup, hold, worst", [(3.5, 0.25, 0.25), (0.25, 3.5, 0.25), (-0.5, 0.75, -0.5), (0.75, -0.5, -0.5)])
def test_corner_slack_takes_worst(setup, hold, worst):
    assert ff.corner_slack(sta(setup, hold)) == pytest.approx(worst)


@pytest.mark.parametrize("counts, last", [((7, 2), 2), ((2, 7), 7), ((40, 0), 0)])
def test_route_takes_last_iteration(counts, last):
    assert ff.route_violations(route(*counts)) == last


def test_drc_empty_report_is_clean():
    assert ff.drc_markers("") == 0


# ---------------------------------------------------------------- missing and garbled
def test_missing_report_fails(tmp_path):
    with pytest.raises(ff.ReportError):
        ff.figures(*(INPUTS | {"slow": tmp_path / "absent.log"}).values())
    result = subprocess.run([sys.executable, str(SCRIPT), *arguments(drc=tmp_path / "absent.rpt")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout


@pytest.mark.parametrize("text", [
    "worst slack max 12.5\n",
    "worst slack min 0.5\n",
    sta("12.5", "0.5") + "worst slack min 0.25\n",
    sta("INF", "0.5"),
    sta("12.5", "nan"),
    sta("12.5", "0.5ns"),
    "",
])
def test_garbled_sta_fails(text):
    with pytest.raises(ff.ReportError):
        ff.corner_slack(text)


@pytest.mark.parametrize("text", [route(5, done=False), route(), route(3) + "[INFO DRT-0199]   Number of violations = 1.\n"])
def test_unfinished_route_fails(text):
    with pytest.raises(ff.ReportError):
        ff.route_violations(text)


def test_garbled_checks_fail():
    drc = ff.read(INPUTS["drc"]).splitlines()
    with pytest.raises(ff.ReportError):
        ff.drc_markers("\n".join(drc[:-1]))
    with pytest.raises(ff.ReportError):
        ff.drc_markers("\n".join(drc[:3] + ["Segmentation fault"] + drc[4:]))
    with pytest.raises(ff.ReportError):
        ff.antenna_violations("[INFO ANT-0002] Found 1 net violations.\n")
