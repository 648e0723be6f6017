import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from mearung import ROOT, MearungError, read_json
from mearung import predict
from mearung.kits import load_kit
from mearung.netlist import render
from mearung.ngspice import Run, read_table, run_many
from mearung.predict import pair_sigma, resistor_sigma
from mearung.single_stage import stage_point
from mearung.sizing import Record, rounded

DEVICES = ("core_n1", "core_n2", "core_r", "core_p1", "core_p2", "out_p", "out_n",
           "start_pa", "start_pb", "start_sense", "start_kick")

# Corners the reference is predicted at, and the gm/ID table each one reads
CORNERS = {"tt": "tt", "ss_hot": "ss_hot", "ff_cold": "ff_cold", "ss_cold": "ss_cold", "ff_hot": "ff_hot",
           "tt_min": "tt"}

# Unit devices, (W, L) in um, each swept as one finger
UNITS = {
    "core_n": ("nmos", 8.0, 2.0),        # the core pair, one unit a finger
    "core_p": ("pmos", 8.0, 4.0),        # the PMOS mirrors, one unit a finger
    "start_pu": ("pmos", 0.42, 8.0),     # start-up pull-up, two in series
    "start_sense": ("nmos", 4.0, 0.5),
    "start_kick": ("nmos", 0.42, 1.0),
}
RATIO_K = 4                        # core_n2 over core_n1
VSB_V = (0.0, 0.02, 0.04, 0.06, 0.08, 0.1, 0.13, 0.16, 0.2, 0.25, 0.3)
VDS_V = (0.05, 0.1, 0.2, 0.3, 0.45, 0.6, 0.8, 1.0, 1.2, 1.4, 1.7, 2.0)
VGS_STOP_V = 2.0
VGS_STEP_V = 0.002
CURRENT_FLOOR_A = 1e-15            # below this a swept current is read as the floor, for its logarithm

# Sizing targets
SIGMA_REFERENCE_TARGET = 0.015     # relative sigma of the reference's output current
CORE_UNITS_MAX = 6                 # units of core_n1, core_n2 holds RATIO_K times as many
MIRROR_UNITS = (1, 2, 3, 4, 6)     # units of core_p1 and of core_p2
SATURATION_MARGIN_V = 0.05
SENSE_OVER_PULL_UP = 5.0           # start_sense at vbn against the pull-up, so sx sits near avss
SX_RUNNING_V = 0.1                 # sx at or below this once the core runs
KICK_LEAK_MAX = 1e-3               # start_kick's leak against the core current, running
SIGMAS = 3.0
RESISTOR_DUMMIES = 1               # dummy strips at each end of the resistor array
UT_PER_K = 8.617e-5                # Boltzmann over the electron charge, V/K


# UNIT CHARACTERISATION
def _unit_devices(kit):
    devices = []
    for unit, (kind, w, l) in UNITS.items():
        model = kit.nmos if kind == "nmos" else kit.pmos
        polarity = 1 if kind == "nmos" else -1
        for vsb in (VSB_V if unit == "core_n" else (0.0,)):
            for vds in VDS_V:
                devices.append({"index": len(devices) + 1, "unit": unit, "model": model, "polarity": polarity,
                                "w": w, "l": l, "vsb": vsb, "vds": vds})
    return devices


def characterise(kit, folder, corners=tuple(CORNERS)):
    """Drain current of each unit against VGS, for every VSB and VDS of the grid, at each corner."""
    folder = Path(folder)
    devices = _unit_devices(kit)
    jobs = []
    for corner in corners:
        name = f"bias_units_{corner}"
        deck = render("spice/char_bias_units.sp.j2", nmos=kit.nmos, pmos=kit.pmos, corner=corner,
                      header=kit.header(corner), devices=devices, vgs_stop=VGS_STOP_V, vgs_step=VGS_STEP_V,
                      output=f"{name}.txt")
        jobs.append(Run(name=name, deck=deck, folder=folder / "runs" / name))
    run_many(jobs)
    arrays = {"vgs": None}
    for corner, job in zip(corners, jobs):
        path = Path(job.folder) / f"{job.name}.txt"
        data = np.array(read_table(path, 1 + len(devices)))
        vgs = np.abs(data[:, 0])
        if arrays["vgs"] is None:
            arrays["vgs"] = vgs
        currents = np.abs(data[:, 1:]).T
        if not np.all(np.isfinite(currents)):
            raise MearungError(f"{path}: a swept current is not finite")
        start = 0
        for unit in UNITS:
            count = len(VSB_V if unit == "core_n" else (0.0,)) * len(VDS_V)
            block = currents[start:start + count]
            start += count
            arrays[f"{corner}/{unit}"] = block.reshape(-1, len(VDS_V), len(vgs))
    path = folder / "bias_units.npz"
    np.savez_compressed(path, kit=kit.name, corners=np.array(corners), vsb=np.array(VSB_V), vds=np.array(VDS_V),
                        units=json.dumps(UNITS), temps=np.array([kit.corner(c).temp for c in corners]),
                        **{key.replace("/", "__"): value for key, value in arrays.items()})
    return path


