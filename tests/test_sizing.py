import json
import shutil

import pytest

from conftest import CASES, KIT
from mearung import MearungError
from mearung.kits import load_kit
from mearung.netlist import render
from mearung.ngspice import Run, run
from mearung.resistor import ResistorTable
from mearung.sizing import (CHECK_CORNERS, LATCH_OPTIONS, ComparatorSizing, Record, least_power, load_mismatch,
                            main, size_comparator)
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


POWER_ITEMS = {"comparators, preamp at 1 + spread and latch", "total power"}


def test_checks_cover_every_corner_and_the_end_comparators(record):
    assert {check["corner"] for check in record.checks} >= set(CHECK_CORNERS)
    for corner in CHECK_CORNERS:
        items = {check["item"] for check in record.checks if check["corner"] == corner}
        for device in ("tail", "input", "second tail", "second input"):
            for where in ("comparator 1, pair N at threshold", "comparator 1, pair P at threshold",
                          "comparator 16, pair P at threshold", "comparator 31, pair N at threshold",
                          "comparator 31, pair P at threshold", "full scale, highest input",
                          "full scale, lowest input"):
                assert f"{device} saturation margin, {where}, 1 + spread" in items, (corner, device, where)
        assert "offset sigma, 1 - spread" in items
        assert "clock to split at 1/16 LSB, 1 - spread" in items
        assert "latch input common mode above its pair's threshold plus 0.2 V, 1 + spread" in items


def test_every_check_but_power_passes(record):
    failed = [(check["corner"], check["item"]) for check in record.checks if not check["passed"]]
    assert all(item in POWER_ITEMS for _, item in failed), failed
    assert record.open == [check for check in record.checks if not check["passed"]]


def test_saturation_margins_are_taken_at_the_upper_end_of_the_spread(record):
    margins = [check for check in record.checks if "saturation margin" in check["item"]]
    assert margins and all(check["item"].endswith("1 + spread") for check in margins)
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


def test_preamp_power_against_hand_calculation(record):
    tail1 = next(step.result for step in record.steps if step.quantity == "I_tail1")
    tail2 = next(step.result for step in record.steps if step.quantity == "I_tail2")
    # 31 comparators, two first-stage tails and one second-stage tail, at 1 + 15% and 1.98 V
    hand = 31 * (2 * tail1 + tail2) * 1.15 * 1.98
    assert record.power["ff_cold"]["split_w"]["preamp"] == pytest.approx(hand, rel=1e-3)
    # Allocations: 10%, 3% and 5% of 5 mW
    for part, watts in (("ladder", 0.5e-3), ("clock", 0.15e-3), ("digital", 0.25e-3)):
        assert record.power["ff_cold"]["split_w"][part] == pytest.approx(watts)
    for corner_name in ("ss_hot", "ff_cold"):
        power = record.power[corner_name]
        assert power["total_w"] == pytest.approx(sum(power["split_w"].values()), rel=1e-3)


@pytest.mark.xfail(strict=True, raises=AssertionError, reason="listed miss: 31 comparators of the present topology "
                   "estimate 7.19 mW at ff_cold against the 5 mW limit; the topology study decides the change")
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
    record.check("tt", "offset sigma, 1 - spread", 1.7e-3, 1.875e-3, "max", "V")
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
