# Datasheet generator tests
import json
import math
import pathlib
import re
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "datasheet"))

import build_datasheet  # noqa: E402
import hd3_sweep  # noqa: E402
import loopgain  # noqa: E402
from records import (DatasheetError, cells_named, classify, is_typical, pick_greatest, pick_least, pick_worst,  # noqa: E402
                     read_report, read_values, run_folders)

EXTRACTED = "* The cells of bench x\n* pirbb_core, extracted by Magic\n.subckt pirbb_core a b\n.ends\n"
BOTH_EXTRACTED = EXTRACTED + "* pirbb_fbnet, extracted by Magic\n.subckt pirbb_fbnet a b\n.ends\n"
SCHEMATIC = "* The cells of bench x\n* pirbb_bias\n.subckt pirbb_bias a b\n.ends\n"
NETWORK_EXTRACTED = SCHEMATIC + "* pirbb_fbnet, extracted by Magic\n.subckt pirbb_fbnet a b\n.ends\n"
NETWORK_ALONE = "* The cells of bench x\n* pirbb_fbnet, extracted by Magic\n.subckt pirbb_fbnet a b\n.ends\n"
LEAVES = ".subckt pirbb_stage1 vdd vss inp inn o1p o1n vcmfb ib_tail\n.ends\n"
CORNER = 'process = "{process}"\nvdd = {vdd}\ntemp = {temp}\nres = "typ"\ncap = "typ"\nhbt = "typ"\n' \
         'params = {{ vcm_ref = 0.65, iref = 10e-6, rsrc = 50, tedge = 100e-12, cload = 1e-12 }}\n'
HOT = "ff_cold temp=85 vdd=1.08"
HIGH = "gsel_level=1"

# name, figure, limits and unit, extra keys
ROWS = [
    ("gain", "ac.gain_db", "min = 11.7\nmax = 12.3", "dB", ""),
    ("bandwidth", "ac.bw_mhz", "min = 25", "MHz", ""),
    ("gain_fast_hot_low", "ac.gain_db", "min = 11.7\nmax = 12.3", "dB", 'corners = ["ff_cold"]\nat = { temp = 85, vdd = 1.08 }'),
    ("bandwidth_fast_hot_low", "ac.bw_mhz", "min = 25", "MHz", 'corners = ["ff_cold"]\nat = { temp = 85, vdd = 1.08 }'),
    ("phase_margin", "loop.pm_deg", "min = 55", "deg", ""),
    ("cmfb_phase_margin", "cmloop.pm_deg", "min = 45", "deg", ""),
    ("hd3", "hd3.hd3_dbc", "max = -45", "dBc", ""),
    ("noise", "noise.vn_nv", "max = 14", "nV/rtHz", ""),
    ("offset", "offset.vos_mv", 'samples = 3\nstatistic = "sigma"\nmax = 3', "mV", ""),
    ("power", "power.supply_mw", "max = 3.2", "mW", 'corners = ["tt"]'),
    ("function", "step.gain_db", "min = 11.7\nmax = 12.3", "dB", ""),
    ("gain_18db", "ac.gain_db", "min = 17.76\nmax = 18.36", "dB", "at = { gsel_level = 1 }"),
    ("bandwidth_18db", "ac.bw_mhz", "min = 25", "MHz", "at = { gsel_level = 1 }"),
    ("phase_margin_18db", "loop.pm_deg", "min = 55", "deg", "at = { gsel_level = 1 }"),
    ("hd3_18db", "hd3.hd3_dbc", "max = -45", "dBc", "at = { gsel_level = 1 }"),
    ("noise_18db", "noise.vn_nv", "max = 14", "nV/rtHz", "at = { gsel_level = 1 }"),
    ("offset_18db", "offset.vos_mv", 'samples = 3\nstatistic = "sigma"\nmax = 3', "mV", "at = { gsel_level = 1 }"),
    ("power_18db", "power.supply_mw", "max = 3.2", "mW", 'corners = ["tt"]\nat = { gsel_level = 1 }'),
    ("function_18db", "step.gain_db", "min = 17.76\nmax = 18.36", "dB", "at = { gsel_level = 1 }"),
    ("gain_gsel_low", "ac.gain_db", "min = 11.7\nmax = 12.3", "dB", "at = { gsel_level = 0.3 }"),
    ("gain_gsel_high", "ac.gain_db", "min = 17.76\nmax = 18.36", "dB", "at = { gsel_level = 0.7 }"),
    ("gsel_sweep_gain_max", "gsel_sweep.gain_max", "max = 8.3", "", ""),
    ("gsel_sweep_gain_min", "gsel_sweep.gain_min", "min = 3.8", "", ""),
    ("gain_change", "gain_change.settle_ns", "max = 200", "ns", ""),
    ("gain_change_excursion", "gain_change.excursion_mv", "max = 250", "mV", ""),
    ("gain_change_overlap", "switch_overlap.overlap_ns", "min = 0.5", "ns", ""),
    ("output_cm_error", "output_cm.cm_error_mv", "min = -50\nmax = 50", "mV", ""),
    ("output_cm_error_mismatch", "output_cm.cm_error_mv", "samples = 2\nmin = -50\nmax = 50", "mV", 'corners = ["tt"]'),
    ("replica_headroom", "headroom.margin_mv", "min = 0", "mV", ""),
    ("replica_headroom_margin", "headroom.margin_mv", "min = 20", "mV", ""),
    ("replica_headroom_fast_hot_low", "headroom.margin_mv", "min = 20", "mV", 'corners = ["ff_cold"]\nat = { temp = 85, vdd = 1.08 }'),
    ("replica_headroom_mismatch", "headroom.margin_mv", "samples = 2\nmin = 0", "mV", 'corners = ["ss_hot"]'),
    ("zero_placement", "zero.zero_ratio", "min = 0.9\nmax = 1.1", "", ""),
    ("zero_placement_18db", "zero.zero_ratio", "min = 0.9\nmax = 1.1", "", "at = { gsel_level = 1 }"),
    ("zero_placement_fast_hot_low", "zero.zero_ratio", "min = 0.9\nmax = 1.1", "", 'corners = ["ff_cold"]\nat = { temp = 85, vdd = 1.08 }'),
    ("zero_placement_schematic", "zero_schematic.zero_ratio", "min = 0.9\nmax = 1.1", "", ""),
    ("zero_placement_mismatch", "zero.zero_ratio", 'samples = 3\nstatistic = "sigma/mean"\nmax = 0.03', "", 'corners = ["tt"]'),
    ("startup", "startup.settle_us", "max = 10", "us", ""),
    ("model_bandwidth", "model.bw_error_pct", "max = 10", "%", ""),
    ("model_gain", "model.gain_db", "min = 11.7\nmax = 12.3", "dB", ""),
    ("model_bandwidth_18db", "model.bw_error18_pct", "max = 10", "%", ""),
    ("model_gain_18db", "model.gain18_db", "min = 17.76\nmax = 18.36", "dB", ""),
]
FAULTS = '[[fault]]\nname = "swapped_taps"\npatch = "tests/faults/swapped_taps.patch"\nfails = "spec:gain_18db"\n'
MULTITONE = """command = make multitone
seed_name = case
seed = 7
tones = 4
low_mhz = 1
high_mhz = 10
record_us = 5
step_ps = 5
output_vppd = 0.6
im3_dbc = -70
worst_product_mhz = 3
worst_product_dbc = -71
simulator = icarus
"""
MODEL_FIGURES = dict(gain_db=11.86, bw_mhz=85.0, transistor_bw_mhz=83.4, bw_error_pct=1.9, icarus_bw_mhz=85.0,
                     verilator_bw_mhz=85.0, icarus_gain_db=11.86, verilator_gain_db=11.86, gain18_db=17.9, bw18_mhz=44.0,
                     transistor_bw18_mhz=43.0, bw_error18_pct=2.3, icarus_bw18_mhz=44.0, verilator_bw18_mhz=44.0,
                     icarus_gain18_db=17.9, verilator_gain18_db=17.9, step_ps=5)


