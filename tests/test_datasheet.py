# Datasheet generator tests
import json
import math
import pathlib
import re
import statistics
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "datasheet"))

import build_datasheet  # noqa: E402
import hd3_sweep  # noqa: E402
import loopgain  # noqa: E402
from records import (DatasheetError, classify, is_typical, pick_greatest, pick_least, pick_worst, read_report,  # noqa: E402
                     read_values, run_folders)

CORE, NETWORK, BIAS, CMFB = "pirbb_core", "pirbb_fbnet", "pirbb_bias", "pirbb_cmfb"
LEAVES = ".subckt pirbb_stage1 vdd vss inp inn o1p o1n vcmfb ib_tail nbias\n.ends\n"
CORNER = 'process = "{process}"\nvdd = {vdd}\ntemp = {temp}\nres = "typ"\ncap = "typ"\nhbt = "typ"\n' \
         'params = {{ vcm_ref = 0.65, iref = 10e-6, rsrc = 50, tedge = 100e-12, cload = 1e-12 }}\n'
HOT = "ff_cold temp=85 vdd=1.08"
HIGH = "gsel_level=1"
IQ_SAMPLES = 3

# name, figure, limits and unit, extra keys
ROWS = [
    ("gain", "ac.gain_db", "min = 11.7\nmax = 12.3", "dB", ""),
    ("bandwidth", "ac.bw_mhz", "min = 25", "MHz", ""),
    ("gain_fast_hot_low", "ac.gain_db", "min = 11.7\nmax = 12.3", "dB", 'corners = ["ff_cold"]\nat = { temp = 85, vdd = 1.08 }'),
    ("bandwidth_fast_hot_low", "ac.bw_mhz", "min = 25", "MHz", 'corners = ["ff_cold"]\nat = { temp = 85, vdd = 1.08 }'),
    ("phase_margin", "loop.pm_deg", "min = 55", "deg", ""),
    ("phase_margin_fast_hot_low", "loop.pm_deg", "min = 55", "deg", 'corners = ["ff_cold"]\nat = { temp = 85, vdd = 1.08 }'),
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
    ("gain_18db_fast_hot_low", "ac.gain_db", "min = 17.76\nmax = 18.36", "dB",
     'corners = ["ff_cold"]\nat = { temp = 85, vdd = 1.08, gsel_level = 1 }'),
    ("gain_18db_mismatch", "ac.gain_db", "samples = 2\nmin = 17.76\nmax = 18.36", "dB", 'corners = ["ss_hot"]\nat = { gsel_level = 1 }'),
    ("gain_gsel_low", "ac.gain_db", "min = 11.7\nmax = 12.3", "dB", "at = { gsel_level = 0.3 }"),
    ("gain_gsel_high", "ac.gain_db", "min = 17.76\nmax = 18.36", "dB", "at = { gsel_level = 0.7 }"),
    ("gsel_sweep_gain_max", "gsel_sweep.gain_max", "max = 8.3", "", ""),
    ("gsel_sweep_gain_min", "gsel_sweep.gain_min", "min = 3.8", "", ""),
    ("gain_change", "gain_change.settle_ns", "max = 200", "ns", ""),
    ("gain_change_excursion", "gain_change.excursion_mv", "max = 250", "mV", ""),
    ("gain_change_glitch", "gain_change.glitch_mv", "max = 50", "mV", ""),
    ("gain_change_overlap", "switch_overlap.overlap_ns", "min = 0.5", "ns", ""),
    ("input_cm_low", "input_cm.gain_db", "min = 11.7\nmax = 12.3", "dB", "at = { input_cm_offset = -0.05 }"),
    ("input_cm_high", "input_cm.gain_db", "min = 11.7\nmax = 12.3", "dB", "at = { input_cm_offset = 0.05 }"),
    ("input_cm_low_18db", "input_cm.gain_db", "min = 17.76\nmax = 18.36", "dB", "at = { input_cm_offset = -0.05, gsel_level = 1 }"),
    ("input_cm_high_18db", "input_cm.gain_db", "min = 17.76\nmax = 18.36", "dB", "at = { input_cm_offset = 0.05, gsel_level = 1 }"),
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
    ("iq_gain_mismatch", "iq.gain_diff_db", f'samples = {IQ_SAMPLES}\nstatistic = "3sigma"\nmin = -0.099\nmax = 0.099', "dB", 'corners = ["tt"]'),
    ("iq_gain_mismatch_18db", "iq.gain_diff_db", f'samples = {IQ_SAMPLES}\nstatistic = "3sigma"\nmin = -0.099\nmax = 0.099', "dB",
     'corners = ["tt"]\nat = { gsel_level = 1 }'),
    ("iq_phase_mismatch", "iq.phase_diff_deg", f'samples = {IQ_SAMPLES}\nstatistic = "3sigma"\nmin = -0.99\nmax = 0.99', "deg", 'corners = ["tt"]'),
    ("iq_phase_mismatch_18db", "iq.phase_diff_deg", f'samples = {IQ_SAMPLES}\nstatistic = "3sigma"\nmin = -0.99\nmax = 0.99', "deg",
     'corners = ["tt"]\nat = { gsel_level = 1 }'),
    ("image_rejection", "iq.image_rejection_db", f"samples = {IQ_SAMPLES}\nmin = 40", "dB", 'corners = ["tt"]'),
    ("image_rejection_18db", "iq.image_rejection_db", f"samples = {IQ_SAMPLES}\nmin = 40", "dB", 'corners = ["tt"]\nat = { gsel_level = 1 }'),
    ("iq_tail_difference", "iq_tails.tail_diff_pct", f'samples = {IQ_SAMPLES}\nstatistic = "sigma"\nmax = 0.7', "%", 'corners = ["tt"]'),
    ("iq_function", "iq.gain_db", "min = 11.7\nmax = 12.3", "dB", ""),
    ("iq_function_18db", "iq.gain_db", "min = 17.76\nmax = 18.36", "dB", "at = { gsel_level = 1 }"),
    ("power_iq", "power_iq.supply_mw", "max = 6.4", "mW", 'corners = ["tt"]'),
    ("iq_iref_imbalance", "iq_iref.iref_phase_shift_deg", "max = 0.05", "deg", ""),
    ("iq_iref_imbalance_18db", "iq_iref.iref_phase_shift_deg", "max = 0.05", "deg", "at = { gsel_level = 1 }"),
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

# the drawn cells' own rows: figure, limits and the case's value
DRAWN_ROWS = {
    CORE: ("core_loop_gain", "loop.t0_db", "min = 30", 34.9, 15794.0),
    NETWORK: ("ratio_12db", "fbnet_ratio.ratio_12db", "min = 4.043\nmax = 4.084", 4.064, 2473.0),
    BIAS: ("bias_current_error", "bias_currents.current_error_pct", "max = 5", 1.2, 1960.0),
    CMFB: ("cmfb_cm_gain", "cmfb_gain.cm_gain", "min = -1.1\nmax = -0.42", -0.53, 1210.0),
}

# the pair's samples at 12 and 18 dB
IQ_GAIN = ((0.011, -0.024, 0.016), (0.012, -0.018, 0.021))
IQ_PHASE = ((0.05, -0.12, 0.21), (0.04, -0.09, 0.17))
IMAGE = ((52.0, 47.5, 60.1), (49.0, 47.2, 55.3))
TAILS = (0.21, -0.15, 0.33)


def cells_text(extracted=(), schematic=()):
    """A cells.spice with the extraction of some cells and the schematic of others."""
    text = "* The cells of bench x\n"
    for cell in extracted:
        text += f"* {cell}, extracted by Magic\n.subckt {cell} a b\n.ends\n"
    for cell in schematic:
        text += f"* {cell}\n.subckt {cell} a b\n.ends\n"
    return text


EXTRACTED = cells_text([CORE], [BIAS])
BOTH_EXTRACTED = cells_text([CORE, NETWORK], [BIAS])
SCHEMATIC = cells_text([], [BIAS])
NETWORK_ALONE = cells_text([NETWORK])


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


def deck_folder(folder, cells, figures, post=None, leaves=False):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text("* case deck\n.param tone=2meg input_peak=40.2m\n" + (LEAVES if leaves else ""))
    (folder / "cells.spice").write_text(cells)
    with open(folder / "run.log", "a") as log:
        log.write("".join(f"{name} = {value}\n" for name, value in figures.items()))
    if post:
        (folder / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in post.items()))


