import numpy as np
import pytest

import switch_overlap

STEP = 0.05e-9
SUPPLY = 1.2
EDGES = (100e-9, 400e-9)


def ramp(time, start, rise_ns, low, high):
    """A linear edge from low to high starting at start."""
    share = np.clip((time - start) / (rise_ns * 1e-9), 0, 1)
    return low + (high - low) * share


def record(tmp_path, overlaps_ns=(3.0, 3.0), name="switch_overlap.txt"):
    """An up edge and a down edge of gsel, with the gates set to give the overlaps asked for."""
    time = np.arange(0, 700e-9, STEP)
    select = np.zeros(len(time))
    gate4 = np.zeros(len(time))
    gate8 = np.full(len(time), SUPPLY)
    for start, overlap, up in zip(EDGES, overlaps_ns, (True, False)):
        after = time >= start
        select = np.where(after, SUPPLY if up else 0.0, select)
        # The incoming gate falls over 1 ns from 2 ns after the edge and passes a tenth of the supply 0.9 ns in, and the
        # outgoing one rises over 10 ns and passes it 1 ns in, so overlap sets their distance.
        falling = ramp(time, start + 2e-9, 1.0, SUPPLY, 0.0)
        rising = ramp(time, start + (overlap + 1.9) * 1e-9, 10.0, 0.0, SUPPLY)
        if up:
            gate8 = np.where(after, falling, gate8)
            gate4 = np.where(after, rising, gate4)
        else:
            gate4 = np.where(after, falling, gate4)
            gate8 = np.where(after, rising, gate8)
    path = tmp_path / name
    np.savetxt(path, np.column_stack([time, select, time, gate4, time, gate8]))
    return path


def test_overlap_of_known_gates(tmp_path):
    results, least = switch_overlap.measure(record(tmp_path, overlaps_ns=(3.0, 1.5)), EDGES)
    assert results[0][0] and not results[1][0]
    assert results[0][1] * 1e9 == pytest.approx(3.0, abs=0.02)
    assert least * 1e9 == pytest.approx(1.5, abs=0.02)


@pytest.mark.parametrize("overlaps", [(-1.0, 2.0), (2.0, -1.0)])
def test_break_before_make_is_negative_in_both_orders(tmp_path, overlaps):
    _, least = switch_overlap.measure(record(tmp_path, overlaps_ns=overlaps), EDGES)
    assert least * 1e9 == pytest.approx(-1.0, abs=0.02)


def test_swapped_gates_fail(tmp_path):
    path = record(tmp_path)
    rows = np.loadtxt(path)
    rows[:, [3, 5]] = rows[:, [5, 3]]
    np.savetxt(path, rows)
    with pytest.raises(switch_overlap.OverlapError, match="gates do not match"):
        switch_overlap.measure(path, EDGES)


def test_gate_that_never_moves_fails(tmp_path):
    path = record(tmp_path)
    rows = np.loadtxt(path)
    rows[:, 5] = SUPPLY
    np.savetxt(path, rows)
    with pytest.raises(switch_overlap.OverlapError):
        switch_overlap.measure(path, EDGES)


def test_missing_record_fails(tmp_path):
    with pytest.raises(switch_overlap.OverlapError, match="no such file"):
        switch_overlap.measure(tmp_path / "absent.txt", EDGES)


def test_garbled_record_fails(tmp_path):
    path = record(tmp_path)
    lines = path.read_text().splitlines()
    lines[300] = "1e-8 0.0 oops"
    path.write_text("\n".join(lines))
    with pytest.raises(switch_overlap.OverlapError):
        switch_overlap.measure(path, EDGES)


def test_command_prints_the_least_overlap(tmp_path, capsys):
    record(tmp_path, overlaps_ns=(3.0, 1.5))
    assert switch_overlap.main(["--folder", str(tmp_path), "--edges-ns", "100,400"]) == 0
    assert "\noverlap_ns = 1.5" in capsys.readouterr().out


def test_command_fails_on_a_missing_record(tmp_path):
    assert switch_overlap.main(["--folder", str(tmp_path), "--edges-ns", "100,400"]) == 2
