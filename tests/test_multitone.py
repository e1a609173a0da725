import itertools
import math
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

import intermod

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "model" / "multitone.py"
sys.path.insert(0, str(SCRIPT.parent))

import multitone  # noqa: E402

# A plausible closed loop for the smoke run, which checks the plumbing and not the amplifier
SMOKE_PARAMETERS = {
    "input_ohms": 1000,
    "feedback_ohms_12db": 4000, "sum_farads_12db": 0.55e-12, "core_gain_12db": 267.9,
    "dominant_pole_hz_12db": 1.037e6, "output_pole_hz_12db": 2.881e8, "zero_hz_12db": 1.866e8,
    "third_pole_hz_12db": 2.881e8, "feedthrough_zero_hz_12db": 1.14e9,
    "feedback_ohms_18db": 8000, "sum_farads_18db": 0.55e-12, "core_gain_18db": 350.0,
    "dominant_pole_hz_18db": 0.8e6, "output_pole_hz_18db": 2.8e8, "zero_hz_18db": 1.8e8,
    "third_pole_hz_18db": 2.8e8, "feedthrough_zero_hz_18db": 1.1e9,
    "cubic_per_v2": -0.04, "clip_high_v": 1.0, "clip_low_v": -1.0,
}
RECORD_KEYS = ("command", "seed_name", "seed", "tones", "low_mhz", "high_mhz", "record_us", "step_ps", "output_vppd",
               "im3_dbc", "worst_product_mhz", "worst_product_dbc", "simulator")


def tone_record(samples, lines):
    """Sum of cosines, bin: (amplitude, phase), over one record."""
    index = np.arange(samples)
    return sum(amplitude * np.cos(2 * np.pi * bin_ * index / samples + phase) for bin_, (amplitude, phase) in lines.items())


def cubic_lines(tones, amplitude, phases, cubic):
    """Line spectrum of x + cubic x^3 for x a sum of equal cosines, by convolving the lines three times."""
    lines = {}
    for tone, phase in zip(tones, phases):
        lines[tone] = amplitude / 2 * np.exp(1j * phase)
        lines[-tone] = amplitude / 2 * np.exp(-1j * phase)
    cube = {0: 1.0}
    for _ in range(3):
        step = {}
        for left, a in cube.items():
            for right, b in lines.items():
                step[left + right] = step.get(left + right, 0) + a * b
        cube = step
    result = {bin_: cubic * value for bin_, value in cube.items() if bin_ > 0}
    for tone in tones:
        result[tone] = result.get(tone, 0) + lines[tone]
    return {bin_: (2 * abs(value), np.angle(value)) for bin_, value in result.items()}


def write_parameters(path, **changes):
    values = dict(SMOKE_PARAMETERS, **changes)
    path.write_text("".join(f"{name} {value}\n" for name, value in values.items()))
    return path


def run_script(arguments, folder, path=None):
    environment = dict(os.environ)
    if path is not None:
        environment["PATH"] = path
    done = subprocess.run([sys.executable, str(SCRIPT)] + arguments, cwd=folder, capture_output=True, text=True,
                          env=environment)
    return done.returncode, done.stdout + done.stderr


# third-order products

def test_products_of_two_tones():
    print("listing the products of 9 and 11")
    assert intermod.third_order_products([9, 11]) == [7, 13, 27, 29, 31, 33]


def test_products_leave_out_compression():
    print("listing the products of a lone tone")
    assert intermod.third_order_products([5]) == [15]


def test_default_tones_keep_products_off_every_tone():
    tones, phases = multitone.plan_tones(multitone.TONE_COUNT, multitone.LOW_MHZ, multitone.HIGH_MHZ, multitone.RECORD_US)
    print(f"checking {len(tones)} tones at {[tone / multitone.RECORD_US for tone in tones]} MHz")
    assert len(tones) == multitone.TONE_COUNT == len(phases)
    assert all(tone % 2 == 1 for tone in tones)
    assert multitone.LOW_MHZ <= tones[0] / multitone.RECORD_US and tones[-1] / multitone.RECORD_US <= multitone.HIGH_MHZ
    hits = []
    for (a, b, c) in itertools.product(tones, repeat=3):
        for signs in itertools.product((1, -1), repeat=3):
            terms = list(zip(signs, (a, b, c)))
            if any((1, tone) in terms and (-1, tone) in terms for tone in (a, b, c)):
                continue
            if abs(sum(sign * tone for sign, tone in terms)) in tones:
                hits.append((signs, a, b, c))
    assert hits == []


