# Datasheet generator tests
import json
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "datasheet"))

import build_datasheet  # noqa: E402
import loopgain  # noqa: E402
from records import (DatasheetError, classify, pick_greatest, pick_least, pick_worst, read_report,  # noqa: E402
                     read_values, run_folders)

EXTRACTED = "* The cells of bench x\n* pirbb_core, extracted by Magic\n.subckt pirbb_core a b\n.ends\n"
SCHEMATIC = "* The cells of bench x\n* pirbb_bias\n.subckt pirbb_bias a b\n.ends\n"
CORNER = 'process = "{process}"\nvdd = {vdd}\ntemp = {temp}\nres = "typ"\ncap = "typ"\nhbt = "typ"\n' \
         'params = {{ vcm_ref = 0.65, iref = 10e-6, rsrc = 50, tedge = 100e-12, cload = 1e-12 }}\n'
SPECS = """
[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 11.7
max = 12.3
unit = "dB"

[[spec]]
name = "bandwidth"
figure = "ac.bw_mhz"
min = 25
unit = "MHz"

[[spec]]
name = "gain_fast_hot_low"
figure = "ac.gain_db"
min = 11.7
max = 12.3
unit = "dB"

[[spec]]
name = "bandwidth_fast_hot_low"
figure = "ac.bw_mhz"
min = 25
unit = "MHz"

[[spec]]
name = "phase_margin"
figure = "loop.pm_deg"
min = 55
unit = "deg"

[[spec]]
name = "cmfb_phase_margin"
figure = "cmloop.pm_deg"
min = 45
unit = "deg"

[[spec]]
name = "hd3"
figure = "hd3.hd3_dbc"
max = -45
unit = "dBc"

[[spec]]
name = "noise"
figure = "noise.vn_nv"
max = 14
unit = "nV/rtHz"

[[spec]]
name = "offset"
figure = "offset.vos_mv"
samples = 3
statistic = "sigma"
max = 3
unit = "mV"

[[spec]]
name = "power"
figure = "power.supply_mw"
max = 3.2
unit = "mW"

[[spec]]
name = "function"
figure = "step.gain_db"
min = 11.7
max = 12.3
unit = "dB"

[[spec]]
name = "replica_headroom"
figure = "headroom.margin_mv"
min = 0
unit = "mV"

[[spec]]
name = "replica_headroom_margin"
figure = "headroom.margin_mv"
min = 20
unit = "mV"

[[spec]]
name = "replica_headroom_fast_hot_low"
figure = "headroom.margin_mv"
min = 20
unit = "mV"

[[spec]]
name = "replica_headroom_mismatch"
figure = "headroom.margin_mv"
samples = 2
min = 0
unit = "mV"

[[spec]]
name = "zero_placement"
figure = "zero.zero_ratio"
min = 0.9
max = 1.1

[[spec]]
name = "zero_placement_mismatch"
figure = "zero.zero_ratio"
samples = 3
statistic = "sigma/mean"
max = 0.03

[[spec]]
name = "model_bandwidth"
figure = "model.bw_error_pct"
max = 10
unit = "%"

[[spec]]
name = "model_gain"
figure = "model.gain_db"
min = 11.7
max = 12.3
unit = "dB"
"""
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
HOT = "ff_cold temp=85 vdd=1.08"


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
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* case deck\n.param tone=2meg input_peak=40.2m\n")
    (folder / "cells.spice").write_text(cells)
    (folder / "run.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))
    if post:
        (folder / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in post.items()))


def write_values(run, rows):
    (run / "spec").mkdir(parents=True, exist_ok=True)
    lines = ["row,where,value,unit,netlist"] + [f'{row},"{where}",{value},{unit},schematic' for row, where, value, unit in rows]
    (run / "spec" / "values.csv").write_text("\n".join(lines) + "\n")


