"""Settling and excursion of a gain change under signal"""

import argparse
import math
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from rowfile import read_rows  # noqa: E402

SETTLE_BAND = 0.01
FIT_SECONDS = 1e-6
LEAST_AMPLITUDE = 1e-3


class GainChangeError(Exception):
    pass


def read_record(path):
    """time, differential output and gsel from wrdata's pairs of columns."""
    rows = read_rows(path, GainChangeError, 4, least=100)
    time = rows[:, 0]
    if not np.allclose(rows[:, 2], time):
        raise GainChangeError(f"{path}: the columns do not share one time axis")
    if np.any(np.diff(time) <= 0):
        raise GainChangeError(f"{path}: time does not rise")
    return time, rows[:, 1], rows[:, 3]


def fit_tone(time, signal, hertz):
    """Amplitude, sine and cosine weights and offset of a tone by least squares."""
    omega = 2 * math.pi * hertz
    basis = np.column_stack([np.sin(omega * time), np.cos(omega * time), np.ones(len(time))])
    weights, *_ = np.linalg.lstsq(basis, signal, rcond=None)
    return math.hypot(weights[0], weights[1]), weights


def old_envelope(time, output, start, hertz):
    """Amplitude of the steady tone in the fit window just before an edge."""
    fitted = (time >= start - FIT_SECONDS) & (time < start)
    if time[0] > start - FIT_SECONDS or fitted.sum() < 100:
        raise GainChangeError(f"the record holds less than the fit window before the edge at {start * 1e6:.3f} us")
    amplitude, _ = fit_tone(time[fitted], output[fitted], hertz)
    if amplitude < LEAST_AMPLITUDE:
        raise GainChangeError(f"no tone before the edge at {start * 1e6:.3f} us")
    return amplitude


def measure_edge(time, output, select, start, stop, hertz):
    """Figures of one gain change whose gsel edge starts at start, with the next edge at stop."""
    fit_from = stop - FIT_SECONDS
    if fit_from <= start or time[-1] < stop - (time[1] - time[0]) * 2:
        raise GainChangeError(f"the record does not reach {stop * 1e6:.3f} us, or the segment is shorter than the fit")
    window = (time >= start) & (time < stop)
    fitted = (time >= fit_from) & (time < stop)
    amplitude, weights = fit_tone(time[fitted], output[fitted], hertz)
    if amplitude < LEAST_AMPLITUDE:
        raise GainChangeError(f"no tone after the edge at {start * 1e6:.3f} us")
    omega = 2 * math.pi * hertz
    seconds = time[window]
    steady = weights[0] * np.sin(omega * seconds) + weights[1] * np.cos(omega * seconds) + weights[2]
    error = np.abs(output[window] - steady)

    # settling, judged before the fit window
    judged = seconds < fit_from
    late = np.nonzero(error[judged] > SETTLE_BAND * amplitude)[0]
    settle = 0.0 if len(late) == 0 else seconds[judged][late[-1]] - start
    if len(late) and late[-1] == judged.sum() - 1:
        settle = stop - start

    # excursion beyond the new envelope, and glitch beyond the larger of old and new
    old_amplitude = old_envelope(time, output, start, hertz)
    peak = np.max(np.abs(output[window] - weights[2]))
    excursion = peak - amplitude
    glitch = max(0.0, peak - max(amplitude, old_amplitude))

    # direction of the edge
    before = select[time < start]
    if len(before) == 0:
        raise GainChangeError(f"no gsel level before the edge at {start * 1e6:.3f} us")
    low_before = before[-1] < select[window][-1]
    return {"up": bool(low_before), "amplitude": amplitude, "old_amplitude": old_amplitude, "settle": settle,
            "excursion": excursion, "glitch": glitch}


def measure(path, edges, segment, hertz):
    """Figures of every edge and the worst of each."""
    time, output, select = read_record(path)
    results = []
    for number, start in enumerate(edges):
        stop = edges[number + 1] if number + 1 < len(edges) else start + segment
        results.append(measure_edge(time, output, select, start, stop, hertz))
    worst = {
        "settle_ns": max(result["settle"] for result in results) * 1e9,
        "excursion_mv": max(result["excursion"] for result in results) * 1e3,
        "glitch_mv": max(result["glitch"] for result in results) * 1e3,
    }
    return results, worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--record", default="gain_change.txt")
    parser.add_argument("--edges-us", required=True, help="start of each gsel edge, comma separated")
    parser.add_argument("--segment-us", type=float, required=True, help="time after the last edge")
    parser.add_argument("--tone-mhz", type=float, default=2.0)
    arguments = parser.parse_args(argv)
    try:
        edges = [float(word) * 1e-6 for word in arguments.edges_us.split(",")]
        results, worst = measure(pathlib.Path(arguments.folder) / arguments.record, edges, arguments.segment_us * 1e-6, arguments.tone_mhz * 1e6)
    except (GainChangeError, ValueError) as problem:
        print(f"gain_change: {problem}", file=sys.stderr)
        return 2
    for number, result in enumerate(results):
        kind = "up" if result["up"] else "down"
        print(f"gain_change: edge {number} ({kind}) amplitude {result['amplitude'] * 1e3:.1f} mV, "
              f"settled in {result['settle'] * 1e9:.1f} ns, excursion {result['excursion'] * 1e3:.1f} mV, "
              f"glitch {result['glitch'] * 1e3:.1f} mV")
    for name, value in worst.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
