import copy
import json
import math
import shutil

import numpy as np
import pytest

from conftest import CASES, KIT
from mearung import MearungError
from mearung.benches import bias_current
from mearung.benches.double_tail import (bench_figures, measure, measure_threshold, read_bench, read_threshold,
                                         shifted_netlist)
from mearung.double_tail import (COMPARATOR_POWER_W, LATCH_OPTIONS, POWER_ITEMS, DoubleTailSizing, Model, best,
                                 comparators_power, integration_gain, integration_time, main, netlist,
                                 pairs_offset, referred_offset, regeneration_time, release_gain, shortfall,
                                 size_double_tail)
from mearung.kits import load_kit
from mearung.ngspice import Run
from mearung.sizing import CHECK_CORNERS, Record, Tables, load_mismatch
from mearung.spec import load_spec

# The option python -m mearung.double_tail sky130 keeps: input length, input gm/ID, second stage
LENGTH, GMID, LATCH = 1.0, 16.0, LATCH_OPTIONS[0]
TOLERANCE = 0.30
LSB = 1.0 / 32


@pytest.fixture(scope="module")
def tables(char_folder):
    return Tables(KIT, char_folder)


@pytest.fixture(scope="module")
def sizing(char_folder, pelgrom_path, tables):
    sizing = DoubleTailSizing(load_spec(), KIT, char_folder, length=LENGTH, gmid=GMID, latch=LATCH, tables=tables)
    sizing.size()
    return sizing


@pytest.fixture(scope="module")
def record(sizing):
    return sizing.record.to_json()


def _step(record, quantity):
    return next(step for step in record["steps"] if step["quantity"] == quantity)


def _schematic_model(record, tables, corner="tt"):
    """The model without the kit's wiring, as the schematic netlist has none."""
    spec = load_spec()
    return Model(record["devices"], tables, load_kit(KIT), corner, record["bias"]["common_mode_v"],
                 spec.half_period_s, spec.lsb_v(KIT), wiring={})


def _probe(sizing):
    probe = copy.copy(sizing)
    probe.record = Record(kit=KIT, cell="double_tail_sky130", stages=1, devices=sizing.record.devices)
    probe._models = {}
    return probe


# EQUATIONS AGAINST HAND VALUES

def test_integration_gain_is_gm_id_times_the_fall_over_two():
    # Two devices of 50 uA on a drain of 50 fF falling 1 V, gm/ID = 16
    t_int = integration_time(50e-15, 1.8, 0.8, 0.0, 100e-6)
    assert t_int == pytest.approx(0.5e-9, rel=1e-6, abs=0)
    assert integration_gain(16 * 50e-6, t_int, 50e-15) == pytest.approx(16 * 1.0 / 2)


def test_bump_charge_delays_the_drains():
    # 10 fC taken from the drains adds 10 fC / 100 uA = 0.1 ns
    assert integration_time(50e-15, 1.8, 0.8, 10e-15, 100e-6) == pytest.approx(0.6e-9, rel=1e-6, abs=0)


def test_pairs_offset_weights_each_pair_by_its_gm():
    assert pairs_offset(1e-3, 1e-3, 1e-3, 1e-3) == pytest.approx(math.sqrt(2) * 1e-3)
    # 2 * hypot(1, 0.25) / 1.25 mV, in either order of the pairs
    assert pairs_offset(1e-3, 1e-3, 0.25e-3, 1e-3) == pytest.approx(1.64924e-3, rel=1e-5)
    assert pairs_offset(0.25e-3, 1e-3, 1e-3, 1e-3) == pytest.approx(1.64924e-3, rel=1e-5)
    # The stronger pair's sigma counts more: 2 * hypot(2, 0.25) / 1.25 against 2 * hypot(1, 0.5) / 1.25
    assert pairs_offset(1e-3, 2e-3, 0.25e-3, 1e-3) == pytest.approx(3.22490e-3, rel=1e-5)
    assert pairs_offset(1e-3, 1e-3, 0.25e-3, 2e-3) == pytest.approx(1.78885e-3, rel=1e-5)