class Units:
    """Swept units of the bias generator, with current and VGS lookups at each corner."""

    def __init__(self, path):
        self.path = Path(path)
        if not self.path.is_file():
            raise MearungError(f"{self.path}: bias unit sweep not found (run python -m mearung.bias characterise)")
        try:
            data = np.load(self.path)
            self.corners = [str(c) for c in data["corners"]]
            self.temps = dict(zip(self.corners, (float(t) for t in data["temps"])))
            units = json.loads(str(data["units"]))
            self.grid, self.vsb, self.vds = (np.array(data[key], dtype=float) for key in ("vgs", "vsb", "vds"))
            self._curves = {}
            for corner in self.corners:
                for unit in UNITS:
                    block = np.log(np.maximum(np.array(data[f"{corner}__{unit}"], dtype=float), CURRENT_FLOOR_A))
                    # A floor or a kink below threshold would make the inverse lookup ambiguous
                    block = np.maximum.accumulate(block, axis=-1) + 1e-9 * np.arange(block.shape[-1])
                    self._curves[corner, unit] = block
        except (KeyError, ValueError, OSError) as error:
            raise MearungError(f"{self.path}: garbled bias unit sweep ({error})") from None
        if {name: tuple(value) for name, value in units.items()} != {name: tuple(v) for name, v in UNITS.items()}:
            raise MearungError(f"{self.path}: swept for other units than the sizing draws (run python -m "
                               "mearung.bias characterise)")
        self.vgs_range = (float(self.grid[1]), float(self.grid[-1]))
        self.vsb_max = float(self.vsb[-1])
        self.vds_range = (float(self.vds[0]), float(self.vds[-1]))

    @classmethod
    def load(cls, kit_name, folder=None):
        return cls(Path(folder or ROOT / "build" / "char" / kit_name) / "bias_units.npz")

    def _curve(self, unit, corner, vds, vsb):
        """Logarithm of the drain current over the VGS grid, at one VDS and VSB."""
        if corner not in self.corners:
            raise MearungError(f"{self.path}: no corner '{corner}'")
        if not -1e-9 <= vsb <= self.vsb_max + 1e-9:
            raise MearungError(f"{self.path}: VSB = {vsb:.3g} V is outside the sweep (0 to {self.vsb_max:g} V)")
        block = self._curves[corner, unit]
        vds = min(max(vds, self.vds_range[0]), self.vds_range[1])
        j = min(max(int(np.searchsorted(self.vds, vds)) - 1, 0), len(self.vds) - 2)
        u = (vds - self.vds[j]) / (self.vds[j + 1] - self.vds[j])
        if unit != "core_n":
            return (1 - u) * block[0, j] + u * block[0, j + 1]
        vsb = min(max(vsb, 0.0), self.vsb_max)
        i = min(max(int(np.searchsorted(self.vsb, vsb)) - 1, 0), len(self.vsb) - 2)
        t = (vsb - self.vsb[i]) / (self.vsb[i + 1] - self.vsb[i])
        return ((1 - t) * ((1 - u) * block[i, j] + u * block[i, j + 1])
                + t * ((1 - u) * block[i + 1, j] + u * block[i + 1, j + 1]))

    def current(self, unit, corner, vgs, vds, vsb=0.0):
        """Drain current of one unit finger."""
        if not self.vgs_range[0] <= vgs <= self.vgs_range[1]:
            raise MearungError(f"{self.path}: VGS = {vgs:.3g} V of {unit} at {corner} is outside the sweep")
        return float(np.exp(np.interp(vgs, self.grid, self._curve(unit, corner, vds, vsb))))

    def vgs(self, unit, corner, current, vds_of=None, vsb=0.0):
        """VGS at which one unit finger carries current; vds_of gives its VDS from its VGS (a diode by default)."""
        vds_of = vds_of or (lambda vgs: vgs)
        if not current > 0:
            raise MearungError(f"{self.path}: {unit} at {corner} asked for {current!r} A")
        target, vgs = math.log(current), 0.6
        for _ in range(8):
            curve = self._curve(unit, corner, vds_of(vgs), vsb)
            if not curve[1] < target < curve[-1]:
                raise MearungError(f"{self.path}: {current:.3g} A of {unit} at {corner} is outside the sweep")
            vgs = float(np.interp(target, curve, self.grid))
        return vgs

    def slope_factor(self, corner):
        """n of the core unit, from its steepest gm/ID at VSB = 0 in saturation."""
        curve = self._curve("core_n", corner, 0.6, 0.0)
        window = (self.grid > 0.1) & (self.grid < 0.6)
        steepest = float(np.max(np.diff(curve[window]) / np.diff(self.grid[window])))
        return 1 / (steepest * UT_PER_K * (self.temps[corner] + 273.15))


