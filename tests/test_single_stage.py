import copy
import json
import math
import shutil
import sys
from types import SimpleNamespace

import numpy as np
import pytest

from conftest import CASES, KIT, ROOT
from mearung import MearungError, read_json
from mearung import single_stage
from mearung.bias import size_for
from mearung.benches.decision import decision_job, run_decisions
from mearung.kits import load_kit
from mearung.latch_timing import WIRING_NODES
from mearung.predict import latch_sigma, pair_sigma
from mearung.resistor import ResistorTable
from mearung.ngspice import Run
from mearung.predict import agreement
from mearung.single_stage import (COMPARATOR_POWER_W, LATCH_OPTIONS, SingleStageSizing, clock_to_split,
                                  first_stage_power, latch_view, main, measure_gain, netlist, read_gain, referred,
                                  size_single_stage, stage_gain, stage_point, switched_power)
from mearung.sizing import CHECK_CORNERS, HIGH_TAIL, LOW_TAIL, TAIL_ENDS, Record, Tables
from mearung.spec import load_spec

# The option python -m mearung.single_stage sky130 keeps
LATCH = ((8.0, 0.5), (4.0, 0.5))
TOLERANCE = 0.30
ESTIMATE = 0.30        # a hand estimate
EXACT = 1e-3           # arithmetic of literals, against a record rounded to five digits
LSB = 1.0 / 32
CASES_16 = [(16, 0.5), (16, -0.5)]
NODE_MAP = ROOT / "studies" / "topology" / "single_stage_nodes.json"

sys.path.insert(0, str(ROOT / "studies"))
import candidate_figures  # noqa: E402


@pytest.fixture(scope="module")
def tables(char_folder):
    return Tables(KIT, char_folder)


@pytest.fixture(scope="module")
def sizing(char_folder, pelgrom_path, tables):
    sizing = SingleStageSizing(load_spec(), KIT, char_folder, latch=LATCH, tables=tables)
    sizing.size()
    return sizing


@pytest.fixture(scope="module")
def record(sizing):
    return sizing.record.to_json()


def _step(record, quantity):
    return next(step for step in record["steps"] if step["quantity"] == quantity)


def _near(value, fraction):
    return pytest.approx(value, abs=fraction * abs(value))


def _probe(sizing):
    probe = copy.copy(sizing)
    probe.record = Record(kit=KIT, cell="single_stage_sky130", stages=1, devices=sizing.record.devices,
                          bias=sizing.record.bias)
    return probe


# EQUATIONS AGAINST HAND VALUES

def test_stage_gain_counts_two_drains_on_each_node():
    # 200 uS / (1 / 16 kohm + 2 * 2 uS)
    assert stage_gain(200e-6, 16e3, 2e-6) == pytest.approx(3.007519, rel=1e-6)
    assert stage_gain(200e-6, 16e3, 0.0) == pytest.approx(3.2)


def test_latch_offset_is_referred_through_the_first_stage_alone():
    assert referred(3.3e-3, 3.0) == pytest.approx(1.1e-3)
    with pytest.raises(MearungError, match="gain must be above zero"):
        referred(3.3e-3, 0.0)


def test_power_of_31_first_stages_and_latches():
    # 31 * 2 * 21.328 uA * 1.98 V, and 31 * 0.35 pC * 1.98 V * 100 MHz
    assert first_stage_power(21.328e-6, 1.98) == pytest.approx(2.6182253e-3, rel=1e-6)
    assert switched_power(0.35e-12, 1.98, 100e6) == pytest.approx(2.1483e-3, rel=1e-6)


def test_latch_sigma_weights_each_pair():
    # Input pair whole, both cross pairs over an integration gain of 4: each pair
    # sqrt(5^2 + (10 / 10)^2) mV / 2 um, A_beta of 1 %um being 10 mV um
    record = {"devices": {name: {"w": 4.0, "l": 1.0} for name in ("lin_p", "lxn_p", "lxp_p")}}
    fits = {kind: {"a_vt_mv_um": 5.0, "a_beta_pct_um": 1.0} for kind in ("nmos", "pmos")}
    pair = 2.549510e-3
    assert pair_sigma(fits, "nmos", 10.0, 4.0) == pytest.approx(pair, rel=1e-6)
    assert latch_sigma(record, fits, 4.0) == pytest.approx(pair * math.sqrt(1 + 2 / 16))
    # Referred through A1 = 3: 2.5495 mV * 1.06066 / 3
    assert referred(latch_sigma(record, fits, 4.0), 3.0) == pytest.approx(0.901388e-3, rel=1e-5)


