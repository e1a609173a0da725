import re

import numpy as np
import pytest

import zero_nodes
from test_measures import run_case


def run_known(tmp_path, **parameters):
    """Run the known stage in ngspice and measure its records."""
    run_case(tmp_path, "zero_nodes_known", **parameters)
    return zero_nodes.placement(zero_nodes.read_nodes(tmp_path / "zero_drive.txt"),
                                zero_nodes.read_nodes(tmp_path / "zero_inject.txt"))


def test_known_stage(tmp_path):
    figures = run_known(tmp_path)
    assert figures["zero_ratio"] == pytest.approx(0.5 * 5 / 2.25, rel=1e-3)
    assert figures["rz_cc_ps"] == pytest.approx(500.0, rel=1e-3)
    assert figures["gm6_ms"] == pytest.approx(5.0, rel=1e-3)
    assert figures["c_out_ff"] == pytest.approx(2250.0, rel=1e-3)


def test_zero_node_capacitance_is_taken_out(tmp_path):
    figures = run_known(tmp_path, cnode="100f")
    assert figures["cp_per_cc"] == pytest.approx(0.1, rel=1e-2)
    assert figures["zero_ratio"] == pytest.approx(0.5 * 5 / 2.25, rel=1e-3)


def test_half_the_resistor_halves_the_ratio(tmp_path):
    assert run_known(tmp_path, rzero="250")["zero_ratio"] == pytest.approx(0.25 * 5 / 2.25, rel=1e-3)


def test_twice_the_load(tmp_path):
    assert run_known(tmp_path, cout="2.5p")["zero_ratio"] == pytest.approx(2.5 / 3.5, rel=1e-3)


def test_swapped_nodes_fail(tmp_path):
    run_case(tmp_path, "zero_nodes_known")
    drive, inject = (zero_nodes.read_nodes(tmp_path / name) for name in ("zero_drive.txt", "zero_inject.txt"))
    swapped = [(frequency, zero_node, o1, out) for frequency, o1, zero_node, out in (drive, inject)]
    with pytest.raises(zero_nodes.ZeroError):
        zero_nodes.placement(*swapped)


def test_command_prints_the_ratio(tmp_path, capsys):
    run_known(tmp_path)
    assert zero_nodes.main(["--folder", str(tmp_path)]) == 0
    assert re.search(r"^zero_ratio = 1\.11", capsys.readouterr().out, re.M)


def test_missing_record_fails(tmp_path):
    assert zero_nodes.main(["--folder", str(tmp_path)]) == 2


def test_missing_injection_run_fails(tmp_path):
    run_known(tmp_path)
    (tmp_path / "zero_inject.txt").unlink()
    assert zero_nodes.main(["--folder", str(tmp_path)]) == 2


def test_garbled_record_fails(tmp_path):
    (tmp_path / "zero_nodes.txt").write_text("5e6 1 2 5e6 3 4 5e6 five 6\n1e7 1 2 1e7 3 4 1e7 5 6\n")
    with pytest.raises(zero_nodes.ZeroError, match="not a row of numbers"):
        zero_nodes.read_nodes(tmp_path / "zero_nodes.txt")


def test_vectors_on_other_frequencies_fail(tmp_path):
    rows = np.array([[5e6, 1, 0, 5e6, 2, 0, 5e6, 3, 0], [1e7, 1, 0, 2e7, 2, 0, 1e7, 3, 0]])
    np.savetxt(tmp_path / "zero_nodes.txt", rows)
    with pytest.raises(zero_nodes.ZeroError, match="share"):
        zero_nodes.read_nodes(tmp_path / "zero_nodes.txt")
