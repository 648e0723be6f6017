import json
import shutil

import pytest

from conftest import CASES, KIT
from mearung import MearungError, predict
from mearung.bias import size_for
from mearung.kits import load_kit
from mearung.netlist import render
from mearung.ngspice import Run, run
from mearung.resistor import ResistorTable
from mearung.sizing import (BANK_TAIL, CHECK_CORNERS, HIGH_TAIL, LATCH_OPTIONS, LOW_TAIL, TAIL_ENDS,
                            ComparatorSizing, Record, TailBias, Tables, least_power, load_mismatch, main,
                            size_comparator)
from mearung.spec import load_spec


@pytest.fixture(scope="module")
def record(char_folder, pelgrom_path):
    return size_comparator(KIT, char_folder=char_folder)


def test_every_device_has_size_and_reason(record):
    for name, device in record.devices.items():
        assert device["w"] > 0 and device["l"] > 0 and device["nf"] >= 1, name
        assert device["reason"], name
    for step in record.steps:
        assert step.equation and step.inputs and step.unit is not None, step.quantity


POWER_ITEMS = {f"comparators, preamp with the {BANK_TAIL} and latch", "total power"}


def test_checks_cover_every_corner_and_the_end_comparators(record):
    assert {check["corner"] for check in record.checks} >= set(CHECK_CORNERS)
    for corner in CHECK_CORNERS:
        items = {check["item"] for check in record.checks if check["corner"] == corner}
        for device in ("tail", "input", "second tail", "second input"):
            for where in ("comparator 1, pair N at threshold", "comparator 1, pair P at threshold",
                          "comparator 16, pair P at threshold", "comparator 31, pair N at threshold",
                          "comparator 31, pair P at threshold", "full scale, highest input",
                          "full scale, lowest input"):
                assert f"{device} saturation margin, {where}, {HIGH_TAIL}" in items, (corner, device, where)
        assert f"offset sigma, {LOW_TAIL}" in items
        assert f"clock to split at 1/16 LSB, {LOW_TAIL}" in items
        assert f"first stage tau, budget plus 30%, {LOW_TAIL}" in items
        assert f"latch input common mode above its pair's threshold plus 0.2 V, {HIGH_TAIL}" in items
        assert POWER_ITEMS <= items


def test_every_check_but_power_passes(record):
    failed = [(check["corner"], check["item"]) for check in record.checks if not check["passed"]]
    assert all(item in POWER_ITEMS for _, item in failed), failed
    assert record.open == [check for check in record.checks if not check["passed"]]


def test_saturation_margins_are_taken_at_the_high_end_of_the_tail(record):
    margins = [check for check in record.checks if "saturation margin" in check["item"]]
    assert margins and all(check["item"].endswith(HIGH_TAIL) for check in margins)
    assert all(check["limit"] == 0.05 and check["sense"] == "min" for check in margins)


def test_offset_closes_at_every_check_corner(record):
    # 0.06 LSB of 1.0 V / 32
    budget = 0.06 * 1.0 / 32
    for corner in CHECK_CORNERS:
        step = next(step for step in record.steps if step.quantity == f"sigma_os_{corner}")
        assert step.result <= budget, corner
        assert 0 < step.inputs["latch"] < step.result, corner


def test_lowest_tap_is_the_common_mode_less_fifteen_32nds_of_the_span(char_folder, pelgrom_path):
    sizing = ComparatorSizing(load_spec(), KIT, char_folder)
    sizing.offset_budget()
    sizing.swing()
    sizing.common_mode = 1.27
    # SKY130 full scale 1.0 V peak to peak differential: ladder span 0.5 V, 15/32 of it 0.234375 V
    assert sizing.tap(1) == pytest.approx(1.27 - 0.234375)
    assert sizing.tap(31) == pytest.approx(1.27 + 0.234375)
    levels = sizing.gate_levels()
    assert levels["comparator 1, pair N at threshold"] == pytest.approx(1.035625)
    assert levels["comparator 1, pair P at threshold"] == pytest.approx(1.504375)
    assert levels["full scale, lowest input"] == pytest.approx(1.02)
    assert levels["full scale, highest input"] == pytest.approx(1.52)


