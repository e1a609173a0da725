# pirbb datasheet
import argparse
import dataclasses
import math
import os
import pathlib
import re
import statistics
import sys

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "benches"))

import loopgain  # noqa: E402
from records import (MODEL_FIGURES, MODEL_ROWS, MULTITONE_NUMBERS, MULTITONE_TEXT, DatasheetError,  # noqa: E402
                     analog_configs, cell_label, classify, drawn_order, drawn_text, figure, folder_figures, is_typical, listing,
                     number, parse_where, pick_greatest, pick_least, pick_worst, read_columns, read_config,
                     read_pending, read_record, read_report, read_text, read_values, run_folders)

WRITER = "datasheet/build_datasheet.py"
PICTURE_BYTES = 100_000
SETTINGS = ("12 dB", "18 dB")
SETTING_TITLES = {"12 dB": "12 dB, gsel low", "18 dB": "18 dB, gsel high"}
SPEC_FIGURES = (
    ("closed-loop gain at 1 MHz", "gain", "gain_18db"),
    ("-3 dB bandwidth", "bandwidth", "bandwidth_18db"),
    ("loop phase margin", "phase_margin", "phase_margin_18db"),
    ("HD3 at 0.6 Vppd out and 2 MHz", "hd3", "hd3_18db"),
    ("input-referred noise at 1 MHz", "noise", "noise_18db"),
    ("input-referred offset", "offset", "offset_18db"),
    ("supply power at 1.2 V and 27 C", "power", "power_18db"),
    ("settled step gain", "function", "function_18db"),
)
GSEL_ROWS = ("gain_gsel_low", "gain_gsel_high")
GSEL_SWEEP_ROWS = ("gsel_sweep_gain_min", "gsel_sweep_gain_max")
GAIN_CHANGE_ROWS = ("gain_change", "gain_change_excursion", "gain_change_glitch", "gain_change_overlap")
BEYOND_ROWS = ("gain_fast_hot_low", "gain_18db_fast_hot_low", "bandwidth_fast_hot_low", "phase_margin_fast_hot_low",
               "gain_18db_mismatch")
INPUT_CM_ROWS = ("input_cm_low", "input_cm_high", "input_cm_low_18db", "input_cm_high_18db")
IQ_ROWS = ("iq_gain_mismatch", "iq_gain_mismatch_18db", "iq_phase_mismatch", "iq_phase_mismatch_18db", "image_rejection",
           "image_rejection_18db", "iq_function", "iq_function_18db", "power_iq", "iq_iref_imbalance",
           "iq_iref_imbalance_18db", "iq_tail_difference")
IQ_HISTOGRAMS = {"iq_gain": ("iq_gain_mismatch", "iq_gain_mismatch_18db"),
                 "iq_phase": ("iq_phase_mismatch", "iq_phase_mismatch_18db")}
IMAGE_ROWS = ("image_rejection", "image_rejection_18db")
OUTPUT_CM_ROWS = ("output_cm_error", "output_cm_error_mismatch")
REPLICA_ROWS = ("replica_headroom", "replica_headroom_margin", "replica_headroom_fast_hot_low",
                "replica_headroom_mismatch", "zero_placement", "zero_placement_18db", "zero_placement_fast_hot_low",
                "zero_placement_schematic", "zero_placement_mismatch")
PLOT_ROWS = ("cmfb_phase_margin",)
PORTS = {
    "vdd": ("supply", "positive supply, {supply}"),
    "vss": ("supply", "ground"),
    "inp": ("input", "positive input, DC-coupled at vcm, driven from {rsrc} with {tedge} edges"),
    "inn": ("input", "negative input, DC-coupled at vcm, driven from {rsrc} with {tedge} edges"),
    "outp": ("output", "positive output at vcm, drives {cload}"),
    "outn": ("output", "negative output at vcm, drives {cload}"),
    "iref": ("input", "reference current of {iref}, pushed into the pin from outside and sunk by pirbb"),
    "vcm": ("input", "common-mode reference of {vcm_ref} from outside, gate load only"),
    "gsel": ("input", "gain select, 12 dB below {gsel_low} and 18 dB above {gsel_high}, gate load only"),
}
IQ_PORTS = {
    "vdd": ("supply", "positive supply of both channels"),
    "vss": ("supply", "ground"),
    "inp_i": ("input", "positive input of the I channel"),
    "inn_i": ("input", "negative input of the I channel"),
    "outp_i": ("output", "positive output of the I channel"),
    "outn_i": ("output", "negative output of the I channel"),
    "inp_q": ("input", "positive input of the Q channel"),
    "inn_q": ("input", "negative input of the Q channel"),
    "outp_q": ("output", "positive output of the Q channel"),
    "outn_q": ("output", "negative output of the Q channel"),
    "iref_i": ("input", "reference current of the I channel's bias"),
    "iref_q": ("input", "reference current of the Q channel's bias"),
    "vcm": ("input", "common-mode reference of both CMFBs"),
    "gsel": ("input", "gain select of both channels"),
}
CORNER_PARAMETERS = ("vcm_ref", "iref", "rsrc", "tedge", "cload")
BLOCK_DIAGRAM = r"""
              Rf, 4 or 8 kOhm rppd per side through S4 or S8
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
 gsel ----------->[ gsel buffer, skewed drivers ]--> gates of S4 and S8
"""
BLOCKS = (
    ("bias distribution", "pirbb_bias", "cascoded NMOS reference for iref and cascoded PMOS mirrors of 10 uA to every block"),
    ("stage 1", "pirbb_core (pirbb_stage1)", "NMOS input pair with PMOS loads, a quarter of each load on vcmfb"),
    ("stage 2", "pirbb_core (pirbb_stage2)", "PMOS common-source M6 with NMOS sinks, Miller capacitor Cc (cap_cmim) in series with the triode-PMOS nulling resistor M8"),
    ("replica bias of Rz", "pirbb_core (pirbb_rzbias)", "replica of M6 and M8 whose loop holds vb at the o1 level and sets the gate of M8 (vgz)"),
    ("CMFB", "pirbb_cmfb", "resistive sense of the outputs with bypass capacitors, degenerated NMOS error pair, vcmfb diode"),
    ("feedback network", "pirbb_fbnet", "Rin of one 1 kOhm rppd unit and an always-on PMOS switch per side, Rf a string of eight units "
     "per side whose tap after four units (S4) or eight (S8) is switched to the summing node, the gsel buffer and the skewed "
     "switch drivers"),
)


@dataclasses.dataclass
class Entry:
    where: str
    value: float
    folders: list
    source: str
    printed: list = dataclasses.field(default_factory=list)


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
            if is_typical(entry.where, self.spec.get("at", {})):
                return entry
        return None


@dataclasses.dataclass
class Drawn:
    config: str
    run: str
    report: dict
    rows: dict
    cells: list
    areas: dict
    checks: dict
    pictures: dict


@dataclasses.dataclass
class Setting:
    gain: Entry
    bandwidth: Entry
    power: Entry
    supply_ma: float
    merit: float


