# pirbb datasheet
import argparse
import dataclasses
import math
import os
import pathlib
import re
import sys

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "benches"))

import loopgain  # noqa: E402
from records import (MODEL_FIGURES, MODEL_ROWS, MULTITONE_NUMBERS, MULTITONE_TEXT, DatasheetError,  # noqa: E402
                     classify, figure, folder_figures, number, pick_greatest, pick_least, pick_worst,
                     read_columns, read_config, read_pending, read_record, read_report, read_text,
                     read_values, run_folders)

WRITER = "datasheet/build_datasheet.py"
REPLICA_ROWS = ("replica_headroom", "replica_headroom_margin", "replica_headroom_fast_hot_low",
                "replica_headroom_mismatch", "zero_placement", "zero_placement_mismatch")
PORTS = {
    "vdd": ("supply", "positive supply, {supply}"),
    "vss": ("supply", "ground"),
    "inp": ("input", "positive input, DC-coupled at vcm, driven from {rsrc} with {tedge} edges"),
    "inn": ("input", "negative input, DC-coupled at vcm, driven from {rsrc} with {tedge} edges"),
    "outp": ("output", "positive output at vcm, drives {cload}"),
    "outn": ("output", "negative output at vcm, drives {cload}"),
    "iref": ("input", "reference current of {iref}, pushed into the pin from outside and sunk by pirbb"),
    "vcm": ("input", "common-mode reference of {vcm_ref} from outside, gate load only"),
}
CORNER_PARAMETERS = ("vcm_ref", "iref", "rsrc", "tedge", "cload")
BLOCK_DIAGRAM = r"""
                         Rf, 4 kOhm rppd per side
            +------------------/\/\/\/\-------------------+
            |                                             |
            |     +-------------+  o1p  +--------------+  |
 inp --/\/\-+---->| stage 1     |------>| stage 2      |--+--> outp
 inn --/\/\-+---->| NMOS input  |------>| PMOS CS      |--+--> outn
   Rin, 1 kOhm    | PMOS loads  |  o1n  | Cc cap_cmim  |  |    1 pF each
   rppd per side  +-------------+       | Rz triode    |  |
                        ^ vcmfb         | PMOS         |  |
                        |               +--------------+  |
                        |                  ^ vgz, vb  | ro, sc
                        |               +--------------+  |
                        |               | replica bias |  |
                        |               | of Rz        |  |
                        |               +--------------+  |
                  +-------------+                         |
 vcm ------------>| CMFB        |<------------------------+
                  | resistive   |
                  | output sense|
                  +-------------+

 iref ----------->[ bias distribution ]--> ib_tail, ib_out, ib_rep, ib_cm
"""
BLOCKS = (
    ("bias distribution", "pirbb_bias", "cascoded NMOS reference for iref and cascoded PMOS mirrors of 10 uA to every block"),
    ("stage 1", "pirbb_core (pirbb_stage1)", "NMOS input pair with PMOS loads, a quarter of each load on vcmfb"),
    ("stage 2", "pirbb_core (pirbb_stage2)", "PMOS common-source M6 with NMOS sinks, Miller capacitor Cc (cap_cmim) in series with the triode-PMOS nulling resistor M8"),
    ("replica bias of Rz", "pirbb_core (pirbb_rzbias)", "replica of M6 and M8 whose loop holds vb at the o1 level and sets the gate of M8 (vgz)"),
    ("CMFB", "pirbb_cmfb", "resistive sense of the outputs with bypass capacitors, degenerated NMOS error pair, vcmfb diode"),
    ("feedback network", "pirbb_fbnet", "Rin of one 1 kOhm rppd unit and Rf of four units per side"),
)


@dataclasses.dataclass
class Entry:
    where: str
    value: float
    folders: list
    source: str


@dataclasses.dataclass
class Row:
    name: str
    spec: dict
    entries: list
    source: str
    status: str

    @property
    def values(self):
        return [entry.value for entry in self.entries]

    @property
    def least(self):
        return self.entries[pick_least(self.values)]

    @property
    def greatest(self):
        return self.entries[pick_greatest(self.values)]

    @property
    def worst(self):
        return self.entries[pick_worst(self.values, self.spec.get("min"), self.spec.get("max"))]

    @property
    def typical(self):
        for entry in self.entries:
            if entry.where == "tt" or entry.where.startswith("tt, "):
                return entry
        return None