def test_latch_view_puts_the_first_stage_on_the_latch_input(record, tables, kit):
    devices, wiring = latch_view(record, tables, kit, "tt", 1.8, wiring={"o1p": 20e-15, "o1p_o1n": 5e-15})
    assert devices["sin_p"] == record["devices"]["pin_p"]
    assert devices["sload_p"] == record["devices"]["pload_p"]
    assert wiring["o2p_o2n"] == 5e-15

    # The second drain on o1p, pin_p 19.41/2.0 um in 3 fingers of 6.47 um with 0.29 um drains, at 0.9 V.
    # The kit's nfet_01v8 at tt has CJ 1.35 fF/um2 (MJ 0.44, PB 0.729), CJSWG 0.238 fF/um (MJSWG 0.8,
    # PBSWG 0.956), CJSW 0.0367 fF/um and CGDO 0.245 fF/um, the overlap counting in Cdd and again in Cgd:
    #   bottom      1.35 * 0.29 * (1 + 0.9 / 0.729) ** -0.44     0.275 fF/um
    #   gate edge   0.238 * (1 + 0.9 / 0.956) ** -0.8            0.140 fF/um
    #   field edge  0.0367 * (6.47 + 0.58) / 6.47                0.040 fF/um
    #   overlap     2 * 0.245                                    0.490 fF/um
    # A hand estimate of 0.945 fF/um * 19.41 um = 18.3 fF
    assert wiring["o2p"] - 20e-15 == _near(18.3e-15, ESTIMATE)
    with pytest.raises(MearungError, match=r"\[wiring\] has no o1p_o1n"):
        latch_view(record, tables, kit, "tt", 1.8, wiring={"o1p": 20e-15})


def test_offset_budget_in_the_record(record):
    # 0.06 LSB of 1.0 V / 32, its variance shared 50, 20, 20 and 10 %
    for quantity, sigma in (("sigma_os", 1.875e-3), ("sigma_input", 1.875e-3 * math.sqrt(0.5)),
                            ("sigma_load", 1.875e-3 * math.sqrt(0.2)), ("sigma_latch", 1.875e-3 * math.sqrt(0.2)),
                            ("sigma_ladder", 1.875e-3 * math.sqrt(0.1))):
        assert _step(record, quantity)["result"] == _near(sigma, EXACT), quantity

    # Input area from the recorded Pelgrom fit of the kit's NMOS (A_VT 5.0447 mV um, A_beta 0.13235 % um), the
    # recorded gm/ID of 17.197 /V and the input share shrunk by the recorded allowance scale of 0.8637,
    # 2 * (5.0447^2 + (1.3235 / 17.197)^2) / (0.8637 * 1.3258)^2 = 38.83 um2, drawn as pin_p 19.41/2.0 um
    area = 2 * (5.0447e-3 ** 2 + (1.3235e-3 / 17.197) ** 2) / (0.8637 * 1.3258e-3) ** 2
    assert _step(record, "WL_in")["result"] == _near(area, EXACT)
    pin = record["devices"]["pin_p"]
    assert pin["w"] * pin["l"] == _near(area, 0.01)

    # Both pairs of 19.41/2.0 um at every corner, sqrt(2) * 5.0447 mV um / sqrt(38.82 um2) = 1.1450 mV. A_beta adds
    # under 0.1 % at any gm/ID above 10 /V.
    for corner in CHECK_CORNERS:
        assert _step(record, f"sigma_os_{corner}")["inputs"]["input"] == _near(1.1450e-3, EXACT), corner

    # The latch at its own input from the recorded Pelgrom fits (PMOS A_VT 7.9848 mV um, A_beta 0.20645 % um). At
    # gm/ID 10 /V, A_beta / gm_ID is 0.13235 and 0.20645 mV um, and the cross pairs count over the recorded
    # integration gain of 3.3606 at tt:
    #   lin_p 8.0/0.5 um    hypot(5.0447, 0.13235) / sqrt(4.0)              2.5232 mV
    #   lxn_p 4.0/0.5 um    hypot(5.0447, 0.13235) / sqrt(2.0) / 3.3606     1.0618 mV
    #   lxp_p 4.0/0.5 um    hypot(7.9848, 0.20645) / sqrt(2.0) / 3.3606     1.6807 mV
    # together 3.2123 mV. A hand estimate of A1 with the tail at its low end is gm/ID * (I_low / I_design) * drop / 2.
    # The recorded low end at tt is 19.826 of the 21.579 uA design, and with the drop of 0.37239 V recorded
    # 17.197 * 0.91876 * 0.37239 / 2 = 2.9419, so the latch takes 3.2123 / 2.9419 = 1.0919 mV.
    latch = _step(record, "sigma_latch_referred")
    assert latch["inputs"]["sigma_latch_own"] == _near(3.2123e-3, EXACT)
    assert latch["inputs"]["A1"] == _near(2.9419, ESTIMATE)
    assert latch["result"] == _near(1.0919e-3, ESTIMATE)

    # Loads of 3 strips 0.35/51.0 um by the recorded resistor fit (994.85 ohm/um, heads 966.65 ohm, A_R 2.9593 % um,
    # B_R 113.96 ohm): hypot(0.029593 * 50737 / sqrt(0.35 * 51.0), 113.96) / 51704 ohm / sqrt(3) = 0.4167 %.
    # Through A1 = gm/ID * drop / 2 the drop cancels, 2 * 0.4167 % / 17.197 = 0.4847 mV, and at tt the whole is a
    # hand estimate of sqrt(1.1450^2 + 0.4847^2 + 1.0919^2 + 0.5929^2) = 1.7578 mV. Every corner lies within the
    # 1.875 mV budget and above the input and ladder alone, hypot(1.1450, 0.5929) = 1.2894 mV.
    assert _step(record, "sigma_os_tt")["inputs"]["load"] == _near(0.4847e-3, ESTIMATE)
    assert _step(record, "sigma_os_tt")["result"] == _near(1.7578e-3, ESTIMATE)
    for corner in CHECK_CORNERS:
        assert 1.2894e-3 <= _step(record, f"sigma_os_{corner}")["result"] <= 1.875e-3, corner