# CORE
def thermal_voltage(temp_c):
    return UT_PER_K * (temp_c + 273.15)


def solve_core(units, corner, vdd, resistance, n1, n2, p1, p2, errors=None):
    """Operating point of the beta multiplier, the KVL VGS1(I1) = VGS2(I2, VSB = I2 R) + I2 R.

    core_p2 is the diode over core_n2 and core_p1 copies its current into core_n1, each at its
    own drain level. errors holds relative current errors ('n1', 'p1', 'r') and a VGS offset of
    core_n2 ('vt2', V), for the mismatch sensitivities.
    """
    errors = errors or {}

    def branch(i2):
        vsg = units.vgs("core_p", corner, i2 / p2)
        vp = vdd - vsg
        vn = 0.6
        for _ in range(6):
            i1 = p1 * units.current("core_p", corner, vsg, vdd - vn) * (1 + errors.get("p1", 0.0))
            vn = units.vgs("core_n", corner, i1 / (n1 * (1 + errors.get("n1", 0.0))))
        vr = i2 * resistance * (1 + errors.get("r", 0.0))
        return vn, vp, vr, i1, vsg

    top = units.current("core_p", corner, units.vgs_range[1], units.vgs_range[1])

    def residual(i2):
        # A current past what the mirror can carry within the sweep counts as too high
        if i2 / p2 >= top or i2 * resistance > units.vsb_max:
            return -1.0
        vn, vp, vr, _, _ = branch(i2)
        if vr > units.vsb_max:
            return -1.0
        carried = n2 * units.current("core_n", corner, vn - vr - errors.get("vt2", 0.0), vp - vr, vr)
        return math.log(carried / i2)

    low, high = 5e-8, 2e-4
    while residual(high) > 0 and high > low:
        high /= 1.5
    if not residual(low) > 0 > residual(high):
        raise MearungError(f"{units.path}: the reference has no running state at {corner} between "
                           f"{low:.0e} and {high:.0e} A")
    i2 = brentq(residual, low, high, xtol=1e-12, rtol=1e-9)
    vn, vp, vr, i1, vsg = branch(i2)
    step = 1e-4
    gm1 = n1 * (units.current("core_n", corner, vn + step, vn) - units.current("core_n", corner, vn - step, vn)) \
        / (2 * step)
    return {"i1": i1, "i2": i2, "vn": vn, "vp": vp, "vr": vr, "vsg": vsg, "gm1": gm1, "gm_id1": gm1 / i1,
            "r": resistance}


def inversion(gm_id, n, ut):
    """Inversion coefficient from gm/ID by the EKV interpolation, and the region it gives."""
    ratio = gm_id * n * ut
    if not 0 < ratio < 1:
        return 0.0, "weak"
    coefficient = ((2 / ratio - 1) ** 2 - 1) / 4
    region = "weak" if coefficient < 0.1 else "strong" if coefficient > 10 else "moderate"
    return coefficient, region


