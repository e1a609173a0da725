"""Multitone intermodulation of the pirbb model"""

import argparse
import math
import pathlib
import shlex
import shutil
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "model"))

import intermod  # noqa: E402
from modelfit import PARAMETERS  # noqa: E402

MULTITONE_PHASE_SEED = 20261225
TONE_COUNT = 16
LOW_MHZ = 1.0
HIGH_MHZ = 25.0
RECORD_US = 200.0
SETTLE_US = 2.0
STEP_PS = 5
SAMPLE_STEPS = 200
OUTPUT_VPPD = 0.6
LEVEL_TOLERANCE = 0.005
MAX_LEVEL_PASSES = 4
SOURCE_OHMS = 50.0
SOURCES = [ROOT / "model" / "pirbb.sv", ROOT / "model" / "pirbb_multitone_tb.sv"]
TOP = "pirbb_multitone_tb"


class RunError(Exception):
    """The run could not give a record to measure."""


def read_parameters(path):
    """The model's parameter file, name and value a line."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RunError(f"the parameter file {path} is missing (make model writes it, or give --params)")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            name, value = words[0], float(words[1])
            if len(words) != 2:
                raise ValueError
        except (IndexError, ValueError):
            raise RunError(f"{path}:{number}: not 'name value': {line[:60]!r}") from None
        values[name] = value
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise RunError(f"{path} lacks {', '.join(missing)}")
    return values


def plan_tones(count, low_mhz, high_mhz, record_us):
    """Tone bins of the record, placed clear of each other's products, and their phases from the named seed."""
    bin_mhz = 1 / record_us
    tones = intermod.place_tones(int(math.ceil(low_mhz / bin_mhz)), int(math.floor(high_mhz / bin_mhz)), count)
    phases = np.random.default_rng(MULTITONE_PHASE_SEED).uniform(0, 2 * math.pi, count)
    return tones, phases


def composite(tones, phases, samples):
    """Sum of unit sines over one record, on the sample grid of the testbench."""
    index = np.arange(samples)
    return sum(np.sin(2 * np.pi * ((tone * index) % samples) / samples + phase) for tone, phase in zip(tones, phases))


def verilator_version():
    if shutil.which("verilator") is None:
        raise RunError("Verilator is not installed (no verilator on PATH)")
    done = subprocess.run(["verilator", "--version"], capture_output=True, text=True)
    words = done.stdout.split()
    if done.returncode != 0 or len(words) < 2:
        raise RunError(f"verilator --version failed: {done.stdout.strip()} {done.stderr.strip()}")
    return f"{words[0]} {words[1]}"


def build(folder, simulator):
    """Verilate the model and its multitone testbench into folder/obj."""
    log = folder / "build.log"
    command = ["verilator", "--binary", "--timing", "-O2", "--build-jobs", "1", "-Mdir", str(folder / "obj"),
               "--top-module", TOP, f"-GSTEP_PS={STEP_PS}.0"] + [str(source) for source in SOURCES]
    print(f"multitone: building the testbench in {simulator}", flush=True)
    with open(log, "w") as stream:
        done = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT)
    binary = folder / "obj" / f"V{TOP}"
    if done.returncode != 0 or not binary.is_file():
        tail = "".join(log.read_text().splitlines(True)[-15:])
        raise RunError(f"Verilator could not build the testbench (see {log}):\n{tail}")
    return binary