def test_record_steps_against_hand_values(record):
    # tau is 0.3333 of the 5 ns half period, at most a third of it
    assert _step(record, "tau")["result"] == _near(0.3333 * 5e-9, EXACT)
    assert _step(record, "tau")["result"] <= 5e-9 / 3

    # A hand estimate of the load on o1p, with Cox 8.32 fF/um2 for a 4.148 nm oxide:
    #   input drains, two of 19.41/2.0 um at 0.945 fF/um as in the latch view   2 * 18.3 = 36.7 fF
    #   latch gate, lin_p 8.0/0.5 um saturated            2/3 * 8.32 * 4.0 + 2 * 0.245 * 8.0 = 26.1 fF
    #   load strips, 3 of 51.0 um at the kit's 0.08 fF/um, half at each end     3 * 51.0 * 0.08 / 2 = 6.1 fF
    #   the kit's wiring of o1p and once more its coupling to o1n              22.6 + 4.9 = 27.5 fF
    # together 96.4 fF
    load = _step(record, "C_out1")
    assert load["inputs"]["C_gg_latch"] == _near(26.1e-15, ESTIMATE)
    assert load["result"] == _near(96.4e-15, ESTIMATE)

    # With the drop of 0.37239 V recorded from one run of the sizing:
    #   R_load1   1.6665 ns / 96.4 fF = 17.29 kohm
    #   I_tail1   96.4 fF * 0.37239 V / 1.6665 ns = 21.54 uA
    #   A1        gm/ID * I / 2 * R = gm/ID * drop / 2, the output conductance left out, and with the recorded
    #             gm/ID of 17.197 /V, 17.197 * 0.37239 / 2 = 3.202
    assert _step(record, "R_load1")["result"] == _near(17.29e3, ESTIMATE)
    assert _step(record, "I_tail1")["result"] == _near(21.54e-6, ESTIMATE)
    assert _step(record, "A1")["result"] == _near(3.202, ESTIMATE)