def make_case(tmp_path):
    """A small but complete pair of runs, records and configurations."""
    run, core = tmp_path / "run", tmp_path / "core"
    spec = run / "spec"
    rows = []
    corners = {"tt": (1.2, 27), "ss_hot": (1.08, 85)}

    # configurations
    text = "".join(f'[[corner]]\nname = "{name}"\n' + CORNER.format(process=name[:2], vdd=vdd, temp=temp)
                   for name, (vdd, temp) in corners.items())
    (tmp_path / "pirbb.toml").write_text(text + SPECS)
    (tmp_path / "core.toml").write_text(text + '[[spec]]\nname = "core_loop_gain"\nfigure = "loop.t0_db"\nmin = 30\nunit = "dB"\n')

    # closed loop
    for where, gain, bandwidth in (("tt", 11.86, 83.4), ("ss_hot", 11.8, 58.7), (HOT, 11.78, 81.4)):
        folder = spec / "ac" / where.replace(" temp=", "_temp_").replace(" vdd=", "_vdd_")
        deck_folder(folder, EXTRACTED, {"gain_db": gain, "bw_mhz": bandwidth})
        frequency = np.logspace(4, 10, 61)
        response = -3.9 / (1 + 1j * frequency / (bandwidth * 1e6))
        (folder / "closed_loop.txt").write_text("".join(f"{f:.10e} {v.real:.10e} {v.imag:.10e}\n" for f, v in zip(frequency, response)))
        names = ("gain", "bandwidth") if where != HOT else ("gain_fast_hot_low", "bandwidth_fast_hot_low")
        rows += [(names[0], where, gain, "dB"), (names[1], where, bandwidth, "MHz")]

    # loops
    for bench, row, gains in (("loop", "phase_margin", (60, 90)), ("cmloop", "cmfb_phase_margin", (30, 50))):
        for corner, loop_gain in zip(corners, gains):
            folder = spec / bench / corner
            deck_folder(folder, EXTRACTED, {})
            margin = probe_files(folder, loop_gain)
            (folder / "post.log").write_text(f"pm_deg = {margin}\n")
            rows.append((row, corner, margin, "deg"))

    # the other benches at each corner
    per_corner = (("hd3", "hd3", "hd3_dbc", (-81.5, -74.0), "dBc", EXTRACTED),
                  ("noise", "noise", "vn_nv", (9.5, 11.3), "nV/rtHz", EXTRACTED),
                  ("step", "function", "gain_db", (11.85, 11.79), "dB", EXTRACTED),
                  ("zero", "zero_placement", "zero_ratio", (0.98, 0.96), "", SCHEMATIC))
    for bench, row, name, values, unit, cells in per_corner:
        for corner, value in zip(corners, values):
            folder = spec / bench / corner
            deck_folder(folder, cells, {name: value})
            rows.append((row, corner, value, unit))
            if bench == "noise":
                (folder / "noise_density.txt").write_text("".join(f"{f:.6e} {value * 1e-9:.6e}\n" for f in (1e4, 1e5, 1e6, 1e7)))
            if bench == "step":
                (folder / "step_wave.txt").write_text("".join(
                    f"{t:.6e} 0 {t:.6e} {-0.15 * (t > 1e-6):.6e} {t:.6e} 0.6\n" for t in np.linspace(0, 3e-6, 301)))
    for corner, value in (("tt", 140.6), ("ss_hot", 124.3), (HOT, 29.6)):
        deck_folder(spec / "headroom" / corner.replace(" temp=", "_temp_").replace(" vdd=", "_vdd_"), SCHEMATIC, {"margin_mv": value})
        names = ("replica_headroom", "replica_headroom_margin") if corner != HOT else ("replica_headroom_fast_hot_low",)
        rows += [(row, corner, value, "mV") for row in names]
    for index, value in ((1, 118.0), (2, 125.0)):
        deck_folder(spec / "headroom" / f"ss_hot_sample_{index}", SCHEMATIC, {"margin_mv": value})
        rows.append(("replica_headroom_mismatch", f"ss_hot sample {index}", value, "mV"))

    # samples and single-corner rows
    for index, value in enumerate((0.5, -0.8, 1.1), 1):
        deck_folder(spec / "offset" / f"tt_sample_{index}", EXTRACTED, {"vos_mv": value})
        deck_folder(spec / "zero" / f"tt_sample_{index}", SCHEMATIC, {"zero_ratio": 0.97 + index / 100})
    rows += [("offset", "tt, sigma of 3 samples", 0.78, "mV"), ("zero_placement_mismatch", "tt, sigma/mean of 3 samples", 0.01, "")]
    deck_folder(spec / "power" / "tt", EXTRACTED, {"supply_mw": 1.5, "supply_ma": 1.25})
    rows.append(("power", "tt", 1.5, "mW"))

    # model
    for corner in corners:
        folder = spec / "model" / corner
        folder.mkdir(parents=True)
        figures = dict(gain_db=11.86, bw_mhz=85.0, transistor_bw_mhz=83.4, bw_error_pct=1.9, icarus_bw_mhz=85.0,
                       verilator_bw_mhz=85.0, icarus_gain_db=11.86, verilator_gain_db=11.86, step_ps=5)
        (folder / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))
        (folder / "command.log.cmd").write_text("cd . && model run\n")
        rows += [("model_bandwidth", corner, 1.9, "%"), ("model_gain", corner, 11.86, "dB")]

    # reports
    write_values(run, rows)
    checks = {"spec": {"status": "pass", "items": [{"name": row, "status": "pass", "text": "case"} for row in {r[0] for r in rows}]}}
    (run / "report.json").write_text(json.dumps({"verdict": "PASS", "checks": checks}))
    deck_folder(core / "spec" / "loop" / "tt", EXTRACTED, {}, post={"t0_db": 34.9})
    write_values(core, [("core_loop_gain", "tt", 34.9, "dB")])
    core_checks = {"spec": {"status": "pass", "items": [{"name": "core_loop_gain", "status": "pass", "text": "case"}]},
                   "drc": {"status": "pass", "items": [{"name": "pirbb_core", "status": "pass", "text": "no violation"}], "notes": []},
                   "lvs": {"status": "pass", "items": [{"name": "pirbb_core", "status": "pass", "text": "44 devices match"}], "notes": []},
                   "pex": {"status": "pass", "items": [{"name": "pirbb_core", "status": "pass", "text": "1314 fF"}], "notes": []}}
    (core / "report.json").write_text(json.dumps({"verdict": "PASS", "figures": {"pirbb_core.area_um2": 15794.0}, "checks": core_checks}))

    # records beside the runs
    (tmp_path / "multitone_record.txt").write_text(MULTITONE)
    (tmp_path / "pending").write_text("pirbb_case a row that is still open\n")
    (tmp_path / "layout.png").write_bytes((ROOT / "doc" / "pirbb_core_layout.png").read_bytes())
    return tmp_path


