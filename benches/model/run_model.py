"""pirbb model bench"""

import argparse
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(HERE))

import modelfit  # noqa: E402
import stepmeasure  # noqa: E402

MODEL_SOURCES = (ROOT / "model" / "pirbb.sv", ROOT / "model" / "pirbb_step_tb.sv")
STEP_TESTBENCH = "pirbb_step_tb"
STEP_PS = 5.0
DISTORTION_TONE_HZ = 2e6
SIMULATOR_GAIN_AGREEMENT_DB = 0.01
SIMULATOR_BANDWIDTH_AGREEMENT_PCT = 0.1
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)", re.M)


class BenchError(Exception):
    """A step of the model bench could not be done."""


def require_tools(tools):
    """Stop with the names of the tools that are not installed."""
    missing = [tool for tool in tools if shutil.which(tool) is None]
    if missing:
        raise BenchError(f"not installed: {', '.join(missing)}")


def top_subcircuit():
    """The pirbb subcircuit of the top level, without the includes of its leaves."""
    text = (ROOT / "cells" / "pirbb.spice").read_text()
    match = re.search(r"^\.subckt pirbb .*?^\.ends pirbb\s*$", text, re.M | re.S)
    if not match:
        raise BenchError("cells/pirbb.spice holds no pirbb subcircuit")
    return match.group(0) + "\n"


def stage_deck(name, folder, header, netlist, source=None):
    """Copy a deck into the run folder with this run's includes.

    The transistor reference and the third harmonic are the ac and hd3 benches
    themselves, with the top level's include turned into signoff's netlist and
    the pirbb subcircuit.
    """
    text = (source or HERE / name).read_text()
    replacements = {
        ".include header.spice": f".include {header}",
        ".include cells.spice": f".include {netlist}",
        ".include ../cells/pirbb.spice": f".include {header}\n.include {netlist}\n.include pirbb_top.spice",
        ".include ac_measure.inc": f".include {ROOT / 'benches' / 'ac_measure.inc'}",
        ".include hd3_measure.inc": f".include {ROOT / 'benches' / 'hd3_measure.inc'}",
    }
    for old, new in replacements.items():
        text = text.replace(old, new)
    if re.search(r"(?m)^\.include \.\./", text):
        raise BenchError(f"{name} still includes a file of the tree's cells")
    (folder / name).write_text(text)


def run_ngspice(name, folder):
    """Run one deck in the run folder and return its log."""
    print(f"model: simulating {name}", flush=True)
    log = folder / (pathlib.Path(name).stem + ".log")
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                              env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    text = log.read_text()
    if done.returncode != 0 or re.search(r"(?m)^\s*Error\b", text) or "simulation(s) aborted" in text:
        raise BenchError(f"ngspice failed on {name}, see {log}")
    return text


def printed(text, names, source):
    """Figures printed as 'name = number' in a log."""
    found = {}
    for key, value in FIGURE.findall(text):
        try:
            found[key.lower()] = float(value)
        except ValueError:
            continue
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise BenchError(f"{source} printed no {', '.join(missing)}")
    return found


