#!/usr/bin/env python3
# ----------------------------------------------------------------
# model_bench.py    block runs, model fit, model against transistors
# ----------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_figures as figures  # noqa: E402

ROOT = Path.cwd()
SC_HD = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
PARALLEL = 2

# ---------------------------------------------------------------- block runs
# Delay runs start V_n MARGIN above the line and release it at RELEASE, so
# the 5 pA run reaches the crossing after some 9 ms instead of 40 ms. The
# 5 nA run also takes the column request through a kit-flop grant.
DELAY_CURRENTS = (5e-12, 50e-12, 500e-12, 5e-9)
GRANT_CURRENT = 5e-9
MARGIN = 0.04
RELEASE = 60e-6
C_GUESS = 1.2e-12           # run lengths only; the fit takes the measured C_int
REFERENCE_CURRENT = 500e-12
REFERENCE_STOP = 3e-3

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class Run:
    def __init__(self, name, body, params, csparams, includes=(), lines=()):
        self.name, self.body, self.params, self.csparams = name, body, params, csparams
        self.includes, self.lines = includes, lines
        self.cpu_s = None
        self.log = ""


def deck_text(run, header, netlist):
    lines = [f"* model bench, {run.name}", f".include {header}", f".include {netlist}"]
    lines += [f".include {path}" for path in run.includes]
    lines += [f".param {name}={value}" for name, value in run.params.items()]
    lines += [f".csparam {name}={value}" for name, value in run.csparams.items()]
    lines += list(run.lines)
    lines += [f".include {ROOT / 'benches' / run.body}", ".end", ""]
    return "\n".join(lines)


def run_all(runs, folder, header, netlist):
    """At most PARALLEL ngspice runs at once; each run's own user time is kept."""
    waiting, active = list(runs), {}
    while waiting or active:
        while waiting and len(active) < PARALLEL:
            run = waiting.pop(0)
            place = folder / run.name
            place.mkdir(parents=True, exist_ok=True)
            (place / ".spiceinit").write_text(SPICEINIT)
            (place / "run.sp").write_text(deck_text(run, header, netlist))
            with open(place / "run.log", "w") as log:
                process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=place, stdout=log,
                                           stderr=subprocess.STDOUT)
            active[process.pid] = (process, run)
        pid, status, usage = os.wait4(-1, 0)
        if pid not in active:
            continue
        process, run = active.pop(pid)
        run.cpu_s = usage.ru_utime
        run.log = (folder / run.name / "run.log").read_text(errors="replace")
        code = os.waitstatus_to_exitcode(status)
        if code != 0 or re.search(r"(?im)^\s*error\b", run.log):
            raise figures.FigureError(f"ngspice run {run.name} failed (exit {code}), see {folder / run.name}")


def block_runs(vdd, vdd_periph, reference=True):
    common = {"supply_periph": vdd_periph, "supply_pix": vdd}
    photodiode = ROOT / "spice" / "photodiode.spice"
    runs = [Run("ladder", "model_ladder.spice", {}, common),
            Run("cint", "model_cint.spice", {"v_mid": f"{0.78 * vdd:.6g}"}, common, [photodiode])]
    for current in DELAY_CURRENTS:
        to_cross = MARGIN * C_GUESS / current
        grant = int(current == GRANT_CURRENT)
        includes = [photodiode] + ([SC_HD, ROOT / "benches" / "model_grant.spice"] if grant else [])
        runs.append(Run(f"delay_{current * 1e12:g}p", "model_pixel.spice",
                        {"iph": f"{current:g}", "hold": 1, "margin": MARGIN, "t_release": f"{RELEASE:g}"},
                        dict(common, grant=grant, t_step="50n", t_stop=f"{RELEASE + 4 * to_cross + 300e-6:.4g}",
                             t_max=f"{max(0.2e-6, to_cross / 200):.3g}"), includes,
                        [] if grant else ["vack ack_row 0 0"]))
    if reference:
        runs.append(Run("reference", "model_pixel.spice",
                        {"iph": f"{REFERENCE_CURRENT:g}", "hold": 0, "margin": 0, "t_release": "20u"},
                        dict(common, grant=0, t_step="50n", t_stop=f"{REFERENCE_STOP:g}", t_max="1u"), [photodiode],
                        ["vack ack_row 0 0"]))
    return runs


# ---------------------------------------------------------------- model parameters