def test_power_split_and_first_stage_part(record):
    # Recorded from one run of the sizing: the design tail of 21.579 uA, the bank's tails at +3 sigma of the shared
    # reference as the bias generator predicts them, and the latch charge at each corner. Both tails of 31
    # comparators at that current, one latch charge each 10 ns, and the ladder, clock and digital allocations of
    # 10, 3 and 5 % of 5 mW:
    #   tt        31 * 2 * 22.338 uA * 1.80 V = 2.4929 mW    31 * 315.79 fC * 1.80 V * 100 MHz = 1.7621 mW
    #   ss_hot    31 * 2 * 24.835 uA * 1.62 V = 2.4944 mW    31 * 278.90 fC * 1.62 V * 100 MHz = 1.4006 mW
    #   ff_cold   31 * 2 * 21.328 uA * 1.98 V = 2.6182 mW    31 * 347.55 fC * 1.98 V * 100 MHz = 2.1333 mW
    #   ss_cold   31 * 2 * 15.724 uA * 1.62 V = 1.5793 mW    31 * 298.01 fC * 1.62 V * 100 MHz = 1.4966 mW
    #   tt_min    31 * 2 * 21.789 uA * 1.62 V = 2.1885 mW    31 * 285.78 fC * 1.62 V * 100 MHz = 1.4352 mW
    # The first stage takes 2.4929 / 4.2550 = 0.5859, 2.4944 / 3.8951 = 0.6404, 2.6182 / 4.7515 = 0.5510,
    # 1.5793 / 3.0759 = 0.5134 and 2.1885 / 3.6237 = 0.6039 of the comparators' power.
    assert record["bias"]["tail_current_a"] == _near(21.579e-6, EXACT)
    assert set(record["power"]) == set(CHECK_CORNERS)
    for corner, tail, charge, preamp, latch, fraction in (
            ("tt", 22.338e-6, 315.79e-15, 2.4929e-3, 1.7621e-3, 0.5859),
            ("ss_hot", 24.835e-6, 278.90e-15, 2.4944e-3, 1.4006e-3, 0.6404),
            ("ff_cold", 21.328e-6, 347.55e-15, 2.6182e-3, 2.1333e-3, 0.5510),
            ("ss_cold", 15.724e-6, 298.01e-15, 1.5793e-3, 1.4966e-3, 0.5134),
            ("tt_min", 21.789e-6, 285.78e-15, 2.1885e-3, 1.4352e-3, 0.6039)):
        power = record["power"][corner]
        assert power["tail_current_a"] == _near(tail, EXACT), corner
        assert power["tail_current_a"] == record["bias"]["tail_prediction"]["corners"][corner]["power_a"], corner
        assert power["latch_charge_c"] == _near(charge, EXACT), corner
        assert power["split_w"]["preamp"] == _near(preamp, EXACT), corner
        assert power["split_w"]["latch"] == _near(latch, EXACT), corner
        assert power["comparators_w"] == _near(preamp + latch, EXACT), corner
        assert power["first_stage_fraction"] == _near(fraction, EXACT), corner
        assert power["total_w"] == _near(preamp + latch + 0.9e-3, EXACT), corner

    # Latch charge at tt at the design current, each part recorded from one run,
    # 57.305 + 94.714 + 30.008 + 95.271 + 38.964 = 316.26 fC
    parts = {"lx_ly": 57.305e-15, "outputs": 94.714e-15, "lf": 30.008e-15, "clkb": 95.271e-15,
             "set_reset": 38.964e-15}
    charge = record["predictions"]["latch_charge_c"]
    assert set(charge) == set(parts) | {"total"}
    for name, value in parts.items():
        assert charge[name] == _near(value, EXACT), name
    assert charge["total"] == _near(316.26e-15, EXACT)


# TAIL CURRENTS FROM THE BIAS GENERATOR

def test_tail_prediction_is_that_of_the_bias_generator_sized_for_the_record(record, tmp_path):
    path = tmp_path / "single_stage_sky130.sizing.json"
    path.write_text(json.dumps(record))
    generator, _ = size_for(path)
    prediction = record["bias"]["tail_prediction"]
    assert prediction["source"] == "bias generator prediction"
    assert prediction["core_units"] == generator.bias["core_units"]
    assert set(prediction["corners"]) == set(generator.predictions["corners"]) >= set(CHECK_CORNERS)
    for corner, values in generator.predictions["corners"].items():
        assert prediction["corners"][corner]["current_a"] == values["tail_current_a"], corner
    for name in ("reference", "tail_mirror", "tail"):
        assert prediction["sigma"][name] == generator.predictions["sigma"][name], name

    # Three tail sigmas either side
    for corner, ends in prediction["corners"].items():
        apart = 3 * prediction["sigma"]["tail"] * ends["current_a"]
        assert ends["low_a"] == pytest.approx(ends["current_a"] - apart, rel=1e-4, abs=0), corner
        assert ends["high_a"] == pytest.approx(ends["current_a"] + apart, rel=1e-4, abs=0), corner
        assert ends["current_a"] < ends["power_a"] < ends["high_a"], corner


