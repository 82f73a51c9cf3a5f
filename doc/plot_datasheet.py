#!/usr/bin/env python3
# ----------------------------------------------------------------
# plot_datasheet.py    typical curves for the datasheet
# ----------------------------------------------------------------
"""plot_datasheet.py SPEC_FOLDER OUT_FOLDER RUN_NAME: reads the run folders that
signoff left under SPEC_FOLDER (build/signoff/dome_spike/spec of a whole
run) and writes the datasheet's curves into OUT_FOLDER."""

import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import column_figures  # noqa: E402
import trim_figures  # noqa: E402

CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "tab:blue", "slow": "tab:red", "fast": "tab:green"}


def finish(figure, axes, title, path):
    axes.legend(fontsize=7)
    axes.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def column_points(folder):
    """Photocurrent, T_int and the equation's T_int of each row of one column run."""
    log = (folder / "run.log").read_text()
    params = column_figures.read_params((folder / "run.sp").read_text())
    values = column_figures.read_log(log)
    tap = column_figures.read_tap((folder / column_figures.TAP_FILE).read_text())
    result = column_figures.figures(values, params, column_figures.read_events(log),
                                    flags={row for row, _ in column_figures.read_events(log, "column_flag")},
                                    failed=column_figures.read_failed(log), tap=tap,
                                    lost_steps=column_figures.count_lost_steps(log))
    time, tap_voltage, pix_voltage = tap
    points = []
    for row in range(column_figures.ROWS):
        name = f"t_int{row}_us"
        if name in result:
            iph = params[f"iph{row}"]
            points.append((iph, result[name]))
    swing = column_figures.window_average(time, pix_voltage, values["t_frame"], time[-1]) \
        - column_figures.window_average(time, tap_voltage, values["t_frame"], time[-1])
    return sorted(points), values["c_int"], swing


def plot_tint(spec, out, run):
    figure, axes = plt.subplots(figsize=(6, 4.2))
    for corner in CORNERS:
        folder = spec / "column" / corner
        points, c_int, swing = column_points(folder)
        currents = [1e9 * iph for iph, _ in points]
        axes.loglog(currents, [t_int for _, t_int in points], "o", color=COLOURS[corner], markersize=4,
                    label=f"{corner}, extracted pixel")
        ideal = [1e6 * c_int * swing / (iph * 1e-9) for iph in (0.05, 5.0)]
        axes.loglog([0.05, 5.0], ideal, "-", color=COLOURS[corner], linewidth=0.8,
                    label=f"{corner}, C_int (VDD - V_tap) / I_ph")
    axes.set_xlabel("photocurrent (nA)")
    axes.set_ylabel("T_int (us)")
    axes.grid(which="both", alpha=0.3)
    finish(figure, axes, f"T_int against photocurrent ({run})", out / "datasheet_tint.png")


def sample_figures(spec, bench, name):
    """fpn_pct of every mismatch sample of the uniform bench, None where the run gave none."""
    found = {}
    for folder in sorted((spec / bench).glob("*_sample_*")):
        match = re.fullmatch(r"(\w+?)_sample_(\d+)", folder.name)
        log = (folder / "post.log").read_text() if (folder / "post.log").is_file() else ""
        value = re.findall(rf"^{name} = (\S+)$", log, re.MULTILINE)
        found[(match.group(1), int(match.group(2)))] = float(value[-1]) if value else None
    return found


def plot_fpn(spec, out, run):
    found = sample_figures(spec, "uniform", "fpn_pct")
    figure, axes = plt.subplots(figsize=(6, 3.4))
    for index, corner in enumerate(CORNERS):
        samples = sorted(sample for (name, sample) in found if name == corner)
        for sample in samples:
            value = found[(corner, sample)]
            x = index * 12 + sample
            if value is None:
                axes.plot(x, 0.3, "x", color="k")
            else:
                axes.bar(x, value, color=COLOURS[corner], width=0.8)
    axes.axhline(4.0, color="k", linestyle="--", linewidth=0.8, label="limit 4%")
    axes.set_xticks([index * 12 + 5.5 for index in range(len(CORNERS))], CORNERS)
    axes.set_ylabel("FPN, sigma / mean T_int (%)")
    axes.set_yscale("log")
    finish(figure, axes, f"Untrimmed FPN at 500 pA, x: no operating point ({run})", out / "datasheet_fpn.png")


def row_values(spec):
    values = {}
    with open(spec / "values.csv", newline="") as handle:
        for record in csv.DictReader(handle):
            values.setdefault(record["row"], {})[record["where"]] = float(record["value"])
    return values


def plot_delay(spec, out, run):
    delay = row_values(spec)["request_delay"]
    figure, axes = plt.subplots(figsize=(4.5, 3.2))
    axes.bar(CORNERS, [delay[corner] for corner in CORNERS], color=[COLOURS[corner] for corner in CORNERS])
    axes.axhline(20.0, color="k", linestyle="--", linewidth=0.8, label="limit 20 us")
    axes.set_ylabel("crossing to row request (us)")
    finish(figure, axes, f"Request delay at 1 nA ({run})", out / "datasheet_delay.png")


def plot_trim(spec, out, run):
    figure, axes = plt.subplots(figsize=(5.5, 3.4))
    for corner in CORNERS:
        logs = sorted((spec / "trim" / corner).glob("*.log"))
        trials = []
        for log in logs:
            trials = trim_figures.read_trials(log.read_text()) or trials
        if not trials:
            raise SystemExit(f"plot_datasheet: no trim trials under {spec / 'trim' / corner}")
        counts = [count for _, count in trials]
        axes.plot(range(1, len(counts) + 1), counts, "o-", color=COLOURS[corner], label=corner)
        for index, (code, count) in enumerate(trials):
            axes.annotate(str(code), (index + 1, count), textcoords="offset points", xytext=(4, 3), fontsize=7)
    axes.axhline(400, color="k", linestyle="--", linewidth=0.8, label="target 400")
    axes.set_xticks(range(1, 6))
    axes.set_xlabel("trial (code beside each point)")
    axes.set_ylabel("count at 1 MHz")
    finish(figure, axes, f"Trim search at 500 pA ({run})", out / "datasheet_trim.png")


def main(argv):
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    spec, out, run = Path(argv[1]), Path(argv[2]), argv[3]
    if not (spec / "values.csv").is_file():
        print(f"plot_datasheet: no values.csv under {spec}", file=sys.stderr)
        return 1
    out.mkdir(parents=True, exist_ok=True)
    plot_tint(spec, out, run)
    plot_fpn(spec, out, run)
    plot_delay(spec, out, run)
    plot_trim(spec, out, run)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