def folder_of(where):
    return re.sub(r"[^\w.+-]", "_", where)


def write_values(run, rows):
    (run / "spec").mkdir(parents=True, exist_ok=True)
    lines = ["row,where,value,unit,netlist"] + [f'{row},"{where}",{value},{unit},configured' for row, where, value, unit in rows]
    (run / "spec" / "values.csv").write_text("\n".join(lines) + "\n")


def cell_entry(cell):
    return f'[[cell]]\nname = "{cell}"\nlayout = "build/layout/{cell}.gds"\nschematic = "cells/{cell}.spice"\n'


def drawn_run(run, cell):
    row, figure, limits, value, area = DRAWN_ROWS[cell]
    bench, _, printed = figure.partition(".")
    deck_folder(run / "spec" / bench / "tt", cells_text([cell]), {printed: value})
    write_values(run, [(row, "tt", value, "")])
    checks = {"spec": {"status": "pass", "items": [{"name": row, "status": "pass", "text": "case"}]}}
    for check, said in (("drc", "no violation"), ("lvs", "44 devices match"), ("pex", "1314 fF")):
        checks[check] = {"status": "pass", "items": [{"name": cell, "status": "pass", "text": said}], "notes": []}
    (run / "report.json").write_text(json.dumps({"verdict": "PASS", "figures": {f"{cell}.area_um2": area}, "checks": checks}))


