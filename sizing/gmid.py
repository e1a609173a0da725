"""gm/ID look-ups on the simulated device tables"""

import csv
import math
import pathlib

import numpy as np

COLUMNS = ("length_um", "region", "vgs", "vds", "id", "gm", "gds", "vdss", "cgg", "vth")
# sat and lin have the bulk on the source, satgw and lingw have it on the gate
REGIONS = ("sat", "lin", "satgw", "lingw")
TABLE_WIDTH_UM = 10.0


class TableError(Exception):
    pass


class Curve:
    """One device at one length, corner and drain voltage: quantities against VGS, per um of width."""

    def __init__(self, rows, label):
        self.label = label
        data = np.array(rows)
        order = np.argsort(data[:, 0])
        data = data[order]
        self.vgs = data[:, 0]
        self.vds = data[0, 1]
        self.id = data[:, 2] / TABLE_WIDTH_UM
        self.gm = data[:, 3] / TABLE_WIDTH_UM
        self.gds = data[:, 4] / TABLE_WIDTH_UM
        self.vdss = data[:, 5]
        self.cgg = data[:, 6] / TABLE_WIDTH_UM
        if np.any(np.diff(self.vgs) <= 0) or np.any(np.diff(self.id) <= 0):
            raise TableError(f"{label}: current does not rise with VGS")

    def at_density(self, density, quantity):
        """A quantity (per um where it scales with width) at a current density in A/um."""
        if not self.id[0] <= density <= self.id[-1]:
            raise TableError(f"{self.label}: {density * 1e6:.4g} uA/um lies outside the table")
        return float(np.interp(math.log(density), np.log(self.id), getattr(self, quantity)))

    def density_at_gmid(self, gmid):
        """The current density at which gm/ID falls to gmid, above the subthreshold plateau."""
        ratio = self.gm / self.id
        peak = int(np.argmax(ratio))
        falling = ratio[peak:]
        if not falling[-1] <= gmid <= falling[0]:
            raise TableError(f"{self.label}: gm/ID {gmid} is outside {falling[-1]:.3g} to {falling[0]:.3g}")
        # gm/ID falls monotonically from the peak, so interpolate on the reversed arrays
        return float(math.exp(np.interp(gmid, falling[::-1], np.log(self.id[peak:])[::-1])))

    def at_vgs(self, vgs, quantity):
        if not self.vgs[0] <= vgs <= self.vgs[-1]:
            raise TableError(f"{self.label}: VGS {vgs:.3f} V lies outside the table")
        return float(np.interp(vgs, self.vgs, getattr(self, quantity)))


class Tables:
    """Every table of one folder, read on demand."""

    def __init__(self, folder):
        self.folder = pathlib.Path(folder)
        self._curves = {}
        self._resistors = None

    def curve(self, kind, corner, length_um, region="sat"):
        key = (kind, corner)
        if key not in self._curves:
            self._curves[key] = self._read(kind, corner)
        found = self._curves[key].get((round(length_um, 4), region))
        if found is None:
            raise TableError(f"{kind} at {corner} has no {region} curve for L = {length_um} um")
        return found

    def _read(self, kind, corner):
        path = self.folder / f"{kind}_{corner}.csv"
        if not path.is_file():
            raise TableError(f"{path}: no such table (run make tables)")
        groups = {}
        with path.open(newline="") as handle:
            reader = csv.reader(handle)
            header = next(reader, None)
            if tuple(header or ()) != COLUMNS:
                raise TableError(f"{path}: the header is not {','.join(COLUMNS)}")
            for number, row in enumerate(reader, 2):
                if len(row) != len(COLUMNS):
                    raise TableError(f"{path}:{number}: {len(row)} fields, expected {len(COLUMNS)}")
                try:
                    length = round(float(row[0]), 4)
                    values = [float(word) for word in row[2:]]
                except ValueError:
                    raise TableError(f"{path}:{number}: a field is not a number") from None
                if row[1] not in REGIONS or not all(map(math.isfinite, values)):
                    raise TableError(f"{path}:{number}: bad region or value")
                groups.setdefault((length, row[1]), []).append(values)
        if not groups:
            raise TableError(f"{path}: no rows")
        return {key: Curve(rows, f"{kind} L={key[0]} {key[1]} at {corner}") for key, rows in groups.items()}

    def _resistor_points(self, corner, width_um, bends):
        if self._resistors is None:
            path = self.folder / "rppd.csv"
            if not path.is_file():
                raise TableError(f"{path}: no such table (run make tables)")
            table = {}
            with path.open(newline="") as handle:
                for number, row in enumerate(csv.DictReader(handle), 2):
                    try:
                        key = (row["corner"], float(row["width_um"]), int(row["bends"]))
                        point = (float(row["length_um"]), float(row["ohms"]))
                    except (KeyError, TypeError, ValueError):
                        raise TableError(f"{path}:{number}: not corner, width, bends, length, ohms") from None
                    if not all(map(math.isfinite, point)) or point[1] <= 0:
                        raise TableError(f"{path}:{number}: bad value")
                    table.setdefault(key, []).append(point)
            self._resistors = {key: sorted(points) for key, points in table.items()}
        points = self._resistors.get((corner, float(width_um), int(bends)))
        if not points or len(points) < 2:
            raise TableError(f"rppd table has no {width_um} um, {bends}-bend shape at {corner}")
        return points

    def resistor_ohms(self, corner, length_um, width_um=2.0, bends=0):
        """Resistance of an rppd at a resistor corner (typ, wcs, bcs)."""
        lengths, ohms = zip(*self._resistor_points(corner, width_um, bends))
        if not lengths[0] <= length_um <= lengths[-1]:
            raise TableError(f"rppd length {length_um} um lies outside the table")
        return float(np.interp(length_um, lengths, ohms))

    def resistor_length(self, corner, ohms, width_um=2.0, bends=0):
        """The length that gives a resistance, from the same table."""
        lengths, values = zip(*self._resistor_points(corner, width_um, bends))
        if not values[0] <= ohms <= values[-1]:
            raise TableError(f"{ohms:.4g} Ohm lies outside the rppd table for {width_um} um")
        return float(np.interp(ohms, values, lengths))
