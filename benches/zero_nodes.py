"""Zero placement of the Miller branch from node voltages alone"""

import argparse
import math
import os
import pathlib
import sys

import numpy as np

import rowfile

# The branch is Rz from o1 to the zero node and Cc from there to the output. The
# zero node's KCL over Cc,
#   (vz - v1) / (Rz Cc) + s (Cp/Cc) vz = s (vo - vz),
# gives Rz Cc with the node's own capacitance Cp, and the output node's KCL,
#   gm6 v1 + G vo + s CL vo + s Cc (vo - vz) = i,
# gives gm6 and CL + Cc. One run drives the inputs (i = 0) and one injects
# i = 1 A into the output, and both fits take every point of both runs, so
#   Rz gm6 / (1 + CL/Cc) = (Rz Cc) gm6 / (CL + Cc)
# needs no device value.


class ZeroError(Exception):
    pass


def read_nodes(path):
    """Frequency and the complex o1, zero-node and output voltages of a wrdata file."""
    table = rowfile.read_rows(path, ZeroError, 9, least=2)
    frequency = table[:, 0]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ZeroError(f"{path}: the frequencies do not rise from above zero")
    for column in (3, 6):
        if not np.allclose(table[:, column], frequency):
            raise ZeroError(f"{path}: the vectors do not share their frequencies")
    o1, zero_node, out = (table[:, column] + 1j * table[:, column + 1] for column in (1, 4, 7))
    if np.any(np.abs(out - zero_node) == 0):
        raise ZeroError(f"{path}: no signal across the Miller capacitor")
    return frequency, o1, zero_node, out


def placement(drive, inject):
    """Rz gm6 / (1 + CL/Cc) and its parts from the driven and the injected run."""
    branch_rows, branch_targets, node_rows, node_targets = [], [], [], []
    for (frequency, o1, zero_node, out), current in ((drive, 0.0), (inject, 1.0)):
        s = 2j * math.pi * frequency
        columns = np.column_stack([zero_node - o1, s * zero_node])
        right = s * (out - zero_node)
        branch_rows += [columns.real, columns.imag]
        branch_targets += [right.real, right.imag]
        columns = np.column_stack([o1, out, s * out, s * (out - zero_node)])
        right = np.full(len(s), current, dtype=complex)
        node_rows += [columns.real, columns.imag]
        node_targets += [right.real, right.imag]
    (inverse_rz_cc, cp_per_cc), *_ = np.linalg.lstsq(np.vstack(branch_rows), np.concatenate(branch_targets), rcond=None)
    (gm6, conductance, load, miller), *_ = np.linalg.lstsq(np.vstack(node_rows), np.concatenate(node_targets), rcond=None)
    if inverse_rz_cc <= 0:
        raise ZeroError("the Miller branch reads no positive Rz Cc")
    if gm6 <= 0 or load + miller <= 0:
        raise ZeroError(f"the output node gives gm6 = {gm6:.4g} S and CL + Cc = {load + miller:.4g} F, which no stage has")
    return {"zero_ratio": gm6 / (inverse_rz_cc * (load + miller)), "rz_cc_ps": 1e12 / inverse_rz_cc,
            "cp_per_cc": cp_per_cc, "gm6_ms": gm6 * 1e3, "c_out_ff": (load + miller) * 1e15}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    arguments = parser.parse_args(argv)
    folder = pathlib.Path(arguments.folder)
    try:
        figures = placement(read_nodes(folder / "zero_drive.txt"), read_nodes(folder / "zero_inject.txt"))
    except ZeroError as problem:
        print(f"zero_nodes: {problem}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
