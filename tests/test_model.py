import math
import os
import pathlib
import shutil
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches" / "model"))

import modelfit  # noqa: E402
import run_model  # noqa: E402
import stepmeasure  # noqa: E402

# A core of one pole, 1000 V/V and 100 kHz, in a loop of beta 0.2 with no
# source resistance, closes at 100 kHz (1 + 200) = 20.1 MHz and 0.8 * 1000 / 201.
FIRST_ORDER = {
    "input_ohms": 1000.0,
    "feedback_ohms": 4000.0,
    "sum_farads": 0.0,
    "core_gain": 1000.0,
    "dominant_pole_hz": 1e5,
    "output_pole_hz": 1e9,
    "zero_hz": 1e9,
    "third_pole_hz": 1e15,
    "feedthrough_zero_hz": 1e15,
    "cubic_per_v2": 0.0,
    "clip_high_v": 10.0,
    "clip_low_v": -10.0,
}
FIRST_ORDER_BANDWIDTH_HZ = 1e5 * 201
FIRST_ORDER_GAIN_DB = 20 * math.log10(800 / 201)

# Core figures of the size that the transistors give at the typical corner
TYPICAL_CORE = {
    "input_ohms": 1004.0,
    "feedback_ohms": 4017.0,
    "sum_farads": 0.57e-12,
    "core_gain": 268.0,
    "dominant_pole_hz": 1.04e6,
    "output_pole_hz": 2.9e8,
    "zero_hz": 1.88e8,
    "third_pole_hz": 2.9e8,
    "feedthrough_zero_hz": 1.14e9,
    "cubic_per_v2": -0.028,
    "clip_high_v": 1.13,
    "clip_low_v": -1.13,
}

SIMULATORS = ("icarus", "verilator")


def write_params(folder, params, skip=(), extra_lines=()):
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["# test parameters"]
    lines += [f"{name} {value!r}" for name, value in params.items() if name not in skip]
    lines += list(extra_lines)
    (folder / "pirbb_params.txt").write_text("\n".join(lines) + "\n")
    return folder


@pytest.fixture(scope="session")
def testbenches(tmp_path_factory):
    """The step testbench built once in each simulator, with and without a source resistance."""
    built = {}
    for simulator in SIMULATORS:
        for source in (0.0, 50.0):
            work = tmp_path_factory.mktemp(f"{simulator}_{int(source)}")
            print(f"building the step testbench in {simulator}, source {source:g} Ohm")
            built[simulator, source] = run_model.build_testbench(
                simulator, work, {"STEP_PS": run_model.STEP_PS, "SOURCE_OHMS": source})
    return built


def synthetic_step(pole_hz, gain, length_s=1e-6, step_s=5e-12, edge_s=100e-12):
    time = np.arange(0, length_s, step_s)
    start = 10e-9
    ramp = np.clip((time - start) / edge_s, 0, 1)
    tau = 1 / (2 * math.pi * pole_hz)
    # response of one pole to a linear ramp, then to the held level
    def ramp_response(t):
        t = np.maximum(t, 0)
        return (t - tau * (1 - np.exp(-t / tau))) / edge_s
    output = gain * (ramp_response(time - start) - ramp_response(time - start - edge_s))
    return time, ramp, output


# step measurement

@pytest.mark.parametrize("pole_hz", [20e6, 40e6])
def test_measurement_finds_a_known_pole(pole_hz):
    print(f"measuring a synthetic first-order step of {pole_hz / 1e6:g} MHz")
    gain_db, bandwidth = stepmeasure.gain_and_bandwidth(stepmeasure.StepResponse(*synthetic_step(pole_hz, 4.0)))
    assert bandwidth == pytest.approx(pole_hz, rel=0.005)
    expected = 20 * math.log10(4 / math.hypot(1, 1e6 / pole_hz))
    assert gain_db == pytest.approx(expected, abs=0.01)


def test_measurement_sees_the_sign_of_neither_edge():
    print("measuring a falling step against a rising one")
    time, ramp, output = synthetic_step(30e6, 4.0)
    rising = stepmeasure.gain_and_bandwidth(stepmeasure.StepResponse(time, ramp, output))
    falling = stepmeasure.gain_and_bandwidth(stepmeasure.StepResponse(time, -ramp, -output))
    assert rising == pytest.approx(falling, rel=1e-9)


def test_unsettled_record_fails():
    print("measuring a record cut before the output settles")
    time, ramp, output = synthetic_step(0.1e6, 4.0)
    with pytest.raises(stepmeasure.StepError, match="settled"):
        stepmeasure.StepResponse(time, ramp, output)