def block_parameters(folder, source_ohms):
    """Simulate the blocks at this corner and derive every model parameter."""
    params = {}

    # feedback network
    text = run_ngspice("fbnet.sp", folder)
    frequency, (input_leg, feedback_leg, admittance) = modelfit.read_table(folder / "fbnet.txt", 3)
    params["input_ohms"], params["feedback_ohms"], fbnet_farads = modelfit.fbnet_values(
        frequency, input_leg, feedback_leg, admittance)

    # core open loop into its real load
    run_ngspice("openloop.sp", folder)
    frequency, (core, feedback, core_admittance) = modelfit.read_table(folder / "openloop.txt", 3)
    params.update(modelfit.fit_core(frequency, core))
    crossing = modelfit.loop_crossing(frequency, core, feedback)
    core_farads = modelfit.input_farads(frequency, core_admittance, crossing)
    params["sum_farads"] = fbnet_farads + core_farads
    params["loop_crossing_hz"] = crossing
    params["core_input_farads"] = core_farads

    # clipping levels
    run_ngspice("clip.sp", folder)
    drive, (output,) = modelfit.read_table(folder / "clip.txt", 1, complex_values=False)
    params["clip_high_v"], params["clip_low_v"] = modelfit.clip_levels(drive, output)

    # cubic from the third harmonic at 2 MHz
    text = run_ngspice("distortion.sp", folder)
    found = printed(text, ("c1_int", "s1_int", "c3_int", "s3_int", "hd3_dbc"), "distortion.sp")
    first = found["s1_int"] + 1j * found["c1_int"]
    third = found["s3_int"] + 1j * found["c3_int"]
    loop = modelfit.loop_gain(params, 3 * DISTORTION_TONE_HZ, source_ohms)
    params["cubic_per_v2"], params["cubic_phase_deg"] = modelfit.cubic_from_harmonics(
        first * 2 / 1e-6, third * 2 / 1e-6, loop)
    params["transistor_hd3_dbc"] = found["hd3_dbc"]
    return params