# OUTPUT AND TAILS
def output_point(units, tables, corner, vdd, vsg, out_units, reference, tail=None, tail_vds=None):
    """Current of out_p into the vbn diode out_n, and of one tail at its drain level from that vbn."""
    table_corner = CORNERS[corner]
    current = out_units * units.current("core_p", corner, vsg, vdd - 0.8)
    vbn = 0.8
    for _ in range(predict.OPERATING_ITERATIONS + 2):
        vbn = predict.reference_vgs(tables, {"bias": {"reference_width_um": reference["w"]},
                                             "devices": {"ptail_p": {"l": reference["l"]}}},
                                    current, table_corner)
        current = out_units * units.current("core_p", corner, vsg, vdd - vbn)
    point = {"iout": current, "vbn": vbn}
    if tail is not None:
        point["tail"] = predict.mirrored_current(tables, tail, vbn, tail_vds, table_corner)
    return point


def mirror_sigma(mismatch, kind, gm_id, area_a, area_b):
    """Relative current sigma between two mirror devices of unequal gate areas."""
    a_vt = mismatch[kind]["a_vt_mv_um"] * 1e-3
    a_beta = mismatch[kind]["a_beta_pct_um"] * 1e-2
    share = (1 / area_a + 1 / area_b) / 2
    return math.sqrt(((gm_id * a_vt) ** 2 + a_beta ** 2) * share)


def core_sigma(units, corner, vdd, resistance, n1, n2, p1, p2, mismatch, resistor_pair_sigma):
    """Relative sigma of the core current from its pair, its mirror and its resistor, by sensitivities."""
    base = solve_core(units, corner, vdd, resistance, n1, n2, p1, p2)
    n_area = UNITS["core_n"][1] * UNITS["core_n"][2]
    p_area = UNITS["core_p"][1] * UNITS["core_p"][2]
    fit_n, fit_p = mismatch["nmos"], mismatch["pmos"]
    share_n = (1 / (n1 * n_area) + 1 / (n2 * n_area)) / 2
    share_p = (1 / (p1 * p_area) + 1 / (p2 * p_area)) / 2
    gm_id_p = _gm_id(units, "core_p", corner, base["vsg"], base["vsg"])
    spreads = {
        "vt2": fit_n["a_vt_mv_um"] * 1e-3 * math.sqrt(share_n),
        "n1": fit_n["a_beta_pct_um"] * 1e-2 * math.sqrt(share_n),
        "p1": math.hypot(gm_id_p * fit_p["a_vt_mv_um"] * 1e-3, fit_p["a_beta_pct_um"] * 1e-2) * math.sqrt(share_p),
        "r": resistor_pair_sigma / math.sqrt(2),
    }
    terms = {}
    for name, spread in spreads.items():
        moved = solve_core(units, corner, vdd, resistance, n1, n2, p1, p2, {name: spread})
        terms[name] = moved["i2"] / base["i2"] - 1
    terms["total"] = math.sqrt(sum(value ** 2 for value in terms.values()))
    return terms, gm_id_p


def _gm_id(units, unit, corner, vgs, vds):
    step = 1e-4
    high, low = units.current(unit, corner, vgs + step, vds), units.current(unit, corner, vgs - step, vds)
    return (high - low) / (2 * step) / units.current(unit, corner, vgs, vds)