def relative(path):
    path = pathlib.Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def load_rows(run, config, report):
    """Every row of a configuration with its values, run folders and netlist."""
    specs, corners = read_config(config, ROOT)
    values_path = run / "spec" / "values.csv"
    values = read_values(values_path)
    unknown = sorted(set(values) - set(specs))
    if unknown:
        raise DatasheetError(f"{relative(values_path)}: rows {', '.join(unknown)} are not in {config}")
    rows = {}
    for name, spec in specs.items():
        if name not in values:
            raise DatasheetError(f"row {name} of {config} has no value in {relative(values_path)}"
                                 f" ({report['row_text'].get(name, 'no status in report.json')})")
        bench, _, printed = spec["figure"].partition(".")
        entries = []
        for where, value, unit in values[name]:
            if unit != spec.get("unit", ""):
                raise DatasheetError(f"{relative(values_path)}: row {name} at {where} is in {unit!r}, {config} says {spec.get('unit', '')!r}")
            folders = run_folders(run / "spec", bench, where)
            printed_values = [figure(folder, printed) for folder in folders]
            if len(folders) == 1 and not math.isclose(printed_values[0], value, rel_tol=1e-4, abs_tol=1e-9):
                raise DatasheetError(f"{relative(folders[0])}: prints {printed} = {printed_values[0]:g}, "
                                     f"but values.csv gives {value:g} for row {name}")
            sources = {classify(folder) for folder in folders}
            if len(sources) != 1:
                raise DatasheetError(f"row {name} at {where} comes from {', '.join(sorted(sources))} runs at once")
            entries.append(Entry(where, value, folders, sources.pop()))
        sources = {entry.source for entry in entries}
        if len(sources) != 1:
            raise DatasheetError(f"row {name} mixes {', '.join(sorted(sources))} runs")
        if name not in report["row_status"]:
            raise DatasheetError(f"{relative(run / 'report.json')}: no status for row {name}")
        rows[name] = Row(name, dict(spec, config=str(config)), entries, sources.pop(), report["row_status"][name])
    return rows, corners


def load_report(path):
    report = read_report(path)
    report["row_text"] = {item["name"]: item.get("text", "") for item in report["checks"].get("spec", {}).get("items", [])}
    return report


def corner_parameters(corners, config):
    """Bench conditions, which every corner must carry alike."""
    if not corners:
        raise DatasheetError(f"{config}: no corners")
    parameters = {}
    for key in CORNER_PARAMETERS:
        found = {corner.get("params", {}).get(key) for corner in corners}
        if len(found) != 1 or None in found:
            raise DatasheetError(f"{config}: the corners give {key} as {sorted(map(str, found))}")
        parameters[key] = found.pop()
    return parameters


def top_ports(path):
    match = re.search(r"(?im)^\.subckt\s+pirbb\s+(.+)$", read_text(path))
    if not match:
        raise DatasheetError(f"{relative(path)}: no .subckt pirbb line")
    ports = match.group(1).split()
    if sorted(ports) != sorted(PORTS):
        raise DatasheetError(f"{relative(path)}: ports {' '.join(ports)}, the datasheet describes {' '.join(PORTS)}")
    return ports


def read_complex(path):
    try:
        frequency, (values,) = loopgain.read_table(path, 1)
    except loopgain.MeasurementError as problem:
        raise DatasheetError(str(problem)) from None
    return frequency, values


def loop_data(row):
    """Return ratio at the corner of least phase margin, checked against the row."""
    entry = row.least
    folder = entry.folders[0]
    try:
        frequency, ratio = loopgain.return_ratio(folder / "probe_voltage.txt", folder / "probe_current.txt")
        result = loopgain.margins(frequency, ratio)
    except (loopgain.MeasurementError, loopgain.LoopRejected) as problem:
        raise DatasheetError(f"{relative(folder)}: {problem}") from None
    if abs(result["pm_deg"] - entry.value) > 0.01:
        raise DatasheetError(f"{relative(folder)}: the probe gives {result['pm_deg']:.3f} deg, row {row.name} {entry.value:.3f} deg")
    return entry, frequency, ratio, result


