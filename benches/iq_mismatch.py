"""I-to-Q gain, phase and image rejection of the channel pair"""

import argparse
import cmath
import math
import os
import pathlib
import sys


sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from rowfile import read_rows  # noqa: E402

GAIN_MHZ = 1.0
PHASE_MHZ = 25.0
IMAGE_MHZ = (1.0, 10.0, 25.0)
# middle of each setting's gain window, so the channel farther from it is the one nearer a limit
WINDOW_CENTRE_DB = {0: 12.0, 1: 18.06}


class IqError(Exception):
    pass


def read_responses(folder, suffix=""):
    """{MHz: (H_I, H_Q)} from wrdata's frequency, real and imaginary columns."""
    path = pathlib.Path(folder) / f"iq_response{suffix}.txt"
    responses = {}
    for frequency, real_i, imag_i, real_q, imag_q in read_rows(path, IqError, 5):
        mhz = round(frequency / 1e6, 6)
        if mhz in responses:
            raise IqError(f"{path}: {mhz:g} MHz appears twice")
        response_i, response_q = complex(real_i, imag_i), complex(real_q, imag_q)
        if abs(response_i) == 0 or abs(response_q) == 0:
            raise IqError(f"{path}: a channel has no response at {mhz:g} MHz")
        responses[mhz] = (response_i, response_q)
    return responses


def read_setting(folder):
    """0 for gsel low and 1 for gsel high, from gsel's share of the supply."""
    path = pathlib.Path(folder) / "iq_setting.txt"
    rows = read_rows(path, IqError, 2)
    level = rows[-1][1]
    if not 0 <= level <= 1:
        raise IqError(f"{path}: gsel level {level:g} is outside the supply")
    if 0.3 < level < 0.7:
        raise IqError(f"{path}: gsel level {level:g} selects no setting")
    return 1 if level >= 0.7 else 0


def image_rejection_db(response_i, response_q):
    """10 log10(4/|e|^2) of the complex error e = H_Q/H_I - 1."""
    error = response_q / response_i - 1
    if abs(error) == 0:
        return math.inf
    return 10 * math.log10(4 / abs(error) ** 2)


def figures(responses, setting):
    """The printed figures from {MHz: (H_I, H_Q)} and the gain setting."""
    for mhz in (GAIN_MHZ, PHASE_MHZ, *IMAGE_MHZ):
        if mhz not in responses:
            raise IqError(f"no response at {mhz:g} MHz")
    gain_i, gain_q = (20 * math.log10(abs(h)) for h in responses[GAIN_MHZ])
    centre = WINDOW_CENTRE_DB[setting]
    worst = max((gain_i, gain_q), key=lambda gain: abs(gain - centre))
    response_i, response_q = responses[PHASE_MHZ]
    phase = math.degrees(cmath.phase(response_q / response_i))
    rejection = min(image_rejection_db(*responses[mhz]) for mhz in IMAGE_MHZ)
    return {
        "gain_i_db": gain_i,
        "gain_q_db": gain_q,
        "gain_db": worst,
        "gain_diff_db": gain_q - gain_i,
        "phase_diff_deg": phase,
        "image_rejection_db": min(rejection, 200.0),
    }


def phase_shift(equal, imbalanced):
    """How far the I-to-Q phase moves, in degrees, from one pair of responses to the other."""
    before = math.degrees(cmath.phase(equal[1] / equal[0]))
    after = math.degrees(cmath.phase(imbalanced[1] / imbalanced[0]))
    return {"phase_diff_equal_deg": before, "phase_diff_imbalanced_deg": after,
            "iref_phase_shift_deg": abs(after - before)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--imbalance", action="store_true",
                        help="compare the 25 MHz phase with equal and with unequal reference currents")
    args = parser.parse_args(argv)
    print(f"iq_mismatch: reading {args.folder}")
    try:
        setting = read_setting(args.folder)
        if args.imbalance:
            equal = read_responses(args.folder)
            imbalanced = read_responses(args.folder, "_imbalanced")
            for responses in (equal, imbalanced):
                if PHASE_MHZ not in responses:
                    raise IqError(f"no response at {PHASE_MHZ:g} MHz")
            results = phase_shift(equal[PHASE_MHZ], imbalanced[PHASE_MHZ])
        else:
            results = figures(read_responses(args.folder), setting)
    except IqError as problem:
        print(f"iq_mismatch: {problem}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.8g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
