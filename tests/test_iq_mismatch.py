import cmath
import math

import pytest

import iq_mismatch

# a first-order channel of gain 4 and 60 MHz bandwidth, inverting
GAIN = 4.0
BANDWIDTH = 60e6


def channel(mhz, gain=GAIN, bandwidth=BANDWIDTH):
    return -gain / complex(1, mhz * 1e6 / bandwidth)


def write_folder(folder, q_gain_db=0.0, q_phase_deg=0.0, swap=False, level=0.0, gain=GAIN, suffix="", mhz_list=None):
    """A response file in wrdata's layout, 1 to 25 MHz, with Q offset from I by a known gain and phase."""
    folder.mkdir(exist_ok=True)
    (folder / "iq_setting.txt").write_text(f" 0.0000000000e+00  {level:.10e} \n")
    factor = 10 ** (q_gain_db / 20) * cmath.exp(1j * math.radians(q_phase_deg))
    lines = []
    for mhz in mhz_list or range(1, 26):
        response_i = channel(mhz, gain)
        response_q = response_i * factor
        if swap:
            response_i, response_q = response_q, response_i
        values = (mhz * 1e6, response_i.real, response_i.imag, response_q.real, response_q.imag)
        lines.append(" ".join(f"{value:.10e}" for value in values))
    (folder / f"iq_response{suffix}.txt").write_text("\n".join(lines) + "\n")
    return folder


def run(folder, *extra):
    print(f"reading the pair's responses in {folder.name}")
    return iq_mismatch.main(["--folder", str(folder), *extra]), None


def printed(capsys):
    lines = capsys.readouterr().out.splitlines()
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines if " = " in line}


def expected_rejection(gain_db, phase_deg):
    error = 10 ** (gain_db / 20) * cmath.exp(1j * math.radians(phase_deg)) - 1
    return 10 * math.log10(4 / abs(error) ** 2)


@pytest.mark.parametrize("gain_db, phase_deg", [(0.1, 1.0), (-0.1, -1.0), (0.05, -0.5)])
def test_known_gain_and_phase_errors(tmp_path, capsys, gain_db, phase_deg):
    status, _ = run(write_folder(tmp_path / "pair", gain_db, phase_deg))
    figures = printed(capsys)
    assert status == 0
    assert figures["gain_diff_db"] == pytest.approx(gain_db, abs=1e-6)
    assert figures["phase_diff_deg"] == pytest.approx(phase_deg, abs=1e-6)
    assert figures["image_rejection_db"] == pytest.approx(expected_rejection(gain_db, phase_deg), abs=1e-3)


def test_a_tenth_of_a_db_and_a_degree_leave_39_6_db(tmp_path, capsys):
    run(write_folder(tmp_path / "pair", 0.1, 1.0))
    assert printed(capsys)["image_rejection_db"] == pytest.approx(39.6, abs=0.05)


def test_swapped_channels_change_the_signs(tmp_path, capsys):
    run(write_folder(tmp_path / "pair", 0.08, 0.7, swap=True))
    figures = printed(capsys)
    assert figures["gain_diff_db"] == pytest.approx(-0.08, abs=1e-6)
    assert figures["phase_diff_deg"] == pytest.approx(-0.7, abs=1e-6)


def test_inverted_channel_gives_no_image_rejection(tmp_path, capsys):
    run(write_folder(tmp_path / "pair", 0.0, 180.0))
    figures = printed(capsys)
    assert abs(figures["phase_diff_deg"]) == pytest.approx(180.0, abs=1e-6)
    assert figures["image_rejection_db"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("q_gain_db", [0.2, -0.2])
def test_gain_is_the_channel_farther_from_the_setting(tmp_path, capsys, q_gain_db):
    run(write_folder(tmp_path / "pair", q_gain_db, 0.0))
    figures = printed(capsys)
    gain_i = 20 * math.log10(abs(channel(1)))
    assert figures["gain_i_db"] == pytest.approx(gain_i, abs=1e-6)
    assert figures["gain_db"] == pytest.approx(gain_i + q_gain_db, abs=1e-6)


def test_gain_is_the_channel_outside_the_window_when_the_other_is_farther_from_4(tmp_path, capsys):
    # I at 12.31 dB is outside 11.7 to 12.3 dB, Q at 11.76 dB is inside but farther from 12.04 dB
    gain = 10 ** (12.31 / 20) * abs(complex(1, 1e6 / BANDWIDTH))
    run(write_folder(tmp_path / "pair", -0.55, 0.0, gain=gain))
    figures = printed(capsys)
    assert figures["gain_i_db"] == pytest.approx(12.31, abs=1e-6)
    assert figures["gain_q_db"] == pytest.approx(11.76, abs=1e-6)
    assert figures["gain_db"] == pytest.approx(12.31, abs=1e-6)


def test_gain_is_judged_against_the_18_db_setting_with_gsel_high(tmp_path, capsys):
    # both channels near 18.06 dB, Q 0.1 dB above it and I 0.05 dB below it
    gain = 8 * 10 ** (-0.05 / 20)
    run(write_folder(tmp_path / "pair", 0.15, 0.0, level=1.0, gain=gain))
    figures = printed(capsys)
    assert figures["gain_db"] == pytest.approx(figures["gain_q_db"], abs=1e-9)


def test_a_level_between_the_settings_fails(tmp_path):
    status, _ = run(write_folder(tmp_path / "pair", level=0.5))
    assert status == 1


def test_missing_frequency_fails(tmp_path):
    folder = write_folder(tmp_path / "pair", mhz_list=[mhz for mhz in range(1, 26) if mhz != 10])
    assert run(folder)[0] == 1


def test_missing_setting_fails(tmp_path):
    folder = write_folder(tmp_path / "pair")
    (folder / "iq_setting.txt").unlink()
    assert run(folder)[0] == 1


def test_missing_response_fails(tmp_path):
    folder = write_folder(tmp_path / "pair")
    (folder / "iq_response.txt").unlink()
    assert run(folder)[0] == 1


def test_garbled_response_fails(tmp_path):
    folder = write_folder(tmp_path / "pair")
    lines = (folder / "iq_response.txt").read_text().splitlines()
    lines[24] = "2.5e7 -3.4 1.6 nan-ish 1.6"
    (folder / "iq_response.txt").write_text("\n".join(lines) + "\n")
    assert run(folder)[0] == 1


def test_repeated_frequency_fails(tmp_path):
    folder = write_folder(tmp_path / "pair", mhz_list=[1, 10, 10, 25])
    assert run(folder)[0] == 1


def test_dead_channel_fails(tmp_path):
    folder = write_folder(tmp_path / "pair")
    lines = (folder / "iq_response.txt").read_text().splitlines()
    lines[0] = "1e6 -3.9 0.2 0 0"
    (folder / "iq_response.txt").write_text("\n".join(lines) + "\n")
    assert run(folder)[0] == 1


@pytest.mark.parametrize("shift_deg", [0.03, -0.03])
def test_imbalance_reads_the_phase_shift_in_both_directions(tmp_path, capsys, shift_deg):
    folder = write_folder(tmp_path / "pair", 0.0, 0.1)
    write_folder(folder, 0.0, 0.1 + shift_deg, suffix="_imbalanced")
    status, _ = run(folder, "--imbalance")
    figures = printed(capsys)
    assert status == 0
    assert figures["iref_phase_shift_deg"] == pytest.approx(abs(shift_deg), abs=1e-6)


def test_imbalance_without_its_second_run_fails(tmp_path):
    folder = write_folder(tmp_path / "pair")
    assert run(folder, "--imbalance")[0] == 1
