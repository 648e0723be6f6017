import json
import math

import numpy as np
import pytest

from conftest import KIT
from mearung import MearungError
from mearung import bias
from mearung.bias import BiasSizing, Units, inversion, netlist, solve_core, thermal_voltage
from mearung.kits import load_kit
from mearung.resistor import ResistorTable
from mearung.sizing import Tables, load_mismatch

UT = thermal_voltage(27.0)


# UNITS OF A TEXTBOOK DEVICE
class LawUnits:
    """Units that follow one law exactly, with the body effect of the EKV model: the source counts n times."""

    path = "law"
    vgs_range = (0.0, 2.0)
    vsb_max = 0.3
    temps = {"tt": 27.0}

    def __init__(self, law, n=1.4):
        self.law, self.n = law, n

    def current(self, unit, corner, vgs, vds, vsb=0.0):
        return self.law(unit, vgs - (self.n - 1) * vsb, self.n)

    def vgs(self, unit, corner, current, vds_of=None, vsb=0.0):
        from scipy.optimize import brentq
        return brentq(lambda v: math.log(self.current(unit, corner, v, 0.6, vsb) / current), 0.0, 2.0, xtol=1e-12)


def weak(unit, vov, n):
    scale = 1e-7 if unit == "core_n" else 3e-7
    return scale * math.exp((vov - 0.45) / (n * UT))


BETA = 40e-6                       # A/V^2 of one core_n unit


def strong(unit, vov, n):
    if unit != "core_n":
        return 2e-6 * (vov - 0.4) ** 2 if vov > 0.4 else 1e-18
    return BETA / (2 * n) * (vov - 0.45) ** 2 if vov > 0.45 else 1e-18


@pytest.mark.parametrize("ratio", [4, 8])
def test_weak_inversion_core_by_hand(ratio):
    """I = U_T ln(K) / R when core_n2 carries the body effect, whatever n."""
    resistance = 20e3
    core = solve_core(LawUnits(weak), "tt", 1.8, resistance, 2, 2 * ratio, 3, 3)
    assert core["i2"] == pytest.approx(UT * math.log(ratio) / resistance, rel=1e-4)
    assert core["i1"] == pytest.approx(core["i2"], rel=1e-6)
    assert core["gm1"] * resistance == pytest.approx(math.log(ratio) / 1.4, rel=1e-3)


def test_strong_inversion_core_by_hand():
    """I = 2 (1 - 1/sqrt(K))^2 / (n beta R^2) and gm R = 2 (1 - 1/sqrt(K)) / n, beta that of core_n1."""
    resistance, n1, ratio, n = 20e3, 2, 4, 1.4
    core = solve_core(LawUnits(strong, n), "tt", 1.8, resistance, n1, n1 * ratio, 3, 3)
    factor = 1 - 1 / math.sqrt(ratio)
    assert core["i2"] == pytest.approx(2 * factor ** 2 / (n * n1 * BETA * resistance ** 2), rel=1e-3)
    assert core["gm1"] * resistance == pytest.approx(2 * factor / n, rel=1e-3)


def test_core_of_equal_devices_has_no_running_state():
    with pytest.raises(MearungError, match="no running state at tt"):
        solve_core(LawUnits(weak), "tt", 1.8, 20e3, 2, 2, 1, 1)


# REGION
@pytest.mark.parametrize("coefficient, region", [(0.09, "weak"), (0.11, "moderate"), (9.9, "moderate"),
                                                 (10.1, "strong")])
def test_region_either_side_of_its_bounds(coefficient, region):
    n = 1.4
    gm_id = 2 / (1 + math.sqrt(1 + 4 * coefficient)) / (n * UT)
    found, named = inversion(gm_id, n, UT)
    assert found == pytest.approx(coefficient, rel=1e-9)
    assert named == region


def test_region_at_and_past_the_weak_asymptote_is_weak():
    assert inversion(1 / (1.4 * UT), 1.4, UT) == (0.0, "weak")
    assert inversion(1.2 / (1.4 * UT), 1.4, UT) == (0.0, "weak")


# SWEPT UNITS
def test_missing_sweep_names_the_file(tmp_path):
    with pytest.raises(MearungError, match=r"bias_units.npz: bias unit sweep not found"):
        Units.load(KIT, tmp_path)


def test_sweep_of_other_units_is_refused(tmp_path):
    source = np.load(Units.load(KIT).path)
    data = {key: source[key] for key in source.files}
    units = json.loads(str(data["units"]))
    units["core_n"][2] = 4.0
    data["units"] = json.dumps(units)
    np.savez(tmp_path / "bias_units.npz", **data)
    with pytest.raises(MearungError, match="swept for other units"):
        Units.load(KIT, tmp_path)


def test_garbled_sweep_is_refused(tmp_path):
    (tmp_path / "bias_units.npz").write_bytes(b"not a sweep")
    with pytest.raises(MearungError, match="garbled bias unit sweep"):
        Units.load(KIT, tmp_path)


@pytest.fixture(scope="module")
def units():
    return Units.load(KIT)


def test_lookups_outside_the_sweep_are_refused(units):
    with pytest.raises(MearungError, match="VSB = 0.35 V is outside the sweep"):
        units.current("core_n", "tt", 0.6, 0.6, 0.35)
    with pytest.raises(MearungError, match="VGS = 2.1 V of core_p at tt is outside the sweep"):
        units.current("core_p", "tt", 2.1, 0.6)
    with pytest.raises(MearungError, match="no corner 'nocorner'"):
        units.current("core_n", "nocorner", 0.6, 0.6)
    with pytest.raises(MearungError, match="outside the sweep"):
        units.vgs("start_kick", "tt", 1.0)


