import math
import shutil
import subprocess

import numpy as np
import pytest

import loopgain

CASE = loopgain.pathlib.Path(__file__).parent / "cases" / "known_loop.sp"
FIRST_POLE = 1e6
SECOND_POLE = 100e6


def run_known_loop(folder, gain):
    deck = folder / "known_loop.sp"
    text = CASE.read_text().replace(".param loop_gain=20 ", f".param loop_gain={gain} ")
    deck.write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    print(f"running the known loop with gain {gain}")
    subprocess.run(["ngspice", "-b", deck.name], cwd=folder, check=True, capture_output=True,
                   env={"PATH": loopgain.os.environ["PATH"], "SPICE_USERINIT_DIR": str(folder)})
    return folder


def expected(frequency, gain):
    return gain / 2 / ((1 + 1j * frequency / FIRST_POLE) * (1 + 1j * frequency / SECOND_POLE))


def expected_margin(gain):
    frequency = np.logspace(4, 10, 200001)
    ratio = expected(frequency, gain)
    index = np.nonzero(np.abs(ratio) < 1)[0][0]
    return frequency[index], 180 + math.degrees(np.angle(ratio[index]))


@pytest.fixture(scope="module")
def positive(tmp_path_factory):
    return run_known_loop(tmp_path_factory.mktemp("positive"), 20)


@pytest.fixture(scope="module")
def negative(tmp_path_factory):
    return run_known_loop(tmp_path_factory.mktemp("negative"), -20)


def test_return_ratio_matches_known_loop(positive):
    frequency, ratio = loopgain.return_ratio(positive / "probe_voltage.txt", positive / "probe_current.txt")
    error = np.abs(ratio / expected(frequency, 20) - 1)
    assert error.max() < 1e-3


def test_margin_and_crossover(positive):
    frequency, ratio = loopgain.return_ratio(positive / "probe_voltage.txt", positive / "probe_current.txt")
    result = loopgain.margins(frequency, ratio, spot=6e6)
    crossover, margin = expected_margin(20)
    assert result["fc_mhz"] * 1e6 == pytest.approx(crossover, rel=0.01)
    assert result["pm_deg"] == pytest.approx(margin, abs=0.5)
    assert result["t0_db"] == pytest.approx(20, abs=0.05)
    assert result["t_spot"] == pytest.approx(abs(expected(6e6, 20)), rel=0.01)


def test_halved_gain_is_told_apart(positive, tmp_path):
    halved = run_known_loop(tmp_path, 10)
    full = loopgain.margins(*loopgain.return_ratio(positive / "probe_voltage.txt", positive / "probe_current.txt"))
    half = loopgain.margins(*loopgain.return_ratio(halved / "probe_voltage.txt", halved / "probe_current.txt"))
    assert full["t0_db"] - half["t0_db"] == pytest.approx(20 * math.log10(2), abs=0.05)
    assert half["pm_deg"] > full["pm_deg"] + 5


def test_wrong_sign_is_rejected(negative):
    frequency, ratio = loopgain.return_ratio(negative / "probe_voltage.txt", negative / "probe_current.txt")
    assert ratio[0].real == pytest.approx(-10, rel=1e-3)
    with pytest.raises(loopgain.LoopRejected):
        loopgain.margins(frequency, ratio)


def test_wrong_sign_prints_no_margin(negative, capsys):
    assert loopgain.main(["--folder", str(negative)]) == 0
    assert "pm_deg = nan" in capsys.readouterr().out


def test_good_loop_prints_margin(positive, capsys):
    assert loopgain.main(["--folder", str(positive), "--spot-mhz", "6"]) == 0
    out = capsys.readouterr().out
    assert "pm_deg = " in out and "nan" not in out
    assert "t_abs_6mhz = " in out


def test_missing_run_fails(positive, tmp_path):
    shutil.copy(positive / "probe_voltage.txt", tmp_path)
    assert loopgain.main(["--folder", str(tmp_path)]) == 2


def test_garbled_run_fails(positive, tmp_path):
    shutil.copy(positive / "probe_voltage.txt", tmp_path)
    lines = (positive / "probe_current.txt").read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    (tmp_path / "probe_current.txt").write_text("\n".join(lines) + "\n")
    assert loopgain.main(["--folder", str(tmp_path)]) == 2


def test_short_run_fails(positive, tmp_path):
    shutil.copy(positive / "probe_voltage.txt", tmp_path)
    lines = (positive / "probe_current.txt").read_text().splitlines()
    (tmp_path / "probe_current.txt").write_text("\n".join(lines[:-3]) + "\n")
    assert loopgain.main(["--folder", str(tmp_path)]) == 2
