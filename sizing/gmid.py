"""gm/ID table lookup"""

import bisect
from pathlib import Path

COLUMNS = ["vgs", "id_per_um", "gm", "gds", "cgg"]


class TableError(Exception):
    """A gm/ID table that is missing or cannot be read."""


class Table:
    """One device's gate sweep at fixed drain voltage, with lookups by current density."""

    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise TableError(f"gm/ID table {path} is missing: run 'make tables' first")
        lines = path.read_text().splitlines()
        if not lines or lines[0].split("#")[0].strip().split(",") != COLUMNS:
            raise TableError(f"{path}:1: header is not {','.join(COLUMNS)}")
        self.path = path
        self.rows = []
        for number, line in enumerate(lines[1:], 2):
            fields = line.split(",")
            try:
                values = [float(f) for f in fields]
            except ValueError:
                raise TableError(f"{path}:{number}: not a number in '{line}'") from None
            if len(values) != len(COLUMNS):
                raise TableError(f"{path}:{number}: expected {len(COLUMNS)} columns, found {len(values)}")
            self.rows.append(dict(zip(COLUMNS, values)))
        if len(self.rows) < 2:
            raise TableError(f"{path}: fewer than two points")
        densities = [row["id_per_um"] for row in self.rows]
        if any(b <= a for a, b in zip(densities, densities[1:])):
            raise TableError(f"{path}: current density does not rise with the gate voltage")
        self.width = self._width(lines[0])

    @staticmethod
    def _width(header):
        # The header's comment gives the swept width, which scales gm, gds and cgg
        for word in header.replace(",", " ").split():
            if word.startswith("W="):
                return float(word[2:])
        return 1.0

    def at_density(self, id_per_um):
        """Interpolate the operating point at a drain current per micron of width."""
        densities = [row["id_per_um"] for row in self.rows]
        if not densities[0] <= id_per_um <= densities[-1]:
            raise TableError(f"{self.path}: {id_per_um:.3e} A/um lies outside the table")
        upper = max(1, bisect.bisect_left(densities, id_per_um))
        low, high = self.rows[upper - 1], self.rows[upper]
        share = (id_per_um - low["id_per_um"]) / (high["id_per_um"] - low["id_per_um"])
        point = {key: low[key] + share * (high[key] - low[key]) for key in COLUMNS}
        current = point["id_per_um"] * self.width
        return {
            "vgs": point["vgs"],
            "gm_id": point["gm"] / current,
            "gds_id": point["gds"] / current,
            "cgg_per_um": point["cgg"],
        }

    def density_at_gm_id(self, gm_id):
        """Current density at which the device reaches a given gm/ID, from the strong-inversion side."""
        ratios = [row["gm"] / (row["id_per_um"] * self.width) for row in self.rows]
        for (low, high), (ratio_low, ratio_high) in zip(zip(self.rows, self.rows[1:]), zip(ratios, ratios[1:])):
            if ratio_low >= gm_id >= ratio_high:
                share = (ratio_low - gm_id) / (ratio_low - ratio_high)
                return low["id_per_um"] + share * (high["id_per_um"] - low["id_per_um"])
        raise TableError(f"{self.path}: gm/ID of {gm_id} is not reached")


def load(folder, device, length, corner):
    """Open the table of one device and length at one corner."""
    return Table(Path(folder) / f"{device}_l{length:g}_{corner}.csv")