def test_crowded_band_is_refused():
    print("placing 8 tones in 10 bins")
    with pytest.raises(ValueError):
        intermod.place_tones(101, 111, 8)


# spectrum measurement

@pytest.mark.parametrize("cubic", [-0.04, 0.5])
def test_two_tones_through_a_known_cubic(cubic):
    amplitude = 0.15
    samples = 1000
    x = tone_record(samples, {9: (amplitude, 0.0), 11: (amplitude, 0.0)})
    print(f"measuring 9 and 11 through x + {cubic} x^3")
    result = intermod.measure(x + cubic * x**3, [9, 11], 25)
    expected = 20 * math.log10(abs(0.75 * cubic * amplitude**2 / (1 + 2.25 * cubic * amplitude**2)))
    assert result["im3_dbc"] == pytest.approx(expected, abs=0.01)
    assert result["im3_total_dbc"] == pytest.approx(expected, abs=0.01)
    assert result["im3_bin"] in (7, 13)
    triple = 20 * math.log10(abs(0.25 * cubic * amplitude**2 / (1 + 2.25 * cubic * amplitude**2)))
    levels = result["product_dbc"]
    assert [levels[bin_] for bin_ in (7, 13, 29, 31)] == pytest.approx([expected] * 4, abs=0.01)
    assert [levels[bin_] for bin_ in (27, 33)] == pytest.approx([triple] * 2, abs=0.01)


def test_multitone_through_a_known_cubic():
    cubic = -0.3
    amplitude = 0.05
    samples = 40000
    tones, phases = multitone.plan_tones(multitone.TONE_COUNT, 1, 25, samples / 1000)
    x = tone_record(samples, {tone: (amplitude, phase) for tone, phase in zip(tones, phases)})
    print(f"measuring {len(tones)} tones through x + {cubic} x^3")
    result = intermod.measure(x + cubic * x**3, tones, 25 * samples / 1000)

    # expected levels from the convolved line spectrum
    lines = cubic_lines(tones, amplitude, phases, cubic)
    power = {bin_: value[0] ** 2 / 2 for bin_, value in lines.items()}
    level = np.mean([power[tone] for tone in tones])
    in_band = [bin_ for bin_ in intermod.third_order_products(tones) if bin_ <= 25 * samples / 1000]
    strongest = max(in_band, key=lambda bin_: power.get(bin_, 0))
    worst = max(intermod.third_order_products(tones), key=lambda bin_: power.get(bin_, 0))
    assert result["im3_bin"] == strongest
    assert result["im3_dbc"] == pytest.approx(10 * math.log10(power[strongest] / level), abs=0.01)
    total = sum(power.get(bin_, 0) for bin_ in in_band) / sum(power[tone] for tone in tones)
    assert result["im3_total_dbc"] == pytest.approx(10 * math.log10(total), abs=0.01)
    assert result["worst_bin"] == worst
    assert result["worst_dbc"] == pytest.approx(10 * math.log10(power[worst] / level), abs=0.01)
    assert result["output_vppd"] == pytest.approx(np.ptp(x + cubic * x**3))


@pytest.mark.parametrize("lower, upper", [(-60, -70), (-70, -60)])
def test_worst_product_of_unequal_pair(lower, upper):
    amplitude = 0.15
    lines = {9: (amplitude, 0.0), 11: (amplitude, 0.3),
             7: (amplitude * 10 ** (lower / 20), 1.0), 13: (amplitude * 10 ** (upper / 20), 2.0),
             29: (amplitude * 10 ** (-80 / 20), 0.0)}
    print(f"picking between {lower} dBc at 7 and {upper} dBc at 13")
    result = intermod.measure(tone_record(1000, lines), [9, 11], 25)
    expected_bin = 7 if lower > upper else 13
    assert result["im3_bin"] == result["worst_bin"] == expected_bin
    assert result["im3_dbc"] == pytest.approx(max(lower, upper), abs=0.01)
    assert result["worst_dbc"] == pytest.approx(max(lower, upper), abs=0.01)
    assert result["im3_total_dbc"] == pytest.approx(10 * math.log10((10 ** (lower / 10) + 10 ** (upper / 10)) / 2), abs=0.01)