def relative(path):
    path = pathlib.Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def place(where):
    """A place without its gain setting, so that both settings share a corner."""
    corner, changes, sample, _ = parse_where(where)
    words = [corner] + [f"{key}={value}" for key, value in changes.items() if key != "gsel_level"]
    return " ".join(words) + (f" sample {sample}" if sample else "")


def load_rows(run, config_path, config, report, drawn):
    """Every row of a configuration with its values, run folders and netlist."""
    values_path = run / "spec" / "values.csv"
    values = read_values(values_path)
    unknown = sorted(set(values) - set(config.rows))
    if unknown:
        raise DatasheetError(f"{relative(values_path)}: rows {', '.join(unknown)} are not in {config_path}")
    rows = {}
    for name, spec in config.rows.items():
        if name not in values:
            raise DatasheetError(f"row {name} of {config_path} has no value in {relative(values_path)}"
                                 f" ({report['row_text'].get(name, 'no status in report.json')})")
        bench, _, printed = spec["figure"].partition(".")
        entries = []
        for where, value, unit, _ in values[name]:
            if unit != spec.get("unit", ""):
                raise DatasheetError(f"{relative(values_path)}: row {name} at {where} is in {unit!r}, {config_path} says {spec.get('unit', '')!r}")
            folders = run_folders(run / "spec", bench, where)
            printed_values = [figure(folder, printed) for folder in folders]
            if len(folders) == 1 and not math.isclose(printed_values[0], value, rel_tol=1e-4, abs_tol=1e-9):
                raise DatasheetError(f"{relative(folders[0])}: prints {printed} = {printed_values[0]:g}, "
                                     f"but values.csv gives {value:g} for row {name}")
            sources = {classify(folder, drawn) for folder in folders}
            if len(sources) != 1:
                raise DatasheetError(f"row {name} at {where} comes from {', '.join(sorted(sources))} runs at once")
            entries.append(Entry(where, value, folders, sources.pop(), printed_values))
        sources = {entry.source for entry in entries}
        if len(sources) != 1:
            raise DatasheetError(f"row {name} mixes {', '.join(sorted(sources))} runs")
        if name not in report["row_status"]:
            raise DatasheetError(f"{relative(run / 'report.json')}: no status for row {name}")
        rows[name] = Row(name, dict(spec, config=str(config_path)), entries, sources.pop(), report["row_status"][name])
    return rows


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


def top_ports(path, cell="pirbb", described=PORTS):
    match = re.search(rf"(?im)^\.subckt\s+{cell}\s+(.+)$", read_text(path))
    if not match:
        raise DatasheetError(f"{relative(path)}: no .subckt {cell} line")
    ports = match.group(1).split()
    if sorted(ports) != sorted(described):
        raise DatasheetError(f"{relative(path)}: ports {' '.join(ports)}, the datasheet describes {' '.join(described)}")
    return ports


def setting_of(row):
    """The gain setting of a row, from the gsel level that it sets."""
    return SETTINGS[1] if row.spec.get("at", {}).get("gsel_level", 0) >= 0.5 else SETTINGS[0]


def sample_number(folder):
    match = re.search(r"_sample_(\d+)$", pathlib.Path(folder).name)
    if not match:
        raise DatasheetError(f"{relative(folder)}: not the folder of a mismatch sample")
    return int(match.group(1))


def load_pair(sheet):
    """Samples of the pair's rows, their histograms and the sample of least image rejection."""
    rows = sheet.rows
    corner_names = [corner["name"] for corner in sheet.corners]
    sheet.iq_samples = {}
    for name in IQ_ROWS:
        row = rows[name]
        if not row.spec.get("samples"):
            continue

        # A 3sigma row gives values.csv two lines a place, mean less and plus three sigma, over the same folders.
        found = {folder: value for entry in row.entries for folder, value in zip(entry.folders, entry.printed)}
        order = sorted(found, key=lambda folder: (str(folder.parent), folder.name.rpartition("_sample_")[0], sample_number(folder)))
        values = [found[folder] for folder in order]
        expected = row.spec["samples"] * len(row.spec.get("corners") or corner_names)
        if len(values) != expected:
            raise DatasheetError(f"row {name} has {len(values)} samples in {sheet.arguments.run}/spec/values.csv, "
                                 f"{row.spec['config']} asks for {expected}")
        sheet.iq_samples[name] = values

    # The least value wins, then the lower setting and sample, so that ties do not follow the order of values.csv.
    candidates = []
    for name in IMAGE_ROWS:
        row = rows[name]
        for entry in row.entries:
            for folder, value in zip(entry.folders, entry.printed):
                candidates.append((value, SETTINGS.index(setting_of(row)), sample_number(folder), str(folder), name))
    if not candidates:
        raise DatasheetError("rows image_rejection and image_rejection_18db have no samples")
    value, setting, number_of_sample, folder, name = min(candidates)
    sheet.worst_image = {"value": value, "setting": SETTINGS[setting], "sample": number_of_sample,
                         "folder": pathlib.Path(folder), "row": name}

    # take each histogram's settings and budget from its rows
    sheet.iq_budgets = {}
    for key, names in IQ_HISTOGRAMS.items():
        settings = [setting_of(rows[name]) for name in names]
        if settings != list(SETTINGS):
            raise DatasheetError(f"rows {' and '.join(names)} set {' and '.join(settings)}, the {key} histogram "
                                 f"shows {' and '.join(SETTINGS)}")
        budgets = {(rows[name].spec.get("min"), rows[name].spec.get("max")) for name in names}
        low, high = budgets.pop() if len(budgets) == 1 else (None, None)
        if low is None or high is None:
            raise DatasheetError(f"rows {' and '.join(names)} do not share a two-sided limit")
        sheet.iq_budgets[key] = (low, high)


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


def load_drawn(config_path, config, run_path, pictures, cells):
    """A configuration of drawn cells: its rows, areas, layout checks and pictures."""
    run = ROOT / run_path
    print(f"build_datasheet: reading {run_path}", flush=True)
    report = load_report(run / "report.json")
    drawn = Drawn(str(config_path), str(run_path), report, load_rows(run, config_path, config, report, cells),
                  config.cells, {}, {}, {})
    figures = report.get("figures", {})
    for cell in config.cells:
        if f"{cell}.area_um2" not in figures:
            raise DatasheetError(f"{run_path}/report.json: no {cell}.area_um2")
        drawn.areas[cell] = number(str(figures[f"{cell}.area_um2"]), f"{cell}.area_um2")
        picture = ROOT / pictures / f"{cell}_layout.png"
        if not picture.is_file() or picture.stat().st_size >= PICTURE_BYTES:
            raise DatasheetError(f"{relative(picture)}: missing, or {PICTURE_BYTES // 1000} kB or more")
        drawn.pictures[cell] = picture
    for check in ("drc", "lvs", "pex"):
        found = report["checks"].get(check)
        if not found or not found.get("items"):
            raise DatasheetError(f"{run_path}/report.json: no {check} result")
        drawn.checks[check] = found
    return drawn


