import bisect
import math
import zipfile
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np

from mearung import MearungError

QUANTITIES = ("id_w", "gm_gds", "ft", "cgg_w", "cgd_w", "cdd_w", "vgs", "vdsat")
LOG_QUANTITIES = ("id_w", "gm_gds", "ft", "cgg_w", "cgd_w", "cdd_w")
AXES = ("l", "w", "vds")
BINNED_AXES = ("l", "w")
REFERENCE_WIDTH_UM = 4.0
NAMES = {"l": "L", "w": "W", "vds": "VDS"}
UNITS = {"l": "um", "w": "um", "vds": "V"}

# PHYSICAL RANGE
THERMAL_VOLTAGE_PER_K = 8.617333e-5       # k/q, V/K
LEAKAGE_RATIO = 100.0                     # drain current over drain junction leakage, 1% of gm/ID at the limit


@dataclass(frozen=True)
class OperatingPoint:
    kind: str
    corner: str
    w: float            # um
    l: float            # um
    vds: float
    vgs: float
    id: float
    gm: float
    gds: float
    gm_id: float
    gm_gds: float
    ft: float
    cgg: float
    cgd: float
    cdd: float
    vdsat: float


def subthreshold_limit(temp_c):
    """gm/ID of an ideal subthreshold slope, q/kT, which no channel current can pass."""
    return 1.0 / (THERMAL_VOLTAGE_PER_K * (temp_c + 273.15))


class Branch:
    """The physical part of one gm/ID curve, stored with gm/ID ascending.

    The branch starts at full gate drive and follows the sweep down while gm/ID keeps rising. It ends
    where gm/ID stops rising, passes the ceiling, or where the drain current falls below LEAKAGE_RATIO
    times the drain junction leakage: past any of these the curve no longer belongs to one channel
    in inversion, and a gm/ID found there stands for a device the sizing cannot use.
    """

    def __init__(self, gm_id, values, ceiling=math.inf, leakage=None):
        finite = np.isfinite(gm_id) & (gm_id > 0)
        for curve in values.values():
            finite &= np.isfinite(curve)
        physical = finite & (gm_id <= ceiling)
        if leakage is not None:
            physical &= np.abs(values["id_w"]) >= LEAKAGE_RATIO * np.abs(leakage)
        keep = []
        if np.any(finite):
            index = int(np.flatnonzero(finite)[-1])
            if physical[index]:
                keep.append(index)
                while index > 0 and physical[index - 1] and gm_id[index - 1] > gm_id[index]:
                    index -= 1
                    keep.append(index)
        keep = np.array(keep, dtype=int)
        self.gm_id = gm_id[keep]
        self.values = {name: curve[keep] for name, curve in values.items()}

    def at(self, quantity, gmid):
        return float(np.interp(gmid, self.gm_id, self.values[quantity]))


def _coordinate(axis, value):
    # Binned model parameters vary as 1/L and 1/W within a bin, so sizes blend on those scales
    if axis in BINNED_AXES:
        return 1.0 / value
    return value


@lru_cache(maxsize=65536)
def _bracket(grid, value, axis, where, edges=()):
    """Grid points and weights that blend one axis at value; grid and edges are tuples."""
    if not grid[0] <= value <= grid[-1]:
        raise MearungError(f"{where}: {NAMES[axis]} = {value:g} {UNITS[axis]} is outside the table "
                           f"({grid[0]:g} to {grid[-1]:g} {UNITS[axis]})")
    tolerance = 1e-9 * max(abs(value), 1.0)
    nearest = bisect.bisect_left(grid, value - tolerance)
    if nearest < len(grid) and abs(grid[nearest] - value) <= tolerance:
        return ((nearest, 1.0),)

    # Blend only sizes of the model bin that holds the value. ngspice runs a size on a bin edge
    # with the bin below it, so that bin owns the edge.
    below = max((edge for edge in edges if edge < value), default=-math.inf)
    above = min((edge for edge in edges if edge >= value), default=math.inf)
    members = [index for index, point in enumerate(grid) if below < point <= above]
    if len(members) < 2:
        raise MearungError(f"{where}: {NAMES[axis]} = {value:g} {UNITS[axis]} lies in a model bin that holds "
                           f"fewer than two swept sizes")
    upper = min(max(bisect.bisect_left([grid[index] for index in members], value), 1), len(members) - 1)
    lower, upper = members[upper - 1], members[upper]
    weight = ((_coordinate(axis, value) - _coordinate(axis, grid[lower]))
              / (_coordinate(axis, grid[upper]) - _coordinate(axis, grid[lower])))
    return ((lower, 1.0 - weight), (upper, weight))


