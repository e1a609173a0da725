import math

import numpy as np
import pytest

import gain_change

TONE = 2e6
STEP = 0.25e-9
SUPPLY = 1.2
EDGES = (2.125e-6, 4.125e-6)
SEGMENT = 2e-6


def record(tmp_path, taus_ns=(10.0, 10.0), glitch=None, name="gain_change.txt"):
    """An up edge from 0.15 V to 0.3 V of tone amplitude at a peak of the tone, then a down edge, each settling exponentially."""
    time = np.arange(0, EDGES[1] + SEGMENT, STEP)
    amplitude = np.full(len(time), 0.15)
    select = np.zeros(len(time))
    levels = ((0.15, 0.3), (0.3, 0.15))
    for start, tau, (old, new), up in zip(EDGES, taus_ns, levels, (True, False)):
        after = time >= start
        amplitude[after] = new + (old - new) * np.exp(-(time[after] - start) / (tau * 1e-9))
        select = np.where(after, SUPPLY if up else 0.0, select)
    output = amplitude * np.sin(2 * math.pi * TONE * time)
    if glitch is not None:
        at, volts = glitch
        output[(time >= at) & (time < at + 2e-9)] += volts
    path = tmp_path / name
    np.savetxt(path, np.column_stack([time, output, time, select]))
    return path


def expected_settle(tau_ns, old, new):
    """Time after a peak at which (old - new) exp(-t/tau) cos(wt) falls to the band, by bisection."""
    def excess(ns):
        return abs(old - new) * math.exp(-ns / tau_ns) * math.cos(2 * math.pi * TONE * ns * 1e-9) - gain_change.SETTLE_BAND * new
    low, high = 0.0, 0.25e9 / TONE
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if excess(middle) > 0 else (low, middle)
    return low


def test_settling_of_a_known_exponential(tmp_path):
    results, worst = gain_change.measure(record(tmp_path, taus_ns=(20.0, 10.0)), EDGES, SEGMENT, TONE)
    assert results[0]["up"] and not results[1]["up"]
    assert results[0]["settle"] * 1e9 == pytest.approx(expected_settle(20.0, 0.15, 0.3), rel=0.05)
    assert results[1]["settle"] * 1e9 == pytest.approx(expected_settle(10.0, 0.3, 0.15), rel=0.05)
    assert results[0]["amplitude"] == pytest.approx(0.3, rel=1e-3)
    assert results[1]["amplitude"] == pytest.approx(0.15, rel=1e-3)


@pytest.mark.parametrize("taus", [(40.0, 10.0), (10.0, 40.0)])
def test_worst_settling_in_both_orders(tmp_path, taus):
    _, worst = gain_change.measure(record(tmp_path, taus_ns=taus), EDGES, SEGMENT, TONE)
    slowest = max(expected_settle(taus[0], 0.15, 0.3), expected_settle(taus[1], 0.3, 0.15))
    assert worst["settle_ns"] == pytest.approx(slowest, rel=0.05)


def test_excursion_of_the_down_edge_is_the_old_amplitude(tmp_path):
    results, _ = gain_change.measure(record(tmp_path), EDGES, SEGMENT, TONE)
    assert results[0]["excursion"] == pytest.approx(0.0, abs=2e-3)
    assert results[1]["excursion"] == pytest.approx(0.15, abs=3e-3)


def test_glitch_shows_as_excursion(tmp_path):
    at = EDGES[0] + 50e-9
    _, worst = gain_change.measure(record(tmp_path, glitch=(at, 0.4)), EDGES, SEGMENT, TONE)
    tone = 0.3 * math.sin(2 * math.pi * TONE * at)
    assert worst["excursion_mv"] == pytest.approx((tone + 0.4 - 0.3) * 1e3, abs=5)


def test_clean_edges_have_no_glitch(tmp_path):
    results, worst = gain_change.measure(record(tmp_path), EDGES, SEGMENT, TONE)
    assert results[0]["old_amplitude"] == pytest.approx(0.15, rel=1e-3)
    assert results[1]["old_amplitude"] == pytest.approx(0.3, rel=1e-3)
    assert worst["glitch_mv"] == pytest.approx(0.0, abs=2)
    assert min(result["glitch"] for result in results) >= 0


@pytest.mark.parametrize("edge", [0, 1])
def test_glitch_beyond_the_larger_envelope_at_either_edge(tmp_path, edge):
    # a 2 ns spike at the next negative peak reaching 0.1 V beyond the larger envelope of 0.3 V
    new = (0.3, 0.15)[edge]
    at = EDGES[edge] + 0.5 / TONE
    results, worst = gain_change.measure(record(tmp_path, glitch=(at, -(0.4 - new))), EDGES, SEGMENT, TONE)
    assert results[edge]["glitch"] == pytest.approx(0.1, abs=2e-3)
    assert results[1 - edge]["glitch"] == pytest.approx(0.0, abs=2e-3)
    assert worst["glitch_mv"] == pytest.approx(100, abs=2)


def test_record_without_the_tone_before_the_first_edge_fails(tmp_path):
    path = record(tmp_path)
    rows = np.loadtxt(path)
    np.savetxt(path, rows[rows[:, 0] >= EDGES[0] - 0.5e-6])
    with pytest.raises(gain_change.GainChangeError, match="before the edge"):
        gain_change.measure(path, EDGES, SEGMENT, TONE)


def test_unsettled_edge_reads_the_whole_segment(tmp_path):
    results, _ = gain_change.measure(record(tmp_path, taus_ns=(2000.0, 10.0)), EDGES, SEGMENT, TONE)
    assert results[0]["settle"] == pytest.approx(EDGES[1] - EDGES[0])


def test_missing_record_fails(tmp_path):
    with pytest.raises(gain_change.GainChangeError, match="no such file"):
        gain_change.measure(tmp_path / "absent.txt", EDGES, SEGMENT, TONE)


def test_garbled_record_fails(tmp_path):
    path = record(tmp_path)
    lines = path.read_text().splitlines()
    lines[500] = "0.1 nan-ish 0.2"
    path.write_text("\n".join(lines))
    with pytest.raises(gain_change.GainChangeError):
        gain_change.measure(path, EDGES, SEGMENT, TONE)


def test_short_record_fails(tmp_path):
    path = record(tmp_path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]))
    with pytest.raises(gain_change.GainChangeError, match="does not reach"):
        gain_change.measure(path, EDGES, SEGMENT, TONE)


def test_command_prints_the_worst_figures(tmp_path, capsys):
    record(tmp_path)
    status = gain_change.main(["--folder", str(tmp_path), "--edges-us", "2.125,4.125", "--segment-us", "2"])
    out = capsys.readouterr().out
    assert status == 0
    for name in ("settle_ns", "excursion_mv", "glitch_mv"):
        assert f"\n{name} = " in out


def test_command_fails_on_a_missing_record(tmp_path):
    assert gain_change.main(["--folder", str(tmp_path), "--edges-us", "2.125,4.125", "--segment-us", "2"]) == 2
