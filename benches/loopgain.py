"""Return ratio and phase margin from a Tian probe"""

import argparse
import math
import os
import pathlib
import sys

import numpy as np

import rowfile

# The probe is a voltage source from the driving node L to the driven node R
# (v(R) - v(L) = vinj) and a current source into L. The voltage run gives
# Tv = -v(L)/v(R); the current run gives Ti = iL/iR, where iR is the current
# that leaves the probe into R and iL = 1 - iR. Middlebrook's combination of the
# two is the return ratio that Tian's probe reads.


class MeasurementError(Exception):
    """The probe's data is missing or unreadable."""


class LoopRejected(Exception):
    """The data is good, and the loop has no phase margin to give."""


def read_table(path, columns):
    """Rows of a wrdata file: frequency, then real and imaginary part of each vector."""
    table = rowfile.read_rows(path, MeasurementError, 3 * columns, least=3)
    frequency = table[:, 0]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasurementError(f"{path}: the frequencies do not rise from above zero")
    vectors = [table[:, 3 * index + 1] + 1j * table[:, 3 * index + 2] for index in range(columns)]
    return frequency, vectors


def return_ratio(voltage_run, current_run):
    """T(f) from the two runs. Each file holds v(L), v(R) and iR against frequency."""
    frequency, (left_v, right_v, _) = read_table(voltage_run, 3)
    other, (_, _, right_i) = read_table(current_run, 3)
    if len(other) != len(frequency) or np.any(np.abs(other / frequency - 1) > 1e-9):
        raise MeasurementError("the two runs do not share their frequencies")
    if np.any(right_v == 0) or np.any(right_i == 0):
        raise MeasurementError("the probe saw no signal at the driven node")
    voltage_ratio = -left_v / right_v
    current_ratio = (1 - right_i) / right_i
    return frequency, (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def crossing(frequency, values, level):
    """The first frequency at which values falls through level, by log interpolation."""
    below = np.nonzero(values < level)[0]
    if len(below) == 0 or below[0] == 0:
        return None
    index = below[0]
    x0, x1 = math.log(frequency[index - 1]), math.log(frequency[index])
    y0, y1 = values[index - 1], values[index]
    return math.exp(x0 + (level - y0) * (x1 - x0) / (y1 - y0))


def margins(frequency, ratio, spot=None):
    """Phase margin, crossover and abs(T) at spot. The phase is unwrapped from the lowest frequency."""
    if ratio[0].real <= 0 or abs(ratio[0].imag) > abs(ratio[0].real):
        raise LoopRejected(f"the return ratio at {frequency[0]:.4g} Hz is {ratio[0]:.4g}, not positive: the loop is not negative feedback")
    magnitude = np.abs(ratio)
    if magnitude[0] <= 1:
        raise LoopRejected(f"abs(T) at {frequency[0]:.4g} Hz is {magnitude[0]:.4g}, so the loop never crosses unity")
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    phase -= 360 * round(phase[0] / 360)
    crossover = crossing(frequency, np.log(magnitude), 0.0)
    if crossover is None:
        raise LoopRejected("abs(T) stays above 1 over the whole sweep")
    phase_at = np.interp(math.log(crossover), np.log(frequency), phase)
    result = {"pm_deg": 180 + phase_at, "fc_mhz": crossover / 1e6, "t0_db": 20 * math.log10(magnitude[0])}
    if spot:
        if not frequency[0] <= spot <= frequency[-1]:
            raise MeasurementError(f"{spot:.4g} Hz lies outside the sweep")
        result["t_spot"] = math.exp(np.interp(math.log(spot), np.log(frequency), np.log(magnitude)))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--spot-mhz", type=float, help="also print abs(T) at this frequency")
    arguments = parser.parse_args(argv)
    folder = pathlib.Path(arguments.folder)
    try:
        frequency, ratio = return_ratio(folder / "probe_voltage.txt", folder / "probe_current.txt")
        result = margins(frequency, ratio, arguments.spot_mhz and arguments.spot_mhz * 1e6)
    except MeasurementError as problem:
        print(f"loopgain: cannot measure: {problem}", file=sys.stderr)
        return 2
    except LoopRejected as problem:
        print("pm_deg = nan")
        print(f"loopgain: no phase margin, because {problem}")
        return 0
    print(f"pm_deg = {result['pm_deg']:.3f}")
    print(f"fc_mhz = {result['fc_mhz']:.4f}")
    print(f"t0_db = {result['t0_db']:.3f}")
    if "t_spot" in result:
        print(f"t_abs_{arguments.spot_mhz:g}mhz = {result['t_spot']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
