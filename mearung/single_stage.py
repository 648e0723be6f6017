import argparse
import math
import sys
from pathlib import Path

from mearung import ROOT, MearungError
from mearung import latch_timing, predict
from mearung.latch_timing import LatchDevices
from mearung.benches import supplies
from mearung.devicecheck import check_sized
from mearung.kits import load_kit
from mearung.netlist import render
from mearung.ngspice import Run, run
from mearung.predict import _bias, _device, _point, _tail, load_resistance, pair_sigma, resistor_sigma
from mearung.sizing import (BANK_TAIL, CHECK_CORNERS, COMPARATORS, DROP_MAX_V, HIGH_TAIL, LATCH_OVERDRIVE_V, LOW_TAIL,
                            OFFSET_ITERATIONS, OFFSET_TARGET, SATURATION_MARGIN_V, TAIL_LENGTH_UM, ComparatorSizing,
                            Record, Tables, least_power, on_grid, print_open, rounded, write_record)
from mearung.spec import load_spec

COMPARATOR_POWER_W = 2.5e-3    # 31 comparators at ff_cold, the topology study's bar

# Latch input pair and cross-coupled pairs (W, L), smallest first. The latch offset is referred
# through the first stage alone, so these run larger than the present comparator's options.
LATCH_OPTIONS = (
    ((6.0, 0.2), (3.0, 0.3)),
    ((8.0, 0.3), (4.0, 0.3)),
    ((8.0, 0.5), (4.0, 0.5)),
    ((12.0, 0.4), (4.0, 0.3)),
    ((12.0, 0.5), (6.0, 0.5)),
    ((16.0, 0.5), (8.0, 0.5)),
)


# EQUATIONS
def stage_gain(gm, resistance, gds):
    """Gain of one output node, which holds one load and the drains of two input devices."""
    return gm / (1 / resistance + 2 * gds)


def referred(sigma, gain):
    """Offset behind a gain, referred to the input ahead of it."""
    if not gain > 0:
        raise MearungError(f"gain must be above zero, not {gain!r}")
    return sigma / gain


def first_stage_power(tail, vdd, count=COMPARATORS):
    """Static power of count first stages, two tails of tail each."""
    return count * 2 * tail * vdd


def switched_power(charge, vdd, rate, count=COMPARATORS):
    """Power of count latches that each draw charge from vdd once a cycle."""
    return count * charge * vdd * rate


# THE LATCH SEEN FROM THE FIRST STAGE
def latch_view(record, tables, kit, corner, vdd, wiring=None):
    """Devices and wiring under which the latch timing model reads o1p and o1n as its input nodes.

    The timing model reads its input node from the second stage's device and load. Here the
    first stage's input device and load stand in for them, and the second input drain on
    each node, which that model does not hold, is added to the node's wiring.
    """
    wiring = dict(kit.wiring if wiring is None else wiring)
    for node in ("o1p", "o1p_o1n"):
        if node not in wiring:
            raise MearungError(f"{kit.path}: [wiring] has no {node}")
    devices = dict(record["devices"])
    devices["sin_p"] = _device(record, "pin_p")
    devices["sload_p"] = _device(record, "pload_p")
    drain = LatchDevices(devices, tables, CHECK_CORNERS[corner], kit).switched("pin_p", vdd / 2)
    wiring["o2p"] = wiring["o1p"] + drain["cdd"] + drain["cgd"]
    wiring["o2p_o2n"] = wiring["o1p_o1n"]
    return devices, wiring


