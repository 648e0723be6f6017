import argparse
import json
import math
import sys
from dataclasses import asdict, dataclass, field
from pathlib import Path

from mearung import ROOT, MearungError, read_json
from mearung.devicecheck import check_sized
from mearung.gmid import GmidTable
from mearung.kits import load_kit
from mearung import pelgrom, predict
from mearung.resistor import ResistorTable
from mearung.spec import load_spec

COMPARATORS = 31
SATURATION_MARGIN_V = 0.05
FINGER_MAX_UM = 8.0
WIRE_CAP_F = 2e-15              # per internal node, before extraction
DEVICE_GRID_UM = 0.01

# Corners the sizing is checked at, and the table each one reads
CHECK_CORNERS = {"tt": "tt", "ss_hot": "ss_hot", "ff_cold": "ff_cold", "ss_cold": "ss_cold", "tt_min": "tt"}
POWER_CORNERS = ("ss_hot", "ff_cold")

# Candidate lengths
INPUT_LENGTHS_UM = (0.3, 0.4, 0.5, 0.7, 1.0, 1.4, 2.0)
SECOND_LENGTHS_UM = (0.3, 0.4, 0.5, 0.7, 1.0, 1.4, 2.0)
TAIL_LENGTH_UM = 1.0
GMID_INPUT_MAX = 24.0          # above this the input pair is in weak inversion and slow
GMID_INPUT_MIN = 14.0          # below this the first stage gives too little gain per current
GMID_SECOND_MAX = 26.0
SETTLE_ITERATIONS = 12
DROP_MAX_V = 0.6
# Latch input pair and cross-coupled NMOS pair (W, L), smallest first
LATCH_OPTIONS = (
    ((2.0, 0.15), (1.0, 0.15)),
    ((3.0, 0.15), (1.5, 0.2)),
    ((4.0, 0.2), (2.0, 0.3)),
    ((6.0, 0.2), (3.0, 0.3)),
)


@dataclass
class Step:
    quantity: str
    equation: str
    inputs: dict
    result: float
    unit: str
    reason: str


@dataclass
class Record:
    kit: str
    cell: str
    stages: int = 2
    devices: dict = field(default_factory=dict)
    steps: list = field(default_factory=list)
    checks: list = field(default_factory=list)
    power: dict = field(default_factory=dict)
    bias: dict = field(default_factory=dict)
    alternatives: list = field(default_factory=list)
    predictions: dict = field(default_factory=dict)

    def step(self, quantity, equation, inputs, result, unit, reason):
        self.steps.append(Step(quantity, equation, {k: _round(v) for k, v in inputs.items()},
                               _round(result), unit, reason))
        return result

    def check(self, corner, item, value, limit, sense, unit):
        passed = bool(value >= limit if sense == "min" else value <= limit)
        self.checks.append({"corner": corner, "item": item, "value": _round(value),
                            "limit": _round(limit), "sense": sense, "unit": unit, "passed": passed})
        return passed

    def to_json(self):
        data = asdict(self)
        data["steps"] = [asdict(step) if isinstance(step, Step) else step for step in self.steps]
        return data


def _round(value):
    if isinstance(value, float):
        return float(f"{value:.5g}")
    return value


def _snap(value):
    return round(round(value / DEVICE_GRID_UM) * DEVICE_GRID_UM, 6)


class Tables:
    """gm/ID tables of one kit, by device kind and table corner, with the inverse lookups sizing needs."""

    def __init__(self, kit_name, folder=None):
        self.kit_name = kit_name
        self.folder = folder
        self._cache = {}

    def table(self, kind, corner):
        key = (kind, CHECK_CORNERS.get(corner, corner))
        if key not in self._cache:
            self._cache[key] = GmidTable.load(self.kit_name, kind, key[1], self.folder)
        return self._cache[key]

    def gmid_where(self, quantity, target, kind, corner, w_finger, l, vds, unit, scale=1.0):
        """gm/ID at which a quantity that falls as gm/ID rises (ID/W, VGS) reaches target."""
        table = self.table(kind, corner)
        low, high = table.gmid_range(l, vds, w_finger)
        largest = table.lookup(quantity, low, l, vds, w_finger)
        smallest = table.lookup(quantity, high, l, vds, w_finger)
        if not smallest <= target <= largest:
            raise MearungError(f"{table.path.name}: {quantity} = {target * scale:.4g} {unit} at L = {l:g} um is "
                               f"outside the table ({smallest * scale:.4g} to {largest * scale:.4g} {unit})")
        for _ in range(40):
            middle = 0.5 * (low + high)
            if table.lookup(quantity, middle, l, vds, w_finger) > target:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)

    def gmid_for_density(self, kind, corner, current, w_finger, l, vds):
        return self.gmid_where("id_w", current / w_finger, kind, corner, w_finger, l, vds, "uA/um", 1e6)

    def gmid_for_vgs(self, kind, corner, vgs, w_finger, l, vds):
        return self.gmid_where("vgs", vgs, kind, corner, w_finger, l, vds, "V")

    def operating_point(self, kind, corner, current, w, nf, l, vds):
        """Quantities of a drawn device of nf fingers carrying current at one corner."""
        w_finger = w / nf
        table = self.table(kind, corner)
        gmid = self.gmid_for_density(kind, corner, current / nf, w_finger, l, vds)
        values = {name: table.lookup(name, gmid, l, vds, w_finger)
                  for name in ("vgs", "vdsat", "gm_gds", "cgg_w", "cgd_w", "cdd_w", "ft")}
        gm = gmid * current
        return {"gm_id": gmid, "gm": gm, "gds": gm / values["gm_gds"], "vgs": values["vgs"],
                "vdsat": values["vdsat"], "cgg": values["cgg_w"] * w, "cgd": values["cgd_w"] * w,
                "cdd": values["cdd_w"] * w, "ft": values["ft"]}