def fit_model(folder, header, netlist, vdd, vdd_periph, corner, reference=True):
    """Runs the blocks in folder/blocks and writes folder/column_model.params.

    Returns the parameter file, the fitted values and the runs by name. The
    reference run serves only the comparison with the transistors.
    """
    runs = block_runs(vdd, vdd_periph, reference)
    run_all(runs, folder / "blocks", header, netlist)
    by_name = {run.name: run for run in runs}

    _, lines = figures.read_codes(by_name["ladder"].log)
    c_int, leakage = figures.require(figures.read_values(by_name["cint"].log), ["c_int", "leakage"], "the C_int run")
    if not 0.3e-12 < c_int < 3e-12:
        raise figures.FigureError(f"C_int of {c_int:g} F is implausible")
    delay_runs = [(current, figures.read_values(by_name[f"delay_{current * 1e12:g}p"].log))
                  for current in DELAY_CURRENTS]
    slopes, delays, row_delay = figures.delay_table(delay_runs, c_int, leakage)
    grant = figures.read_values(by_name[f"delay_{GRANT_CURRENT * 1e12:g}p"].log)
    t_ack, t_col = figures.require(grant, ["t_ack", "t_col"], "the grant run")
    col_delay = t_col - t_ack
    if col_delay <= 0:
        raise figures.FigureError("the column request came before its grant")

    params_path = folder / "column_model.params"
    params_path.write_text(figures.parameter_text(
        vdd, c_int, leakage, lines, slopes, delays, row_delay, col_delay,
        comment=f"model bench at {corner}, {vdd:g} V and {vdd_periph:g} V"))
    fit = {"c_int": c_int, "leakage": leakage, "lines": lines, "slopes": slopes, "delays": delays,
           "row_delay": row_delay, "col_delay": col_delay}
    return params_path, fit, by_name


# ---------------------------------------------------------------- model runs

def column_ctrl_has_trim():
    return re.search(r"\btrim_start\b", (ROOT / "rtl" / "column_ctrl.sv").read_text()) is not None


def run_model(folder, params_path, frames, fuse_code=None):
    """Compiles the model bench once and runs one frame per entry of frames,
    at fuse_code if given (the bench's default is 8)."""
    binary = folder / "model_frame.vvp"
    command = ["iverilog", "-g2012", "-o", str(binary), f'-DMODEL_PARAMS="{params_path}"']
    if column_ctrl_has_trim():
        command.append("-DCOLUMN_CTRL_TRIM")
    command += [str(ROOT / "model" / "column_model.sv"), str(ROOT / "rtl" / "column_ctrl.sv"),
                str(ROOT / "benches" / "model_frame_tb.sv")]
    compiled = subprocess.run(command, capture_output=True, text=True)
    if compiled.returncode != 0 or not binary.is_file():
        raise figures.FigureError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")

    results = {}
    for name, currents in frames.items():
        current_file = folder / f"currents_{name}.txt"
        current_file.write_text("".join(f"{current:.6e}\n" for current in currents))
        command = ["vvp", "-n", str(binary), f"+currents={current_file}"]
        if fuse_code is not None:
            command.append(f"+fuse_code={fuse_code}")
        with open(folder / f"model_{name}.log", "w") as log:
            process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
        text = (folder / f"model_{name}.log").read_text()
        if os.waitstatus_to_exitcode(status) != 0 or "FATAL" in text.upper():
            raise figures.FigureError(f"the model's {name} frame failed, see {folder / f'model_{name}.log'}")
        results[name] = (figures.read_frame(text), usage.ru_utime)
    return results


# ---------------------------------------------------------------- main

def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not folder.is_dir() or not header or not netlist:
        raise figures.FigureError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    vdd, vdd_periph = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDD_PERIPH"])

    # blocks
    params_path, fit, by_name = fit_model(folder, header, netlist, vdd, vdd_periph, corner)
    reference = figures.read_values(by_name["reference"].log)
    t_reset, t_row = figures.require(reference, ["t_reset", "t_row"], "the reference run")

    # model
    column_currents = figures.read_currents((ROOT / "benches" / "column.sp").read_text())
    frames = {"agreement": [REFERENCE_CURRENT] * figures.ROWS,
              "order": figures.shuffled(figures.log_currents(5e-12, 5e-9)),
              "frame": column_currents}
    results = run_model(folder, params_path, frames)
    (agreement_tint, _, _), _ = results["agreement"]
    if 0 not in agreement_tint:
        raise figures.FigureError("row 0 of the model never requested at 500 pA")
    (_, order_events, _), _ = results["order"]
    (_, _, frame_done), frame_cpu = results["frame"]
    if not frame_done:
        raise figures.FigureError("the model's column frame did not end")

    block_cpu = sum(run.cpu_s for run in by_name.values() if run.name != "reference")
    result = figures.check_finite({
        "tint_error_pct": figures.tint_error_pct(agreement_tint[0], t_row - t_reset),
        "order_errors": figures.order_errors(frames["order"], order_events),
        "frame_cpu_s": frame_cpu,
        "reference_cpu_s": by_name["reference"].cpu_s,
        "blocks_cpu_s": block_cpu,
        "tint_model_us": agreement_tint[0] * 1e6,
        "tint_transistor_us": (t_row - t_reset) * 1e6,
        "c_int_ff": fit["c_int"] * 1e15,
        "leakage_pa": fit["leakage"] * 1e12,
        "vth_code8_mv": fit["lines"][8] * 1e3,
        "row_delay_us": fit["row_delay"] * 1e6,
        "col_delay_us": fit["col_delay"] * 1e6,
        "vsp_mv": reference.get("v_vsp", float("nan")) * 1e3,
    })
    for point, delay in enumerate(fit["delays"]):
        result[f"comparator_delay{point}_us"] = delay * 1e6
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (figures.FigureError, KeyError, ValueError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        sys.exit(1)