def load(arguments):
    """Read and check every record before anything is simulated or written."""
    sheet = argparse.Namespace(arguments=arguments)
    run, core_run = ROOT / arguments.run, ROOT / arguments.core_run

    # sign-off runs
    print(f"build_datasheet: reading {arguments.run} and {arguments.core_run}", flush=True)
    sheet.report = load_report(run / "report.json")
    sheet.core_report = load_report(core_run / "report.json")
    specs, _ = read_config(arguments.config, ROOT)
    missing = [name for name in MODEL_ROWS if name not in specs]
    if missing:
        raise DatasheetError(f"{arguments.config} has no row {', '.join(missing)}, so the model cannot be judged")
    sheet.rows, corners = load_rows(run, arguments.config, sheet.report)
    sheet.core_rows, _ = load_rows(core_run, arguments.core_config, sheet.core_report)
    sheet.parameters = corner_parameters(corners, arguments.config)
    sheet.corners = corners
    for name in ("gain", "bandwidth", "power", "noise", "hd3", "offset", "function", "phase_margin",
                 "cmfb_phase_margin", "gain_fast_hot_low", "bandwidth_fast_hot_low") + REPLICA_ROWS:
        if name not in sheet.rows:
            raise DatasheetError(f"{arguments.config} has no row {name}")

    # supply current and figure of merit
    power_entry = sheet.rows["power"].typical
    if power_entry is None:
        raise DatasheetError("row power has no value at tt")
    sheet.supply_ma = figure(power_entry.folders[0], "supply_ma")
    gain = sheet.rows["gain"].typical
    if gain is None:
        raise DatasheetError("row gain has no value at tt")
    sheet.merit = (10 ** (gain.value / 20) * sheet.rows["bandwidth"].least.value
                   * sheet.parameters["cload"] * 1e12 / power_entry.value)

    # drawn core
    figures = sheet.core_report.get("figures", {})
    if "pirbb_core.area_um2" not in figures:
        raise DatasheetError(f"{arguments.core_run}/report.json: no pirbb_core.area_um2")
    sheet.area_um2 = number(str(figures["pirbb_core.area_um2"]), "pirbb_core.area_um2")
    sheet.layout_checks = {}
    for check in ("drc", "lvs", "pex"):
        found = sheet.core_report["checks"].get(check)
        if not found or not found.get("items"):
            raise DatasheetError(f"{arguments.core_run}/report.json: no {check} result")
        sheet.layout_checks[check] = found

    # model
    sheet.model = {}
    for name in MODEL_ROWS:
        row = sheet.rows[name]
        if row.source != "model":
            raise DatasheetError(f"row {name} comes from a {row.source} run, not from the model")
        for entry in row.entries:
            figures = folder_figures(entry.folders[0])
            sheet.model[entry.where] = {key: number(figures[key][0], f"{relative(entry.folders[0])}: {key}")
                                        if key in figures else None for key in MODEL_FIGURES}
            absent = [key for key, value in sheet.model[entry.where].items() if value is None]
            if absent:
                raise DatasheetError(f"{relative(entry.folders[0])}: prints no {', '.join(absent)}")
    sheet.multitone = read_record(ROOT / arguments.multitone, MULTITONE_TEXT, MULTITONE_NUMBERS)
    sheet.pending = read_pending(ROOT / arguments.pending)
    sheet.ports = top_ports(ROOT / "cells" / "pirbb.spice")

    # plot data
    sheet.closed_loop = []
    for name in ("gain", "gain_fast_hot_low"):
        for entry in sheet.rows[name].entries:
            sheet.closed_loop.append((entry.where, *read_complex(entry.folders[0] / "closed_loop.txt")))
    sheet.loops = [(label, *loop_data(sheet.rows[name]))
                   for label, name in (("differential", "phase_margin"), ("common mode", "cmfb_phase_margin"))]
    sheet.noise = []
    for entry in sheet.rows["noise"].entries:
        table = read_columns(entry.folders[0] / "noise_density.txt", 2)
        sheet.noise.append((entry.where, *zip(*table)))
    sheet.steps = []
    for entry in sheet.rows["function"].entries:
        table = read_columns(entry.folders[0] / "step_wave.txt", 6)
        sheet.steps.append((entry.where, [line[0] for line in table], [line[3] for line in table]))
    offset = sheet.rows["offset"].entries[0]
    sheet.offsets = [figure(folder, "vos_mv") for folder in offset.folders]
    sheet.hd3_source = sheet.rows["hd3"].typical
    if sheet.hd3_source is None:
        raise DatasheetError("row hd3 has no value at tt")
    layout_picture = ROOT / arguments.layout_picture
    if not layout_picture.is_file() or layout_picture.stat().st_size >= 100_000:
        raise DatasheetError(f"{arguments.layout_picture}: missing, or 100 kB or more")
    return sheet


