"""Model parameters of pirbb from block simulations"""

import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import rowfile  # noqa: E402

# Gain settings, gsel low and high, as the parameter file names them
SETTINGS = ("12db", "18db")

# Figures that the parameter file gives once for each setting
SETTING_FIGURES = (
    "feedback_ohms", "sum_farads",
    "core_gain", "dominant_pole_hz", "output_pole_hz", "zero_hz", "third_pole_hz", "feedthrough_zero_hz",
)

# Names of the model's parameter file, in the order that it is written
PARAMETERS = (
    ("input_ohms",)
    + tuple(f"{name}_{setting}" for setting in SETTINGS for name in SETTING_FIGURES)
    + ("cubic_per_v2", "clip_high_v", "clip_low_v")
)

# Fit band of the core's open-loop response
FIT_LOW_HZ = 1e3
FIT_HIGH_HZ = 2e9
FIT_ITERATIONS = 400

# Starting points of the fit, below the first pole and above it
START_OUTPUT_POLE_HZ = 3e8
START_ZERO_HZ = 2e8
START_THIRD_POLE_HZ = 1e9
START_FEEDTHROUGH_ZERO_HZ = 2e9


class ModelError(Exception):
    """A block simulation gave data that the model cannot be built from."""


def at_setting(params, setting):
    """The figures of one gain setting under their plain names, as the formulas below take them."""
    if setting not in SETTINGS:
        raise ModelError(f"unknown gain setting {setting!r}")
    flat = {name: value for name, value in params.items() if not name.endswith(tuple(f"_{s}" for s in SETTINGS))}
    for name in SETTING_FIGURES:
        key = f"{name}_{setting}"
        if key not in params:
            raise ModelError(f"parameters not found: {key}")
        flat[name] = params[key]
    return flat


def read_table(path, columns, complex_values=True):
    """Frequency (or sweep value) and the vectors of a wrdata file."""
    width = 3 if complex_values else 2
    table = rowfile.read_rows(path, ModelError, width * columns, least=2)
    sweep = table[:, 0]
    if complex_values:
        vectors = [table[:, 3 * index + 1] + 1j * table[:, 3 * index + 2] for index in range(columns)]
    else:
        vectors = [table[:, 2 * index + 1] for index in range(columns)]
    return sweep, vectors


def core_response(params, frequency):
    """Open-loop differential gain of the core, inverting."""
    s = 1j * np.asarray(frequency, dtype=float)
    return (-params["core_gain"] * (1 + s / params["zero_hz"]) * (1 - s / params["feedthrough_zero_hz"])
            / ((1 + s / params["dominant_pole_hz"]) * (1 + s / params["output_pole_hz"])
               * (1 + s / params["third_pole_hz"])))


def fit_core(frequency, core):
    """Core gain, poles and zeros that best match a measured open-loop response.

    Levenberg-Marquardt on the logarithms of the figures, so that every pole and
    zero stays positive, minimising the relative complex error over the fit band.
    """
    frequency = np.asarray(frequency, dtype=float)
    core = np.asarray(core, dtype=complex)
    band = (frequency >= FIT_LOW_HZ) & (frequency <= FIT_HIGH_HZ)
    if band.sum() < 20:
        raise ModelError(f"only {band.sum()} points between {FIT_LOW_HZ:g} and {FIT_HIGH_HZ:g} Hz")
    frequency, core = frequency[band], core[band]
    if np.real(core[0]) >= 0:
        raise ModelError("the core does not invert at the lowest frequency")
    names = ("core_gain", "dominant_pole_hz", "output_pole_hz", "zero_hz", "third_pole_hz", "feedthrough_zero_hz")

    def unpack(point):
        return dict(zip(names, np.exp(point)))

    def residual(point):
        error = core_response(unpack(point), frequency) / core - 1
        return np.concatenate([error.real, error.imag])

    # start from the low-frequency gain and its -3 dB point
    gain = abs(core[0])
    below = np.nonzero(abs(core) < gain / math.sqrt(2))[0]
    if len(below) == 0:
        raise ModelError("the core's gain never falls 3 dB inside the fit band")
    point = np.log([gain, frequency[below[0]], START_OUTPUT_POLE_HZ, START_ZERO_HZ,
                    START_THIRD_POLE_HZ, START_FEEDTHROUGH_ZERO_HZ])
    cost = np.sum(residual(point) ** 2)
    damping = 1e-2
    for _ in range(FIT_ITERATIONS):
        error = residual(point)
        jacobian = np.empty((len(error), len(point)))
        for index in range(len(point)):
            nudged = point.copy()
            nudged[index] += 1e-7
            jacobian[:, index] = (residual(nudged) - error) / 1e-7
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        while damping < 1e12:
            step = np.linalg.solve(normal + damping * np.diag(np.diag(normal)), -gradient)
            trial = np.sum(residual(point + step) ** 2)
            if trial < cost:
                point, cost = point + step, trial
                damping /= 3
                break
            damping *= 5
        if damping >= 1e12 or np.max(np.abs(step)) < 1e-10:
            break
    params = unpack(point)
    params["fit_error_pct"] = 100 * float(np.sqrt(cost / len(frequency)))
    return params


