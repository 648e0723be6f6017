import pytest

from conftest import CASES
from mearung import MearungError
from mearung.kits import load_kit
from mearung.spec import load_spec

SPEC_CASES = CASES / "spec"


def test_specification_reads_both_kits():
    spec = load_spec()
    assert spec.resolution == 5 and spec.levels == 32
    assert spec.lsb_v("sky130") == pytest.approx(0.03125)
    assert spec.lsb_v("sg13g2") == pytest.approx(0.025)
    assert spec.half_period_s == pytest.approx(5e-9, rel=1e-6, abs=0)
    assert spec.encoder == "and2"
    assert sum(spec.power_share.values()) == pytest.approx(1.0)


@pytest.mark.parametrize("case, words", [
    ("missing_budget_key.toml", "missing key 'power_mw'"),
    ("wrong_type.toml", "key 'resolution' must be int"),
    ("bad_encoder.toml", "key 'encoder' must be one of"),
    ("shares_not_one.toml", "shares add up to"),
    ("garbled.toml", "not valid TOML"),
    ("supply_outside_range.toml", "supply_v must lie between"),
    ("bias_spread.toml", "key 'bias_spread' is no longer read"),
])
def test_bad_specification_names_file_and_key(case, words):
    with pytest.raises(MearungError) as error:
        load_spec(SPEC_CASES / case)
    assert case in str(error.value)
    assert words in str(error.value)


def test_missing_specification_file():
    with pytest.raises(MearungError, match="specification file not found"):
        load_spec(SPEC_CASES / "absent.toml")


def test_unknown_kit_in_specification():
    with pytest.raises(MearungError, match="unknown kit 'nokit'"):
        load_spec().kit("nokit")


def test_unknown_kit_description():
    with pytest.raises(MearungError, match="no kit description for 'nokit'"):
        load_kit("nokit")


def test_kit_header_names_every_model_file():
    kit = load_kit("sky130")
    header = kit.header("ss_hot")
    assert "parameters_fet_ss.spice" in header and "parameters_res_high.spice" in header
    assert ".temp 125" in header
    assert "MC_MM_SWITCH=1" in kit.header("tt", mismatch=True)


def test_missing_model_file_is_named(monkeypatch, tmp_path):
    kit = load_kit("sky130")
    monkeypatch.setattr(kit, "model_root", tmp_path)
    with pytest.raises(MearungError, match="model file not found: .*parameters_fet_tt.spice"):
        kit.header("tt")


def test_missing_magic_technology_file_is_named(monkeypatch, tmp_path):
    kit = load_kit("sky130")
    monkeypatch.setattr(kit, "magic_tech", tmp_path / "sky130A.tech")
    with pytest.raises(MearungError, match="Magic technology file not found: .*sky130A.tech"):
        kit.check_magic()


def test_unknown_corner():
    with pytest.raises(MearungError, match="no corner 'hot'"):
        load_kit("sky130").corner("hot")
