import math
import pathlib
import re
import subprocess

import pytest

CASES = pathlib.Path(__file__).resolve().parent / "cases"
BENCHES = CASES.parent.parent / "benches"
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)", re.M)


def run_case(tmp_path, name, **parameters):
    """Run a known case through the bench's own measurement and return its printed figures."""
    text = (CASES / f"{name}.sp").read_text().replace("../../benches/", f"{BENCHES}/")
    for key, value in parameters.items():
        text, count = re.subn(rf"\b{key}=\S+", f"{key}={value}", text, count=1)
        assert count == 1, key
    (tmp_path / "case.sp").write_text(text)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    print(f"running {name} with {parameters or 'its defaults'}")
    done = subprocess.run(["ngspice", "-b", "case.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env={"PATH": subprocess.os.environ["PATH"], "SPICE_USERINIT_DIR": str(tmp_path)})
    assert done.returncode == 0, done.stdout[-2000:]
    assert not re.search(r"(?m)^\s*error", done.stdout, re.I), done.stdout[-2000:]
    figures = {}
    for key, value in FIGURE.findall(done.stdout):
        try:
            figures[key.lower()] = float(value)
        except ValueError:
            figures[key.lower()] = value
    return figures


def test_ac_gain_and_bandwidth(tmp_path):
    figures = run_case(tmp_path, "ac_known")
    expected = 20 * math.log10(4 / math.hypot(1, 1 / 50))
    assert figures["gain_db"] == pytest.approx(expected, abs=0.01)
    assert figures["bw_mhz"] == pytest.approx(50, rel=0.01)


def test_ac_bandwidth_follows_the_pole(tmp_path):
    assert run_case(tmp_path, "ac_known", pole="25meg")["bw_mhz"] == pytest.approx(25, rel=0.01)


def test_step_gain(tmp_path):
    assert run_case(tmp_path, "step_known")["gain_db"] == pytest.approx(20 * math.log10(3.5), abs=0.01)


def test_step_of_wrong_sign_has_no_gain(tmp_path):
    assert math.isnan(run_case(tmp_path, "step_known", step_gain="3.5")["gain_db"])


def test_step_halved_gain(tmp_path):
    assert run_case(tmp_path, "step_known", step_gain="-1.75")["gain_db"] == pytest.approx(20 * math.log10(1.75), abs=0.01)


@pytest.mark.parametrize("third", [-50, -70])
def test_third_harmonic(tmp_path, third):
    figures = run_case(tmp_path, "hd3_known", third_dbc=str(third))
    assert figures["hd3_dbc"] == pytest.approx(third, abs=0.2)
    assert figures["out_vppd"] == pytest.approx(0.6, rel=0.002)


@pytest.mark.parametrize("offset", ["1.7m", "-0.8m"])
def test_offset_referred_to_the_input(tmp_path, offset):
    figures = run_case(tmp_path, "offset_known", input_offset=offset)
    assert figures["vos_mv"] == pytest.approx(float(offset[:-1]), abs=0.01)
    assert figures["gain"] == pytest.approx(-3.9, rel=1e-3)


def test_settling_of_the_slower_signal(tmp_path):
    assert run_case(tmp_path, "startup_known")["settle_us"] == pytest.approx(math.log(100), rel=0.01)


def test_settling_when_the_replica_is_slower(tmp_path):
    figures = run_case(tmp_path, "startup_known", replica_tau="2u", output_tau="0.5u")
    assert figures["settle_us"] == pytest.approx(2 * math.log(100), rel=0.01)


def test_zero_ratio_of_a_known_stage(tmp_path):
    figures = run_case(tmp_path, "zero_known")
    assert figures["cl_ff"] == pytest.approx(1250, rel=1e-3)
    assert figures["cc_ff"] == pytest.approx(1000, rel=1e-3)
    assert figures["zero_ratio"] == pytest.approx(0.5 * 5 / 2.25, rel=1e-3)


def test_zero_ratio_follows_half_the_resistor(tmp_path):
    assert run_case(tmp_path, "zero_known", rzero="250")["zero_ratio"] == pytest.approx(0.25 * 5 / 2.25, rel=1e-3)


def test_zero_ratio_follows_twice_the_load(tmp_path):
    figures = run_case(tmp_path, "zero_known", cout="2.5p")
    assert figures["cl_ff"] == pytest.approx(2500, rel=1e-3)
    assert figures["zero_ratio"] == pytest.approx(2.5 / 3.5, rel=1e-3)


def test_zero_ratio_without_the_miller_node_fails(tmp_path):
    text = (CASES / "zero_known.sp").read_text().replace("v(zn)", "v(nowhere)")
    assert text != (CASES / "zero_known.sp").read_text()
    (tmp_path / "broken.sp").write_text(text.replace("../../benches/", f"{BENCHES}/"))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    print("running zero_known without its Miller node")
    done = subprocess.run(["ngspice", "-b", "broken.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env={"PATH": subprocess.os.environ["PATH"], "SPICE_USERINIT_DIR": str(tmp_path)})
    assert re.search(r"(?m)^\s*error", done.stdout + done.stderr, re.I)
    assert "zero_ratio =" not in done.stdout


def test_overload_recovery_of_the_output(tmp_path):
    figures = run_case(tmp_path, "overload_known")
    assert figures["recovery_ns"] == pytest.approx(100 * math.log(0.3 / 0.006), rel=0.01)
    assert figures["vgz_excursion_mv"] == pytest.approx(10, rel=1e-3)


def test_overload_recovery_follows_twice_the_time_constant(tmp_path):
    figures = run_case(tmp_path, "overload_known", recovery_tau="200n")
    assert figures["recovery_ns"] == pytest.approx(200 * math.log(0.3 / 0.006), rel=0.01)


def test_overload_recovery_when_the_replica_is_slower(tmp_path):
    figures = run_case(tmp_path, "overload_known", replica_tau="500n")
    assert figures["recovery_ns"] == pytest.approx(500 * math.log(10 / 3), rel=0.01)


def test_feedback_ratio_of_known_legs(tmp_path):
    figures = run_case(tmp_path, "fbnet_ratio_known")
    for side in ("p", "n"):
        assert figures[f"ratio_{side}_12db"] == pytest.approx(4, rel=1e-4)
        assert figures[f"ratio_{side}_18db"] == pytest.approx(8, rel=1e-4)
    assert figures["ratio_12db"] == pytest.approx(4, rel=1e-4)
    assert figures["ratio_18db"] == pytest.approx(8, rel=1e-4)


def test_feedback_ratio_follows_half_the_tap(tmp_path):
    figures = run_case(tmp_path, "fbnet_ratio_known", tap4_leg="2200")
    assert figures["ratio_12db"] == pytest.approx(2, rel=1e-4)
    assert figures["ratio_18db"] == pytest.approx(8, rel=1e-4)


@pytest.mark.parametrize("n_scale, worse_12db, worse_18db", [("0.995", 3.98, 7.96), ("1.03", 4.0, 8.0)])
def test_feedback_ratio_reports_the_side_farther_from_the_design_ratio(tmp_path, n_scale, worse_12db, worse_18db):
    figures = run_case(tmp_path, "fbnet_ratio_known", n_scale=n_scale)
    assert figures["ratio_p_12db"] == pytest.approx(4, rel=1e-4)
    assert figures["ratio_n_12db"] == pytest.approx(4 * float(n_scale), rel=1e-4)
    assert figures["ratio_12db"] == pytest.approx(worse_12db, rel=1e-4)
    assert figures["ratio_18db"] == pytest.approx(worse_18db, rel=1e-4)


def test_feedback_ratio_with_an_open_switch_is_nan(tmp_path):
    figures = run_case(tmp_path, "fbnet_ratio_known", tap8_leg="1e12")
    assert figures["ratio_12db"] == pytest.approx(4, rel=1e-4)
    assert math.isnan(figures["ratio_18db"])


def run_without_cell(tmp_path, case, cell):
    """Run a known case with its stand-in subcircuit removed, and return ngspice's output."""
    text = (CASES / f"{case}.sp").read_text()
    broken = re.sub(rf"(?s)\.subckt {cell}.*?\.ends {cell}\n", "", text)
    assert broken != text
    (tmp_path / "broken.sp").write_text(broken.replace("../../benches/", f"{BENCHES}/"))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    print(f"running {case} without {cell}")
    done = subprocess.run(["ngspice", "-b", "broken.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env={"PATH": subprocess.os.environ["PATH"], "SPICE_USERINIT_DIR": str(tmp_path)})
    assert re.search(r"(?m)^\s*error", done.stdout + done.stderr, re.I)
    return done.stdout


def test_feedback_ratio_without_the_network_fails(tmp_path):
    out = run_without_cell(tmp_path, "fbnet_ratio_known", "pirbb_fbnet")
    assert "ratio_12db =" not in out
    assert "ratio_18db =" not in out