#!/usr/bin/env python3
# ----------------------------------------------------------------
# trim.py    trim bench: one trim search through d_cosim
# ----------------------------------------------------------------

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import trim_figures as tf  # noqa: E402

DECK = ROOT / "benches" / "trim.sp"
RTL = ROOT / "rtl" / "column_ctrl.sv"
COSIM = ROOT / "build" / "cosim_trim" / "trim_ctrl_cosim.so"
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def settle_cycles(text):
    """TRIM_SETTLE_CYCLES as the controller sets it, so the run's length follows it."""
    match = re.search(r"parameter\s+int\s+TRIM_SETTLE_CYCLES\s*=\s*(\d+)\s*[,)]", text)
    if not match:
        raise tf.BenchError(f"no TRIM_SETTLE_CYCLES in {RTL.name}")
    return int(match[1])


def kit_cells(deck, library):
    """The kit's standard cells that the deck uses, cut from the library."""
    text, cells = library, []
    for name in sorted(set(re.findall(r"\bsky130_fd_sc_hd__\w+", deck))):
        match = re.search(rf"(?ms)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*$", text)
        if not match:
            raise tf.BenchError(f"{name} is not in {KIT_CELLS}")
        cells.append(match[0])
    return "\n".join(cells) + "\n"


def compose(header, netlist, cells, cycles):
    lines = DECK.read_text().splitlines()
    body = "\n".join(lines[1:]).replace("$ROOT", str(ROOT))
    return (f"{lines[0]}\n.include {header}\n.include {netlist}\n.include {cells}\n"
            f".param settle_cycles={cycles}\n{body}\n")


def main():
    try:
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
            if not os.environ.get(name):
                raise tf.BenchError(f"{name} is not set")
        folder = Path(os.environ["SIGNOFF_DIR"])
        if not COSIM.is_file():
            raise tf.BenchError(f"{COSIM} is missing; run make rtl")
        cells = folder / "kit_cells.spice"
        cells.write_text(kit_cells(DECK.read_text(), KIT_CELLS.read_text()))
        deck = folder / "trim_run.sp"
        deck.write_text(compose(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], cells,
                                settle_cycles(RTL.read_text())))

        # ngspice batch runs can end with 0 after an error, so the log is read too
        with open(folder / "run.log", "w") as log:
            status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT).returncode
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        text = (folder / "run.log").read_text(errors="replace")
        if status:
            raise tf.BenchError(f"ngspice exited with {status}")
        errors = [line for line in text.splitlines() if line.lstrip().lower().startswith("error")]
        if errors:
            raise tf.BenchError(f"ngspice reported: {errors[0].strip()}")
        result = tf.figures(text)
    except (tf.BenchError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_user_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
