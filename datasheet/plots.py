# Datasheet plots
import pathlib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402
import numpy as np  # noqa: E402

from records import DatasheetError  # noqa: E402

WRITER = "datasheet/plots.py"
MAX_BYTES = 100_000
SIZE_INCHES = (6.4, 3.8)
SMALL_INCHES = (5.0, 3.0)
DOTS_PER_INCH = 90


def save(figure, path):
    """Write a PNG that names its script in its metadata, and refuse one of 100 kB or more."""
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(path, dpi=DOTS_PER_INCH, metadata={"Software": WRITER, "Comment": f"written by {WRITER}"})
    plt.close(figure)
    size = path.stat().st_size
    if size >= MAX_BYTES:
        raise DatasheetError(f"{path}: {size} bytes, a plot must stay under {MAX_BYTES}")
    print(f"plots: wrote {path} ({size // 1000} kB)", flush=True)


def closed_loop(curves, path, bandwidths):
    figure, axes = plt.subplots(figsize=SIZE_INCHES)
    for label, frequency, gain, style in curves:
        axes.semilogx(frequency, 20 * np.log10(np.abs(gain)), label=label, **style)
    for label, megahertz, style in bandwidths:
        axes.axvline(megahertz * 1e6, color="grey", linewidth=0.9, label=f"least bandwidth at {label}, {megahertz:.1f} MHz", **style)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("(outp - outn) / (inp - inn) (dB)")
    axes.set_ylim(-30, 25)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    save(figure, path)


def loop_gain(loops, path):
    figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5.2))
    for label, frequency, ratio, result in loops:
        shifted = np.degrees(np.unwrap(np.angle(ratio)))
        shifted -= 360 * round(shifted[0] / 360)
        line, = magnitude.semilogx(frequency, 20 * np.log10(np.abs(ratio)),
                                   label=f"{label}, {result['pm_deg']:.1f} deg at {result['fc_mhz']:.1f} MHz")
        phase.semilogx(frequency, shifted, color=line.get_color())
        magnitude.axvline(result["fc_mhz"] * 1e6, color=line.get_color(), linestyle=":")
        phase.axvline(result["fc_mhz"] * 1e6, color=line.get_color(), linestyle=":")
    magnitude.axhline(0, color="grey", linewidth=0.8)
    phase.axhline(-180, color="grey", linewidth=0.8)
    magnitude.set_ylabel("abs(T) (dB)")
    phase.set_ylabel("phase of T (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axes in (magnitude, phase):
        axes.grid(True, which="both", alpha=0.3)
    magnitude.legend(fontsize=8)
    save(figure, path)


def noise(curves, path, limit_nv, spot_hz):
    figure, axes = plt.subplots(figsize=SIZE_INCHES)
    for label, frequency, density, style in curves:
        axes.loglog(frequency, density * 1e9, label=label, **style)
    axes.plot([spot_hz], [limit_nv], "kv", label=f"limit {limit_nv:g} nV/rtHz at {spot_hz / 1e6:g} MHz")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred noise (nV/rtHz)")
    axes.yaxis.set_major_locator(matplotlib.ticker.FixedLocator([2, 5, 10, 20, 50, 100, 200]))
    axes.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axes.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    save(figure, path)


def step(curves, path, start_us, stop_us):
    figure, axes = plt.subplots(figsize=SIZE_INCHES)
    for label, time, output, style in curves:
        inside = (time >= start_us * 1e-6) & (time <= stop_us * 1e-6)
        axes.plot(time[inside] * 1e6, output[inside] * 1e3, label=label, **style)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("outp - outn (mV)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    save(figure, path)


def hd3(sweeps, path, limit_dbc, row_vppd):
    figure, axes = plt.subplots(figsize=SIZE_INCHES)
    for label, points in sweeps:
        axes.plot([vppd for _, vppd, _ in points], [dbc for _, _, dbc in points], "o-", label=label)
    axes.axhline(limit_dbc, color="grey", linestyle="--", label=f"limit {limit_dbc:g} dBc")
    axes.axvline(row_vppd, color="grey", linestyle=":", label=f"row amplitude {row_vppd:g} Vppd")
    axes.set_xlabel("output amplitude (Vppd)")
    axes.set_ylabel("HD3 at 2 MHz (dBc)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, path)


def headroom(bars, path, limits):
    labels = [label for label, _ in bars]
    figure, axes = plt.subplots(figsize=SIZE_INCHES)
    axes.bar(range(len(bars)), [value for _, value in bars], color="tab:blue")
    for name, value in limits:
        axes.axhline(value, color="grey", linestyle="--" if value else "-", linewidth=0.9)
        axes.annotate(f"{name} {value:g} mV", (-0.5, value), fontsize=8, ha="left", va="bottom")
    axes.set_xticks(range(len(bars)), labels, fontsize=8)
    axes.set_ylabel("replica headroom (mV)")
    axes.grid(True, axis="y", alpha=0.3)
    save(figure, path)


def offset(sets, path):
    figure, axes = plt.subplots(figsize=SIZE_INCHES)
    low = min(min(values) for _, values, _ in sets)
    high = max(max(values) for _, values, _ in sets)
    bins = np.linspace(low, high, 13)
    for label, values, sigma_mv in sets:
        axes.hist(values, bins=bins, histtype="step", linewidth=1.5,
                  label=f"{label}, {len(values)} samples, sigma {sigma_mv:.3g} mV")
    axes.set_xlabel("input-referred offset (mV)")
    axes.set_ylabel("samples")
    axes.grid(True, axis="y", alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, path)


def mismatch(sets, path, budget, label, unit):
    figure, axes = plt.subplots(figsize=SMALL_INCHES)
    every = [value for _, values in sets for value in values]
    bins = np.linspace(min(every), max(every), 17) if max(every) > min(every) else 17
    for setting, values in sets:
        axes.hist(values, bins=bins, histtype="step", linewidth=1.5, label=f"{setting}, {len(values)} samples")
    low, high = budget
    for limit in budget:
        axes.axvline(limit, color="grey", linestyle="--", linewidth=0.9)
    axes.plot([], [], color="grey", linestyle="--", linewidth=0.9, label=f"3 sigma budget, {low:g} to {high:g} {unit}")
    margin = 0.08 * (high - low)
    axes.set_xlim(min(low, min(every)) - margin, max(high, max(every)) + margin)
    axes.set_xlabel(f"{label} ({unit})")
    axes.set_ylabel("samples")
    axes.yaxis.set_major_locator(matplotlib.ticker.MaxNLocator(integer=True))
    axes.set_ylim(0, axes.get_ylim()[1] * 1.35)
    axes.grid(True, axis="y", alpha=0.3)
    axes.legend(fontsize=7, loc="upper left")
    save(figure, path)