def test_each_end_puts_the_first_stage_tail_at_its_current(sizing):
    drawn = sizing.drawn()
    for corner in CHECK_CORNERS:
        for end in TAIL_ENDS:
            scale = sizing.tail_scale(corner, end)
            carried = sizing.stage_tail(corner, scale)
            assert carried == pytest.approx(sizing.tail_bias.current(drawn, corner, end), rel=2e-5, abs=0), \
                (corner, end)


@pytest.mark.parametrize("low, high", [(0.8, 1.2), (1.2, 0.8)])
def test_each_check_takes_the_worse_end_of_the_tail(sizing, monkeypatch, low, high):
    # Two unequal ends in both orders, so that a check taking the lesser or the greater of them, and not its own
    # end, is caught
    scales = {"current_a": 1.0, "low_a": low, "high_a": high, "power_a": 1.1}
    taken = []
    real_point, real_offset = single_stage.stage_point, single_stage.offset_sigma

    def point(record, tables, resistor, corner, vdd, tail_scale=1.0, common_mode=None, gate=None, mirror=True):
        taken.append(("margins" if gate is not None else "stage", tail_scale))
        return real_point(record, tables, resistor, corner, vdd, tail_scale, common_mode, gate, mirror)

    def offset(record, tables, resistor, kit, mismatch, corner, vdd, tail_scale, input_v):
        taken.append(("offset", tail_scale))
        return real_offset(record, tables, resistor, kit, mismatch, corner, vdd, tail_scale, input_v)

    monkeypatch.setattr(SingleStageSizing, "tail_scale", lambda self, corner, end: scales[end])
    monkeypatch.setattr(SingleStageSizing, "stop_on_failed", lambda self, what: None)
    monkeypatch.setattr(SingleStageSizing, "clock_to_split", lambda self, corner, input_v, tail_scale=1.0:
                        taken.append(("split", tail_scale)) or {"total": 1e-9})
    monkeypatch.setattr(SingleStageSizing, "latch_energy", lambda self, corner, tail_scale=1.0:
                        taken.append(("latch charge", tail_scale)) or {"total": 3e-13})
    monkeypatch.setattr(single_stage, "stage_point", point)
    monkeypatch.setattr(single_stage, "offset_sigma", offset)
    probe = _probe(sizing)

    # Headroom, the saturation margins and the common mode at the high end
    probe.headroom()
    assert {scale for _, scale in taken} == {high}
    taken.clear()
    probe.check_corners({corner: {"with_ladder": 1e-3} for corner in CHECK_CORNERS})
    assert {scale for name, scale in taken if name == "margins"} == {high}
    assert {scale for name, scale in taken if name == "split"} == {low}
    drawn, vdd = probe.drawn(), probe.kit.corner("ss_hot").vdd
    common_mode = next(check for check in probe.record.checks
                       if check["corner"] == "ss_hot" and check["item"].startswith("latch input common mode"))
    expected = real_point(drawn, probe.tables, probe.resistor, "ss_hot", vdd, high)["out1"]
    assert common_mode["value"] == pytest.approx(expected, rel=1e-4, abs=0)
    assert common_mode["item"].endswith(HIGH_TAIL)

    # Offset at the low end, power at the bank's end
    taken.clear()
    probe.offset_terms(drawn, "ss_hot")
    assert taken == [("offset", low), ("stage", low)]
    taken.clear()
    probe.power()
    assert {scale for name, scale in taken if name == "latch charge"} == {1.1}


# LIMITS