def setting_figures(rows, gain, bandwidth, power, cload):
    """Supply current and figure of merit of one gain setting."""
    for name in (gain, power):
        if rows[name].typical is None:
            raise DatasheetError(f"row {name} has no value at tt")
    gain_entry, power_entry = rows[gain].typical, rows[power].typical
    bandwidth_entry = rows[bandwidth].least
    merit = 10 ** (gain_entry.value / 20) * bandwidth_entry.value * cload * 1e12 / power_entry.value
    return Setting(gain_entry, bandwidth_entry, power_entry, figure(power_entry.folders[0], "supply_ma"), merit)


def load(arguments):
    """Read and check every record before anything is simulated or written."""
    sheet = argparse.Namespace(arguments=arguments)
    run = ROOT / arguments.run

    # find the drawn cells
    sheet.configs = []
    cells = []
    for path, found in analog_configs(arguments.configs, ROOT):
        if not found.cells:
            raise DatasheetError(f"{path}: no [[cell]] with a layout")
        sheet.configs.append((path, found))
        cells += found.cells
    sheet.drawn_cells = drawn_order(cells)
    sheet.configs.sort(key=lambda item: sheet.drawn_cells.index(item[1].cells[0]))
    if len(set(cells)) != len(cells):
        raise DatasheetError(f"{arguments.configs}: a cell is drawn by two configurations")

    # read the sign-off run
    print(f"build_datasheet: reading {arguments.run}", flush=True)
    sheet.report = load_report(run / "report.json")
    config = read_config(arguments.config, ROOT)
    unchecked = [cell for cell in config.cells if cell not in cells]
    if unchecked:
        raise DatasheetError(f"{arguments.config} draws {', '.join(unchecked)}, but no configuration of kind analog "
                             f"in {arguments.configs} checks its layout")
    missing = [name for name in MODEL_ROWS if name not in config.rows]
    if missing:
        raise DatasheetError(f"{arguments.config} has no row {', '.join(missing)}, so the model cannot be judged")
    needed = [name for _, *names in SPEC_FIGURES for name in names]
    needed += list(GSEL_ROWS + GSEL_SWEEP_ROWS + GAIN_CHANGE_ROWS + BEYOND_ROWS + INPUT_CM_ROWS + OUTPUT_CM_ROWS
                   + REPLICA_ROWS + PLOT_ROWS + IQ_ROWS)
    missing = [name for name in needed if name not in config.rows]
    if missing:
        raise DatasheetError(f"{arguments.config} has no row {', '.join(missing)}")
    sheet.rows = load_rows(run, arguments.config, config, sheet.report, sheet.drawn_cells)
    sheet.netlist_words = sorted({netlist for found in read_values(run / "spec" / "values.csv").values()
                                  for *_, netlist in found})
    sheet.parameters = corner_parameters(config.corners, arguments.config)
    sheet.corners = config.corners
    sheet.faults = config.faults

    # read the drawn cells' own runs
    sheet.drawn = [load_drawn(path, found, pathlib.Path(arguments.runs) / found.name, arguments.pictures,
                              sheet.drawn_cells) for path, found in sheet.configs]

    # rate each gain setting
    cload = sheet.parameters["cload"]
    sheet.settings = {"12 dB": setting_figures(sheet.rows, "gain", "bandwidth", "power", cload),
                      "18 dB": setting_figures(sheet.rows, "gain_18db", "bandwidth_18db", "power_18db", cload)}

    # take the gsel levels from their rows
    sheet.gsel_levels = {}
    for name in GSEL_ROWS:
        level = sheet.rows[name].spec.get("at", {}).get("gsel_level")
        if not isinstance(level, (int, float)) or not 0 < level < 1:
            raise DatasheetError(f"row {name} of {arguments.config} sets no gsel_level between 0 and 1")
        sheet.gsel_levels[name] = level
    if sheet.gsel_levels["gain_gsel_low"] >= sheet.gsel_levels["gain_gsel_high"]:
        raise DatasheetError(f"{arguments.config}: gain_gsel_low is not below gain_gsel_high")

    # match faults with their results
    results = {item["name"]: item for item in sheet.report["checks"].get("faults", {}).get("items", [])}
    for fault in sheet.faults:
        if fault.get("name") not in results:
            raise DatasheetError(f"{arguments.run}/report.json: no result for the fault {fault.get('name')}")
    sheet.fault_results = results

    # read the model figures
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
    sheet.pair_ports = top_ports(ROOT / "cells" / "pirbb_iq.spice", "pirbb_iq", IQ_PORTS)

    # read the switch resistances at the worst input common mode
    sheet.switches = {}
    for name in INPUT_CM_ROWS:
        row = sheet.rows[name]
        folder = row.worst.folders[0]
        tap = "s8_ohms" if setting_of(row) == SETTINGS[1] else "s4_ohms"
        sheet.switches[name] = (tap, figure(folder, "sin_ohms"), figure(folder, tap))
    load_pair(sheet)

    # read the plot data
    sheet.closed_loop = []
    for setting, name in (("12 dB", "gain"), ("12 dB", "gain_fast_hot_low"), ("18 dB", "gain_18db"),
                          ("18 dB", "gain_18db_fast_hot_low")):
        for entry in sheet.rows[name].entries:
            sheet.closed_loop.append((setting, entry.where, *read_complex(entry.folders[0] / "closed_loop.txt")))
    sheet.loops = [(label, *loop_data(sheet.rows[name])) for label, name in
                   (("differential at 12 dB", "phase_margin"), ("differential at 18 dB", "phase_margin_18db"),
                    ("common mode", "cmfb_phase_margin"))]
    sheet.noise, sheet.steps, sheet.offsets, sheet.hd3_sources = [], [], {}, {}
    for setting, suffix in zip(SETTINGS, ("", "_18db")):
        for entry in sheet.rows["noise" + suffix].entries:
            table = read_columns(entry.folders[0] / "noise_density.txt", 2)
            sheet.noise.append((setting, entry.where, *zip(*table)))
        for entry in sheet.rows["function" + suffix].entries:
            table = read_columns(entry.folders[0] / "step_wave.txt", 6)
            sheet.steps.append((setting, entry.where, [line[0] for line in table], [line[3] for line in table]))
        offset = sheet.rows["offset" + suffix].entries[0]
        sheet.offsets[setting] = (offset, [figure(folder, "vos_mv") for folder in offset.folders])
        sheet.hd3_sources[setting] = sheet.rows["hd3" + suffix].typical
        if sheet.hd3_sources[setting] is None:
            raise DatasheetError(f"row hd3{suffix} has no value at tt")
    return sheet


