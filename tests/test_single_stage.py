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
from mearung.sizing import CHECK_CORNERS, Record, Tables, load_mismatch
from mearung.spec import load_spec

# The option python -m mearung.single_stage sky130 keeps
LATCH = ((8.0, 0.5), (4.0, 0.5))
TOLERANCE = 0.30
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
    # 31 * 2 * 23.722 uA * 1.15 * 1.98 V, and 31 * 0.35 pC * 1.98 V * 100 MHz
    assert first_stage_power(23.722e-6, 1.98, 1.15) == pytest.approx(3.348931e-3, rel=1e-6)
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
    # The second drain on o1p: a few fF for a 23 um input device of 2 um length
    assert 1e-15 < wiring["o2p"] - 20e-15 < 40e-15
    with pytest.raises(MearungError, match=r"\[wiring\] has no o1p_o1n"):
        latch_view(record, tables, kit, "tt", 1.8, wiring={"o1p": 20e-15})


def test_offset_budget_in_the_record(record):
    assert _step(record, "sigma_os")["result"] == pytest.approx(1.875e-3)
    assert _step(record, "sigma_latch")["result"] == pytest.approx(1.875e-3 * math.sqrt(0.2), rel=1e-4)
    area = _step(record, "WL_in")
    inputs = area["inputs"]
    hand = 2 * (inputs["A_VT"] ** 2 + (inputs["A_beta"] / inputs["gm_ID"]) ** 2) / inputs["sigma_input"] ** 2
    pin = record["devices"]["pin_p"]
    assert pin["w"] * pin["l"] == pytest.approx(hand, rel=0.03)


def test_record_steps_agree_with_their_inputs(record, char_folder):
    load = _step(record, "R_load1")
    assert load["result"] == pytest.approx(load["inputs"]["tau"] / load["inputs"]["C_out1"], rel=1e-3)
    tail = _step(record, "I_tail1")["inputs"]
    assert _step(record, "I_tail1")["result"] == pytest.approx(tail["C_out1"] * tail["drop"] / tail["tau"], rel=1e-3)
    gain = _step(record, "A1")["inputs"]
    assert _step(record, "A1")["result"] == pytest.approx(
        gain["gm_in"] / (1 / gain["R_load1"] + 2 * gain["gds_in"]), rel=1e-3)
    latch = _step(record, "sigma_latch_referred")
    inputs = latch["inputs"]
    assert latch["result"] == pytest.approx(inputs["sigma_latch_own"] / inputs["A1"], rel=1e-3)
    own = latch_sigma(record, load_mismatch(KIT, char_folder), inputs["integration_gain"])
    assert inputs["sigma_latch_own"] == pytest.approx(own, rel=1e-3)
    for corner in CHECK_CORNERS:
        terms = _step(record, f"sigma_os_{corner}")
        hand = math.sqrt(sum(terms["inputs"][name] ** 2 for name in ("input", "load", "latch")) + 0.00059293 ** 2)
        assert terms["result"] == pytest.approx(hand, rel=1e-3)


def test_power_split_and_first_stage_part(record):
    for corner, vdd in (("ss_hot", 1.62), ("ff_cold", 1.98)):
        power = record["power"][corner]
        split = power["split_w"]
        assert split["preamp"] == pytest.approx(31 * 2 * record["bias"]["tail_current_a"] * 1.15 * vdd, rel=1e-3)
        assert split["latch"] == pytest.approx(31 * power["latch_charge_c"] * vdd * 100e6, rel=1e-3)
        assert power["comparators_w"] == pytest.approx(split["preamp"] + split["latch"], rel=1e-3)
        assert power["first_stage_fraction"] == pytest.approx(split["preamp"] / power["comparators_w"], rel=1e-3)
        assert power["total_w"] == pytest.approx(sum(split.values()), rel=1e-3)
    charge = record["predictions"]["latch_charge_c"]
    assert charge["total"] == pytest.approx(sum(value for name, value in charge.items() if name != "total"),
                                            rel=1e-3, abs=0)


# LIMITS

@pytest.mark.parametrize("factor, passed", [(1.001, False), (0.999, True)])
def test_power_bar_just_past_its_limit(sizing, monkeypatch, factor, passed):
    # Latch charge alone at 2.5 mW / (31 * 1.98 V * 100 MHz) at ff_cold, the first stage drawing nothing
    charge = COMPARATOR_POWER_W / (31 * 1.98 * 100e6) * factor
    monkeypatch.setattr(SingleStageSizing, "latch_energy", lambda self, corner: {"total": charge})
    probe = _probe(sizing)
    probe.first = dict(sizing.first, tail=0.0)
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
        with pytest.raises(MearungError, match="offset sigma, 1 - spread = .*\n.*clock to split at 1/16 LSB"):
            probe.check_corners(offsets)
    else:
        probe.check_corners(offsets)
        assert all(check["passed"] for check in probe.record.checks)


def test_latch_just_past_its_share_is_refused(char_folder, pelgrom_path, tables):
    # Referred through A1, this latch takes 1.75 mV against 0.98 of the comparator's own 1.78 mV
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
    assert set(record["power"]) == {"ss_hot", "ff_cold"}
    assert set(record["bias"]) >= {"common_mode_v", "tail_current_a", "reference_width_um"}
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


@pytest.mark.xfail(strict=True, raises=AssertionError, reason="listed miss: the schematic splits in 757 ps at 0.5 LSB "
                   "at tt, and the latch timing model predicts 336 ps (ratio 0.44); the outputs sit near 0.8 V for "
                   "about 0.4 ns with cross pairs of 0.5 um length")
def test_clock_to_split_against_the_schematic(decisions, record, tables, kit):
    simulated = np.mean([row["clock_to_split_s"] for row in decisions])
    ratio = _schematic_split(record, tables, kit) / simulated
    print(f"clock to split at 0.5 LSB: predicted over simulated {ratio:.3f}")
    assert abs(ratio - 1) <= TOLERANCE


@pytest.mark.xfail(strict=True, raises=AssertionError, reason="listed miss: 31 single-stage comparators estimate 5.5 "
                   "mW at ff_cold with the tail at 1.15, 61% of it the first stage, against the 2.5 mW bar")
def test_power_within_the_bar_at_ff_cold(record):
    assert record["power"]["ff_cold"]["comparators_w"] <= COMPARATOR_POWER_W
