import argparse
import json
import math
import sys
from dataclasses import asdict, dataclass, field
from pathlib import Path

from scipy.optimize import brentq

from mearung import ROOT, MearungError, read_json
from mearung.devicecheck import check_sized
from mearung.gmid import GmidTable
from mearung.kits import load_kit
from mearung import latch_timing, pelgrom, predict
from mearung.resistor import ResistorTable
from mearung.spec import load_spec

COMPARATORS = 31
CHECKED_COMPARATORS = (1, 16, 31)      # both ends of the bank and its middle
SATURATION_MARGIN_V = 0.05
LATCH_OVERDRIVE_V = 0.2
FINGER_MAX_UM = 8.0
DEVICE_GRID_UM = 0.01

# Corners the sizing is checked at, and the table each one reads
CHECK_CORNERS = {"tt": "tt", "ss_hot": "ss_hot", "ff_cold": "ff_cold", "ss_cold": "ss_cold", "tt_min": "tt"}
POWER_CORNERS = ("ss_hot", "ff_cold")      # the double-tail candidate's, which draws no tail bias

# Tail currents the bias generator predicts, and the end each check takes
TAIL_ENDS = ("current_a", "low_a", "high_a", "power_a")
HIGH_TAIL = "tail +3 sigma"          # saturation margins, common mode, drop
LOW_TAIL = "tail -3 sigma"           # gain, offset, clock to split, tau
BANK_TAIL = "bank tails +3 sigma"    # power
STATE_DEVICES = ("pin_p", "pload_p", "ptail_p")
STATE_KEYS = ("tail_current_a", "reference_width_um", "common_mode_v")
BIAS_SEARCHES = 3

# Candidate lengths
INPUT_LENGTHS_UM = (0.3, 0.4, 0.5, 0.7, 1.0, 1.4, 2.0)
SECOND_LENGTHS_UM = (0.3, 0.4, 0.5, 0.7, 1.0, 1.4, 2.0)
TAIL_LENGTH_UM = 1.0
GMID_INPUT_MAX = 24.0          # above this the input pair is in weak inversion and slow
GMID_INPUT_MIN = 14.0          # below this the first stage gives too little gain per current
GMID_SECOND_MAX = 26.0
SETTLE_ITERATIONS = 12
HEADROOM_ITERATIONS = 10
OFFSET_ITERATIONS = 10
DROP_MAX_V = 0.6
OFFSET_TARGET = 0.98           # of the comparator's own offset budget, left as margin
LATCH_REFERRED_MARGIN = 1.1     # on the latch's own offset, read at the worst corner of the last pass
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
    open: list = field(default_factory=list)

    def step(self, quantity, equation, inputs, result, unit, reason):
        self.steps.append(Step(quantity, equation, {k: rounded(v) for k, v in inputs.items()},
                               rounded(result), unit, reason))
        return result

    def check(self, corner, item, value, limit, sense, unit):
        passed = bool(value >= limit if sense == "min" else value <= limit)
        self.checks.append({"corner": corner, "item": item, "value": rounded(value),
                            "limit": rounded(limit), "sense": sense, "unit": unit, "passed": passed})
        return passed

    def to_json(self):
        data = asdict(self)
        data["steps"] = [asdict(step) if isinstance(step, Step) else step for step in self.steps]
        return data


def rounded(value):
    if isinstance(value, float):
        return float(f"{value:.5g}")
    return value


def on_grid(value):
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
        if smallest == target:
            return high
        if largest == target:
            return low
        return brentq(lambda gmid: table.lookup(quantity, gmid, l, vds, w_finger) - target, low, high,
                      xtol=1e-6 * high)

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


def finger_split(w):
    nf = max(1, math.ceil(w / FINGER_MAX_UM - 1e-9))
    return nf, on_grid(w / nf) * nf


def offset_shares(record, spec, lsb):
    """Input-referred offset sigma of one comparator and the part of it each share of the variance allows."""
    sigma = record.step("sigma_os", "offset_sigma_lsb * LSB",
                        {"offset_sigma_lsb": spec.budget["offset_sigma_lsb"], "LSB": lsb},
                        spec.budget["offset_sigma_lsb"] * lsb, "V",
                        "input-referred offset sigma of one comparator")
    share = {}
    for part, fraction in spec.offset_share.items():
        share[part] = record.step(f"sigma_{part}", "sigma_os * sqrt(share)", {"sigma_os": sigma, "share": fraction},
                                  sigma * math.sqrt(fraction), "V",
                                  f"offset allowed to the {part}, its share of the variance")
    return sigma, share


def print_open(record):
    """One line on stderr for each check the record leaves open."""
    for check in record.open:
        bound = "at least" if check["sense"] == "min" else "at most"
        print(f"open: {check['corner']}: {check['item']} = {check['value']:.4g} {check['unit']}, {bound} "
              f"{check['limit']:.4g}", file=sys.stderr)