def specs():
    return "".join(f'\n[[spec]]\nname = "{name}"\nfigure = "{figure}"\n{limits}\nunit = "{unit}"\n{extra}\n'
                   for name, figure, limits, unit, extra in ROWS)


def probe_files(folder, loop_gain):
    """Tian probe files of a two-pole loop, and its phase margin as loopgain.py finds it."""
    frequency = np.logspace(4, 10, 241)
    ratio = loop_gain / ((1 + 1j * frequency / 1e6) * (1 + 1j * frequency / 1e8))

    # equal voltage and current ratios T' give T = (T' - 1) / 2
    both = 2 * ratio + 1
    left, right, into_right = -both, np.ones_like(both), 1 / (1 + both)
    for name, vectors in (("probe_voltage.txt", (left, right, into_right)),
                          ("probe_current.txt", (left, right, into_right))):
        lines = [" ".join(f"{f:.12e} {v.real:.12e} {v.imag:.12e}" for v in (vector[index] for vector in vectors))
                 for index, f in enumerate(frequency)]
        (folder / name).write_text("\n".join(lines) + "\n")
    frequency, ratio = loopgain.return_ratio(folder / "probe_voltage.txt", folder / "probe_current.txt")
    return round(loopgain.margins(frequency, ratio)["pm_deg"], 3)


def deck_folder(folder, cells, figures, post=None):
    folder.mkdir(parents=True, exist_ok=True)
    leaves = LEAVES if cells in (SCHEMATIC, NETWORK_EXTRACTED) else ""
    (folder / "run.sp").write_text("* case deck\n.param tone=2meg input_peak=40.2m\n" + leaves)
    (folder / "cells.spice").write_text(cells)
    with open(folder / "run.log", "a") as log:
        log.write("".join(f"{name} = {value}\n" for name, value in figures.items()))
    if post:
        (folder / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in post.items()))


def folder_of(where):
    return re.sub(r"[^\w.+-]", "_", where)


def write_values(run, rows):
    (run / "spec").mkdir(parents=True, exist_ok=True)
    lines = ["row,where,value,unit,netlist"] + [f'{row},"{where}",{value},{unit},schematic' for row, where, value, unit in rows]
    (run / "spec" / "values.csv").write_text("\n".join(lines) + "\n")


def drawn_config(text, cell, row, figure):
    return (text + f'[[cell]]\nname = "{cell}"\nlayout = "build/layout/{cell}.gds"\nschematic = "cells/{cell}.spice"\n'
            f'[[spec]]\nname = "{row}"\nfigure = "{figure}"\nmin = 3.98\nmax = 4.02\n')


def drawn_run(run, cell, row, figure, value, area):
    bench, _, printed = figure.partition(".")
    deck_folder(run / "spec" / bench / "tt", EXTRACTED if cell == "pirbb_core" else BOTH_EXTRACTED, {printed: value})
    write_values(run, [(row, "tt", value, "")])
    checks = {"spec": {"status": "pass", "items": [{"name": row, "status": "pass", "text": "case"}]}}
    for check, said in (("drc", "no violation"), ("lvs", "44 devices match"), ("pex", "1314 fF")):
        checks[check] = {"status": "pass", "items": [{"name": cell, "status": "pass", "text": said}], "notes": []}
    (run / "report.json").write_text(json.dumps({"verdict": "PASS", "figures": {f"{cell}.area_um2": area}, "checks": checks}))