def test_worst_product_out_of_band():
    amplitude = 0.15
    lines = {9: (amplitude, 0.0), 11: (amplitude, 0.0),
             7: (amplitude * 10 ** (-70 / 20), 0.0), 31: (amplitude * 10 ** (-55 / 20), 0.0)}
    print("picking a product above the band")
    result = intermod.measure(tone_record(1000, lines), [9, 11], 25)
    assert result["im3_bin"] == 7 and result["im3_dbc"] == pytest.approx(-70, abs=0.01)
    assert result["worst_bin"] == 31 and result["worst_dbc"] == pytest.approx(-55, abs=0.01)


def test_product_figures_are_named_by_frequency():
    print("naming the products of 9 and 11 MHz in a 2 us record")
    result = {"product_dbc": {14: -80.0, 26: -76.25, 55: -90.5}}
    assert intermod.product_lines(result, 2) == ["product_7mhz_dbc = -80.00", "product_13mhz_dbc = -76.25",
                                                 "product_27p5mhz_dbc = -90.50"]


def test_record_without_its_tones_fails():
    print("measuring a record whose tones sit elsewhere")
    with pytest.raises(intermod.MeasurementError):
        intermod.measure(tone_record(1000, {10: (0.15, 0.0), 12: (0.15, 0.0)}), [9, 11], 25)


# input files

def test_missing_record_fails(tmp_path):
    print("reading a record that is not there")
    with pytest.raises(intermod.MeasurementError, match="no such file"):
        intermod.read_record(tmp_path / "multitone.txt")


@pytest.mark.parametrize("text", ["# header only\n", "0.1\n0.2x\n", "0.1\nnan\n", ""])
def test_garbled_record_fails(tmp_path, text):
    (tmp_path / "multitone.txt").write_text(text)
    print(f"reading a record of {text!r}")
    with pytest.raises(intermod.MeasurementError):
        intermod.read_record(tmp_path / "multitone.txt")


@pytest.mark.parametrize("text", ["0 1\n1e-9 2\n3e-9 3\n4e-9 4\n", "0 1\n1e-9 2 5\n2e-9 3\n", "0 1\n1e-9 2\n"])
def test_garbled_waveform_fails(tmp_path, text):
    (tmp_path / "twotone.txt").write_text(text)
    print(f"reading a waveform of {text!r}")
    with pytest.raises(intermod.MeasurementError):
        intermod.read_waveform(tmp_path / "twotone.txt", 2e-9)


def test_post_script_without_waveform_fails(tmp_path, capsys):
    print("running the post script in an empty folder")
    assert intermod.main(["--folder", str(tmp_path), "--tones-mhz", "9,11", "--period-us", "1"]) == 2
    assert "no such file" in capsys.readouterr().err


def test_missing_parameter_file_fails(tmp_path):
    print("running the model without a parameter file")
    code, text = run_script(["--params", str(tmp_path / "pirbb_params.txt"), "--folder", str(tmp_path / "run")], tmp_path)
    assert code != 0
    assert "parameter file" in text and "is missing" in text


def test_parameter_file_of_one_setting_fails(tmp_path):
    (tmp_path / "pirbb_params.txt").write_text("input_ohms 1000\nfeedback_ohms 4000\n")
    print("running the model on a parameter file with plain feedback names")
    code, text = run_script(["--params", "pirbb_params.txt", "--folder", "run"], tmp_path)
    assert code != 0
    assert "lacks feedback_ohms_12db" in text


def test_garbled_parameter_file_fails(tmp_path):
    (tmp_path / "pirbb_params.txt").write_text("input_ohms 1000\nfeedback_ohms four\n")
    print("running the model on a garbled parameter file")
    code, text = run_script(["--params", "pirbb_params.txt", "--folder", "run"], tmp_path)
    assert code != 0
    assert "pirbb_params.txt:2" in text