def _fingers(w):
    nf = max(1, math.ceil(w / FINGER_MAX_UM - 1e-9))
    return nf, _snap(w / nf) * nf


def _sigma_pair(mismatch, kind, gmid, area):
    """Input-referred sigma of one matched pair, from threshold and current-factor mismatch."""
    a_vt = mismatch[kind]["a_vt_mv_um"] * 1e-3
    a_beta = mismatch[kind]["a_beta_pct_um"] * 1e-2
    return math.sqrt(a_vt ** 2 + (a_beta / gmid) ** 2) / math.sqrt(area)


def load_mismatch(kit_name, folder=None):
    path = Path(folder or ROOT / "build" / "char" / kit_name) / "pelgrom.json"
    data = read_json(path, "Pelgrom fits")
    fits = {}
    for kind in ("nmos", "pmos"):
        try:
            fits[kind] = {"a_vt_mv_um": float(data[kind]["a_vt_mv_um"]),
                          "a_beta_pct_um": float(data[kind]["a_beta_pct_um"])}
        except (KeyError, TypeError, ValueError):
            raise MearungError(f"{path}: missing or garbled fit for {kind}") from None
    fits["resistor"] = pelgrom.read_resistor_fit(data, path)
    return fits


class ComparatorSizing:
    def __init__(self, spec, kit_name, char_folder=None, latch=LATCH_OPTIONS[-1], tables=None):
        self.spec = spec
        self.kit = load_kit(kit_name)
        self.kit_spec = spec.kit(kit_name)
        self.tables = tables or Tables(kit_name, char_folder)
        self.mismatch = load_mismatch(kit_name, char_folder)
        self.resistor = ResistorTable.load(kit_name, char_folder)
        self.latch_input, self.latch_cross = latch
        self.record = Record(kit=kit_name, cell=f"comparator_{kit_name}")
        self.lsb = spec.lsb_v(kit_name)
        self.half_period = spec.half_period_s
        self.span = self.kit_spec.full_scale_vpp / 4       # ladder span, and single-ended input swing

    # OFFSET BUDGET
    def offset_budget(self):
        record, spec = self.record, self.spec
        sigma = record.step("sigma_os", "offset_sigma_lsb * LSB",
                            {"offset_sigma_lsb": spec.budget["offset_sigma_lsb"], "LSB": self.lsb},
                            spec.budget["offset_sigma_lsb"] * self.lsb, "V",
                            "input-referred offset sigma of one comparator")
        self.share = {}
        for part, fraction in spec.offset_share.items():
            self.share[part] = record.step(f"sigma_{part}", "sigma_os * sqrt(share)",
                                           {"sigma_os": sigma, "share": fraction},
                                           sigma * math.sqrt(fraction), "V",
                                           f"offset allowed to the {part}, its share of the variance")
        self.sigma_os = sigma

    # INPUT DEVICES AND FIRST STAGE
    def _pair_area(self, sigma_pair, gmid):
        """Gate area of one matched pair whose input-referred sigma is sigma_pair."""
        fit = self.mismatch["nmos"]
        return (math.hypot(fit["a_vt_mv_um"] * 1e-3, fit["a_beta_pct_um"] * 1e-2 / gmid) / sigma_pair) ** 2

    def _settle(self, stage, tau, drop, c_out):
        """Iterate a stage's output capacitance and tail current until they agree."""
        for _ in range(SETTLE_ITERATIONS):
            tail = drop * c_out / tau
            state, new_c_out = stage(tail)
            converged = abs(new_c_out - c_out) < 0.005 * c_out
            c_out = new_c_out
            if converged:
                break
        else:
            raise MearungError(f"{self.spec.path}: the {stage.__name__.replace('_', ' ')} load capacitance did "
                               f"not settle in {SETTLE_ITERATIONS} steps")
        state.update(c_out=c_out, resistance=tau / c_out, tail=drop * c_out / tau)
        return state

    def first_stage(self, tau, drop):
        """Size the first stage for settling time tau with a load drop of drop volts."""
        corner = "tt"

        def first_stage_input(tail):
            # The length that needs the least tail current wins: a longer gate narrows the device
            # and so its drain capacitance, until it drops into weak inversion.
            best = None
            for l in INPUT_LENGTHS_UM:
                try:
                    gmid, w, nf = self._input_at_length(l, tail / 2, corner)
                    point = self.tables.operating_point("nmos", corner, tail / 2, w, nf, l, self.vds_input)
                except MearungError:
                    continue
                if not GMID_INPUT_MIN <= gmid <= GMID_INPUT_MAX:
                    continue
                load = 2 * (point["cdd"] + point["cgd"])
                if best is None or load < best[1]:
                    best = ({"l": l, "w": w, "nf": nf, "gmid": point["gm_id"], "point": point}, load)
            if best is None:
                raise MearungError(f"{self.spec.path}: no input length in {INPUT_LENGTHS_UM} um meets the "
                                   f"input offset share of {self.share['input'] * 1e3:.3g} mV at "
                                   f"{tail * 1e6:.3g} uA a tail")
            state, load = best
            return state, load + self.c_next + self.resistor.cap(drop / tail) + WIRE_CAP_F

        return self._settle(first_stage_input, tau, drop, 60e-15)

    def _input_at_length(self, l, current, corner):
        """gm/ID, width and fingers of an input device at length l holding the input offset share."""
        gmid = 20.0
        for _ in range(8):
            nf, w = _fingers(self._pair_area(self.share["input"] / math.sqrt(2), gmid) / l)
            gmid = self.tables.gmid_for_density("nmos", corner, current / nf, w / nf, l, self.vds_input)
        return gmid, w, nf

    def size(self):
        spec, kit, record = self.spec, self.kit, self.record
        self.offset_budget()
        vdd_min = self.kit_spec.supply_min_v

        tau = record.step("tau", "preamp_tau_fraction * T/2",
                          {"preamp_tau_fraction": spec.budget["preamp_tau_fraction"], "T/2": self.half_period},
                          spec.budget["preamp_tau_fraction"] * self.half_period, "s",
                          "the preamp output settles within a third of the half period")

        # Common mode and load drops come from headroom at the slow corners and minimum supply
        self.vds_input = 0.45
        self.c_next = 20e-15
        common_mode, drop1, drop2 = self.headroom(vdd_min)
        self.common_mode = common_mode

        # FIRST STAGE
        # The second stage's input loads the first, so both are sized until that load agrees
        for _ in range(SETTLE_ITERATIONS):
            first = self.first_stage(tau, drop1)
            second = self.second_stage(tau, drop2, first)
            converged = abs(second["c_in"] - self.c_next) < 0.02 * self.c_next
            self.c_next = second["c_in"]
            if converged:
                break
        else:
            raise MearungError(f"{self.spec.path}: the second stage input capacitance did not settle in "
                               f"{SETTLE_ITERATIONS} steps")
        self.first, self.second = first, second
        self.latch()
        self.logic()
        self.record_first_stage(first, drop1, tau)
        needed = self.required_gain()
        record.step("stages", "1 if A1 >= A_min else 2", {"A1": self.gain1, "A_min": needed},
                    1 if self.gain1 >= needed else 2, "",
                    "a second gain stage is added when the first alone cannot refer the latch offset "
                    "below its share")
        if self.gain1 >= needed:
            raise MearungError(f"{self.spec.path}: the first stage alone gives A1 = {self.gain1:.3g} against "
                               f"A_min = {needed:.3g}, and the one-stage comparator is not written yet")
        self.record_second_stage(second, drop2, tau)
        self.offset_total()
        self.tails()
        self.regeneration()
        self.check_corners()
        self.power()
        self.predict()
        return self.record

    def headroom(self, vdd_min):
        """Input common mode and load drops that keep every input and tail device saturated."""
        record = self.record
        corner = "ss_cold"
        vgs_in = self.tables.table("nmos", corner).lookup("vgs", 18.0, 0.5, 0.45, 4.0)
        vdsat_tail = self.tables.table("nmos", corner).lookup("vdsat", 10.0, TAIL_LENGTH_UM, 0.2, 4.0)
        common_mode = record.step(
            "v_cm", "span/2 + VGS_in + VDSsat_tail + 2 * margin",
            {"span/2": self.span / 2, "VGS_in": vgs_in, "VDSsat_tail": vdsat_tail, "margin": SATURATION_MARGIN_V},
            self.span / 2 + vgs_in + vdsat_tail + 2 * SATURATION_MARGIN_V, "V",
            "the lowest tap keeps its tail saturated at ss_cold and minimum supply, rounded up to 10 mV")
        common_mode = math.ceil(common_mode * 100 - 1e-9) / 100
        vth_low = vgs_in - 0.1
        out_low = common_mode + self.span / 2 - vth_low + SATURATION_MARGIN_V
        headroom = record.step("drop1_headroom", "vdd_min - (v_cm + span/2 - VTH + margin)",
                            {"vdd_min": vdd_min, "v_cm": common_mode, "span/2": self.span / 2, "VTH": vth_low,
                             "margin": SATURATION_MARGIN_V},
                            vdd_min - out_low, "V",
                            "load drop of the first stage at the highest tap, input devices saturated")
        drop1 = record.step("drop1", "min(drop1_headroom, drop_max)",
                            {"drop1_headroom": headroom, "drop_max": DROP_MAX_V}, min(headroom, DROP_MAX_V), "V",
                            "more drop buys gain at a proportional cost in tail current, so it is capped")
        drop2 = record.step("drop2", "drop1", {"drop1": drop1}, drop1, "V",
                            "the second stage keeps the first stage's output common mode")
        return common_mode, drop1, drop2

    # SECOND STAGE
    def second_stage(self, tau, drop, first):
        corner = "tt"
        gain1 = first["gmid"] * drop / 2
        sigma_allowed = self.share["latch"] / math.sqrt(2) * gain1
        latch_input = self.latch_input_estimate()

        def second_stage_input(tail):
            # One pair here, so it takes the whole allowance; the length with the least input
            # capacitance, Miller part included, wins.
            best = None
            for l in SECOND_LENGTHS_UM:
                gmid = 20.0
                try:
                    for _ in range(6):
                        nf, w = _fingers(max(self._pair_area(sigma_allowed, gmid) / l, self.kit.wmin_um))
                        gmid = self.tables.gmid_for_density("nmos", corner, tail / 2 / nf, w / nf, l, 0.45)
                    point = self.tables.operating_point("nmos", corner, tail / 2, w, nf, l, 0.45)
                except MearungError:
                    continue
                if gmid > GMID_SECOND_MAX:
                    continue
                c_in = point["cgg"] + point["cgd"] * gmid * drop / 2
                if best is None or c_in < best["c_in"]:
                    best = {"l": l, "w": w, "nf": nf, "gmid": gmid, "point": point, "c_in": c_in}
            if best is None:
                raise MearungError(f"{self.spec.path}: the second stage cannot meet its offset share of "
                                   f"{sigma_allowed * 1e3:.3g} mV at {tail * 1e6:.3g} uA")
            point = best["point"]
            return best, point["cdd"] + point["cgd"] + latch_input + self.resistor.cap(drop / tail) + WIRE_CAP_F

        return self._settle(second_stage_input, tau, drop, latch_input + self.resistor.cap(1e5) + WIRE_CAP_F)

    def latch_input_estimate(self):
        w, l = self.latch_input
        point = self.tables.table("nmos", "tt")
        return point.lookup("cgg_w", 10.0, l, 0.45, w) * w

    def sigma_latch(self):
        """Latch offset, input pair and cross-coupled NMOS pair added as if both were at the input."""
        w_in, l_in = self.latch_input
        w_cross, l_cross = self.latch_cross
        return math.hypot(_sigma_pair(self.mismatch, "nmos", 10.0, w_in * l_in),
                          _sigma_pair(self.mismatch, "nmos", 10.0, w_cross * l_cross))

    # LATCH
    def latch(self):
        kit, record = self.kit, self.record
        w_in, l_in = self.latch_input
        nmos, pmos = kit.nmos, kit.pmos
        devices = record.devices
        self._device("lin_p", nmos, w_in, l_in, "latch input pair, offset referred through both stages")
        self._device("lin_n", nmos, w_in, l_in, "latch input pair, offset referred through both stages")
        self._device("lfoot", nmos, 2 * w_in, kit.lmin_um, "clocked foot carries both input devices")
        for name in ("lxn_p", "lxn_n"):
            self._device(name, nmos, *self.latch_cross, "cross-coupled NMOS, sized with the input pair for offset")
        for name in ("lxp_p", "lxp_n"):
            self._device(name, pmos, 1.0, kit.lmin_um, "cross-coupled PMOS, regeneration gm")
        for name in ("lpre_op", "lpre_on", "lpre_x", "lpre_y"):
            self._device(name, pmos, kit.wmin_um * 2, kit.lmin_um, "precharge to avdd while clk is high")

    def logic(self):
        kit = self.kit
        w_n, w_p = kit.wmin_um * 2, kit.wmin_um * 4
        self._device("ckinv_n", kit.nmos, w_n, kit.lmin_um, "local clock inverter")
        self._device("ckinv_p", kit.pmos, w_p, kit.lmin_um, "local clock inverter")
        for name in ("srq_pa", "srq_pb", "srqb_pa", "srqb_pb"):
            self._device(name, kit.pmos, w_p / 2, kit.lmin_um, "NAND set-reset latch, minimum drive")
        for name in ("srq_na", "srq_nb", "srqb_na", "srqb_nb"):
            self._device(name, kit.nmos, w_n, kit.lmin_um, "NAND set-reset latch, two in series")

    def _device(self, name, model, w, l, reason, nf=None):
        if nf is None:
            nf, w = _fingers(w)
        self.record.devices[name] = {"model": model, "w": _snap(w), "l": _snap(l), "nf": nf, "reason": reason}

    def record_first_stage(self, first, drop, tau):
        record, kit = self.record, self.kit
        w, l, nf = first["w"], first["l"], first["nf"]
        area = w * l
        record.step("WL_in", "2 * (A_VT^2 + (A_beta / gm_ID)^2) / sigma_input^2",
                    {"A_VT": self.mismatch["nmos"]["a_vt_mv_um"] * 1e-3,
                     "A_beta": self.mismatch["nmos"]["a_beta_pct_um"] * 1e-2,
                     "gm_ID": first["gmid"], "sigma_input": self.share["input"]}, area, "um2",
                    "four input devices form two pairs, each adding its own variance")
        record.step("R_load1", "tau / C_out1", {"tau": tau, "C_out1": first["c_out"]}, first["resistance"], "ohm",
                    "the first stage output settles with tau; C_out1 holds both input drains, "
                    "the load and the second stage input")
        record.step("I_tail1", "drop1 / R_load1", {"drop1": drop, "R_load1": first["resistance"]}, first["tail"], "A",
                    "each output node carries both half-tails, so its drop is one tail current times R")
        gain = record.step("A1", "gm_in * R_load1", {"gm_in": first["point"]["gm"], "R_load1": first["resistance"]},
                           first["point"]["gm"] * first["resistance"], "V/V", "first stage gain at tt")
        self.gain1 = gain
        for name in ("pin_p", "pref_p", "pin_n", "pref_n"):
            self._device(name, kit.nmos, w, l, f"input pair, W*L = {area:.3g} um2 for the input offset share, "
                         f"gm/ID = {first['gmid']:.3g} /V", nf=nf)
        sigma_r = record.step("sigma_R1", "sigma_load * A1 / drop1",
                              {"sigma_load": self.share["load"], "A1": gain, "drop1": drop},
                              self.share["load"] * gain / drop, "",
                              "relative mismatch the two first stage loads may show")
        fit = self.mismatch["resistor"]
        strips, area = pelgrom.load_strips(fit, sigma_r, first["resistance"], kit.resistor_width_um,
                                           self.resistor.length, self.spec.path)
        record.step("WL_R1", "A_R^2 / (sigma_R1^2 - B_R^2 / (N_R1^3 * R_load1^2))",
                    {"A_R": fit["a_r_pct_um"] * 1e-2, "B_R": fit["b_r_ohm"], "N_R1": strips,
                     "R_load1": first["resistance"], "sigma_R1": sigma_r}, area, "um2",
                    "body area for the load share, drawn as the fewest parallel strips N_R1 that reach it; "
                    "the heads of each strip add B_R in series with a body N_R1 times the load")
        for name in ("pload_p", "pload_n"):
            self._resistor(name, first["resistance"], "first stage load, R = tau / C_out1", strips)

    def record_second_stage(self, second, drop, tau):
        record, kit = self.record, self.kit
        record.step("R_load2", "tau / C_out2", {"tau": tau, "C_out2": second["c_out"]}, second["resistance"],
                    "ohm", "the second stage settles with the same tau into the latch input")
        record.step("I_tail2", "drop2 / R_load2", {"drop2": drop, "R_load2": second["resistance"]},
                    second["tail"], "A", "one tail feeds both loads of the second stage")
        self.gain2 = record.step("A2", "gm_2 * R_load2",
                                 {"gm_2": second["point"]["gm"], "R_load2": second["resistance"]},
                                 second["point"]["gm"] * second["resistance"], "V/V", "second stage gain at tt")
        for name in ("sin_p", "sin_n"):
            self._device(name, kit.nmos, second["w"], second["l"],
                         f"second stage pair, sized for the latch offset share referred through A1, "
                         f"gm/ID = {second['gmid']:.3g} /V", nf=second["nf"])
        for name in ("sload_p", "sload_n"):
            self._resistor(name, second["resistance"], "second stage load, R = tau / C_out2")

    def _resistor(self, name, resistance, reason, strips=1):
        """Parallel strips of the kit's resistor."""
        width = self.kit.resistor_width_um
        length = self.resistor.length(strips * resistance)
        self.record.devices[name] = {"model": self.kit.resistor, "w": width, "l": _snap(length), "nf": strips,
                                     "reason": f"{reason}, {resistance / 1e3:.3g} kohm in {strips} "
                                               f"parallel strip{'s' if strips > 1 else ''}"}

    # OFFSET CLOSURE
    def offset_total(self):
        record, first, second = self.record, self.first, self.second
        mismatch = self.mismatch
        sigma_input = math.sqrt(2) * _sigma_pair(mismatch, "nmos", first["gmid"], first["w"] * first["l"])
        sigma_r1 = predict.resistor_sigma(mismatch, record.devices["pload_p"])
        drop = first["tail"] * first["resistance"]
        sigma_load = drop * sigma_r1 / self.gain1
        sigma_second = _sigma_pair(mismatch, "nmos", second["gmid"], second["w"] * second["l"])
        sigma_r2 = predict.resistor_sigma(mismatch, record.devices["sload_p"])
        sigma_second = math.hypot(sigma_second, second["tail"] * second["resistance"] * sigma_r2 / self.gain2)
        sigma_latch = self.sigma_latch()
        referred = math.hypot(sigma_second / self.gain1, sigma_latch / (self.gain1 * self.gain2))
        total = record.step(
            "sigma_os_predicted",
            "sqrt(sigma_input^2 + sigma_load^2 + (sigma_second / A1)^2 + (sigma_latch / (A1 * A2))^2 "
            "+ sigma_ladder^2)",
            {"sigma_input": sigma_input, "sigma_load": sigma_load, "sigma_second": sigma_second,
             "sigma_latch": sigma_latch, "A1": self.gain1, "A2": self.gain2, "sigma_ladder": self.share["ladder"]},
            math.sqrt(sigma_input ** 2 + sigma_load ** 2 + referred ** 2 + self.share["ladder"] ** 2), "V",
            "input-referred offset sigma, ladder share included at its full allowance")
        self.sigma_predicted = total
        record.check("tt", "offset sigma", total, self.sigma_os, "max", "V")

    # REGENERATION
    def drawn(self):
        record = self.record
        return {"cell": record.cell, "devices": record.devices, "bias": record.bias}

    def clock_to_split(self, corner_name, input_v, tail_scale=1.0):
        vdd = self.kit.corner(corner_name).vdd
        return predict.clock_to_split(self.drawn(), self.tables, self.resistor, corner_name, vdd, input_v,
                                      tail_scale)

    def regeneration(self):
        terms = self.clock_to_split("tt", 0.5 * self.lsb)
        t_split = self.record.step(
            "t_clock_to_split", "t_clock + t_discharge_x + t_discharge_out + tau * ln((avdd / 2) / v_start)",
            {name: terms[name] for name in ("t_clock", "t_discharge_x", "t_discharge_out", "tau", "v_start")},
            terms["total"], "s",
            "falling clock edge to a half-supply split of the latch outputs at 0.5 LSB: the clock inverter, "
            "the input pair discharging lx and ly and then the outputs to the PMOS threshold, and regeneration "
            "from the split the input pair built up, with the kit's wiring of the drawn latch")
        self.record.check("tt", "clock to split at 0.5 LSB", t_split, self.regeneration_limit, "max", "s")

    def latch_node(self, corner):
        """Regeneration gm and node capacitance of the latch at a half-supply split."""
        kit, devices, tables = self.kit, self.record.devices, self.tables
        vdd = kit.corner(corner).vdd
        cross_n, cross_p = devices["lxn_p"], devices["lxp_p"]
        gmid_n = tables.gmid_for_vgs("nmos", corner, vdd / 2, cross_n["w"], cross_n["l"], vdd / 2)
        gmid_p = tables.gmid_for_vgs("pmos", corner, vdd / 2, cross_p["w"], cross_p["l"], vdd / 2)
        table_n, table_p = tables.table("nmos", corner), tables.table("pmos", corner)

        def per_width(table, quantity, gmid, device, vds):
            return table.lookup(quantity, gmid, device["l"], vds, device["w"]) * device["w"]

        gm = (gmid_n * per_width(table_n, "id_w", gmid_n, cross_n, vdd / 2)
              + gmid_p * per_width(table_p, "id_w", gmid_p, cross_p, vdd / 2))
        node = (per_width(table_n, "cdd_w", gmid_n, cross_n, vdd / 2)
                + per_width(table_p, "cdd_w", gmid_p, cross_p, vdd / 2)
                + per_width(table_n, "cgg_w", gmid_n, cross_n, vdd / 2)
                + per_width(table_p, "cgg_w", gmid_p, cross_p, vdd / 2)
                + per_width(table_p, "cdd_w", 10.0, devices["lpre_op"], 0.9)
                + per_width(table_n, "cgg_w", 10.0, devices["srq_na"], 0.9)
                + per_width(table_p, "cgg_w", 10.0, devices["srq_pa"], 0.9)
                + WIRE_CAP_F)
        return gm, node

    def latch_switched_cap(self):
        """Charge drawn from avdd each cycle: lx, ly and one output fall to avss, and the clock nodes toggle."""
        devices, table_n, table_p = self.record.devices, self.tables.table("nmos", "tt"), self.tables.table("pmos", "tt")

        def cap(table, quantity, name):
            device = devices[name]
            return table.lookup(quantity, 10.0, device["l"], 0.9, device["w"]) * device["w"]

        internal = cap(table_n, "cdd_w", "lin_p") + cap(table_n, "cdd_w", "lxn_p") + cap(table_p, "cdd_w", "lpre_x")
        clock = (cap(table_n, "cgg_w", "lfoot") + 4 * cap(table_p, "cgg_w", "lpre_op")
                 + cap(table_n, "cgg_w", "ckinv_n") + cap(table_p, "cgg_w", "ckinv_p")
                 + cap(table_n, "cdd_w", "ckinv_n") + cap(table_p, "cdd_w", "ckinv_p"))
        _, node = self.latch_node("tt")
        return node + 2 * (internal + WIRE_CAP_F) + clock

    @property
    def regeneration_limit(self):
        return self.spec.budget["regeneration_fraction"] * self.half_period

    # TAILS
    def tails(self):
        kit = self.kit
        first, second = self.first, self.second
        table = self.tables.table("nmos", "tt")
        for name, current in (("ptail_p", first["tail"]), ("ptail_n", first["tail"]), ("stail", second["tail"])):
            w = current / table.lookup("id_w", 10.0, TAIL_LENGTH_UM, 0.3, 4.0)
            self._device(name, kit.nmos, max(w, kit.wmin_um), TAIL_LENGTH_UM,
                         f"tail at gm/ID = 10 /V for {current * 1e6:.3g} uA, L = 1 um for output resistance")
        tail_w = self.record.devices["ptail_p"]["w"]
        vbn = table.lookup("vgs", 10.0, TAIL_LENGTH_UM, 0.3, 4.0)
        self.record.bias = {
            "vbn_tt_v": _round(vbn),
            "common_mode_v": self.common_mode,
            "tail_current_a": _round(first["tail"]),
            "second_tail_current_a": _round(second["tail"]),
            "spread": self.spec.budget["bias_spread"],
            "note": "vbn comes from a bias generator on avdd, not yet built; its current must stay within "
                    f"+-{self.spec.budget['bias_spread'] * 100:.0f}% of the design value over the corners",
            "reference_width_um": _round(tail_w),
        }

    # CORNER CHECKS
    def check_corners(self):
        record, kit = self.record, self.kit
        spread = self.spec.budget["bias_spread"]
        first, second = self.first, self.second
        devices = record.devices
        gain_needed = next(step.result for step in record.steps if step.quantity == "A_min")
        for corner_name in CHECK_CORNERS:
            corner = kit.corner(corner_name)
            scale = 1.0 if corner_name == "tt" else 1 - spread
            tail1, tail2 = first["tail"] * scale, second["tail"] * scale
            r1 = self.resistor.resistance(devices["pload_p"]["l"], corner_name) / devices["pload_p"]["nf"]
            r2 = self.resistor.resistance(devices["sload_p"]["l"], corner_name) / devices["sload_p"]["nf"]
            out1 = corner.vdd - tail1 * r1
            out2 = corner.vdd - tail2 * r2
            low_gate = self.common_mode - self.span / 2
            high_gate = self.common_mode + self.span / 2
            try:
                input_point = self.tables.operating_point("nmos", corner_name, tail1 / 2, first["w"], first["nf"],
                                                          first["l"], self.vds_input)
                second_point = self.tables.operating_point("nmos", corner_name, tail2 / 2, second["w"],
                                                           second["nf"], second["l"], 0.45)
                tail_point = self.tables.operating_point("nmos", corner_name, tail1, devices["ptail_p"]["w"],
                                                         devices["ptail_p"]["nf"], TAIL_LENGTH_UM, 0.3)
                stail_point = self.tables.operating_point("nmos", corner_name, tail2, devices["stail"]["w"],
                                                          devices["stail"]["nf"], TAIL_LENGTH_UM, 0.3)
            except MearungError as error:
                raise MearungError(f"{self.spec.path}: at {corner_name} the operating point leaves the tables "
                                   f"({error})") from None
            source_low = low_gate - input_point["vgs"]
            source_high = high_gate - input_point["vgs"]
            record.check(corner_name, "tail saturation, lowest tap", source_low,
                         tail_point["vdsat"] + SATURATION_MARGIN_V, "min", "V")
            record.check(corner_name, "input saturation, highest tap", out1 - source_high,
                         input_point["vdsat"] + SATURATION_MARGIN_V, "min", "V")
            source2 = out1 - second_point["vgs"]
            record.check(corner_name, "second tail saturation", source2,
                         stail_point["vdsat"] + SATURATION_MARGIN_V, "min", "V")
            record.check(corner_name, "second input saturation", out2 - source2,
                         second_point["vdsat"] + SATURATION_MARGIN_V, "min", "V")
            gain1 = input_point["gm"] / (1 / r1 + 2 * input_point["gds"])
            gain2 = second_point["gm"] / (1 / r2 + second_point["gds"])
            # Mismatch is signed off at tt, so away from tt the gain only has to carry the
            # smallest step the threshold search makes (1/16 LSB) through regeneration in time.
            if corner_name == "tt":
                record.check(corner_name, "preamp gain A1 * A2", gain1 * gain2, gain_needed, "min", "V/V")
            record.check(corner_name, "clock to split at 1/16 LSB",
                         self.clock_to_split(corner_name, self.lsb / 16, scale)["total"], self.regeneration_limit,
                         "max", "s")
            record.check(corner_name, "first stage tau, tt budget plus 30%", r1 * first["c_out"],
                         self.spec.budget["preamp_tau_fraction"] * self.half_period * 1.3, "max", "s")
        self.stop_on_failed("comparator sizing does not close")

    def required_gain(self):
        """Total preamp gain that keeps the latch's share of offset within its budget."""
        sigma_latch = self.sigma_latch()
        return self.record.step("A_min", "sigma_latch / sigma_latch_share",
                                {"sigma_latch": sigma_latch, "sigma_latch_share": self.share["latch"]},
                                sigma_latch / self.share["latch"], "V/V",
                                "the latch and second stage together keep within the latch share")

    # POWER
    def power(self):
        record, spec, kit = self.record, self.spec, self.kit
        spread = spec.budget["bias_spread"]
        limit = spec.budget["power_mw"] * 1e-3
        first, second = self.first, self.second
        per_comparator = 2 * first["tail"] + second["tail"]
        switched = self.latch_switched_cap()
        for corner_name in POWER_CORNERS:
            corner = kit.corner(corner_name)
            scale = 1 + spread if corner_name == "ff_cold" else 1.0
            preamp = COMPARATORS * per_comparator * scale * corner.vdd
            latch = COMPARATORS * switched * corner.vdd ** 2 * spec.sample_rate_hz
            split = {"preamp": preamp, "latch": latch}
            for part in ("ladder", "clock", "digital"):
                split[part] = spec.power_share[part] * limit
            total = sum(split.values())
            record.power[corner_name] = {
                "split_w": {part: _round(value) for part, value in split.items()},
                "allocation_w": {part: _round(spec.power_share[part] * limit) for part in spec.power_share},
                "total_w": _round(total),
                "limit_w": limit,
                "estimated": ["preamp", "latch"],
                "allocated": ["ladder", "clock", "digital"],
            }
            record.check(corner_name, "preamp power", preamp, spec.power_share["preamp"] * limit, "max", "W")
            record.check(corner_name, "latch power", latch, spec.power_share["latch"] * limit, "max", "W")
            record.check(corner_name, "total power", total, limit, "max", "W")
        self.stop_on_failed("the power budget does not close")

    # PREDICTIONS HELD AGAINST NGSPICE
    def predict(self):
        record, kit = self.record, self.kit
        drawn = self.drawn()
        gains = {}
        for corner_name in ("tt", "ss_hot"):
            stages = predict.stage_gains(drawn, self.tables, self.resistor, corner_name, kit.corner(corner_name).vdd)
            gains[corner_name] = {name: _round(stages[name]) for name in ("A1", "A2", "A", "out1", "out2")}
        offset = predict.offset_sigma(drawn, self.tables, self.resistor, self.mismatch, "tt", kit.corner("tt").vdd)
        split = self.clock_to_split("tt", 0.5 * self.lsb)
        record.predictions = {
            "gain": gains,
            "offset_sigma_v": {name: _round(value) for name, value in offset.items()},
            "clock_to_split_s": {name: _round(split[name])
                                 for name in ("t_clock", "t_discharge_x", "t_discharge_out", "t_regeneration",
                                              "total")},
        }

    def stop_on_failed(self, what):
        failed = [check for check in self.record.checks if not check["passed"]]
        if failed:
            lines = "\n".join(f"  {c['corner']}: {c['item']} = {c['value']:.4g} {c['unit']}, "
                              f"{'at least' if c['sense'] == 'min' else 'at most'} {c['limit']:.4g}" for c in failed)
            raise MearungError(f"{self.spec.path}: {what} for {self.kit.name}:\n{lines}")