def make_case(tmp_path, fbnet=False):
    """A small but complete set of runs, records and configurations."""
    run, core = tmp_path / "run", tmp_path / "core"
    spec = run / "spec"
    rows = []
    corners = {"tt": (1.2, 27), "ss_hot": (1.08, 85)}
    closed = BOTH_EXTRACTED if fbnet else EXTRACTED

    # configurations
    text = "".join(f'[[corner]]\nname = "{name}"\n' + CORNER.format(process=name[:2], vdd=vdd, temp=temp)
                   for name, (vdd, temp) in corners.items())
    (tmp_path / "pirbb.toml").write_text(text + specs() + FAULTS)
    (tmp_path / "core.toml").write_text(drawn_config(text, "pirbb_core", "core_loop_gain", "loop.t0_db").replace("min = 3.98\nmax = 4.02", "min = 30"))

    def add(bench, row, where, figures, cells=closed, unit="", value=None):
        folder = spec / bench / folder_of(where)
        deck_folder(folder, cells, figures)
        rows.append((row, where, next(iter(figures.values())) if value is None else value, unit))
        return folder

    # closed loop at both settings
    closed_loop = (("tt", ("gain", "bandwidth"), 11.86, 83.4), ("ss_hot", ("gain", "bandwidth"), 11.8, 58.7),
                   (HOT, ("gain_fast_hot_low", "bandwidth_fast_hot_low"), 11.78, 81.4),
                   (f"tt {HIGH}", ("gain_18db", "bandwidth_18db"), 18.0, 44.1),
                   (f"ss_hot {HIGH}", ("gain_18db", "bandwidth_18db"), 17.9, 31.2),
                   ("tt gsel_level=0.3", ("gain_gsel_low",), 11.85, 83.0), ("ss_hot gsel_level=0.3", ("gain_gsel_low",), 11.8, 58.0),
                   ("tt gsel_level=0.7", ("gain_gsel_high",), 17.99, 44.0), ("ss_hot gsel_level=0.7", ("gain_gsel_high",), 17.88, 31.0))
    for where, names, gain, bandwidth in closed_loop:
        folder = add("ac", names[0], where, {"gain_db": gain, "bw_mhz": bandwidth}, unit="dB")
        if len(names) > 1:
            rows.append((names[1], where, bandwidth, "MHz"))
        frequency = np.logspace(4, 10, 61)
        response = -10 ** (gain / 20) / (1 + 1j * frequency / (bandwidth * 1e6))
        (folder / "closed_loop.txt").write_text("".join(f"{f:.10e} {v.real:.10e} {v.imag:.10e}\n" for f, v in zip(frequency, response)))

    # loops
    for bench, row, gains, suffix in (("loop", "phase_margin", (60, 90), ""), ("loop", "phase_margin_18db", (70, 40), f" {HIGH}"),
                                      ("cmloop", "cmfb_phase_margin", (30, 50), "")):
        for corner, loop_gain in zip(corners, gains):
            folder = spec / bench / folder_of(corner + suffix)
            deck_folder(folder, closed, {})
            margin = probe_files(folder, loop_gain)
            (folder / "post.log").write_text(f"pm_deg = {margin}\n")
            rows.append((row, corner + suffix, margin, "deg"))

    # the other benches at each corner and setting
    per_corner = (("hd3", "hd3", "hd3_dbc", (-81.5, -74.0), "dBc", ""),
                  ("hd3", "hd3_18db", "hd3_dbc", (-78.5, -70.0), "dBc", f" {HIGH}"),
                  ("noise", "noise", "vn_nv", (9.5, 11.3), "nV/rtHz", ""),
                  ("noise", "noise_18db", "vn_nv", (8.1, 9.9), "nV/rtHz", f" {HIGH}"),
                  ("step", "function", "gain_db", (11.85, 11.79), "dB", ""),
                  ("step", "function_18db", "gain_db", (17.95, 17.85), "dB", f" {HIGH}"),
                  ("zero", "zero_placement", "zero_ratio", (0.98, 0.96), "", ""),
                  ("zero", "zero_placement_18db", "zero_ratio", (0.97, 0.95), "", f" {HIGH}"),
                  ("zero_schematic", "zero_placement_schematic", "zero_ratio", (0.99, 1.02), "", ""),
                  ("gain_change", "gain_change", "settle_ns", (120.0, 150.0), "ns", ""),
                  ("output_cm", "output_cm_error", "cm_error_mv", (-8.4, -13.2), "mV", ""),
                  ("startup", "startup", "settle_us", (2.6, 2.2), "us", ""))
    for bench, row, name, values, unit, suffix in per_corner:
        for corner, value in zip(corners, values):
            leaves = NETWORK_EXTRACTED if fbnet else SCHEMATIC
            folder = add(bench, row, corner + suffix, {name: value}, leaves if bench == "zero_schematic" else closed, unit)
            if bench == "noise":
                (folder / "noise_density.txt").write_text("".join(f"{f:.6e} {value * 1e-9:.6e}\n" for f in (1e4, 1e5, 1e6, 1e7)))
            if bench == "step":
                height = -0.15 * (2 if suffix else 1)
                (folder / "step_wave.txt").write_text("".join(
                    f"{t:.6e} 0 {t:.6e} {height * (t > 1e-6):.6e} {t:.6e} 0.6\n" for t in np.linspace(0, 3e-6, 301)))
            if bench == "gain_change":
                with open(folder / "run.log", "a") as log:
                    log.write(f"excursion_mv = {value / 2}\n")
                rows.append(("gain_change_excursion", corner, value / 2, "mV"))
                add("switch_overlap", "gain_change_overlap", corner, {"overlap_ns": value / 100}, NETWORK_ALONE if fbnet else SCHEMATIC, "ns")
                add("gsel_sweep", "gsel_sweep_gain_max", corner, {"gain_max": 8.0 + value / 1000, "gain_min": 3.9})
                rows.append(("gsel_sweep_gain_min", corner, 3.9, ""))
    add("zero", "zero_placement_fast_hot_low", HOT, {"zero_ratio": 0.93})
    for corner, value in (("tt", 140.6), ("ss_hot", 124.3), (HOT, 29.6)):
        deck_folder(spec / "headroom" / folder_of(corner), SCHEMATIC, {"margin_mv": value})
        names = ("replica_headroom", "replica_headroom_margin") if corner != HOT else ("replica_headroom_fast_hot_low",)
        rows += [(row, corner, value, "mV") for row in names]
    for index, value in ((1, 118.0), (2, 125.0)):
        add("headroom", "replica_headroom_mismatch", f"ss_hot sample {index}", {"margin_mv": value}, SCHEMATIC, "mV")
        add("output_cm", "output_cm_error_mismatch", f"tt sample {index}", {"cm_error_mv": 20.0 * index - 30}, closed, "mV")

    # samples and single-corner rows
    for index, value in enumerate((0.5, -0.8, 1.1), 1):
        deck_folder(spec / "offset" / f"tt_sample_{index}", closed, {"vos_mv": value})
        deck_folder(spec / "offset" / f"tt_gsel_level_1_sample_{index}", closed, {"vos_mv": value * 0.9})
        deck_folder(spec / "zero" / f"tt_sample_{index}", closed, {"zero_ratio": 0.97 + index / 100})
    rows += [("offset", "tt, sigma of 3 samples", 0.78, "mV"), ("offset_18db", f"tt {HIGH}, sigma of 3 samples", 0.7, "mV"),
             ("zero_placement_mismatch", "tt, sigma/mean of 3 samples", 0.01, "")]
    add("power", "power", "tt", {"supply_mw": 1.5, "supply_ma": 1.25}, unit="mW")
    add("power", "power_18db", f"tt {HIGH}", {"supply_mw": 1.56, "supply_ma": 1.3}, unit="mW")

    # model
    for corner in corners:
        folder = spec / "model" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in MODEL_FIGURES.items()))
        (folder / "command.log.cmd").write_text("cd . && model run\n")
        rows += [("model_bandwidth", corner, 1.9, "%"), ("model_gain", corner, 11.86, "dB"),
                 ("model_bandwidth_18db", corner, 2.3, "%"), ("model_gain_18db", corner, 17.9, "dB")]

    # reports
    write_values(run, rows)
    checks = {"spec": {"status": "pass", "items": [{"name": row, "status": "pass", "text": "case"} for row in {r[0] for r in rows}]},
              "faults": {"status": "pass", "items": [{"name": "swapped_taps", "status": "pass", "text": "spec:gain_18db failed"}]}}
    (run / "report.json").write_text(json.dumps({"verdict": "PASS", "checks": checks}))
    drawn_run(core, "pirbb_core", "core_loop_gain", "loop.t0_db", 34.9, 15794.0)
    (tmp_path / "pictures").mkdir()
    (tmp_path / "pictures" / "pirbb_core_layout.png").write_bytes((ROOT / "doc" / "pirbb_core_layout.png").read_bytes())
    if fbnet:
        (tmp_path / "fbnet.toml").write_text(drawn_config(text, "pirbb_fbnet", "ratio_12db", "fbnet_ratio.ratio_12db"))
        drawn_run(tmp_path / "fbnet", "pirbb_fbnet", "ratio_12db", "fbnet_ratio.ratio_12db", 4.001, 3200.0)
        (tmp_path / "pictures" / "pirbb_fbnet_layout.png").write_bytes((ROOT / "doc" / "pirbb_core_layout.png").read_bytes())

    # records beside the runs
    (tmp_path / "multitone_record.txt").write_text(MULTITONE)
    (tmp_path / "pending").write_text("pirbb_case a row that is still open\n")
    return tmp_path