# SIZING
class BiasSizing:
    """Constant-gm reference on avdd with start-up, and the vbn diode of the comparator tails."""

    def __init__(self, kit, tables, mismatch, resistor, units):
        self.kit, self.tables, self.mismatch, self.resistor, self.units = kit, tables, mismatch, resistor, units

    def size(self, comparator, core=None):
        """Size the reference for one comparator record: its load, its tails and their design current.

        core gives the units (core_n1, PMOS mirror side) to keep, in place of the least-area search.
        """
        kit = self.kit
        source = f"sizing record of {comparator.get('cell', '?')}"
        try:
            load = dict(comparator["devices"]["pload_p"])
            tail = dict(comparator["devices"]["ptail_p"])
            design = float(comparator["bias"]["tail_current_a"])
            reference = {"w": float(comparator["bias"]["reference_width_um"]), "l": float(tail["l"]), "nf": 1}
        except (KeyError, TypeError, ValueError):
            raise MearungError(f"{source}: missing or garbled load, tail or bias keys") from None
        record = Record(kit=kit.name, cell=f"bias_{kit.name}", stages=0)
        self.record = record
        self._load = load
        resistance = {corner: predict.load_resistance(comparator, self.resistor, "pload_p", corner)
                      for corner in CORNERS}
        record.step("K", "W_core_n2 / W_core_n1", {}, RATIO_K, "",
                    "1 - 1/sqrt(K) = 0.5, so gm R of core_n1 is 1 in strong inversion and ln(K) / n in weak")
        record.step("R", "R_load, the same strips in parallel", {"l": load["l"], "strips": load["nf"]},
                    resistance["tt"], "ohm", "the first-stage load's own unit, so that gm R follows the ratio of "
                    "two resistors of one kind")
        record.step("resistor_dummies", "dummy strips at each end", {}, RESISTOR_DUMMIES, "",
                    "the outer strips etch as the inner ones, as in the load")

        # Core units: the least area whose output sigma meets the target at tt
        vdd = kit.corner("tt").vdd
        pair_r = resistor_sigma(self.mismatch, load)
        chosen = None
        candidates = [core] if core else [(n1, p) for n1 in range(1, CORE_UNITS_MAX + 1) for p in MIRROR_UNITS]
        for n1, p in candidates:
            try:
                terms, gm_id_p = core_sigma(self.units, "tt", vdd, resistance["tt"], n1, RATIO_K * n1, p, p,
                                            self.mismatch, pair_r)
            except MearungError:
                continue
            area = n1 * (1 + RATIO_K) * UNITS["core_n"][1] * UNITS["core_n"][2] + \
                2 * p * UNITS["core_p"][1] * UNITS["core_p"][2]
            if terms["total"] <= SIGMA_REFERENCE_TARGET / math.sqrt(2) and (chosen is None or area < chosen[0]):
                chosen = (area, n1, p, terms, gm_id_p)
        if chosen is None and core:
            raise MearungError(f"{source}: the core of {core[0]} units of core_n1 and {core[1]} a side of the PMOS "
                               f"mirror does not hold the reference's sigma within {SIGMA_REFERENCE_TARGET:.1%}")
        if chosen is None:
            raise MearungError(f"{source}: no core of up to {CORE_UNITS_MAX} units holds the reference's sigma "
                               f"within {SIGMA_REFERENCE_TARGET:.1%}")
        _, n1, p, terms, gm_id_p = chosen
        self.n1, self.n2, self.p = n1, RATIO_K * n1, p
        core = solve_core(self.units, "tt", vdd, resistance["tt"], n1, self.n2, p, p)
        record.step("sigma_core", "sqrt(sum over core_n2 VT, core_n1 beta, core_p1 against core_p2, R of "
                    "(dI/dx * sigma_x)^2)", {name: terms[name] for name in ("vt2", "n1", "p1", "r")},
                    terms["total"], "", f"fewest core units whose core sigma leaves the output mirror its equal "
                    f"share of {SIGMA_REFERENCE_TARGET:.1%}: {n1} units of core_n1, {self.n2} of core_n2, {p} a "
                    "side of the PMOS mirror")

        # Output: out_p copies the core into the vbn diode, drawn as the comparator's reference device
        out_units = max(1, round(design / core["i2"] * p))
        self.out_units = out_units
        record.step("out_p_units", "round(I_tail / I_core * units of core_p2)",
                    {"I_tail": design, "I_core": core["i2"]}, out_units, "",
                    "the vbn diode carries one design tail current at tt, so vbn is the level the tails were "
                    "sized for")
        self.reference, self.tail, self.design = reference, tail, design
        self._devices()
        self.record_corners(comparator, resistance, terms, gm_id_p)
        self.checks()
        record.bias = {"comparator": comparator.get("cell"), "design_tail_current_a": rounded(design),
                       "reference_width_um": reference["w"], "core_units": [n1, p],
                       "tail": {key: tail[key] for key in ("model", "w", "l", "nf")}}
        record.predictions = {
            "corners": {corner: {key: rounded(value) for key, value in values.items()}
                        for corner, values in self.corners.items()},
            "sigma": {key: rounded(value) for key, value in self.sigma.items()},
        }
        record.open = [check for check in record.checks if not check["passed"]]
        return record

    def tail_currents(self):
        """Each tail's current at every corner, with its low and high ends at three tail sigmas, and the
        current the 62 tails draw together at three sigmas of the shared reference."""
        spread = SIGMAS * self.sigma["tail"]
        shared = SIGMAS * math.hypot(self.sigma["reference"], self.sigma["tail_mirror"] / math.sqrt(62))
        return {corner: {"current_a": values["tail_current_a"], "low_a": values["tail_current_a"] * (1 - spread),
                         "high_a": values["tail_current_a"] * (1 + spread),
                         "power_a": values["tail_current_a"] * (1 + shared)}
                for corner, values in self.corners.items()}

    def _devices(self):
        kit, record = self.kit, self.record
        cn, cp = UNITS["core_n"], UNITS["core_p"]

        def fet(name, model, w_finger, l, nf, reason):
            record.devices[name] = {"model": model, "w": rounded(w_finger * nf), "l": l, "nf": nf, "reason": reason}

        fet("core_n1", kit.nmos, cn[1], cn[2], self.n1, "core diode, the unit of the core pair")
        fet("core_n2", kit.nmos, cn[1], cn[2], self.n2, f"{RATIO_K} times core_n1, its source on the resistor")
        fet("core_p1", kit.pmos, cp[1], cp[2], self.p, "copies core_p2's current into core_n1")
        fet("core_p2", kit.pmos, cp[1], cp[2], self.p, "diode over core_n2, sets vp")
        fet("out_p", kit.pmos, cp[1], cp[2], self.out_units, "copies the core current into iout")
        fet("out_n", kit.nmos, self.reference["w"], self.reference["l"], 1,
            "vbn diode, the comparator's reference device, so each tail mirrors it")
        for name in ("start_pa", "start_pb"):
            fet(name, kit.pmos, UNITS["start_pu"][1], UNITS["start_pu"][2], 1,
                "start-up pull-up of sx, two in series for a small current")
        fet("start_sense", kit.nmos, UNITS["start_sense"][1], UNITS["start_sense"][2], 1,
            "pulls sx to avss once vbn is up, which needs the core and out_p running")
        fet("start_kick", kit.nmos, UNITS["start_kick"][1], UNITS["start_kick"][2], 1,
            "pulls vp down while sx is high, so the core cannot rest at zero current")
        load = self.load
        record.devices["core_r"] = {"model": kit.resistor, "w": load["w"], "l": load["l"], "nf": load["nf"],
                                    "reason": "the first-stage load's strips, in parallel as in the load"}

    def record_corners(self, comparator, resistance, terms, gm_id_p):
        """Predictions at every point, and the sigmas from the core's own terms at tt."""
        record, units = self.record, self.units
        self.corners = {}
        for corner in CORNERS:
            vdd = self.kit.corner(corner).vdd
            core = solve_core(units, corner, vdd, resistance[corner], self.n1, self.n2, self.p, self.p)
            n = units.slope_factor(corner)
            ut = thermal_voltage(self.kit.corner(corner).temp)
            coefficient, region = inversion(core["gm_id1"], n, ut)

            # The tail's drain is the first stage's tail node, balanced at the common mode
            out = output_point(units, self.tables, corner, vdd, core["vsg"], self.out_units, self.reference)
            stage = stage_point(comparator, self.tables, self.resistor, CORNERS[corner], vdd,
                                out["iout"] / self.design)
            drain = stage["source1"]
            out = output_point(units, self.tables, corner, vdd, core["vsg"], self.out_units, self.reference,
                               self.tail, drain)
            supply = core["i1"] + core["i2"] + out["iout"]
            weak = ut * math.log(RATIO_K) / core["r"]
            self.corners[corner] = {
                "vdd_v": vdd, "core_current_a": core["i2"], "output_current_a": out["iout"],
                "tail_current_a": out["tail"], "tail_drain_v": drain, "supply_current_a": supply,
                "vn_v": core["vn"], "vp_v": core["vp"], "vr_v": core["vr"], "vbn_v": out["vbn"],
                "gm_id_core": core["gm_id1"], "gm_r_core": core["gm1"] * core["r"], "slope_factor": n,
                "inversion_coefficient": coefficient, "region": region,
                "weak_inversion_current_a": weak,
                "strong_inversion_gm_r": 2 * (1 - 1 / math.sqrt(RATIO_K)) / n,
                "first_stage_gm_r": stage["first"]["gm"] * stage["R1"], "first_stage_gain": stage["A1"],
            }
        cp = UNITS["core_p"]
        out_sigma = mirror_sigma(self.mismatch, "pmos", gm_id_p, self.out_units * cp[1] * cp[2],
                                 self.p * cp[1] * cp[2])
        reference = math.hypot(terms["total"], out_sigma)
        tt = self.corners["tt"]
        tail_point = self.tables.operating_point("nmos", "tt", tt["tail_current_a"], self.tail["w"], self.tail["nf"],
                                                 self.tail["l"], predict.table_vds(tt["tail_drain_v"]))
        tail_sigma = mirror_sigma(self.mismatch, "nmos", tail_point["gm_id"], self.reference["w"] * self.reference["l"],
                                  self.tail["w"] * self.tail["l"])
        self.sigma = {"core": terms["total"], "output_mirror": out_sigma, "reference": reference,
                      "tail_mirror": tail_sigma, "tail": math.hypot(reference, tail_sigma)}
        record.step("sigma_reference", "sqrt(sigma_core^2 + sigma_out_p^2)",
                    {"sigma_core": terms["total"], "sigma_out_p": out_sigma}, reference, "",
                    "relative sigma of the output current at tt, shared by every tail")
        record.step("sigma_tail", "sqrt(sigma_reference^2 + sigma_mirror^2)",
                    {"sigma_reference": reference, "sigma_mirror": tail_sigma}, self.sigma["tail"], "",
                    "relative sigma of one tail current at tt, out_n against the tail at the tail's gm/ID")
        for corner, values in self.corners.items():
            equation = {"weak": "I = U_T ln(K) / R, the body effect of core_n2 taking n out",
                        "strong": "gm R = 2 (1 - 1/sqrt(K)) / n",
                        "moderate": "between I = U_T ln(K) / R (weak) and gm R = 2 (1 - 1/sqrt(K)) / n (strong)"}
            record.step(f"I_out_{corner}", "KVL VGS1(I1) = VGS2(I2, VSB = I2 R) + I2 R on the swept units, then "
                        "out_p and out_n", {"R": values["vr_v"] / values["core_current_a"],
                                            "I_core": values["core_current_a"], "gm_ID": values["gm_id_core"],
                                            "n": values["slope_factor"], "IC": values["inversion_coefficient"]},
                        values["output_current_a"], "A",
                        f"{values['region']} inversion at {corner} ({equation[values['region']]})")

    def checks(self):
        record, units = self.record, self.units
        for corner, values in self.corners.items():
            vdd, vn, vp, vr = values["vdd_v"], values["vn_v"], values["vp_v"], values["vr_v"]

            # Saturation of the core and output devices, at their own currents and drain levels
            table = CORNERS[corner]
            cn, cp = UNITS["core_n"], UNITS["core_p"]
            n2 = self.tables.operating_point("nmos", table, values["core_current_a"], self.n2 * cn[1], self.n2,
                                             cn[2], predict.table_vds(vp - vr))
            record.check(corner, "core_n2 saturation margin", (vp - vr) - n2["vdsat"], SATURATION_MARGIN_V, "min", "V")
            p1 = self.tables.operating_point("pmos", table, values["core_current_a"], self.p * cp[1], self.p, cp[2],
                                             predict.table_vds(vdd - vn))
            record.check(corner, "core_p1 saturation margin", (vdd - vn) - p1["vdsat"], SATURATION_MARGIN_V, "min", "V")
            out = self.tables.operating_point("pmos", table, values["output_current_a"], self.out_units * cp[1],
                                              self.out_units, cp[2], predict.table_vds(vdd - values["vbn_v"]))
            record.check(corner, "out_p saturation margin", (vdd - values["vbn_v"]) - out["vdsat"],
                         SATURATION_MARGIN_V, "min", "V")

            # Start-up off once the core runs; one pull-up device alone carries more than the two in series
            pull_up = units.current("start_pu", corner, vdd - SX_RUNNING_V, vdd - SX_RUNNING_V)
            sense = units.current("start_sense", corner, values["vbn_v"], SX_RUNNING_V)
            record.check(corner, "start_sense at vbn over the pull-up, sx at 0.1 V", sense / pull_up,
                         SENSE_OVER_PULL_UP, "min", "")
            leak = units.current("start_kick", corner, SX_RUNNING_V, vp) / values["core_current_a"]
            record.check(corner, "start_kick leak against the core current, sx at 0.1 V", leak, KICK_LEAK_MAX,
                         "max", "")

    @property
    def load(self):
        return {"w": self.kit.resistor_width_um, "l": self._load["l"], "nf": self._load["nf"]}