def simulate(binary, folder, tones, amplitudes, phases, settle_steps, record_steps):
    """One run of the testbench, and the differential output record it writes."""
    with open(folder / "tones.txt", "w") as stream:
        stream.write("# cycles in the record, source amplitude (V, differential peak), phase (rad)\n")
        for tone, amplitude, phase in zip(tones, amplitudes, phases):
            stream.write(f"{tone} {amplitude:.12e} {phase:.12f}\n")
    output = folder / "multitone.txt"
    output.unlink(missing_ok=True)
    command = [str(binary), f"+settle_steps={settle_steps}", f"+record_steps={record_steps}", f"+sample_steps={SAMPLE_STEPS}"]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RunError(f"the testbench failed (see {folder / 'run.log'}):\n{(done.stdout + done.stderr)[-1500:]}")
    samples = record_steps // SAMPLE_STEPS
    expected = f"pirbb_multitone_tb: wrote {samples} samples to multitone.txt, step {STEP_PS} ps"
    if expected not in done.stdout:
        raise RunError(f"the testbench did not report '{expected}' (see {folder / 'run.log'})")
    try:
        record = intermod.read_record(output)
    except intermod.MeasurementError as problem:
        raise RunError(f"the testbench wrote no usable record: {problem}") from None
    if len(record) != samples:
        raise RunError(f"{output} holds {len(record)} samples, expected {samples}")
    return record


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", required=True, help="the model's parameter file")
    parser.add_argument("--folder", default=str(ROOT / "build" / "multitone"), help="run folder")
    parser.add_argument("--record", help="record file to write")
    parser.add_argument("--command", help="command to name in the record (default: this script's own command line)")
    parser.add_argument("--tone-count", type=int, default=TONE_COUNT)
    parser.add_argument("--low-mhz", type=float, default=LOW_MHZ)
    parser.add_argument("--high-mhz", type=float, default=HIGH_MHZ)
    parser.add_argument("--tones-mhz", help="explicit tones, comma separated, in sine phase like a deck's sources")
    parser.add_argument("--record-us", type=float, default=RECORD_US)
    parser.add_argument("--settle-us", type=float, default=SETTLE_US)
    parser.add_argument("--output-vppd", type=float, default=OUTPUT_VPPD)
    arguments = parser.parse_args(argv)
    command_line = shlex.join(["python3", str(pathlib.Path(sys.argv[0]))] + (sys.argv[1:] if argv is None else argv))

    try:
        parameters = read_parameters(arguments.params)
        simulator = verilator_version()

        # plan the record and the tones
        record_steps = round(arguments.record_us * 1e6 / STEP_PS)
        settle_steps = round(arguments.settle_us * 1e6 / STEP_PS)
        if record_steps % SAMPLE_STEPS != 0:
            raise RunError(f"a record of {arguments.record_us} us is not a whole number of {SAMPLE_STEPS}-step samples")
        samples = record_steps // SAMPLE_STEPS
        if arguments.tones_mhz:
            tones = []
            for text in arguments.tones_mhz.split(","):
                cycles = float(text) * arguments.record_us
                if abs(cycles - round(cycles)) > 1e-9:
                    raise RunError(f"{text} MHz does not fit a whole number of times into {arguments.record_us} us")
                tones.append(int(round(cycles)))
            phases = np.zeros(len(tones))
            seed_name, seed = "none", "none"
        else:
            tones, phases = plan_tones(arguments.tone_count, arguments.low_mhz, arguments.high_mhz, arguments.record_us)
            seed_name, seed = "MULTITONE_PHASE_SEED", MULTITONE_PHASE_SEED
        if not intermod.clean(tones):
            raise RunError("a third-order product of the tones lands on a tone")
        frequencies = [tone / arguments.record_us for tone in tones]
        origin = f"phases from {seed_name} = {seed}" if arguments.tones_mhz is None else "sine phases"
        print(f"multitone: {len(tones)} tones from {frequencies[0]:.4f} to {frequencies[-1]:.4f} MHz, "
              f"record {arguments.record_us:g} us after {arguments.settle_us:g} us, step {STEP_PS} ps, {origin}", flush=True)

        # prepare the run folder
        folder = pathlib.Path(arguments.folder).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(arguments.params, folder / "pirbb_params.txt")
        binary = build(folder, simulator)

        # Level the source until the composite's peak-to-peak differential output
        # is on target, starting from the resistor ratio's gain at 12 dB, where
        # the testbench ties gsel.
        gain = parameters["feedback_ohms_12db"] / (SOURCE_OHMS + parameters["input_ohms"])
        shape = composite(tones, phases, samples)
        scale = arguments.output_vppd / gain / np.ptp(shape)
        for attempt in range(1, MAX_LEVEL_PASSES + 1):
            print(f"multitone: run {attempt}, {scale * 1e3:.4f} mV a tone at the source", flush=True)
            record = simulate(binary, folder, tones, np.full(len(tones), scale), phases, settle_steps, record_steps)
            vppd = np.ptp(record)
            print(f"multitone: output {vppd:.5f} Vppd", flush=True)
            if abs(vppd / arguments.output_vppd - 1) <= LEVEL_TOLERANCE:
                break
            scale *= arguments.output_vppd / vppd
        else:
            raise RunError(f"the output did not reach {arguments.output_vppd} Vppd in {MAX_LEVEL_PASSES} runs")

        result = intermod.measure(record, tones, intermod.BAND_MHZ * arguments.record_us)
    except (RunError, intermod.MeasurementError, ValueError) as problem:
        print(f"multitone: {problem}", file=sys.stderr)
        return 1

    figures = {
        "command": arguments.command or command_line,
        "seed_name": seed_name,
        "seed": seed,
        "tones": len(tones),
        "low_mhz": f"{frequencies[0]:.4f}",
        "high_mhz": f"{frequencies[-1]:.4f}",
        "record_us": f"{arguments.record_us:g}",
        "settle_us": f"{arguments.settle_us:g}",
        "step_ps": STEP_PS,
        "sample_ps": STEP_PS * SAMPLE_STEPS,
        "output_vppd": f"{result['output_vppd']:.4f}",
        "tone_dbv": f"{result['tone_dbv']:.2f}",
        "im3_dbc": f"{result['im3_dbc']:.2f}",
        "im3_mhz": f"{result['im3_bin'] / arguments.record_us:.4f}",
        "im3_total_dbc": f"{result['im3_total_dbc']:.2f}",
        "worst_product_mhz": f"{result['worst_bin'] / arguments.record_us:.4f}",
        "worst_product_dbc": f"{result['worst_dbc']:.2f}",
        "other_dbc": f"{result['other_dbc']:.2f}",
        "simulator": simulator,
        "params": arguments.params,
    }
    figures.update({f"model_{name}": f"{parameters[name]:.6g}" for name in PARAMETERS})
    for key in ("output_vppd", "im3_dbc", "im3_mhz", "im3_total_dbc", "worst_product_mhz", "worst_product_dbc", "other_dbc"):
        print(f"{key} = {figures[key]}")
    products = intermod.product_lines(result, arguments.record_us) if len(tones) <= intermod.LISTED_TONES else []
    if products:
        print("\n".join(products))

    # write the record
    if arguments.record:
        lines = [f"# written by {figures['command']}"] + [f"{key} = {value}" for key, value in figures.items()] + products
        pathlib.Path(arguments.record).write_text("\n".join(lines) + "\n")
        print(f"multitone: wrote {arguments.record}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