class GmidTable:
    def __init__(self, path, kind, corner, grids, curves, temp_c, model="", edges=None):
        self.path = Path(path)
        self.kind = kind
        self.corner = corner
        self.model = model
        self.grids = grids
        self.temp_c = temp_c
        self.edges = {axis: tuple(float(edge) for edge in edges.get(axis, ())) if edges else ()
                      for axis in BINNED_AXES}
        self._axes = {axis: tuple(float(point) for point in grids[axis]) for axis in AXES}
        self.ceiling = subthreshold_limit(temp_c)
        self.branches = {}
        for index in np.ndindex(*(len(grids[axis]) for axis in AXES)):
            values = {name: curves[name][index] for name in QUANTITIES}
            self.branches[index] = Branch(curves["gm_id"][index], values, self.ceiling, curves["leak_w"][index])
            if len(self.branches[index].gm_id) < 2:
                point = ", ".join(f"{NAMES[axis]} = {grids[axis][i]:g}" for axis, i in zip(AXES, index))
                raise MearungError(f"{self.path}: no physical gm/ID branch at {point}")

    @classmethod
    def load(cls, kit_name, kind, corner, folder=None):
        from mearung.characterise import default_folder, table_path

        if kind not in ("nmos", "pmos"):
            raise MearungError(f"device kind must be nmos or pmos, not '{kind}'")
        path = table_path(folder or default_folder(kit_name), kit_name, kind, corner)
        if not path.is_file():
            raise MearungError(f"{path}: gm/ID table not found (run python3 -m mearung.characterise {kit_name})")
        try:
            with np.load(path, allow_pickle=False) as data:
                grids = {axis: np.asarray(data[axis], dtype=float) for axis in AXES}
                edges = {axis: np.asarray(data[f"{axis}_edges"], dtype=float) for axis in BINNED_AXES}
                curves = {name: np.asarray(data[name], dtype=float) for name in ("gm_id", "leak_w") + QUANTITIES}
                stored = (str(data["kit"]), str(data["kind"]), str(data["corner"]))
                model = str(data["model"])
                temp_c = float(data["temp_c"])
        except (OSError, ValueError, KeyError, EOFError, zipfile.BadZipFile) as error:
            raise MearungError(f"{path}: gm/ID table is unreadable ({error})") from None
        if stored != (kit_name, kind, corner):
            raise MearungError(f"{path}: holds {'/'.join(stored)}, expected {kit_name}/{kind}/{corner}")
        if not -273.15 < temp_c < 1000:
            raise MearungError(f"{path}: temperature {temp_c:g} C is not a corner temperature")
        shape = tuple(len(grids[axis]) for axis in AXES)
        for axis in AXES:
            grid = grids[axis]
            if grid.ndim != 1 or len(grid) < 2 or np.any(np.diff(grid) <= 0):
                raise MearungError(f"{path}: {NAMES[axis]} grid is not rising")
        for axis, edge in edges.items():
            if edge.ndim != 1 or np.any(np.diff(edge) <= 0) or not np.all(np.isfinite(edge)):
                raise MearungError(f"{path}: {NAMES[axis]} bin edges are not rising")
        for name, curve in curves.items():
            if curve.ndim != 4 or curve.shape[:3] != shape or curve.shape[3] < 2:
                raise MearungError(f"{path}: {name} has shape {curve.shape}, expected {shape} plus a sweep")
        return cls(path, kind, corner, grids, curves, temp_c, model, edges)

    def gmid_range(self, l, vds, w=REFERENCE_WIDTH_UM):
        low, high = -math.inf, math.inf
        for index, _ in self._cell(l, vds, w):
            branch = self.branches[index]
            low = max(low, branch.gm_id[0])
            high = min(high, branch.gm_id[-1])
        return low, high

    def _cell(self, l, vds, w):
        where = f"{self.path.name}"
        brackets = [_bracket(self._axes[axis], float(value), axis, where, self.edges.get(axis, ()))
                    for axis, value in zip(AXES, (l, w, vds))]
        cell = [((), 1.0)]
        for bracket in brackets:
            cell = [(index + (position,), weight * share)
                    for index, weight in cell for position, share in bracket]
        return [(index, weight) for index, weight in cell if weight != 0]

    def lookup(self, quantity, gmid, l, vds, w=REFERENCE_WIDTH_UM):
        if quantity not in QUANTITIES:
            raise MearungError(f"{self.path.name}: no quantity '{quantity}' (known: {', '.join(QUANTITIES)})")
        low, high = self.gmid_range(l, vds, w)
        where = f"L = {l:g} um, VDS = {vds:g} V, W = {w:g} um"
        if not gmid <= high:
            raise MearungError(f"{self.path.name}: gm/ID = {gmid:g} /V is above the physical range of the table "
                               f"at {where}, which ends at {high:.3g} /V")
        if not low <= gmid:
            raise MearungError(f"{self.path.name}: gm/ID = {gmid:g} /V is below the table at {where}, whose "
                               f"gate sweep reaches down to {low:.3g} /V")
        points = [(weight, self.branches[index].at(quantity, gmid)) for index, weight in self._cell(l, vds, w)]

        # Interpolate on a log scale where the quantity stays positive; short pfets can show
        # a slightly negative Cgd at high VDS, which then falls back to a linear blend.
        if quantity in LOG_QUANTITIES and all(value > 0 for _, value in points):
            return math.exp(sum(weight * math.log(value) for weight, value in points))
        return sum(weight * value for weight, value in points)

    def size(self, gmid, current, l, vds, iterations=30):
        if not current > 0:
            raise MearungError(f"{self.path.name}: drain current must be above zero, not {current:g} A")

        # ID/W depends on W through narrow-width effects, so W is found by fixed-point iteration
        w = REFERENCE_WIDTH_UM
        for _ in range(iterations):
            wanted = current / self.lookup("id_w", gmid, l, vds, w)
            low, high = self.grids["w"][0], self.grids["w"][-1]
            if not low <= wanted <= high:
                raise MearungError(f"{self.path.name}: W = {wanted:.3g} um for {current:g} A at gm/ID = "
                                   f"{gmid:g} /V is outside the table ({low:g} to {high:g} um)")
            if abs(wanted - w) <= 1e-6 * w:
                break
            w = wanted
        else:
            raise MearungError(f"{self.path.name}: W did not settle for gm/ID = {gmid:g} /V, {current:g} A")

        values = {name: self.lookup(name, gmid, l, vds, w) for name in QUANTITIES}
        gm = gmid * current
        return OperatingPoint(kind=self.kind, corner=self.corner, w=w, l=l, vds=vds, vgs=values["vgs"],
                              id=current, gm=gm, gds=gm / values["gm_gds"], gm_id=gmid,
                              gm_gds=values["gm_gds"], ft=values["ft"], cgg=values["cgg_w"] * w,
                              cgd=values["cgd_w"] * w, cdd=values["cdd_w"] * w, vdsat=values["vdsat"])