@pytest.mark.parametrize("text", ["", "# time_s input_v output_v\n", "0 0 0\n" * 50 + "0 0 zero\n"])
def test_empty_or_garbled_record_fails(tmp_path, text):
    print(f"reading a step record of {len(text)} characters")
    path = tmp_path / "step.txt"
    path.write_text(text)
    with pytest.raises(stepmeasure.StepError):
        stepmeasure.read_step(path)


def test_missing_record_fails(tmp_path):
    print("reading a step record that was never written")
    with pytest.raises(stepmeasure.StepError, match="no such file"):
        stepmeasure.read_step(tmp_path / "step.txt")


@pytest.mark.parametrize("model, transistor", [(110.0, 100.0), (90.0, 100.0)])
def test_bandwidth_error_either_side(model, transistor):
    print(f"bandwidth error of {model:g} against {transistor:g}")
    assert stepmeasure.bandwidth_error_pct(model, transistor) == pytest.approx(10.0)


# the model in both simulators

@pytest.mark.parametrize("simulator", SIMULATORS)
def test_first_order_model_closes_at_its_known_pole(testbenches, tmp_path, simulator):
    print(f"running the first-order model in {simulator}")
    gain_db, bandwidth = run_model.run_testbench(simulator, testbenches[simulator, 0.0],
                                                 write_params(tmp_path, FIRST_ORDER))
    assert bandwidth == pytest.approx(FIRST_ORDER_BANDWIDTH_HZ, rel=0.005)
    assert gain_db == pytest.approx(FIRST_ORDER_GAIN_DB - 10 * math.log10(1 + (1e6 / FIRST_ORDER_BANDWIDTH_HZ) ** 2),
                                    abs=0.01)


def test_doubled_pole_doubles_the_bandwidth(testbenches, tmp_path):
    print("running the first-order model with its pole doubled")
    params = dict(FIRST_ORDER, dominant_pole_hz=2e5)
    _, bandwidth = run_model.run_testbench("icarus", testbenches["icarus", 0.0], write_params(tmp_path, params))
    assert bandwidth == pytest.approx(2 * FIRST_ORDER_BANDWIDTH_HZ, rel=0.005)


@pytest.mark.parametrize("simulator", SIMULATORS)
def test_model_matches_its_own_formula(testbenches, tmp_path, simulator):
    print(f"running the typical-corner model in {simulator} against the closed-loop formula")
    gain_db, bandwidth = run_model.run_testbench(simulator, testbenches[simulator, 50.0],
                                                 write_params(tmp_path, TYPICAL_CORE))
    frequency = np.logspace(6, 9, 3001)
    response = 20 * np.log10(np.abs(modelfit.closed_loop(TYPICAL_CORE, frequency, 50.0)))
    reference = 20 * math.log10(abs(modelfit.closed_loop(TYPICAL_CORE, np.array([1e4]), 50.0)[0]))
    expected = frequency[np.nonzero(response < reference - 3)[0][0]]
    assert bandwidth == pytest.approx(expected, rel=0.01)
    assert gain_db == pytest.approx(response[0], abs=0.01)


@pytest.mark.parametrize("simulator", SIMULATORS)
@pytest.mark.parametrize("case, expected", [
    ("missing", "cannot open"),
    ("garbled", "is not 'name value'"),
    ("trailing", "is not 'name value'"),
    ("unknown", "unknown parameter"),
    ("incomplete", "lacks parameters"),
    ("out_of_range", "out of range"),
])
def test_bad_parameter_file_stops_the_model(testbenches, tmp_path, simulator, case, expected):
    print(f"running {simulator} on a parameter file that is {case}")
    if case == "missing":
        tmp_path.mkdir(exist_ok=True)
    elif case == "garbled":
        write_params(tmp_path, FIRST_ORDER, skip=("core_gain",), extra_lines=["core_gain one thousand"])
    elif case == "trailing":
        write_params(tmp_path, FIRST_ORDER, skip=("core_gain",), extra_lines=["core_gain 1000 V/V"])
    elif case == "unknown":
        write_params(tmp_path, FIRST_ORDER, extra_lines=["slew_rate 1e9"])
    elif case == "incomplete":
        write_params(tmp_path, FIRST_ORDER, skip=("zero_hz",))
    else:
        write_params(tmp_path, dict(FIRST_ORDER, dominant_pole_hz=-1e5))
    with pytest.raises(run_model.BenchError, match=expected):
        run_model.run_testbench(simulator, testbenches[simulator, 0.0], tmp_path)


def test_missing_simulator_fails(monkeypatch):
    print("looking for the simulators on an empty PATH")
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(run_model.BenchError, match="not installed: ngspice, iverilog, vvp, verilator"):
        run_model.require_tools(("ngspice", "iverilog", "vvp", "verilator"))


