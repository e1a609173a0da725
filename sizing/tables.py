"""Device tables from the kit's models"""

import argparse
import concurrent.futures
import csv
import os
import pathlib
import subprocess
import tempfile

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = pathlib.Path(PDK_ROOT) / "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = pathlib.Path(PDK_ROOT) / "ihp-sg13g2/libs.tech/ngspice/osdi"

# corner name: (process, supply, temperature)
CORNERS = {
    "tt": ("tt", 1.2, 27),
    "ss_cold": ("ss", 1.08, -40),
    "ss_hot": ("ss", 1.08, 85),
    "ff_cold": ("ff", 1.32, -40),
    "ff_hot_low": ("ff", 1.08, 85),
}
LENGTHS_UM = (0.13, 0.25, 0.3, 0.4, 0.5, 0.8, 1.0, 2.0, 3.0)
# PMOS lengths that are also tabled with the n-well tied to the gate
WELL_LENGTHS_UM = (0.25,)
TABLE_WIDTH_UM = 10.0
SATURATED_VDS = 0.5
TRIODE_VDS = 0.005
COLUMNS = ("vgs", "vds", "id", "gm", "gds", "vdss", "cgg", "vth")
RESISTOR_CORNERS = {"typ": "tt", "wcs": "ss_cold", "bcs": "ff_cold"}
# (width um, bends) of the rppd shapes in the cells
RESISTOR_SHAPES = ((2.8, 0), (2.0, 0), (1.0, 0), (0.5, 0), (0.5, 7))
RESISTOR_LENGTHS_UM = (2.0, 4.0, 6.0, 8.0, 10.0, 12.0, 20.0, 40.0, 60.0)


def region_name(saturated, gate_well):
    return ("sat" if saturated else "lin") + ("gw" if gate_well else "")


def deck(kind, length, corner, saturated, out, gate_well=False):
    process, _, temp = CORNERS[corner]
    inner = f"@n.xm1.nsg13_lv_{kind}"
    vds = SATURATED_VDS if saturated else TRIODE_VDS
    sign = -1 if kind == "pmos" else 1
    body = "g" if gate_well else "0"
    probes = " ".join(f"{inner}[{name}]" for name in ("ids", "gm", "gds", "vdss", "cgg", "vth"))
    return f"""* {kind} table at {corner}
.lib {MODELS}/cornerMOSlv.lib mos_{process}
.temp {temp}
vd d 0 {sign * vds}
vg g 0 0
xm1 d g 0 {body} sg13_lv_{kind} w={TABLE_WIDTH_UM}u l={length}u ng=1
.control
set num_threads=1
save {probes}
dc vg 0 {sign * 1.3} {sign * 0.005}
wrdata {out} {probes}
.endc
.end
"""


def run_one(job):
    kind, length, corner, saturated, gate_well, folder = job
    folder = pathlib.Path(folder)
    name = f"{kind}_{length}_{corner}_{region_name(saturated, gate_well)}"
    out = folder / f"{name}.txt"
    spice = folder / f"{name}.sp"
    spice.write_text(deck(kind, length, corner, saturated, out, gate_well))
    init = folder / ".spiceinit"
    if not init.exists():
        init.write_text("set num_threads=1\n" + "".join(f"osdi {path}\n" for path in sorted(OSDI.glob("*.osdi"))))
    done = subprocess.run(["ngspice", "-b", spice.name], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    if done.returncode != 0 or not out.exists():
        raise RuntimeError(f"ngspice failed on {name}:\n{done.stdout[-2000:]}\n{done.stderr[-2000:]}")
    rows = []
    vds = SATURATED_VDS if saturated else TRIODE_VDS
    for line in out.read_text().split("\n"):
        words = line.split()
        if not words:
            continue
        values = [float(word) for word in words]
        vgs = abs(values[0])
        ids, gm, gds, vdss, cgg, vth = (abs(values[index]) for index in range(1, 12, 2))
        rows.append((vgs, vds, ids, gm, gds, vdss, cgg, vth))
    return kind, length, corner, region_name(saturated, gate_well), rows


def resistor_deck(corner, out):
    _, _, temp = CORNERS[RESISTOR_CORNERS[corner]]
    lines = [f"* rppd table at {corner}", f".lib {MODELS}/cornerRES.lib res_{corner}", f".temp {temp}"]
    for index, (width, bends, length) in enumerate(resistor_points()):
        lines.append(f"xr{index} n{index} 0 0 rppd w={width}u l={length}u b={bends}")
        lines.append(f"v{index} n{index} 0 0.1")
    currents = " ".join(f"i(v{index})" for index in range(len(resistor_points())))
    lines += [".control", "set num_threads=1", "op", f"print {currents} > {out}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def resistor_points():
    return [(width, bends, length) for width, bends in RESISTOR_SHAPES for length in RESISTOR_LENGTHS_UM]


def build_resistors(folder, scratch):
    path = pathlib.Path(folder) / "rppd.csv"
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("corner", "width_um", "bends", "length_um", "ohms"))
        for corner in RESISTOR_CORNERS:
            out = pathlib.Path(scratch) / f"rppd_{corner}.txt"
            spice = pathlib.Path(scratch) / f"rppd_{corner}.sp"
            spice.write_text(resistor_deck(corner, out))
            done = subprocess.run(["ngspice", "-b", spice.name], cwd=scratch, capture_output=True, text=True,
                                  env=dict(os.environ, SPICE_USERINIT_DIR=str(scratch)))
            if done.returncode != 0 or not out.exists():
                raise RuntimeError(f"ngspice failed on the rppd table at {corner}:\n{done.stdout[-2000:]}")
            values = {}
            for line in out.read_text().splitlines():
                if "=" in line:
                    name, value = line.split("=")
                    values[name.strip()] = float(value)
            for index, (width, bends, length) in enumerate(resistor_points()):
                ohms = 0.1 / abs(values[f"i(v{index})"])
                writer.writerow((corner, width, bends, length, f"{ohms:.6e}"))
    print(f"wrote {path}")


def build(folder, workers):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    jobs = []
    for corner in CORNERS:
        for kind in ("nmos", "pmos"):
            for length in LENGTHS_UM:
                for saturated in (True, False):
                    jobs.append((kind, length, corner, saturated, False))
        for length in WELL_LENGTHS_UM:
            for saturated in (True, False):
                jobs.append(("pmos", length, corner, saturated, True))
    with tempfile.TemporaryDirectory(prefix="pirbb-tables-") as scratch:
        jobs = [(*job, scratch) for job in jobs]
        with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
            results = list(pool.map(run_one, jobs))
        build_resistors(folder, scratch)
    for corner in CORNERS:
        for kind in ("nmos", "pmos"):
            path = folder / f"{kind}_{corner}.csv"
            with path.open("w", newline="") as handle:
                writer = csv.writer(handle)
                writer.writerow(("length_um", "region", *COLUMNS))
                for result_kind, length, result_corner, region, rows in results:
                    if (result_kind, result_corner) != (kind, corner):
                        continue
                    for row in rows:
                        writer.writerow((length, region, *(f"{value:.6e}" for value in row)))
            print(f"wrote {path}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/sizing/tables")
    parser.add_argument("--workers", type=int, default=4)
    arguments = parser.parse_args()
    build(arguments.out, arguments.workers)


if __name__ == "__main__":
    main()