def test_second_stage_counts_through_the_integration_gain():
    # sqrt(6.5^2 + (4 * 0.5)^2) / 10 mV
    assert referred_offset([(6.5e-3, 1.0), (4e-3, 0.5)], 10.0) == pytest.approx(0.680074e-3, rel=1e-5)


def test_release_gain_is_the_output_rate_over_the_drain_rate():
    # Outputs rise at 20 uA / 20 fF = 1 V/ns, drains fall at 400 uA / 100 fF = 4 V/ns
    assert release_gain(40e-6, 20e-15, 100e-15, 400e-6) == pytest.approx(0.25)


def test_regeneration_time():
    # 100 ps * ln(0.9 V / 9 mV)
    assert regeneration_time(100e-12, 1.8, 9e-3) == pytest.approx(460.517e-12, rel=1e-5, abs=0)
    assert regeneration_time(100e-12, 1.8, 0.95) == 0.0
    with pytest.raises(MearungError, match="split above zero"):
        regeneration_time(100e-12, 1.8, 0.0)


def test_power_of_31_comparators():
    # 31 * 0.4 pC * 1.98 V * 100 MHz
    assert comparators_power(0.4e-12, 1.98, 100e6) == pytest.approx(2.4552e-3)


def test_offset_budget_in_the_record(record):
    assert _step(record, "sigma_os")["result"] == pytest.approx(1.875e-3)
    assert _step(record, "sigma_pairs")["result"] == pytest.approx(1.875e-3 * math.sqrt(0.7), rel=1e-4)
    area = _step(record, "WL_in")
    inputs = area["inputs"]
    hand = 2 * (inputs["A_VT"] ** 2 + (inputs["A_beta"] / inputs["gm_ID"]) ** 2) / inputs["sigma_pairs"] ** 2
    pin = record["devices"]["pin_p"]
    assert pin["w"] * pin["l"] == pytest.approx(hand * inputs["allowance_scale"], rel=0.02)


def test_record_steps_agree_with_their_inputs(record):
    t_int = _step(record, "t_int")
    inputs = t_int["inputs"]
    vdd = 1.8
    hand = inputs["C_drain"] * (vdd - inputs["V_release"] + inputs["dV_bump"]) / inputs["I_node"]
    assert t_int["result"] == pytest.approx(hand, rel=1e-3)
    gain = _step(record, "A_int")
    assert gain["result"] == pytest.approx(gain["inputs"]["gm"] * gain["inputs"]["t_int"] / gain["inputs"]["C_drain"],
                                           rel=1e-3)
    released = _step(record, "A_release")["inputs"]
    assert _step(record, "A_release")["result"] == pytest.approx(
        released["I_ltail"] / 2 / released["C_out"] * released["C_drain"] / released["I_node"], rel=1e-3)
    tau = _step(record, "tau_latch")
    assert tau["result"] == pytest.approx(tau["inputs"]["C_out"] / (tau["inputs"]["gm_lxp"] + tau["inputs"]["gm_lxn"]),
                                          rel=1e-3, abs=0)


def test_power_is_the_charge_per_cycle_of_31_comparators(record):
    for corner, vdd in (("ss_hot", 1.62), ("ff_cold", 1.98)):
        power = record["power"][corner]
        charge = power["charge_c"]
        assert charge["total"] == pytest.approx(sum(value for name, value in charge.items() if name != "total"),
                                                rel=1e-3, abs=0)
        assert power["split_w"]["comparators"] == pytest.approx(31 * charge["total"] * vdd * 100e6, rel=1e-3)
        assert power["total_w"] == pytest.approx(sum(power["split_w"].values()), rel=1e-3)


# LIMITS

