"""pirbb device sizes from gm/ID tables"""

import argparse
import csv
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from gmid import TableError, Tables  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
CROSSING = "ff_hot_low"
SUPPLY = {"tt": 1.2, "ss_cold": 1.08, "ss_hot": 1.08, "ff_cold": 1.32, "ff_hot_low": 1.08}
CAP_SCALE = {"tt": 1.0, "ss_cold": 1.1, "ss_hot": 1.1, "ff_cold": 0.9, "ff_hot_low": 0.9}
RESISTOR_CORNER = {"tt": "typ", "ss_cold": "wcs", "ss_hot": "wcs", "ff_cold": "bcs", "ff_hot_low": "bcs"}
CMIM_F_PER_UM2 = 1.5e-15

# design choices
I_TAIL = 250e-6
I_OUT = 300e-6
I_REFERENCE = 10e-6
FIXED_LOAD_SHARE = 0.75
CMFB_DIODE_CURRENT = 25e-6
CMFB_DIODE_FINGERS = 4
# The stage-1 tail runs 5 to 12 percent above 250 uA at its drain level, so the
# CMFB half tails carry 30 uA and the error pair balances with the output near vcm.
CMFB_TAIL_CURRENT = 30e-6
# lengths drawn for loop gain, with the fingers of the shorter device kept so that
# the drain capacitances stay those of the zero placement budget
LOAD_LENGTH = 2.0
SINK_LENGTH = 3.0
# The tail mirror is drawn at 1000 um2 so that the I and Q tails, which share
# their reference, differ by about 0.35 percent sigma.
TAIL_LENGTH = 2.0
TAIL_FINGER = 5.0
CC = 1e-12
CLOAD = 1e-12
# output load beyond cload (CMFB and replica sense, drains of M6 and M7, feedback resistor
# bodies, wiring), 1.5 pF in all from the zero bench's current balance at tt
CL_EXTRA = 0.5e-12
# o1 load beside M6 and M8: drains of the pair and loads, wiring
C1_EXTRA = 0.12e-12
FEEDBACK_FRACTION = 0.2
FIT_RATIO = 4.0
UNIT_OHMS = 1000.0
# The feedback units' bodies are longer than the input unit's so that both gain
# settings sit near the middle of their windows despite the finite loop gain.
UNIT_WIDTH = 2.8
FEEDBACK_STRETCH = 0.017
# feedback switches: PMOS with the well on the summing node, gate at vss
SWITCH_LENGTH = 0.13
SWITCH_FINGER = 4.0
SWITCH_VSG = 0.65
SWITCH_OHMS = UNIT_OHMS / 10
# replica bias
OUTPUT_REPLICA_FINGERS = 16
STACK_FINGERS = 8
# M8 and M10 are shorter than M6, so the gate under Cc/4 buys more replica fingers
NULLING_LENGTH = 0.25
SINK_DENSITY = 0.4e-6
SINK_SPLIT = 4
AMPLIFIER_TAIL = 0.2e-6
LOOP_CAP = 2e-12
LOOP_ZERO_RATIO = 1.6


class SizingError(Exception):
    pass


def nulling_resistor(gm6, cl, cc):
    """Rz that puts the left-half-plane zero on the output pole."""
    return (1 + cl / cc) / gm6


def compensation_zero(rz, gm6, cc):
    """The zero of the Miller branch in rad/s."""
    return -1 / (cc * (rz - 1 / gm6))


def output_pole(gm6, cl):
    """The second-stage output pole in rad/s."""
    return -gm6 / cl


def least(named):
    """(name, value) of the smallest value; ties go to the first name in sorted order."""
    if not named:
        raise SizingError("nothing to compare")
    return min(sorted(named.items()), key=lambda item: item[1])


def greatest(named):
    if not named:
        raise SizingError("nothing to compare")
    return max(sorted(named.items()), key=lambda item: item[1])


def fingers_for(tables, kind, length, finger_um, current, gmid=None, density=None, corner="tt"):
    """Fingers for a current at a gm/ID target, or at a current density in A/um for a device deep in weak inversion."""
    if density is None:
        density = tables.curve(kind, corner, length).density_at_gmid(gmid)
    return max(1, round(current / (density * finger_um)))