def test_preamp_power_against_hand_calculation(record, char_folder):
    # 31 comparators, two first-stage tails at the bank's current the bias generator predicts and one second-stage
    # tail from the same vbn at its own drain level, at 1.98 V
    power = record.power["ff_cold"]
    tail1, tail2 = power["tail_current_a"], power["second_tail_current_a"]
    assert tail1 == record.bias["tail_prediction"]["corners"]["ff_cold"]["power_a"]
    hand = 31 * (2 * tail1 + tail2) * 1.98
    assert power["split_w"]["preamp"] == pytest.approx(hand, rel=1e-3)
    drawn = {"cell": record.cell, "devices": record.devices, "bias": record.bias}
    mirrored = predict.stage_gains(drawn, Tables(KIT, char_folder), ResistorTable.load(KIT, char_folder), "ff_cold",
                                   1.98, power["tail_scale"])
    assert mirrored["tail1"] == pytest.approx(tail1, rel=1e-4, abs=0)
    assert mirrored["tail2"] == pytest.approx(tail2, rel=1e-4, abs=0)

    # Allocations: 10%, 3% and 5% of 5 mW
    for part, watts in (("ladder", 0.5e-3), ("clock", 0.15e-3), ("digital", 0.25e-3)):
        assert power["split_w"][part] == pytest.approx(watts)


def test_power_split_at_every_check_corner(record):
    assert set(record.power) == set(CHECK_CORNERS)
    for corner_name, power in record.power.items():
        assert set(power["split_w"]) == {"preamp", "latch", "ladder", "clock", "digital"}, corner_name
        assert power["total_w"] == pytest.approx(sum(power["split_w"].values()), rel=1e-3), corner_name
        assert power["comparators_w"] == pytest.approx(power["split_w"]["preamp"] + power["split_w"]["latch"],
                                                       rel=1e-3), corner_name
        assert {check["item"] for check in record.checks if check["corner"] == corner_name} >= POWER_ITEMS


def test_tail_prediction_is_that_of_the_bias_generator_sized_for_the_record(record, tmp_path):
    path = tmp_path / "comparator_sky130.sizing.json"
    path.write_text(json.dumps(record.to_json()))
    generator, _ = size_for(path)
    prediction = record.bias["tail_prediction"]
    assert prediction["core_units"] == generator.bias["core_units"]
    for corner, values in generator.predictions["corners"].items():
        assert prediction["corners"][corner]["current_a"] == values["tail_current_a"], corner
    assert prediction["sigma"]["tail"] == generator.predictions["sigma"]["tail"]


@pytest.mark.xfail(strict=True, raises=AssertionError, reason="listed miss: 31 comparators of the present topology "
                   "estimate 6.35 mW at ff_cold, the bank's tails at +3 sigma of the shared reference, against the "
                   "5 mW limit; the topology study decides the change")
def test_power_closes_at_ff_cold(record):
    assert record.power["ff_cold"]["total_w"] <= 5e-3


def test_tight_power_budget_leaves_the_power_checks_open(char_folder, pelgrom_path):
    spec = load_spec(CASES / "spec" / "tight_power.toml")
    record = ComparatorSizing(spec, KIT, char_folder, latch=LATCH_OPTIONS[2]).size()
    assert record.open
    assert {check["item"] for check in record.open} <= POWER_ITEMS
    total = [check for check in record.open if check["item"] == "total power"]
    assert total and all(check["limit"] == pytest.approx(3e-3) for check in total)


def test_main_prints_each_open_check_and_writes_the_record(tmp_path, capsys, monkeypatch):
    record = Record(kit=KIT, cell="comparator_sky130")
    record.check("ff_cold", "total power", 7.2e-3, 5e-3, "max", "W")
    record.check("tt", f"offset sigma, {LOW_TAIL}", 1.7e-3, 1.875e-3, "max", "V")
    record.open = [check for check in record.checks if not check["passed"]]
    monkeypatch.setattr("mearung.sizing.size_comparator", lambda kit, spec: record)
    monkeypatch.setattr("mearung.sizing.check_sized", lambda *arguments: None)
    assert main([KIT, "--out", str(tmp_path)]) == 0
    err = capsys.readouterr().err
    assert "open: ff_cold: total power = 0.0072 W, at most 0.005" in err
    assert "offset" not in err
    assert json.loads((tmp_path / "comparator_sky130.sizing.json").read_text())["open"][0]["item"] == "total power"


@pytest.mark.parametrize("sense, limit, value, passed", [
    ("max", 1.0, 1.001, False), ("max", 1.0, 0.999, True),
    ("min", 1.0, 0.999, False), ("min", 1.0, 1.001, True),
])
def test_check_just_past_its_limit(sense, limit, value, passed):
    record = Record(kit=KIT, cell="comparator_sky130")
    assert record.check("tt", "item", value, limit, sense, "V") is passed


def _with_power(watts):
    record = Record(kit=KIT, cell="comparator_sky130")
    record.power["ff_cold"] = {"total_w": watts}
    return record


def test_least_power_in_either_order():
    low, high = _with_power(3e-3), _with_power(4e-3)
    assert least_power([low, high]) is low
    assert least_power([high, low]) is low