def stage_point(record, tables, resistor, corner, vdd, tail_scale=1.0, common_mode=None, gate=None, mirror=True):
    """Gain, bias and saturation margins of the first stage at one corner.

    Both pairs' gates sit at gate, the common mode by default. With mirror, each tail takes
    the gate level of the bias reference fed with the design current times tail_scale and
    carries what that gives at its own drain level.
    """
    reference = _bias(record, "tail_current_a") * tail_scale
    common_mode = _bias(record, "common_mode_v") if common_mode is None else common_mode
    gate = common_mode if gate is None else gate
    resistance = load_resistance(record, resistor, "pload_p", corner)
    vbn = predict.reference_vgs(tables, record, reference, corner) if mirror else None
    pin = _device(record, "pin_p")

    def bias(tail):
        out = vdd - tail * resistance
        point, vds = _point(tables, pin, tail / 2, lambda vgs: out - (gate - vgs), corner)
        return out, point, vds, gate - point["vgs"]

    tail = reference
    out, point, vds, source = bias(tail)
    for _ in range(predict.OPERATING_ITERATIONS if mirror else 0):
        tail = predict.mirrored_current(tables, _device(record, "ptail_p"), vbn, source, corner)
        out, point, vds, source = bias(tail)
    tail_point = _tail(tables, _device(record, "ptail_p"), tail, source, corner)
    return {"A1": stage_gain(point["gm"], resistance, point["gds"]), "R1": resistance, "out1": out, "vds1": vds,
            "first": point, "tail1": tail, "source1": source, "vbn": vbn,
            "margins": {"tail": source - tail_point["vdsat"], "input": vds - point["vdsat"]}}


def clock_to_split(record, tables, resistor, kit, corner, vdd, input_v, tail_scale=1.0, wiring=None):
    """Falling clock edge to a half-supply split of lop and lon, the latch driven by the first stage."""
    point = stage_point(record, tables, resistor, corner, vdd, tail_scale)
    devices, wiring = latch_view(record, tables, kit, corner, vdd, wiring)
    terms = latch_timing.clock_to_split(devices, tables, corner, vdd, point["out1"], point["A1"] * input_v, wiring)
    terms["A1"] = point["A1"]
    return terms


def offset_sigma(record, tables, resistor, kit, mismatch, corner, vdd, tail_scale, input_v):
    """Input-referred offset sigma without the ladder's share, every latch pair referred through A1."""
    point = stage_point(record, tables, resistor, corner, vdd, tail_scale)
    devices, wiring = latch_view(record, tables, kit, corner, vdd)
    split = latch_timing.clock_to_split(devices, tables, corner, vdd, point["out1"], point["A1"] * input_v, wiring)
    integration_gain = split["v_start"] / split["latch_difference"]
    pin = _device(record, "pin_p")
    terms = {
        "input": math.sqrt(2) * pair_sigma(mismatch, "nmos", point["first"]["gm_id"], pin["w"] * pin["l"]),
        "load": referred(point["tail1"] * point["R1"] * resistor_sigma(mismatch, _device(record, "pload_p")),
                         point["A1"]),
        "latch": referred(predict.latch_sigma(record, mismatch, integration_gain), point["A1"]),
    }
    terms["total"] = math.sqrt(sum(value ** 2 for value in terms.values()))
    terms["integration_gain"] = integration_gain
    terms["A1"] = point["A1"]
    return terms


def latch_charge(record, tables, resistor, kit, corner, vdd, input_v, tail_scale=1.0):
    """Charge the latch, its clock inverter and its set-reset latch draw from avdd in one cycle.

    The terms are those of the present comparator's latch, with lf charged back to one
    threshold below the first stage's output.
    """
    point = stage_point(record, tables, resistor, corner, vdd, tail_scale)
    devices, wiring = latch_view(record, tables, kit, corner, vdd)
    split = latch_timing.clock_to_split(devices, tables, corner, vdd, point["out1"], point["A1"] * input_v, wiring)
    c_q = kit.wiring["q"] + kit.wiring["q_qb"]
    for name, kind, quantity in (("srq_pa", "pmos", "cdd_w"), ("srq_pb", "pmos", "cdd_w"),
                                 ("srq_na", "nmos", "cdd_w"), ("srqb_pb", "pmos", "cgg_w"),
                                 ("srqb_nb", "nmos", "cgg_w")):
        c_q += predict._switched(tables, _device(record, name), kind, corner, vdd, quantity)
    charge = {
        "lx_ly": 2 * split["c_x"] * vdd,
        "outputs": split["c_out"] * (vdd + split["vth_p"]),
        "lf": split["c_lf"] * max(point["out1"] - split["vth_in"], 0.0),
        "clkb": split["c_clkb"] * vdd,
        "set_reset": c_q * vdd,
    }
    charge["total"] = sum(charge.values())
    return charge


