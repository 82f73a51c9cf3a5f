#!/usr/bin/env python3
# ----------------------------------------------------------------
# trim.py    trim search, then frames at the trim code
# ----------------------------------------------------------------

import os
import re
import resource
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import column_figures as cf  # noqa: E402
import model_bench as mb  # noqa: E402
import model_figures as mf  # noqa: E402
import trim_figures as tf  # noqa: E402

DECK = ROOT / "benches" / "trim.sp"
FRAME_DECK = ROOT / "benches" / "trim_frame.sp"
FUSED_DECK = ROOT / "benches" / "fused_frame.sp"
RTL = ROOT / "rtl" / "column_ctrl.sv"
COSIM = ROOT / "build" / "cosim_trim" / "trim_ctrl_cosim.so"
FRAME_COSIM = ROOT / "build" / "cosim" / "column_ctrl_cosim.so"
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
CPU_LIMIT_S = 15 * 60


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


def expand(text):
    """The deck with its $ROOT includes in line, so that kit_cells sees every cell."""
    return re.sub(r"(?im)^\.include\s+\$ROOT/(\S+)[ \t]*$", lambda match: expand((ROOT / match[1]).read_text()), text)


def compose(text, header, netlist, cells, params):
    lines = text.splitlines()
    body = "\n".join(lines[1:]).replace("$ROOT", str(ROOT))
    values = "".join(f".param {name}={value}\n" for name, value in params.items())
    return f"{lines[0]}\n.include {header}\n.include {netlist}\n.include {cells}\n{values}{body}\n"


def cpu_limit():
    resource.setrlimit(resource.RLIMIT_CPU, (CPU_LIMIT_S, CPU_LIMIT_S + 10))


def run_spice(deck):
    """One ngspice run in the deck's folder; returns its log and its own user CPU."""
    log_path = deck.parent / "run.log"
    with open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=log,
                                   stderr=subprocess.STDOUT, preexec_fn=cpu_limit)
        _, status, usage = os.wait4(process.pid, 0)
    if os.WIFSIGNALED(status):
        stop = signal.Signals(os.WTERMSIG(status))
        reason = f"passed the {CPU_LIMIT_S} s CPU limit" if stop == signal.SIGXCPU else f"was ended by {stop.name}"
        raise tf.BenchError(f"ngspice {reason} on {deck}")
    code = os.waitstatus_to_exitcode(status)
    if code:
        raise tf.BenchError(f"ngspice exited with {code} on {deck}")
    return log_path.read_text(errors="replace"), usage.ru_utime


def search(folder, header, netlist, library):
    text = DECK.read_text()
    cells = folder / "kit_cells.spice"
    cells.write_text(kit_cells(text, library))
    deck = folder / "trim_run.sp"
    deck.write_text(compose(text, header, netlist, cells, {"settle_cycles": settle_cycles(RTL.read_text())}))

    # ngspice batch runs can end with 0 after an error, so the log is read too
    log, cpu = run_spice(deck)
    errors = tf.spice_errors(log)
    if errors:
        raise tf.BenchError(f"ngspice reported: {errors[0]}")
    return tf.figures(log), cpu


def frame(folder, header, netlist, library, code, vdd_periph):
    place = folder / "frame"
    place.mkdir(exist_ok=True)
    text = expand(FRAME_DECK.read_text())
    cells = place / "kit_cells.spice"
    cells.write_text(kit_cells(text, library))
    deck = place / "run.sp"
    deck.write_text(compose(text, header, netlist, cells, {"trim_code": code}))
    log, cpu = run_spice(deck)
    params = cf.read_params(FRAME_DECK.read_text())
    missing = [name for name in ("t_max", "cosim_delay") if name not in params]
    if missing:
        raise tf.BenchError(f"{FRAME_DECK.name} sets no {', '.join(missing)}")
    return tf.frame_figures(log, code, vdd_periph, params["t_max"], params["cosim_delay"]), cpu


def fused_frame(folder, header, netlist, library, code, vdd_periph):
    """The whole column at the trim code under the column bench's photocurrents."""
    place = folder / "fused"
    place.mkdir(exist_ok=True)
    text = expand(FUSED_DECK.read_text())
    cells = place / "kit_cells.spice"
    cells.write_text(kit_cells(text, library))
    deck = place / "run.sp"
    deck.write_text(compose(text, header, netlist, cells, {"trim_code": code}))
    log, cpu = run_spice(deck)
    tap = place / cf.TAP_FILE
    if not tap.is_file():
        raise tf.BenchError(f"the fused frame wrote no {cf.TAP_FILE}")
    params = cf.read_params(FUSED_DECK.read_text())
    return tf.fused_frame_figures(log, params, tap.read_text(), code, vdd_periph), cpu


def model_frame(folder, header, netlist, code, vdd, vdd_periph, corner, t_int):
    """The column model at the trim code, with parameters from block runs at this corner."""
    place = folder / "model"
    place.mkdir(exist_ok=True)
    params_path, _, runs = mb.fit_model(place, header, netlist, vdd, vdd_periph, corner, reference=False)
    params = cf.read_params(FRAME_DECK.read_text())
    missing = [f"iph{row}" for row in range(cf.ROWS) if f"iph{row}" not in params]
    if missing:
        raise tf.BenchError(f"{FRAME_DECK.name} sets no {', '.join(missing)}")
    currents = [params[f"iph{row}"] for row in range(cf.ROWS)]
    (model_t_int, events, done), cpu = mb.run_model(place, params_path, {"trim": currents}, fuse_code=code)["trim"]
    blocks_cpu = sum(run.cpu_s for run in runs.values())
    return tf.model_frame_figures(model_t_int, events, done, t_int), blocks_cpu, cpu


def main():
    try:
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VDD_PERIPH"):
            if not os.environ.get(name):
                raise tf.BenchError(f"{name} is not set")
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        corner = os.environ.get("SIGNOFF_CORNER", "?")
        vdd, vdd_periph = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDD_PERIPH"])
        for shared in (COSIM, FRAME_COSIM):
            if not shared.is_file():
                raise tf.BenchError(f"{shared} is missing; run make rtl")
        library = KIT_CELLS.read_text()

        # trim search on the reference pixel
        result, search_cpu = search(folder, header, netlist, library)
        code = result["code"]

        # whole column at the trim code
        frame_result, frame_cpu = frame(folder, header, netlist, library, code, vdd_periph)
        result.update(frame_result)

        # whole column at the trim code, 50 pA to 5 nA
        fused_result, fused_cpu = fused_frame(folder, header, netlist, library, code, vdd_periph)
        result.update(fused_result)

        # column model at the trim code
        model_result, blocks_cpu, model_cpu = model_frame(folder, header, netlist, code, vdd, vdd_periph, corner,
                                                          1e-6 * frame_result["t_int_frame_us"])
        result.update(model_result)
        result.update({
            "cpu_user_s": resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime,
            "search_cpu_s": search_cpu,
            "frame_cpu_s": frame_cpu,
            "fused_cpu_s": fused_cpu,
            "blocks_cpu_s": blocks_cpu,
            "model_cpu_s": model_cpu,
        })
        mf.check_finite(result)
    except (tf.BenchError, mf.FigureError, OSError, KeyError, ValueError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
