# Sign-off records for the datasheet
import csv
import dataclasses
import json
import math
import pathlib
import re
import tomllib

EXTRACTED_LINE = re.compile(r"^\* (\w+), extracted by ", re.M)
CELL_LABELS = {"pirbb_core": "core", "pirbb_fbnet": "feedback network", "pirbb_bias": "bias", "pirbb_cmfb": "CMFB"}
SCHEMATIC_CORE = re.compile(r"(?im)^\.subckt\s+pirbb_(core|stage1|stage2|rzbias)\s")
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
WHERE = re.compile(r"^(\w+)((?: \w+=[^\s,]+)*)(?: sample (\d+)|, (\S+) of (\d+) samples)?$")

MODEL_ROWS = ("model_bandwidth", "model_gain", "model_bandwidth_18db", "model_gain_18db")
MODEL_FIGURES = ("gain_db", "bw_mhz", "transistor_bw_mhz", "bw_error_pct", "icarus_bw_mhz",
                 "verilator_bw_mhz", "icarus_gain_db", "verilator_gain_db",
                 "gain18_db", "bw18_mhz", "transistor_bw18_mhz", "bw_error18_pct", "icarus_bw18_mhz",
                 "verilator_bw18_mhz", "icarus_gain18_db", "verilator_gain18_db", "step_ps")
MULTITONE_TEXT = ("command", "seed_name", "simulator")
MULTITONE_NUMBERS = ("seed", "tones", "low_mhz", "high_mhz", "record_us", "step_ps", "output_vppd",
                     "im3_dbc", "worst_product_mhz", "worst_product_dbc")


class DatasheetError(Exception):
    """A record that the datasheet needs is missing or cannot be read."""


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not a finite number")
    return value