def size_all(tables):
    """Every device of the core and the feedback network: {name: dict}."""
    devices = {}

    def add(name, cell, kind, length, finger_um, fingers, current, reason):
        devices[name] = {"cell": cell, "kind": kind, "l_um": length, "finger_um": finger_um, "ng": fingers,
                         "w_um": round(finger_um * fingers, 3), "current": current, "reason": reason}

    # input pair
    pair = fingers_for(tables, "nmos", 0.8, 4.0, I_TAIL / 2, 18)
    add("xm1", "pirbb_stage1", "nmos", 0.8, 4.0, pair, I_TAIL / 2, "gm/ID 18")
    add("xm2", "pirbb_stage1", "nmos", 0.8, 4.0, pair, I_TAIL / 2, "matches xm1")
    add("xm1r", "pirbb_stage1", "nmos", 0.8, 4.0, 1, I_TAIL / 16, "one input finger per input")

    # tail group
    reference = fingers_for(tables, "nmos", TAIL_LENGTH, TAIL_FINGER, I_REFERENCE, 18)
    for name, ratio, reason in (("xm5d", 1, "reference"), ("xm5c", 1, "reference cascode"),
                                ("xm5", I_TAIL / I_REFERENCE, "tail"), ("xm4b", I_TAIL / 2 * FIXED_LOAD_SHARE / 7.5 / I_REFERENCE, "load-bias leg")):
        count = reference * ratio
        if abs(count - round(count)) > 1e-9:
            raise SizingError(f"{name}: {count} reference fingers is no whole number")
        add(name, "pirbb_stage1", "nmos", TAIL_LENGTH, TAIL_FINGER, round(count), I_REFERENCE * ratio, reason)

    # fixed loads
    fixed = I_TAIL / 2 * FIXED_LOAD_SHARE
    load_reference = fingers_for(tables, "pmos", 1.0, 5.0, fixed / 7.5, 10)
    add("xm3d", "pirbb_stage1", "pmos", LOAD_LENGTH, 5.0, load_reference, fixed / 7.5, "load-bias diode")
    add("xm3p", "pirbb_stage1", "pmos", LOAD_LENGTH, 5.0, round(load_reference * 7.5), fixed, "fixed load")

    # CMFB loads copy the CMFB diode
    cmfb = I_TAIL / 2 * (1 - FIXED_LOAD_SHARE)
    add("xm4p", "pirbb_stage1", "pmos", 0.5, 2.0, round(CMFB_DIODE_FINGERS * cmfb / CMFB_DIODE_CURRENT), cmfb, "CMFB load")

    # output devices, the nearest multiple of the sink ratio
    ratio = round(I_OUT / I_REFERENCE)
    raw = fingers_for(tables, "pmos", 0.3, 5.0, I_OUT, 17)
    out = ratio * max(1, round(raw / ratio))
    add("xm6p", "pirbb_stage2", "pmos", 0.3, 5.0, out, I_OUT, "output device")
    finger_current = I_OUT / out

    # sinks
    sink = fingers_for(tables, "nmos", 1.0, 4.0, I_REFERENCE, 14)
    add("xm7d", "pirbb_stage2", "nmos", SINK_LENGTH, 4.0, sink, I_REFERENCE, "sink reference")
    add("xm7p", "pirbb_stage2", "nmos", SINK_LENGTH, 4.0, sink * ratio, I_OUT, "sink")

    # output-stage replica, M6 and M7 fingers at their own densities
    replica = OUTPUT_REPLICA_FINGERS
    add("xm6r", "pirbb_stage2", "pmos", 0.3, 5.0, replica, finger_current * replica, "output-device replica")
    add("xm7r", "pirbb_stage2", "nmos", SINK_LENGTH, 4.0, replica * ratio // out, finger_current * replica, "sink replica")

    # replica stack, M11 at the output devices' density
    stack_current = finger_current * STACK_FINGERS
    add("xm11", "pirbb_rzbias", "pmos", 0.3, 5.0, STACK_FINGERS, stack_current, "output-device copy for vb")
    nine = max(1, round(stack_current / (SINK_DENSITY * 5.0)))
    add("xm9", "pirbb_rzbias", "nmos", 0.3, 5.0, nine, stack_current, "stack sink")
    add("xm9d", "pirbb_rzbias", "nmos", 0.3, 5.0, max(1, nine // SINK_SPLIT), stack_current / SINK_SPLIT, "stack sink diode")

    # nulling resistor: the most M10 fingers that keep M8's gate under Cc/4 at every corner
    target = nulling_resistor(gm6_at(tables, devices, "tt"), CLOAD + CL_EXTRA, CC)
    chosen = None
    for fingers in range(1, STACK_FINGERS * 2):
        add("xm10", "pirbb_rzbias", "pmos", NULLING_LENGTH, 5.0, fingers, stack_current, "nulling-resistor replica")
        eight = max(1, round(finger_ohms(tables, devices, "tt") / target))
        if not all(m8_gate(tables, devices, corner, eight) <= quarter_cc(corner) for corner in CORNERS):
            break
        chosen = (fingers, eight)
    if chosen is None:
        raise SizingError("no M10 leaves M8's gate capacitance under Cc/4")
    add("xm10", "pirbb_rzbias", "pmos", NULLING_LENGTH, 5.0, chosen[0], stack_current, "nulling-resistor replica")
    add("xm8p", "pirbb_stage2", "pmos", NULLING_LENGTH, 5.0, chosen[1], 0.0, "nulling resistor")

    # replica loop amplifier
    bias = fingers_for(tables, "nmos", 1.0, 4.0, I_REFERENCE, density=0.5e-6)
    add("xmbd", "pirbb_rzbias", "nmos", 1.0, 4.0, bias, I_REFERENCE, "amplifier bias diode")
    tail_um = round(4.0 * bias * AMPLIFIER_TAIL / I_REFERENCE, 2)
    add("xmt", "pirbb_rzbias", "nmos", 1.0, tail_um, 1, AMPLIFIER_TAIL, "amplifier tail")
    add("xma", "pirbb_rzbias", "nmos", 1.0, 2.0, 1, AMPLIFIER_TAIL / 2, "amplifier pair")
    add("xmla", "pirbb_rzbias", "pmos", 1.0, 2.0, 1, AMPLIFIER_TAIL / 2, "amplifier load")
    drive = stack_current / SINK_SPLIT
    add("xmh", "pirbb_rzbias", "pmos", 0.5, 5.0, fingers_for(tables, "pmos", 0.5, 5.0, drive, density=0.25e-6), drive,
        "sink drive")

    # bias: NMOS reference deep in weak inversion so vbn stays low, PMOS mirrors at the vdss floor
    nmos_reference = fingers_for(tables, "nmos", 2.0, 5.0, I_REFERENCE, density=0.125e-6)
    add("xmn1", "pirbb_bias", "nmos", 2.0, 5.0, nmos_reference, I_REFERENCE, "NMOS reference")
    add("xmn2", "pirbb_bias", "nmos", 2.0, 5.0, nmos_reference // 2, I_REFERENCE, "stacked diode, half the reference")
    pmos_reference = fingers_for(tables, "pmos", 1.0, 6.0, I_REFERENCE, density=0.105e-6)
    add("xmp1", "pirbb_bias", "pmos", 1.0, 6.0, pmos_reference, I_REFERENCE, "PMOS reference and output mirrors")
    add("xmp2", "pirbb_bias", "pmos", 0.5, 6.0, pmos_reference, I_REFERENCE, "short PMOS cascodes")

    # CMFB: tail mirror, error pair at the load's inversion, diode loads given by the stage-1 CMFB loads
    cm_reference = fingers_for(tables, "nmos", 2.0, 4.0, I_REFERENCE, 14)
    add("xm5d_cm", "pirbb_cmfb", "nmos", 2.0, 4.0, cm_reference, I_REFERENCE, "CMFB tail reference")
    add("xm5p_cm", "pirbb_cmfb", "nmos", 2.0, 4.0, round(cm_reference * CMFB_TAIL_CURRENT / I_REFERENCE), CMFB_TAIL_CURRENT, "half tail")
    error = fingers_for(tables, "nmos", 0.5, 5.0, CMFB_DIODE_CURRENT, 17)
    add("xm1_cm", "pirbb_cmfb", "nmos", 0.5, 5.0, error, CMFB_DIODE_CURRENT, "error pair")
    density = CMFB_DIODE_CURRENT / (error * 5.0)
    add("xm6_cm", "pirbb_cmfb", "nmos", 0.5, 4.0, fingers_for(tables, "nmos", 0.5, 4.0, I_REFERENCE, density=density), I_REFERENCE,
        "reference drain keeper at the pair's density")
    diode = fingers_for(tables, "pmos", 0.5, 2.0, CMFB_DIODE_CURRENT, 9)
    if diode != CMFB_DIODE_FINGERS:
        raise SizingError(f"the CMFB diode came out at {diode} fingers, and the stage-1 CMFB loads assume {CMFB_DIODE_FINGERS}")
    add("xm3_cm", "pirbb_cmfb", "pmos", 0.5, 2.0, diode, CMFB_DIODE_CURRENT, "CMFB diode")

    # feedback switches in the ratio 8:2:1, so that S4 and S8 have four and eight times Sin's resistance
    switch = switch_fingers(tables)
    add("xsinp", "pirbb_fbnet", "pmos", SWITCH_LENGTH, SWITCH_FINGER, switch, 0.0, "input switch")
    add("xs4p", "pirbb_fbnet", "pmos", SWITCH_LENGTH, SWITCH_FINGER, switch // 4, 0.0, "12 dB switch")
    add("xs8p", "pirbb_fbnet", "pmos", SWITCH_LENGTH, SWITCH_FINGER, switch // 8, 0.0, "18 dB switch")

    # gsel buffer and skewed drivers, logic sizes
    for name, kind, length, finger, reason in (
            ("xi1p", "pmos", 0.5, 0.5, "pin inverter, long to limit its current at 0.3 and 0.7 vdd"),
            ("xi1n", "nmos", 0.5, 0.5, "pin inverter"),
            ("xi2p", "pmos", 0.13, 1.0, "second inverter"),
            ("xi2n", "nmos", 0.13, 0.5, "second inverter"),
            ("xd4p", "pmos", 2.0, 0.15, "weak pull-up, slow turn-off"),
            ("xd4n", "nmos", 0.13, 1.0, "strong pull-down, fast turn-on")):
        add(name, "pirbb_fbnet", kind, length, finger, 1, 0.0, reason)
    return devices


def switch_fingers(tables, corner="ss_cold"):
    """Fingers of Sin, the multiple of 8 nearest SWITCH_OHMS at ss_cold with its well on its source."""
    triode = tables.curve("pmos", corner, SWITCH_LENGTH, "lin")
    per_finger = triode.at_vgs(SWITCH_VSG, "id") / 0.005 * SWITCH_FINGER
    return 8 * max(1, round(1 / (SWITCH_OHMS * per_finger) / 8))


def switch_ohms(tables, corner, fingers):
    """On-resistance of a switch of that many fingers with its terminals at the common mode."""
    triode = tables.curve("pmos", corner, SWITCH_LENGTH, "lin")
    return 1 / (triode.at_vgs(SWITCH_VSG, "id") / 0.005 * SWITCH_FINGER * fingers)


# resistor targets: (cell, instance, ohms, width um, bends, rounding um, reason)
RESISTORS = (
    ("pirbb_stage2", "xrcmp", 85e3, 0.5, 7, 1.0, "replica sense of the output common mode"),
    ("pirbb_stage2", "xrwp", 85e3, 0.5, 7, 1.0, "well feed of M8 from vgz"),
    ("pirbb_rzbias", "xrw10", 85e3, 0.5, 7, 1.0, "well feed of M10 from vgz"),
    ("pirbb_fbnet", "xrinp", UNIT_OHMS, UNIT_WIDTH, 0, 0.1, "input unit"),
    ("pirbb_stage1", "xrshift", 25e3, 0.5, 0, 1.0, "0.25 V cascode shift at 10 uA"),
    ("pirbb_bias", "xrp", 18.5e3, 0.5, 0, 1.0, "0.185 V puts the PMOS reference just above its vdss"),
    ("pirbb_cmfb", "xrsp", 170e3, 0.5, 7, 1.0, "CMFB sense, light beside the 9 kOhm feedback network at 18 dB"),
    ("pirbb_cmfb", "xrdeg", 2.4e3, 1.0, 0, 1.0, "error-pair degeneration"),
)
# capacitor targets: (cell, instance, farads, reason)
CAPACITORS = (
    ("pirbb_stage2", "xccp", CC, "Miller capacitor"),
    ("pirbb_rzbias", "xchl", LOOP_CAP / 2, "half the replica loop capacitor"),
    ("pirbb_cmfb", "xcsp", 75e-15, "sense bypass"),
)
CMIM_F_PER_UM = 40e-18


def passives(tables):
    """Length of each rppd for its target at typ, and the side of each square cap_cmim."""
    found = {}
    for cell, name, ohms, width, bends, step, reason in RESISTORS:
        length = round(tables.resistor_length("typ", ohms, width, bends) / step) * step
        found[name] = {"cell": cell, "kind": "rppd", "w_um": width, "l_um": round(length, 3), "b": bends, "target": ohms,
                       "reason": reason, "ohms": {corner: tables.resistor_ohms(corner, length, width, bends) for corner in ("typ", "wcs", "bcs")}}
    # the feedback units stretch the input unit's body
    unit = found["xrinp"]
    length = round(unit["l_um"] * (1 + FEEDBACK_STRETCH), 2)
    found["xrf1p"] = {"cell": "pirbb_fbnet", "kind": "rppd", "w_um": unit["w_um"], "l_um": length, "b": 0,
                      "target": UNIT_OHMS * (1 + FEEDBACK_STRETCH), "reason": "feedback unit",
                      "ohms": {corner: tables.resistor_ohms(corner, length, unit["w_um"], 0) for corner in ("typ", "wcs", "bcs")}}
    # the replica loop's zero sits a little above its crossover
    zero_ohms = 1 / (2 * math.pi * LOOP_ZERO_RATIO * loop_crossover(tables) * LOOP_CAP)
    length = round(tables.resistor_length("typ", zero_ohms, 0.5, 0))
    found["xrz"] = {"cell": "pirbb_rzbias", "kind": "rppd", "w_um": 0.5, "l_um": float(length), "b": 0, "target": zero_ohms,
                    "reason": "replica loop zero",
                    "ohms": {corner: tables.resistor_ohms(corner, length, 0.5, 0) for corner in ("typ", "wcs", "bcs")}}
    for cell, name, farads, reason in CAPACITORS:
        # area and edge capacitance of a square plate: side^2 Ca + 4 side Cp = C
        area, edge = CMIM_F_PER_UM2, CMIM_F_PER_UM
        side = (-4 * edge + math.sqrt(16 * edge * edge + 4 * area * farads)) / (2 * area)
        found[name] = {"cell": cell, "kind": "cap_cmim", "w_um": round(side, 1), "l_um": round(side, 1), "b": 0, "target": farads,
                       "reason": reason}
    return found


def gm6_at(tables, devices, corner):
    device = devices["xm6p"]
    density = device["current"] / device["w_um"]
    curve = tables.curve("pmos", corner, device["l_um"])
    return curve.at_density(density, "gm") * device["w_um"]


def vsg10_at(tables, devices, corner):
    """VSG of M10, whose well sits at its gate."""
    device = devices["xm10"]
    return tables.curve("pmos", corner, device["l_um"], "satgw").at_density(device["current"] / device["w_um"], "vgs")


def finger_ohms(tables, devices, corner):
    """Resistance of one M8 finger at VDS = 0, with the replica's VSG and the well on the gate."""
    device = devices["xm10"]
    triode = tables.curve("pmos", corner, device["l_um"], "lingw")
    conductance = triode.at_vgs(vsg10_at(tables, devices, corner), "id") / 0.005 * device["finger_um"]
    return 1 / conductance


def quarter_cc(corner):
    """A quarter of the Miller capacitor at the cap_cmim corner that goes with a process corner."""
    return CC * CAP_SCALE[corner] / 4


def m8_gate(tables, devices, corner, fingers):
    """Gate capacitance of one M8 with its well on vgz."""
    triode = tables.curve("pmos", corner, devices["xm10"]["l_um"], "lingw")
    return triode.at_vgs(vsg10_at(tables, devices, corner), "cgg") * fingers * devices["xm10"]["finger_um"]


def loop_crossover(tables, corner="tt"):
    """Crossover of the replica loop in Hz: pair gm over the loop cap, times the replica stage gain.

    The sink's gm over M11's gm is about one, since both carry the stack current in weak inversion."""
    devices = size_all(tables)
    pair, six, seven = devices["xma"], devices["xm6r"], devices["xm7r"]
    gm_pair = tables.curve("nmos", corner, pair["l_um"]).at_density(pair["current"] / pair["w_um"], "gm") * pair["w_um"]
    curve6 = tables.curve("pmos", corner, six["l_um"])
    curve7 = tables.curve("nmos", corner, seven["l_um"])
    density6, density7 = six["current"] / six["w_um"], seven["current"] / seven["w_um"]
    gain = curve6.at_density(density6, "gm") * six["w_um"] / (
        curve6.at_density(density6, "gds") * six["w_um"] + curve7.at_density(density7, "gds") * seven["w_um"])
    return gm_pair * gain / (2 * math.pi * LOOP_CAP)


def nulling_table(tables, devices, corners=CORNERS):
    """Rz gm6 / (1 + CL/Cc) at each corner, with M8's gate capacitance."""
    rows = {}
    for corner in corners:
        fingers = devices["xm8p"]["ng"]
        rz = finger_ohms(tables, devices, corner) / fingers
        gm6 = gm6_at(tables, devices, corner)
        scale = CAP_SCALE[corner]
        cc, cl = CC * scale, CLOAD + CL_EXTRA * scale
        cgg8 = m8_gate(tables, devices, corner, devices["xm8p"]["ng"])
        six = devices["xm6p"]
        cgg6 = tables.curve("pmos", corner, six["l_um"]).at_density(six["current"] / six["w_um"], "cgg") * six["w_um"]
        c1 = cgg6 + cgg8 + C1_EXTRA
        pair = devices["xm1"]
        gm1 = tables.curve("nmos", corner, pair["l_um"]).at_density(pair["current"] / pair["w_um"], "gm") * pair["w_um"]
        crossover = FEEDBACK_FRACTION * gm1 / cc
        rows[corner] = {"rz": rz, "gm6": gm6, "ratio": rz * gm6 / (1 + cl / cc), "cgg8": cgg8, "c1": c1,
                        "p3": 1 / (rz * c1), "crossover": crossover}
    return rows


def replica_margin(tables, devices, corner):
    """vdd - VSG11 - VSG10 - vdss9: the room that M9 keeps, with M10's well on vgz."""
    eleven, nine = devices["xm11"], devices["xm9"]
    vsg11 = tables.curve("pmos", corner, eleven["l_um"]).at_density(eleven["current"] / eleven["w_um"], "vgs")
    vdss9 = tables.curve("nmos", corner, nine["l_um"]).at_density(nine["current"] / nine["w_um"], "vdss")
    return SUPPLY[corner] - vsg11 - vsg10_at(tables, devices, corner) - vdss9


def load_margins(tables, devices, corner):
    """VSG6 - vdss of each stage-1 load: the loads' drains sit one VSG6 below the supply."""
    six = devices["xm6p"]
    vsg6 = tables.curve("pmos", corner, six["l_um"]).at_density(six["current"] / six["w_um"], "vgs")
    margins = {}
    for name in ("xm3p", "xm4p"):
        load = devices[name]
        vdss = tables.curve("pmos", corner, load["l_um"]).at_density(load["current"] / load["w_um"], "vdss")
        margins[name] = vsg6 - vdss
    return margins


def report(tables, out):
    print("sizing pirbb from", tables.folder)
    devices = size_all(tables)
    print(f"{'device':8} {'cell':14} {'kind':5} {'L um':>5} {'W um':>7} {'ng':>4} {'I uA':>7}  reason")
    for name, device in devices.items():
        print(f"{name:8} {device['cell']:14} {device['kind']:5} {device['l_um']:5.2f} {device['w_um']:7.2f} {device['ng']:4d} "
              f"{device['current'] * 1e6:7.2f}  {device['reason']}")
    parts = passives(tables)
    for name, part in parts.items():
        if part["kind"] == "rppd":
            print(f"{name:8} {part['cell']:14} rppd  w={part['w_um']:g} l={part['l_um']:g} b={part['b']}: "
                  + ", ".join(f"{value / 1e3:.3g} kOhm at {corner}" for corner, value in part["ohms"].items()) + f"  {part['reason']}")
        else:
            print(f"{name:8} {part['cell']:14} cap_cmim {part['w_um']:g} um square for {part['target'] * 1e15:.0f} fF  {part['reason']}")

    print("\nnulling resistor against the output pole")
    rows = nulling_table(tables, devices)
    print(f"{'corner':8} {'Rz Ohm':>7} {'gm6 mS':>7} {'ratio':>6} {'cgg8 fF':>8} {'C1 fF':>6} {'p3/fc':>6}")
    for corner, row in rows.items():
        print(f"{corner:8} {row['rz']:7.0f} {row['gm6'] * 1e3:7.2f} {row['ratio']:6.3f} {row['cgg8'] * 1e15:8.0f} "
              f"{row['c1'] * 1e15:6.0f} {row['p3'] / row['crossover']:6.2f}")
    ratios = {corner: row["ratio"] for corner, row in rows.items()}
    low, high = least(ratios), greatest(ratios)
    print(f"ratio drift {low[1]:.3f} at {low[0]} to {high[1]:.3f} at {high[0]}, {(high[1] / low[1] - 1) * 100:.1f} percent")

    print("\nM8 at the extremes")
    eight = devices["xm8p"]
    fits = {}
    for corner in ("ss_cold", "ff_cold"):
        row = rows[corner]
        print(f"{corner}: W8 = {eight['w_um']:g} um, L8 = {eight['l_um']:g} um, cgg8 = {row['cgg8'] * 1e15:.0f} fF, "
              f"p3 = {row['p3'] / 2 / math.pi / 1e6:.0f} MHz, fc = {row['crossover'] / 2 / math.pi / 1e6:.0f} MHz")
        fits[corner] = row["p3"] / row["crossover"]
    worst = least(fits)
    print(f"least p3/fc {worst[1]:.2f} at {worst[0]} (at least {FIT_RATIO:g})")

    print(f"\nreplica loop crossover {loop_crossover(tables) / 1e6:.1f} MHz at tt, zero resistor {parts['xrz']['target'] / 1e3:.1f} kOhm")

    print("\nreplica headroom estimate")
    replica = {corner: replica_margin(tables, devices, corner) for corner in (*CORNERS, CROSSING)}
    for corner, value in replica.items():
        print(f"{corner}: {value * 1e3:.0f} mV")

    print("\ninput switch Sin against the 1 kOhm unit, terminals at 0.65 V")
    fingers = devices["xsinp"]["ng"]
    print(", ".join(f"{corner} {switch_ohms(tables, corner, fingers):.0f} Ohm" for corner in (*CORNERS, CROSSING)))

    print("\nstage-1 load saturation against VSG6")
    loads = {}
    for corner in (*CORNERS, CROSSING):
        margins = load_margins(tables, devices, corner)
        loads[corner] = least(margins)[1]
        print(f"{corner}: " + ", ".join(f"{name} {value * 1e3:.0f} mV" for name, value in margins.items()))
    worst_load = least(loads)
    print(f"least load margin {worst_load[1] * 1e3:.0f} mV at {worst_load[0]}")

    out = pathlib.Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    with out.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("device", "cell", "kind", "l_um", "w_um", "ng"))
        for name, device in devices.items():
            writer.writerow((name, device["cell"], device["kind"], device["l_um"], device["w_um"], device["ng"]))
        for name, part in parts.items():
            writer.writerow((name, part["cell"], part["kind"], part["l_um"], part["w_um"], part["b"]))
    print(f"\nwrote {out}")
    return {"devices": devices, "fit": worst, "replica": replica, "loads": worst_load}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", default="build/sizing/tables")
    parser.add_argument("--out", default="build/sizing/sizes.csv")
    arguments = parser.parse_args(argv)
    try:
        result = report(Tables(arguments.tables), arguments.out)
    except (TableError, SizingError) as problem:
        print(f"size_pirbb: {problem}", file=sys.stderr)
        return 2
    if result["fit"][1] < FIT_RATIO:
        print(f"size_pirbb: p3 is only {result['fit'][1]:.2f} times fc at {result['fit'][0]}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