# Cases that no row covers, recorded in doc/design_notes.rst by runs outside CI
KNOWN_MISSES = [
    "These cases lie outside the rows and were run outside CI. doc/design_notes.rst records them with their runs:", "",
    "- With fast MOS and wcs passives, a crossing beyond the locked corners, the zero placement gave 1.110 at 12 dB "
    "against its window of 0.9 to 1.1 (``make crossings``, section Crossings). No row covers this crossing, and the "
    "main loop kept 63.8 deg of phase margin there.",
    "- The model's intermodulation is a miss. In a two-tone check at 9 and 11 MHz at tt and 12 dB, with the model "
    "fitted to the extracted core and feedback network (``make twotone``, section Intermodulation), the model's "
    "products above 25 MHz are 6 to 8 dB higher than the transistors', and its in-band products are 3.2 dB (13 MHz) "
    "and 5.2 dB (7 MHz) lower.",
    "- Antenna and density rules are not run on the drawn cells, and the parasitic vertical PNP of the forward-biased "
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


def folders_text(entry):
    text = f"``{relative(entry.folders[0])}``"
    if len(entry.folders) > 1:
        text += f" to ``{entry.folders[-1].name}``"
    return text


def run_text(entry, config):
    return f"{folders_text(entry)} of ``{config}``"


def escape(cell):
    # a cell of punctuation alone, such as %, would read as a transition
    if cell and not any(character.isalnum() for character in cell):
        return "\\" + cell
    return cell


def list_table(title, header, body):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for cells in [header] + body:
        for index, cell in enumerate(cells):
            lines.append((("   * - " if index == 0 else "     - ") + escape(cell)).rstrip())
    return lines + [""]


def grid_table(title, groups, header, body):
    """A grid table whose first header row spans groups of the second. A group of one column over an empty header cell spans both rows."""
    header = [escape(cell) for cell in header]
    body = [[escape(cell) for cell in cells] for cells in body]
    widths = [max(len(cell) for cell in column) + 2 for column in zip(header, *body)]
    starts = []
    for text, span in groups:
        start = sum(count for _, count in groups[:len(starts)])
        starts.append(start)
        room = sum(widths[start:start + span]) + span - 1
        if len(text) + 2 > room:
            widths[start + span - 1] += len(text) + 2 - room

    # join column segments with + where a rule meets them, | inside a spanning cell
    def rule(character, open_columns=()):
        parts = [" " * width if index in open_columns else character * width for index, width in enumerate(widths)]
        joints = []
        for index in range(len(widths) + 1):
            sides = [side for side in (index - 1, index) if 0 <= side < len(widths)]
            joints.append("|" if all(side in open_columns for side in sides) else "+")
        return "".join(joint + part for joint, part in zip(joints, parts)) + joints[-1]

    def line(cells, spans):
        parts, column = [], 0
        for cell, span in zip(cells, spans):
            room = sum(widths[column:column + span]) + span - 1
            parts.append(" " + cell.ljust(room - 1))
            column += span
        return "|" + "|".join(parts) + "|"

    spanning = {start for (_, span), start in zip(groups, starts) if span == 1 and not header[start]}
    lines = [rule("-"), line([text for text, _ in groups], [span for _, span in groups]),
             rule("-", spanning), line(header, [1] * len(header)), rule("=")]
    for cells in body:
        lines += [line(cells, [1] * len(cells)), rule("-")]
    return [f".. table:: {title}", ""] + ["   " + text for text in lines] + [""]


ROW_HEADER = ["Row", "Description", "Limit", "Least", "Typical (tt)", "Greatest", "Unit", "Worst at", "Status",
              "Netlist", "Run (worst)"]


def status_text(row):
    return row.status + (" (stretch)" if row.spec.get("stretch") else "")


def row_cells(row):
    spec = row.spec
    typical = row.typical
    worst = row.worst
    return [f"``{row.name}``", spec.get("about", ""), limit_text(spec), fmt(row.least.value),
            fmt(typical.value) if typical else "none", fmt(row.greatest.value), spec.get("unit", ""),
            worst.where, status_text(row), row.source, run_text(worst, spec["config"])]


def figure_block(path, caption, width="90%"):
    return [f".. figure:: {path}", f"   :width: {width}", "", f"   {caption}", ""]


def section(title, mark="-"):
    return [title, mark * len(title), ""]


def sources_text(rows):
    return " and ".join(sorted({row.source for row in rows}))


def setting_cells(row):
    """Limit, least, typical, greatest, status, netlist and worst run of one row."""
    typical = row.typical
    return [limit_text(row.spec), fmt(row.least.value), fmt(typical.value) if typical else "none",
            fmt(row.greatest.value), status_text(row), row.source,
            f"``{row.name}`` at {row.worst.where}, {folders_text(row.worst)}"]


def side_by_side(sheet):
    """The specification's figures at both gain settings, one column group each."""
    rows = sheet.rows
    body = []
    for label, *names in SPEC_FIGURES:
        units = {rows[name].spec.get("unit", "") for name in names}
        if len(units) != 1:
            raise DatasheetError(f"rows {' and '.join(names)} are in different units")
        unit = units.pop()
        body.append([f"{label} ({unit})" if unit else label] + [cell for name in names for cell in setting_cells(rows[name])])

    # add supply current and figure of merit, which no row limits
    current, merit = ["supply current at 1.2 V and 27 C (mA)"], ["figure of merit (MHz pF/mW)"]
    for setting, suffix in zip(SETTINGS, ("", "_18db")):
        found = sheet.settings[setting]
        value = fmt(found.supply_ma)
        current += ["none", value, value, value, "no limit", found.power.source,
                    f"supply_ma of ``power{suffix}`` at tt, {folders_text(found.power)}"]
        value = fmt(found.merit)
        sources = " and ".join(sorted({found.gain.source, found.bandwidth.source, found.power.source}))
        merit += ["none", value, value, value, "no limit", sources,
                  f"``gain{suffix}`` and ``power{suffix}`` at tt, ``bandwidth{suffix}`` at {found.bandwidth.where}"]
    body += [current, merit]
    columns = ["Limit", "Least", "Typical (tt)", "Greatest", "Status", "Netlist", "Row and run (worst)"]
    groups = [("Figure", 1)] + [(SETTING_TITLES[setting], len(columns)) for setting in SETTINGS]
    return grid_table("Results at both gain settings", groups, [""] + columns * 2, body)


PAIR_HEADER = ["Row", "Limit", "Figure", "Unit", "At", "Mean", "Sigma", "Range", "Status", "Netlist", "Run (worst)"]


def pair_cells(row, samples):
    """A row of the pair with the spread of its samples, where it has samples."""
    worst = row.worst
    values = row.values if samples is None else samples
    mean = sigma = ""
    if samples is not None:
        mean, sigma = fmt(statistics.fmean(samples)), fmt(statistics.stdev(samples))
    spread = f"{fmt(min(values))} to {fmt(max(values))}" if len(values) > 1 else ""

    # give both ends of a statistic that values.csv holds twice at one place
    judged = [entry.value for entry in row.entries if entry.where == worst.where]
    figure_text = fmt(worst.value) if len(judged) == 1 else f"{fmt(min(judged))} to {fmt(max(judged))}"
    return [f"``{row.name}``", limit_text(row.spec), figure_text, row.spec.get("unit", ""), worst.where, mean, sigma,
            spread, status_text(row), row.source, run_text(worst, row.spec["config"])]


def pair_section(sheet, plot_names, plots):
    """The I and Q pair: its ports, its rows, the worst image rejection and the channel-match histograms."""
    rows, config = sheet.rows, sheet.arguments.config
    lines = section("I and Q pair")
    lines += ["pirbb_iq (cells/pirbb_iq.spice) is the matched pair for the I and Q paths of the receiver. It contains two "
              "channels, each with its own pirbb_bias, pirbb_core, pirbb_cmfb and pirbb_fbnet, and one gsel input that "
              "sets the gain of both. The tail gate nbias and the output-sink gate ib_out of the two channels are joined, "
              "so both reference diodes carry the bias currents of both channels and only the output devices of each "
              "mirror differ between I and Q. You drive each channel as a single pirbb, with its own reference current "
              "at iref_i or iref_q.", ""]
    lines += list_table("Ports of cells/pirbb_iq.spice", ["Port", "Direction", "Description"],
                        [[f"``{port}``", *IQ_PORTS[port]] for port in sheet.pair_ports])

    # tabulate the rows
    counts = sorted({rows[name].spec["samples"] for name in sheet.iq_samples})
    lines += [f"The sampled rows take {listing([str(count) for count in counts])} fixed-seed mismatch samples at tt. "
              "For them, the figure column gives the statistic that signoff judged, or the worst sample where every "
              "sample must hold, and the mean, sigma and range are taken here from the figure that each sample's run "
              "folder prints. The other rows give their worst corner and the range over the corners.", ""]
    lines += list_table("Rows of the pair", PAIR_HEADER,
                        [pair_cells(rows[name], sheet.iq_samples.get(name)) for name in IQ_ROWS])
    worst = sheet.worst_image
    lines += [f"The least image rejection of any sample is {fmt(worst['value'])} dB, in sample {worst['sample']} at "
              f"{worst['setting']} (``{relative(worst['folder'])}``), against the limit of "
              f"{limit_text(rows[worst['row']].spec)}.", ""]

    # show the channel match
    for key, about in (("iq_gain", "I-to-Q gain difference at 1 MHz"), ("iq_phase", "I-to-Q phase difference at 25 MHz")):
        names = IQ_HISTOGRAMS[key]
        low, high = sheet.iq_budgets[key]
        unit = rows[names[0]].spec.get("unit", "")
        printed = rows[names[0]].spec["figure"].partition(".")[2]
        counts = " and ".join(f"{len(sheet.iq_samples[name])} samples at {setting_of(rows[name])}" for name in names)
        folders = " and ".join(folders_text(entry) for name in names for entry in rows[name].entries)
        lines += figure_block(f"{plots}/{plot_names[key]}",
                              f"{about} of the {counts}, {sources_text([rows[name] for name in names])}, with the "
                              f"three-sigma budget of {low:g} to {high:g} {unit}. Written by datasheet/plots.py from "
                              f"{printed} of {folders} ({config}).", width="70%")
    return lines


def write_rst(sheet, plot_names):
    arguments = sheet.arguments
    out = ROOT / arguments.out
    plots = os.path.relpath(ROOT / arguments.plots, out.parent)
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
        "gsel_low": f"{sheet.gsel_levels['gain_gsel_low']:g} vdd",
        "gsel_high": f"{sheet.gsel_levels['gain_gsel_high']:g} vdd",
    }
    run, config = arguments.run, arguments.config
    rows = sheet.rows
    shown = {name for _, *names in SPEC_FIGURES for name in names}
    shown |= set(GSEL_ROWS + GSEL_SWEEP_ROWS + GAIN_CHANGE_ROWS + BEYOND_ROWS + INPUT_CM_ROWS + OUTPUT_CM_ROWS
                 + REPLICA_ROWS + MODEL_ROWS + IQ_ROWS)
    further = [row for row in rows.values() if row.name not in shown]
    runs_text = listing([f"``{config}`` (``{run}``)"] + [f"``{drawn.config}`` (``{drawn.run}``)" for drawn in sheet.drawn])

    netlists = listing([f'"{word}"' for word in sheet.netlist_words])
    legend = [f"{cell_label(cell)}{' stands' if index == 0 else ''} for {cell}" for index, cell in enumerate(sheet.drawn_cells)]

    lines = [f".. Written by {WRITER} (make datasheet) from {run}, "
             f"{', '.join(drawn.run for drawn in sheet.drawn)}, the model's records",
             "   and the script's own sweeps. Edit the script, not this file.", ""]
    lines += ["pirbb datasheet", "===============", ""]

    # describe the design
    bandwidth = rows["bandwidth"].spec["min"]
    lines += [
        "pirbb is the baseband amplifier of one channel of a direct-conversion receiver on IHP SG13G2, and pirbb_iq "
        "pairs two of them for the I and Q paths. "
        "It is a fully differential inverting amplifier that drives the channel ADC. Its closed-loop gain is 4 (12 dB) "
        f"with gsel low and 8 (18 dB) with gsel high, and its bandwidth must be at least {bandwidth:g} MHz at both settings. "
        "Its core is a two-stage Miller OTA. "
        "The nulling resistor of each Miller branch is a triode PMOS whose gate is set by a replica of the output device, "
        "so the left-half-plane zero stays on the output pole over process, supply and temperature. "
        "The gain is switched in the feedback network by PMOS switches on the summing nodes. "
        "Every device is a kit device: sg13_lv MOS, rppd resistors and cap_cmim capacitors.", "",
        f"The figures in this datasheet are read from the last runs of {runs_text}, from the model's records and from "
        "a short HD3 sweep that ``make datasheet`` runs itself. "
        f"signoff's own values.csv gives the netlist of the rows of ``{config}`` as {netlists}, which does not tell "
        "a bench that wires the core's leaves itself from one that simulates the extracted core, so this datasheet "
        "names the netlist of each figure from the run folder that made it instead. A folder counts as the extracted "
        "cells whose extraction its cells.spice holds, or as the schematic core with those extracted cells where the "
        "deck also defines the core's leaves. Any other deck counts as the schematic. A command that reads a drawn "
        "cell's GDS counts as that drawn cell, and a run of the model bench as the model."
        + (f" In the netlist columns, {listing(legend)}." if legend else ""), ""]

    # draw the block diagram
    lines += section("Block diagram")
    drawn_names = [f"the {cell_label(cell)}" for cell in sheet.drawn_cells]
    schematics = [block for block, cell, _ in BLOCKS if cell.split()[0] not in sheet.drawn_cells]
    if not drawn_names:
        drawn_sentence = "Every block is a schematic."
    elif schematics:
        drawn_sentence = (f"The drawn {'cells are' if len(drawn_names) > 1 else 'cell is'} {listing(drawn_names)}, and "
                      f"{listing(f'the {block}' for block in schematics)} {'are schematics' if len(schematics) > 1 else 'is a schematic'}.")
    else:
        drawn_sentence = f"Every block is drawn, as {listing(drawn_names)}."
    lines += ["The amplifier contains five blocks and the feedback network. "
              "Stage 1, stage 2 and the replica bias form the core, pirbb_core. " + drawn_sentence, "", "::", ""]
    lines += ["   " + line if line else "" for line in BLOCK_DIAGRAM.strip("\n").splitlines()] + [""]
    lines += list_table("Blocks", ["Block", "Cell", "Contents"], [list(block) for block in BLOCKS])

    # list the ports
    lines += section("Ports and supply")
    lines += ["You must supply the reference current and the common-mode reference from outside. "
              "The outputs sit at vcm, and outp - outn is -4 times inp - inn with gsel low and -8 times with gsel high.", ""]
    lines += list_table("Ports of cells/pirbb.spice", ["Port", "Direction", "Description"],
                        [[f"``{port}``", PORTS[port][0], PORTS[port][1].format(**conditions)] for port in sheet.ports])

    # give the operating conditions
    lines += section("Operating conditions")
    at_18db = [row for row in rows.values() if row.spec.get("at") == {"gsel_level": 1} and not row.spec.get("corners")]
    lines += [f"pirbb operates from {conditions['supply']} and from {temperatures[0]:g} to {temperatures[-1]:g} C. "
              f"Each input is driven from {conditions['rsrc']} with {conditions['tedge']} edges, and each output drives "
              f"{conditions['cload']}. The testbenches drive gsel at gsel_level times vdd through {conditions['rsrc']}, "
              "with gsel_level = 0 unless a row sets it. "
              f"The rows {listing([f'``{row.name}``' for row in at_18db])} set gsel_level = 1 for 18 dB at every corner. "
              "Every other row is judged at the corners below unless the second table names its own corners or conditions.", ""]
    lines += list_table(f"Corners of {config}", ["Corner", "Process", "Supply (V)", "Temperature (C)", "Resistors, capacitors, HBT"],
                        [[corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
                          f"{corner['res']}, {corner['cap']}, {corner['hbt']}"] for corner in sheet.corners])
    special = [row for row in rows.values() if (row.spec.get("at") or row.spec.get("corners")) and row not in at_18db]
    lines += list_table("Rows with their own corners or conditions", ["Row", "Corners", "Conditions", "Reason or purpose"],
                        [[f"``{row.name}``", ", ".join(row.spec.get("corners", [])) or "every corner",
                          ", ".join(f"{key} = {value}" for key, value in row.spec.get("at", {}).items()) or "none",
                          row.spec.get("reason") or row.spec.get("about", "")] for row in special])

    # compare both settings
    lines += section("Results at 12 dB and 18 dB")
    settings = sheet.settings
    lines += [f"The table gives the figures of the specification at both settings, from ``{config}``. "
              "Typical is the tt value, and the worst is the value nearest its limit. "
              "The figure of merit is the closed-loop gain at tt as a ratio, times the least bandwidth, times the "
              f"{conditions['cload']} load, over the supply power at tt. "
              f"It is {fmt(settings['12 dB'].merit)} MHz pF/mW at 12 dB and {fmt(settings['18 dB'].merit)} MHz pF/mW at 18 dB. "
              f"The supply power at tt is {fmt(settings['12 dB'].power.value)} mW at 12 dB and "
              f"{fmt(settings['18 dB'].power.value)} mW at 18 dB.", ""]
    lines += side_by_side(sheet)
    lines += ["These rows judge the closed loop beyond the locked corners and under mismatch. The table of rows with "
              "their own corners or conditions above gives the reason for each.", ""]
    lines += list_table("Closed loop beyond the locked corners", ROW_HEADER, [row_cells(rows[name]) for name in BEYOND_ROWS])
    by_setting = {name: sources_text([rows[name], rows[name + "_18db"]]) for name in ("gain", "noise", "function", "offset")}
    lines += figure_block(f"{plots}/{plot_names['closed_loop']}",
                          f"Closed-loop response at every corner at 12 dB (solid) and 18 dB (dashed), {by_setting['gain']}. "
                          f"Written by datasheet/plots.py from closed_loop.txt in ``{run}/spec/ac/*`` ({config}).")
    loop_text = ", ".join(f"{label} at {place(entry.where)} (``{relative(entry.folders[0])}``)" for label, entry, *_ in sheet.loops)
    lines += figure_block(f"{plots}/{plot_names['loop_gain']}",
                          f"Return ratio of the differential loop at each setting and of the common-mode loop, each at its "
                          f"corner of least phase margin: {loop_text}, "
                          f"{sources_text([rows['phase_margin'], rows['phase_margin_18db'], rows['cmfb_phase_margin']])}. "
                          f"Written by datasheet/plots.py with benches/loopgain.py from the Tian probe files of those "
                          f"folders ({config}).")
    lines += figure_block(f"{plots}/{plot_names['noise']}",
                          f"Input-referred noise density at every corner at 12 dB (solid) and 18 dB (dashed), "
                          f"{by_setting['noise']}. Written by datasheet/plots.py from noise_density.txt in "
                          f"``{run}/spec/noise/*`` ({config}).")
    lines += figure_block(f"{plots}/{plot_names['step']}",
                          f"Differential output for a step on inp at every corner at 12 dB (solid) and 18 dB (dashed), "
                          f"{by_setting['function']}. Written by datasheet/plots.py from step_wave.txt in "
                          f"``{run}/spec/step/*`` ({config}).")
    sweeps = ", ".join(f"``{relative(source.folders[0])}`` at {setting}" for setting, source in sheet.hd3_sources.items())
    scales = ", ".join(f"{scale:g}" for scale, _, _ in sheet.hd3_points["12 dB"])
    lines += figure_block(f"{plots}/{plot_names['hd3']}",
                          f"HD3 at 2 MHz against output amplitude at tt at both settings, "
                          f"{sources_text([rows['hd3'], rows['hd3_18db']])}. The decks of {sweeps} ({config}) were run "
                          f"again by datasheet/hd3_sweep.py in ``{arguments.scratch}`` with their input amplitude times "
                          f"{scales}. Written by datasheet/plots.py.")
    offset_text = " and ".join(f"{len(values)} samples at {setting} ({folders_text(entry)})"
                               for setting, (entry, values) in sheet.offsets.items())
    lines += figure_block(f"{plots}/{plot_names['offset']}",
                          f"Input-referred offset of the mismatch samples at tt, {by_setting['offset']}. Written by "
                          f"datasheet/plots.py from vos_mv of {offset_text} ({config}).")

    # describe gain select
    lines += section("Gain select")
    lines += [f"Drive gsel below {conditions['gsel_low']} for 12 dB and above {conditions['gsel_high']} for 18 dB. "
              "A buffer with long input devices squares the level up, and skewed drivers turn the incoming tap switch on "
              "before the outgoing one opens. The gsel rows run the gain bench with gsel at exactly those two levels, "
              "and the sweep rows take the DC gain while gsel is swept slowly through both of them.", ""]
    lines += list_table("Gain at the gsel input levels and over a gsel sweep", ROW_HEADER,
                        [row_cells(rows[name]) for name in GSEL_ROWS + GSEL_SWEEP_ROWS])
    lines += ["The gain-change rows judge the output after a gsel edge. gain_change_excursion is measured beyond the "
              "new steady envelope, and gain_change_glitch beyond the larger of the old and new envelopes. "
              "gain_change_overlap is the time during which "
              "both tap switches conduct.", ""]
    lines += list_table("Gain change", ROW_HEADER, [row_cells(rows[name]) for name in GAIN_CHANGE_ROWS])

    # give the input common mode
    lines += section("Input common mode")
    offsets = sorted({abs(rows[name].spec.get("at", {}).get("input_cm_offset", 0)) for name in INPUT_CM_ROWS})
    lines += [f"The mixer ahead of pirbb leaves its output common mode within {listing([f'{offset * 1e3:g}' for offset in offsets])} "
              "mV of vcm, and the PMOS switches on the summing nodes see that level in their on resistance. These rows "
              "run the gain bench with the input common mode below and above vcm by that much, at both settings.", ""]
    lines += list_table("Gain with the input common mode off vcm", ROW_HEADER, [row_cells(rows[name]) for name in INPUT_CM_ROWS])
    lines += ["The bench also prints the on resistance of the p side's input switch Sin and of its closed tap switch, "
              "S4 at 12 dB or S8 at 18 dB. The table gives them at each row's worst corner.", ""]
    body = []
    for name in INPUT_CM_ROWS:
        row = rows[name]
        tap, sin_ohms, tap_ohms = sheet.switches[name]
        body.append([f"``{name}``", row.worst.where, fmt(row.worst.value), fmt(sin_ohms), tap.split("_")[0].upper(),
                     fmt(tap_ohms), row.source, folders_text(row.worst)])
    lines += list_table("Switch resistances at the worst corner",
                        ["Row", "Worst at", "Gain (dB)", "Sin (Ohm)", "Tap switch", "Tap switch (Ohm)", "Netlist", "Run"], body)

    # give the output common mode
    lines += section("Output common mode")
    lines += ["The CMFB holds the outputs at vcm. These rows give the output common mode at rest less vcm at every "
              "corner and in each mismatch sample at tt.", ""]
    lines += list_table("Output common mode", ROW_HEADER, [row_cells(rows[name]) for name in OUTPUT_CM_ROWS])

    # give the replica and zero rows
    lines += section("Replica headroom and zero placement")
    replica = [rows[name] for name in REPLICA_ROWS]
    lines += ["The replica headroom is the least VDS - vdss over every device of the replica stack, the output-stage replica "
              "and the replica's error amplifier. The zero placement is Rz gm6 / (1 + CL/Cc). Each row's netlist is given "
              "in the table, and zero_placement_schematic gives the ratio on the schematic leaves beside the "
              "extracted figures.", ""]
    lines += list_table("Replica rows", ROW_HEADER, [row_cells(row) for row in replica])
    columns = (("replica_headroom_margin", "replica_headroom_fast_hot_low"), ("zero_placement", "zero_placement_fast_hot_low"),
               ("zero_placement_18db",), ("zero_placement_schematic",))
    table = [{place(entry.where): entry.value for name in names for entry in rows[name].entries} for names in columns]
    places = list(dict.fromkeys(key for found in table for key in found))
    header = ["Corner", f"Replica headroom (mV), {sources_text([rows['replica_headroom_margin']])}",
              f"Zero placement at 12 dB, {sources_text([rows['zero_placement']])}",
              f"Zero placement at 18 dB, {sources_text([rows['zero_placement_18db']])}",
              f"Zero placement at 12 dB, {sources_text([rows['zero_placement_schematic']])}"]
    lines += list_table("Replica headroom and zero placement by corner", header,
                        [[key] + [fmt(found[key]) if key in found else "not a row" for found in table] for key in places])
    lines += figure_block(f"{plots}/{plot_names['headroom']}",
                          f"Replica headroom by corner, {rows['replica_headroom_margin'].source}. Written by datasheet/plots.py "
                          f"from rows replica_headroom_margin and replica_headroom_fast_hot_low of ``{run}/spec/values.csv`` "
                          f"({config}), with the limits of replica_headroom and replica_headroom_margin.")

    # list the further rows
    lines += section("Further rows")
    lines += [f"These are the remaining rows of ``{config}``, with gsel low unless the table of conditions above "
              "gives another level.", ""]
    lines += list_table("Further rows", ROW_HEADER, [row_cells(row) for row in further])

    # describe the drawn cells
    lines += section("Drawn cells")
    lines += [f"Each drawn cell has its own configuration of kind analog, which checks its layout and judges its own rows "
              f"on its extraction.", ""]
    body = []
    for drawn in sheet.drawn:
        body += [row_cells(row) for row in drawn.rows.values()]
        where = f"``{drawn.run}/report.json`` of ``{drawn.config}``"
        for cell in drawn.cells:
            area = fmt(drawn.areas[cell])
            body.append([f"``{cell}.area_um2``", f"area of the drawn {cell}", "none", area, area, area, "um2", "",
                         "no limit", drawn_text("drawn", [cell]), where])
        names = ", ".join(drawn.cells)
        for check, label in (("drc", f"DRC of {names} with the kit's KLayout deck"),
                             ("lvs", f"LVS of {names} against the schematic"),
                             ("pex", f"wiring extracted from the layout of {names}")):
            found = drawn.checks[check]
            text = "; ".join(item["text"] for item in found["items"])
            status = {"pass": "met", "fail": "not met"}.get(found["status"], found["status"])
            body.append([f"``{check}``", label, "pass", "", text, "", "", "", status,
                         drawn_text("drawn", drawn.cells), where])
    lines += list_table("Drawn cells", ROW_HEADER, body)
    for drawn in sheet.drawn:
        for cell in drawn.cells:
            lines += figure_block(os.path.relpath(drawn.pictures[cell], out.parent),
                                  f"The drawn {cell_label(cell)}, {cell}, {fmt(drawn.areas[cell])} um2 in "
                                  f"``{drawn.run}/report.json``. Written by layout/plot_layout.py (make picture) from "
                                  f"build/layout/{cell}.gds.")

    # give the model results
    lines += section("Results of the model")
    lines += ["These rows come from the model bench, which fits the real-number model to the blocks at each corner, "
              "runs it at both settings in Icarus and Verilator and compares its bandwidth with the transistors at the "
              "same corner and setting. Figures at 18 dB carry 18 before their unit.", ""]
    lines += list_table("Model", ROW_HEADER, [row_cells(rows[name]) for name in MODEL_ROWS])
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

    lines += pair_section(sheet, plot_names, plots)

    # list the planted faults
    if sheet.faults:
        lines += section("Planted faults")
        lines += [f"Each fault is a deliberate slip, patched into a copy of the project by signoff, which must make the "
                  f"named check fail. The results are those of ``{run}/report.json``.", ""]
        body = []
        for fault in sheet.faults:
            item = sheet.fault_results[fault["name"]]
            body.append([f"``{fault['name']}``", f"``{fault.get('patch', '')}``", f"``{fault.get('fails', '')}``",
                         "caught" if item["status"] == "pass" else "not caught",
                         item.get("text", "").replace(f"{ROOT}/", "")])
        lines += list_table("Planted faults", ["Fault", "Patch", "Must fail", "Result", "signoff's account"], body)

    # say what was not run or met
    lines += section("What was not run or not met")
    verdicts = [(config, sheet.report)] + [(drawn.config, drawn.report) for drawn in sheet.drawn]
    lines += ["``make datasheet`` runs no sign-off itself. It reads the runs named above, which ended "
              + listing([f"SIGNOFF {report['verdict']} for ``{label}``" for label, report in verdicts]) + ". "
              "The crossings beyond the locked corners (``make crossings``) are not part of those runs, so no figure here "
              "comes from them. The HD3 sweep is not a row and judges nothing.", ""]
    every = list(rows.values()) + [row for drawn in sheet.drawn for row in drawn.rows.values()]
    unmet = [row for row in every if row.status != "met"]
    if unmet:
        lines += ["These rows are not met:", ""]
        lines += [f"- ``{row.name}``{' (stretch)' if row.spec.get('stretch') else ''}: "
                  f"{' '.join(filter(None, [fmt(row.worst.value), row.spec.get('unit', '')]))} at {row.worst.where}, "
                  f"limit {limit_text(row.spec)}, {row.source}" for row in unmet] + [""]
    else:
        lines += ["Every row in the tables above is met.", ""]
    missed = [fault["name"] for fault in sheet.faults if sheet.fault_results[fault["name"]]["status"] != "pass"]
    if missed:
        lines += [f"These planted faults were not caught: {', '.join(f'``{name}``' for name in missed)}.", ""]
    left_out = []
    named = {row.name for row in every}
    for label, report in verdicts:
        if report.get("not_run"):
            left_out.append(f"- ``{label}``, {', '.join(report['not_run'])}: not run")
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

        # Skip the spec notes that only repeat a row's reason or a stretch row's status, which the tables give.
        for note in report["checks"].get("spec", {}).get("notes", []):
            if not note.startswith("stretch row ") and note.split(":", 1)[0] not in named:
                left_out.append(f"- ``{label}``, spec: {note}")
    if left_out:
        lines += ["signoff reports these checks as failed, not run or not applicable, or notes what they left out:", ""]
        lines += left_out + [""]
    lines += KNOWN_MISSES
    if sheet.pending:
        lines += ["The pending list, ``signoff/pending``, holds what is not met or not built yet:", ""]
        lines += list_table("signoff/pending", ["Key", "Reason"], [[f"``{key}``", reason] for key, reason in sheet.pending])
    elif unmet:
        lines += ["The pending list, ``signoff/pending``, is empty, so it does not hold the rows above that are not met.", ""]
    else:
        lines += ["The pending list, ``signoff/pending``, is empty: every row is met and every part of the "
                  "specification is built.", ""]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines).rstrip("\n") + "\n")
    print(f"build_datasheet: wrote {arguments.out}", flush=True)