@pytest.mark.parametrize("order", [("icarus", "verilator"), ("verilator", "icarus")])
def test_simulators_that_disagree_fail(order):
    print(f"comparing unequal results, {order[0]} first")
    results = {order[0]: (11.88, 84.8e6), order[1]: (11.88, 85.8e6)}
    with pytest.raises(run_model.BenchError, match="disagree on the bandwidth"):
        run_model.compare_simulators(results)
    results = {order[0]: (11.88, 84.8e6), order[1]: (11.90, 84.8e6)}
    with pytest.raises(run_model.BenchError, match="disagree on the gain"):
        run_model.compare_simulators(results)


# fits of the block simulations

def test_fit_recovers_a_known_core():
    print("fitting a synthetic core response")
    frequency = np.logspace(3, 10, 281)
    fitted = modelfit.fit_core(frequency, modelfit.core_response(TYPICAL_CORE, frequency))
    assert fitted["fit_error_pct"] < 0.1
    band = np.logspace(4, 9, 501)
    known = modelfit.closed_loop(TYPICAL_CORE, band, 50.0)
    found = modelfit.closed_loop(dict(TYPICAL_CORE, **fitted), band, 50.0)
    assert np.max(np.abs(found / known - 1)) < 0.005


def test_fit_refuses_a_core_that_does_not_invert():
    print("fitting a core of the wrong sign")
    frequency = np.logspace(3, 10, 281)
    with pytest.raises(modelfit.ModelError, match="invert"):
        modelfit.fit_core(frequency, -modelfit.core_response(TYPICAL_CORE, frequency))


@pytest.mark.parametrize("reverse", [False, True])
def test_clip_levels_in_either_sweep_order(reverse):
    print(f"clip levels of a sweep, reversed {reverse}")
    drive = np.linspace(-1, 1, 101)
    output = np.clip(4 * drive, -1.0, 1.2)
    if reverse:
        drive, output = drive[::-1], output[::-1]
    assert modelfit.clip_levels(drive, output) == (1.2, -1.0)


def test_cubic_from_known_harmonics():
    print("recovering a known cubic through a known loop")
    cubic, loop = -0.03, 5.0 - 2.0j
    first = 0.3 * np.exp(0.4j)
    third = -cubic * first ** 3 / (4 * (1 + loop))
    assert modelfit.cubic_from_harmonics(first, third, loop) == pytest.approx((cubic, 0.0), abs=1e-9)
    assert modelfit.cubic_from_harmonics(first, 2 * third, loop)[0] == pytest.approx(2 * cubic, rel=1e-9)
    assert modelfit.cubic_from_harmonics(first, -third, loop)[0] == pytest.approx(-cubic, rel=1e-9)


def test_cubic_keeps_the_magnitude_of_a_turned_harmonic():
    print("recovering a cubic whose harmonic is turned by 40 degrees")
    cubic, loop = -0.03, 5.0 - 2.0j
    first = 0.3 * np.exp(0.4j)
    third = -cubic * first ** 3 / (4 * (1 + loop)) * np.exp(0.7j)
    found, phase = modelfit.cubic_from_harmonics(first, third, loop)
    assert found == pytest.approx(cubic, rel=1e-9)
    assert phase == pytest.approx(math.degrees(0.7), abs=1e-6)


def test_feedback_network_values():
    print("resistances and capacitance of a known feedback network")
    frequency = np.array([1e3, 1e8])
    input_leg = np.array([1000.0, 1000.0], dtype=complex)
    feedback_leg = np.array([4000.0, 4000.0], dtype=complex)
    admittance = 1 / 1000 + 1 / 4000 + 2j * math.pi * frequency * 20e-15
    assert modelfit.fbnet_values(frequency, input_leg, feedback_leg, admittance) == pytest.approx(
        (1000.0, 4000.0, 20e-15))


@pytest.mark.parametrize("text, expected", [
    ("", "too few"),
    ("1e3 1 0 2 0\n1e4 1 0 2 0\n", "expected 6"),
    ("1e3 1 0 x 0 3 0\n", "not a row of numbers"),
])
def test_garbled_block_table_fails(tmp_path, text, expected):
    print(f"reading a block table that should fail with '{expected}'")
    path = tmp_path / "openloop.txt"
    path.write_text(text)
    with pytest.raises(modelfit.ModelError, match=expected):
        modelfit.read_table(path, 2)


def test_parameter_file_needs_every_name(tmp_path):
    print("writing a parameter file with a name missing")
    params = dict(TYPICAL_CORE)
    del params["cubic_per_v2"]
    with pytest.raises(modelfit.ModelError, match="cubic_per_v2"):
        modelfit.write_parameters(tmp_path / "pirbb_params.txt", params, [])
