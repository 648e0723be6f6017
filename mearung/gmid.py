import math
import zipfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from mearung import MearungError

QUANTITIES = ("id_w", "gm_gds", "ft", "cgg_w", "cgd_w", "cdd_w", "vgs", "vdsat")
LOG_QUANTITIES = ("id_w", "gm_gds", "ft", "cgg_w", "cgd_w", "cdd_w")
AXES = ("l", "w", "vds")
REFERENCE_WIDTH_UM = 4.0
NAMES = {"l": "L", "w": "W", "vds": "VDS"}
UNITS = {"l": "um", "w": "um", "vds": "V"}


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


class Branch:
    """The falling part of one gm/ID curve, stored with gm/ID ascending."""

    def __init__(self, gm_id, values):
        finite = np.isfinite(gm_id) & (gm_id > 0)
        for curve in values.values():
            finite &= np.isfinite(curve)
        start = int(np.argmax(np.where(finite, gm_id, -np.inf)))

        # Keep only points below the running minimum, so the branch stays single valued
        # through the shoulder that pfet_01v8 shows near |VGS| = 0.8 V.
        keep = []
        lowest = math.inf
        for index in range(start, len(gm_id)):
            if finite[index] and gm_id[index] < lowest:
                keep.append(index)
                lowest = gm_id[index]
        keep = np.array(keep[::-1])
        self.gm_id = gm_id[keep]
        self.values = {name: curve[keep] for name, curve in values.items()}

    def at(self, quantity, gmid):
        return float(np.interp(gmid, self.gm_id, self.values[quantity]))


def _bracket(grid, value, axis, where):
    if not grid[0] <= value <= grid[-1]:
        raise MearungError(f"{where}: {NAMES[axis]} = {value:g} {UNITS[axis]} is outside the table "
                           f"({grid[0]:g} to {grid[-1]:g} {UNITS[axis]})")
    upper = int(np.searchsorted(grid, value, side="left"))
    if grid[upper] == value:
        return [(upper, 1.0)]
    lower = upper - 1
    if axis in ("l", "w"):
        weight = math.log(value / grid[lower]) / math.log(grid[upper] / grid[lower])
    else:
        weight = (value - grid[lower]) / (grid[upper] - grid[lower])
    return [(lower, 1.0 - weight), (upper, weight)]


class GmidTable:
    def __init__(self, path, kind, corner, grids, curves, model=""):
        self.path = Path(path)
        self.kind = kind
        self.corner = corner
        self.model = model
        self.grids = grids
        self.branches = {}
        for index in np.ndindex(*(len(grids[axis]) for axis in AXES)):
            values = {name: curves[name][index] for name in QUANTITIES}
            self.branches[index] = Branch(curves["gm_id"][index], values)
            if len(self.branches[index].gm_id) < 2:
                point = ", ".join(f"{NAMES[axis]} = {grids[axis][i]:g}" for axis, i in zip(AXES, index))
                raise MearungError(f"{self.path}: no falling gm/ID branch at {point}")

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
                curves = {name: np.asarray(data[name], dtype=float) for name in ("gm_id",) + QUANTITIES}
                stored = (str(data["kit"]), str(data["kind"]), str(data["corner"]))
                model = str(data["model"])
        except (OSError, ValueError, KeyError, EOFError, zipfile.BadZipFile) as error:
            raise MearungError(f"{path}: gm/ID table is unreadable ({error})") from None
        if stored != (kit_name, kind, corner):
            raise MearungError(f"{path}: holds {'/'.join(stored)}, expected {kit_name}/{kind}/{corner}")
        shape = tuple(len(grids[axis]) for axis in AXES)
        for axis in AXES:
            grid = grids[axis]
            if grid.ndim != 1 or len(grid) < 2 or np.any(np.diff(grid) <= 0):
                raise MearungError(f"{path}: {NAMES[axis]} grid is not rising")
        for name, curve in curves.items():
            if curve.ndim != 4 or curve.shape[:3] != shape or curve.shape[3] < 2:
                raise MearungError(f"{path}: {name} has shape {curve.shape}, expected {shape} plus a sweep")
        return cls(path, kind, corner, grids, curves, model)

    def gmid_range(self, l, vds, w=REFERENCE_WIDTH_UM):
        low, high = -math.inf, math.inf
        for index, _ in self._cell(l, vds, w):
            branch = self.branches[index]
            low = max(low, branch.gm_id[0])
            high = min(high, branch.gm_id[-1])
        return low, high

    def _cell(self, l, vds, w):
        where = f"{self.path.name}"
        brackets = [_bracket(self.grids[axis], value, axis, where)
                    for axis, value in zip(AXES, (l, w, vds))]
        cell = [((), 1.0)]
        for bracket in brackets:
            cell = [(index + (position,), weight * share)
                    for index, weight in cell for position, share in bracket]
        return [(index, weight) for index, weight in cell if weight > 0]

    def lookup(self, quantity, gmid, l, vds, w=REFERENCE_WIDTH_UM):
        if quantity not in QUANTITIES:
            raise MearungError(f"{self.path.name}: no quantity '{quantity}' (known: {', '.join(QUANTITIES)})")
        low, high = self.gmid_range(l, vds, w)
        if not low <= gmid <= high:
            raise MearungError(f"{self.path.name}: gm/ID = {gmid:g} /V is outside the table for {quantity} "
                               f"at L = {l:g} um, VDS = {vds:g} V, W = {w:g} um "
                               f"({low:.3g} to {high:.3g} /V)")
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