def make_case(tmp_path, drawn=(CORE, BIAS)):
    """A small but complete set of runs, records and configurations, with the named cells drawn."""
    run = tmp_path / "runs" / "pirbb"
    spec = run / "spec"
    configs = tmp_path / "signoff"
    configs.mkdir()
    rows = []
    corners = {"tt": (1.2, 27), "ss_hot": (1.08, 85)}
    schematics = [cell for cell in (BIAS, CMFB, NETWORK) if cell not in drawn]
    closed = cells_text([cell for cell in (CORE, NETWORK, BIAS, CMFB) if cell in drawn], schematics)
    leaves = cells_text([cell for cell in (NETWORK, BIAS, CMFB) if cell in drawn], schematics)

    # configurations
    text = "".join(f'[[corner]]\nname = "{name}"\n' + CORNER.format(process=name[:2], vdd=vdd, temp=temp)
                   for name, (vdd, temp) in corners.items())
    (configs / "pirbb.toml").write_text('kind = "models"\n' + text + "".join(cell_entry(cell) for cell in drawn) + specs() + FAULTS)
    for cell in drawn:
        row, figure, limits, _, _ = DRAWN_ROWS[cell]
        (configs / f"{cell}.toml").write_text(f'# {cell}, drawn and extracted\nkind = "analog"\n' + text + cell_entry(cell)
                                              + f'[[spec]]\nname = "{row}"\nfigure = "{figure}"\n{limits}\n')

    def add(bench, row, where, figures, cells=closed, unit="", value=None, post=None, wired=False):
        folder = spec / bench / folder_of(where)
        deck_folder(folder, cells, figures, post, wired)
        rows.append((row, where, next(iter((post or figures).values())) if value is None else value, unit))
        return folder

    # closed loop at both settings
    closed_loop = (("tt", ("gain", "bandwidth"), 11.86, 83.4), ("ss_hot", ("gain", "bandwidth"), 11.8, 58.7),
                   (HOT, ("gain_fast_hot_low", "bandwidth_fast_hot_low"), 11.78, 81.4),
                   (f"ff_cold {HIGH} temp=85 vdd=1.08", ("gain_18db_fast_hot_low",), 17.86, 40.2),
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
    for index, gain in ((1, 17.87), (2, 17.84)):
        add("ac", "gain_18db_mismatch", f"ss_hot {HIGH} sample {index}", {"gain_db": gain, "bw_mhz": 31.0}, unit="dB")

    # loops
    for bench, row, gains, suffix in (("loop", "phase_margin", (60, 90), ""), ("loop", "phase_margin_18db", (70, 40), f" {HIGH}"),
                                      ("cmloop", "cmfb_phase_margin", (30, 50), ""), ("loop", "phase_margin_fast_hot_low", (80,), "")):
        for corner, loop_gain in zip(corners if len(gains) > 1 else [HOT], gains):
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
                  ("startup", "startup", "settle_us", (2.6, 2.2), "us", ""),
                  ("iq", "iq_function", "gain_db", (12.02, 11.95), "dB", ""),
                  ("iq", "iq_function_18db", "gain_db", (18.0, 17.91), "dB", f" {HIGH}"),
                  ("iq_iref", "iq_iref_imbalance", "iref_phase_shift_deg", (0.027, 0.031), "deg", ""),
                  ("iq_iref", "iq_iref_imbalance_18db", "iref_phase_shift_deg", (0.021, 0.024), "deg", f" {HIGH}"))
    for bench, row, name, values, unit, suffix in per_corner:
        for corner, value in zip(corners, values):
            wired = bench == "zero_schematic"
            folder = add(bench, row, corner + suffix, {name: value}, leaves if wired else closed, unit, wired=wired)
            if bench == "noise":
                (folder / "noise_density.txt").write_text("".join(f"{f:.6e} {value * 1e-9:.6e}\n" for f in (1e4, 1e5, 1e6, 1e7)))
            if bench == "step":
                height = -0.15 * (2 if suffix else 1)
                (folder / "step_wave.txt").write_text("".join(
                    f"{t:.6e} 0 {t:.6e} {height * (t > 1e-6):.6e} {t:.6e} 0.6\n" for t in np.linspace(0, 3e-6, 301)))
            if bench == "gain_change":
                (folder / "post.log").write_text(f"excursion_mv = {value / 2}\nglitch_mv = {value / 10}\n")
                rows += [("gain_change_excursion", corner, value / 2, "mV"), ("gain_change_glitch", corner, value / 10, "mV")]
                add("switch_overlap", "gain_change_overlap", corner, {"overlap_ns": value / 100},
                    cells_text([NETWORK] if NETWORK in drawn else [], []), "ns")
                add("gsel_sweep", "gsel_sweep_gain_max", corner, {"gain_max": 8.0 + value / 1000, "gain_min": 3.9})
                rows.append(("gsel_sweep_gain_min", corner, 3.9, ""))
    add("zero", "zero_placement_fast_hot_low", HOT, {"zero_ratio": 0.93})
    for corner, value in (("tt", 140.6), ("ss_hot", 124.3), (HOT, 29.6)):
        deck_folder(spec / "headroom" / folder_of(corner), leaves, {"margin_mv": value}, leaves=True)
        names = ("replica_headroom", "replica_headroom_margin") if corner != HOT else ("replica_headroom_fast_hot_low",)
        rows += [(row, corner, value, "mV") for row in names]
    for index, value in ((1, 118.0), (2, 125.0)):
        add("headroom", "replica_headroom_mismatch", f"ss_hot sample {index}", {"margin_mv": value}, leaves, "mV", wired=True)
        add("output_cm", "output_cm_error_mismatch", f"tt sample {index}", {"cm_error_mv": 20.0 * index - 30}, closed, "mV")

    # input common mode, with the worst gain at ss_hot
    for corner, drop in (("tt", 0.0), ("ss_hot", 0.05)):
        for offset, name in ((-0.05, "input_cm_low"), (0.05, "input_cm_high")):
            sin_ohms = 56.0 - 240 * offset + 100 * drop
            add("input_cm", name, f"{corner} input_cm_offset={offset:g}",
                {"gain_db": 12.02 - drop, "sin_ohms": sin_ohms, "s4_ohms": 4 * sin_ohms}, unit="dB")
            add("input_cm", name + "_18db", f"{corner} {HIGH} input_cm_offset={offset:g}",
                {"gain_db": 18.0 - drop, "sin_ohms": sin_ohms, "s8_ohms": 8 * sin_ohms}, unit="dB")

    # samples and single-corner rows
    for index, value in enumerate((0.5, -0.8, 1.1), 1):
        deck_folder(spec / "offset" / f"tt_sample_{index}", closed, {"vos_mv": value})
        deck_folder(spec / "offset" / f"tt_gsel_level_1_sample_{index}", closed, {"vos_mv": value * 0.9})
        deck_folder(spec / "zero" / f"tt_sample_{index}", closed, {"zero_ratio": 0.97 + index / 100})
    rows += [("offset", "tt, sigma of 3 samples", 0.78, "mV"), ("offset_18db", f"tt {HIGH}, sigma of 3 samples", 0.7, "mV"),
             ("zero_placement_mismatch", "tt, sigma/mean of 3 samples", 0.01, "")]
    add("power", "power", "tt", {"supply_mw": 1.5, "supply_ma": 1.25}, unit="mW")
    add("power", "power_18db", f"tt {HIGH}", {"supply_mw": 1.56, "supply_ma": 1.3}, unit="mW")

    # the pair's samples
    for setting, prefix, suffix in ((0, "tt", ""), (1, f"tt {HIGH}", "_18db")):
        for index in range(IQ_SAMPLES):
            figures = {"gain_diff_db": IQ_GAIN[setting][index], "phase_diff_deg": IQ_PHASE[setting][index],
                       "image_rejection_db": IMAGE[setting][index]}
            add("iq", "image_rejection" + suffix, f"{prefix} sample {index + 1}", {"gain_db": 12.0 + 6 * setting},
                unit="dB", post=figures, value=IMAGE[setting][index])
        for row, values in (("iq_gain_mismatch", IQ_GAIN), ("iq_phase_mismatch", IQ_PHASE)):
            mean, sigma = statistics.fmean(values[setting]), statistics.stdev(values[setting])
            for end in (mean - 3 * sigma, mean + 3 * sigma):
                rows.append((row + suffix, f"{prefix}, 3sigma of {IQ_SAMPLES} samples", round(end, 6), "dB" if "gain" in row else "deg"))
    for index, value in enumerate(TAILS, 1):
        deck_folder(spec / "iq_tails" / f"tt_sample_{index}", leaves, {"tail_diff_pct": value}, leaves=True)
    rows.append(("iq_tail_difference", f"tt, sigma of {IQ_SAMPLES} samples", round(statistics.stdev(TAILS), 6), "%"))
    add("power_iq", "power_iq", "tt", {"supply_mw": 2.79}, unit="mW")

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
    (tmp_path / "pictures").mkdir()
    for cell in drawn:
        drawn_run(tmp_path / "runs" / cell, cell)
        (tmp_path / "pictures" / f"{cell}_layout.png").write_bytes((ROOT / "doc" / "pirbb_core_layout.png").read_bytes())

    # records beside the runs
    (tmp_path / "multitone_record.txt").write_text(MULTITONE)
    (tmp_path / "pending").write_text("pirbb_case a row that is still open\n")
    return tmp_path