# Cases that no row covers, recorded in doc/design_notes.rst by runs outside CI
KNOWN_MISSES = [
    "These cases lie outside the rows and were run outside CI. doc/design_notes.rst records them with their runs:", "",
    "- The zero placement misses its window of 0.9 to 1.1 at two crossings beyond the locked corners, 0.867 at fast "
    "process, 85 C and 1.08 V and 1.135 with fast MOS and wcs passives (``make crossings``, section Crossings). No row "
    "covers these cases, and the main loop keeps its phase margin there.",
    "- The zero-placement rows read the schematic of the core's leaves, which does not carry the drawn core's wiring. "
    "A one-off run with that wiring added as lumped capacitors gave 0.916 to 1.001 over the four corners (section "
    "Tracking of the nulling resistor).",
    "- The model's intermodulation is a miss above the band. In a two-tone check at 9 and 11 MHz at tt (``make "
    "twotone``, section Intermodulation) the model's products above 25 MHz are 7 to 9 dB higher than the "
    "transistors', and its in-band product is 0.9 dB lower.",
    "- Antenna and density rules are not run on the drawn core, and the parasitic vertical PNP of the forward-biased "
    "wells of M8 and M10 is not in the device models, so no bench includes it.",
    "",
]


def fmt(value):
    if float(value).is_integer() and abs(value) < 1e15:
        return str(int(value))
    return f"{value:.5g}"


def limit_text(spec):
    low, high, unit = spec.get("min"), spec.get("max"), spec.get("unit", "")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    else:
        text = f"at most {high:g}"
    text = f"{text} {unit}".strip()
    if spec.get("statistic"):
        return f"{spec['statistic']} {text}"
    if spec.get("samples"):
        return f"every sample {text}"
    return text


def run_text(entry, config):
    text = f"``{relative(entry.folders[0])}``"
    if len(entry.folders) > 1:
        text += f" to ``{entry.folders[-1].name}``"
    return f"{text} of ``{config}``"


def list_table(title, header, body):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for cells in [header] + body:
        for index, cell in enumerate(cells):
            # a cell of punctuation alone, such as %, would read as a transition
            if cell and not any(character.isalnum() for character in cell):
                cell = "\\" + cell
            lines.append((("   * - " if index == 0 else "     - ") + cell).rstrip())
    return lines + [""]


ROW_HEADER = ["Row", "Description", "Limit", "Least", "Typical (tt)", "Greatest", "Unit", "Worst at", "Status", "Run (worst)"]


def row_cells(row):
    spec = row.spec
    typical = row.typical
    status = row.status + (" (stretch)" if spec.get("stretch") else "")
    worst = row.worst
    return [f"``{row.name}``", spec.get("about", ""), limit_text(spec), fmt(row.least.value),
            fmt(typical.value) if typical else "none", fmt(row.greatest.value), spec.get("unit", ""),
            worst.where, status, run_text(worst, spec["config"])]


def figure_block(path, caption, width="90%"):
    return [f".. figure:: {path}", f"   :width: {width}", "", f"   {caption}", ""]


def section(title, mark="-"):
    return [title, mark * len(title), ""]