@pytest.mark.parametrize("factor, passed", [(1.001, False), (0.999, True)])
def test_power_bar_just_past_its_limit(sizing, monkeypatch, factor, passed):
    # Latch charge alone at 2.5 mW / (31 * 1.98 V * 100 MHz) at ff_cold, the first stage drawing nothing
    charge = COMPARATOR_POWER_W / (31 * 1.98 * 100e6) * factor
    monkeypatch.setattr(SingleStageSizing, "latch_energy", lambda self, corner, tail_scale=1.0: {"total": charge})
    monkeypatch.setattr("mearung.single_stage.first_stage_power", lambda tail, vdd: 0.0)
    probe = _probe(sizing)
    probe.power()
    check = next(c for c in probe.record.checks if c["item"].startswith("31 comparators against the topology bar"))
    assert check["limit"] == COMPARATOR_POWER_W
    assert check["passed"] is passed
    assert (check in probe.record.open) is not passed


@pytest.mark.parametrize("factor", [1.001, 0.999])
def test_decision_and_offset_checks_just_past_their_limits(sizing, monkeypatch, factor):
    monkeypatch.setattr(SingleStageSizing, "clock_to_split",
                        lambda self, corner, input_v, tail_scale=1.0: {"total": 2e-9 * factor})
    probe = _probe(sizing)
    offsets = {corner: {"with_ladder": 1.875e-3 * factor} for corner in CHECK_CORNERS}
    if factor > 1:
        with pytest.raises(MearungError, match=f"offset sigma, {LOW_TAIL} = .*\n.*clock to split at 1/16 LSB"):
            probe.check_corners(offsets)
    else:
        probe.check_corners(offsets)
        assert all(check["passed"] for check in probe.record.checks)


def test_latch_just_past_its_share_is_refused(char_folder, pelgrom_path, tables):
    # Referred through A1, this latch takes 1.83 mV against 0.98 of the comparator's own 1.78 mV
    with pytest.raises(MearungError, match=r"the latch \(8.0, 0.3\) with cross pairs \(4.0, 0.3\) alone"):
        SingleStageSizing(load_spec(), KIT, char_folder, latch=LATCH_OPTIONS[1], tables=tables).size()


def _stub(power, open_checks):
    record = Record(kit=KIT, cell="single_stage_sky130", stages=1)
    record.power["ff_cold"] = {"total_w": power, "comparators_w": power}
    record.open = [{"item": "total power"}] if open_checks else []
    return record


@pytest.mark.parametrize("first, second, kept", [
    ((6e-3, True), (5e-3, True), 1),       # both open: the less power
    ((5e-3, False), (4e-3, True), 0),      # the closed one, though it draws more
])
def test_least_power_option_in_either_order(monkeypatch, first, second, kept):
    stubs = {LATCH_OPTIONS[2]: _stub(*first), LATCH_OPTIONS[3]: _stub(*second)}
    monkeypatch.setattr(SingleStageSizing, "__init__", lambda self, spec, kit, folder, latch, tables:
                        setattr(self, "option", latch))
    monkeypatch.setattr(SingleStageSizing, "size", lambda self: stubs[self.option])
    spec = SimpleNamespace(path="flash5.toml")
    options = [LATCH_OPTIONS[2], LATCH_OPTIONS[3]]
    wanted = stubs[options[kept]]
    assert size_single_stage(KIT, spec, options=options) is wanted
    assert size_single_stage(KIT, spec, options=options[::-1]) is wanted
    assert len(wanted.alternatives) == 2


def test_every_option_failing_lists_each(monkeypatch):
    def refuse(self):
        raise MearungError(f"flash5.toml: latch {self.option} refused")

    monkeypatch.setattr(SingleStageSizing, "__init__", lambda self, spec, kit, folder, latch, tables:
                        setattr(self, "option", latch))
    monkeypatch.setattr(SingleStageSizing, "size", refuse)
    with pytest.raises(MearungError, match=r"no latch option closes(.|\n)*refused\n(.|\n)*refused"):
        size_single_stage(KIT, SimpleNamespace(path="flash5.toml"), options=LATCH_OPTIONS[:2])


# MISSING OR GARBLED INPUTS

def test_missing_mismatch_fits_name_the_file(tmp_path):
    with pytest.raises(MearungError, match="pelgrom.json: Pelgrom fits not found"):
        SingleStageSizing(load_spec(), KIT, tmp_path)