class SingleStageSizing(ComparatorSizing):
    """One resistor-loaded stage with both input pairs, driving the StrongARM latch directly."""

    TAU_REASON = "the first stage settles with tau, a third of the half period"

    def __init__(self, spec, kit_name, char_folder=None, latch=LATCH_OPTIONS[-1], tables=None):
        super().__init__(spec, kit_name, char_folder, latch=latch, tables=tables)
        self.record = Record(kit=kit_name, cell=f"single_stage_{kit_name}", stages=1)
        self.second = None

    def second_allowance(self):
        return self.allowance["latch"]

    # FIRST STAGE AND LATCH
    def latch_input_estimate(self):
        w, l = self.latch_input
        return self.tables.table("nmos", "tt").lookup("cgg_w", 10.0, l, 0.45, w) * w

    def latch(self):
        super().latch()
        for name in ("lin_p", "lin_n"):
            self.record.devices[name]["reason"] = "latch input pair, offset referred through the first stage"

    def size_stages(self, tau):
        self.c_next = self.latch_input_estimate()
        self.first = self.first_stage(tau, self.drop)
        self.place_devices()
        self.tails()

    def place_devices(self):
        kit, first = self.kit, self.first
        self.latch()
        self.logic()
        for name in ("pin_p", "pref_p", "pin_n", "pref_n"):
            self._device(name, kit.nmos, first["w"], first["l"],
                         f"input pair, W*L = {first['w'] * first['l']:.3g} um2 for the input offset share, "
                         f"gm/ID = {first['gmid']:.3g} /V", nf=first["nf"])
        for name in ("pload_p", "pload_n"):
            self._resistor(name, first["strips"], first["strip_length"], first["resistance"],
                           "first stage load, R = tau / C_out1")

    def tails(self):
        kit, first = self.kit, self.first
        table = self.tables.table("nmos", "tt")
        vbn, w_ref = 0.8, 4.0
        for _ in range(predict.OPERATING_ITERATIONS):
            w_ref = first["tail"] / table.lookup("id_w", 10.0, TAIL_LENGTH_UM, vbn, 4.0)
            vbn = table.lookup("vgs", 10.0, TAIL_LENGTH_UM, vbn, w_ref)
        w_ref = first["tail"] / table.lookup("id_w", 10.0, TAIL_LENGTH_UM, vbn, w_ref)
        self.record.bias = {
            "vbn_tt_v": rounded(vbn),
            "common_mode_v": self.common_mode,
            "latch_common_mode_v": rounded(self.kit.corner("tt").vdd - self.drop),
            "tail_current_a": rounded(first["tail"]),
            "reference_width_um": on_grid(w_ref),
        }
        reason = f"tail for {first['tail'] * 1e6:.3g} uA from vbn at its own drain level, L = 1 um for output " \
                 "resistance"
        for name in ("ptail_p", "ptail_n"):
            self._device(name, kit.nmos, max(w_ref, kit.wmin_um), TAIL_LENGTH_UM, reason)
        point = stage_point(self.drawn(), self.tables, self.resistor, "tt", kit.corner("tt").vdd, mirror=False)
        for name in ("ptail_p", "ptail_n"):
            self._device(name, kit.nmos, max(self.tail_width(first["tail"], vbn, point["source1"]), kit.wmin_um),
                         TAIL_LENGTH_UM, reason)

    # HEADROOM
    def headroom(self):
        """Common mode from the lowest input and drop from the highest, at every check corner, tails at their
        high end."""
        drawn = self.drawn()
        common_mode, drop = self.common_mode, math.inf
        for corner_name in CHECK_CORNERS:
            vdd, scale = self.kit.corner(corner_name).vdd, self.tail_scale(corner_name, "high_a")
            low = stage_point(drawn, self.tables, self.resistor, corner_name, vdd, scale,
                              gate=self.common_mode - self.input_excursion)
            high = stage_point(drawn, self.tables, self.resistor, corner_name, vdd, scale,
                               gate=self.common_mode + self.input_excursion)
            common_mode = max(common_mode, self.common_mode + SATURATION_MARGIN_V - low["margins"]["tail"])
            slack = high["margins"]["input"] - SATURATION_MARGIN_V
            growth = self.tail_ratio(corner_name, "high_a") * self.resistor.resistance(100.0, corner_name) \
                / self.resistor.resistance(100.0, "tt")
            drop = min(drop, self.drop + slack / growth)
        return math.ceil(common_mode * 100 - 1e-9) / 100, min(drop, DROP_MAX_V)

    # OFFSET CLOSURE
    def offset_terms(self, drawn, corner_name):
        return offset_sigma(drawn, self.tables, self.resistor, self.kit, self.mismatch, corner_name,
                            self.kit.corner(corner_name).vdd, self.tail_scale(corner_name, "low_a"), self.lsb / 16)

    def close_offset(self, tau):
        """The latch is fixed by its option, so the input and load allowances shrink until its offset,
        referred through A1, leaves room for them at the worst corner."""
        spec = self.spec
        own = math.sqrt(self.sigma_os ** 2 - self.share["ladder"] ** 2)
        for _ in range(OFFSET_ITERATIONS):
            self.size_for_headroom(tau)
            offsets = self.offsets()
            worst = max(offsets, key=lambda name: offsets[name]["with_ladder"])
            latch = max(terms["latch"] for terms in offsets.values())
            if latch >= OFFSET_TARGET * own:
                raise MearungError(f"{spec.path}: the latch {self.latch_input} with cross pairs {self.latch_cross} "
                                   f"alone, {latch * 1e3:.3g} mV referred through A1, takes the comparator's own offset of {own * 1e3:.3g} mV")
            rest = math.sqrt(offsets[worst]["total"] ** 2 - offsets[worst]["latch"] ** 2)
            target = math.sqrt((OFFSET_TARGET * own) ** 2 - latch ** 2)
            scale = target / rest
            if offsets[worst]["with_ladder"] <= self.sigma_os and scale < 1.02:
                break
            for part in ("input", "load"):
                self.allowance[part] *= scale
        else:
            raise MearungError(f"{spec.path}: the offset of the single-stage comparator did not close in "
                               f"{OFFSET_ITERATIONS} steps")
        return offsets

    def record_sizing(self, tau, offsets):
        record, first = self.record, self.first
        self.record_tails()
        scale = self.allowance["input"] / self.share["input"]
        record.step("allowance_scale", "min over corners of sqrt(sigma_own^2 - sigma_latch^2) / sigma_rest",
                    {"sigma_own": math.sqrt(self.sigma_os ** 2 - self.share["ladder"] ** 2)}, scale, "",
                    "the input and load allowances shrink together until the offset closes at the worst check "
                    "corner with each tail at its low end, around the latch's own referred offset")
        record.step("v_cm", "max over corners of (v_cm - input_excursion) - VGS_in - VDSsat_tail >= margin",
                    {"input_excursion": self.input_excursion, "margin": SATURATION_MARGIN_V}, self.common_mode, "V",
                    "the lowest input keeps the tail saturated at every check corner with the tail at its high "
                    "end, rounded up to 10 mV")
        record.step("drop", "min over corners of drop at which the highest input keeps the input devices saturated",
                    {"margin": SATURATION_MARGIN_V}, self.drop, "V",
                    "load drop at tt, which grows at a corner with the tail at its high end and the load "
                    "resistance; the latch input sits at avdd - drop")
        record.step("WL_in", "2 * (A_VT^2 + (A_beta / gm_ID)^2) / sigma_input^2",
                    {"A_VT": self.mismatch["nmos"]["a_vt_mv_um"] * 1e-3,
                     "A_beta": self.mismatch["nmos"]["a_beta_pct_um"] * 1e-2,
                     "gm_ID": first["gmid"], "sigma_input": self.allowance["input"]}, first["w"] * first["l"], "um2",
                    "four input devices form two pairs, each adding its own variance")
        record.step("C_out1", "2 * (C_dd + C_gd)_in + C_gg_latch + C_load + wiring",
                    {"C_gg_latch": self.c_next}, first["c_out"], "F",
                    "both input drains, the latch input pair's gate, half of the load strips' body and the kit's "
                    "wiring of o1p")
        record.step("R_load1", "tau / C_out1", {"tau": tau, "C_out1": first["c_out"]}, first["resistance"], "ohm",
                    "the first stage settles with tau")
        self.record_load(1, first, "the loads' own offset, sigma_R1 * drop / A1, within the load allowance")
        record.step("I_tail1", "C_out1 * drop / tau", {"C_out1": first["c_out"], "drop": self.drop, "tau": tau},
                    first["tail"], "A", "each output node carries both half-tails, so its drop is one tail current "
                    "times R; this current sets the power")
        point = stage_point(self.drawn(), self.tables, self.resistor, "tt", self.kit.corner("tt").vdd)
        self.gain1 = record.step("A1", "gm_in / (1 / R_load1 + 2 gds_in)",
                                 {"gm_in": point["first"]["gm"], "R_load1": point["R1"],
                                  "gds_in": point["first"]["gds"]}, point["A1"], "V/V", "first stage gain at tt")
        sigma_latch = offsets["tt"]["latch"] * offsets["tt"]["A1"]
        record.step("sigma_latch_referred", "sigma_latch_own / A1",
                    {"sigma_latch_own": sigma_latch, "A1": offsets["tt"]["A1"],
                     "integration_gain": offsets["tt"]["integration_gain"]}, offsets["tt"]["latch"], "V",
                    "latch input pair whole, the cross pairs divided by the latch's integration gain, all "
                    "through the first stage alone, at tt with each tail at its low end")
        for corner_name, terms in offsets.items():
            record.step(f"sigma_os_{corner_name}", "sqrt(sigma_input^2 + sigma_load^2 + sigma_latch^2 + "
                        "sigma_ladder^2)", {name: terms[name] for name in ("input", "load", "latch", "A1")},
                        terms["with_ladder"], "V",
                        f"input-referred offset sigma at {corner_name} with each tail at its low end")

    # REGENERATION
    def clock_to_split(self, corner_name, input_v, tail_scale=1.0):
        return clock_to_split(self.drawn(), self.tables, self.resistor, self.kit, corner_name,
                              self.kit.corner(corner_name).vdd, input_v, tail_scale)

    def regeneration(self):
        terms = self.clock_to_split("tt", 0.5 * self.lsb, self.tail_scale("tt", "current_a"))
        t_split = self.record.step(
            "t_clock_to_split", "t_clock + t_discharge_x + t_discharge_out + tau * ln((avdd / 2) / v_start)",
            {name: terms[name] for name in ("t_clock", "t_discharge_x", "t_discharge_out", "tau", "v_start", "A1")},
            terms["total"], "s",
            "falling clock edge to a half-supply split of the latch outputs at 0.5 LSB, the latch input being the "
            "first stage output at A1 times the input, with the kit's wiring and the tail at its predicted "
            "current")
        self.record.check("tt", "clock to split at 0.5 LSB", t_split, self.regeneration_limit, "max", "s")

    # CORNER CHECKS
    def check_corners(self, offsets):
        record, kit, drawn = self.record, self.kit, self.drawn()
        for corner_name in CHECK_CORNERS:
            vdd = kit.corner(corner_name).vdd
            high_scale, low_scale = self.tail_scale(corner_name, "high_a"), self.tail_scale(corner_name, "low_a")
            for where, gate in self.gate_levels().items():
                point = stage_point(drawn, self.tables, self.resistor, corner_name, vdd, high_scale, gate=gate)
                for device, margin in point["margins"].items():
                    record.check(corner_name, f"{device} saturation margin, {where}, {HIGH_TAIL}", margin,
                                 SATURATION_MARGIN_V, "min", "V")
            high = stage_point(drawn, self.tables, self.resistor, corner_name, vdd, high_scale)
            low = stage_point(drawn, self.tables, self.resistor, corner_name, vdd, low_scale)
            record.check(corner_name, f"latch input common mode above its pair's threshold plus 0.2 V, {HIGH_TAIL}",
                         high["out1"], self.latch_threshold(corner_name) + LATCH_OVERDRIVE_V, "min", "V")
            record.check(corner_name, f"offset sigma, {LOW_TAIL}", offsets[corner_name]["with_ladder"],
                         self.sigma_os, "max", "V")
            record.check(corner_name, f"clock to split at 1/16 LSB, {LOW_TAIL}",
                         self.clock_to_split(corner_name, self.lsb / 16, low_scale)["total"],
                         self.regeneration_limit, "max", "s")
            record.check(corner_name, f"first stage tau, budget plus 30%, {LOW_TAIL}", low["R1"] * self.first["c_out"],
                         self.spec.budget["preamp_tau_fraction"] * self.half_period * 1.3, "max", "s")
        self.stop_on_failed("single-stage comparator sizing does not close")

    # POWER
    def latch_energy(self, corner_name, tail_scale=1.0):
        return latch_charge(self.drawn(), self.tables, self.resistor, self.kit, corner_name,
                            self.kit.corner(corner_name).vdd, self.lsb / 16, tail_scale)

    def power(self):
        """Power at every check corner, the tails of the bank at three sigmas of the shared reference."""
        record, spec, kit, drawn = self.record, self.spec, self.kit, self.drawn()
        limit = spec.budget["power_mw"] * 1e-3
        for corner_name in CHECK_CORNERS:
            vdd = kit.corner(corner_name).vdd
            tail, scale = self.tail_bias.current(drawn, corner_name, "power_a"), self.tail_scale(corner_name, "power_a")
            charge = self.latch_energy(corner_name, scale)["total"]
            split = {"preamp": first_stage_power(tail, vdd), "latch": switched_power(charge, vdd, spec.sample_rate_hz)}
            for part in ("ladder", "clock", "digital"):
                split[part] = spec.power_share[part] * limit
            total = sum(split.values())
            comparators = split["preamp"] + split["latch"]
            record.power[corner_name] = {
                "split_w": {part: rounded(value) for part, value in split.items()},
                "allocation_w": {part: rounded(spec.power_share[part] * limit) for part in spec.power_share},
                "total_w": rounded(total),
                "limit_w": limit,
                "comparators_w": rounded(comparators),
                "first_stage_fraction": rounded(split["preamp"] / comparators),
                "latch_charge_c": rounded(charge),
                "tail_current_a": rounded(tail),
                "tail_scale": rounded(scale),
                "estimated": ["preamp", "latch"],
                "allocated": ["ladder", "clock", "digital"],
            }
            record.check(corner_name, f"comparators, first stage with the {BANK_TAIL} and latch", comparators,
                         (spec.power_share["preamp"] + spec.power_share["latch"]) * limit, "max", "W")
            record.check(corner_name, "total power", total, limit, "max", "W")
        record.check("ff_cold", f"31 comparators against the topology bar, first stage with the {BANK_TAIL} and "
                     "latch", record.power["ff_cold"]["comparators_w"], COMPARATOR_POWER_W, "max", "W")
        record.open = [check for check in record.checks if not check["passed"]]

    # PREDICTIONS HELD AGAINST NGSPICE
    def predict(self):
        record, kit, drawn = self.record, self.kit, self.drawn()
        gains = {}
        for corner_name in ("tt", "ss_hot"):
            point = stage_point(drawn, self.tables, self.resistor, corner_name, kit.corner(corner_name).vdd)
            gains[corner_name] = {"A1": rounded(point["A1"]), "A": rounded(point["A1"]), "out1": rounded(point["out1"])}
        offset = offset_sigma(drawn, self.tables, self.resistor, kit, self.mismatch, "tt", kit.corner("tt").vdd,
                              1.0, self.lsb / 16)
        split = self.clock_to_split("tt", 0.5 * self.lsb)
        record.predictions = {
            "gain": gains,
            "offset_sigma_v": {name: rounded(value) for name, value in offset.items()},
            "clock_to_split_s": {name: rounded(split[name])
                                 for name in ("t_clock", "t_discharge_x", "t_discharge_out", "t_regeneration",
                                              "total")},
            "latch_charge_c": {name: rounded(value) for name, value in self.latch_energy("tt").items()},
        }


