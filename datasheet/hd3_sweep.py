# HD3 against output amplitude
import argparse
import concurrent.futures
import os
import pathlib
import re
import shutil
import subprocess
import sys

from records import DatasheetError, figure, read_text

# input peak per side in mV, with the hd3 row's own 40.2 mV among them
INPUT_PEAKS_MV = (10, 20, 40.2, 60, 80, 100)
PEAK_PARAMETER = re.compile(r"\binput_peak=(\S+)")
ERROR_LINE = re.compile(r"(?m)^\s*error", re.I)


def spice_init(folder):
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    models = sorted(kit.glob("*.osdi"))
    if not models:
        raise DatasheetError(f"{kit}: no compiled device models")
    (folder / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi {path}\n" for path in models))


def bench_peak_mv(source):
    """The input peak of the hd3 deck in a run folder."""
    found = PEAK_PARAMETER.findall(read_text(pathlib.Path(source) / "run.sp"))
    if len(found) != 1 or not found[0].endswith("m"):
        raise DatasheetError(f"{source}/run.sp: expected one input_peak in mV, found {found}")
    return float(found[0][:-1])


def run_point(source, scratch, peak_mv):
    """Run the deck of source at one input peak and return (peak, out_vppd, hd3_dbc)."""
    folder = scratch / f"peak_{peak_mv:g}mv"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    # copy the deck with the new amplitude
    deck = PEAK_PARAMETER.sub(f"input_peak={peak_mv:g}m", read_text(source / "run.sp"))
    (folder / "run.sp").write_text(deck)
    shutil.copy(source / "cells.spice", folder / "cells.spice")
    spice_init(folder)

    # simulate
    print(f"hd3_sweep: {peak_mv:g} mV peak per side in {folder}", flush=True)
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    text = read_text(folder / "run.log")
    if done.returncode != 0 or ERROR_LINE.search(text):
        raise DatasheetError(f"{folder}/run.log: ngspice failed at {peak_mv:g} mV")
    return peak_mv, figure(folder, "out_vppd"), figure(folder, "hd3_dbc")


def sweep(source, scratch, peaks_mv=INPUT_PEAKS_MV, jobs=2):
    """HD3 of the deck in source at each input peak, run in scratch, two simulations at most at once."""
    source, scratch = pathlib.Path(source), pathlib.Path(scratch)
    for name in ("run.sp", "cells.spice"):
        if not (source / name).is_file():
            raise DatasheetError(f"{source / name}: no such file")
    bench_peak_mv(source)
    scratch.mkdir(parents=True, exist_ok=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(jobs, 2))) as pool:
        points = list(pool.map(lambda peak: run_point(source, scratch, peak), peaks_mv))

    # keep the points beside the runs
    lines = ["input_peak_mv,out_vppd,hd3_dbc"] + [f"{peak:g},{vppd:.6g},{hd3:.6g}" for peak, vppd, hd3 in points]
    (scratch / "sweep.csv").write_text("\n".join(lines) + "\n")
    return points


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the hd3 deck of a run folder at several input amplitudes.")
    parser.add_argument("source", type=pathlib.Path, help="run folder of the hd3 bench, e.g. build/signoff/pirbb/spec/hd3/tt")
    parser.add_argument("scratch", type=pathlib.Path)
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args(argv)
    try:
        for peak, vppd, hd3 in sweep(arguments.source, arguments.scratch, jobs=arguments.jobs):
            print(f"{peak:g} mV peak: {vppd:.4g} Vppd out, {hd3:.2f} dBc")
    except DatasheetError as problem:
        print(f"hd3_sweep: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