class TailBias:
    """Bias generator sized for the comparator as it stands, and the tail currents it predicts.

    A state is keyed by the devices and bias keys the generator and the first-stage model read,
    so the generator is sized again whenever the load, input pair, tails, design current or
    common mode change, and a state the sizing returns to is not sized twice. The core units
    come from a full search on the first state the generator can be sized for, and are kept
    until settle() searches again.
    """

    def __init__(self, kit, tables, mismatch, resistor, char_folder=None):
        # mearung.bias imports this module, so it is imported here
        from mearung import bias
        self.generator = bias.BiasSizing(kit, tables, mismatch, resistor, bias.Units.load(kit.name, char_folder))
        self.largest = (bias.CORE_UNITS_MAX, max(bias.MIRROR_UNITS))
        self.sigmas = bias.SIGMAS
        self.core = None
        self.last = None
        self.searched = []
        self._states = {}

    @staticmethod
    def key(drawn):
        devices, bias = drawn["devices"], drawn["bias"]
        return json.dumps([[devices.get(name) for name in STATE_DEVICES], [bias.get(key) for key in STATE_KEYS]],
                          sort_keys=True)

    def state(self, drawn):
        key = self.key(drawn)
        if key not in self._states:
            try:
                if self.core is None:
                    # The largest core is tried first, so that a state on which even it misses the
                    # reference sigma skips the full search; settle() searches in full on the last state
                    self._size(drawn, self.largest)
                self._states[key] = self._size(drawn, self.core)
                self.core = self.last["core"]
            except MearungError:
                # The first passes size the loads for the whole offset share, in fewer strips, which
                # can leave the generator short of its reference sigma. Such a state takes the last
                # sized state's currents in proportion to its own design current.
                self._states[key] = self._carried(drawn)
        return self._states[key]

    def _size(self, drawn, core):
        record = self.generator.size(drawn, core=core)
        if record.open:
            lines = "\n".join(f"  {check['corner']}: {check['item']} = {check['value']:.4g} {check['unit']}, limit "
                              f"{check['limit']:.4g}" for check in record.open)
            raise MearungError(f"sizing record of {drawn['cell']}: the bias generator sized for it fails its "
                               f"checks:\n{lines}")
        design = float(drawn["bias"]["tail_current_a"])
        self.last = {"record": record, "core": tuple(record.bias["core_units"]), "design": design,
                     "currents": self.generator.tail_currents(), "sigma": dict(self.generator.sigma),
                     "reference_scale": {corner: values["output_current_a"] / design
                                         for corner, values in self.generator.corners.items()},
                     "scales": {}}
        return self.last

    def _carried(self, drawn):
        design = float(drawn["bias"]["tail_current_a"])
        if self.last is None:
            return {"record": None, "design": design, "scales": {},
                    "currents": {corner: dict.fromkeys(TAIL_ENDS, design) for corner in CHECK_CORNERS},
                    "reference_scale": dict.fromkeys(CHECK_CORNERS, 1.0)}
        ratio = design / self.last["design"]
        return {"record": None, "design": design, "scales": {}, "reference_scale": self.last["reference_scale"],
                "currents": {corner: {end: value * ratio for end, value in ends.items()}
                             for corner, ends in self.last["currents"].items()}}

    def settle(self, drawn):
        """Size the generator with a full core search on this state; False when the search keeps other
        core units than the states so far were sized with.

        Every state is dropped then, so the sizing must run again on the new units. A state the
        generator cannot be sized for is an error here.
        """
        found = self._size(drawn, None)
        self.searched.append(found["core"])
        if found["core"] == self.core:
            self._states[self.key(drawn)] = found
            return True
        self.core = found["core"]
        self._states.clear()
        return False

    def current(self, drawn, corner, end):
        """One tail's predicted current at a corner: current_a, low_a, high_a or power_a."""
        currents = self.state(drawn)["currents"]
        if corner not in currents or end not in TAIL_ENDS:
            raise MearungError(f"sizing record of {drawn['cell']}: the bias generator predicts no '{end}' at "
                               f"{corner}")
        return currents[corner][end]

    def scale(self, drawn, corner, end, tail_of):
        """Reference current over the design current at which the first-stage tail carries an end's current.

        tail_of(corner, scale) gives the first-stage tail current of the model at the common mode.
        The generator's own output current puts the tail at the predicted current; an end moves
        it in proportion, and one step on the model takes up the tail's moved drain level, which
        leaves the tail within 2e-5 of the end's current.
        """
        state = self.state(drawn)
        if (corner, end) not in state["scales"]:
            target = self.current(drawn, corner, end)
            guess = state["reference_scale"][corner] * target / state["currents"][corner]["current_a"]
            state["scales"][corner, end] = guess * target / tail_of(corner, guess)
        return state["scales"][corner, end]

    def section(self, drawn, tail_of):
        """The record's account of the prediction: the tail currents at every point, the sigmas, and at each
        check corner the reference scale that gives each end, for a bench's ideal source."""
        state = self.state(drawn)
        if state["record"] is None:
            raise MearungError(f"sizing record of {drawn['cell']}: the bias generator was not sized for the "
                               "state that stands")
        return {
            "source": "bias generator prediction",
            "cell": state["record"].cell,
            "core_units": list(state["core"]),
            "sigmas": self.sigmas,
            "sigma": {name: rounded(state["sigma"][name]) for name in ("reference", "tail_mirror", "tail")},
            "corners": {corner: {end: rounded(values[end]) for end in TAIL_ENDS}
                        for corner, values in state["currents"].items()},
            "reference_scales": {corner: {end: rounded(self.scale(drawn, corner, end, tail_of)) for end in TAIL_ENDS}
                                 for corner in CHECK_CORNERS},
        }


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
    TAU_REASON = "each preamp stage settles with tau, a third of the half period"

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
        self.levels = spec.levels
        self.half_period = spec.half_period_s
        self.tail_bias = TailBias(self.kit, self.tables, self.mismatch, self.resistor, char_folder)
        self.latch_referred = None

    # OFFSET BUDGET
    def offset_budget(self):
        self.sigma_os, self.share = offset_shares(self.record, self.spec, self.lsb)
        self.allowance = dict(self.share)

    # SWING
    def swing(self):
        record, levels = self.record, self.levels
        full_scale = self.kit_spec.full_scale_vpp
        self.ladder_span = record.step("ladder_span", "full_scale_vpp / 2", {"full_scale_vpp": full_scale},
                                       full_scale / 2, "V", "vrefp - vrefn, in 32 equal segments")
        self.tap_excursion = record.step(
            "tap_excursion", "(levels / 2 - 1) / levels * ladder_span",
            {"levels": levels, "ladder_span": self.ladder_span}, (levels / 2 - 1) / levels * self.ladder_span, "V",
            "taps 1 and 31, which comparators 1 and 31 see, lie this far either side of the common mode")
        self.input_excursion = record.step(
            "input_excursion", "full_scale_vpp / 4", {"full_scale_vpp": full_scale}, full_scale / 4, "V",
            "each input at full scale, a quarter of the differential peak to peak about the common mode")

    def tap(self, index):
        """Ladder tap voltage, index 0 at vrefn and levels at vrefp."""
        return self.common_mode - self.ladder_span / 2 + index * self.ladder_span / self.levels

    def gate_levels(self):
        """Gate level of a balanced input pair at the thresholds of the checked comparators and at full scale."""
        levels = {}
        for k in CHECKED_COMPARATORS:
            levels[f"comparator {k}, pair P at threshold"] = self.tap(self.levels - k)
            levels[f"comparator {k}, pair N at threshold"] = self.tap(k)
        levels["full scale, highest input"] = self.common_mode + self.input_excursion
        levels["full scale, lowest input"] = self.common_mode - self.input_excursion
        return levels

    # INPUT DEVICES AND FIRST STAGE
    def _pair_area(self, sigma_pair, gmid):
        """Gate area of one matched pair whose input-referred sigma is sigma_pair."""
        fit = self.mismatch["nmos"]
        return (math.hypot(fit["a_vt_mv_um"] * 1e-3, fit["a_beta_pct_um"] * 1e-2 / gmid) / sigma_pair) ** 2

    def _settle(self, stage, tau, drop, c_out, loads_per_tail):
        """Iterate a stage's output capacitance and tail current until they agree.

        A load that carries one tail drops drop at tail = drop / R; one that carries half a tail
        needs twice that current for the same drop.
        """
        for _ in range(SETTLE_ITERATIONS):
            tail = loads_per_tail * drop * c_out / tau
            state, new_c_out = stage(tail)
            converged = abs(new_c_out - c_out) < 0.005 * c_out
            c_out = new_c_out
            if converged:
                break
        else:
            raise MearungError(f"{self.spec.path}: the {stage.__name__.replace('_', ' ')} load capacitance did "
                               f"not settle in {SETTLE_ITERATIONS} steps")
        state.update(c_out=c_out, resistance=tau / c_out, tail=loads_per_tail * drop * c_out / tau)
        return state

    def _wiring(self, node):
        """Wiring of a differential node, the coupling to its twin counted twice."""
        wiring = self.kit.wiring
        return wiring[node] + wiring[f"{node}_{node[:-1]}n"]

    def load_plan(self, resistance, sigma_r):
        """Strips of the kit's resistor for one load, as few as hold its relative mismatch within sigma_r,
        and the capacitance at its output: the kit's model puts half of each strip's body capacitance
        at each end."""
        strips, _ = pelgrom.load_strips(self.mismatch["resistor"], sigma_r, resistance, self.kit.resistor_width_um,
                                        self.resistor.length, self.spec.path)
        length = self.resistor.length(strips * resistance)
        return strips, length, strips * self.kit.resistor_cap_f_per_um * length / 2

    @staticmethod
    def load_sigma(allowance, gain, drop):
        """Relative load mismatch that keeps the load's offset, referred to the stage input, within allowance."""
        return allowance * gain / drop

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
                                   f"input offset share of {self.allowance['input'] * 1e3:.3g} mV at "
                                   f"{tail * 1e6:.3g} uA a tail")
            state, load = best
            sigma_r = self.load_sigma(self.allowance["load"], state["gmid"] * drop / 2, drop)
            state["sigma_r"] = sigma_r
            state["strips"], state["strip_length"], c_load = self.load_plan(drop / tail, sigma_r)
            return state, load + self.c_next + c_load + self._wiring("o1p")

        return self._settle(first_stage_input, tau, drop, 60e-15, 1)

    def _input_at_length(self, l, current, corner):
        """gm/ID, width and fingers of an input device at length l holding the input offset share."""
        gmid = 20.0
        for _ in range(8):
            nf, w = finger_split(self._pair_area(self.allowance["input"] / math.sqrt(2), gmid) / l)
            gmid = self.tables.gmid_for_density("nmos", corner, current / nf, w / nf, l, self.vds_input)
        return gmid, w, nf

    # SECOND STAGE
    def second_stage(self, tau, drop, first):
        corner = "tt"
        gain1 = first["gmid"] * drop / 2
        sigma_allowed = self.second_allowance() * gain1
        latch_input = self.latch_input_estimate()

        def second_stage_input(tail):
            # One pair here, so it takes the whole allowance; the length with the least input
            # capacitance, Miller part included, wins.
            best = None
            for l in SECOND_LENGTHS_UM:
                gmid = 20.0
                try:
                    for _ in range(6):
                        nf, w = finger_split(max(self._pair_area(sigma_allowed, gmid) / l, self.kit.wmin_um))
                        gmid = self.tables.gmid_for_density("nmos", corner, tail / 2 / nf, w / nf, l, 0.45)
                    point = self.tables.operating_point("nmos", corner, tail / 2, w, nf, l, 0.45)
                except MearungError:
                    continue
                if gmid > GMID_SECOND_MAX:
                    continue
                c_in = point["cgg"] + point["cgd"] * gmid * drop
                if best is None or c_in < best["c_in"]:
                    best = {"l": l, "w": w, "nf": nf, "gmid": gmid, "point": point, "c_in": c_in}
            if best is None:
                raise MearungError(f"{self.spec.path}: the second stage cannot meet its offset share of "
                                   f"{sigma_allowed * 1e3:.3g} mV at {tail * 1e6:.3g} uA")
            point = best["point"]
            sigma_r = self.load_sigma(self.allowance["latch"] * gain1, best["gmid"] * drop, drop)
            best["sigma_r"] = sigma_r
            best["strips"], best["strip_length"], c_load = self.load_plan(2 * drop / tail, sigma_r)
            return best, point["cdd"] + point["cgd"] + latch_input + c_load + self._wiring("o2p")

        return self._settle(second_stage_input, tau, drop, latch_input + 10e-15, 2)

    def second_allowance(self):
        """Part of the latch share left to the second pair once the latch's own referred offset is taken."""
        share = self.allowance["latch"]
        if self.latch_referred is None:
            return share / math.sqrt(2)
        return math.sqrt(max(share ** 2 - (LATCH_REFERRED_MARGIN * self.latch_referred) ** 2, share ** 2 / 2))

    def latch_input_estimate(self):
        w, l = self.latch_input
        point = self.tables.table("nmos", "tt")
        return point.lookup("cgg_w", 10.0, l, 0.45, w) * w

    # LATCH
    def latch(self):
        kit = self.kit
        w_in, l_in = self.latch_input
        nmos, pmos = kit.nmos, kit.pmos
        self._device("lin_p", nmos, w_in, l_in, "latch input pair, offset referred through both stages")
        self._device("lin_n", nmos, w_in, l_in, "latch input pair, offset referred through both stages")
        self._device("lfoot", nmos, 2 * w_in, kit.lmin_um, "clocked foot carries both input devices")
        for name in ("lxn_p", "lxn_n"):
            self._device(name, nmos, *self.latch_cross, "cross-coupled NMOS, sized with the input pair for offset")
        for name in ("lxp_p", "lxp_n"):
            self._device(name, pmos, *self.latch_cross,
                         "cross-coupled PMOS, as large as the NMOS pair, whose offset it matches after the "
                         "latch's own integration gain")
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
            nf, w = finger_split(w)
        self.record.devices[name] = {"model": model, "w": on_grid(w), "l": on_grid(l), "nf": nf, "reason": reason}

    def _resistor(self, name, strips, length, resistance, reason):
        self.record.devices[name] = {"model": self.kit.resistor, "w": self.kit.resistor_width_um, "l": on_grid(length),
                                     "nf": strips, "reason": f"{reason}, {resistance / 1e3:.3g} kohm in {strips} "
                                                             f"parallel strip{'s' if strips > 1 else ''}"}

    # TAILS
    def tails(self):
        """Bias reference and tails.

        The reference is a diode at gm/ID = 10 /V carrying the first-stage tail current, and its
        VGS is vbn. Each tail takes vbn at its gate and is sized to carry its design current at
        its own drain level at tt with the inputs at the common mode, which lies below the
        reference's VDS, so a copy of the reference would carry less.
        """
        kit, first, second = self.kit, self.first, self.second
        table = self.tables.table("nmos", "tt")
        vbn = 0.8
        for _ in range(predict.OPERATING_ITERATIONS):
            w_ref = first["tail"] / table.lookup("id_w", 10.0, TAIL_LENGTH_UM, vbn, 4.0)
            vbn = table.lookup("vgs", 10.0, TAIL_LENGTH_UM, vbn, w_ref)
        w_ref = first["tail"] / table.lookup("id_w", 10.0, TAIL_LENGTH_UM, vbn, w_ref)
        reasons = {}
        for name, current in (("ptail_p", first["tail"]), ("ptail_n", first["tail"]), ("stail", second["tail"])):
            reasons[name] = f"tail for {current * 1e6:.3g} uA from vbn at its own drain level, L = 1 um for output " \
                            "resistance"
            self._device(name, kit.nmos, max(w_ref * current / first["tail"], kit.wmin_um), TAIL_LENGTH_UM,
                         reasons[name])
        self.record.bias = {
            "vbn_tt_v": rounded(vbn),
            "common_mode_v": self.common_mode,
            "latch_common_mode_v": rounded(self.kit.corner("tt").vdd - self.drop),
            "tail_current_a": rounded(first["tail"]),
            "second_tail_current_a": rounded(second["tail"]),
            "reference_width_um": on_grid(w_ref),
        }
        point = predict.stage_gains(self.drawn(), self.tables, self.resistor, "tt", self.kit.corner("tt").vdd,
                                    mirror=False)
        for name, current, drain in (("ptail_p", first["tail"], point["source1"]),
                                     ("ptail_n", first["tail"], point["source1"]),
                                     ("stail", second["tail"], point["source2"])):
            self._device(name, kit.nmos, max(self.tail_width(current, vbn, drain), kit.wmin_um), TAIL_LENGTH_UM,
                         reasons[name])

    def tail_width(self, current, vbn, vds):
        """Width of a tail that carries current with its gate at vbn and its drain at vds, at tt."""
        table = self.tables.table("nmos", "tt")
        w = FINGER_MAX_UM / 2
        for _ in range(predict.OPERATING_ITERATIONS):
            nf, _ = finger_split(w)
            gmid = self.tables.gmid_for_vgs("nmos", "tt", vbn, w / nf, TAIL_LENGTH_UM, predict.table_vds(vds))
            w = current / table.lookup("id_w", gmid, TAIL_LENGTH_UM, predict.table_vds(vds), w / nf)
        return w

    def drawn(self):
        record = self.record
        return {"cell": record.cell, "devices": record.devices, "bias": record.bias}

    # TAIL CURRENTS FROM THE BIAS GENERATOR
    def stage_tail(self, corner_name, scale):
        """First-stage tail current at the common mode, the reference fed with scale times the design current."""
        from mearung.single_stage import stage_point

        return stage_point(self.drawn(), self.tables, self.resistor, corner_name, self.kit.corner(corner_name).vdd,
                           scale)["tail1"]

    def tail_scale(self, corner_name, end):
        """Reference scale at which the first-stage tail carries the bias generator's current_a, low_a, high_a
        or power_a at one corner."""
        return self.tail_bias.scale(self.drawn(), corner_name, end, self.stage_tail)

    def tail_ratio(self, corner_name, end):
        """One tail's predicted current at an end over its design current."""
        drawn = self.drawn()
        return self.tail_bias.current(drawn, corner_name, end) / predict._bias(drawn, "tail_current_a")

    # HEADROOM
    def headroom(self):
        """Common mode and drop the sized devices need at every check corner, each tail at its high end.

        The lowest input keeps the first-stage tail saturated, which sets the common mode. The
        highest input keeps the input devices saturated and the lowest first-stage output keeps
        the second tail saturated, which set the drop. The drop is stated at tt and grows at a
        corner with the tail current and the load resistance.
        """
        drawn = self.drawn()
        common_mode, drop = self.common_mode, math.inf
        for corner_name in CHECK_CORNERS:
            vdd, scale = self.kit.corner(corner_name).vdd, self.tail_scale(corner_name, "high_a")
            low = predict.stage_gains(drawn, self.tables, self.resistor, corner_name, vdd, scale,
                                      gate=self.common_mode - self.input_excursion)
            high = predict.stage_gains(drawn, self.tables, self.resistor, corner_name, vdd, scale,
                                       gate=self.common_mode + self.input_excursion)
            common_mode = max(common_mode, self.common_mode + SATURATION_MARGIN_V - low["margins"]["tail"])
            slack = min(high["margins"]["input"], high["margins"]["second tail"]) - SATURATION_MARGIN_V
            growth = self.tail_ratio(corner_name, "high_a") * self.resistor.resistance(100.0, corner_name) \
                / self.resistor.resistance(100.0, "tt")
            drop = min(drop, self.drop + slack / growth)
        return math.ceil(common_mode * 100 - 1e-9) / 100, min(drop, DROP_MAX_V)

    def size_for_headroom(self, tau):
        """Size both stages at a common mode and drop until the headroom they need agrees."""
        vdd_min = self.kit_spec.supply_min_v
        table = self.tables.table("nmos", "ss_cold")
        self.common_mode = math.ceil((self.input_excursion + table.lookup("vgs", 18.0, 0.5, 0.45, 4.0)
                                      + table.lookup("vdsat", 10.0, TAIL_LENGTH_UM, 0.2, 4.0)
                                      + 2 * SATURATION_MARGIN_V) * 100) / 100
        self.drop = min(DROP_MAX_V, vdd_min - (self.common_mode + self.input_excursion
                                               - table.lookup("vgs", 1.0, 0.5, 0.45, 4.0) + SATURATION_MARGIN_V))
        held, tried, circled = [], [], False
        for _ in range(HEADROOM_ITERATIONS):
            self.vds_input = max(0.2, self.kit.corner("tt").vdd - self.drop - self.common_mode + 0.7)
            self.size_stages(tau)
            common_mode, drop = self.headroom()
            if drop <= 0:
                raise MearungError(f"{self.spec.path}: no load drop keeps the input devices and the second tail "
                                   f"saturated at a common mode of {common_mode:.3g} V")
            if common_mode != self.common_mode:
                held, tried = [], []
            else:
                tried.append(self.drop)
                if drop >= self.drop:
                    held.append(self.drop)
                if abs(drop - self.drop) < 0.002:
                    if drop >= self.drop:
                        return

                    # Just short of the margin: one more pass a millivolt below what the last one allows
                    self.drop = drop - 0.001
                    continue

                # The bias generator draws its output mirror in whole units, so its tail currents step as
                # the design current moves, and the drop can circle a few millivolts wide. Once it comes
                # back near a drop already sized, the largest drop whose stages held their margins stands.
                if held and any(abs(drop - earlier) < 0.002 for earlier in tried):
                    circled = True
                    break
            self.common_mode, self.drop = common_mode, min(drop, self.drop) if common_mode > self.common_mode else drop
        if circled and max(held) == self.drop:
            return
        if held:
            self.drop = max(held)
            self.vds_input = max(0.2, self.kit.corner("tt").vdd - self.drop - self.common_mode + 0.7)
            self.size_stages(tau)
            common_mode, drop = self.headroom()
            if common_mode == self.common_mode and drop >= self.drop:
                return
        raise MearungError(f"{self.spec.path}: the common mode and load drop did not settle in "
                           f"{HEADROOM_ITERATIONS} steps")

    def size_stages(self, tau):
        """Both stages, the second stage's input loading the first, then the latch and tails.

        A change of input length can make the search cycle between two or three states. A state
        whose first stage was sized for at least the second stage's input it then drives meets
        tau, so after the last step the one of those with the least tail current stands.
        """
        self.c_next = 20e-15
        sufficient = []
        for _ in range(SETTLE_ITERATIONS):
            first = self.first_stage(tau, self.drop)
            second = self.second_stage(tau, self.drop, first)
            if abs(second["c_in"] - self.c_next) < 0.02 * self.c_next:
                break
            if second["c_in"] <= self.c_next:
                sufficient.append((2 * first["tail"] + second["tail"], first, second))

            # Half steps, because a change of input length can swing the load back and forth
            self.c_next = 0.5 * (self.c_next + second["c_in"])
        else:
            if not sufficient:
                raise MearungError(f"{self.spec.path}: the second stage input capacitance did not settle in "
                                   f"{SETTLE_ITERATIONS} steps")
            _, first, second = min(sufficient, key=lambda state: state[0])
        self.first, self.second = first, second
        self.place_devices()
        self.tails()

    def place_devices(self):
        kit, first, second = self.kit, self.first, self.second
        self.latch()
        self.logic()
        for name in ("pin_p", "pref_p", "pin_n", "pref_n"):
            self._device(name, kit.nmos, first["w"], first["l"],
                         f"input pair, W*L = {first['w'] * first['l']:.3g} um2 for the input offset share, "
                         f"gm/ID = {first['gmid']:.3g} /V", nf=first["nf"])
        for name in ("sin_p", "sin_n"):
            self._device(name, kit.nmos, second["w"], second["l"],
                         f"second stage pair, sized for the latch offset share referred through A1, "
                         f"gm/ID = {second['gmid']:.3g} /V", nf=second["nf"])
        for name in ("pload_p", "pload_n"):
            self._resistor(name, first["strips"], first["strip_length"], first["resistance"],
                           "first stage load, R = tau / C_out1")
        for name in ("sload_p", "sload_n"):
            self._resistor(name, second["strips"], second["strip_length"], second["resistance"],
                           "second stage load, R = tau / C_out2")

    # OFFSET CLOSURE
    def offsets(self):
        """Predicted offset sigma at every check corner, each tail at its low end, ladder share included."""
        drawn, ladder = self.drawn(), self.share["ladder"]
        result = {}
        for corner_name in CHECK_CORNERS:
            terms = self.offset_terms(drawn, corner_name)
            terms["with_ladder"] = math.hypot(terms["total"], ladder)
            result[corner_name] = terms
        return result

    def offset_terms(self, drawn, corner_name):
        """Offset sigma of the comparator alone at one check corner, each tail at its low end."""
        return predict.offset_sigma(drawn, self.tables, self.resistor, self.mismatch, corner_name,
                                    self.kit.corner(corner_name).vdd, self.tail_scale(corner_name, "low_a"),
                                    self.lsb / 16)

    def size(self):
        spec, record = self.spec, self.record
        self.offset_budget()
        self.swing()
        tau = record.step("tau", "preamp_tau_fraction * T/2",
                          {"preamp_tau_fraction": spec.budget["preamp_tau_fraction"], "T/2": self.half_period},
                          spec.budget["preamp_tau_fraction"] * self.half_period, "s",
                          self.TAU_REASON)

        offsets = self.close_with_bias(tau)
        self.record_sizing(tau, offsets)
        self.regeneration()
        self.check_corners(offsets)
        self.power()
        self.predict()
        return self.record

    def close_offset(self, tau):
        """The comparator's own allowances scale together until the offset just closes at the worst
        corner, and the second pair takes what the latch leaves of its share."""
        own = math.sqrt(self.sigma_os ** 2 - self.share["ladder"] ** 2)
        for _ in range(OFFSET_ITERATIONS):
            second = self.second_allowance()
            self.size_for_headroom(tau)
            offsets = self.offsets()
            self.latch_referred = max(terms["latch"] for terms in offsets.values())
            worst = max(offsets, key=lambda name: offsets[name]["with_ladder"])
            scale = OFFSET_TARGET * own / offsets[worst]["total"]
            settled = abs(self.second_allowance() / second - 1) < 0.02 and scale < 1.02
            if offsets[worst]["with_ladder"] <= self.sigma_os and settled:
                break
            for part in ("input", "load", "latch"):
                self.allowance[part] *= scale
        return offsets

    def close_with_bias(self, tau):
        """Close the offset on the bias generator's tail currents, then search its core units again.

        The loop runs on the core units of the first search. Should the search on the closed state
        keep others, the loop runs again on those, and the record's bias section takes the tail
        currents of the state that stands.
        """
        for _ in range(BIAS_SEARCHES):
            offsets = self.close_offset(tau)
            if self.tail_bias.settle(self.drawn()):
                self.record.bias["tail_prediction"] = self.tail_bias.section(self.drawn(), self.stage_tail)
                return offsets
        found = ", ".join(str(core) for core in self.tail_bias.searched)
        raise MearungError(f"{self.spec.path}: the bias generator's core units did not settle in {BIAS_SEARCHES} "
                           f"searches, which kept (core_n1, mirror side) {found}")

    def record_tails(self):
        """One step for each check corner: the first-stage tail current the bias generator predicts."""
        section = self.record.bias["tail_prediction"]
        for corner_name in CHECK_CORNERS:
            ends = section["corners"][corner_name]
            self.record.step(f"I_tail1_{corner_name}", "bias generator output mirrored at the tail's own drain "
                             "level, ends at I (1 -+ 3 sigma_tail) and the bank at 3 sigma of the shared reference",
                             {"low": ends["low_a"], "high": ends["high_a"], "power": ends["power_a"],
                              "sigma_tail": section["sigma"]["tail"]}, ends["current_a"], "A",
                             f"one first-stage tail at {corner_name}; gain, offset, clock to split and tau take "
                             "the low end, saturation margins, common mode and drop the high end, power the bank")

    def record_sizing(self, tau, offsets):
        record, first, second = self.record, self.first, self.second
        self.record_tails()
        scale = self.allowance["input"] / self.share["input"]
        record.step("allowance_scale", "min over corners of sigma_own / sigma_own_predicted",
                    {"sigma_own": math.sqrt(self.sigma_os ** 2 - self.share["ladder"] ** 2)}, scale, "",
                    "the input, load and latch allowances shrink together until the offset closes at the "
                    "worst check corner with each tail at its low end")
        record.step("v_cm", "max over corners of (v_cm - input_excursion) - VGS_in - VDSsat_tail >= margin",
                    {"input_excursion": self.input_excursion, "margin": SATURATION_MARGIN_V}, self.common_mode, "V",
                    "the lowest input keeps the first-stage tail saturated at every check corner with the tail "
                    "at its high end, rounded up to 10 mV")
        record.step("drop", "min over corners of drop at which the highest input keeps the input devices, "
                    "and the lowest first-stage output the second tail, saturated",
                    {"margin": SATURATION_MARGIN_V, "drop_max": DROP_MAX_V}, self.drop, "V",
                    "load drop at tt of both stages; it grows at a corner with the tail current at its high end "
                    "and the load resistance, so the latch input sits at avdd - drop")
        area = first["w"] * first["l"]
        record.step("WL_in", "2 * (A_VT^2 + (A_beta / gm_ID)^2) / sigma_input^2",
                    {"A_VT": self.mismatch["nmos"]["a_vt_mv_um"] * 1e-3,
                     "A_beta": self.mismatch["nmos"]["a_beta_pct_um"] * 1e-2,
                     "gm_ID": first["gmid"], "sigma_input": self.allowance["input"]}, area, "um2",
                    "four input devices form two pairs, each adding its own variance")
        record.step("R_load1", "tau / C_out1", {"tau": tau, "C_out1": first["c_out"]}, first["resistance"], "ohm",
                    "C_out1 holds both input drains, the load strips as drawn, the second stage input and the "
                    "kit's wiring of o1p")
        self.record_load(1, first, "the first-stage loads' own offset, sigma_R1 * drop / A1, within the load "
                                   "allowance")
        record.step("I_tail1", "drop / R_load1", {"drop": self.drop, "R_load1": first["resistance"]},
                    first["tail"], "A", "each output node carries both half-tails, so its drop is one tail "
                    "current times R")
        record.step("R_load2", "tau / C_out2", {"tau": tau, "C_out2": second["c_out"]}, second["resistance"],
                    "ohm", "C_out2 holds the second stage drain, its load strips, the latch input and the kit's "
                    "wiring of o2p")
        self.record_load(2, second, "the second-stage loads' own offset, sigma_R2 * drop / A2, referred through "
                                    "A1, within the latch allowance")
        record.step("I_tail2", "2 * drop / R_load2", {"drop": self.drop, "R_load2": second["resistance"]},
                    second["tail"], "A", "each second-stage load carries half the tail")
        gains = predict.stage_gains(self.drawn(), self.tables, self.resistor, "tt", self.kit.corner("tt").vdd)
        self.gain1 = record.step("A1", "gm_in / (1 / R_load1 + 2 gds_in)",
                                 {"gm_in": gains["first"]["gm"], "R_load1": gains["R1"]}, gains["A1"], "V/V",
                                 "first stage gain at tt")
        self.gain2 = record.step("A2", "gm_2 / (1 / R_load2 + gds_2)",
                                 {"gm_2": gains["second"]["gm"], "R_load2": gains["R2"]}, gains["A2"], "V/V",
                                 "second stage gain at tt")
        for corner_name, terms in offsets.items():
            record.step(f"sigma_os_{corner_name}",
                        "sqrt(sigma_input^2 + sigma_load^2 + sigma_second^2 + sigma_latch^2 + sigma_ladder^2)",
                        {name: terms[name] for name in ("input", "load", "second", "latch", "integration_gain")},
                        terms["with_ladder"], "V",
                        f"input-referred offset sigma at {corner_name} with each tail at its low end; the latch "
                        "pairs are referred through both stages and the cross pairs also through the latch's "
                        "integration gain")

    def record_load(self, stage, state, reason):
        """Steps of one stage's load: the strips in parallel and the body area the resistor law asks for."""
        fit, record = self.mismatch["resistor"], self.record
        inputs = {"A_R": fit["a_r_pct_um"] * 1e-2, "B_R": fit["b_r_ohm"], f"sigma_R{stage}": state["sigma_r"],
                  f"R_load{stage}": state["resistance"]}
        record.step(f"N_R{stage}", "fewest strips whose body area, at the kit's width and the strip length of "
                    f"N_R{stage} * R_load{stage}, reaches WL_R{stage}", inputs, state["strips"], "",
                    "each strip is N times the load, so its heads count N^3 times less in the load's variance")
        inputs[f"N_R{stage}"] = state["strips"]
        record.step(f"WL_R{stage}", f"A_R^2 / (sigma_R{stage}^2 - B_R^2 / (N_R{stage}^3 * R_load{stage}^2))",
                    inputs, pelgrom.body_area(fit, state["sigma_r"], state["resistance"], state["strips"]), "um2",
                    reason)

    # REGENERATION
    def clock_to_split(self, corner_name, input_v, tail_scale=1.0):
        vdd = self.kit.corner(corner_name).vdd
        return predict.clock_to_split(self.drawn(), self.tables, self.resistor, corner_name, vdd, input_v,
                                      tail_scale)

    def regeneration(self):
        terms = self.clock_to_split("tt", 0.5 * self.lsb, self.tail_scale("tt", "current_a"))
        t_split = self.record.step(
            "t_clock_to_split", "t_clock + t_discharge_x + t_discharge_out + tau * ln((avdd / 2) / v_start)",
            {name: terms[name] for name in ("t_clock", "t_discharge_x", "t_discharge_out", "tau", "v_start")},
            terms["total"], "s",
            "falling clock edge to a half-supply split of the latch outputs at 0.5 LSB: the clock inverter, "
            "the input pair discharging lx and ly and then the outputs to the PMOS threshold, and regeneration "
            "from the split the input pair built up, with the kit's wiring of the drawn latch and the tail at "
            "its predicted current")
        self.record.check("tt", "clock to split at 0.5 LSB", t_split, self.regeneration_limit, "max", "s")

    @property
    def regeneration_limit(self):
        return self.spec.budget["regeneration_fraction"] * self.half_period

    # CORNER CHECKS
    def check_corners(self, offsets):
        record, kit, drawn = self.record, self.kit, self.drawn()
        for corner_name in CHECK_CORNERS:
            vdd = kit.corner(corner_name).vdd
            high_scale, low_scale = self.tail_scale(corner_name, "high_a"), self.tail_scale(corner_name, "low_a")
            for where, gate in self.gate_levels().items():
                point = predict.stage_gains(drawn, self.tables, self.resistor, corner_name, vdd, high_scale,
                                            gate=gate)
                for device, margin in point["margins"].items():
                    record.check(corner_name, f"{device} saturation margin, {where}, {HIGH_TAIL}", margin,
                                 SATURATION_MARGIN_V, "min", "V")
            high = predict.stage_gains(drawn, self.tables, self.resistor, corner_name, vdd, high_scale)
            low = predict.stage_gains(drawn, self.tables, self.resistor, corner_name, vdd, low_scale)
            record.check(corner_name, f"latch input common mode above its pair's threshold plus 0.2 V, {HIGH_TAIL}",
                         high["out2"], self.latch_threshold(corner_name) + LATCH_OVERDRIVE_V, "min", "V")
            record.check(corner_name, f"offset sigma, {LOW_TAIL}", offsets[corner_name]["with_ladder"],
                         self.sigma_os, "max", "V")
            record.check(corner_name, f"clock to split at 1/16 LSB, {LOW_TAIL}",
                         self.clock_to_split(corner_name, self.lsb / 16, low_scale)["total"],
                         self.regeneration_limit, "max", "s")
            record.check(corner_name, f"first stage tau, budget plus 30%, {LOW_TAIL}", low["R1"] * self.first["c_out"],
                         self.spec.budget["preamp_tau_fraction"] * self.half_period * 1.3, "max", "s")
        self.stop_on_failed("comparator sizing does not close")

    def latch_threshold(self, corner_name):
        device = self.record.devices["lin_p"]
        table = self.tables.table("nmos", CHECK_CORNERS[corner_name])
        current = latch_timing.THRESHOLD_CURRENT_A * device["w"] / device["l"]
        gmid = self.tables.gmid_for_density("nmos", corner_name, current, device["w"], device["l"], 0.9)
        return table.lookup("vgs", gmid, device["l"], 0.9, device["w"])

    # POWER
    def latch_energy(self, corner_name, tail_scale=1.0):
        """Charge the latch, its clock inverter and set-reset latch draw from avdd in one cycle."""
        return predict.latch_charge(self.drawn(), self.tables, self.resistor, self.kit, corner_name,
                                    self.kit.corner(corner_name).vdd, self.lsb / 16, tail_scale)

    def power(self):
        """Power at every check corner, the tails of the bank at three sigmas of the shared reference."""
        record, spec, kit, drawn = self.record, self.spec, self.kit, self.drawn()
        limit = spec.budget["power_mw"] * 1e-3
        for corner_name in CHECK_CORNERS:
            corner = kit.corner(corner_name)
            scale = self.tail_scale(corner_name, "power_a")
            tails = predict.stage_gains(drawn, self.tables, self.resistor, corner_name, corner.vdd, scale)
            preamp = COMPARATORS * (2 * tails["tail1"] + tails["tail2"]) * corner.vdd
            latch = COMPARATORS * self.latch_energy(corner_name, scale)["total"] * corner.vdd * spec.sample_rate_hz
            split = {"preamp": preamp, "latch": latch}
            for part in ("ladder", "clock", "digital"):
                split[part] = spec.power_share[part] * limit
            total = sum(split.values())
            record.power[corner_name] = {
                "split_w": {part: rounded(value) for part, value in split.items()},
                "allocation_w": {part: rounded(spec.power_share[part] * limit) for part in spec.power_share},
                "total_w": rounded(total),
                "limit_w": limit,
                "comparators_w": rounded(preamp + latch),
                "tail_current_a": rounded(tails["tail1"]),
                "tail_scale": rounded(scale),
                "second_tail_current_a": rounded(tails["tail2"]),
                "estimated": ["preamp", "latch"],
                "allocated": ["ladder", "clock", "digital"],
            }
            record.check(corner_name, f"comparators, preamp with the {BANK_TAIL} and latch", preamp + latch,
                         (spec.power_share["preamp"] + spec.power_share["latch"]) * limit, "max", "W")
            record.check(corner_name, "total power", total, limit, "max", "W")

        # A power miss leaves the record open rather than unbuilt, so that the drawn cell and its
        # benches still run; the miss stands in the pending list
        record.open = [check for check in record.checks if not check["passed"]]

    # PREDICTIONS HELD AGAINST NGSPICE
    def predict(self):
        record, kit = self.record, self.kit
        drawn = self.drawn()
        gains = {}
        for corner_name in ("tt", "ss_hot"):
            stages = predict.stage_gains(drawn, self.tables, self.resistor, corner_name, kit.corner(corner_name).vdd)
            gains[corner_name] = {name: rounded(stages[name]) for name in ("A1", "A2", "A", "out1", "out2")}
        offset = predict.offset_sigma(drawn, self.tables, self.resistor, self.mismatch, "tt", kit.corner("tt").vdd,
                                      1.0, self.lsb / 16)
        split = self.clock_to_split("tt", 0.5 * self.lsb)
        charge = self.latch_energy("tt")
        record.predictions = {
            "gain": gains,
            "offset_sigma_v": {name: rounded(value) for name, value in offset.items()},
            "clock_to_split_s": {name: rounded(split[name])
                                 for name in ("t_clock", "t_discharge_x", "t_discharge_out", "t_regeneration",
                                              "total")},
            "latch_charge_c": {name: rounded(value) for name, value in charge.items()},
        }

    def stop_on_failed(self, what):
        failed = [check for check in self.record.checks if not check["passed"]]
        if failed:
            lines = "\n".join(f"  {c['corner']}: {c['item']} = {c['value']:.4g} {c['unit']}, "
                              f"{'at least' if c['sense'] == 'min' else 'at most'} {c['limit']:.4g}" for c in failed)
            raise MearungError(f"{self.spec.path}: {what} for {self.kit.name}:\n{lines}")


def size_comparator(kit_name, spec=None, char_folder=None):
    """Size with each latch option and keep the one with the least power at ff_cold.

    An option whose sizing fails a check other than power is dropped. Options that close the power
    budget come before those that leave it open.
    """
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
        outcomes.append({"latch": [list(pair) for pair in option], "closed": not record.open,
                         "power_ff_cold_w": power})
        closed.append((power, record))
    if not closed:
        lines = "\n".join(f"  latch {item['latch']}: {item['reason']}" for item in outcomes)
        raise MearungError(f"{spec.path}: no latch option closes the comparator budgets for {kit_name}:\n{lines}")
    record = least_power([record for _, record in closed])
    record.alternatives = outcomes
    return record


def least_power(records):
    return min(records, key=lambda record: (bool(record.open), record.power["ff_cold"]["total_w"]))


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
    print_open(record)
    print(write_record(record, folder))
    return 0


if __name__ == "__main__":
    sys.exit(main())