@pytest.mark.parametrize("factor, passed", [(1.001, False), (0.999, True)])
def test_power_check_just_past_the_bar(sizing, monkeypatch, factor, passed):
    # 2.5 mW / (31 * 1.98 V * 100 MHz) at ff_cold
    charge = 2.5e-3 / (31 * 1.98 * 100e6) * factor
    monkeypatch.setattr(Model, "charge", lambda self, k=16: {"total": charge if self.corner == "ff_cold" else 0.0})
    probe = _probe(sizing)
    probe.power()
    check = next(c for c in probe.record.checks if c["corner"] == "ff_cold" and c["item"] == POWER_ITEMS[0])
    assert check["limit"] == COMPARATOR_POWER_W
    assert check["passed"] is passed


@pytest.mark.parametrize("factor, passed", [(1.001, False), (0.999, True)])
def test_decision_and_offset_checks_just_past_their_limits(sizing, monkeypatch, factor, passed):
    monkeypatch.setattr(Model, "clock_to_split", lambda self, k, input_v: {"total": 2e-9 * factor})
    probe = _probe(sizing)
    offsets = {corner: {"with_ladder": 1.875e-3 * factor} for corner in CHECK_CORNERS}
    probe.check_corners(offsets)
    for item in ("clock to split at 1/16 LSB, slowest of comparators 1, 16 and 31",
                 "offset sigma, worst of comparators 1, 16 and 31"):
        checks = [c for c in probe.record.checks if c["item"] == item]
        assert len(checks) == len(CHECK_CORNERS)
        assert all(check["passed"] is passed for check in checks), item


@pytest.mark.parametrize("check, miss", [
    ({"value": 2.002e-9, "limit": 2e-9, "sense": "max"}, 0.001),
    ({"value": 1.998e-9, "limit": 2e-9, "sense": "max"}, -0.001),
    ({"value": 0.0499, "limit": 0.05, "sense": "min"}, 0.002),
    ({"value": 0.0501, "limit": 0.05, "sense": "min"}, -0.002),
])
def test_shortfall_just_past_each_sense(check, miss):
    assert shortfall(check) == pytest.approx(miss, abs=1e-9)


def _ranked(miss, power):
    record = Record(kit=KIT, cell="double_tail_sky130")
    record.check("tt", "clock to split", 2e-9 * (1 + miss), 2e-9, "max", "s")
    record.power["ff_cold"] = {"total_w": power}
    return record


@pytest.mark.parametrize("first, second, kept", [
    ((0.1, 3e-3), (-0.1, 6e-3), 1),       # the one that closes, though it draws more
    ((0.3, 3e-3), (0.1, 6e-3), 1),        # the nearer miss
    ((-0.1, 5e-3), (-0.2, 6e-3), 0),      # both close: the less power
])
def test_best_in_either_order(first, second, kept):
    records = [_ranked(*first), _ranked(*second)]
    assert best(records) is records[kept]
    assert best(records[::-1]) is records[kept]


@pytest.mark.parametrize("totals", [{1: 3e-9, 16: 1e-9, 31: 2e-9}, {1: 1e-9, 16: 2e-9, 31: 3e-9}])
def test_slowest_comparator_in_either_order(sizing, totals):
    class Stub:
        def clock_to_split(self, k, input_v):
            return {"total": totals[k]}

    k, split = sizing.slowest(Stub(), LSB / 16)
    assert split["total"] == 3e-9 and totals[k] == 3e-9


@pytest.mark.parametrize("totals", [{1: 1.9e-3, 16: 1.2e-3, 31: 1.5e-3}, {1: 1.2e-3, 16: 1.5e-3, 31: 1.9e-3}])
def test_worst_comparator_offset_in_either_order(sizing, monkeypatch, totals):
    monkeypatch.setattr(Model, "offset", lambda self, k, mismatch: {"total": totals[k]})
    probe = _probe(sizing)
    for terms in probe.offsets().values():
        assert terms["total"] == 1.9e-3 and totals[terms["k"]] == 1.9e-3


# MISSING OR GARBLED INPUTS

def test_missing_mismatch_fits_name_the_file(tmp_path):
    with pytest.raises(MearungError, match="pelgrom.json: Pelgrom fits not found"):
        DoubleTailSizing(load_spec(), KIT, tmp_path)