def write_rst(sheet, plot_names):
    arguments = sheet.arguments
    out = ROOT / arguments.out
    plots = os.path.relpath(ROOT / arguments.plots, out.parent)
    layout_picture = os.path.relpath(ROOT / arguments.layout_picture, out.parent)
    parameters = sheet.parameters
    supplies = sorted(corner["vdd"] for corner in sheet.corners)
    temperatures = sorted(corner["temp"] for corner in sheet.corners)
    conditions = {
        "supply": f"{supplies[0]:g} to {supplies[-1]:g} V",
        "rsrc": f"{parameters['rsrc']:g} Ohm",
        "tedge": f"{parameters['tedge'] * 1e12:g} ps",
        "cload": f"{parameters['cload'] * 1e12:g} pF",
        "iref": f"{parameters['iref'] * 1e6:g} uA",
        "vcm_ref": f"{parameters['vcm_ref']:g} V",
    }
    run, core_run = arguments.run, arguments.core_run
    config, core_config = arguments.config, arguments.core_config
    rows, core_rows = sheet.rows, sheet.core_rows
    extracted = [row for row in rows.values() if row.source in ("extracted core", "drawn core") and row.name not in REPLICA_ROWS]
    extracted += [row for row in core_rows.values() if row.source in ("extracted core", "drawn core")]
    schematic = [row for row in list(rows.values()) + list(core_rows.values())
                 if row.source == "schematic" and row.name not in REPLICA_ROWS]
    model = [row for row in rows.values() if row.source == "model"]
    replica = [rows[name] for name in REPLICA_ROWS]

    lines = [f".. Written by {WRITER} (make datasheet) from {run}, {core_run}, the model's records",
             "   and the script's own sweeps. Edit the script, not this file.", ""]
    lines += ["pirbb datasheet", "===============", ""]

    # design
    lines += [
        "pirbb is the I-channel baseband amplifier of a direct-conversion receiver on IHP SG13G2. "
        "It is a fully differential inverting amplifier with a closed-loop gain of 4 (12 dB) and at least "
        f"{rows['bandwidth'].spec['min']:g} MHz of bandwidth, "
        "and it drives the channel ADC. Its core is a two-stage Miller OTA. "
        "The nulling resistor of each Miller branch is a triode PMOS whose gate is set by a replica of the output device, "
        "so the left-half-plane zero stays on the output pole over process, supply and temperature. "
        "Every device is a kit device: sg13_lv MOS, rppd resistors and cap_cmim capacitors.", "",
        f"The figures in this datasheet are read from the last run of ``{config}`` (``{run}``), "
        f"from the last run of ``{core_config}`` (``{core_run}``), from the model's records and from a short HD3 sweep that "
        "``make datasheet`` runs itself. "
        "Every bench that instantiates pirbb_core simulates Magic's extraction of the drawn core, while the bias, the CMFB and "
        "the feedback network stay schematics, which is why signoff's own table says \"met on the schematic\" for every row. "
        "This datasheet names the netlist of each row from the run folder that made it instead: a folder whose cells.spice holds "
        "the extracted pirbb_core counts as the extracted core, any other deck as the schematic, a command that reads the "
        "core's GDS as the drawn core, and a run of the model bench as the model.", ""]

    # block diagram
    lines += section("Block diagram")
    lines += ["The amplifier contains five blocks and the feedback network. "
              "Stage 1, stage 2 and the replica bias form the drawn core, pirbb_core.", "", "::", ""]
    lines += ["   " + line if line else "" for line in BLOCK_DIAGRAM.strip("\n").splitlines()] + [""]
    lines += list_table("Blocks", ["Block", "Cell", "Contents"], [list(block) for block in BLOCKS])

    # ports
    lines += section("Ports and supply")
    lines += [f"The reference current and the common-mode reference must be supplied from outside. "
              f"The outputs sit at vcm, and outp - outn is -4 times inp - inn.", ""]
    lines += list_table("Ports of cells/pirbb.spice", ["Port", "Direction", "Description"],
                        [[f"``{port}``", PORTS[port][0], PORTS[port][1].format(**conditions)] for port in sheet.ports])

    # operating conditions
    lines += section("Operating conditions")
    lines += [f"pirbb operates from {conditions['supply']} and from {temperatures[0]:g} to {temperatures[-1]:g} C. "
              f"Each input is driven from {conditions['rsrc']} with {conditions['tedge']} edges, and each output drives "
              f"{conditions['cload']}. Every row is judged at the corners below unless it names its own.", ""]
    lines += list_table(f"Corners of {config}", ["Corner", "Process", "Supply (V)", "Temperature (C)", "Resistors, capacitors, HBT"],
                        [[corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
                          f"{corner['res']}, {corner['cap']}, {corner['hbt']}"] for corner in sheet.corners])
    special = [row for row in rows.values() if row.spec.get("at") or row.spec.get("corners")]
    lines += list_table("Rows with their own corners or conditions", ["Row", "Corners", "Conditions", "Reason"],
                        [[f"``{row.name}``", ", ".join(row.spec.get("corners", [])) or "every corner",
                          ", ".join(f"{key} = {value}" for key, value in row.spec.get("at", {}).items()) or "none",
                          row.spec.get("reason", "")] for row in special])

    # extracted core
    lines += section("Results on the extracted core")
    gain = rows["gain"].typical.value
    lines += [f"These rows come from run folders whose cells.spice holds the extracted pirbb_core, with the bias, the CMFB and "
              f"the feedback network on their schematics, and from the drawn core's GDS. "
              f"Typical is the tt value, and the worst is the value nearest its limit. "
              f"The figure of merit is the closed-loop gain at tt ({10 ** (gain / 20):.3f} V/V) times the least bandwidth "
              f"({rows['bandwidth'].least.value:.4g} MHz) times {conditions['cload']} over the power at tt.", ""]
    body = [row_cells(row) for row in extracted]
    power_entry = rows["power"].typical
    body.append(["``supply_current``", "supply current at 1.2 V and 27 C, printed by the power bench as supply_ma", "none",
                 fmt(sheet.supply_ma), fmt(sheet.supply_ma), fmt(sheet.supply_ma), "mA", "tt", "no limit",
                 run_text(power_entry, rows["power"].spec["config"])])
    body.append(["``figure_of_merit``", "gain times least bandwidth times load over power", "none", fmt(sheet.merit),
                 fmt(sheet.merit), fmt(sheet.merit), "MHz pF/mW", rows["bandwidth"].least.where, "no limit",
                 f"{run_text(rows['bandwidth'].least, config)}, ``{relative(power_entry.folders[0])}``"])
    body.append(["``core_area``", "area of the drawn pirbb_core", "none", fmt(sheet.area_um2), fmt(sheet.area_um2),
                 fmt(sheet.area_um2), "um2", "", "no limit", f"``{core_run}/report.json`` of ``{core_config}``"])
    for check, label in (("drc", "DRC of the drawn core, the kit's KLayout deck"),
                         ("lvs", "LVS of the drawn core against cells/pirbb_core.spice"),
                         ("pex", "wiring extracted from the drawn core")):
        found = sheet.layout_checks[check]
        text = "; ".join(item["text"] for item in found["items"])
        status = {"pass": "met", "fail": "not met"}.get(found["status"], found["status"])
        body.append([f"``{check}``", label, "pass", "", text, "", "", "", status, f"``{core_run}/report.json`` of ``{core_config}``"])
    lines += list_table("Extracted core and drawn core", ROW_HEADER, body)

    lines += figure_block(f"{plots}/{plot_names['closed_loop']}",
                          f"Closed-loop response at every corner, extracted core. Written by datasheet/plots.py from "
                          f"closed_loop.txt in ``{run}/spec/ac/*`` ({config}).")
    loop_text = ", ".join(f"{label} at {entry.where} (``{relative(entry.folders[0])}``)" for label, entry, *_ in sheet.loops)
    lines += figure_block(f"{plots}/{plot_names['loop_gain']}",
                          f"Return ratio of the differential and common-mode loops, each at its corner of least phase margin: "
                          f"{loop_text}, extracted core. Written by datasheet/plots.py with benches/loopgain.py from the "
                          f"Tian probe files of those folders ({config}).")
    lines += figure_block(f"{plots}/{plot_names['noise']}",
                          f"Input-referred noise density at every corner, extracted core. Written by datasheet/plots.py from "
                          f"noise_density.txt in ``{run}/spec/noise/*`` ({config}).")
    lines += figure_block(f"{plots}/{plot_names['step']}",
                          f"Differential output for a 40 mV step on inp at every corner, extracted core. Written by "
                          f"datasheet/plots.py from step_wave.txt in ``{run}/spec/step/*`` ({config}).")
    hd3 = sheet.hd3_source
    sweep_text = ", ".join(f"{peak:g}" for peak, _, _ in sheet.hd3_points)
    lines += figure_block(f"{plots}/{plot_names['hd3']}",
                          f"HD3 at 2 MHz against output amplitude at tt, {hd3.source}. The deck of "
                          f"``{relative(hd3.folders[0])}`` ({config}) was run again by datasheet/hd3_sweep.py in "
                          f"``{arguments.scratch}/hd3`` with input peaks of {sweep_text} mV per side. "
                          f"Written by datasheet/plots.py.")
    offset = rows["offset"].entries[0]
    lines += figure_block(f"{plots}/{plot_names['offset']}",
                          f"Input-referred offset of the {len(sheet.offsets)} mismatch samples at tt, {offset.source}. "
                          f"Written by datasheet/plots.py from vos_mv in {run_text(offset, config)}.")
    lines += figure_block(layout_picture,
                          f"The drawn core, {fmt(sheet.area_um2)} um2 in ``{core_run}/report.json``. "
                          f"Written by layout/plot_layout.py (make picture) from build/layout/pirbb_core.gds.")

    # schematic
    lines += section("Results on the schematic")
    lines += ["These benches wire the core's leaf cells from their own schematics, so that they can probe devices by name. "
              "They do not see the drawn core's wiring.", ""]
    lines += list_table("Schematic", ROW_HEADER, [row_cells(row) for row in schematic])

    # model
    lines += section("Results of the model")
    lines += ["These rows come from the model bench, which runs the real-number model at each corner in Icarus and "
              "Verilator and compares its bandwidth with the transistors at the same corner.", ""]
    lines += list_table("Model", ROW_HEADER, [row_cells(row) for row in model])
    corners = list(sheet.model)
    lines += list_table("Model figures by corner, from command.log of each model run folder",
                        ["Figure"] + corners,
                        [[key] + [fmt(sheet.model[corner][key]) for corner in corners] for key in MODEL_FIGURES])
    record = sheet.multitone
    lines += [f"The multitone record (``{arguments.multitone}``) holds the intermodulation of {record['tones']:g} tones "
              f"from {record['low_mhz']:g} to {record['high_mhz']:g} MHz at {record['output_vppd']:g} Vppd out, "
              f"simulated in {record['simulator']}.", ""]
    lines += list_table("Multitone record", ["Key", "Value"],
                        [[key, f"``{record[key]}``" if key in MULTITONE_TEXT else fmt(record[key])]
                         for key in MULTITONE_TEXT + MULTITONE_NUMBERS])

    # replica
    lines += section("Replica headroom and zero placement")
    sources = sorted({row.source for row in replica})
    lines += [f"The replica headroom is the least VDS - vdss over every device of the replica stack, the output-stage replica "
              f"and the replica's error amplifier. The zero placement is Rz gm6 / (1 + CL/Cc). These rows come from "
              f"{' and '.join(sources)} runs.", ""]
    lines += list_table("Replica rows", ROW_HEADER, [row_cells(row) for row in replica])
    places = []
    for entry in rows["replica_headroom_margin"].entries + rows["replica_headroom_fast_hot_low"].entries:
        places.append(entry.where)
    zero = {entry.where: entry.value for entry in rows["zero_placement"].entries}
    headroom = {entry.where: entry.value for entry in
                rows["replica_headroom_margin"].entries + rows["replica_headroom_fast_hot_low"].entries}
    lines += list_table("Replica headroom and zero placement by corner", ["Corner", "Replica headroom (mV)", "Zero placement"],
                        [[place, fmt(headroom[place]), fmt(zero[place]) if place in zero else "not a row"] for place in places])
    lines += figure_block(f"{plots}/{plot_names['headroom']}",
                          f"Replica headroom by corner, {rows['replica_headroom_margin'].source}. Written by datasheet/plots.py "
                          f"from rows replica_headroom_margin and replica_headroom_fast_hot_low of ``{run}/spec/values.csv`` "
                          f"({config}), with the limits of replica_headroom and replica_headroom_margin.")

    # what was not run or not met
    lines += section("What was not run or not met")
    lines += [f"``make datasheet`` runs no sign-off itself. It reads the runs named above, which ended SIGNOFF "
              f"{sheet.report['verdict']} for ``{config}`` and SIGNOFF {sheet.core_report['verdict']} for ``{core_config}``. "
              "The crossings beyond the locked corners (``make crossings``) are not part of those runs, so no figure here "
              "comes from them. The HD3 sweep is not a row and judges nothing.", ""]
    unmet = [row for row in list(rows.values()) + list(core_rows.values()) if row.status != "met"]
    if unmet:
        lines += ["These rows are not met:", ""]
        lines += [f"- ``{row.name}``{' (stretch)' if row.spec.get('stretch') else ''}: {fmt(row.worst.value)} "
                  f"{row.spec.get('unit', '')} at {row.worst.where}, limit {limit_text(row.spec)}" for row in unmet] + [""]
    else:
        lines += ["Every row in the tables above is met.", ""]
    left_out = []
    for label, report in ((config, sheet.report), (core_config, sheet.core_report)):
        reasons = {}
        for name, check in report["checks"].items():
            if check["status"] == "n/a":
                reasons.setdefault("; ".join(check.get("notes", [])) or "no reason given", []).append(name)
            elif check["status"] not in ("pass", "open"):
                left_out.append(f"- ``{label}``, {name}: {check['status']}")
        for reason, names in reasons.items():
            left_out.append(f"- ``{label}``, {', '.join(names)}: not applicable, {reason}")
        for check in ("drc", "lvs", "pex"):
            for note in report["checks"].get(check, {}).get("notes", []):
                left_out.append(f"- ``{label}``, {check}: {note}")
    if left_out:
        lines += ["signoff reports these checks as not applicable, or notes what they left out:", ""] + left_out + [""]
    lines += KNOWN_MISSES
    if sheet.pending:
        lines += ["The pending list, ``signoff/pending``, holds what is not met or not built yet:", ""]
        lines += list_table("signoff/pending", ["Key", "Reason"], [[f"``{key}``", reason] for key, reason in sheet.pending])
    else:
        lines += ["The pending list, ``signoff/pending``, is empty: every row is met and every part of the "
                  "specification is built.", ""]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines).rstrip("\n") + "\n")
    print(f"build_datasheet: wrote {arguments.out}", flush=True)


