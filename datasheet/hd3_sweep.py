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

# The sweep scales the deck's own input amplitude, whatever expression sets it
# (hd3.sp halves it at 18 dB), so the point at 1 repeats the row's run.
SCALES = (0.25, 0.5, 1, 1.5, 2, 2.5)
PEAK_PARAMETER = re.compile(r"\binput_peak=(\{[^{}\n]*\}|[^\s{}]+)")
ERROR_LINE = re.compile(r"(?m)^\s*error", re.I)


def spice_init(folder):
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    models = sorted(kit.glob("*.osdi"))
    if not models:
        raise DatasheetError(f"{kit}: no compiled device models")
    (folder / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi {path}\n" for path in models))


def scaled_deck(source, scale):
    """The hd3 deck of a run folder with its input amplitude times scale."""
    deck = read_text(pathlib.Path(source) / "run.sp")
    found = PEAK_PARAMETER.findall(deck)
    if len(found) != 1:
        raise DatasheetError(f"{source}/run.sp: expected one input_peak parameter, found {len(found)}")
    expression = found[0].strip("{}")
    return PEAK_PARAMETER.sub(lambda _: f"input_peak={{{scale:g} * ({expression})}}", deck)


def run_point(source, scratch, scale):
    """Run the deck of source at scale times its input and return (scale, out_vppd, hd3_dbc)."""
    folder = scratch / f"scale_{scale:g}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    # copy the deck with the new amplitude
    (folder / "run.sp").write_text(scaled_deck(source, scale))
    shutil.copy(source / "cells.spice", folder / "cells.spice")
    spice_init(folder)

    # simulate
    print(f"hd3_sweep: {scale:g} times the input of {source} in {folder}", flush=True)
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    text = read_text(folder / "run.log")
    if done.returncode != 0 or ERROR_LINE.search(text):
        raise DatasheetError(f"{folder}/run.log: ngspice failed at {scale:g} times the input")
    return scale, figure(folder, "out_vppd"), figure(folder, "hd3_dbc")


def default_jobs():
    """One single-threaded ngspice run a core."""
    return max(1, len(os.sched_getaffinity(0)))


def sweeps(jobs_by_source, scales=SCALES, jobs=None):
    """HD3 at each input scale of several hd3 decks, {source: scratch} in, {source: points} out.

    Every point of every deck shares one pool, so the sweeps run side by side.
    """
    pairs = [(pathlib.Path(source), pathlib.Path(scratch)) for source, scratch in jobs_by_source.items()]
    for source, scratch in pairs:
        for name in ("run.sp", "cells.spice"):
            if not (source / name).is_file():
                raise DatasheetError(f"{source / name}: no such file")
        scaled_deck(source, 1)
        scratch.mkdir(parents=True, exist_ok=True)
    work = [(source, scratch, scale) for source, scratch in pairs for scale in scales]
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs or default_jobs())) as pool:
        done = list(pool.map(lambda job: run_point(*job), work))

    # keep the points beside the runs
    found = {}
    for (source, scratch), start in zip(pairs, range(0, len(done), len(scales))):
        points = done[start:start + len(scales)]
        lines = ["input_scale,out_vppd,hd3_dbc"] + [f"{scale:g},{vppd:.6g},{hd3:.6g}" for scale, vppd, hd3 in points]
        (scratch / "sweep.csv").write_text("\n".join(lines) + "\n")
        found[source] = points
    return found


def sweep(source, scratch, scales=SCALES, jobs=None):
    """HD3 of the deck in source at each input scale, run in scratch."""
    return sweeps({source: scratch}, scales, jobs)[pathlib.Path(source)]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the hd3 deck of a run folder at several multiples of its input amplitude.")
    parser.add_argument("source", type=pathlib.Path, help="run folder of the hd3 bench, e.g. build/signoff/pirbb/spec/hd3/tt")
    parser.add_argument("scratch", type=pathlib.Path)
    parser.add_argument("--jobs", type=int, default=None, help="simulations at once, one a core by default")
    arguments = parser.parse_args(argv)
    try:
        for scale, vppd, hd3 in sweep(arguments.source, arguments.scratch, jobs=arguments.jobs):
            print(f"{scale:g} times the input: {vppd:.4g} Vppd out, {hd3:.2f} dBc")
    except DatasheetError as problem:
        print(f"hd3_sweep: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