def arguments(case, *extra):
    return ["--run", str(case / "runs" / "pirbb"), "--config", str(case / "signoff" / "pirbb.toml"),
            "--configs", str(case / "signoff"), "--runs", str(case / "runs"),
            "--multitone", str(case / "multitone_record.txt"), "--pending", str(case / "pending"),
            "--pictures", str(case / "pictures"), "--out", str(case / "doc" / "datasheet.rst"),
            "--plots", str(case / "doc" / "plots"), "--scratch", str(case / "scratch"), *extra]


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
    log = case / "runs" / "pirbb" / "spec" / "ac" / "ss_hot" / "run.log"
    log.write_text(log.read_text().replace("bw_mhz", "bw"))
    check_fails(case, capsys, "prints no bw_mhz")


def test_figure_that_disagrees_with_values_fails(case, capsys):
    log = case / "runs" / "pirbb" / "spec" / "noise" / "tt" / "run.log"
    log.write_text("vn_nv = 12.5\n")
    check_fails(case, capsys, "values.csv gives 9.5")


def test_missing_plot_data_fails(case, capsys):
    (case / "runs" / "pirbb" / "spec" / "ac" / "tt" / "closed_loop.txt").unlink()
    check_fails(case, capsys, "closed_loop.txt: no such file")


def test_missing_offset_sample_fails(case, capsys):
    log = case / "runs" / "pirbb" / "spec" / "offset" / "tt_sample_2" / "run.log"
    log.unlink()
    check_fails(case, capsys, "no run.log or command.log")


@pytest.mark.parametrize("line, words", [
    ("gain,tt,11.8x,dB,schematic", "'11.8x' is not a number"),
    ("gain,tt,11.8,dB", "4 fields, expected 5"),
    ("gain,tt,nan,dB,schematic", "not a finite number"),
    (",tt,11.8,dB,schematic", "no row name"),
])
def test_garbled_values_line_fails(case, capsys, line, words):
    values = case / "runs" / "pirbb" / "spec" / "values.csv"
    values.write_text(values.read_text() + line + "\n")
    check_fails(case, capsys, words)


def test_row_without_values_fails(case, capsys):
    values = case / "runs" / "pirbb" / "spec" / "values.csv"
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
    for path in (case / "runs" / "pirbb" / "spec" / "model" / "ss_hot").iterdir():
        path.unlink()
    (case / "runs" / "pirbb" / "spec" / "model" / "ss_hot").rmdir()
    check_fails(case, capsys, "model/ss_hot: no such run folder")


def test_model_run_without_a_figure_fails(case, capsys):
    log = case / "runs" / "pirbb" / "spec" / "model" / "tt" / "command.log"
    log.write_text("".join(line + "\n" for line in log.read_text().splitlines() if not line.startswith("verilator_bw_mhz")))
    check_fails(case, capsys, "prints no verilator_bw_mhz")