def arguments(case, *extra):
    return ["--run", str(case / "run"), "--config", str(case / "pirbb.toml"), "--core-run", str(case / "core"),
            "--core-config", str(case / "core.toml"), "--fbnet-run", str(case / "fbnet"),
            "--fbnet-config", str(case / "fbnet.toml"), "--multitone", str(case / "multitone_record.txt"),
            "--pending", str(case / "pending"), "--pictures", str(case / "pictures"),
            "--out", str(case / "doc" / "datasheet.rst"), "--plots", str(case / "doc" / "plots"),
            "--scratch", str(case / "scratch"), *extra]


def check_fails(case, capsys, words):
    print(f"checking that the generator stops with {words!r}")
    assert build_datasheet.main(arguments(case, "--check")) == 1
    error = capsys.readouterr().err
    assert words in error, error


@pytest.fixture
def case(tmp_path):
    print(f"writing a complete case in {tmp_path}")
    return make_case(tmp_path)


def test_complete_case_is_readable(case, capsys):
    assert build_datasheet.main(arguments(case, "--check")) == 0
    assert "every record is readable" in capsys.readouterr().out


def test_missing_figure_fails(case, capsys):
    log = case / "run" / "spec" / "ac" / "ss_hot" / "run.log"
    log.write_text(log.read_text().replace("bw_mhz", "bw"))
    check_fails(case, capsys, "prints no bw_mhz")


def test_figure_that_disagrees_with_values_fails(case, capsys):
    log = case / "run" / "spec" / "noise" / "tt" / "run.log"
    log.write_text("vn_nv = 12.5\n")
    check_fails(case, capsys, "values.csv gives 9.5")


def test_missing_plot_data_fails(case, capsys):
    (case / "run" / "spec" / "ac" / "tt" / "closed_loop.txt").unlink()
    check_fails(case, capsys, "closed_loop.txt: no such file")


def test_missing_offset_sample_fails(case, capsys):
    log = case / "run" / "spec" / "offset" / "tt_sample_2" / "run.log"
    log.unlink()
    check_fails(case, capsys, "no run.log or command.log")


@pytest.mark.parametrize("line, words", [
    ("gain,tt,11.8x,dB,schematic", "'11.8x' is not a number"),
    ("gain,tt,11.8,dB", "4 fields, expected 5"),
    ("gain,tt,nan,dB,schematic", "not a finite number"),
    (",tt,11.8,dB,schematic", "no row name"),
])
def test_garbled_values_line_fails(case, capsys, line, words):
    values = case / "run" / "spec" / "values.csv"
    values.write_text(values.read_text() + line + "\n")
    check_fails(case, capsys, words)


def test_row_without_values_fails(case, capsys):
    values = case / "run" / "spec" / "values.csv"
    values.write_text("".join(line + "\n" for line in values.read_text().splitlines() if not line.startswith("noise,")))
    check_fails(case, capsys, "row noise of")


def test_missing_multitone_record_fails(case, capsys):
    (case / "multitone_record.txt").unlink()
    check_fails(case, capsys, "multitone_record.txt: no such file")


