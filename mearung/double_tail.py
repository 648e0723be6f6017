import argparse
import math
import sys
from pathlib import Path

from scipy.optimize import brentq

from mearung import ROOT, MearungError
from mearung.characterise import DIFFUSION_UM
from mearung.kits import load_kit
from mearung.latch_timing import LatchDevices
from mearung.netlist import render
from mearung.predict import LATCH_GMID, pair_sigma
from mearung.sizing import (CHECK_CORNERS, CHECKED_COMPARATORS, COMPARATORS, POWER_CORNERS, Record, Tables,
                            finger_split, load_mismatch, offset_shares, on_grid, print_open, rounded,
                            write_record)
from mearung.spec import load_spec

SATURATION_MARGIN_V = 0.05
TABLE_VDS_MIN_V = 0.1
COMPARATOR_POWER_W = 2.5e-3    # 31 comparators at ff_cold, the topology study's bar

# INPUT PAIRS AND TAILS
INPUT_LENGTHS_UM = (0.7, 1.0, 1.4)
INPUT_GMIDS = (12.0, 16.0, 20.0)   # input devices of comparator 16 at tt while they integrate
SOURCE_V = 0.3                 # tail drop at tt while the pairs integrate
TAIL_LENGTH_MAX_UM = 4.0       # longest length of the gm/ID tables
DRAIN_SHARE = 0.4              # channel charge a saturated device takes from its drain, the models' 40/60 split
OFFSET_TARGET = 0.98           # of the comparator's own offset budget, left as margin
OFFSET_ITERATIONS = 12
OFFSET_DAMPING = 0.75          # exponent on each area step, because the integration gain moves with the area
PRECHARGE_FRACTION = 0.4       # of the high phase, at ss_hot

# SECOND STAGE
# Input pair, cross-coupled NMOS, cross-coupled PMOS and PMOS tail as (W, L), smallest first
LATCH_OPTIONS = (
    ((4.0, 0.3), (2.0, 0.3), (4.0, 0.3), (1.68, 0.15)),
    ((8.0, 0.3), (2.0, 0.3), (4.0, 0.3), (0.84, 0.15)),
    ((4.0, 0.5), (1.0, 0.3), (16.0, 0.5), (6.72, 0.15)),
)

POWER_ITEMS = ("31 comparators, charge per cycle", "total power")

# Nodes of this cell that the kit's [wiring] table names; the rest carry no wiring until drawn
WIRED_NODES = ("clkb", "q", "q_qb")


def _clamped(vds):
    return max(vds, TABLE_VDS_MIN_V)


# EQUATIONS
def integration_time(c_drain, vdd, release, bump_charge, node_current):
    """Time for a drain to fall from avdd, lifted by bump_charge, to the release level."""
    return (c_drain * (vdd - release) + bump_charge) / node_current


def integration_gain(gm, t_integration, c_drain):
    """Drain split over the input: gm * t / C."""
    return gm * t_integration / c_drain


def pairs_offset(gm_p, sigma_p, gm_n, sigma_n):
    """Input-referred sigma of both pairs, each pair's own sigma weighted by its share of the summed gm."""
    return 2 * math.hypot(gm_p * sigma_p, gm_n * sigma_n) / (gm_p + gm_n)


def referred_offset(parts, gain):
    """Sigma of (sigma, weight) pairs behind the integration gain."""
    return math.sqrt(sum((sigma * weight) ** 2 for sigma, weight in parts)) / gain


def release_gain(tail, c_out, c_drain, node_current):
    """Output split per drain split: the drains cross the release level apart by their split over their
    slope, node_current / c_drain, and a released output rises at half the tail current over c_out."""
    return tail / 2 / c_out * c_drain / node_current


def regeneration_time(tau, vdd, start):
    """Regeneration from a split of start to a split of half the supply; none once start is past it."""
    if not start > 0:
        raise MearungError(f"the latch must start from a split above zero, not {start!r} V")
    return tau * max(math.log(vdd / 2 / start), 0.0)


def comparators_power(charge, vdd, rate, count=COMPARATORS):
    """Power of count comparators that each draw charge from vdd once a cycle."""
    return count * charge * vdd * rate