def test_configuration_without_the_model_row_fails(case, capsys):
    config = case / "signoff" / "pirbb.toml"
    config.write_text(config.read_text().split('[[spec]]\nname = "model_gain"')[0])
    check_fails(case, capsys, "has no row model_gain")


def test_missing_core_report_fails(case, capsys):
    (case / "runs" / CORE / "report.json").unlink()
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


def test_netlist_comes_from_the_run_folder(tmp_path):
    print("classifying run folders")
    drawn = [CORE, NETWORK, BIAS]
    deck_folder(tmp_path / "extracted", EXTRACTED, {})
    deck_folder(tmp_path / "both", BOTH_EXTRACTED, {})
    deck_folder(tmp_path / "three", cells_text([BIAS, NETWORK, CORE]), {})
    deck_folder(tmp_path / "network", cells_text([NETWORK], [BIAS]), {}, leaves=True)
    deck_folder(tmp_path / "leaves", cells_text([NETWORK, BIAS]), {}, leaves=True)
    deck_folder(tmp_path / "alone", NETWORK_ALONE, {})
    deck_folder(tmp_path / "schematic", SCHEMATIC, {}, leaves=True)
    deck_folder(tmp_path / "stranger", EXTRACTED + "* pirbb_other, extracted by Magic\n", {})
    assert classify(tmp_path / "extracted", drawn) == "extracted core"
    assert classify(tmp_path / "both", drawn) == "extracted core and feedback network"
    assert classify(tmp_path / "three", drawn) == "extracted core, feedback network and bias"
    assert classify(tmp_path / "network", drawn) == "schematic core with extracted feedback network"
    assert classify(tmp_path / "leaves", drawn) == "schematic core with extracted feedback network and bias"
    assert classify(tmp_path / "alone", drawn) == "extracted feedback network"
    assert classify(tmp_path / "schematic", drawn) == "schematic"
    with pytest.raises(DatasheetError, match="pirbb_other is drawn by no configuration read here"):
        classify(tmp_path / "stranger", drawn)
    with pytest.raises(DatasheetError, match="pirbb_bias is drawn by no configuration read here"):
        classify(tmp_path / "three", [CORE, NETWORK])

    # command benches
    for name, log, command in (("model", "icarus_gain_db = 11.8\nverilator_gain_db = 11.8\n", "model run"),
                               ("rules", "lu_b_violations = 0\n", "check_rules.py build/layout/pirbb_core.gds"),
                               ("rules_three", "lu_b_violations = 0\n",
                                "check_rules.py build/layout/pirbb_core.gds build/layout/pirbb_fbnet.gds build/layout/pirbb_bias.gds"),
                               ("other_gds", "figure = 1\n", "check_rules.py build/layout/nokit.gds"),
                               ("other", "figure = 1\n", "something else")):
        (tmp_path / name).mkdir()
        (tmp_path / name / "command.log").write_text(log)
        (tmp_path / name / "command.log.cmd").write_text(command)
    assert classify(tmp_path / "model", drawn) == "model"
    assert classify(tmp_path / "rules", drawn) == "drawn core"
    assert classify(tmp_path / "rules_three", drawn) == "drawn core, feedback network and bias"
    for name in ("other_gds", "other"):
        with pytest.raises(DatasheetError, match="cannot tell"):
            classify(tmp_path / name, drawn)


def test_an_unknown_drawn_cell_keeps_its_name(tmp_path):
    print("classifying a run folder with a drawn cell that has no label")
    deck_folder(tmp_path / "other", cells_text([CORE, "pirbb_buffer"]), {})
    assert classify(tmp_path / "other", [CORE, "pirbb_buffer"]) == "extracted core and pirbb_buffer"


def test_a_row_that_mixes_netlists_fails(case, capsys):
    (case / "runs" / "pirbb" / "spec" / "ac" / "ss_hot" / "cells.spice").write_text(SCHEMATIC)
    check_fails(case, capsys, "row gain mixes extracted core and bias, schematic runs")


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
    assert len(captions) == len(names) + len(sheet.drawn_cells)
    for caption in captions:
        assert any(word in caption for word in ("extracted core", "schematic", "model", "The drawn ")), caption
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
    assert gain[1:8] == ["11.7 to 12.3 dB", "11.8", "11.86", "11.86", "met", "extracted core and bias",
                         "``gain`` at ss_hot, ``" + str(case / "runs" / "pirbb" / "spec" / "ac" / "ss_hot") + "``"]
    assert gain[8:12] == ["17.76 to 18.36 dB", "17.9", "18", "18"]
    assert gain[14].startswith("``gain_18db`` at ss_hot gsel_level=1")
    assert rows["input-referred offset (mV)"][9] == "0.7"


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_of_the_18db_rows_in_both_orders(case, reverse):
    values = case / "runs" / "pirbb" / "spec" / "values.csv"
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
    log = case / "runs" / "pirbb" / "spec" / "ac" / "ss_hot_gsel_level_1" / "run.log"
    log.write_text(log.read_text().replace("bw_mhz", "bw"))
    check_fails(case, capsys, "prints no bw_mhz")


@pytest.mark.parametrize("text, words", [("noisy", "'noisy' is not a number"), ("inf", "not a finite number")])
def test_garbled_18db_figure_fails(case, capsys, text, words):
    (case / "runs" / "pirbb" / "spec" / "noise" / "ss_hot_gsel_level_1" / "run.log").write_text(f"vn_nv = {text}\n")
    check_fails(case, capsys, words)