def write_plots(sheet):
    import plots

    folder = ROOT / sheet.arguments.plots
    names = {key: f"{key}.png" for key in ("closed_loop", "loop_gain", "noise", "step", "hd3", "headroom", "offset")}
    rows = sheet.rows
    plots.closed_loop(sheet.closed_loop, folder / names["closed_loop"], rows["bandwidth"].least.value)
    plots.loop_gain([(f"{label} at {entry.where}", frequency, ratio, result)
                     for label, entry, frequency, ratio, result in sheet.loops], folder / names["loop_gain"])
    noise = rows["noise"]
    plots.noise([(where, plots.np.array(frequency), plots.np.array(density)) for where, frequency, density in sheet.noise],
                folder / names["noise"], noise.spec["max"], 1e6)
    plots.step([(where, plots.np.array(time), plots.np.array(output)) for where, time, output in sheet.steps],
               folder / names["step"], 0.98, 1.12)
    plots.hd3(sheet.hd3_points, folder / names["hd3"], rows["hd3"].spec["max"], 0.6)
    bars = [(entry.where.replace(" temp=", "\n").replace(" vdd=", " C, ") + ("" if "temp=" not in entry.where else " V"), entry.value)
            for entry in rows["replica_headroom_margin"].entries + rows["replica_headroom_fast_hot_low"].entries]
    plots.headroom(bars, folder / names["headroom"],
                   [("replica_headroom", rows["replica_headroom"].spec["min"]),
                    ("replica_headroom_margin", rows["replica_headroom_margin"].spec["min"])])
    plots.offset(sheet.offsets, folder / names["offset"], rows["offset"].entries[0].value)
    return names