def _char_copy(folder, char_folder):
    """Fits and tables of the kit, all but the typical NMOS table."""
    for path in char_folder.iterdir():
        if path.is_file() and path.name != "sky130_nmos_tt.npz":
            shutil.copy(path, folder)


def test_missing_gmid_table_names_the_file(tmp_path, char_folder):
    _char_copy(tmp_path, char_folder)
    with pytest.raises(MearungError, match="sky130_nmos_tt.npz: gm/ID table not found"):
        SingleStageSizing(load_spec(), KIT, tmp_path, latch=LATCH).size()


def test_garbled_gmid_table_names_the_file(tmp_path, char_folder):
    _char_copy(tmp_path, char_folder)
    shutil.copy(CASES / "garbled_gmid" / "sky130_nmos_tt.npz", tmp_path)
    with pytest.raises(MearungError, match="sky130_nmos_tt.npz: gm/ID table is unreadable"):
        SingleStageSizing(load_spec(), KIT, tmp_path, latch=LATCH).size()


def test_unknown_kit_fails_naming_the_kit_file(tmp_path, capsys):
    assert main(["nokit", "--out", str(tmp_path)]) == 1
    assert "kits/nokit.toml: no kit description for 'nokit'" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("key", ["tail_current_a", "common_mode_v", "reference_width_um"])
def test_missing_bias_key_is_named(record, tables, key):
    garbled = copy.deepcopy(record)
    del garbled["bias"][key]
    with pytest.raises(MearungError, match=f"bias.{key}"):
        stage_point(garbled, tables, ResistorTable.load(KIT), "tt", 1.8)


def test_missing_load_is_named(record, tables):
    garbled = copy.deepcopy(record)
    del garbled["devices"]["pload_p"]
    with pytest.raises(MearungError, match="missing device 'pload_p'"):
        stage_point(garbled, tables, ResistorTable.load(KIT), "tt", 1.8)


@pytest.mark.parametrize("fingers", [0, "2", None, True])
def test_netlist_refuses_garbled_fingers(record, fingers):
    garbled = copy.deepcopy(record)
    garbled["devices"]["pin_p"]["nf"] = fingers
    with pytest.raises(MearungError, match="devices.pin_p.nf"):
        netlist(garbled)


def test_netlist_names_a_missing_device(record):
    garbled = copy.deepcopy(record)
    del garbled["devices"]["lxp_n"]
    with pytest.raises(MearungError, match="single_stage.sp.j2: .*lxp_n"):
        netlist(garbled)


def test_node_map_is_complete_and_a_garbled_one_fails(record, kit, tmp_path):
    mapping = read_json(NODE_MAP, "node map")
    twins = {(first, second): key for first, second, key in mapping["twins"]}
    assert set(mapping["nodes"]) == {"o1p", "o1n", "lx", "ly", "lop", "lon", "lf", "clkb", "q", "qb"}
    assert set(mapping["nodes"].values()) | set(twins.values()) <= set(WIRING_NODES)
    record_path, netlist_path = tmp_path / "record.json", tmp_path / "single_stage_sky130.spice"
    record_path.write_text(json.dumps(record))
    netlist_path.write_text(netlist(record))
    arguments = SimpleNamespace(record=record_path, netlist=netlist_path, nodes=NODE_MAP, factor=1.0)
    _, estimated = candidate_figures.load(arguments)
    assert estimated.count("\ncwire") >= len(mapping["nodes"])
    arguments.nodes = CASES / "single_stage_nodes_garbled.json"
    with pytest.raises(MearungError, match="single_stage_nodes_garbled.json: node map needs 'nodes' and 'twins'"):
        candidate_figures.load(arguments)


# RECORD AND NETLIST

def test_record_holds_every_part(record):
    for name, device in record["devices"].items():
        assert set(device) >= {"model", "w", "l", "nf", "reason"} and device["reason"], name
    assert not {"sin_p", "sin_n", "sload_p", "sload_n", "stail"} & set(record["devices"])
    for step in record["steps"]:
        assert step["equation"] and step["unit"] is not None and step["reason"], step["quantity"]
    assert {check["corner"] for check in record["checks"]} == set(CHECK_CORNERS)
    assert set(record["power"]) == set(CHECK_CORNERS)
    assert set(record["bias"]) >= {"common_mode_v", "tail_current_a", "reference_width_um", "tail_prediction"}
    assert not {"spread", "note"} & set(record["bias"])
    assert set(record["predictions"]) == {"gain", "offset_sigma_v", "clock_to_split_s", "latch_charge_c"}
    assert record["stages"] == 1