class Model:
    """Table lookups and timing, offset and charge of one drawn double-tail comparator at one corner."""

    def __init__(self, devices, tables, kit, corner_name, common_mode, half_period, lsb, wiring=None):
        if corner_name not in CHECK_CORNERS:
            raise MearungError(f"{kit.path}: corner '{corner_name}' is not one of {', '.join(CHECK_CORNERS)}")
        self.devices = devices
        self.kit = kit
        self.corner = corner_name
        self.vdd = kit.corner(corner_name).vdd
        self.common_mode = common_mode
        self.half_period = half_period
        self.lsb = lsb
        wiring = kit.wiring if wiring is None else wiring
        self.wiring = {node: float(wiring.get(node, 0.0)) for node in WIRED_NODES}
        self.tables = tables
        self.lookup = LatchDevices(devices, tables, CHECK_CORNERS[corner_name], kit)
        self._second = None
        self._first = {}

    def switched(self, name, quantity):
        """Capacitance of a switched device, read halfway through its swing as the present sizing reads it."""
        return self.lookup.switched(name, self.vdd / 2)[quantity]

    def current(self, name, vgs, vds):
        """Drain current, taken as linear in VDS below the tables' lowest VDS."""
        if vds >= TABLE_VDS_MIN_V:
            return self.lookup.current(name, vgs, vds)
        return self.lookup.current(name, vgs, TABLE_VDS_MIN_V) * max(vds, 0.0) / TABLE_VDS_MIN_V

    def tap(self, index):
        """Ladder tap voltage, index 0 at vrefn."""
        levels = COMPARATORS + 1
        span = self.lsb * levels / 2
        return self.common_mode - span / 2 + index * span / levels

    # CLOCK INVERTER
    def clock(self):
        """clkb rises to vdd/2 on the inverter's PMOS at full gate drive."""
        vdd = self.vdd
        inverter = sum(self.switched(name, "cdd") + self.switched(name, "cgd") for name in ("ckinv_n", "ckinv_p"))
        gates = sum(self.switched(name, "cgg") for name in ("ftail_p", "ftail_n", "fpre_p", "fpre_n"))
        c_clkb = inverter + gates + self.wiring["clkb"]
        return {"c_clkb": c_clkb, "t_clock": c_clkb * vdd / 2 / self.lookup.current("ckinv_p", vdd, 0.75 * vdd)}

    # FIRST STAGE
    def pair(self, gate, drain):
        """One input pair balanced at gate, with its drains at drain: source level, current and gm of one device."""
        def excess(source):
            return self.current("ftail_p", self.vdd, source) - 2 * self.current("pin_p", gate - source,
                                                                                drain - source)

        if excess(gate - 1e-3) <= 0:
            raise MearungError(f"{self.corner}: ftail_p cannot carry the pair with its gates at {gate:.3g} V")
        source = brentq(excess, 1e-4, gate - 1e-3, xtol=1e-6)
        point = self.lookup.at_vgs("pin_p", gate - source, _clamped(drain - source))
        device = self.devices["pin_p"]
        vdsat = self.tables.operating_point("nmos", CHECK_CORNERS[self.corner], point["id"], device["w"],
                                            device["nf"], device["l"], _clamped(drain - source))["vdsat"]
        return {"gate": gate, "source": source, "vgs": gate - source, "vds": drain - source,
                "current": 2 * point["id"], "gm": point["gm"], "gm_id": point["gm"] / point["id"],
                "vdsat": vdsat, "point": point}

    def channel_charge(self, pair):
        """Inversion charge of one input device at the pair's operating point."""
        point = pair["point"]
        threshold = self.lookup.threshold("pin_p", _clamped(pair["vds"]))
        return (point["cgg"] - 2 * point["cgd"]) * max(pair["vgs"] - threshold, 0.0)

    def drain_capacitance(self, pair_p, pair_n):
        """Capacitance of dp or dn: one input drain of each pair, two dummies with both diffusions on the node,
        the precharge device and the gate of the second stage's input."""
        dummies = 2 * 2 * self.switched("kn_inp", "cdd")
        return (pair_p["point"]["cdd"] + pair_n["point"]["cdd"] + dummies + self.switched("fpre_p", "cdd")
                + self.switched("lin_p", "cgg"))

    def source_capacitance(self, pair):
        """Junctions and overlaps on sp or sn: both input sources and the tail's drain."""
        return 2 * pair["point"]["cdd"] + self.switched("ftail_p", "cdd")

    def source_reset(self, pair, c_source):
        """Source level at the end of the high phase.

        With the tail off the sources creep up in weak inversion through the whole high phase,
        until the pair's current would take a high phase to move them by one slope voltage. The
        tables hold VSB = 0, so the body effect, which stops the sources lower, is left out.
        """
        edge_vgs, edge_current, edge_gmid = self.lookup.weak_edge("pin_p", _clamped(self.vdd - pair["gate"]))
        current = c_source / (edge_gmid * self.half_period) / 2
        return pair["gate"] - (edge_vgs + math.log(current / edge_current) / edge_gmid)

    def second_stage_tail(self, outputs):
        """Level of lt and the tail's current with both outputs at outputs, the cross PMOS sharing the tail."""
        vdd = self.vdd

        def excess(lt):
            return self.current("ltail", vdd, vdd - lt) - 2 * self.current("lxp_p", lt - outputs, lt - outputs)

        if excess(vdd - 1e-4) >= 0:
            raise MearungError(f"{self.corner}: the cross PMOS pair cannot carry the second stage's tail with "
                               f"the outputs at {outputs:.3g} V")
        lt = brentq(excess, outputs + 1e-3, vdd - 1e-4, xtol=1e-6)
        return lt, self.current("ltail", vdd, vdd - lt)

    def second_stage(self):
        """Tail current of the second stage, the drain level at which its outputs leave avss, and tau.

        While the first stage integrates, the outputs sit near avss and the tail's current flows
        through the cross PMOS pair into the second stage's input devices. Each output leaves
        avss once its input device carries less than half the tail current, and rises to the
        cross NMOS threshold, where regeneration takes over. The tail is read there, with lt one
        PMOS gate voltage above the outputs and the tail near triode. Where the PMOS pair cannot
        lift the outputs that far below avdd (slow PMOS at minimum supply), it is read with the
        outputs at half the NMOS threshold.
        """
        if self._second is None:
            vdd = self.vdd
            vth_n = self.lookup.threshold("lxn_p", vdd / 4)
            crowbar = self.second_stage_tail(0.0)[1]
            try:
                outputs = vth_n
                lt, current = self.second_stage_tail(outputs)
            except MearungError:
                outputs = vth_n / 2
                lt, current = self.second_stage_tail(outputs)
            release = self.lookup.vgs_for("lin_p", current / 2, _clamped(outputs))
            gm_p = self.lookup.at_vgs("lxp_p", self.lookup.vgs_for("lxp_p", current / 2, _clamped(lt - outputs)),
                                      _clamped(lt - outputs))["gm"]
            gm_n = self.lookup.at_vgs("lxn_p", outputs, _clamped(outputs))["gm"]
            c_out = (self.switched("lin_p", "cdd") + self.switched("lxn_p", "cdd") + self.switched("lxp_p", "cdd")
                     + self.switched("lxn_n", "cgg") + self.switched("lxp_n", "cgg")
                     + self.switched("oinv_pn", "cgg") + self.switched("oinv_pp", "cgg"))
            self._second = {"vth_n": vth_n, "outputs": outputs, "lt": lt, "crowbar": crowbar, "tail": current,
                            "release": release, "gm_p": gm_p, "gm_n": gm_n, "gm_latch": gm_p + gm_n,
                            "c_out": c_out, "tau": c_out / (gm_p + gm_n)}
        return self._second

    def first_stage(self, k):
        """Integration of comparator k at its threshold: pair P on tap 32 - k and pair N on tap k.

        Each drain carries one device of each pair. The sources first fall from their reset level
        to the tails' level, and the channels they form take DRAIN_SHARE of their charge from the
        drains, which lifts them above avdd. The drains then fall at the pairs' mean current to
        the second stage's release level, and part by the pairs' mean gm over that time.
        """
        if isinstance(k, bool) or not isinstance(k, int) or not 1 <= k <= COMPARATORS:
            raise MearungError(f"comparator index must be a whole number from 1 to {COMPARATORS}, not {k!r}")
        if k not in self._first:
            self._first[k] = self._integrate(k)
        return self._first[k]

    def _integrate(self, k):
        vdd, second = self.vdd, self.second_stage()
        drain = (vdd + second["release"]) / 2
        pairs = {"P": self.pair(self.tap(COMPARATORS + 1 - k), drain), "N": self.pair(self.tap(k), drain)}
        c_drain = self.drain_capacitance(pairs["P"], pairs["N"])
        charges = {name: self.channel_charge(pair) for name, pair in pairs.items()}
        bump = DRAIN_SHARE * (charges["P"] + charges["N"])
        t_source = 0.0
        for name, pair in pairs.items():
            c_source = self.source_capacitance(pair)
            reset = self.source_reset(pair, c_source)
            pair["reset"] = reset
            fall = max(reset - pair["source"], 0.0)
            moved = c_source * fall + (1 - DRAIN_SHARE) * 2 * charges[name]
            middle = self.current("ftail_p", vdd, pair["source"] + fall / 2)
            t_source = max(t_source, moved / middle)
        node = (pairs["P"]["current"] + pairs["N"]["current"]) / 2
        gm = (pairs["P"]["gm"] + pairs["N"]["gm"]) / 2
        t_int = integration_time(c_drain, vdd, second["release"], bump, node)
        return {"pairs": pairs, "c_drain": c_drain, "channel_charge": charges, "bump_v": bump / c_drain,
                "t_source": t_source, "i_node": node, "gm": gm, "t_integration": t_int,
                "gain": integration_gain(gm, t_int, c_drain),
                "release_gain": release_gain(second["tail"], second["c_out"], c_drain, node)}

    # DECISION
    def clock_to_split(self, k, input_v):
        """Falling clock edge to a half-supply split of lp and ln for an input of input_v past the threshold.

        The drains cross the release level apart in time by their split over their slope, so the
        outputs start apart by that time times their rate of rise, and regenerate from there.
        """
        if not input_v > 0:
            raise MearungError(f"input must lie above zero past the threshold, not {input_v!r} V")
        first, second = self.first_stage(k), self.second_stage()
        start = first["release_gain"] * first["gain"] * input_v
        t_regeneration = regeneration_time(second["tau"], self.vdd, start)
        terms = {"t_clock": self.clock()["t_clock"], "t_source": first["t_source"],
                 "t_integration": first["t_integration"], "t_regeneration": t_regeneration,
                 "gain": first["gain"], "release_gain": first["release_gain"], "tau": second["tau"],
                 "v_start": start}
        terms["total"] = terms["t_clock"] + terms["t_source"] + terms["t_integration"] + t_regeneration
        return terms

    # OFFSET
    def offset(self, k, mismatch):
        """Input-referred offset sigma of comparator k, without the ladder.

        The input pairs count whole, each weighted by its share of the pairs' gm. The second
        stage's input pair shifts the release level of one side, so it counts whole at the
        drains. Each cross pair acts on the outputs by its share of the latch's gm, and counts
        at the drains over the release gain. All three are referred through the integration gain.
        """
        first, second = self.first_stage(k), self.second_stage()
        pairs = first["pairs"]
        area = self.devices["pin_p"]["w"] * self.devices["pin_p"]["l"]
        sigmas = {name: pair_sigma(mismatch, "nmos", pair["gm_id"], area) for name, pair in pairs.items()}
        terms = {"input": pairs_offset(pairs["P"]["gm"], sigmas["P"], pairs["N"]["gm"], sigmas["N"])}
        weights = {"lin_p": ("nmos", 1.0),
                   "lxn_p": ("nmos", second["gm_n"] / second["gm_latch"] / first["release_gain"]),
                   "lxp_p": ("pmos", second["gm_p"] / second["gm_latch"] / first["release_gain"])}
        parts = []
        for name, (kind, weight) in weights.items():
            device = self.devices[name]
            parts.append((pair_sigma(mismatch, kind, LATCH_GMID, device["w"] * device["l"]), weight))
        terms["second"] = referred_offset(parts, first["gain"])
        terms["total"] = math.hypot(terms["input"], terms["second"])
        terms["integration_gain"] = first["gain"]
        terms["weights"] = {name: weight for name, (kind, weight) in weights.items()}
        return terms

    # CHARGE PER CYCLE
    def drain_end(self, k=16):
        """Levels of the drains and of the sources at the end of the low phase.

        After the release the drains go on falling at the pairs' mean current, down to the
        pairs' saturation edge. Below it the pairs and their tails are resistive, and drains and
        sources decay together towards avss, starting with the slope they had.
        """
        first, second = self.first_stage(k), self.second_stage()
        slope = first["i_node"] / first["c_drain"]
        left = self.half_period - self.clock()["t_clock"] - first["t_source"] - first["t_integration"]
        source = max(pair["source"] for pair in first["pairs"].values())
        edge = source + max(pair["vdsat"] for pair in first["pairs"].values())
        level = second["release"] - slope * max(left, 0.0)
        if level >= edge:
            return {"drains": level, "sources": source}
        after = (edge - level) / slope
        drains = edge * math.exp(-after * slope / edge)
        return {"drains": drains, "sources": source * drains / edge}

    def charge(self, k=16):
        """Charge drawn from avdd in one cycle in which the decision changes.

        The drains are precharged back from where the low phase left them, and every input
        device's channel is emptied through the precharge devices as the sources are charged back
        to their reset level. Where the pairs are still saturated when clk rises, their channels
        hold their operating charge; otherwise they are formed down to the drains, at the gate
        level less the sources', and the dummies' channels form too.
        The second stage passes its tail current from the clock edge until the outputs leave avss,
        and then one output, lt, one output inverter and one set-reset output swing.
        """
        vdd, first, second = self.vdd, self.first_stage(k), self.second_stage()
        pairs = first["pairs"]
        end = self.drain_end(k)
        saturated = end["drains"] >= end["sources"] + max(pair["vdsat"] for pair in pairs.values())
        channels, sources = 0.0, 0.0
        threshold = self.lookup.threshold("pin_p", TABLE_VDS_MIN_V)
        for name, pair in pairs.items():
            sources += self.source_capacitance(pair) * max(pair["reset"] - end["sources"], 0.0)
            if saturated:
                channels += 2 * first["channel_charge"][name]
                continue
            vgs = pair["gate"] - end["sources"]
            full = self.lookup.at_vgs("pin_p", vgs, TABLE_VDS_MIN_V)
            channels += 2 * (full["cgg"] - 2 * pair["point"]["cgd"]) * max(vgs - threshold, 0.0)
        dummy_vgs = self.common_mode - end["drains"]
        dummy_threshold = self.lookup.threshold("kn_inp", TABLE_VDS_MIN_V)
        if dummy_vgs > dummy_threshold:
            dummy = self.lookup.at_vgs("kn_inp", dummy_vgs, TABLE_VDS_MIN_V)
            dummy_overlap = self.lookup.at_vgs("kn_inp", self.common_mode, self.vdd / 2)["cgd"]
            channels += 4 * (dummy["cgg"] - 2 * dummy_overlap) * (dummy_vgs - dummy_threshold)
        c_lt = 2 * self.switched("lxp_p", "cdd") + self.switched("ltail", "cdd")
        vth_p = self.lookup.threshold("lxp_p", vdd / 2)
        c_inverter = (self.switched("oinv_pn", "cdd") + self.switched("oinv_pp", "cdd")
                      + self.switched("srq_pa", "cgg") + self.switched("srq_na", "cgg"))
        c_q = self.wiring["q"] + self.wiring["q_qb"]
        for name, quantity in (("srq_pa", "cdd"), ("srq_pb", "cdd"), ("srq_na", "cdd"), ("srqb_pb", "cgg"),
                               ("srqb_nb", "cgg")):
            c_q += self.switched(name, quantity)
        crowbar_time = self.clock()["t_clock"] + first["t_source"] + first["t_integration"]
        terms = {
            "drains": 2 * first["c_drain"] * (vdd - end["drains"]),
            "channels": channels,
            "sources": sources,
            "clkb": self.clock()["c_clkb"] * vdd,
            "second_tail": second["crowbar"] * crowbar_time,
            "outputs": second["c_out"] * vdd,
            "lt": c_lt * max(vdd - vth_p, 0.0),
            "inverters": c_inverter * vdd,
            "set_reset": c_q * vdd,
        }
        terms["total"] = sum(terms.values())
        return terms


