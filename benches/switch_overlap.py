"""Time during which both gain switches conduct at each gsel edge"""

import argparse
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from rowfile import read_rows  # noqa: E402

# a switch counts as conducting while its gate is below this share of the supply
CONDUCTING_SHARE = 0.1


class OverlapError(Exception):
    pass


def read_record(path):
    """time, gsel, g4 and g8 from wrdata's pairs of columns."""
    rows = read_rows(path, OverlapError, 6, least=100)
    time = rows[:, 0]
    for column in (2, 4):
        if not np.allclose(rows[:, column], time):
            raise OverlapError(f"{path}: the columns do not share one time axis")
    if np.any(np.diff(time) <= 0):
        raise OverlapError(f"{path}: time does not rise")
    return time, rows[:, 1], rows[:, 3], rows[:, 5]


def first_crossing(time, signal, level, falling):
    """Time at which signal first passes level in the given sense, interpolated."""
    beyond = signal < level if falling else signal > level
    hits = np.nonzero(beyond)[0]
    if len(hits) == 0:
        return None
    index = hits[0]
    if index == 0:
        return time[0]
    before, after = signal[index - 1], signal[index]
    share = (level - before) / (after - before)
    return time[index - 1] + share * (time[index] - time[index - 1])


def edge_overlap(time, select, gate4, gate8, start, stop):
    """Overlap in s at the gsel edge that starts at start: the outgoing gate's rise less the incoming one's fall."""
    before = time < start
    window = (time >= start) & (time < stop)
    if not before.any() or not window.any():
        raise OverlapError(f"the record does not cover the edge at {start * 1e9:.1f} ns")
    up = select[before][-1] < select[window][-1]
    level = CONDUCTING_SHARE * max(np.max(select), 1e-9)
    incoming, outgoing = (gate8, gate4) if up else (gate4, gate8)
    if not (outgoing[before][-1] < level and incoming[before][-1] > level):
        raise OverlapError(f"the switch gates do not match gsel before the edge at {start * 1e9:.1f} ns")
    turned_on = first_crossing(time[window], incoming[window], level, falling=True)
    turned_off = first_crossing(time[window], outgoing[window], level, falling=False)
    if turned_on is None or turned_off is None:
        raise OverlapError(f"a switch gate does not cross {level:.3f} V after the edge at {start * 1e9:.1f} ns")
    return up, turned_off - turned_on


def measure(path, edges):
    """Overlap of every edge, each judged up to the next edge or the end of the record."""
    time, select, gate4, gate8 = read_record(path)
    results = []
    for number, start in enumerate(edges):
        stop = edges[number + 1] if number + 1 < len(edges) else time[-1] + 1.0
        results.append(edge_overlap(time, select, gate4, gate8, start, stop))
    return results, min(overlap for _, overlap in results)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--record", default="switch_overlap.txt")
    parser.add_argument("--edges-ns", required=True, help="start of each gsel edge, comma separated")
    arguments = parser.parse_args(argv)
    try:
        edges = [float(word) * 1e-9 for word in arguments.edges_ns.split(",")]
        results, least = measure(pathlib.Path(arguments.folder) / arguments.record, edges)
    except (OverlapError, ValueError) as problem:
        print(f"switch_overlap: {problem}", file=sys.stderr)
        return 2
    for number, (up, overlap) in enumerate(results):
        print(f"switch_overlap: edge {number} ({'up' if up else 'down'}) overlap {overlap * 1e9:.3f} ns")
    print(f"overlap_ns = {least * 1e9:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
