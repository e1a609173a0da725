# Bias output current measurement tests
import os
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "bias_currents_known.sp"
BENCHES = ROOT / "benches"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
OUTPUTS = ("ib_tail", "ib_out", "ib_rep", "ib_cm")


def simulate(tmp_path, text, label):
    (tmp_path / "case.sp").write_text(text.replace("../../benches/", f"{BENCHES}/"))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    print(f"running bias_currents_known {label}")
    return subprocess.run(["ngspice", "-b", "case.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env={"PATH": os.environ["PATH"], "SPICE_USERINIT_DIR": str(tmp_path)})


def measure(tmp_path, **parameters):
    """Run the known case with some parameters changed and return its printed figures."""
    text = CASE.read_text()
    for key, value in parameters.items():
        text, count = re.subn(rf"\b{key}=\S+", f"{key}={value}", text, count=1)
        assert count == 1, key
    done = simulate(tmp_path, text, f"with {parameters or 'its defaults'}")
    assert done.returncode == 0, done.stdout[-2000:]
    assert not re.search(r"(?m)^\s*error", done.stdout, re.I), done.stdout[-2000:]
    return {name: float(value) for name, value in FIGURE.findall(done.stdout)}


def assert_fails(done):
    assert done.returncode != 0 or re.search(r"(?m)^\s*error", done.stdout + done.stderr, re.I)
    assert "current_error_pct =" not in done.stdout


def test_known_currents(tmp_path):
    figures = measure(tmp_path)
    assert figures["iref_ua"] == pytest.approx(10, rel=1e-6)
    for name, microamps in zip(OUTPUTS, (10.2, 9.9, 10.0, 10.1)):
        assert figures[f"{name}_ua"] == pytest.approx(microamps, rel=1e-6), name
    assert figures["current_error_pct"] == pytest.approx(2.0, rel=1e-4)


@pytest.mark.parametrize("tail, cm", [("10.4u", "9.8u"), ("9.8u", "10.4u")])
def test_worst_output_in_either_order(tmp_path, tail, cm):
    figures = measure(tmp_path, tail_amps=tail, out_amps="10u", cm_amps=cm)
    assert figures["current_error_pct"] == pytest.approx(4.0, rel=1e-4)


@pytest.mark.parametrize("tail, cm", [("9.6u", "10.2u"), ("10.2u", "9.6u")])
def test_worst_output_below_iref(tmp_path, tail, cm):
    figures = measure(tmp_path, tail_amps=tail, out_amps="10u", cm_amps=cm)
    assert figures["current_error_pct"] == pytest.approx(4.0, rel=1e-4)


def test_doubled_output(tmp_path):
    figures = measure(tmp_path, out_amps="20u")
    assert figures["ib_out_ua"] == pytest.approx(20, rel=1e-6)
    assert figures["current_error_pct"] == pytest.approx(100, rel=1e-4)


def test_error_follows_iref(tmp_path):
    figures = measure(tmp_path, iref="20u", tail_amps="20u", out_amps="20u", rep_amps="20.6u", cm_amps="20u")
    assert figures["iref_ua"] == pytest.approx(20, rel=1e-6)
    assert figures["current_error_pct"] == pytest.approx(3.0, rel=1e-4)


def test_missing_block_fails(tmp_path):
    text = CASE.read_text()
    broken = re.sub(r"(?s)\.subckt pirbb_bias.*?\.ends pirbb_bias\n", "", text)
    assert broken != text
    assert_fails(simulate(tmp_path, broken, "without its block"))


def test_missing_iref_fails(tmp_path):
    text = CASE.read_text()
    broken = text.replace(".param vdd=1.2 iref=10u", ".param vdd=1.2")
    assert broken != text
    assert_fails(simulate(tmp_path, broken, "without iref"))