# NETLIST
def netlist(record, source="sizing record"):
    devices = record.get("devices") if isinstance(record, dict) else None
    if not isinstance(devices, dict):
        raise MearungError(f"{source}: missing or garbled key 'devices'")
    for name in DEVICES:
        device = devices.get(name)
        if not isinstance(device, dict):
            raise MearungError(f"{source}: missing key 'devices.{name}'")
        fingers = device.get("nf")
        if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
            raise MearungError(f"{source}: devices.{name}.nf: not a positive whole number ({fingers!r})")
        for key in ("model", "w", "l"):
            if key not in device:
                raise MearungError(f"{source}: missing key 'devices.{name}.{key}'")
    text = render("spice/bias.sp.j2", cell=record["cell"], devices=devices)
    return "* generated by mearung.bias from the sizing record\n" + text


def write_netlist(record, folder, source="sizing record"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{record['cell']}.spice"
    path.write_text(netlist(record, source))
    return path


def record_json(record):
    """The sizing record as written, with the dummy strips the layout draws."""
    data = record.to_json()
    data["resistor_dummies"] = RESISTOR_DUMMIES
    return data


def size_for(comparator_path, kit_name=None, char_folder=None):
    """Bias generator sized for the comparator record at comparator_path, and the sizing itself."""
    from mearung.sizing import Tables, load_mismatch
    from mearung.resistor import ResistorTable

    comparator = read_json(comparator_path, "sizing record")
    kit_name = kit_name or comparator.get("kit")
    if not isinstance(kit_name, str):
        raise MearungError(f"{comparator_path}: missing key 'kit'")
    sizing = BiasSizing(load_kit(kit_name), Tables(kit_name, char_folder), load_mismatch(kit_name, char_folder),
                        ResistorTable.load(kit_name, char_folder), Units.load(kit_name, char_folder))
    record = sizing.size(comparator)
    if record.open:
        lines = "\n".join(f"  {check['corner']}: {check['item']} = {check['value']:.4g} {check['unit']}, limit "
                          f"{check['limit']:.4g}" for check in record.open)
        raise MearungError(f"{comparator_path}: the bias generator sized for it fails its checks:\n{lines}")
    return record, sizing


def main(argv=None):
    parser = argparse.ArgumentParser(prog="mearung.bias")
    commands = parser.add_subparsers(dest="command", required=True)
    size_command = commands.add_parser("size", help="size the bias generator for a comparator record")
    size_command.add_argument("comparator", help="the comparator's sizing record")
    size_command.add_argument("--out", help="output folder, build/KIT by default")
    sweep = commands.add_parser("characterise", help="sweep the bias generator's units at every corner")
    sweep.add_argument("kit")
    netlist_command = commands.add_parser("netlist", help="write the netlist of a sizing record")
    netlist_command.add_argument("record")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "size":
            record, _ = size_for(arguments.comparator)
            folder = Path(arguments.out or ROOT / "build" / record.kit)
            folder.mkdir(parents=True, exist_ok=True)
            path = folder / f"{record.cell}.sizing.json"
            path.write_text(json.dumps(record_json(record), indent=1) + "\n")
            print(path)
            print(write_netlist(record_json(record), folder / "netlist", path))
        elif arguments.command == "characterise":
            folder = ROOT / "build" / "char" / arguments.kit
            folder.mkdir(parents=True, exist_ok=True)
            print(characterise(load_kit(arguments.kit), folder))
        else:
            path = Path(arguments.record)
            print(write_netlist(read_json(path, "sizing record"), path.parent / "netlist", path))
    except MearungError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