@pytest.mark.parametrize("key", ["im3_dbc", "simulator"])
def test_multitone_record_without_a_key_fails(case, capsys, key):
    record = case / "multitone_record.txt"
    record.write_text("".join(line + "\n" for line in MULTITONE.splitlines() if not line.startswith(key)))
    check_fails(case, capsys, f"no {key}")


def test_unreadable_multitone_number_fails(case, capsys):
    record = case / "multitone_record.txt"
    record.write_text(MULTITONE.replace("im3_dbc = -70", "im3_dbc = low"))
    check_fails(case, capsys, "'low' is not a number")


def test_missing_model_run_fails(case, capsys):
    for path in (case / "run" / "spec" / "model" / "ss_hot").iterdir():
        path.unlink()
    (case / "run" / "spec" / "model" / "ss_hot").rmdir()
    check_fails(case, capsys, "model/ss_hot: no such run folder")


def test_model_run_without_a_figure_fails(case, capsys):
    log = case / "run" / "spec" / "model" / "tt" / "command.log"
    log.write_text("".join(line + "\n" for line in log.read_text().splitlines() if not line.startswith("verilator_bw_mhz")))
    check_fails(case, capsys, "prints no verilator_bw_mhz")


def test_configuration_without_the_model_row_fails(case, capsys):
    config = case / "pirbb.toml"
    config.write_text(config.read_text().split('[[spec]]\nname = "model_gain"')[0])
    check_fails(case, capsys, "has no row model_gain")


def test_missing_core_report_fails(case, capsys):
    (case / "core" / "report.json").unlink()
    check_fails(case, capsys, "report.json: no such file")


@pytest.mark.parametrize("low, high, values, expected", [
    (1.0, None, [3.0, 2.0], 1),
    (1.0, None, [2.0, 3.0], 0),
    (None, 5.0, [3.0, 4.0], 1),
    (None, 5.0, [4.0, 3.0], 0),
    (11.7, 12.3, [11.75, 12.2], 0),
    (11.7, 12.3, [12.2, 11.75], 1),
    (11.7, 12.3, [11.9, 12.28], 1),
    (11.7, 12.3, [12.28, 11.9], 0),
    (0.0, None, [-2.0, 5.0], 0),
    (0.0, None, [5.0, -2.0], 1),
])
def test_worst_is_nearest_its_limit(low, high, values, expected):
    print(f"worst of {values} within {low} to {high}")
    assert pick_worst(values, low, high) == expected


@pytest.mark.parametrize("values, least, greatest", [([1.5, -2.0, 0.3], 1, 0), ([-2.0, 1.5, 0.3], 0, 1)])
def test_least_and_greatest(values, least, greatest):
    print(f"least and greatest of {values}")
    assert pick_least(values) == least
    assert pick_greatest(values) == greatest


def test_worst_without_limits_is_refused():
    with pytest.raises(ValueError):
        pick_worst([1.0, 2.0])


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_row_picks_its_entries(order):
    entries = [build_datasheet.Entry(where, value, [], "schematic")
               for where, value in (("tt", 11.9, ), ("ss_hot", 11.75), ("ff_cold", 12.1))]
    entries = [entries[index] for index in order]
    print(f"row entries in the order {[entry.where for entry in entries]}")
    row = build_datasheet.Row("gain", {"min": 11.7, "max": 12.3}, entries, "schematic", "met")
    assert row.worst.where == "ss_hot"
    assert row.least.where == "ss_hot"
    assert row.greatest.where == "ff_cold"
    assert row.typical.where == "tt"


def test_places_map_to_run_folders(tmp_path):
    for name in ("tt", "ff_cold_temp_85_vdd_1.08", "ss_cold_sample_18", "tt_sample_1", "tt_sample_2",
                 "ss_hot_gsel_level_1.0", "tt_gsel_level_1_sample_1", "tt_gsel_level_1_sample_2"):
        (tmp_path / "ac" / name).mkdir(parents=True)
    print("reading the places of values.csv")
    assert run_folders(tmp_path, "ac", "tt") == [tmp_path / "ac" / "tt"]
    assert run_folders(tmp_path, "ac", HOT) == [tmp_path / "ac" / "ff_cold_temp_85_vdd_1.08"]
    assert run_folders(tmp_path, "ac", "ss_cold sample 18") == [tmp_path / "ac" / "ss_cold_sample_18"]
    assert run_folders(tmp_path, "ac", "tt, sigma of 2 samples") == [tmp_path / "ac" / "tt_sample_1", tmp_path / "ac" / "tt_sample_2"]
    assert run_folders(tmp_path, "ac", "ss_hot gsel_level=1.0") == [tmp_path / "ac" / "ss_hot_gsel_level_1.0"]
    assert run_folders(tmp_path, "ac", "tt gsel_level=1, sigma of 2 samples") == [
        tmp_path / "ac" / "tt_gsel_level_1_sample_1", tmp_path / "ac" / "tt_gsel_level_1_sample_2"]
    with pytest.raises(DatasheetError, match="no such run folder"):
        run_folders(tmp_path, "ac", "tt, sigma of 3 samples")
    with pytest.raises(DatasheetError, match="no such run folder"):
        run_folders(tmp_path, "ac", "ss_hot gsel_level=1")
    with pytest.raises(DatasheetError, match="cannot read the place"):
        run_folders(tmp_path, "ac", "tt; ss_hot")


@pytest.mark.parametrize("where, typical, shared", [
    ("tt", True, "tt"),
    ("tt gsel_level=1", True, "tt"),
    ("tt gsel_level=0.3", True, "tt"),
    ("tt gsel_level=1, sigma of 50 samples", True, "tt"),
    ("tt sample 3", False, "tt sample 3"),
    ("tt temp=85", False, "tt temp=85"),
    ("ss_hot gsel_level=1", False, "ss_hot"),
    (f"{HOT} gsel_level=1", False, HOT),
])
def test_typical_place_ignores_the_gain_setting(where, typical, shared):
    print(f"reading the place {where!r}")
    assert is_typical(where) == typical
    assert build_datasheet.place(where) == shared