def arguments(case, *extra):
    return ["--run", str(case / "run"), "--config", str(case / "pirbb.toml"), "--core-run", str(case / "core"),
            "--core-config", str(case / "core.toml"), "--multitone", str(case / "multitone_record.txt"),
            "--pending", str(case / "pending"), "--layout-picture", str(case / "layout.png"),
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
    for name in ("tt", "ff_cold_temp_85_vdd_1.08", "ss_cold_sample_18", "tt_sample_1", "tt_sample_2"):
        (tmp_path / "ac" / name).mkdir(parents=True)
    print("reading the places of values.csv")
    assert run_folders(tmp_path, "ac", "tt") == [tmp_path / "ac" / "tt"]
    assert run_folders(tmp_path, "ac", HOT) == [tmp_path / "ac" / "ff_cold_temp_85_vdd_1.08"]
    assert run_folders(tmp_path, "ac", "ss_cold sample 18") == [tmp_path / "ac" / "ss_cold_sample_18"]
    assert run_folders(tmp_path, "ac", "tt, sigma of 2 samples") == [tmp_path / "ac" / "tt_sample_1", tmp_path / "ac" / "tt_sample_2"]
    with pytest.raises(DatasheetError, match="no such run folder"):
        run_folders(tmp_path, "ac", "tt, sigma of 3 samples")
    with pytest.raises(DatasheetError, match="cannot read the place"):
        run_folders(tmp_path, "ac", "tt; ss_hot")


def test_netlist_comes_from_the_run_folder(tmp_path):
    print("classifying run folders")
    deck_folder(tmp_path / "extracted", EXTRACTED, {})
    deck_folder(tmp_path / "schematic", SCHEMATIC, {})
    assert classify(tmp_path / "extracted") == "extracted core"
    assert classify(tmp_path / "schematic") == "schematic"

    # command benches
    for name, log, command in (("model", "icarus_gain_db = 11.8\nverilator_gain_db = 11.8\n", "model run"),
                               ("rules", "lu_b_violations = 0\n", "check_rules.py build/layout/nokit.gds"),
                               ("other", "figure = 1\n", "something else")):
        (tmp_path / name).mkdir()
        (tmp_path / name / "command.log").write_text(log)
        (tmp_path / name / "command.log.cmd").write_text(command)
    assert classify(tmp_path / "model") == "model"
    assert classify(tmp_path / "rules") == "drawn core"
    with pytest.raises(DatasheetError, match="cannot tell"):
        classify(tmp_path / "other")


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


def test_datasheet_names_run_and_netlist_of_every_figure(case):
    print("writing the datasheet and its plots from the case, without the HD3 sweep")
    sheet = build_datasheet.load(build_datasheet.parse(arguments(case)))
    sheet.hd3_points = [(20.0, 0.3, -94.0), (40.2, 0.6, -81.5), (80.0, 1.2, -67.8)]
    names = build_datasheet.write_plots(sheet)
    build_datasheet.write_rst(sheet, names)
    text = (case / "doc" / "datasheet.rst").read_text()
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
    assert "spec/ac/ss_hot" in text and "spec/model/tt" in text
    assert "``pirbb_case``" in text
    assert math.isclose(sheet.merit, 10 ** (11.86 / 20) * 58.7 / 1.5, rel_tol=1e-9)
