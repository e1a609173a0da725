# CMFB gain measurement tests
import tomllib

import pytest

from test_measures import CASES, run_case, run_without_cell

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
    out = run_without_cell(tmp_path, "cmfb_gain_known", "pirbb_cmfb")
    assert "cm_gain =" not in out
    assert "vcmfb_v =" not in out