def test_current_and_vgs_are_inverse(units):
    current = units.current("core_n", "ss_hot", 0.55, 0.4, 0.05)
    assert units.vgs("core_n", "ss_hot", current, lambda vgs: 0.4, 0.05) == pytest.approx(0.55, abs=1e-4)


def test_body_effect_lowers_the_current(units):
    assert units.current("core_n", "tt", 0.6, 0.6, 0.1) < 0.8 * units.current("core_n", "tt", 0.6, 0.6, 0.0)


# SIZING ON THE SINGLE-STAGE COMPARATOR
@pytest.fixture(scope="module")
def single():
    from mearung import ROOT
    return json.loads((ROOT / "build" / "single" / f"single_stage_{KIT}.sizing.json").read_text())


@pytest.fixture(scope="module")
def sized(char_folder, single, units):
    sizing = BiasSizing(load_kit(KIT), Tables(KIT, char_folder), load_mismatch(KIT, char_folder),
                        ResistorTable.load(KIT, char_folder), units)
    return sizing, sizing.size(single)


def test_record_holds_devices_checks_and_predictions(sized, single):
    sizing, record = sized
    devices = record.devices
    assert set(devices) == set(bias.DEVICES)
    assert devices["core_n2"]["nf"] == bias.RATIO_K * devices["core_n1"]["nf"]
    assert devices["core_p1"]["nf"] == devices["core_p2"]["nf"]
    assert devices["out_n"]["w"] == single["bias"]["reference_width_um"]
    assert (devices["core_r"]["l"], devices["core_r"]["nf"]) == (single["devices"]["pload_p"]["l"],
                                                                 single["devices"]["pload_p"]["nf"])
    assert record.open == []
    assert {check["corner"] for check in record.checks} == set(bias.CORNERS)
    for corner in bias.CORNERS:
        values = record.predictions["corners"][corner]
        assert values["region"] in ("weak", "moderate", "strong")
        step = next(step for step in record.steps if step.quantity == f"I_out_{corner}")
        assert f"{values['region']} inversion at {corner}" in step.reason


def test_output_current_is_the_design_tail_current_at_tt(sized, single):
    sizing, record = sized
    units = record.devices["out_p"]["nf"]
    tt = record.predictions["corners"]["tt"]
    # out_p is a whole number of core_p2 units, so tt lands within half a unit of the design current
    assert tt["output_current_a"] == pytest.approx(single["bias"]["tail_current_a"], rel=0.5 / units + 0.01)


def test_tail_ends_and_power_by_hand(sized):
    sizing, _ = sized
    spread = 3 * sizing.sigma["tail"]
    shared = 3 * math.hypot(sizing.sigma["reference"], sizing.sigma["tail_mirror"] / math.sqrt(62))
    for corner, ends in sizing.tail_currents().items():
        current = sizing.corners[corner]["tail_current_a"]
        assert ends["low_a"] == pytest.approx(current * (1 - spread), rel=1e-12)
        assert ends["high_a"] == pytest.approx(current * (1 + spread), rel=1e-12)
        assert ends["power_a"] == pytest.approx(current * (1 + shared), rel=1e-12)
        assert ends["low_a"] < ends["power_a"] < ends["high_a"]


def test_record_without_its_load_is_refused(sized, single):
    sizing, _ = sized
    broken = json.loads(json.dumps(single))
    del broken["devices"]["pload_p"]
    with pytest.raises(MearungError, match="single_stage_sky130: missing or garbled load, tail or bias keys"):
        sizing.size(broken)
    broken = json.loads(json.dumps(single))
    broken["bias"]["tail_current_a"] = "many"
    with pytest.raises(MearungError, match="missing or garbled load, tail or bias keys"):
        sizing.size(broken)


# NETLIST
def test_netlist_ties_the_start_up_as_drawn(sized):
    _, record = sized
    lines = {line.split()[0]: line.split() for line in netlist(record.to_json()).splitlines()
             if line.startswith("x")}
    assert lines["xstart_kick"][1:4] == ["vp", "sx", "avss"]
    assert lines["xstart_sense"][1:4] == ["sx", "vbn", "avss"]
    assert lines["xout_p"][1:4] == ["iout", "vp", "avdd"]
    assert sum(1 for name in lines if name.startswith("xcore_r")) == record.devices["core_r"]["nf"]


@pytest.mark.parametrize("key, value, message", [
    ("nf", 0, r"devices.core_n1.nf: not a positive whole number \(0\)"),
    ("nf", 1.5, r"devices.core_n1.nf: not a positive whole number \(1.5\)"),
    ("w", None, r"missing key 'devices.core_n1.w'"),
])
def test_garbled_device_is_refused(sized, key, value, message):
    _, record = sized
    data = json.loads(json.dumps(record.to_json()))
    if value is None:
        del data["devices"]["core_n1"][key]
    else:
        data["devices"]["core_n1"][key] = value
    with pytest.raises(MearungError, match=message):
        netlist(data, "case.json")


def test_missing_device_is_refused(sized):
    _, record = sized
    data = json.loads(json.dumps(record.to_json()))
    del data["devices"]["start_kick"]
    with pytest.raises(MearungError, match=r"case.json: missing key 'devices.start_kick'"):
        netlist(data, "case.json")