@pytest.mark.parametrize("source, cells", [
    ("extracted core and feedback network", {"pirbb_core", "pirbb_fbnet"}),
    ("extracted core", {"pirbb_core"}),
    ("schematic core with extracted feedback network", {"pirbb_fbnet"}),
    ("extracted feedback network", {"pirbb_fbnet"}),
    ("drawn core and feedback network", {"pirbb_core", "pirbb_fbnet"}),
    ("schematic", set()),
    ("model", set()),
])
def test_cells_named_by_a_netlist(source, cells):
    print(f"reading the drawn cells of {source!r}")
    assert cells_named(source) == cells


def test_netlist_comes_from_the_run_folder(tmp_path):
    print("classifying run folders")
    deck_folder(tmp_path / "extracted", EXTRACTED, {})
    deck_folder(tmp_path / "both", BOTH_EXTRACTED, {})
    deck_folder(tmp_path / "network", NETWORK_EXTRACTED, {})
    deck_folder(tmp_path / "alone", NETWORK_ALONE, {})
    deck_folder(tmp_path / "schematic", SCHEMATIC, {})
    deck_folder(tmp_path / "stranger", EXTRACTED + "* pirbb_other, extracted by Magic\n", {})
    assert classify(tmp_path / "extracted") == "extracted core"
    assert classify(tmp_path / "both") == "extracted core and feedback network"
    assert classify(tmp_path / "network") == "schematic core with extracted feedback network"
    assert classify(tmp_path / "alone") == "extracted feedback network"
    assert classify(tmp_path / "schematic") == "schematic"
    with pytest.raises(DatasheetError, match="pirbb_other is not one the datasheet knows"):
        classify(tmp_path / "stranger")

    # command benches
    for name, log, command in (("model", "icarus_gain_db = 11.8\nverilator_gain_db = 11.8\n", "model run"),
                               ("rules", "lu_b_violations = 0\n", "check_rules.py build/layout/pirbb_core.gds"),
                               ("rules_both", "lu_b_violations = 0\n",
                                "check_rules.py build/layout/pirbb_core.gds build/layout/pirbb_fbnet.gds"),
                               ("other_gds", "figure = 1\n", "check_rules.py build/layout/nokit.gds"),
                               ("other", "figure = 1\n", "something else")):
        (tmp_path / name).mkdir()
        (tmp_path / name / "command.log").write_text(log)
        (tmp_path / name / "command.log.cmd").write_text(command)
    assert classify(tmp_path / "model") == "model"
    assert classify(tmp_path / "rules") == "drawn core"
    assert classify(tmp_path / "rules_both") == "drawn core and feedback network"
    for name in ("other_gds", "other"):
        with pytest.raises(DatasheetError, match="cannot tell"):
            classify(tmp_path / name)


def test_a_row_that_mixes_netlists_fails(case, capsys):
    (case / "run" / "spec" / "ac" / "ss_hot" / "cells.spice").write_text(SCHEMATIC)
    check_fails(case, capsys, "row gain mixes extracted core, schematic runs")


def test_status_of_stretch_rows_comes_from_the_notes(tmp_path):
    report = {"verdict": "OPEN", "checks": {"spec": {"items": [{"name": "gain", "status": "pass"}, {"name": "noise", "status": "fail"}],
                                                     "notes": ["stretch row bandwidth_stretch, met on the schematic: 58 MHz",
                                                               "stretch row hd3_stretch, not met: -50 dBc"]}}}
    (tmp_path / "report.json").write_text(json.dumps(report))
    print("reading row statuses")
    statuses = read_report(tmp_path / "report.json")["row_status"]
    assert statuses == {"gain": "met", "noise": "not met", "bandwidth_stretch": "met", "hd3_stretch": "not met"}


def test_values_header_is_checked(tmp_path):
    (tmp_path / "values.csv").write_text("row,value\ngain,1\n")
    print("reading a values.csv with a wrong header")
    with pytest.raises(DatasheetError, match="header"):
        read_values(tmp_path / "values.csv")


def write_datasheet(case):
    """The datasheet and its plots from a case, with made-up HD3 sweeps instead of simulations."""
    sheet = build_datasheet.load(build_datasheet.parse(arguments(case)))
    sheet.hd3_points = {"12 dB": [(0.5, 0.3, -94.0), (1, 0.6, -81.5), (2, 1.2, -67.8)],
                        "18 dB": [(0.5, 0.3, -91.0), (1, 0.6, -78.5), (2, 1.2, -64.8)]}
    names = build_datasheet.write_plots(sheet)
    build_datasheet.write_rst(sheet, names)
    return sheet, names, (case / "doc" / "datasheet.rst").read_text()


def table_rows(text, title):
    """Body rows of a grid table, each a list of stripped cells."""
    block = text.split(f".. table:: {title}\n\n")[1].split("\n\n")[0]
    body = block.split("=+\n")[1]
    return [[cell.strip() for cell in line.strip()[1:-1].split("|")] for line in body.splitlines() if line.strip().startswith("|")]


def test_datasheet_names_run_and_netlist_of_every_figure(case):
    print("writing the datasheet and its plots from the case, without the HD3 sweep")
    sheet, names, text = write_datasheet(case)
    assert text.startswith(".. Written by datasheet/build_datasheet.py")
    for name in names.values():
        png = case / "doc" / "plots" / name
        assert png.stat().st_size < 100_000
        assert f"plots/{name}" in text

    # every figure caption names its netlist and its run
    captions = [block.split("\n\n")[1] for block in text.split(".. figure:: ")[1:]]
    assert len(captions) == len(names) + 1
    for caption in captions:
        assert any(word in caption for word in ("extracted core", "schematic", "model", "drawn core")), caption
        assert "Written by" in caption, caption
    assert "spec/ac/ss_hot" in text and "spec/model/tt" in text and "spec/ac/ss_hot_gsel_level_1" in text
    assert "``pirbb_case``" in text
    assert "``swapped_taps``" in text and "caught" in text
    assert "``gsel``" in text and "12 dB below 0.3 vdd and 18 dB above 0.7 vdd" in text