class DoubleTailSizing:
    def __init__(self, spec, kit_name, char_folder=None, length=1.0, gmid=16.0, latch=LATCH_OPTIONS[0],
                 tables=None):
        self.spec = spec
        self.kit = load_kit(kit_name)
        self.kit_spec = spec.kit(kit_name)
        self.tables = tables or Tables(kit_name, char_folder)
        self.mismatch = load_mismatch(kit_name, char_folder)
        self.length = length
        self.gmid = gmid
        self.latch = latch
        self.record = Record(kit=kit_name, cell=f"double_tail_{kit_name}", stages=1)
        self.lsb = spec.lsb_v(kit_name)
        self.levels = spec.levels
        self.half_period = spec.half_period_s
        self._models = {}

    # OFFSET BUDGET
    def offset_budget(self):
        record, spec = self.record, self.spec
        sigma, self.share = offset_shares(record, spec, self.lsb)
        self.sigma_os = sigma
        self.own = math.sqrt(sigma ** 2 - self.share["ladder"] ** 2)
        self.pairs_allowance = record.step(
            "sigma_pairs", "sigma_os * sqrt(share_input + share_load)",
            {"sigma_os": sigma, "share_input": spec.offset_share["input"], "share_load": spec.offset_share["load"]},
            sigma * math.sqrt(spec.offset_share["input"] + spec.offset_share["load"]), "V",
            "a clocked first stage has no load, so the load share joins the input pairs' as a starting point")

    def swing(self):
        record = self.record
        self.ladder_span = record.step("ladder_span", "full_scale_vpp / 2",
                                       {"full_scale_vpp": self.kit_spec.full_scale_vpp},
                                       self.kit_spec.full_scale_vpp / 2, "V", "vrefp - vrefn, in 32 equal segments")
        self.tap_excursion = record.step(
            "tap_excursion", "(levels / 2 - 1) / levels * ladder_span",
            {"levels": self.levels, "ladder_span": self.ladder_span},
            (self.levels / 2 - 1) / self.levels * self.ladder_span, "V",
            "the pairs of comparators 1 and 31 sit on taps this far either side of the common mode")

    # INPUT PAIRS
    def pair_area(self, sigma_pairs):
        """Gate area of one input device for an input-referred sigma of both pairs together at comparator 16."""
        fit = self.mismatch["nmos"]
        return 2 * (fit["a_vt_mv_um"] ** 2 * 1e-6 + (fit["a_beta_pct_um"] * 1e-2 / self.gmid) ** 2) \
            / sigma_pairs ** 2

    def place_inputs(self, area):
        kit, length = self.kit, self.length
        nf, w = finger_split(area / length)
        reason = f"input pair, W*L = {w * length:.3g} um2 for the input offset share"
        for name in ("pin_p", "pref_p", "pin_n", "pref_n"):
            self._device(name, kit.nmos, w, length, reason, nf=nf)
        table = self.tables.table("nmos", "tt")
        vgs = table.lookup("vgs", self.gmid, length, self.kit.corner("tt").vdd / 2, w / nf)
        self.common_mode = math.ceil((vgs + SOURCE_V) * 100 - 1e-9) / 100
        current = table.lookup("id_w", self.gmid, length, self.kit.corner("tt").vdd / 2, w / nf) * w
        self.input_current = current
        self.tail(2 * current)
        nf_dummy, w_dummy = finger_split(w / 2)
        for name in ("kn_inp", "kn_ref_p", "kn_inn", "kn_ref_n"):
            self._device(name, kit.nmos, w_dummy, kit.lmin_um,
                         "kickback dummy, gate on one input and both diffusions on the opposite drain; its two "
                         "overlaps at half the input width match the input device's Cgd", nf=nf_dummy)

    def tail(self, current):
        """Clocked tail of one pair, a switch whose on-resistance drops SOURCE_V at the pair's current at tt.

        The drop degenerates the pairs, so that the pairs of comparators 1 and 31, whose gates
        lie a tap excursion either side of the common mode, carry less unequal currents.
        """
        kit, vdd = self.kit, self.kit.corner("tt").vdd
        table = self.tables.table("nmos", "tt")

        def density(length, width):
            gmid = self.tables.gmid_for_vgs("nmos", "tt", vdd, width, length, SOURCE_V)
            return table.lookup("id_w", gmid, length, SOURCE_V, width)

        width, length = 1.0, kit.lmin_um
        for _ in range(4):
            width = max(current / density(length, width), kit.wmin_um)

        # Below the narrowest width the tail grows longer instead
        def excess(value):
            return density(value, kit.wmin_um) * kit.wmin_um - current

        if width == kit.wmin_um and excess(kit.lmin_um) > 0:
            if excess(TAIL_LENGTH_MAX_UM) > 0:
                raise MearungError(f"{self.spec.path}: a pair current of {current * 1e6:.3g} uA is below what the "
                                   f"narrowest tail of {TAIL_LENGTH_MAX_UM:g} um carries at {SOURCE_V:g} V")
            length = brentq(excess, kit.lmin_um, TAIL_LENGTH_MAX_UM, xtol=1e-4)
        for name in ("ftail_p", "ftail_n"):
            self._device(name, kit.nmos, width, length,
                         f"clocked tail, {current * 1e6:.3g} uA at a drop of {SOURCE_V * 1e3:.0f} mV at tt, which "
                         "degenerates the pair against the spread of tap levels")

    # SECOND STAGE, CLOCK AND OUTPUTS
    def place_second_stage(self):
        kit = self.kit
        (w_in, l_in), (w_n, l_n), (w_p, l_p), (w_tail, l_tail) = self.latch
        for name in ("lin_p", "lin_n"):
            self._device(name, kit.nmos, w_in, l_in,
                         "second stage input, holds its output at avss until its drain of the first stage falls")
        for name in ("lxn_p", "lxn_n"):
            self._device(name, kit.nmos, w_n, l_n, "cross-coupled NMOS of the second stage")
        for name in ("lxp_p", "lxp_n"):
            self._device(name, kit.pmos, w_p, l_p, "cross-coupled PMOS of the second stage")
        self._device("ltail", kit.pmos, w_tail, l_tail,
                     "second stage tail, on while clk is low; its current also flows through the input devices "
                     "until the first stage releases the outputs")

    def place_logic(self):
        kit = self.kit
        w_n, w_p = kit.wmin_um * 2, kit.wmin_um * 4
        self._device("ckinv_n", kit.nmos, w_n, kit.lmin_um, "local clock inverter")
        self._device("ckinv_p", kit.pmos, w_p, kit.lmin_um, "local clock inverter")
        for name in ("oinv_pn", "oinv_nn"):
            self._device(name, kit.nmos, kit.wmin_um, kit.lmin_um, "output inverter, low-active set and reset")
        for name in ("oinv_pp", "oinv_np"):
            self._device(name, kit.pmos, kit.wmin_um * 2, kit.lmin_um, "output inverter, low-active set and reset")
        for name in ("srq_pa", "srq_pb", "srqb_pa", "srqb_pb"):
            self._device(name, kit.pmos, w_p / 2, kit.lmin_um, "NAND set-reset latch, minimum drive")
        for name in ("srq_na", "srq_nb", "srqb_na", "srqb_nb"):
            self._device(name, kit.nmos, w_n, kit.lmin_um, "NAND set-reset latch, two in series")

    def place_precharge(self):
        """Precharge devices that bring a drain back to avdd within PRECHARGE_FRACTION of the high phase at ss_hot."""
        kit = self.kit
        self._device("fpre_p", kit.pmos, kit.wmin_um, kit.lmin_um, "first stage precharge")
        self._device("fpre_n", kit.pmos, kit.wmin_um, kit.lmin_um, "first stage precharge")
        for _ in range(4):
            model = self.model("ss_hot")
            first = model.first_stage(16)
            charge = first["c_drain"] * model.vdd + sum(first["channel_charge"].values())
            current = model.current("fpre_p", model.vdd, model.vdd / 2)
            width = self.devices["fpre_p"]["w"] * charge / current / (PRECHARGE_FRACTION * self.half_period)
            for name in ("fpre_p", "fpre_n"):
                self._device(name, kit.pmos, max(width, kit.wmin_um), kit.lmin_um,
                             "first stage precharge, a drain and its channels back to avdd within "
                             f"{PRECHARGE_FRACTION:.0%} of the high phase at ss_hot")

    @property
    def devices(self):
        return self.record.devices

    def _device(self, name, model, w, l, reason, nf=None):
        self._models = {}
        if nf is None:
            nf, w = finger_split(w)
        self.record.devices[name] = {"model": model, "w": on_grid(w), "l": on_grid(l), "nf": nf, "reason": reason}

    def model(self, corner_name, wiring=None):
        key = (corner_name, None if wiring is None else tuple(sorted(wiring.items())))
        if key not in self._models:
            self._models[key] = Model(self.record.devices, self.tables, self.kit, corner_name, self.common_mode,
                                      self.half_period, self.lsb, wiring)
        return self._models[key]

    def place(self, area):
        self.place_inputs(area)
        self.place_second_stage()
        self.place_logic()
        self.place_precharge()

    # OFFSET CLOSURE
    def offsets(self):
        """Worst offset terms over the checked comparators at every check corner, the ladder's share included."""
        result = {}
        for corner_name in CHECK_CORNERS:
            model = self.model(corner_name)
            terms = max((dict(model.offset(k, self.mismatch), k=k) for k in CHECKED_COMPARATORS),
                        key=lambda item: item["total"])
            terms["with_ladder"] = math.hypot(terms["total"], self.share["ladder"])
            result[corner_name] = terms
        return result

    def close_offset(self):
        """Grow or shrink the input devices until the worst corner and comparator just close the budget.

        The second stage keeps what its referred offset takes, and the input pairs take what is
        left of the comparator's own variance. Where the second stage alone takes all of it, the
        input pairs keep their starting share and the offset checks stay open.
        """
        area = self.pair_area(self.pairs_allowance)
        for _ in range(OFFSET_ITERATIONS):
            self.place(area)
            offsets = self.offsets()
            worst = max(offsets.values(), key=lambda terms: terms["total"])
            second = max(terms["second"] for terms in offsets.values())
            if second >= OFFSET_TARGET * self.own:
                self.place(self.pair_area(self.pairs_allowance))
                self.area = self.pair_area(self.pairs_allowance)
                return self.offsets()
            allowed = math.sqrt((OFFSET_TARGET * self.own) ** 2 - worst["second"] ** 2)
            scale = (worst["input"] / allowed) ** 2
            if worst["with_ladder"] <= self.sigma_os and abs(scale - 1) < 0.02:
                break
            area *= scale ** OFFSET_DAMPING
        else:
            raise MearungError(f"{self.spec.path}: the input pair area did not settle in {OFFSET_ITERATIONS} steps")
        self.area = area
        return offsets

    # RECORD
    def size(self):
        self.offset_budget()
        self.swing()
        offsets = self.close_offset()
        self.record_sizing(offsets)
        self.check_corners(offsets)
        self.power()
        self.predict()
        self.record.bias = {"common_mode_v": self.common_mode,
                            "tail_current_a": 0.0,
                            "input_current_a": rounded(self.input_current),
                            "note": "vbn is not used; both stages draw charge from avdd each cycle and no static "
                                    "current"}
        return self.record

    def record_sizing(self, offsets):
        record, devices, fit = self.record, self.devices, self.mismatch["nmos"]
        model = self.model("tt")
        first, second = model.first_stage(16), model.second_stage()
        pin = devices["pin_p"]
        record.step("WL_in", "2 * (A_VT^2 + (A_beta / gm_ID)^2) / sigma_pairs^2 * allowance_scale",
                    {"A_VT": fit["a_vt_mv_um"] * 1e-3, "A_beta": fit["a_beta_pct_um"] * 1e-2, "gm_ID": self.gmid,
                     "sigma_pairs": self.pairs_allowance,
                     "allowance_scale": self.area / self.pair_area(self.pairs_allowance)},
                    pin["w"] * pin["l"], "um2",
                    "four input devices form two pairs; the area then scales until the worst check corner and "
                    "the worst of comparators 1, 16 and 31 just close the offset, the second stage keeping its "
                    "referred share")
        record.step("W_in", "WL_in / L_in", {"WL_in": self.area, "L_in": self.length}, pin["w"], "um",
                    "input width at the length this sizing tries; the drain capacitance grows with it")
        record.step("v_cm", "VGS_in(gm_ID) + V_tail, rounded up to 10 mV",
                    {"gm_ID": self.gmid, "V_tail": SOURCE_V}, self.common_mode, "V",
                    "inputs and taps at a level that puts comparator 16's input devices at the target gm/ID at tt "
                    "over the tail's drop")
        record.step("I_pair", "2 * ID/W(gm_ID) * W_in", {"gm_ID": self.gmid, "W_in": pin["w"]},
                    2 * self.input_current, "A",
                    "current of one pair while it integrates at tt; the tail is sized to carry it at V_tail")
        record.step("C_drain", "2 * Cdd_in + 4 * Cdd_dummy + Cdd_pre + Cgg_lin", {}, first["c_drain"], "F",
                    "each of dp and dn carries one input drain of each pair, two kickback dummies with both "
                    "diffusions on it, its precharge device and one gate of the second stage")
        record.step("V_release", "VGS_lin at which lin carries I_ltail / 2 with its drain at V_out",
                    {"I_ltail": second["tail"], "V_out": second["outputs"]}, second["release"], "V",
                    "drain level at which an output leaves avss; the tail is read with the outputs at the cross "
                    "NMOS threshold, where regeneration takes over")
        record.step("dV_bump", "DRAIN_SHARE * (Q_ch,P + Q_ch,N) / C_drain",
                    {"DRAIN_SHARE": DRAIN_SHARE, "Q_ch,P": first["channel_charge"]["P"],
                     "Q_ch,N": first["channel_charge"]["N"], "C_drain": first["c_drain"]}, first["bump_v"], "V",
                    "the channels the input devices form as their sources fall take part of their charge from "
                    "the drains, which lifts the drains above avdd before they fall")
        record.step("t_int", "(C_drain * (avdd - V_release) + C_drain * dV_bump) / I_node",
                    {"C_drain": first["c_drain"], "V_release": second["release"], "dV_bump": first["bump_v"],
                     "I_node": first["i_node"]}, first["t_integration"], "s",
                    "each drain carries one device of each pair, so it falls at the pairs' mean current")
        record.step("A_int", "gm * t_int / C_drain = (gm/ID) * (avdd + dV_bump - V_release) / 2",
                    {"gm": first["gm"], "t_int": first["t_integration"], "C_drain": first["c_drain"]},
                    first["gain"], "V/V",
                    "the drains part by gm times the input over their own capacitance until the second stage "
                    "releases; with each drain carrying two device currents this is gm/ID times their fall, over 2")
        record.step("A_release", "(I_ltail / 2 / C_out) / (I_node / C_drain)",
                    {"I_ltail": second["tail"], "C_out": second["c_out"], "I_node": first["i_node"],
                     "C_drain": first["c_drain"]}, first["release_gain"], "V/V",
                    "the drains cross the release level apart in time by their split over their slope, and a "
                    "released output rises at half the tail current over its capacitance, so the outputs start "
                    "regenerating from this fraction of the drain split")
        record.step("tau_latch", "C_out / (gm_lxp + gm_lxn)",
                    {"C_out": second["c_out"], "gm_lxp": second["gm_p"], "gm_lxn": second["gm_n"]},
                    second["tau"], "s",
                    "regeneration with the outputs at the cross NMOS threshold, each PMOS on half the tail and "
                    "the NMOS pair just on")
        record.step("t_split", "t_clock + t_source + t_int + tau_latch * ln((avdd / 2) / (A_release * A_int * "
                    "v_in))", {"v_in": self.lsb / 16}, model.clock_to_split(16, self.lsb / 16)["total"], "s",
                    "falling clock edge to a half-supply split of lp and ln at 1/16 LSB for comparator 16 at tt: "
                    "the clock inverter, the sources falling to the tails' level, integration and regeneration")
        for corner_name, terms in offsets.items():
            record.step(f"sigma_os_{corner_name}", "sqrt(sigma_input^2 + sigma_second^2 + sigma_ladder^2)",
                        {"input": terms["input"], "second": terms["second"], "integration_gain":
                         terms["integration_gain"], "comparator": terms["k"]}, terms["with_ladder"], "V",
                        f"worst of comparators {', '.join(map(str, CHECKED_COMPARATORS))} at {corner_name}: each "
                        "input pair weighted by its share of the pairs' gm; the second stage's input pair whole and "
                        "each cross pair by its share of the latch's gm over A_release, all three over A_int")

    def slowest(self, model, input_v):
        return max(((k, model.clock_to_split(k, input_v)) for k in CHECKED_COMPARATORS),
                   key=lambda item: item[1]["total"])

    def check_corners(self, offsets):
        record, limit = self.record, self.regeneration_limit
        for corner_name in CHECK_CORNERS:
            model = self.model(corner_name)
            second = model.second_stage()
            record.check(corner_name, "offset sigma, worst of comparators 1, 16 and 31",
                         offsets[corner_name]["with_ladder"], self.sigma_os, "max", "V")
            _, split = self.slowest(model, self.lsb / 16)
            record.check(corner_name, "clock to split at 1/16 LSB, slowest of comparators 1, 16 and 31",
                         split["total"], limit, "max", "s")
            for k in CHECKED_COMPARATORS:
                first = model.first_stage(k)
                for name, pair in first["pairs"].items():
                    vds = second["release"] - pair["source"]
                    record.check(corner_name, f"pair {name} of comparator {k} saturated at the release",
                                 vds - pair["vdsat"], SATURATION_MARGIN_V, "min", "V")
            first = model.first_stage(16)
            charge = first["c_drain"] * model.vdd + sum(first["channel_charge"].values())
            precharge = charge / model.current("fpre_p", model.vdd, model.vdd / 2)
            record.check(corner_name, "drains precharged within the high phase", precharge, self.half_period,
                         "max", "s")

    @property
    def regeneration_limit(self):
        return self.spec.budget["regeneration_fraction"] * self.half_period

    # POWER
    def power(self):
        record, spec, kit = self.record, self.spec, self.kit
        limit = spec.budget["power_mw"] * 1e-3
        for corner_name in POWER_CORNERS:
            vdd = kit.corner(corner_name).vdd
            charge = self.model(corner_name).charge()
            comparators = comparators_power(charge["total"], vdd, spec.sample_rate_hz)
            split = {"comparators": comparators}
            allocation = {"comparators": COMPARATOR_POWER_W}
            for part in ("ladder", "clock", "digital"):
                split[part] = allocation[part] = spec.power_share[part] * limit
            total = sum(split.values())
            record.power[corner_name] = {
                "split_w": {part: rounded(value) for part, value in split.items()},
                "allocation_w": {part: rounded(value) for part, value in allocation.items()},
                "charge_c": {part: rounded(value) for part, value in charge.items()},
                "total_w": rounded(total), "limit_w": limit,
                "estimated": ["comparators"], "allocated": ["ladder", "clock", "digital"],
            }
            record.check(corner_name, POWER_ITEMS[0], comparators, COMPARATOR_POWER_W, "max", "W")
            record.check(corner_name, POWER_ITEMS[1], total, limit, "max", "W")
        record.open = [check for check in record.checks if not check["passed"]]

    # PREDICTIONS HELD AGAINST NGSPICE
    def predict(self):
        model = self.model("tt")
        split = model.clock_to_split(16, 0.5 * self.lsb)
        offset = model.offset(16, self.mismatch)
        self.record.predictions = {
            "clock_to_split_s": {name: rounded(value) for name, value in split.items()},
            "offset_sigma_v": {name: rounded(value) for name, value in offset.items()},
            "charge_c": {name: rounded(value) for name, value in model.charge().items()},
        }