def run_hd3_sweep(sheet):
    import hd3_sweep

    source = sheet.hd3_source
    scratch = ROOT / sheet.arguments.scratch / "hd3"
    points = hd3_sweep.sweep(source.folders[0], scratch)

    # the sweep must give the row's own figure at the row's amplitude
    bench_peak = hd3_sweep.bench_peak_mv(source.folders[0])
    found = [hd3 for peak, _, hd3 in points if math.isclose(peak, bench_peak)]
    if not found or abs(found[0] - source.value) > 0.05:
        raise DatasheetError(f"the sweep gives {found} dBc at {bench_peak:g} mV, the run {source.value:.3f} dBc")
    return points


def parse(argv=None):
    parser = argparse.ArgumentParser(description="Build doc/datasheet.rst and its plots from the last sign-off runs.")
    parser.add_argument("--run", default="build/signoff/pirbb")
    parser.add_argument("--config", default="signoff/pirbb.toml")
    parser.add_argument("--core-run", default="build/signoff/pirbb_core")
    parser.add_argument("--core-config", default="signoff/pirbb_core.toml")
    parser.add_argument("--multitone", default="model/multitone_record.txt")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--layout-picture", default="doc/pirbb_core_layout.png")
    parser.add_argument("--out", default="doc/datasheet.rst")
    parser.add_argument("--plots", default="doc/plots")
    parser.add_argument("--scratch", default="build/datasheet")
    parser.add_argument("--check", action="store_true", help="read and check every record, then stop")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse(argv)
    try:
        sheet = load(arguments)
        if arguments.check:
            print("build_datasheet: every record is readable")
            return 0
        sheet.hd3_points = run_hd3_sweep(sheet)
        names = write_plots(sheet)
        write_rst(sheet, names)
    except DatasheetError as problem:
        print(f"build_datasheet: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
