"""Third-order intermodulation of a record of whole periods"""

import argparse
import math
import os
import pathlib
import sys

import numpy as np

import rowfile

BAND_MHZ = 25.0
LISTED_TONES = 3


class MeasurementError(Exception):
    """The record is missing, unreadable or does not fit its tones."""


def third_order_products(tones):
    """Every bin that a third-order product of the tones reaches (a + b + c and a + b - c).

    A product that takes a tone and its own image (a + b - b) is the tone's own
    compression, not intermodulation, and is left out.
    """
    tones = sorted(set(int(tone) for tone in tones))
    products = set()
    for a in tones:
        for b in tones:
            for c in tones:
                products.add(a + b + c)
                if c != a and c != b:
                    products.add(abs(a + b - c))
    return sorted(products)


def clean(tones):
    """True when no third-order product lands on a tone or at DC."""
    products = set(third_order_products(tones))
    return 0 not in products and not products & set(tones)


def place_tones(low_bin, high_bin, count):
    """Odd bins spread evenly from low_bin to high_bin, each moved to the nearest free bin.

    Odd bins keep every second-order product on an even bin and every
    third-order product on an odd one, so the two orders never share a bin.
    """
    if count < 2 or high_bin - low_bin < 2 * count:
        raise ValueError(f"{count} tones do not fit between bins {low_bin} and {high_bin}")
    tones = []
    for target in np.linspace(low_bin, high_bin, count):
        nearest = int(round(target)) | 1
        candidates = sorted(range(low_bin | 1, high_bin + 1, 2), key=lambda bin_: (abs(bin_ - nearest), bin_))
        for candidate in candidates:
            if candidate not in tones and clean(tones + [candidate]):
                tones.append(candidate)
                break
        else:
            raise ValueError(f"no free bin for a tone near bin {nearest}")
    return sorted(tones)


def read_record(path):
    """One value a line, with comment lines starting with #."""
    return rowfile.read_rows(path, MeasurementError, 1, comments=True)[:, 0]


def read_waveform(path, period):
    """The last whole period of a uniformly sampled wrdata file (time, value)."""
    time, value = rowfile.read_rows(path, MeasurementError, 2, least=3).T
    step = (time[-1] - time[0]) / (len(time) - 1)
    if np.any(np.abs(np.diff(time) - step) > 1e-3 * step):
        raise MeasurementError(f"{path}: the samples are not evenly spaced")
    samples = int(round(period / step))
    if abs(samples * step - period) > 1e-3 * step or samples + 1 > len(time):
        raise MeasurementError(f"{path}: {len(time)} samples of {step:.4g} s do not hold a period of {period:.4g} s")

    # drop the last sample, which starts the next period
    return value[-samples - 1:-1]


def spectrum(record):
    """Peak amplitude of every bin of a record that holds whole periods."""
    return np.abs(np.fft.rfft(record)) * 2 / len(record)


def measure(record, tones, band_bin):
    """Tone level, intermodulation and the worst product of a record.

    im3_dbc is the strongest third-order product at or below band_bin against
    the mean tone power, im3_total_dbc the power of all those products against
    the power of all tones. The worst product is the strongest third-order
    product below the Nyquist frequency, in or out of band.
    """
    tones = sorted(int(tone) for tone in tones)
    amplitude = spectrum(record)
    products = [bin_ for bin_ in third_order_products(tones) if bin_ < len(amplitude) - 1]
    if set(products) & set(tones):
        raise MeasurementError("a third-order product lands on a tone")
    if tones[-1] >= len(amplitude) - 1:
        raise MeasurementError(f"the record of {len(record)} samples cannot hold bin {tones[-1]}")
    in_band = [bin_ for bin_ in products if bin_ <= band_bin]
    if not in_band:
        raise MeasurementError("no third-order product falls in band")

    power = amplitude**2 / 2
    tone_power = power[tones]
    if np.any(tone_power <= 0):
        raise MeasurementError("a tone is missing from the record")
    level = tone_power.mean()
    others = np.ones(len(power), bool)
    others[[0] + tones] = False
    if tone_power.min() < 100 * power[others].max():
        raise MeasurementError("the tones are not the strongest lines of the record")
    strongest = max(in_band, key=lambda bin_: power[bin_])
    worst = max(products, key=lambda bin_: power[bin_])
    others[products] = False
    others[3 * tones[-1] + 1:] = False
    return {
        "output_vppd": float(record.max() - record.min()),
        "tone_dbv": 10 * math.log10(level),
        "im3_dbc": 10 * math.log10(power[strongest] / level),
        "im3_bin": strongest,
        "im3_total_dbc": 10 * math.log10(power[in_band].sum() / tone_power.sum()),
        "worst_bin": worst,
        "worst_dbc": 10 * math.log10(power[worst] / level),
        "other_dbc": 10 * math.log10(max(power[others].max(), 1e-300) / level),
        "product_dbc": {bin_: 10 * math.log10(max(power[bin_], 1e-300) / level) for bin_ in products},
    }


def product_lines(result, bins_per_mhz):
    """One figure a third-order product (product_7mhz_dbc = ...), for a record of a few tones."""
    lines = []
    for bin_, level in result["product_dbc"].items():
        name = format(bin_ / bins_per_mhz, "g").replace(".", "p")
        lines.append(f"product_{name}mhz_dbc = {level:.2f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--waveform", default="twotone.txt", help="wrdata file of the differential output")
    parser.add_argument("--tones-mhz", required=True, help="tone frequencies, comma separated")
    parser.add_argument("--period-us", type=float, required=True, help="period that holds every tone whole")
    parser.add_argument("--band-mhz", type=float, default=BAND_MHZ)
    arguments = parser.parse_args(argv)

    # find the tone bins of the record
    tones = []
    for text in arguments.tones_mhz.split(","):
        cycles = float(text) * arguments.period_us
        if abs(cycles - round(cycles)) > 1e-9:
            print(f"intermod: {text} MHz does not fit a whole number of times into {arguments.period_us} us", file=sys.stderr)
            return 2
        tones.append(int(round(cycles)))

    try:
        record = read_waveform(pathlib.Path(arguments.folder) / arguments.waveform, arguments.period_us * 1e-6)
        result = measure(record, tones, arguments.band_mhz * arguments.period_us)
    except MeasurementError as problem:
        print(f"intermod: cannot measure: {problem}", file=sys.stderr)
        return 2
    print(f"intermod: {len(record)} samples over {arguments.period_us:g} us, tones at {arguments.tones_mhz} MHz")
    print(f"out_vppd = {result['output_vppd']:.4f}")
    print(f"im3_dbc = {result['im3_dbc']:.2f}")
    print(f"im3_mhz = {result['im3_bin'] / arguments.period_us:.4f}")
    print(f"im3_total_dbc = {result['im3_total_dbc']:.2f}")
    print(f"worst_product_mhz = {result['worst_bin'] / arguments.period_us:.4f}")
    print(f"worst_product_dbc = {result['worst_dbc']:.2f}")
    print(f"other_dbc = {result['other_dbc']:.2f}")
    if len(tones) <= LISTED_TONES:
        print("\n".join(product_lines(result, arguments.period_us)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