def size_double_tail(kit_name, spec=None, char_folder=None, lengths=INPUT_LENGTHS_UM, gmids=INPUT_GMIDS,
                     options=LATCH_OPTIONS):
    """Size at each input length, input gm/ID and second stage option, and keep the best.

    The best option comes nearest to closing every check other than power, and of equals draws
    the least power at ff_cold. Every check it fails stays open in the record, and every option
    is listed with its worst miss.
    """
    spec = spec or load_spec()
    tables = Tables(kit_name, char_folder)
    kept, outcomes = [], []
    for length in lengths:
        for gmid in gmids:
            for option in options:
                sizing = DoubleTailSizing(spec, kit_name, char_folder, length=length, gmid=gmid, latch=option,
                                          tables=tables)
                summary = {"input_length_um": length, "input_gm_id": gmid, "latch": [list(pair) for pair in option]}
                try:
                    record = sizing.size()
                except MearungError as error:
                    outcomes.append(dict(summary, closed=False, reason=str(error).splitlines()[-1].strip()))
                    continue
                failed = failed_checks(record)
                outcome = dict(summary, closed=not record.open, failed=len(failed),
                               power_ff_cold_w=record.power["ff_cold"]["total_w"])
                if failed:
                    worst = max(failed, key=shortfall)
                    outcome["reason"] = f"{worst['corner']}: {worst['item']}, {shortfall(worst):+.0%} past its limit"
                outcomes.append(outcome)
                kept.append(record)
    if not kept:
        lines = "\n".join(f"  L = {item['input_length_um']:g} um, gm/ID = {item['input_gm_id']:g}, latch "
                          f"{item['latch']}: {item['reason']}" for item in outcomes)
        raise MearungError(f"{spec.path}: no option sizes the double-tail comparator for {kit_name}:\n{lines}")
    record = best(kept)
    record.alternatives = outcomes
    return record


