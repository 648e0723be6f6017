import json
import shutil

import pytest

from conftest import CASES, KIT
from mearung import MearungError
from mearung.kits import load_kit
from mearung.netlist import render
from mearung.ngspice import Run, run
from mearung.resistor import ResistorTable
from mearung.sizing import COMPARATORS, CHECK_CORNERS, Record, least_power, load_mismatch, size_comparator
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


def test_checks_cover_every_corner(record):
    corners = {check["corner"] for check in record.checks}
    assert corners == set(CHECK_CORNERS)
    items = {check["item"] for check in record.checks if check["corner"] == "ss_cold"}
    assert {"tail saturation, lowest tap", "input saturation, highest tap",
            "second tail saturation", "second input saturation"} <= items
    assert all(check["passed"] for check in record.checks)


def test_offset_closes_within_budget(record):
    spec = load_spec()
    predicted = next(step for step in record.steps if step.quantity == "sigma_os_predicted")
    assert predicted.result <= spec.budget["offset_sigma_lsb"] * spec.lsb_v(KIT)


def test_power_split_against_hand_calculation(record):
    spec = load_spec()
    kit = load_kit(KIT)
    tail1 = next(step.result for step in record.steps if step.quantity == "I_tail1")
    tail2 = next(step.result for step in record.steps if step.quantity == "I_tail2")
    corner = kit.corner("ff_cold")
    hand = COMPARATORS * (2 * tail1 + tail2) * (1 + spec.budget["bias_spread"]) * corner.vdd
    assert record.power["ff_cold"]["split_w"]["preamp"] == pytest.approx(hand, rel=1e-3)
    for corner_name in ("ss_hot", "ff_cold"):
        power = record.power[corner_name]
        assert power["total_w"] == pytest.approx(sum(power["split_w"].values()), rel=1e-3)
        assert power["total_w"] <= spec.budget["power_mw"] * 1e-3


def test_tight_power_budget_fails_with_a_clear_message(char_folder, pelgrom_path):
    spec = load_spec(CASES / "spec" / "tight_power.toml")
    with pytest.raises(MearungError) as error:
        size_comparator(KIT, spec=spec, char_folder=char_folder)
    assert "tight_power.toml" in str(error.value)
    assert "power" in str(error.value)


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