def styles(sheet):
    """One colour a place and one line style a setting, so that a corner keeps its colour at both settings."""
    places = list(dict.fromkeys(place(corner["name"]) for corner in sheet.corners))
    for _, where, *_ in sheet.closed_loop:
        if place(where) not in places:
            places.append(place(where))

    def style(setting, where):
        return {"color": f"C{places.index(place(where)) % 10}" if place(where) in places else "black",
                "linestyle": "-" if setting == SETTINGS[0] else "--"}
    return style


def write_plots(sheet):
    import plots

    folder = ROOT / sheet.arguments.plots
    names = {key: f"{key}.png" for key in ("closed_loop", "loop_gain", "noise", "step", "hd3", "headroom", "offset")
             + tuple(IQ_HISTOGRAMS)}
    rows = sheet.rows
    style = styles(sheet)
    plots.closed_loop([(f"{place(where)}, {setting}", frequency, gain, style(setting, where))
                       for setting, where, frequency, gain in sheet.closed_loop], folder / names["closed_loop"],
                      [(setting, sheet.settings[setting].bandwidth.value, {"linestyle": style(setting, "tt")["linestyle"]})
                       for setting in SETTINGS])
    plots.loop_gain([(f"{label} at {place(entry.where)}", frequency, ratio, result)
                     for label, entry, frequency, ratio, result in sheet.loops], folder / names["loop_gain"])
    plots.noise([(f"{place(where)}, {setting}", plots.np.array(frequency), plots.np.array(density), style(setting, where))
                 for setting, where, frequency, density in sheet.noise],
                folder / names["noise"], rows["noise"].spec["max"], 1e6)
    plots.step([(f"{place(where)}, {setting}", plots.np.array(time), plots.np.array(output), style(setting, where))
                for setting, where, time, output in sheet.steps], folder / names["step"], 0.98, 1.12)
    plots.hd3([(f"tt, {setting}", points) for setting, points in sheet.hd3_points.items()], folder / names["hd3"],
              rows["hd3"].spec["max"], 0.6)
    bars = [(entry.where.replace(" temp=", "\n").replace(" vdd=", " C, ") + ("" if "temp=" not in entry.where else " V"), entry.value)
            for entry in rows["replica_headroom_margin"].entries + rows["replica_headroom_fast_hot_low"].entries]
    plots.headroom(bars, folder / names["headroom"],
                   [("replica_headroom", rows["replica_headroom"].spec["min"]),
                    ("replica_headroom_margin", rows["replica_headroom_margin"].spec["min"])])
    plots.offset([(setting, values, entry.value) for setting, (entry, values) in sheet.offsets.items()],
                 folder / names["offset"])
    for key, label in (("iq_gain", "Q gain less I gain at 1 MHz"), ("iq_phase", "Q phase less I phase at 25 MHz")):
        histogram_rows = [rows[name] for name in IQ_HISTOGRAMS[key]]
        plots.mismatch([(setting_of(row), sheet.iq_samples[row.name]) for row in histogram_rows], folder / names[key],
                       sheet.iq_budgets[key], label, histogram_rows[0].spec.get("unit", ""))
    return names