@pytest.mark.parametrize("line, words", [
    (f'gain_18db,"tt {HIGH}",18.0x,dB,schematic', "'18.0x' is not a number"),
    (f'power_18db,"tt {HIGH}",nan,mW,schematic', "not a finite number"),
    (f'gain_18db,"tt {HIGH}",18.0,dB', "4 fields, expected 5"),
])
def test_garbled_18db_values_line_fails(case, capsys, line, words):
    values = case / "runs" / "pirbb" / "spec" / "values.csv"
    values.write_text(values.read_text() + line + "\n")
    check_fails(case, capsys, words)


@pytest.mark.parametrize("row", ["gain_18db", "offset_18db", "power_18db", "gain_gsel_high", "gain_change_overlap", "gsel_sweep_gain_min",
                                 "output_cm_error", "zero_placement_18db", "model_gain_18db", "gain_change_glitch",
                                 "gain_18db_mismatch", "input_cm_high_18db", "iq_phase_mismatch_18db", "image_rejection",
                                 "iq_tail_difference", "power_iq", "iq_iref_imbalance_18db"])
def test_new_row_without_values_fails(case, capsys, row):
    values = case / "runs" / "pirbb" / "spec" / "values.csv"
    values.write_text("".join(line + "\n" for line in values.read_text().splitlines() if not line.startswith(f"{row},")))
    check_fails(case, capsys, f"row {row} of")


def test_missing_18db_run_folder_fails(case, capsys):
    folder = case / "runs" / "pirbb" / "spec" / "step" / "tt_gsel_level_1"
    for path in folder.iterdir():
        path.unlink()
    folder.rmdir()
    check_fails(case, capsys, "step/tt_gsel_level_1: no such run folder")


def test_missing_18db_offset_sample_fails(case, capsys):
    (case / "runs" / "pirbb" / "spec" / "offset" / "tt_gsel_level_1_sample_3" / "run.log").unlink()
    check_fails(case, capsys, "no run.log or command.log")


def test_model_run_without_an_18db_figure_fails(case, capsys):
    log = case / "runs" / "pirbb" / "spec" / "model" / "ss_hot" / "command.log"
    log.write_text("".join(line + "\n" for line in log.read_text().splitlines() if not line.startswith("transistor_bw18_mhz")))
    check_fails(case, capsys, "prints no transistor_bw18_mhz")


def test_configuration_without_an_18db_row_fails(case, capsys):
    config = case / "signoff" / "pirbb.toml"
    config.write_text(config.read_text().replace('name = "hd3_18db"', 'name = "hd3_high"'))
    check_fails(case, capsys, "has no row hd3_18db")


def test_gsel_row_without_its_level_fails(case, capsys):
    config = case / "signoff" / "pirbb.toml"
    config.write_text(config.read_text().replace("at = { gsel_level = 0.3 }", ""))
    check_fails(case, capsys, "gain_gsel_low of")


def test_fault_without_a_result_fails(case, capsys):
    report = case / "runs" / "pirbb" / "report.json"
    found = json.loads(report.read_text())
    del found["checks"]["faults"]
    report.write_text(json.dumps(found))
    check_fails(case, capsys, "no result for the fault swapped_taps")


def test_18db_row_that_mixes_netlists_fails(case, capsys):
    (case / "runs" / "pirbb" / "spec" / "ac" / "ss_hot_gsel_level_1" / "cells.spice").write_text(SCHEMATIC)
    check_fails(case, capsys, "row gain_18db mixes extracted core and bias, schematic runs")


def test_extracted_network_needs_its_configuration(case, capsys):
    for folder in (case / "runs" / "pirbb" / "spec" / "ac").iterdir():
        (folder / "cells.spice").write_text(cells_text([CORE, NETWORK, BIAS]))
    check_fails(case, capsys, "extracted cell pirbb_fbnet is drawn by no configuration read here")


def test_a_cell_that_the_amplifier_draws_needs_its_configuration(case, capsys):
    (case / "signoff" / f"{BIAS}.toml").unlink()
    check_fails(case, capsys, "draws pirbb_bias, but no configuration of kind analog")


@pytest.mark.parametrize("cell", [NETWORK, CMFB])
def test_a_drawn_configuration_needs_its_run(tmp_path, capsys, cell):
    case = make_case(tmp_path, (CORE, NETWORK, BIAS, CMFB))
    (case / "runs" / cell / "report.json").unlink()
    check_fails(case, capsys, f"{cell}/report.json: no such file")


def test_a_drawn_cell_needs_its_picture(case, capsys):
    (case / "pictures" / f"{BIAS}_layout.png").unlink()
    check_fails(case, capsys, "pirbb_bias_layout.png: missing")


def test_every_drawn_cell_is_named(tmp_path):
    print("writing the datasheet of a case with every block drawn")
    case = make_case(tmp_path, (CORE, NETWORK, BIAS, CMFB))
    sheet, _, text = write_datasheet(case)
    assert sheet.rows["gain_18db"].source == "extracted core, feedback network, bias and CMFB"
    assert sheet.rows["zero_placement_schematic"].source == "schematic core with extracted feedback network, bias and CMFB"
    assert sheet.rows["iq_tail_difference"].source == "schematic core with extracted feedback network, bias and CMFB"
    assert sheet.rows["gain_change_overlap"].source == "extracted feedback network"
    rows = {cells[0]: cells for cells in table_rows(text, "Results at both gain settings")}
    assert rows["closed-loop gain at 1 MHz (dB)"][13] == "extracted core, feedback network, bias and CMFB"
    assert "Every block is drawn, as the core, the feedback network, the bias and the CMFB." in text

    # every configuration of kind analog has its rows, area, checks and picture
    drawn = text.split("\nDrawn cells\n")[1].split("\nResults of the model\n")[0]
    for cell, (row, *_) in DRAWN_ROWS.items():
        assert f"``{row}``" in drawn and f"``{cell}.area_um2``" in drawn and f"{cell}_layout.png" in drawn
        assert f"``{case / 'signoff' / cell}.toml``" in drawn
    assert drawn.count("   * - ``drc``") == 4 and drawn.count("   * - ``lvs``") == 4
    assert "4.043 to 4.084" in drawn