def fbnet_values(frequency, input_leg, feedback_leg, sum_admittance):
    """Input and feedback resistance at the lowest frequency, and the summing node's capacitance at the highest."""
    low, high = int(np.argmin(frequency)), int(np.argmax(frequency))
    if frequency[high] <= frequency[low]:
        raise ModelError("the feedback network was simulated at one frequency only")
    input_ohms = float(np.real(input_leg[low]))
    feedback_ohms = float(np.real(feedback_leg[low]))
    if input_ohms <= 0 or feedback_ohms <= 0:
        raise ModelError(f"feedback network resistances {input_ohms:g} and {feedback_ohms:g} Ohm are not positive")
    farads = float(np.imag(sum_admittance[high]) / (2 * math.pi * frequency[high]))
    return input_ohms, feedback_ohms, max(farads, 0.0)


def loop_crossing(frequency, core, feedback):
    """Frequency where the loop's gain |core * feedback| falls through 1."""
    loop = np.abs(core * feedback)
    below = np.nonzero(loop < 1)[0]
    if len(below) == 0 or below[0] == 0:
        raise ModelError("the loop gain does not cross 1 inside the sweep")
    index = below[0]
    fraction = math.log(loop[index - 1]) / (math.log(loop[index - 1]) - math.log(loop[index]))
    return math.exp(math.log(frequency[index - 1]) + fraction * math.log(frequency[index] / frequency[index - 1]))


def input_farads(frequency, admittance, at_hz):
    """Capacitance of the core's input, interpolated at one frequency."""
    farads = np.imag(admittance) / (2 * math.pi * frequency)
    return float(np.interp(math.log(at_hz), np.log(frequency), farads))


def clip_levels(drive, output):
    """Highest and lowest differential output of a DC sweep, in either sweep order."""
    output = np.real(np.asarray(output))
    if len(output) < 3:
        raise ModelError("the DC sweep holds fewer than three points")
    high, low = float(np.max(output)), float(np.min(output))
    if not high > 0 > low:
        raise ModelError(f"the DC sweep does not reach both signs ({low:g} to {high:g} V)")
    return high, low


def feedback_figures(params, source_ohms):
    """Input divider, feedback ratio and summing-node time constant."""
    leg = source_ohms + params["input_ohms"]
    feedback = params["feedback_ohms"]
    alpha = feedback / (leg + feedback)
    beta = leg / (leg + feedback)
    tau = params["sum_farads"] * leg * feedback / (leg + feedback)
    return alpha, beta, tau


def loop_gain(params, frequency, source_ohms):
    """Return ratio of the model's loop, positive at low frequency."""
    _, beta, tau = feedback_figures(params, source_ohms)
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    return -core_response(params, np.asarray(frequency, dtype=float)) * beta / (1 + s * tau)


def closed_loop(params, frequency, source_ohms):
    """Differential gain from the input pins to the outputs, as the model forms it."""
    alpha, beta, tau = feedback_figures(params, source_ohms)
    leg = source_ohms + params["input_ohms"]
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    core = core_response(params, np.asarray(frequency, dtype=float))
    summing = alpha / (1 + s * tau - beta * core)
    output = core * summing
    pins = 1 - source_ohms * (1 - summing) / leg
    return output / pins


def cubic_from_harmonics(first, third, loop_at_third):
    """Cubic of the core's output stage from the closed loop's harmonics, and its phase error.

    first and third are the output's phasors of sin(wt) and sin(3wt). A cubic
    c v^3 at the core's output adds -c A^3/4 at 3w, which the loop divides by
    1 + T(3w), so c = -4 third (1 + T) / first^3. A real circuit gives that
    ratio a phase, so the cubic keeps its magnitude, which sets the harmonic's
    level, and takes the sign of its real part.
    """
    ratio = complex(-4 * third * (1 + loop_at_third) / first ** 3)
    sign = 1.0 if ratio.real >= 0 else -1.0
    phase = math.degrees(math.atan2(ratio.imag * sign, ratio.real * sign))
    return sign * abs(ratio), phase


def write_parameters(path, params, header_lines):
    """The model's parameter file, one 'name value' line each."""
    missing = [name for name in PARAMETERS if name not in params]
    if missing:
        raise ModelError(f"parameters not found: {', '.join(missing)}")
    lines = [f"# {line}" for line in header_lines]
    for name in PARAMETERS:
        value = float(params[name])
        if not math.isfinite(value):
            raise ModelError(f"{name} is not finite")
        lines.append(f"{name} {value:.9e}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")
