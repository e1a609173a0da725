import math
import os
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches" / "model"))

import modelfit  # noqa: E402
import run_model  # noqa: E402
import stepmeasure  # noqa: E402

SIMULATORS = ("icarus", "verilator")
COMMON = ("input_ohms", "cubic_per_v2", "clip_high_v", "clip_low_v")


def parameter_set(low, high):
    """A parameter file's names and values from the plain figures of the 12 dB and 18 dB settings."""
    params = {name: low[name] for name in COMMON}
    for setting, figures in zip(modelfit.SETTINGS, (low, high)):
        params.update({f"{name}_{setting}": figures[name] for name in modelfit.SETTING_FIGURES})
    return params


# At 12 dB a core of one pole, 1000 V/V and 100 kHz, in a loop of beta 0.2 with
# no source resistance, closes at 100 kHz (1 + 200) = 20.1 MHz and 0.8 * 1000 / 201.
FIRST_ORDER_12DB = {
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

# At 18 dB the string is twice as long, so beta is 1/9, and the core is given
# 2000 V/V and 40 kHz: it closes at 40 kHz (1 + 2000/9) = 8.93 MHz and
# (8/9) 2000 / (1 + 2000/9). Either half taken from the other setting moves
# the bandwidth by at least 20 percent.
FIRST_ORDER_18DB = dict(FIRST_ORDER_12DB, feedback_ohms=8000.0, core_gain=2000.0, dominant_pole_hz=4e4)
FIRST_ORDER_18DB_BANDWIDTH_HZ = 4e4 * (1 + 2000 / 9)
FIRST_ORDER_18DB_GAIN_DB = 20 * math.log10(8 / 9 * 2000 / (1 + 2000 / 9))

FIRST_ORDER = parameter_set(FIRST_ORDER_12DB, FIRST_ORDER_18DB)
FIRST_ORDER_KNOWN = {0: (FIRST_ORDER_GAIN_DB, FIRST_ORDER_BANDWIDTH_HZ),
                     1: (FIRST_ORDER_18DB_GAIN_DB, FIRST_ORDER_18DB_BANDWIDTH_HZ)}

# Figures of the size that the schematic gives at the typical corner
TYPICAL_CORE = {
    "input_ohms": 1058.0,
    "feedback_ohms": 4231.0,
    "sum_farads": 0.757e-12,
    "core_gain": 331.5,
    "dominant_pole_hz": 8.61e5,
    "output_pole_hz": 3.18e8,
    "zero_hz": 2.03e8,
    "third_pole_hz": 3.18e8,
    "feedthrough_zero_hz": 1.18e9,
    "cubic_per_v2": -0.026,
    "clip_high_v": 1.12,
    "clip_low_v": -1.12,
}
TYPICAL_CORE_18DB = dict(TYPICAL_CORE, feedback_ohms=8462.0, sum_farads=0.738e-12, core_gain=439.7,
                         dominant_pole_hz=6.66e5, output_pole_hz=3.10e8, zero_hz=2.02e8, third_pole_hz=3.10e8,
                         feedthrough_zero_hz=1.17e9)
TYPICAL = parameter_set(TYPICAL_CORE, TYPICAL_CORE_18DB)
NEW_NAMES = tuple(f"{name}_{setting}" for setting in modelfit.SETTINGS for name in modelfit.SETTING_FIGURES)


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
@pytest.mark.parametrize("gsel", [0, 1])
def test_first_order_model_closes_at_its_known_pole(testbenches, tmp_path, simulator, gsel):
    print(f"running the first-order model in {simulator} at gsel {gsel}")
    known_gain_db, known_bandwidth = FIRST_ORDER_KNOWN[gsel]
    gain_db, bandwidth = run_model.run_testbench(simulator, testbenches[simulator, 0.0],
                                                 write_params(tmp_path, FIRST_ORDER), gsel)
    assert bandwidth == pytest.approx(known_bandwidth, rel=0.005)
    assert gain_db == pytest.approx(known_gain_db - 10 * math.log10(1 + (1e6 / known_bandwidth) ** 2), abs=0.01)


@pytest.mark.parametrize("simulator", SIMULATORS)
def test_gsel_gives_gains_of_four_and_eight(testbenches, tmp_path, simulator):
    print(f"running the first-order model in {simulator} at both settings")
    params = write_params(tmp_path, FIRST_ORDER)
    low, _ = run_model.run_testbench(simulator, testbenches[simulator, 0.0], params, 0)
    high, _ = run_model.run_testbench(simulator, testbenches[simulator, 0.0], params, 1)
    assert low == pytest.approx(20 * math.log10(4), abs=0.1)
    assert high == pytest.approx(20 * math.log10(8), abs=0.1)


def test_doubled_pole_doubles_the_bandwidth(testbenches, tmp_path):
    print("running the first-order model with its 12 dB pole doubled")
    params = dict(FIRST_ORDER, dominant_pole_hz_12db=2e5)
    _, bandwidth = run_model.run_testbench("icarus", testbenches["icarus", 0.0], write_params(tmp_path, params), 0)
    assert bandwidth == pytest.approx(2 * FIRST_ORDER_BANDWIDTH_HZ, rel=0.005)


@pytest.mark.parametrize("simulator", SIMULATORS)
@pytest.mark.parametrize("gsel, setting", list(enumerate(modelfit.SETTINGS)))
def test_model_matches_its_own_formula(testbenches, tmp_path, simulator, gsel, setting):
    print(f"running the typical-corner model in {simulator} at {setting} against the closed-loop formula")
    gain_db, bandwidth = run_model.run_testbench(simulator, testbenches[simulator, 50.0],
                                                 write_params(tmp_path, TYPICAL), gsel)
    flat = modelfit.at_setting(TYPICAL, setting)
    frequency = np.logspace(6, 9, 3001)
    response = 20 * np.log10(np.abs(modelfit.closed_loop(flat, frequency, 50.0)))
    reference = 20 * math.log10(abs(modelfit.closed_loop(flat, np.array([1e4]), 50.0)[0]))
    expected = frequency[np.nonzero(response < reference - 3)[0][0]]
    assert bandwidth == pytest.approx(expected, rel=0.01)
    assert gain_db == pytest.approx(response[0], abs=0.01)


@pytest.mark.parametrize("simulator", SIMULATORS)
@pytest.mark.parametrize("start", [0, 1])
def test_gsel_change_switches_the_network_at_once(testbenches, tmp_path, simulator, start):
    print(f"running the first-order model in {simulator} from gsel {start}, inverted at 500 ns")
    time, vin, vout = run_model.simulate_step(simulator, testbenches[simulator, 0.0],
                                              write_params(tmp_path, FIRST_ORDER), start, flip_ns=500.0)
    ratio = vout / vin[-1]

    # DC gains of each setting, from the first-order figures
    dc = {0: 0.8 * 1000 / 201, 1: 8 / 9 * 2000 / (1 + 2000 / 9)}
    before = ratio[np.searchsorted(time, 499e-9)]
    after = ratio[np.searchsorted(time, 1000e-9)]
    assert before == pytest.approx(-dc[start], rel=1e-3)
    assert after == pytest.approx(-dc[1 - start], rel=1e-3)

    # The new gain is reached within ten time constants of the slower setting
    settled = ratio[np.searchsorted(time, 500e-9 + 10 / (2 * math.pi * FIRST_ORDER_18DB_BANDWIDTH_HZ))]
    assert settled == pytest.approx(-dc[1 - start], rel=1e-3)


@pytest.mark.parametrize("simulator", SIMULATORS)
@pytest.mark.parametrize("case, expected", [
    ("missing", "cannot open"),
    ("garbled", "is not 'name value'"),
    ("trailing", "is not 'name value'"),
    ("unknown", "unknown parameter slew_rate"),
    ("plain_name", "unknown parameter feedback_ohms"),
    ("repeated", "repeats parameter core_gain_12db"),
    ("incomplete", "lacks parameter zero_hz_12db"),
    ("out_of_range", "dominant_pole_hz_12db is out of range"),
])
def test_bad_parameter_file_stops_the_model(testbenches, tmp_path, simulator, case, expected):
    print(f"running {simulator} on a parameter file that is {case}")
    if case == "missing":
        tmp_path.mkdir(exist_ok=True)
    elif case == "garbled":
        write_params(tmp_path, FIRST_ORDER, skip=("core_gain_12db",), extra_lines=["core_gain_12db one thousand"])
    elif case == "trailing":
        write_params(tmp_path, FIRST_ORDER, skip=("core_gain_12db",), extra_lines=["core_gain_12db 1000 V/V"])
    elif case == "unknown":
        write_params(tmp_path, FIRST_ORDER, extra_lines=["slew_rate 1e9"])
    elif case == "plain_name":
        write_params(tmp_path, FIRST_ORDER, extra_lines=["feedback_ohms 4000"])
    elif case == "repeated":
        write_params(tmp_path, FIRST_ORDER, extra_lines=["core_gain_12db 1000"])
    elif case == "incomplete":
        write_params(tmp_path, FIRST_ORDER, skip=("zero_hz_12db",))
    else:
        write_params(tmp_path, dict(FIRST_ORDER, dominant_pole_hz_12db=-1e5))
    with pytest.raises(run_model.BenchError, match=expected):
        run_model.run_testbench(simulator, testbenches[simulator, 0.0], tmp_path, 0)


@pytest.mark.parametrize("simulator", SIMULATORS)
@pytest.mark.parametrize("name", NEW_NAMES)
@pytest.mark.parametrize("case", ["absent", "garbled", "negative"])
def test_every_setting_name_is_checked(testbenches, tmp_path, simulator, name, case):
    print(f"running {simulator} on a parameter file whose {name} is {case}")
    if case == "absent":
        write_params(tmp_path, FIRST_ORDER, skip=(name,))
        expected = rf"lacks parameter {name} \("
    elif case == "garbled":
        write_params(tmp_path, FIRST_ORDER, skip=(name,), extra_lines=[f"{name} 1e3x"])
        expected = "is not 'name value'"
    else:
        write_params(tmp_path, dict(FIRST_ORDER, **{name: -1.0}))
        expected = f"{name} is out of range"
    with pytest.raises(run_model.BenchError, match=expected):
        run_model.run_testbench(simulator, testbenches[simulator, 0.0], tmp_path, 1)


@pytest.mark.parametrize("simulator", SIMULATORS)
def test_step_testbench_needs_a_gsel_level(testbenches, tmp_path, simulator):
    print(f"running the step testbench in {simulator} at gsel 2")
    with pytest.raises(run_model.BenchError, match=r"give \+gsel=0"):
        run_model.run_testbench(simulator, testbenches[simulator, 0.0], write_params(tmp_path, FIRST_ORDER), 2)


def test_open_gsel_stops_the_model(tmp_path):
    print("running the model in Icarus with gsel left open")
    bench = tmp_path / "open_gsel_tb.sv"
    bench.write_text(
        "`timescale 1ps/1fs\n"
        "module open_gsel_tb;\n"
        "  real inp, inn, outp, outn;\n"
        "  logic gsel;\n"
        "  pirbb dut (.src_p(0.65), .src_n(0.65), .vcm(0.65), .gsel(gsel),\n"
        "             .inp(inp), .inn(inn), .outp(outp), .outn(outn));\n"
        "  initial #1000 $finish;\n"
        "endmodule\n")
    write_params(tmp_path, FIRST_ORDER)
    subprocess.run(["iverilog", "-g2012", "-s", "open_gsel_tb", "-o", "open.vvp", str(run_model.MODEL_SOURCES[0]),
                    str(bench)], cwd=tmp_path, check=True)
    done = subprocess.run(["vvp", "-n", "open.vvp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode != 0
    assert "pirbb: gsel is x" in done.stdout + done.stderr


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


@pytest.mark.parametrize("name", ["cubic_per_v2", "feedback_ohms_18db"])
def test_parameter_file_needs_every_name(tmp_path, name):
    print(f"writing a parameter file without {name}")
    params = dict(TYPICAL)
    del params[name]
    with pytest.raises(modelfit.ModelError, match=f"parameters not found: {name}$"):
        modelfit.write_parameters(tmp_path / "pirbb_params.txt", params, [])


def test_parameter_file_round_trip(tmp_path):
    print("writing the typical parameters and reading them back")
    modelfit.write_parameters(tmp_path / "pirbb_params.txt", TYPICAL, ["test"])
    rows = [line.split() for line in (tmp_path / "pirbb_params.txt").read_text().splitlines()
            if not line.startswith("#")]
    assert [name for name, _ in rows] == list(modelfit.PARAMETERS)
    assert {name: float(value) for name, value in rows} == pytest.approx(TYPICAL, rel=1e-9)


# gain settings in the bench

@pytest.mark.parametrize("setting, other", [("12db", "18db"), ("18db", "12db")])
def test_each_setting_takes_its_own_figures(setting, other):
    print(f"taking the {setting} figures out of a parameter set")
    flat = modelfit.at_setting(TYPICAL, setting)
    known = {"12db": TYPICAL_CORE, "18db": TYPICAL_CORE_18DB}
    assert flat == pytest.approx(known[setting])
    assert flat["feedback_ohms"] != pytest.approx(known[other]["feedback_ohms"])


def test_a_setting_without_its_figures_fails():
    print("taking the 18 dB figures out of a set that lacks one")
    params = dict(TYPICAL)
    del params["sum_farads_18db"]
    with pytest.raises(modelfit.ModelError, match="sum_farads_18db"):
        modelfit.at_setting(params, "18db")
    with pytest.raises(modelfit.ModelError, match="unknown gain setting"):
        modelfit.at_setting(TYPICAL, "24db")


@pytest.mark.parametrize("name, expected", [
    ("gain_db", "gain18_db"),
    ("bw_error_pct", "bw_error18_pct"),
    ("transistor_bw_mhz", "transistor_bw18_mhz"),
    ("feedback_ohms", "feedback18_ohms"),
])
def test_figure_names_of_each_setting(name, expected):
    print(f"naming {name} at both settings")
    assert run_model.figure_name(name, "12db") == name
    assert run_model.figure_name(name, "18db") == expected


@pytest.mark.parametrize("order", [("12db", "18db"), ("18db", "12db")])
def test_input_leg_must_not_change_with_the_setting(order):
    print(f"comparing the input legs, {order[0]} first")
    inputs = {order[0]: 1057.7, order[1]: 1057.8}
    assert run_model.common_input(inputs) == 1057.7 if order[0] == "12db" else 1057.8
    inputs = {order[0]: 1057.7, order[1]: 1059.7}
    with pytest.raises(run_model.BenchError, match="changes with the gain setting"):
        run_model.common_input(inputs)


@pytest.mark.parametrize("level", [0, 1])
def test_staged_decks_carry_their_gain_setting(tmp_path, level):
    print(f"staging the block decks at gsel_level {level}")
    top = tmp_path / "pirbb_top.spice"
    for deck in ("fbnet.sp", "openloop.sp", "clip.sp"):
        run_model.stage_deck(deck, tmp_path, "/run/header.spice", "/run/cells.spice", top, level)
        text = (tmp_path / deck).read_text()
        assert f".include {run_model.ROOT / 'benches' / 'gsel.inc'}" in text
        assert text.endswith(".param gsel_level=1\n") == (level == 1)
        assert "gsel_level=1" not in text or level == 1
    run_model.stage_deck("closedloop.sp", tmp_path, "/run/header.spice", "/run/cells.spice", top, level,
                         run_model.ROOT / "benches" / "ac.sp")
    text = (tmp_path / "closedloop.sp").read_text()
    assert f".include {top}" in text
    assert text.endswith(".param gsel_level=1\n") == (level == 1)


@pytest.mark.parametrize("text, expected", [
    ("* no gain select\n.include header.spice\n", "does not include benches/gsel.inc"),
    ("* ends early\n.include gsel.inc\n.end\n", "ends with .end"),
])
def test_deck_without_a_gain_setting_fails(tmp_path, text, expected):
    print(f"staging a deck that should fail with '{expected}'")
    source = tmp_path / "source.sp"
    source.write_text(text)
    (tmp_path / "run").mkdir()
    with pytest.raises(run_model.BenchError, match=expected):
        run_model.stage_deck("deck.sp", tmp_path / "run", "h", "n", tmp_path / "top.spice", 1, source)


def test_bench_refuses_a_row_at_18db(monkeypatch, tmp_path):
    print("starting the bench as a row at gsel_level 1 would")
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_RSRC"):
        monkeypatch.setenv(name, str(tmp_path))
    monkeypatch.setenv("SIGNOFF_GSEL_LEVEL", "1")
    monkeypatch.setattr(sys, "argv", ["run_model.py"])
    with pytest.raises(run_model.BenchError, match="must not set gsel_level"):
        run_model.main()