def test_drawn_core_and_bias_are_named(case):
    print("writing the datasheet of a case with the core and the bias drawn")
    sheet, _, text = write_datasheet(case)
    assert sheet.rows["gain_18db"].source == "extracted core and bias"
    assert sheet.rows["zero_placement_schematic"].source == "schematic core with extracted bias"
    assert sheet.rows["gain_change_overlap"].source == "schematic"
    assert "pirbb_fbnet_layout.png" not in text and "pirbb_bias_layout.png" in text
    assert "The drawn cells are the core and the bias, and the CMFB and the feedback network are schematics." in text
    assert '``bias_current_error``' in text
    assert 'values.csv gives the netlist of the rows of' in text and '"configured"' in text


def test_one_cell_extracted_is_named(tmp_path):
    print("writing the datasheet of a case with the core drawn alone")
    case = make_case(tmp_path, (CORE,))
    sheet, _, text = write_datasheet(case)
    assert sheet.rows["gain_18db"].source == "extracted core"
    rows = {cells[0]: cells for cells in table_rows(text, "Results at both gain settings")}
    assert rows["closed-loop gain at 1 MHz (dB)"][13] == "extracted core"
    assert "pirbb_bias_layout.png" not in text
    assert "The drawn cell is the core, and the bias distribution, the CMFB and the feedback network are schematics." in text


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
    report = case / "runs" / "pirbb" / "report.json"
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
    assert "- ``zero_placement_fast_hot_low``: 0.93 at ff_cold temp=85 vdd=1.08, limit 0.9 to 1.1, extracted core and bias\n" in text
    assert f"- ``{case / 'signoff' / 'pirbb.toml'}``, lock, faults: not run" in text
    assert "SIGNOFF FAIL for" in text
    assert "spec: bench offset: an operating point converged only by ngspice's transient fallback" in text
    assert "spec: power:" not in text and "spec: stretch row" not in text
    assert "is empty, so it does not hold the rows above that are not met" in text
    assert "every row is met" not in text


def list_rows(text, title):
    """Body rows of a list table, each a list of cells."""
    block = text.split(f".. list-table:: {title}\n")[1].split("\n\n")[1]
    rows = []
    for line in block.splitlines():
        if line.startswith("   * - "):
            rows.append([line[7:]])
        else:
            rows[-1].append(line[7:])
    return rows[1:]


def test_new_rows_sit_beside_their_kin(case):
    print("finding the new rows in their tables")
    _, _, text = write_datasheet(case)
    assert "``gain_change_glitch``" in [cells[0] for cells in list_rows(text, "Gain change")]
    beyond = {cells[0]: cells for cells in list_rows(text, "Closed loop beyond the locked corners")}
    assert {"``gain_18db_fast_hot_low``", "``gain_18db_mismatch``", "``phase_margin_fast_hot_low``"} <= set(beyond)
    assert beyond["``gain_18db_mismatch``"][3] == "17.84" and beyond["``gain_18db_mismatch``"][7] == f"ss_hot {HIGH} sample 2"
    further = [cells[0] for cells in list_rows(text, "Further rows")]
    for name in ("gain_change_glitch", "gain_18db_fast_hot_low", "input_cm_low", "iq_function", "bias_current_error"):
        assert f"``{name}``" not in further
    drawn = {cells[0]: cells for cells in list_rows(text, "Drawn cells")}
    assert drawn["``bias_current_error``"][9] == "extracted bias"


def test_switch_resistances_at_the_worst_input_common_mode(case):
    print("reading the switch resistances of the input common-mode rows")
    sheet, _, text = write_datasheet(case)
    assert sheet.rows["input_cm_low"].typical.where == "tt input_cm_offset=-0.05"
    switches = {cells[0]: cells for cells in list_rows(text, "Switch resistances at the worst corner")}
    assert switches["``input_cm_low``"][1:6] == ["ss_hot input_cm_offset=-0.05", "11.97", "73", "S4", "292"]
    assert switches["``input_cm_high_18db``"][1:6] == [f"ss_hot {HIGH} input_cm_offset=0.05", "17.95", "49", "S8", "392"]


def test_missing_tap_resistance_fails(case, capsys):
    log = case / "runs" / "pirbb" / "spec" / "input_cm" / "ss_hot_gsel_level_1_input_cm_offset_-0.05" / "run.log"
    log.write_text(log.read_text().replace("s8_ohms", "s4_ohms"))
    check_fails(case, capsys, "prints no s8_ohms")


