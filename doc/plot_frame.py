#!/usr/bin/env python3
# ----------------------------------------------------------------
# plot_frame.py    integrating nodes and row requests of one frame
# ----------------------------------------------------------------
"""plot_frame.py RUN_FOLDER OUT.png [RUN_NAME]: reads the frame.txt that the column
bench wrote under RUN_FOLDER and plots V_n of the 16 pixels over the tap
voltage, with each row's 1.8 V request below."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(argv):
    if len(argv) not in (3, 4):
        print(__doc__, file=sys.stderr)
        return 2
    found = sorted(Path(argv[1]).rglob("frame.txt"))
    if not found:
        print(f"plot_frame: no frame.txt under {argv[1]}", file=sys.stderr)
        return 1
    lines = found[0].read_text().split("\n")
    names = lines[0].split()
    data = [list(map(float, line.split())) for line in lines[1:] if line.strip()]
    column = {re.sub(r"^v\((.*)\)$", r"\1", name): [row[index] for row in data] for index, name in enumerate(names)}
    reset = column["reset"]
    start = next(index for index in range(1, len(reset)) if reset[index - 1] > 0.9 > reset[index])
    time = [1e3 * (value - column["time"][start]) for value in column["time"]]

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5), sharex=True, height_ratios=[3, 1.4])
    for row in range(16):
        top.plot(time, column[f"pd_k{row}"], linewidth=0.8)
    top.plot(time, column["xcol.tap"], "k--", linewidth=1.0, label="V_tap")
    top.set_ylabel("V_n (V)")
    top.set_ylim(-0.02, max(column["pd_k0"]) * 1.1)
    top.legend(loc="upper right")
    top.grid(alpha=0.3)
    for row in range(16):
        request = column[f"req_row{row}"]
        high = [value / 1.8 * 0.8 + row for value in request]
        bottom.plot(time, high, linewidth=0.8)
    bottom.set_ylabel("row request")
    bottom.set_yticks([0, 5, 10, 15])
    bottom.set_xlabel("time from reset release (ms)")
    bottom.set_xlim(-0.1, 6.0)
    bottom.grid(alpha=0.3)
    run = argv[3] if len(argv) == 4 else str(found[0].parent)
    figure.suptitle(f"One frame, extracted pixel, corner {found[0].parent.name} (run: {run})", fontsize=9)
    figure.tight_layout()
    figure.savefig(argv[2], dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