# FIRST STAGE GAIN IN NGSPICE
GAIN_STEP_V = 1e-3


def gain_job(record, netlist_text, kit, corner, folder, step=GAIN_STEP_V):
    deck = render("spice/bench_single_stage_gain.sp.j2", cell=record["cell"], corner=corner,
                  header=kit.header(corner), netlist=netlist_text, supplies=supplies(record, kit, corner),
                  vdd=kit.corner(corner).vdd, step=step)
    return Run(f"single_stage_gain_{corner}", deck, folder)


def read_gain(job):
    """First stage gain and output common mode, both present and finite."""
    found = {}
    for name in ("gain_first", "out1"):
        value = (job.figures or {}).get(name)
        if value is None or not math.isfinite(value):
            raise MearungError(f"{Path(job.folder) / job.name}.sp: no usable figure '{name}' in the output")
        found[name] = value
    return {"A1": found["gain_first"], "out1": found["out1"]}


def measure_gain(record, netlist_text, kit, corner, folder):
    return read_gain(run(gain_job(record, netlist_text, kit, corner, folder)))


def size_single_stage(kit_name, spec=None, char_folder=None, options=LATCH_OPTIONS):
    """Size with each latch option and keep the one with the least power at ff_cold, closed options first."""
    spec = spec or load_spec()
    tables = Tables(kit_name, char_folder)
    closed, outcomes = [], []
    for option in options:
        sizing = SingleStageSizing(spec, kit_name, char_folder, latch=option, tables=tables)
        try:
            record = sizing.size()
        except MearungError as error:
            outcomes.append({"latch": [list(pair) for pair in option], "closed": False,
                             "reason": str(error).splitlines()[-1].strip()})
            continue
        outcomes.append({"latch": [list(pair) for pair in option], "closed": not record.open,
                         "power_ff_cold_w": record.power["ff_cold"]["total_w"],
                         "comparators_ff_cold_w": record.power["ff_cold"]["comparators_w"]})
        closed.append(record)
    if not closed:
        lines = "\n".join(f"  latch {item['latch']}: {item['reason']}" for item in outcomes)
        raise MearungError(f"{spec.path}: no latch option closes the single-stage comparator for {kit_name}:\n{lines}")
    record = least_power(closed)
    record.alternatives = outcomes
    return record