def run_hd3_sweep(sheet):
    import hd3_sweep

    # run both settings' sweeps side by side
    scratches = {setting: ROOT / sheet.arguments.scratch / f"hd3_{setting.replace(' ', '')}"
                 for setting in sheet.hd3_sources}
    found_points = hd3_sweep.sweeps({source.folders[0]: scratches[setting]
                                     for setting, source in sheet.hd3_sources.items()})
    points = {}
    for setting, source in sheet.hd3_sources.items():
        points[setting] = found_points[pathlib.Path(source.folders[0])]

        # check the sweep against the row at the row's amplitude
        found = [hd3 for scale, _, hd3 in points[setting] if scale == 1]
        if not found or abs(found[0] - source.value) > 0.05:
            raise DatasheetError(f"the sweep at {setting} gives {found} dBc at the row's amplitude, the run {source.value:.3f} dBc")
    return points


def parse(argv=None):
    parser = argparse.ArgumentParser(description="Build doc/datasheet.rst and its plots from the last sign-off runs.")
    parser.add_argument("--run", default="build/signoff/pirbb")
    parser.add_argument("--config", default="signoff/pirbb.toml")
    parser.add_argument("--configs", default="signoff",
                        help="folder whose configurations of kind analog name the drawn cells")
    parser.add_argument("--runs", default="build/signoff", help="folder of those configurations' runs, one a NAME")
    parser.add_argument("--multitone", default="model/multitone_record.txt")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--pictures", default="doc", help="folder of the drawn cells' pictures, CELL_layout.png")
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