def test_netlist_ports_fingers_and_no_multiplier(record):
    text = netlist(record)
    assert ".subckt single_stage_sky130 vinp vinn vtop vbot clk vbn q qb avdd avss\n" in text
    devices = [line for line in text.splitlines() if line.startswith("x")]
    strips = record["devices"]["pload_p"]["nf"]
    assert len(devices) == len(record["devices"]) + 2 * (strips - 1)
    assert all(" nf=" in line for line in devices if "res_high_po" not in line)
    assert " m=" not in text
    assert "xlin_p lx o1p lf avss" in text and "xlin_n ly o1n lf avss" in text


def test_main_writes_record_and_netlist_and_prints_open_checks(sizing, tmp_path, capsys, monkeypatch):
    monkeypatch.setattr("mearung.single_stage.size_single_stage", lambda kit, spec: sizing.record)
    assert main([KIT, "--out", str(tmp_path)]) == 0
    captured = capsys.readouterr()
    assert "open: ff_cold: 31 comparators against the topology bar" in captured.err
    assert "at most 0.0025" in captured.err
    assert "31 comparators at ff_cold:" in captured.out and "first stage" in captured.out
    written = json.loads((tmp_path / "single_stage_sky130.sizing.json").read_text())
    assert written["devices"] == json.loads(json.dumps(sizing.record.devices))
    assert (tmp_path / "netlist" / "single_stage_sky130.spice").read_text() == netlist(written)


# NGSPICE AGAINST THE EQUATIONS

@pytest.fixture(scope="module")
def decisions(record, tmp_path_factory):
    folder = tmp_path_factory.mktemp("single_stage_decision")
    return run_decisions(decision_job(record, netlist(record), load_kit(KIT), "tt", CASES_16, folder), CASES_16)


def _schematic_split(record, tables, kit):
    """Predicted clock to split without the kit's wiring, as the schematic has none."""
    return clock_to_split(record, tables, ResistorTable.load(KIT), kit, "tt", 1.8, 0.5 * LSB,
                          wiring={node: 0.0 for node in WIRING_NODES})["total"]


@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
def test_first_stage_gain_against_the_schematic(record, tmp_path, corner):
    simulated = measure_gain(record, netlist(record), load_kit(KIT), corner, tmp_path)
    predicted = record["predictions"]["gain"][corner]
    assert agreement(predicted["A1"], simulated["A1"], TOLERANCE)
    assert predicted["out1"] == pytest.approx(simulated["out1"], abs=0.03)


@pytest.mark.parametrize("figures", [{"out1": 1.4}, {"gain_first": float("nan"), "out1": 1.4}, None])
def test_gain_bench_refuses_a_missing_or_garbled_figure(figures):
    job = Run("single_stage_gain_tt", "* deck\n", CASES)
    job.figures = figures
    with pytest.raises(MearungError, match="single_stage_gain_tt.sp: no usable figure 'gain_first'"):
        read_gain(job)


def test_decisions_at_half_an_lsb(decisions):
    assert [row["decided"] for row in decisions] == ["high", "low"]
    assert all(row["correct"] for row in decisions)


@pytest.mark.xfail(strict=True, raises=AssertionError, reason="listed miss: the schematic splits in 776 ps at 0.5 LSB "
                   "at tt, and the latch timing model predicts 351 ps (ratio 0.45)")
def test_clock_to_split_against_the_schematic(decisions, record, tables, kit):
    simulated = np.mean([row["clock_to_split_s"] for row in decisions])
    ratio = _schematic_split(record, tables, kit) / simulated
    print(f"clock to split at 0.5 LSB: predicted over simulated {ratio:.3f}")
    assert abs(ratio - 1) <= TOLERANCE


@pytest.mark.xfail(strict=True, raises=AssertionError, reason="listed miss: 31 single-stage comparators estimate "
                   "4.75 mW at ff_cold with the bank's tails at +3 sigma of the shared reference, 55% of it the first "
                   "stage, against the 2.5 mW bar")
def test_power_within_the_bar_at_ff_cold(record):
    assert record["power"]["ff_cold"]["comparators_w"] <= COMPARATOR_POWER_W