def test_figure_of_merit_at_each_setting(case):
    print("checking the figure of merit and the supply current of each setting")
    sheet, _, text = write_datasheet(case)
    assert math.isclose(sheet.settings["12 dB"].merit, 10 ** (11.86 / 20) * 58.7 / 1.5, rel_tol=1e-9)
    assert math.isclose(sheet.settings["18 dB"].merit, 10 ** (18.0 / 20) * 31.2 / 1.56, rel_tol=1e-9)
    assert sheet.settings["12 dB"].supply_ma == 1.25 and sheet.settings["18 dB"].supply_ma == 1.3
    merit = [cells for cells in table_rows(text, "Results at both gain settings") if cells[0].startswith("figure of merit")][0]
    assert merit[2] == build_datasheet.fmt(sheet.settings["12 dB"].merit)
    assert merit[9] == build_datasheet.fmt(sheet.settings["18 dB"].merit)


def test_both_settings_side_by_side(case):
    print("reading the table of both settings")
    _, _, text = write_datasheet(case)
    lines = text.split(".. table:: Results at both gain settings\n\n")[1].split("\n\n")[0].splitlines()
    assert len({len(line) for line in lines}) == 1, "the grid table's lines differ in length"
    assert "12 dB, gsel low" in lines[1] and "18 dB, gsel high" in lines[1]
    rows = {cells[0]: cells for cells in table_rows(text, "Results at both gain settings")}
    gain = rows["closed-loop gain at 1 MHz (dB)"]
    assert gain[1:8] == ["11.7 to 12.3 dB", "11.8", "11.86", "11.86", "met", "extracted core",
                         "``gain`` at ss_hot, ``" + str(case / "run" / "spec" / "ac" / "ss_hot") + "``"]
    assert gain[8:12] == ["17.76 to 18.36 dB", "17.9", "18", "18"]
    assert gain[14].startswith("``gain_18db`` at ss_hot gsel_level=1")
    assert rows["input-referred offset (mV)"][9] == "0.7"


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_of_the_18db_rows_in_both_orders(case, reverse):
    values = case / "run" / "spec" / "values.csv"
    header, *lines = values.read_text().splitlines()
    if reverse:
        values.write_text("\n".join([header] + lines[::-1]) + "\n")
    print(f"loading the case with values.csv {'reversed' if reverse else 'in order'}")
    sheet = build_datasheet.load(build_datasheet.parse(arguments(case)))
    gain = sheet.rows["gain_18db"]
    assert (gain.least.where, gain.greatest.where, gain.worst.where) == (f"ss_hot {HIGH}", f"tt {HIGH}", f"ss_hot {HIGH}")
    assert sheet.rows["bandwidth_18db"].least.where == f"ss_hot {HIGH}"
    assert sheet.rows["phase_margin_18db"].worst.where == f"tt {HIGH}"
    assert sheet.rows["hd3_18db"].worst.where == f"ss_hot {HIGH}"
    assert sheet.rows["zero_placement_18db"].worst.where == f"ss_hot {HIGH}"
    assert sheet.settings["18 dB"].bandwidth.value == 31.2
    assert sheet.settings["18 dB"].gain.where == f"tt {HIGH}"


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_18db_row_picks_its_entries(order):
    entries = [build_datasheet.Entry(where, value, [], "extracted core") for where, value in
               ((f"tt {HIGH}", 18.0), (f"ss_hot {HIGH}", 17.8), (f"ff_cold {HIGH}", 18.3))]
    entries = [entries[index] for index in order]
    print(f"18 dB row entries in the order {[entry.where for entry in entries]}")
    row = build_datasheet.Row("gain_18db", {"min": 17.76, "max": 18.36}, entries, "extracted core", "met")
    assert row.worst.where == f"ss_hot {HIGH}"
    assert row.least.where == f"ss_hot {HIGH}"
    assert row.greatest.where == f"ff_cold {HIGH}"
    assert row.typical.where == f"tt {HIGH}"


def test_missing_18db_figure_fails(case, capsys):
    log = case / "run" / "spec" / "ac" / "ss_hot_gsel_level_1" / "run.log"
    log.write_text(log.read_text().replace("bw_mhz", "bw"))
    check_fails(case, capsys, "prints no bw_mhz")


@pytest.mark.parametrize("text, words", [("noisy", "'noisy' is not a number"), ("inf", "not a finite number")])
def test_garbled_18db_figure_fails(case, capsys, text, words):
    (case / "run" / "spec" / "noise" / "ss_hot_gsel_level_1" / "run.log").write_text(f"vn_nv = {text}\n")
    check_fails(case, capsys, words)


@pytest.mark.parametrize("line, words", [
    (f'gain_18db,"tt {HIGH}",18.0x,dB,schematic', "'18.0x' is not a number"),
    (f'power_18db,"tt {HIGH}",nan,mW,schematic', "not a finite number"),
    (f'gain_18db,"tt {HIGH}",18.0,dB', "4 fields, expected 5"),
])
def test_garbled_18db_values_line_fails(case, capsys, line, words):
    values = case / "run" / "spec" / "values.csv"
    values.write_text(values.read_text() + line + "\n")
    check_fails(case, capsys, words)


@pytest.mark.parametrize("row", ["gain_18db", "offset_18db", "power_18db", "gain_gsel_high", "gain_change_overlap", "gsel_sweep_gain_min",
                                 "output_cm_error", "zero_placement_18db", "model_gain_18db"])
def test_new_row_without_values_fails(case, capsys, row):
    values = case / "run" / "spec" / "values.csv"
    values.write_text("".join(line + "\n" for line in values.read_text().splitlines() if not line.startswith(f"{row},")))
    check_fails(case, capsys, f"row {row} of")


def test_missing_18db_run_folder_fails(case, capsys):
    folder = case / "run" / "spec" / "step" / "tt_gsel_level_1"
    for path in folder.iterdir():
        path.unlink()
    folder.rmdir()
    check_fails(case, capsys, "step/tt_gsel_level_1: no such run folder")


def test_missing_18db_offset_sample_fails(case, capsys):
    (case / "run" / "spec" / "offset" / "tt_gsel_level_1_sample_3" / "run.log").unlink()
    check_fails(case, capsys, "no run.log or command.log")