def build_testbench(simulator, work, parameters):
    """Compile the step testbench in one simulator and return the command that runs it."""
    work.mkdir(parents=True, exist_ok=True)
    sources = [str(path) for path in MODEL_SOURCES]
    settings = [f"{name}={value}" for name, value in parameters.items()]
    if simulator == "icarus":
        command = ["iverilog", "-g2012", *[f"-P{STEP_TESTBENCH}.{setting}" for setting in settings],
                   "-s", STEP_TESTBENCH, "-o", "step.vvp", *sources]
        run = ["vvp", "-n", str(work / "step.vvp")]
    elif simulator == "verilator":
        command = ["verilator", "--binary", "--timing", "-O2", "-Wno-fatal", "--build-jobs", "1",
                   *[f"-G{setting}" for setting in settings], "--top-module", STEP_TESTBENCH,
                   "-Mdir", "obj", "-o", "step_tb", *sources]
        run = [str(work / "obj" / "step_tb")]
    else:
        raise BenchError(f"unknown simulator {simulator}")
    print(f"model: building the step testbench in {simulator}", flush=True)
    log = work / "build.log"
    with open(log, "w") as handle:
        handle.write("$ " + " ".join(command) + "\n")
        handle.flush()
        done = subprocess.run(command, cwd=work, stdout=handle, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise BenchError(f"{simulator} could not build the testbench (exit {done.returncode}), see {log}")
    return run


def run_testbench(simulator, run, work):
    """Run a built testbench in a folder that holds pirbb_params.txt and measure its step."""
    print(f"model: running the step testbench in {simulator}", flush=True)
    log = work / "run.log"
    (work / "step.txt").unlink(missing_ok=True)
    with open(log, "w") as handle:
        done = subprocess.run(run, cwd=work, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text()
    if done.returncode != 0 or re.search(r"FATAL|%Fatal|%Error", text):
        message = next((line for line in text.splitlines() if re.search(r"pirbb:", line)), f"exit {done.returncode}")
        raise BenchError(f"{simulator} stopped: {message.strip()} (see {log})")
    try:
        record = stepmeasure.read_step(work / "step.txt")
    except stepmeasure.StepError as error:
        raise BenchError(f"{simulator}: {error}") from None
    return stepmeasure.gain_and_bandwidth(stepmeasure.StepResponse(*record))


def run_simulator(simulator, folder):
    """Build and run the step testbench in one simulator on this folder's parameters."""
    work = folder / simulator
    run = build_testbench(simulator, work, {"STEP_PS": STEP_PS})
    shutil.copy(folder / "pirbb_params.txt", work / "pirbb_params.txt")
    return run_testbench(simulator, run, work)


def compare_simulators(results):
    """Gain and bandwidth that both simulators agree on, or a failure."""
    (gain_a, bandwidth_a), (gain_b, bandwidth_b) = results["icarus"], results["verilator"]
    if abs(gain_a - gain_b) > SIMULATOR_GAIN_AGREEMENT_DB:
        raise BenchError(f"Icarus and Verilator disagree on the gain: {gain_a:.4f} and {gain_b:.4f} dB")
    if stepmeasure.bandwidth_error_pct(bandwidth_a, bandwidth_b) > SIMULATOR_BANDWIDTH_AGREEMENT_PCT:
        raise BenchError(f"Icarus and Verilator disagree on the bandwidth: "
                         f"{bandwidth_a / 1e6:.3f} and {bandwidth_b / 1e6:.3f} MHz")
    return gain_a, bandwidth_a


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args()
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_RSRC"):
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set: run the bench through signoff")
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    source_ohms = float(os.environ["SIGNOFF_RSRC"])
    require_tools(("ngspice", "iverilog", "vvp", "verilator"))

    # set up the run folder
    pdk = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    osdi = sorted(pdk.glob("*.osdi"))
    if not osdi:
        raise BenchError(f"no OSDI models in {pdk}")
    (folder / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi {path}\n" for path in osdi))
    (folder / "pirbb_top.spice").write_text(top_subcircuit())
    for deck in ("fbnet.sp", "openloop.sp", "clip.sp"):
        stage_deck(deck, folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    for deck, bench in (("distortion.sp", "hd3.sp"), ("closedloop.sp", "ac.sp")):
        stage_deck(deck, folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], ROOT / "benches" / bench)

    # fit the model and write its parameters
    params = block_parameters(folder, source_ohms)
    modelfit.write_parameters(folder / "pirbb_params.txt", params, [
        f"pirbb model parameters at {corner}, from the block simulations of this folder",
        f"written by benches/model/run_model.py",
    ])

    # transistor reference at the same corner
    text = run_ngspice("closedloop.sp", folder)
    reference = printed(text, ("gain_db", "bw_mhz"), "closedloop.sp")

    # the model in both simulators
    results = {simulator: run_simulator(simulator, folder) for simulator in ("icarus", "verilator")}
    gain, bandwidth = compare_simulators(results)
    predicted = modelfit.closed_loop(params, np.array([1e6]), source_ohms)

    figures = {
        "gain_db": gain,
        "bw_mhz": bandwidth / 1e6,
        "bw_error_pct": stepmeasure.bandwidth_error_pct(bandwidth / 1e6, reference["bw_mhz"]),
        "transistor_gain_db": reference["gain_db"],
        "transistor_bw_mhz": reference["bw_mhz"],
        "icarus_gain_db": results["icarus"][0],
        "icarus_bw_mhz": results["icarus"][1] / 1e6,
        "verilator_gain_db": results["verilator"][0],
        "verilator_bw_mhz": results["verilator"][1] / 1e6,
        "formula_gain_db": 20 * math.log10(abs(predicted[0])),
        "step_ps": STEP_PS,
        "source_ohms": source_ohms,
        "fit_error_pct": params["fit_error_pct"],
        "core_gain_db": 20 * math.log10(params["core_gain"]),
        "dominant_pole_mhz": params["dominant_pole_hz"] / 1e6,
        "output_pole_mhz": params["output_pole_hz"] / 1e6,
        "zero_mhz": params["zero_hz"] / 1e6,
        "third_pole_mhz": params["third_pole_hz"] / 1e6,
        "feedthrough_zero_mhz": params["feedthrough_zero_hz"] / 1e6,
        "input_ohms": params["input_ohms"],
        "feedback_ohms": params["feedback_ohms"],
        "sum_ff": params["sum_farads"] * 1e15,
        "loop_crossing_mhz": params["loop_crossing_hz"] / 1e6,
        "clip_high_v": params["clip_high_v"],
        "clip_low_v": params["clip_low_v"],
        "cubic_per_v2": params["cubic_per_v2"],
        "cubic_phase_deg": params["cubic_phase_deg"],
        "transistor_hd3_dbc": params["transistor_hd3_dbc"],
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, modelfit.ModelError, stepmeasure.StepError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