def test_missing_verilator_fails(tmp_path):
    write_parameters(tmp_path / "pirbb_params.txt")
    print("running the model with no verilator on PATH")
    code, text = run_script(["--params", "pirbb_params.txt", "--folder", "run"], tmp_path, path=str(tmp_path / "empty"))
    assert code != 0
    assert "Verilator is not installed" in text


SILENT_CASES = {
    "prints and writes nothing": ("", "did not report"),
    "writes a bare header": ("open('multitone.txt', 'w').write('# header\\n')\n", "did not report"),
    "prints its last line and writes nothing": ("print('pirbb_multitone_tb: wrote 10000 samples to multitone.txt, step 5 ps')\n",
                                                "wrote no usable record"),
}


@pytest.mark.parametrize("case", SILENT_CASES)
def test_silent_testbench_fails(tmp_path, case):
    # stand in for verilator with a testbench that leaves out its output
    body, message = SILENT_CASES[case]
    testbench = f"#!{sys.executable}\n{body}"
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "verilator").write_text(
        f"#!{sys.executable}\n"
        "import os, sys\n"
        "if '--version' in sys.argv:\n"
        "    print('Verilator 0.0 stand-in')\n"
        "    sys.exit(0)\n"
        "folder = sys.argv[sys.argv.index('-Mdir') + 1]\n"
        "os.makedirs(folder, exist_ok=True)\n"
        "binary = os.path.join(folder, 'Vpirbb_multitone_tb')\n"
        f"open(binary, 'w').write({testbench!r})\n"
        "os.chmod(binary, 0o755)\n")
    (tools / "verilator").chmod(0o755)
    write_parameters(tmp_path / "pirbb_params.txt")
    print(f"running a testbench that {case}")
    code, text = run_script(["--params", "pirbb_params.txt", "--folder", "run", "--tone-count", "4", "--record-us", "10"],
                            tmp_path, path=f"{tools}:{os.environ['PATH']}")
    assert code != 0
    assert message in text


# end to end through the model

@pytest.fixture(scope="module")
def smoke(tmp_path_factory):
    folder = tmp_path_factory.mktemp("smoke")
    write_parameters(folder / "pirbb_params.txt")
    print("running 4 tones for 10 us through the model in Verilator")
    code, text = run_script(["--params", "pirbb_params.txt", "--folder", "run", "--tone-count", "4", "--record-us", "10",
                             "--settle-us", "1", "--record", "record.txt"], folder)
    print(text)
    return folder, code, text


def test_smoke_run_writes_a_record(smoke):
    folder, code, text = smoke
    assert code == 0, text
    lines = (folder / "record.txt").read_text().splitlines()
    assert lines[0].startswith("# written by python3 ")
    record = dict(line.split(" = ", 1) for line in lines[1:])
    assert set(RECORD_KEYS) <= set(record)
    assert record["seed_name"] == "MULTITONE_PHASE_SEED" and record["seed"] == str(multitone.MULTITONE_PHASE_SEED)
    assert record["tones"] == "4" and record["record_us"] == "10" and record["step_ps"] == "5"
    assert float(record["output_vppd"]) == pytest.approx(0.6, rel=multitone.LEVEL_TOLERANCE)
    assert -120 < float(record["im3_dbc"]) < -40
    assert record["simulator"].startswith("Verilator ")


def test_smoke_run_is_at_12db(smoke):
    # The first run starts from the 12 dB resistor ratio, so it lands near the
    # target only when the testbench ties gsel low; at 18 dB it would be twice as large.
    folder, code, text = smoke
    assert code == 0, text
    first = float(text.split("multitone: output ", 1)[1].split()[0])
    assert first == pytest.approx(0.6, rel=0.1)


def test_testbench_refuses_garbled_tone_file(smoke):
    folder, code, text = smoke
    assert code == 0, text
    run = folder / "run"
    (run / "tones.txt").write_text("11 0.02\n")
    print("running the testbench on a tone line without its phase")
    done = subprocess.run([str(run / "obj" / "Vpirbb_multitone_tb"), "+settle_steps=10", "+record_steps=2000",
                           "+sample_steps=200"], cwd=run, capture_output=True, text=True)
    assert done.returncode != 0
    assert "is not 'cycles amplitude phase'" in done.stdout + done.stderr
