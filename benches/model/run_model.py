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
INPUT_AGREEMENT_PCT = 0.1
GSEL_LEVEL = {"12db": 0, "18db": 1}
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


def stage_deck(name, folder, header, netlist, top, gsel_level, source=None):
    """Copy a deck into a run folder with this run's includes and gain setting.

    The transistor reference and the third harmonic are the ac and hd3 benches
    themselves, with the top level's include turned into signoff's netlist and
    the pirbb subcircuit. The 18 dB copy ends with the same gsel_level line that
    signoff appends to a row run at 18 dB.
    """
    text = (source or HERE / name).read_text()
    gsel = ROOT / "benches" / "gsel.inc"
    replacements = {
        ".include header.spice": f".include {header}",
        ".include cells.spice": f".include {netlist}",
        ".include ../cells/pirbb.spice": f".include {header}\n.include {netlist}\n.include {top}",
        ".include pirbb_top.spice": f".include {top}",
        ".include ../gsel.inc": f".include {gsel}",
        ".include gsel.inc": f".include {gsel}",
        ".include ac_measure.inc": f".include {ROOT / 'benches' / 'ac_measure.inc'}",
        ".include hd3_measure.inc": f".include {ROOT / 'benches' / 'hd3_measure.inc'}",
    }
    for old, new in replacements.items():
        text = text.replace(old, new)
    if re.search(r"(?m)^\.include \.\./", text):
        raise BenchError(f"{name} still includes a file of the tree's cells")
    if f".include {gsel}" not in text:
        raise BenchError(f"{name} does not include benches/gsel.inc, so its gain setting is unknown")
    if re.search(r"(?m)^\.end\s*$", text):
        raise BenchError(f"{name} ends with .end, which would hide the gain setting")
    text = text.rstrip("\n") + "\n"
    if gsel_level:
        text += f".param gsel_level={gsel_level}\n"
    (folder / name).write_text(text)


def run_ngspice(name, folder):
    """Run one deck in its run folder and return its log."""
    print(f"model: simulating {name} in {folder.name}", flush=True)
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


def setting_parameters(folder, setting):
    """Feedback network and core open loop at one gain setting, under that setting's names."""
    params = {}

    # feedback network
    run_ngspice("fbnet.sp", folder)
    frequency, (input_leg, feedback_leg, admittance) = modelfit.read_table(folder / "fbnet.txt", 3)
    input_ohms, params[f"feedback_ohms_{setting}"], fbnet_farads = modelfit.fbnet_values(
        frequency, input_leg, feedback_leg, admittance)

    # core open loop into this setting's load
    run_ngspice("openloop.sp", folder)
    frequency, (core, feedback, core_admittance) = modelfit.read_table(folder / "openloop.txt", 3)
    params.update({f"{name}_{setting}": value for name, value in modelfit.fit_core(frequency, core).items()})
    crossing = modelfit.loop_crossing(frequency, core, feedback)
    core_farads = modelfit.input_farads(frequency, core_admittance, crossing)
    params[f"sum_farads_{setting}"] = fbnet_farads + core_farads
    params[f"loop_crossing_hz_{setting}"] = crossing
    params[f"core_input_farads_{setting}"] = core_farads
    return input_ohms, params


def common_input(inputs):
    """The input leg, which must not change with the gain setting."""
    low, high = min(inputs.values()), max(inputs.values())
    if 100 * (high - low) / low > INPUT_AGREEMENT_PCT:
        found = ", ".join(f"{value:.2f} Ohm at {setting}" for setting, value in inputs.items())
        raise BenchError(f"the input leg changes with the gain setting: {found}")
    return inputs[modelfit.SETTINGS[0]]