def test_missing_gmid_table_names_the_file(tmp_path, pelgrom_path):
    shutil.copy(pelgrom_path, tmp_path / "pelgrom.json")
    with pytest.raises(MearungError, match="sky130_nmos_tt.npz: gm/ID table not found"):
        DoubleTailSizing(load_spec(), KIT, tmp_path).size()


def test_garbled_gmid_table_names_the_file(tmp_path, pelgrom_path):
    shutil.copy(pelgrom_path, tmp_path / "pelgrom.json")
    shutil.copy(CASES / "garbled_gmid" / "sky130_nmos_tt.npz", tmp_path)
    with pytest.raises(MearungError, match="sky130_nmos_tt.npz: gm/ID table is unreadable"):
        DoubleTailSizing(load_spec(), KIT, tmp_path).size()


def test_unknown_kit_fails_naming_the_kit_file(tmp_path, capsys):
    assert main(["nokit", "--out", str(tmp_path)]) == 1
    err = capsys.readouterr().err
    assert "kits/nokit.toml: no kit description for 'nokit'" in err
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("fingers", [0, "2", None, True])
def test_netlist_refuses_garbled_fingers(record, fingers):
    garbled = copy.deepcopy(record)
    garbled["devices"]["pin_p"]["nf"] = fingers
    with pytest.raises(MearungError, match="devices.pin_p.nf"):
        netlist(garbled)


def test_netlist_names_a_missing_device(record):
    garbled = copy.deepcopy(record)
    del garbled["devices"]["lxp_n"]
    with pytest.raises(MearungError, match="double_tail.sp.j2: .*lxp_n"):
        netlist(garbled)


def test_model_refuses_a_corner_it_is_not_checked_at(record, tables):
    with pytest.raises(MearungError, match="sky130.toml: corner 'ff_hot_min'"):
        _schematic_model(record, tables, "ff_hot_min")


@pytest.mark.parametrize("k", [0, 32, 16.0, True])
def test_comparator_outside_the_bank_is_refused(record, tables, k):
    with pytest.raises(MearungError, match="comparator index"):
        _schematic_model(record, tables).first_stage(k)


def _job(lines, deck="* deck\n"):
    job = Run("double_tail_tt", deck, CASES)
    job.log = "\n".join(lines) + "\n"
    return job


GOOD = ["supply = 1.8", "split_1 = 2.0e-09 targ= 1.3e-08 trig= 1.1e-08", "q_1 = 1.79", "qb_1 = 0.002",
        "split_2 = 2.0e-09 targ= 1.3e-08 trig= 1.1e-08", "q_2 = 0.001", "qb_2 = 1.79",
        "charge = -7.8e-13 from= 1.08e-08 to= 2.08e-08", "qq_before = 0.001", "qq_after = 1.79"]
CASES_16 = [(16, 0.5), (16, -0.5)]


def test_bench_reads_decisions_and_charge():
    result = read_bench(_job(GOOD), CASES_16)
    assert [row["decided"] for row in result["cases"]] == ["high", "low"]
    assert all(row["correct"] for row in result["cases"])
    assert result["charge_c"] == pytest.approx(7.8e-13, rel=1e-6, abs=0)


@pytest.mark.parametrize("index, line, message", [
    (1, "split_1 = 2.0e-0x9", "garbled figure"),
    (2, "q_1 = 1.5", "have not settled to opposite rails"),
    (1, "split_1 = -1e-10", "not after the falling clock edge"),
    (7, "charge = 2e-13", "not above zero"),
    (9, "qq_after = 0.001", "did not change in the measured cycle"),
    (0, "supply = 0", "not above zero"),
])
def test_bench_refuses_garbled_or_wrong_figures(index, line, message):
    lines = list(GOOD)
    lines[index] = line
    with pytest.raises(MearungError, match=message):
        read_bench(_job(lines), CASES_16)