def netlist(record, source="sizing record"):
    devices = record["devices"] if isinstance(record, dict) else record.devices
    cell = record["cell"] if isinstance(record, dict) else record.cell
    for name, device in devices.items():
        fingers = device.get("nf") if isinstance(device, dict) else None
        if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
            raise MearungError(f"{source}: devices.{name}.nf: not a positive whole number ({fingers!r})")
    text = render("spice/single_stage.sp.j2", cell=cell, devices=devices)
    return "* generated by mearung.single_stage from the sizing record\n" + text


def write_netlist(record, folder, source="sizing record"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{record.cell}.spice"
    path.write_text(netlist(record.to_json(), source))
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="mearung.single_stage")
    parser.add_argument("kit")
    parser.add_argument("--spec", help="specification file, specs/flash5.toml by default")
    parser.add_argument("--out", help="output folder, build/KIT by default")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.out or ROOT / "build" / arguments.kit)
    try:
        spec = load_spec(arguments.spec)
        record = size_single_stage(arguments.kit, spec)
        check_sized(record, load_kit(arguments.kit), Tables(arguments.kit), folder / "devicecheck")
        path = write_record(record, folder)
        spice = write_netlist(record, folder / "netlist", path)
    except MearungError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print_open(record)
    power = record.power["ff_cold"]
    print(f"31 comparators at ff_cold: {power['comparators_w'] * 1e3:.3f} mW, first stage "
          f"{power['first_stage_fraction'] * 100:.0f}%")
    print(path)
    print(spice)
    return 0


if __name__ == "__main__":
    sys.exit(main())