def block_parameters(folder, source_ohms):
    """Simulate the blocks at this corner at both gain settings and derive every model parameter."""
    params, inputs = {}, {}

    # feedback network and core at each setting
    for setting in modelfit.SETTINGS:
        inputs[setting], found = setting_parameters(folder / setting, setting)
        params.update(found)
    params["input_ohms"] = common_input(inputs)

    # clipping levels at 12 dB
    low_gain = folder / modelfit.SETTINGS[0]
    run_ngspice("clip.sp", low_gain)
    drive, (output,) = modelfit.read_table(low_gain / "clip.txt", 1, complex_values=False)
    params["clip_high_v"], params["clip_low_v"] = modelfit.clip_levels(drive, output)

    # cubic from the third harmonic at 2 MHz and 12 dB
    text = run_ngspice("distortion.sp", low_gain)
    found = printed(text, ("c1_int", "s1_int", "c3_int", "s3_int", "hd3_dbc"), "distortion.sp")
    first = found["s1_int"] + 1j * found["c1_int"]
    third = found["s3_int"] + 1j * found["c3_int"]
    loop = modelfit.loop_gain(modelfit.at_setting(params, modelfit.SETTINGS[0]), 3 * DISTORTION_TONE_HZ, source_ohms)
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


def simulate_step(simulator, run, work, gsel, flip_ns=None):
    """Run a built testbench at one gsel level in a folder that holds pirbb_params.txt, and return its record.

    flip_ns, when given, inverts gsel that long after the start of the run.
    """
    print(f"model: running the step testbench in {simulator} at gsel {gsel}"
          + (f", inverted at {flip_ns:g} ns" if flip_ns is not None else ""), flush=True)
    log = work / "run.log"
    (work / "step.txt").unlink(missing_ok=True)
    command = [*run, f"+gsel={gsel}"] + ([f"+flip_ns={flip_ns}"] if flip_ns is not None else [])
    with open(log, "w") as handle:
        done = subprocess.run(command, cwd=work, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text()
    if done.returncode != 0 or re.search(r"FATAL|%Fatal|%Error", text):
        message = next((line for line in text.splitlines() if re.search(r"\bpirbb(_step_tb)?: ", line)),
                       f"exit {done.returncode}")
        raise BenchError(f"{simulator} stopped: {message.strip()} (see {log})")
    try:
        return stepmeasure.read_step(work / "step.txt")
    except stepmeasure.StepError as error:
        raise BenchError(f"{simulator}: {error}") from None


def run_testbench(simulator, run, work, gsel):
    """Gain and bandwidth of the model's step at one gsel level."""
    return stepmeasure.gain_and_bandwidth(stepmeasure.StepResponse(*simulate_step(simulator, run, work, gsel)))


def run_simulator(simulator, folder):
    """Build the step testbench in one simulator and run it at each gain setting on this folder's parameters."""
    run = build_testbench(simulator, folder / simulator, {"STEP_PS": STEP_PS})
    results = {}
    for setting, level in GSEL_LEVEL.items():
        work = folder / simulator / setting
        work.mkdir(parents=True, exist_ok=True)
        shutil.copy(folder / "pirbb_params.txt", work / "pirbb_params.txt")
        results[setting] = run_testbench(simulator, run, work, level)
    return results


def compare_simulators(results, setting=None):
    """Gain and bandwidth that both simulators agree on, or a failure."""
    (gain_a, bandwidth_a), (gain_b, bandwidth_b) = results["icarus"], results["verilator"]
    where = f" at {setting}" if setting else ""
    if abs(gain_a - gain_b) > SIMULATOR_GAIN_AGREEMENT_DB:
        raise BenchError(f"Icarus and Verilator disagree on the gain{where}: {gain_a:.4f} and {gain_b:.4f} dB")
    if stepmeasure.bandwidth_error_pct(bandwidth_a, bandwidth_b) > SIMULATOR_BANDWIDTH_AGREEMENT_PCT:
        raise BenchError(f"Icarus and Verilator disagree on the bandwidth{where}: "
                         f"{bandwidth_a / 1e6:.3f} and {bandwidth_b / 1e6:.3f} MHz")
    return gain_a, bandwidth_a


def figure_name(name, setting):
    """A figure's printed name: plain at 12 dB, and with 18 before the unit at 18 dB (gain18_db)."""
    if setting == modelfit.SETTINGS[0]:
        return name
    stem, unit = name.rsplit("_", 1)
    return f"{stem}{setting[:-2]}_{unit}"


def setting_figures(params, setting, results, reference, source_ohms):
    """The figures of one gain setting under that setting's names."""
    gain, bandwidth = compare_simulators({simulator: found[setting] for simulator, found in results.items()}, setting)
    flat = modelfit.at_setting(params, setting)
    predicted = modelfit.closed_loop(flat, np.array([1e6]), source_ohms)
    figures = {
        "gain_db": gain,
        "bw_mhz": bandwidth / 1e6,
        "bw_error_pct": stepmeasure.bandwidth_error_pct(bandwidth / 1e6, reference["bw_mhz"]),
        "transistor_gain_db": reference["gain_db"],
        "transistor_bw_mhz": reference["bw_mhz"],
        "icarus_gain_db": results["icarus"][setting][0],
        "icarus_bw_mhz": results["icarus"][setting][1] / 1e6,
        "verilator_gain_db": results["verilator"][setting][0],
        "verilator_bw_mhz": results["verilator"][setting][1] / 1e6,
        "formula_gain_db": 20 * math.log10(abs(predicted[0])),
        "fit_error_pct": params[f"fit_error_pct_{setting}"],
        "core_gain_db": 20 * math.log10(flat["core_gain"]),
        "dominant_pole_mhz": flat["dominant_pole_hz"] / 1e6,
        "output_pole_mhz": flat["output_pole_hz"] / 1e6,
        "zero_mhz": flat["zero_hz"] / 1e6,
        "third_pole_mhz": flat["third_pole_hz"] / 1e6,
        "feedthrough_zero_mhz": flat["feedthrough_zero_hz"] / 1e6,
        "feedback_ohms": flat["feedback_ohms"],
        "sum_ff": flat["sum_farads"] * 1e15,
        "loop_crossing_mhz": params[f"loop_crossing_hz_{setting}"] / 1e6,
    }
    return {figure_name(name, setting): value for name, value in figures.items()}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args()
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_RSRC"):
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set: run the bench through signoff")

    # The bench runs both settings itself, so a row that sets gsel_level would
    # only mislabel its figures.
    if float(os.environ.get("SIGNOFF_GSEL_LEVEL") or 0) != 0:
        raise BenchError("the model bench fits both gain settings in one run: its rows must not set gsel_level")
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    source_ohms = float(os.environ["SIGNOFF_RSRC"])
    require_tools(("ngspice", "iverilog", "vvp", "verilator"))

    # set up a run folder for each setting
    pdk = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    osdi = sorted(pdk.glob("*.osdi"))
    if not osdi:
        raise BenchError(f"no OSDI models in {pdk}")
    top = folder / "pirbb_top.spice"
    top.write_text(top_subcircuit())
    decks = {"12db": ("fbnet.sp", "openloop.sp", "clip.sp", "distortion.sp", "closedloop.sp"),
             "18db": ("fbnet.sp", "openloop.sp", "closedloop.sp")}
    benches = {"distortion.sp": ROOT / "benches" / "hd3.sp", "closedloop.sp": ROOT / "benches" / "ac.sp"}
    for setting, names in decks.items():
        work = folder / setting
        work.mkdir(exist_ok=True)
        (work / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi {path}\n" for path in osdi))
        for deck in names:
            stage_deck(deck, work, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], top,
                       GSEL_LEVEL[setting], benches.get(deck))

    # fit the model and write its parameters
    params = block_parameters(folder, source_ohms)
    modelfit.write_parameters(folder / "pirbb_params.txt", params, [
        f"pirbb model parameters at {corner}, from the block simulations of this folder",
        f"written by benches/model/run_model.py",
    ])

    # transistor reference at the same corner and settings
    reference = {}
    for setting in modelfit.SETTINGS:
        text = run_ngspice("closedloop.sp", folder / setting)
        reference[setting] = printed(text, ("gain_db", "bw_mhz"), f"{setting}/closedloop.sp")

    # the model in both simulators
    results = {simulator: run_simulator(simulator, folder) for simulator in ("icarus", "verilator")}

    figures = {}
    for setting in modelfit.SETTINGS:
        figures.update(setting_figures(params, setting, results, reference[setting], source_ohms))
    figures.update({
        "step_ps": STEP_PS,
        "source_ohms": source_ohms,
        "input_ohms": params["input_ohms"],
        "clip_high_v": params["clip_high_v"],
        "clip_low_v": params["clip_low_v"],
        "cubic_per_v2": params["cubic_per_v2"],
        "cubic_phase_deg": params["cubic_phase_deg"],
        "transistor_hd3_dbc": params["transistor_hd3_dbc"],
    })
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, modelfit.ModelError, stepmeasure.StepError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