def test_bench_refuses_missing_repeated_or_failed_figures():
    with pytest.raises(MearungError, match="no figure 'charge'"):
        read_bench(_job([line for line in GOOD if not line.startswith("charge")]), CASES_16)
    with pytest.raises(MearungError, match="printed twice"):
        bench_figures(_job(GOOD + ["q_1 = 1.79"]))
    with pytest.raises(MearungError, match="the measure split_2 failed"):
        bench_figures(_job(GOOD + [" meas tran split_2 trig v(clk) val=0.9 fall=1 targ difference_2 failed!"]))


def test_threshold_search_refuses_what_it_cannot_bracket():
    inputs = [1e-3, 2e-3, 3e-3]
    job = _job([])
    job.figures = {"q_1": 0.0, "q_2": 1.8, "q_3": 1.8}
    assert read_threshold(job, inputs, 1.8) == (1e-3, 2e-3)
    job.figures = {"q_1": 1.8, "q_2": 1.8, "q_3": 1.8}
    with pytest.raises(MearungError, match="decided high, so the threshold lies outside them"):
        read_threshold(job, inputs, 1.8)
    job.figures = {"q_1": 0.0, "q_2": 1.8, "q_3": 0.0}
    with pytest.raises(MearungError, match="do not change once"):
        read_threshold(job, inputs, 1.8)
    job.figures = {"q_1": 0.0, "q_2": 1.8}
    with pytest.raises(MearungError, match="no figure 'q_3'"):
        read_threshold(job, inputs, 1.8)


def test_shifted_netlist_needs_the_device(record):
    text = netlist(record)
    shifted = shifted_netlist(text, "lxp_p", 0.01)
    assert "xlxp_p lp ln_shifted lt avdd" in shifted and "vshift_lxp_p ln_shifted ln dc 0.01" in shifted
    with pytest.raises(MearungError, match="0 instances of nodevice"):
        shifted_netlist(text, "nodevice", 0.01)


# RECORD AND NETLIST

def test_record_holds_every_part(record):
    for name, device in record["devices"].items():
        assert set(device) >= {"model", "w", "l", "nf", "reason"} and device["reason"], name
        assert isinstance(device["nf"], int) and device["nf"] >= 1, name
    for step in record["steps"]:
        assert step["equation"] and step["unit"] is not None and step["reason"], step["quantity"]
    for corner in CHECK_CORNERS:
        items = {check["item"] for check in record["checks"] if check["corner"] == corner}
        assert "offset sigma, worst of comparators 1, 16 and 31" in items
        assert "clock to split at 1/16 LSB, slowest of comparators 1, 16 and 31" in items
        assert "drains precharged within the high phase" in items
    assert set(record["power"]) == {"ss_hot", "ff_cold"}
    assert record["bias"]["common_mode_v"] > 0
    assert set(record["predictions"]) == {"clock_to_split_s", "offset_sigma_v", "charge_c"}


def test_record_states_a_zero_bias_current_and_has_no_tail_on_vbn(record):
    assert bias_current(record, "double-tail sizing record") == 0.0


def test_netlist_ports_fingers_and_no_multiplier(record):
    text = netlist(record)
    assert f".subckt double_tail_sky130 vinp vinn vtop vbot clk vbn q qb avdd avss\n" in text
    devices = [line for line in text.splitlines() if line.startswith("x")]
    assert len(devices) == len(record["devices"])
    assert all(" nf=" in line for line in devices)
    assert " m=" not in text
    assert sum(" vbn" in line for line in text.splitlines() if not line.startswith("*")) == 1


def test_main_writes_record_and_netlist_and_prints_open_checks(sizing, tmp_path, capsys, monkeypatch):
    monkeypatch.setattr("mearung.double_tail.size_double_tail", lambda kit, spec: sizing.record)
    assert main([KIT, "--out", str(tmp_path)]) == 0
    err = capsys.readouterr().err
    assert "open: ff_cold: 31 comparators, charge per cycle =" in err and "at most 0.0025" in err
    written = json.loads((tmp_path / "double_tail_sky130.sizing.json").read_text())
    assert written["devices"] == json.loads(json.dumps(sizing.record.devices))
    assert (tmp_path / "netlist" / "double_tail_sky130.spice").read_text() == netlist(written)