def read_text(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    return path.read_text(errors="replace")


@dataclasses.dataclass
class Config:
    rows: dict
    corners: list
    faults: list
    cells: list
    kind: str = ""
    name: str = ""


def read_config(path, root):
    """Rows, corners, faults and drawn cells of a sign-off configuration, with its includes."""
    path = pathlib.Path(path)
    full = root / path
    try:
        config = tomllib.loads(read_text(full))
    except tomllib.TOMLDecodeError as problem:
        raise DatasheetError(f"{path}: {problem}") from None
    found = Config({}, [], [], [], config.get("kind", ""), config.get("name", path.stem))

    # read the included files first
    includes = config.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        inner = read_config(include, root)
        found.rows.update(inner.rows)
        found.corners += inner.corners
        found.faults += inner.faults
        found.cells += inner.cells
        found.kind = found.kind or inner.kind

    found.corners += config.get("corner", [])
    found.faults += config.get("fault", [])
    found.cells += [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]
    for spec in config.get("spec", []):
        if spec["name"] in found.rows:
            raise DatasheetError(f"{path}: row {spec['name']} is defined twice")
        found.rows[spec["name"]] = dict(spec, config=str(path))
    return found


def analog_configs(folder, root):
    """Every configuration of kind analog in a folder, by file name, as (path, Config)."""
    folder = pathlib.Path(folder)
    paths = sorted((root / folder).glob("*.toml"))
    if not paths:
        raise DatasheetError(f"{folder}: no configuration")
    found = []
    for path in paths:
        name = folder / path.name
        config = read_config(name, root)
        if config.kind == "analog":
            found.append((name, config))
    return found


def read_values(path):
    """Figures of values.csv by row, each a list of (where, value, unit, netlist)."""
    path = pathlib.Path(path)
    values = {}
    lines = read_text(path).splitlines()
    if not lines:
        raise DatasheetError(f"{path}: empty")
    reader = csv.reader(lines)
    header = next(reader)
    if header != VALUES_HEADER:
        raise DatasheetError(f"{path}:1: header {header} is not {VALUES_HEADER}")
    for number_of_line, fields in enumerate(reader, 2):
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{number_of_line}: {len(fields)} fields, expected {len(VALUES_HEADER)}")
        row, where, text, unit, netlist = fields
        if not re.fullmatch(r"\w+", row) or not where or not netlist:
            raise DatasheetError(f"{path}:{number_of_line}: no row name, place or netlist in {fields}")
        values.setdefault(row, []).append((where, number(text, f"{path}:{number_of_line}"), unit, netlist))
    return values


def read_figures(path):
    """The 'name = number' lines of a log, the last of each name."""
    figures = {}
    for line in read_text(path).splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures[match.group(1)] = match.group(2)
    return figures


def folder_figures(folder):
    """Figures printed by a run folder's deck, its post script or its command."""
    folder = pathlib.Path(folder)
    logs = [folder / name for name in ("run.log", "post.log", "command.log") if (folder / name).is_file()]
    if not logs:
        raise DatasheetError(f"{folder}: no run.log or command.log")
    figures = {}
    for log in logs:
        figures.update((name, (value, log)) for name, value in read_figures(log).items())
    return figures


def figure(folder, name):
    figures = folder_figures(folder)
    if name not in figures:
        raise DatasheetError(f"{folder}: prints no {name}")
    text, log = figures[name]
    return number(text, f"{log}: {name}")


def parse_where(where):
    """Corner, changed conditions, sample and statistic of a place in values.csv."""
    match = WHERE.match(where)
    if not match:
        raise DatasheetError(f"cannot read the place {where!r}")
    corner, settings, sample, statistic, count = match.groups()
    changes = dict(setting.split("=", 1) for setting in settings.split())
    return corner, changes, int(sample) if sample else None, (statistic, int(count)) if statistic else None


def folder_name(point):
    return re.sub(r"[^\w.+-]", "_", point)


def run_folders(spec_folder, bench, where):
    """The run folders behind one place of values.csv."""
    bench_folder = pathlib.Path(spec_folder) / bench
    try:
        corner, changes, _, statistic = parse_where(where)
    except DatasheetError:
        raise DatasheetError(f"cannot read the place {where!r} of bench {bench}") from None
    if statistic:
        point = " ".join([corner] + [f"{key}={value}" for key, value in changes.items()])
        names = [folder_name(f"{point} sample {index}") for index in range(1, statistic[1] + 1)]
    else:
        names = [folder_name(where)]
    folders = [bench_folder / name for name in names]
    for folder in folders:
        if not folder.is_dir():
            raise DatasheetError(f"{folder}: no such run folder")
    return folders


def is_typical(where, own=()):
    """A tt place, where only the gain setting and the row's own conditions may differ from the corner."""
    corner, changes, sample, _ = parse_where(where)
    return corner == "tt" and sample is None and set(changes) <= {"gsel_level", *own}


def cell_label(cell):
    return CELL_LABELS.get(cell, cell)


def drawn_order(cells):
    """Drawn cells in the datasheet's order: the labelled ones first, then the others by name."""
    known = list(CELL_LABELS)
    return sorted(cells, key=lambda cell: (known.index(cell) if cell in known else len(known), cell))


def listing(words):
    words = list(words)
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"


def drawn_text(kind, cells):
    return f"{kind} {listing(cell_label(cell) for cell in drawn_order(cells))}"


def classify(folder, drawn):
    """The netlist that a run folder simulated: schematic, extracted or drawn cells, or model."""
    folder = pathlib.Path(folder)
    if (folder / "run.sp").is_file():
        extracted = set(EXTRACTED_LINE.findall(read_text(folder / "cells.spice")))
        unknown = sorted(extracted - set(drawn))
        if unknown:
            raise DatasheetError(f"{folder}/cells.spice: extracted cell {', '.join(unknown)} is drawn by no configuration read here")
        if extracted and "pirbb_core" not in extracted and SCHEMATIC_CORE.search(read_text(folder / "run.sp")):
            return f"schematic core with {drawn_text('extracted', extracted)}"
        return drawn_text("extracted", extracted) if extracted else "schematic"
    if (folder / "command.log").is_file():
        figures = read_figures(folder / "command.log")
        if "icarus_gain_db" in figures and "verilator_gain_db" in figures:
            return "model"
        command = read_text(folder / "command.log.cmd")
        layouts = {cell for cell in drawn if f"{cell}.gds" in command}
        if layouts:
            return drawn_text("drawn", layouts)
    raise DatasheetError(f"{folder}: cannot tell which netlist this run simulated")


def pick_worst(values, low=None, high=None):
    """Index of the value with the least margin to its limits (the first of equals)."""
    if low is None and high is None:
        raise ValueError("a row without limits has no worst value")

    def margin(value):
        margins = []
        if low is not None:
            margins.append(value - low)
        if high is not None:
            margins.append(high - value)
        return min(margins)

    return min(range(len(values)), key=lambda index: margin(values[index]))


def pick_least(values):
    return min(range(len(values)), key=lambda index: values[index])


def pick_greatest(values):
    return max(range(len(values)), key=lambda index: values[index])


def read_report(path):
    """Verdict, row statuses and checks of a report.json."""
    path = pathlib.Path(path)
    try:
        report = json.loads(read_text(path))
    except json.JSONDecodeError as problem:
        raise DatasheetError(f"{path}: {problem}") from None
    if "verdict" not in report or "checks" not in report:
        raise DatasheetError(f"{path}: no verdict or checks")
    statuses = {}
    spec = report["checks"].get("spec", {})
    for item in spec.get("items", []):
        statuses[item["name"]] = "met" if item["status"] == "pass" else "not met"

    # Stretch rows gate nothing, so signoff gives them as notes only.
    for note in spec.get("notes", []):
        match = re.match(r"stretch row (\w+), ([^:]+):", note)
        if match:
            statuses[match.group(1)] = "met" if match.group(2).startswith("met") else "not met"
    report["row_status"] = statuses
    return report


def read_pending(path):
    """Lines of the pending list as (key, reason)."""
    entries = []
    for number_of_line, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        key, _, reason = line.strip().partition(" ")
        if not reason:
            raise DatasheetError(f"{path}:{number_of_line}: no reason after {key}")
        entries.append((key, reason.strip()))
    return entries


def read_record(path, text_keys, number_keys):
    """A 'key = value' record with every key present and each number readable."""
    record = {}
    for number_of_line, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, equals, value = line.partition("=")
        if not equals or not key.strip():
            raise DatasheetError(f"{path}:{number_of_line}: not 'key = value': {line[:60]!r}")
        record[key.strip()] = value.strip()
    missing = [key for key in text_keys + number_keys if key not in record]
    if missing:
        raise DatasheetError(f"{path}: no {', '.join(missing)}")
    for key in number_keys:
        record[key] = number(record[key], f"{path}: {key}")
    return record


def read_columns(path, width):
    """Rows of numbers from a wrdata file, each exactly width wide and finite."""
    rows = []
    for number_of_line, line in enumerate(read_text(path).splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != width:
            raise DatasheetError(f"{path}:{number_of_line}: {len(words)} numbers, expected {width}")
        rows.append([number(word, f"{path}:{number_of_line}") for word in words])
    if len(rows) < 3:
        raise DatasheetError(f"{path}: {len(rows)} rows, too few for a plot")
    return rows
