# CMFB gain measurement tests
import re
import subprocess
import tomllib

import pytest

from test_measures import BENCHES, CASES, run_case

CONFIG = CASES.parent.parent / "signoff" / "pirbb_cmfb.toml"


def row_window():
    rows = tomllib.loads(CONFIG.read_text())["spec"]
    row = next(row for row in rows if row["figure"] == "cmfb_gain.cm_gain")
    return row["min"], row["max"]


def test_known_gain_and_level(tmp_path):
    figures = run_case(tmp_path, "cmfb_gain_known")
    assert figures["cm_gain"] == pytest.approx(-0.5, rel=1e-6)
    assert figures["vcmfb_v"] == pytest.approx(0.63, abs=1e-9)


def test_twice_the_gain_reads_twice(tmp_path):
    figures = run_case(tmp_path, "cmfb_gain_known", known_gain="-1.0")
    assert figures["cm_gain"] == pytest.approx(-1.0, rel=1e-6)


def test_half_the_gain_leaves_the_row(tmp_path):
    low, high = row_window()
    gain = run_case(tmp_path, "cmfb_gain_known", known_gain="-0.265")["cm_gain"]
    assert gain == pytest.approx(-0.265, rel=1e-6)
    assert not low <= gain <= high


def test_wrong_sign_leaves_the_row(tmp_path):
    low, high = row_window()
    gain = run_case(tmp_path, "cmfb_gain_known", known_gain="0.53")["cm_gain"]
    assert gain == pytest.approx(0.53, rel=1e-6)
    assert not low <= gain <= high
    assert low <= -0.53 <= high


def test_gain_without_the_block_fails(tmp_path):
    text = (CASES / "cmfb_gain_known.sp").read_text()
    broken = re.sub(r"(?s)\.subckt pirbb_cmfb.*?\.ends pirbb_cmfb\n", "", text)
    assert broken != text
    (tmp_path / "broken.sp").write_text(broken.replace("../../benches/", f"{BENCHES}/"))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    print("running cmfb_gain_known without its block")
    done = subprocess.run(["ngspice", "-b", "broken.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env={"PATH": subprocess.os.environ["PATH"], "SPICE_USERINIT_DIR": str(tmp_path)})
    assert re.search(r"(?m)^\s*error", done.stdout + done.stderr, re.I)
    assert "cm_gain =" not in done.stdout
    assert "vcmfb_v =" not in done.stdout