def test_the_option_kept_is_the_best_of_those_tried(char_folder, pelgrom_path):
    kept = size_double_tail(KIT, char_folder=char_folder, lengths=(LENGTH,), gmids=(GMID, 20.0), options=(LATCH,))
    assert len(kept.alternatives) == 2
    assert kept.alternatives[0]["input_gm_id"] == GMID and kept.alternatives[1]["input_gm_id"] == 20.0
    assert _step(kept.to_json(), "WL_in")["inputs"]["gm_ID"] == GMID


# NGSPICE AGAINST THE EQUATIONS

def test_decisions_split_and_charge_at_tt(record, tables, tmp_path):
    kit = load_kit(KIT)
    result = measure(record, netlist(record), kit, "tt", CASES_16, tmp_path)
    assert [row["decided"] for row in result["cases"]] == ["high", "low"]
    model = _schematic_model(record, tables)
    simulated = np.mean([row["clock_to_split_s"] for row in result["cases"]])
    split = model.clock_to_split(16, 0.5 * LSB)["total"] / simulated
    charge = model.charge(16)["total"] / result["charge_c"]
    print(f"clock to split at 0.5 LSB: predicted over simulated {split:.3f}; charge per cycle {charge:.3f}")
    assert abs(split - 1) <= TOLERANCE
    assert abs(charge - 1) <= TOLERANCE


@pytest.mark.parametrize("device, shift", [("lin_p", 0.02), ("lxp_p", 0.01)])
def test_offset_weights_against_a_shifted_gate(record, tables, tmp_path, device, shift):
    """A gate shifted by shift moves the threshold by shift times the device's weight over A_int."""
    terms = _schematic_model(record, tables).offset(16, load_mismatch(KIT))
    predicted = shift * terms["weights"][device] / terms["integration_gain"]
    inputs = predicted * np.linspace(1 - 1.5 * TOLERANCE, 1 + 1.5 * TOLERANCE, 10)
    low, high = measure_threshold(record, netlist(record), load_kit(KIT), "tt", device, shift, inputs, tmp_path)
    ratio = predicted / ((low + high) / 2)
    print(f"{device}: threshold shift predicted over simulated {ratio:.3f}")
    assert abs(ratio - 1) <= TOLERANCE


# LISTED MISSES

@pytest.mark.xfail(strict=True, raises=AssertionError, reason="listed miss: 31 double-tail comparators estimate 5.9 "
                   "mW at ff_cold against the study's 2.5 mW bar; drains, input channels and the second stage's tail "
                   "current each take about a quarter of the charge per cycle")
def test_power_closes_at_ff_cold(record):
    assert record["power"]["ff_cold"]["split_w"]["comparators"] <= COMPARATOR_POWER_W


@pytest.mark.xfail(strict=True, raises=AssertionError, reason="listed miss: comparator 1's pairs, 0.23 V apart, and "
                   "the cross PMOS pair referred through the release and integration gains leave the offset 3 to 36% "
                   "over 1.875 mV at every check corner")
def test_offset_closes_at_every_check_corner(record):
    checks = [c for c in record["checks"] if c["item"].startswith("offset sigma")]
    assert all(check["passed"] for check in checks)


@pytest.mark.xfail(strict=True, raises=AssertionError, reason="listed miss: the decision at 1/16 LSB takes 2.4 to 3.6 "
                   "ns at tt, ss_hot, ss_cold and tt_min")
def test_decision_within_2_ns_at_every_check_corner(record):
    checks = [c for c in record["checks"] if c["item"].startswith("clock to split")]
    assert all(check["passed"] for check in checks)


@pytest.mark.xfail(strict=True, raises=AssertionError, reason="listed miss: at ss_hot and tt_min the pair on the "
                   "highest tap leaves saturation before the second stage releases")
def test_pairs_saturated_at_the_release(record):
    checks = [c for c in record["checks"] if "saturated at the release" in c["item"]]
    assert all(check["passed"] for check in checks)