def test_missing_and_garbled_mismatch_fits(tmp_path):
    with pytest.raises(MearungError, match="pelgrom.json: Pelgrom fits not found"):
        load_mismatch(KIT, tmp_path)
    shutil.copy(CASES / "garbled_pelgrom.json", tmp_path / "pelgrom.json")
    with pytest.raises(MearungError, match="pelgrom.json"):
        load_mismatch(KIT, tmp_path)
    (tmp_path / "pelgrom.json").write_text(json.dumps({"nmos": {"a_vt_mv_um": 5.0, "a_beta_pct_um": 0.1},
                                                       "pmos": {"a_vt_mv_um": 8.0}}))
    with pytest.raises(MearungError, match="missing or garbled fit for pmos"):
        load_mismatch(KIT, tmp_path)


@pytest.mark.parametrize("name, message", [("pelgrom_without_resistor.json", "lack the resistor section"),
                                           ("pelgrom_one_area_law.json", "resistor fit lacks b_r_ohm"),
                                           ("pelgrom_garbled_resistor.json", "resistor b_r_ohm is '113'")])
def test_missing_or_garbled_resistor_fit(tmp_path, name, message):
    shutil.copy(CASES / name, tmp_path / "pelgrom.json")
    with pytest.raises(MearungError, match=f"pelgrom.json: .*{message}"):
        load_mismatch(KIT, tmp_path)


def test_load_area_solves_the_resistor_law(record):
    step = next(step for step in record.steps if step.quantity == "WL_R1")
    inputs = step.inputs
    heads = inputs["B_R"] ** 2 / (inputs["N_R1"] ** 3 * inputs["R_load1"] ** 2)
    assert step.result == pytest.approx(inputs["A_R"] ** 2 / (inputs["sigma_R1"] ** 2 - heads), rel=1e-3)
    load = record.devices["pload_p"]
    assert load["nf"] == inputs["N_R1"]
    assert load["w"] * load["l"] * load["nf"] >= step.result


@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
def test_resistor_fit_against_direct_run(char_folder, tmp_path, corner):
    kit = load_kit(KIT)
    table = ResistorTable.load(KIT, char_folder)
    deck = render("spice/char_resistor.sp.j2", model=kit.resistor, corner=corner,
                  header=kit.header(corner), lengths=(33.0,))
    simulated = run(Run("resistor", deck, tmp_path)).figures["r1"]
    assert table.resistance(33.0, corner) == pytest.approx(simulated, rel=0.01)


# TAIL BIAS STATES

class _Generator:
    """Stands in for the bias generator's sizing: the output at 0.9 of the design current, each tail at 0.94 and
    1.06 of it at its ends and the bank at 1.03, and no core that holds the reference sigma on a one-strip load."""

    def __init__(self, searches):
        self.searches, self.sized = list(searches), []

    def size(self, drawn, core=None):
        if drawn["devices"]["pload_p"]["nf"] < 2:
            raise MearungError("no core of up to 6 units holds the reference's sigma within 1.5%")
        core = tuple(core) if core else self.searches.pop(0)
        self.sized.append(core)
        design = drawn["bias"]["tail_current_a"]
        self.corners = {corner: {"output_current_a": 0.9 * design} for corner in CHECK_CORNERS}
        self.sigma = {"core": 0.01, "output_mirror": 0.005, "reference": 0.0112, "tail_mirror": 0.0167, "tail": 0.02}
        return Record(kit=KIT, cell="bias_sky130", stages=0, bias={"core_units": list(core)})

    def tail_currents(self):
        return {corner: {"current_a": values["output_current_a"], "low_a": 0.94 * values["output_current_a"],
                         "high_a": 1.06 * values["output_current_a"], "power_a": 1.03 * values["output_current_a"]}
                for corner, values in self.corners.items()}


def _tail_bias(monkeypatch, kit, searches):
    generator = _Generator(searches)
    monkeypatch.setattr("mearung.bias.BiasSizing", lambda *arguments: generator)
    monkeypatch.setattr("mearung.bias.Units.load", lambda kit_name, folder=None: None)
    return TailBias(kit, None, None, None), generator


def _drawn(strips=3, design=2e-5, common_mode=1.27):
    devices = {"pin_p": {"w": 19.41, "l": 2.0, "nf": 3}, "ptail_p": {"w": 4.88, "l": 1.0, "nf": 1},
               "pload_p": {"w": 0.35, "l": 51.0, "nf": strips}, "lin_p": {"w": 8.0, "l": 0.5, "nf": 1}}
    return {"cell": "single_stage_sky130", "devices": devices,
            "bias": {"tail_current_a": design, "reference_width_um": 4.84, "common_mode_v": common_mode}}


