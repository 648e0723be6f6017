import copy
import json

import pytest

from conftest import CASES, KIT
from mearung import MearungError, read_json
from mearung.benches import bias_current, built_record, supplies


def present():
    return read_json(CASES / "sizing_record.json", "sizing record")


def clocked():
    return read_json(CASES / "clocked_record.json", "sizing record")


# RECORD WITH A BIAS CURRENT

def test_present_record_feeds_the_reference(kit):
    record = present()
    lines = supplies(record, kit, "ff_cold", tail_scale=1.15).splitlines()
    current = record["bias"]["tail_current_a"] * 1.15
    assert f"ibias avdd vbn {current:.5g}" in lines
    width, length = record["bias"]["reference_width_um"], record["devices"]["ptail_p"]["l"]
    assert f"xbias vbn vbn avss avss sky130_fd_pr__nfet_01v8 w={width:.3f} l={length:.3f}" in lines
    assert "vavdd avdd 0 1.98" in lines
    assert not any(line.startswith("vvbn") for line in lines)


# RECORD WITHOUT A BIAS CURRENT

@pytest.mark.parametrize("current", [None, 0, 0.0], ids=["absent", "zero", "zero float"])
def test_record_without_bias_current_ties_vbn_to_avss(kit, current):
    record = clocked()
    if current is not None:
        record["bias"]["tail_current_a"] = current
    lines = supplies(record, kit, "tt", tail_scale=1.15).splitlines()
    assert "vvbn vbn avss 0" in lines
    assert not any(line.startswith(("ibias", "xbias")) for line in lines)
    assert "vcm cm 0 0.9000" in lines
    assert bias_current(record) == 0.0


def test_present_record_without_its_current_has_no_reference(kit):
    record = present()
    del record["bias"]["tail_current_a"]
    assert "vvbn vbn avss 0" in supplies(record, kit, "tt")


# GARBLED BIAS

@pytest.mark.parametrize("edit, key", [
    (lambda record: record["bias"].update(tail_current_a="twenty"), "bias.tail_current_a"),
    (lambda record: record["bias"].update(tail_current_a=-2e-5), "bias.tail_current_a"),
    (lambda record: record["bias"].update(tail_current_a=float("nan")), "bias.tail_current_a"),
    (lambda record: record["bias"].update(tail_current_a=True), "bias.tail_current_a"),
    (lambda record: record["bias"].pop("common_mode_v"), "bias.common_mode_v"),
    (lambda record: record["bias"].update(common_mode_v="1.27"), "bias.common_mode_v"),
    (lambda record: record["bias"].pop("reference_width_um"), "bias.reference_width_um"),
    (lambda record: record["devices"].pop("ptail_p"), "devices.ptail_p"),
    (lambda record: record["devices"]["ptail_p"].pop("l"), "devices.ptail_p.l"),
    (lambda record: record.update(bias=[1.27]), "bias"),
    (lambda record: record.pop("bias"), "bias"),
], ids=["word", "negative", "nan", "boolean", "no common mode", "common mode a word", "no reference width",
        "no tail", "tail without length", "bias a list", "no bias"])
def test_garbled_bias_names_the_key(kit, edit, key):
    record = present()
    edit(record)
    with pytest.raises(MearungError, match=rf"sizing record of comparator_sky130: .*'{key}'"):
        supplies(record, kit, "tt")


def test_built_record_without_bias_current_is_read(tmp_path):
    record = clocked()
    record.update(cell=f"comparator_{KIT}", devices={})
    (tmp_path / f"comparator_{KIT}.sizing.json").write_text(json.dumps(record))
    assert built_record(KIT, tmp_path)["bias"] == {"common_mode_v": 0.9}


def test_built_record_with_garbled_bias_names_file_and_key(tmp_path):
    record = copy.deepcopy(present())
    record["bias"]["tail_current_a"] = "twenty"
    path = tmp_path / f"comparator_{KIT}.sizing.json"
    path.write_text(json.dumps(record))
    with pytest.raises(MearungError, match=rf"{path}: garbled key 'bias.tail_current_a'"):
        built_record(KIT, tmp_path)