def size_comparator(kit_name, spec=None, char_folder=None):
    """Size with each latch option and keep the one that closes with the least power at ff_cold."""
    spec = spec or load_spec()
    tables = Tables(kit_name, char_folder)
    closed, outcomes = [], []
    for option in LATCH_OPTIONS:
        sizing = ComparatorSizing(spec, kit_name, char_folder, latch=option, tables=tables)
        try:
            record = sizing.size()
        except MearungError as error:
            outcomes.append({"latch": [list(pair) for pair in option], "closed": False,
                             "reason": str(error).splitlines()[-1].strip()})
            continue
        power = record.power["ff_cold"]["total_w"]
        outcomes.append({"latch": [list(pair) for pair in option], "closed": True, "power_ff_cold_w": power})
        closed.append((power, record))
    if not closed:
        lines = "\n".join(f"  latch {item['latch']}: {item['reason']}" for item in outcomes)
        raise MearungError(f"{spec.path}: no latch option closes the comparator budgets for {kit_name}:\n{lines}")
    record = least_power([record for _, record in closed])
    record.alternatives = outcomes
    return record


def least_power(records):
    return min(records, key=lambda record: record.power["ff_cold"]["total_w"])


def write_record(record, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{record.cell}.sizing.json"
    path.write_text(json.dumps(record.to_json(), indent=1) + "\n")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="mearung.sizing")
    parser.add_argument("kit")
    parser.add_argument("--spec", help="specification file, specs/flash5.toml by default")
    parser.add_argument("--out", help="output folder, build/KIT by default")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.out or ROOT / "build" / arguments.kit)
    try:
        spec = load_spec(arguments.spec)
        record = size_comparator(arguments.kit, spec)
        check_sized(record, load_kit(arguments.kit), Tables(arguments.kit), folder / "devicecheck")
    except MearungError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(write_record(record, folder))
    return 0


if __name__ == "__main__":
    sys.exit(main())