def failed_checks(record):
    """Failed checks of a record other than power."""
    return [check for check in record.checks if not check["passed"] and check["item"] not in POWER_ITEMS]


def shortfall(check):
    """How far a check misses its limit, relative to the limit; zero or less where it passes."""
    value, limit = check["value"], check["limit"]
    if check["sense"] == "max":
        return value / limit - 1
    return (limit - value) / abs(limit)


def best(records):
    """The record nearest to closing every check other than power, and of those the least power at ff_cold."""
    def key(record):
        misses = [shortfall(check) for check in failed_checks(record)]
        return max(misses, default=0.0), record.power["ff_cold"]["total_w"]

    return min(records, key=key)


# NETLIST
def netlist(record, source="sizing record"):
    for name, device in record["devices"].items():
        fingers = device.get("nf") if isinstance(device, dict) else None
        if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
            raise MearungError(f"{source}: devices.{name}.nf: not a positive whole number ({fingers!r})")
    text = render("spice/double_tail.sp.j2", cell=record["cell"], devices=record["devices"], diffusion=DIFFUSION_UM)
    return "* generated by mearung.double_tail from the sizing record\n" + text


def write_netlist(record, folder, source="sizing record"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{record['cell']}.spice"
    path.write_text(netlist(record, source))
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="mearung.double_tail")
    parser.add_argument("kit")
    parser.add_argument("--spec", help="specification file, specs/flash5.toml by default")
    parser.add_argument("--out", help="output folder, build/KIT by default")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.out or ROOT / "build" / arguments.kit)
    try:
        spec = load_spec(arguments.spec)
        record = size_double_tail(arguments.kit, spec)
        path = write_record(record, folder)
        write_netlist(record.to_json(), folder / "netlist", path)
    except MearungError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print_open(record)
    print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