def test_model_run_without_an_18db_figure_fails(case, capsys):
    log = case / "run" / "spec" / "model" / "ss_hot" / "command.log"
    log.write_text("".join(line + "\n" for line in log.read_text().splitlines() if not line.startswith("transistor_bw18_mhz")))
    check_fails(case, capsys, "prints no transistor_bw18_mhz")


def test_configuration_without_an_18db_row_fails(case, capsys):
    config = case / "pirbb.toml"
    config.write_text(config.read_text().replace('name = "hd3_18db"', 'name = "hd3_high"'))
    check_fails(case, capsys, "has no row hd3_18db")


def test_gsel_row_without_its_level_fails(case, capsys):
    config = case / "pirbb.toml"
    config.write_text(config.read_text().replace("at = { gsel_level = 0.3 }", ""))
    check_fails(case, capsys, "gain_gsel_low of")


def test_fault_without_a_result_fails(case, capsys):
    report = case / "run" / "report.json"
    found = json.loads(report.read_text())
    del found["checks"]["faults"]
    report.write_text(json.dumps(found))
    check_fails(case, capsys, "no result for the fault swapped_taps")


def test_18db_row_that_mixes_netlists_fails(case, capsys):
    (case / "run" / "spec" / "ac" / "ss_hot_gsel_level_1" / "cells.spice").write_text(SCHEMATIC)
    check_fails(case, capsys, "row gain_18db mixes extracted core, schematic runs")


def test_extracted_network_needs_its_configuration(case, capsys):
    for folder in (case / "run" / "spec" / "ac").iterdir():
        (folder / "cells.spice").write_text(BOTH_EXTRACTED)
    check_fails(case, capsys, "no configuration read here draws pirbb_fbnet")


def test_network_configuration_needs_its_run(tmp_path, capsys):
    case = make_case(tmp_path, fbnet=True)
    (case / "fbnet" / "report.json").unlink()
    check_fails(case, capsys, "fbnet/report.json: no such file")


def test_both_cells_extracted_are_named(tmp_path):
    print("writing the datasheet of a case with the feedback network drawn")
    case = make_case(tmp_path, fbnet=True)
    sheet, _, text = write_datasheet(case)
    assert sheet.rows["gain_18db"].source == "extracted core and feedback network"
    assert sheet.rows["zero_placement_schematic"].source == "schematic core with extracted feedback network"
    assert sheet.rows["gain_change_overlap"].source == "extracted feedback network"
    rows = {cells[0]: cells for cells in table_rows(text, "Results at both gain settings")}
    assert rows["closed-loop gain at 1 MHz (dB)"][6] == "extracted core and feedback network"
    assert rows["closed-loop gain at 1 MHz (dB)"][13] == "extracted core and feedback network"
    assert "``ratio_12db``" in text and "pirbb_fbnet_layout.png" in text
    assert "The drawn cells are the core and the feedback network" in text


def test_one_cell_extracted_is_named(case):
    print("writing the datasheet of a case with the core drawn alone")
    sheet, _, text = write_datasheet(case)
    assert sheet.rows["gain_18db"].source == "extracted core"
    rows = {cells[0]: cells for cells in table_rows(text, "Results at both gain settings")}
    assert rows["closed-loop gain at 1 MHz (dB)"][13] == "extracted core"
    assert "feedback network" not in rows["closed-loop gain at 1 MHz (dB)"][13]
    assert "pirbb_fbnet_layout.png" not in text
    assert "The drawn cell is the core," in text


@pytest.mark.parametrize("deck, expected", [
    (".param tone=2meg input_peak=40.2m\n", ".param tone=2meg input_peak={0.5 * (40.2m)}\n"),
    (".param input_peak={gsel_level > 0.5 ? 20.1m : 40.2m}\n",
     ".param input_peak={0.5 * (gsel_level > 0.5 ? 20.1m : 40.2m)}\n"),
])
def test_hd3_sweep_scales_the_deck_amplitude(tmp_path, deck, expected):
    print(f"scaling {deck.strip()!r}")
    (tmp_path / "run.sp").write_text(deck)
    assert hd3_sweep.scaled_deck(tmp_path, 0.5) == expected


@pytest.mark.parametrize("deck", ["* no amplitude\n", ".param input_peak=40.2m\n.param input_peak=20.1m\n"])
def test_hd3_sweep_needs_one_amplitude(tmp_path, deck):
    (tmp_path / "run.sp").write_text(deck)
    print(f"scaling {deck.strip()!r}")
    with pytest.raises(DatasheetError, match="expected one input_peak"):
        hd3_sweep.scaled_deck(tmp_path, 2)


def test_unmet_row_and_checks_not_run_are_listed(case):
    report = case / "run" / "report.json"
    found = json.loads(report.read_text())
    for item in found["checks"]["spec"]["items"]:
        if item["name"] == "zero_placement_fast_hot_low":
            item["status"] = "fail"
    found["verdict"] = "FAIL"
    found["not_run"] = ["lock", "faults"]
    found["checks"]["spec"]["notes"] = ["power: the specification states supply power at 1.2 V and 27 C only",
                                        "stretch row bandwidth_stretch, met on the schematic: 66 MHz",
                                        "bench offset: an operating point converged only by ngspice's transient fallback"]
    report.write_text(json.dumps(found))
    (case / "pending").write_text("")
    print("writing the datasheet of a run with a row not met and checks not run")
    _, _, text = write_datasheet(case)
    assert "- ``zero_placement_fast_hot_low``: 0.93 at ff_cold temp=85 vdd=1.08, limit 0.9 to 1.1, extracted core\n" in text
    assert f"- ``{case / 'pirbb.toml'}``, lock, faults: not run" in text
    assert "SIGNOFF FAIL for" in text
    assert "spec: bench offset: an operating point converged only by ngspice's transient fallback" in text
    assert "spec: power:" not in text and "spec: stretch row" not in text
    assert "is empty, so it does not hold the rows above that are not met" in text
    assert "every row is met" not in text