def test_pair_section(case):
    print("writing the pair's section and its histograms")
    sheet, names, text = write_datasheet(case)
    sections = re.findall(r"(?m)^(.+)\n-+$", text)
    assert sections.index("I and Q pair") > sections.index("Results of the model")
    assert sections.index("I and Q pair") < sections.index("What was not run or not met")
    for key in ("iq_gain", "iq_phase"):
        png = case / "doc" / "plots" / names[key]
        assert 5_000 < png.stat().st_size < 100_000
        assert f"plots/{names[key]}" in text

    # the table gives signoff's statistic beside the spread of the samples
    pair = {cells[0]: cells for cells in list_rows(text, "Rows of the pair")}
    assert [cells[0] for cells in list_rows(text, "Rows of the pair")] == [f"``{name}``" for name in build_datasheet.IQ_ROWS]
    gain = pair["``iq_gain_mismatch_18db``"]
    mean, sigma = statistics.fmean(IQ_GAIN[1]), statistics.stdev(IQ_GAIN[1])
    ends = " to ".join(build_datasheet.fmt(round(end, 6)) for end in (mean - 3 * sigma, mean + 3 * sigma))
    assert gain[1:5] == ["3sigma -0.099 to 0.099 dB", ends, "dB", f"tt {HIGH}, 3sigma of {IQ_SAMPLES} samples"]
    assert gain[5:8] == [build_datasheet.fmt(statistics.fmean(IQ_GAIN[1])), build_datasheet.fmt(statistics.stdev(IQ_GAIN[1])), "-0.018 to 0.021"]
    assert gain[9] == "extracted core and bias" and "iq/tt_gsel_level_1_sample_1`` to ``tt_gsel_level_1_sample_3" in gain[10]
    assert pair["``image_rejection``"][2:5] == ["47.5", "dB", "tt sample 2"]
    assert pair["``image_rejection``"][7] == "47.5 to 60.1"
    assert pair["``iq_tail_difference``"][9] == "schematic core with extracted bias"
    assert pair["``iq_function``"][5:8] == ["", "", "11.95 to 12.02"]
    assert pair["``power_iq``"][2] == "2.79"
    assert "The least image rejection of any sample is 47.2 dB, in sample 2 at 18 dB (``" in text
    assert "iq/tt_gsel_level_1_sample_2``), against the limit of every sample at least 40 dB." in text


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_image_rejection_in_both_orders(case, reverse):
    values = case / "runs" / "pirbb" / "spec" / "values.csv"
    header, *lines = values.read_text().splitlines()
    if reverse:
        values.write_text("\n".join([header] + lines[::-1]) + "\n")
    print(f"finding the worst image rejection with values.csv {'reversed' if reverse else 'in order'}")
    sheet = build_datasheet.load(build_datasheet.parse(arguments(case)))
    worst = sheet.worst_image
    assert (worst["value"], worst["setting"], worst["sample"]) == (min(min(IMAGE[0]), min(IMAGE[1])), "18 dB", 2)
    assert worst["folder"].name == "tt_gsel_level_1_sample_2"
    assert sheet.iq_samples["iq_phase_mismatch"] == list(IQ_PHASE[0])


def test_equal_image_rejections_give_one_sample(case):
    folder = case / "runs" / "pirbb" / "spec" / "iq" / "tt_sample_3"
    (folder / "post.log").write_text((folder / "post.log").read_text().replace("60.1", "47.2"))
    values = case / "runs" / "pirbb" / "spec" / "values.csv"
    values.write_text(values.read_text().replace('image_rejection,"tt sample 3",60.1', 'image_rejection,"tt sample 3",47.2'))
    for order in ("in order", "reversed"):
        if order == "reversed":
            header, *lines = values.read_text().splitlines()
            values.write_text("\n".join([header] + lines[::-1]) + "\n")
        print(f"finding the worst of two equal image rejections with values.csv {order}")
        worst = build_datasheet.load(build_datasheet.parse(arguments(case))).worst_image
        assert (worst["setting"], worst["sample"]) == ("12 dB", 3)


@pytest.mark.parametrize("damage, words", [
    ("remove", "iq/tt_gsel_level_1_sample_2: no such run folder"),
    ("garble", "'ten' is not a number"),
    ("drop", "prints no phase_diff_deg"),
])
def test_broken_iq_sample_folder_fails(case, capsys, damage, words):
    folder = case / "runs" / "pirbb" / "spec" / "iq" / "tt_gsel_level_1_sample_2"
    post = folder / "post.log"
    if damage == "remove":
        for path in folder.iterdir():
            path.unlink()
        folder.rmdir()
    elif damage == "garble":
        post.write_text(post.read_text().replace("phase_diff_deg = -0.09", "phase_diff_deg = ten"))
    else:
        post.write_text("".join(line + "\n" for line in post.read_text().splitlines() if "phase_diff_deg" not in line))
    check_fails(case, capsys, words)


def test_missing_iq_sample_in_values_fails(case, capsys):
    values = case / "runs" / "pirbb" / "spec" / "values.csv"
    values.write_text("".join(line + "\n" for line in values.read_text().splitlines()
                              if not line.startswith(f'image_rejection_18db,"tt {HIGH} sample 3"')))
    check_fails(case, capsys, f"row image_rejection_18db has 2 samples")


def test_histogram_without_both_settings_fails(case, capsys):
    config = case / "signoff" / "pirbb.toml"
    text = config.read_text()
    start = text.index('name = "iq_gain_mismatch_18db"')
    config.write_text(text[:start] + text[start:].replace("at = { gsel_level = 1 }\n", "", 1))
    values = case / "runs" / "pirbb" / "spec" / "values.csv"
    values.write_text(values.read_text().replace(f'iq_gain_mismatch_18db,"tt {HIGH},', 'iq_gain_mismatch_18db,"tt,'))
    check_fails(case, capsys, "the iq_gain histogram shows 12 dB and 18 dB")



def test_same_runs_give_the_same_bytes(case):
    print("writing the datasheet twice from the same runs")
    _, names, first = write_datasheet(case)
    pictures = {name: (case / "doc" / "plots" / name).read_bytes() for name in names.values()}
    _, _, second = write_datasheet(case)
    assert first == second
    for name, picture in pictures.items():
        assert (case / "doc" / "plots" / name).read_bytes() == picture, name
