"""Gain and bandwidth from a step record"""

import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import rowfile  # noqa: E402

# Frequency that the ac bench takes as the low-frequency gain
REFERENCE_HZ = 1e4
GAIN_HZ = 1e6
SCAN_LOW_HZ = 1e6
SCAN_HIGH_HZ = 1e10
SCAN_POINTS_PER_DECADE = 50
BISECTIONS = 40


class StepError(Exception):
    """The step record is missing, empty or unreadable."""


def read_step(path):
    """Time, differential input and differential output of a step record."""
    time, vin, vout = rowfile.read_rows(path, StepError, 3, least=100, comments=True).T
    if np.any(np.diff(time) <= 0):
        raise StepError(f"{path}: time does not rise")
    return time, vin, vout


class StepResponse:
    """Transfer function from the derivatives of a step's input and output."""

    def __init__(self, time, vin, vout):
        self.time = np.asarray(time, dtype=float)[1:]
        self.din = np.diff(np.asarray(vin, dtype=float))
        self.dout = np.diff(np.asarray(vout, dtype=float))
        if not np.any(self.din):
            raise StepError("the input never moves")
        settle = max(1, len(self.dout) // 20)
        if np.max(np.abs(self.dout[-settle:])) > 1e-3 * np.max(np.abs(self.dout)):
            raise StepError("the output has not settled by the end of the record")

    def at(self, frequency):
        turn = np.exp(-2j * math.pi * frequency * self.time)
        return (self.dout @ turn) / (self.din @ turn)

    def gain_db(self, frequency):
        return 20 * math.log10(abs(self.at(frequency)))


def gain_and_bandwidth(response):
    """Gain at 1 MHz and the first frequency 3 dB below the gain at 10 kHz."""
    edge = response.gain_db(REFERENCE_HZ) - 3
    decades = math.log10(SCAN_HIGH_HZ / SCAN_LOW_HZ)
    grid = np.logspace(math.log10(SCAN_LOW_HZ), math.log10(SCAN_HIGH_HZ),
                       int(decades * SCAN_POINTS_PER_DECADE) + 1)
    previous = grid[0]
    if response.gain_db(previous) < edge:
        raise StepError(f"the gain is already 3 dB down at {previous:g} Hz")
    for frequency in grid[1:]:
        if response.gain_db(frequency) < edge:
            low, high = previous, frequency
            for _ in range(BISECTIONS):
                middle = math.sqrt(low * high)
                if response.gain_db(middle) < edge:
                    high = middle
                else:
                    low = middle
            return response.gain_db(GAIN_HZ), math.sqrt(low * high)
        previous = frequency
    raise StepError(f"the gain does not fall 3 dB below {SCAN_HIGH_HZ:g} Hz")


def bandwidth_error_pct(model_hz, transistor_hz):
    """Distance of the model's bandwidth from the transistors', in percent of the latter."""
    if not transistor_hz > 0:
        raise ValueError("the transistors' bandwidth must be positive")
    return 100 * abs(model_hz - transistor_hz) / transistor_hz