def test_generator_is_sized_again_only_when_what_it_reads_changes(monkeypatch, kit):
    bias, generator = _tail_bias(monkeypatch, kit, [(5, 6)])
    drawn = _drawn()
    assert bias.current(drawn, "ss_hot", "high_a") == pytest.approx(1.06 * 0.9 * 2e-5, rel=1e-12, abs=0)

    # The largest core first, then the search, then its units for every later state
    assert generator.sized == [(6, 6), (5, 6)]
    bias.current(drawn, "tt", "low_a")
    drawn["devices"]["lin_p"]["w"] = 12.0
    bias.current(drawn, "tt", "low_a")
    assert len(generator.sized) == 2
    for change in (lambda: drawn["devices"]["pload_p"].update(l=52.0),
                   lambda: drawn["devices"]["ptail_p"].update(w=5.0),
                   lambda: drawn["devices"]["pin_p"].update(nf=4),
                   lambda: drawn["bias"].update(tail_current_a=2.1e-5),
                   lambda: drawn["bias"].update(common_mode_v=1.28)):
        count = len(generator.sized)
        change()
        bias.current(drawn, "tt", "current_a")
        assert generator.sized[count:] == [(5, 6)]


def test_state_the_generator_refuses_takes_the_last_sized_one_in_proportion(monkeypatch, kit):
    bias, generator = _tail_bias(monkeypatch, kit, [(5, 6)])

    # Before any state is sized, every end stands at the design current
    first = _drawn(strips=1, design=3e-5)
    assert {bias.current(first, "ss_cold", end) for end in TAIL_ENDS} == {3e-5}
    with pytest.raises(MearungError, match="the bias generator was not sized for the state that stands"):
        bias.section(first, lambda corner, scale: 3e-5 * scale)

    bias.current(_drawn(design=2e-5), "tt", "current_a")
    refused = _drawn(strips=1, design=2.2e-5)
    assert bias.current(refused, "ss_cold", "low_a") == pytest.approx(0.94 * 0.9 * 2.2e-5, rel=1e-12, abs=0)
    assert bias.current(refused, "tt", "power_a") == pytest.approx(1.03 * 0.9 * 2.2e-5, rel=1e-12, abs=0)


def test_settle_searches_again_and_drops_every_state_on_other_units(monkeypatch, kit):
    bias, generator = _tail_bias(monkeypatch, kit, [(5, 6), (4, 6), (4, 6)])
    drawn = _drawn()
    bias.current(drawn, "tt", "current_a")
    assert bias.core == (5, 6)
    assert bias.settle(drawn) is False
    assert bias.core == (4, 6)
    bias.current(drawn, "tt", "current_a")
    assert generator.sized[-1] == (4, 6)
    assert bias.settle(drawn) is True
    assert bias.searched == [(4, 6), (4, 6)]
    section = bias.section(drawn, lambda corner, scale: 1.8e-5 * scale / 0.9)
    assert section["core_units"] == [4, 6] and section["source"] == "bias generator prediction"
    assert section["corners"]["ss_hot"] == {"current_a": 1.8e-5, "low_a": 1.692e-5, "high_a": 1.908e-5,
                                            "power_a": 1.854e-5}
    assert section["reference_scales"]["ss_hot"]["low_a"] == pytest.approx(0.846, rel=1e-12, abs=0)
    with pytest.raises(MearungError, match="no core of up to 6 units"):
        bias.settle(_drawn(strips=1))


def test_scale_takes_one_step_on_the_model_and_keeps_it(monkeypatch, kit):
    bias, _ = _tail_bias(monkeypatch, kit, [(5, 6)])
    drawn, calls = _drawn(), []

    def tail_of(corner, scale):
        calls.append(scale)
        return 1.8e-5 * (scale / 0.9) ** 1.01

    # The generator's output scale of 0.9 times 0.94 for the low end, then one step
    guess = 0.9 * 0.94
    expected = guess * 0.94 * 1.8e-5 / tail_of("tt", guess)
    calls.clear()
    assert bias.scale(drawn, "tt", "low_a", tail_of) == pytest.approx(expected, rel=1e-12, abs=0)
    assert bias.scale(drawn, "tt", "low_a", tail_of) == pytest.approx(expected, rel=1e-12, abs=0)
    assert calls == [pytest.approx(guess, rel=1e-12, abs=0)]


@pytest.mark.parametrize("corner, end", [("ff_hot_min", "low_a"), ("tt", "spread"), ("tt", "low")])
def test_unknown_end_or_corner_is_refused(monkeypatch, kit, corner, end):
    bias, _ = _tail_bias(monkeypatch, kit, [(5, 6)])
    with pytest.raises(MearungError, match=f"the bias generator predicts no '{end}' at {corner}"):
        bias.current(_drawn(), corner, end)
