import copy
import json
import math
import re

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

def test_clocked_record_states_its_zero():
    assert clocked()["bias"]["tail_current_a"] == 0.0


@pytest.mark.parametrize("current", [0, 0.0], ids=["zero", "zero float"])
def test_stated_zero_without_a_tail_ties_vbn_to_avss(kit, current):
    record = clocked()
    record["bias"]["tail_current_a"] = current
    lines = supplies(record, kit, "tt", tail_scale=1.15).splitlines()
    assert "vvbn vbn avss 0" in lines
    assert not any(line.startswith(("ibias", "xbias")) for line in lines)
    assert "vcm cm 0 0.9000" in lines
    assert bias_current(record) == 0.0


@pytest.mark.parametrize("read", [present, clocked], ids=["present", "clocked"])
def test_record_without_its_current_is_refused(kit, read):
    record = read()
    record["bias"].pop("tail_current_a", None)
    with pytest.raises(MearungError, match=rf"sizing record of {record['cell']}: missing key 'bias.tail_current_a'"):
        supplies(record, kit, "tt")


# A stated zero would simulate each of these tails switched off
@pytest.mark.parametrize("tail", ["ptail_p", "ptail_n", "stail"])
def test_stated_zero_with_a_tail_on_vbn_is_refused(kit, tail):
    record = present()
    for other in {"ptail_p", "ptail_n", "stail"} - {tail}:
        del record["devices"][other]
    record["bias"]["tail_current_a"] = 0.0
    with pytest.raises(MearungError, match=rf"sizing record of comparator_sky130: 'bias.tail_current_a' is zero, "
                                           rf"but 'devices.{tail}' is a tail fed from vbn"):
        supplies(record, kit, "tt")


def test_stated_zero_on_the_present_record_is_refused(kit):
    record = present()
    record["bias"]["tail_current_a"] = 0
    with pytest.raises(MearungError, match=r"'bias.tail_current_a' is zero, but 'devices.ptail_p'"):
        bias_current(record)


def test_clocked_record_given_a_tail_on_vbn_refuses_its_zero(kit):
    record = clocked()
    record["devices"] = {"ptail_p": present()["devices"]["ptail_p"]}
    with pytest.raises(MearungError, match=r"sizing record of charge_stand_in: 'bias.tail_current_a' is zero, "
                                           r"but 'devices.ptail_p'"):
        supplies(record, kit, "tt")


@pytest.mark.parametrize("current", [0.0, 2e-5], ids=["zero", "positive"])
def test_garbled_devices_are_refused(kit, current):
    record = clocked()
    record["bias"].update(tail_current_a=current, reference_width_um=4.77)
    record["devices"] = [present()["devices"]["ptail_p"]]
    with pytest.raises(MearungError, match=r"sizing record of charge_stand_in: garbled key 'devices'"):
        supplies(record, kit, "tt")


def test_smallest_positive_current_feeds_the_reference(kit):
    record = present()
    smallest = math.ulp(0.0)
    record["bias"]["tail_current_a"] = smallest
    assert bias_current(record) == smallest
    lines = supplies(record, kit, "tt").splitlines()
    assert f"ibias avdd vbn {smallest:.5g}" in lines
    assert "vvbn vbn avss 0" not in lines


@pytest.mark.parametrize("current", ["0", None, False, -math.ulp(0.0), float("inf"), [0.0]],
                         ids=["word", "null", "false", "just below zero", "infinite", "list"])
def test_garbled_current_without_a_tail_is_refused(kit, current):
    record = clocked()
    record["bias"]["tail_current_a"] = current
    with pytest.raises(MearungError, match=r"sizing record of charge_stand_in: garbled key 'bias.tail_current_a'"):
        supplies(record, kit, "tt")


# GARBLED BIAS

@pytest.mark.parametrize("edit, key", [
    (lambda record: record["bias"].update(tail_current_a="twenty"), "bias.tail_current_a"),
    (lambda record: record["bias"].update(tail_current_a=-2e-5), "bias.tail_current_a"),
    (lambda record: record["bias"].update(tail_current_a=-math.ulp(0.0)), "bias.tail_current_a"),
    (lambda record: record["bias"].update(tail_current_a=float("nan")), "bias.tail_current_a"),
    (lambda record: record["bias"].update(tail_current_a=True), "bias.tail_current_a"),
    (lambda record: record["bias"].pop("common_mode_v"), "bias.common_mode_v"),
    (lambda record: record["bias"].update(common_mode_v="1.27"), "bias.common_mode_v"),
    (lambda record: record["bias"].pop("reference_width_um"), "bias.reference_width_um"),
    (lambda record: record["devices"].pop("ptail_p"), "devices.ptail_p"),
    (lambda record: record["devices"]["ptail_p"].pop("l"), "devices.ptail_p.l"),
    (lambda record: record.update(bias=[1.27]), "bias"),
    (lambda record: record.pop("bias"), "bias"),
], ids=["word", "negative", "just below zero", "nan", "boolean", "no common mode", "common mode a word",
        "no reference width", "no tail", "tail without length", "bias a list", "no bias"])
def test_garbled_bias_names_the_key(kit, edit, key):
    record = present()
    edit(record)
    with pytest.raises(MearungError, match=rf"sizing record of comparator_sky130: .*'{key}'"):
        supplies(record, kit, "tt")


def test_built_record_with_a_stated_zero_is_read(tmp_path):
    record = clocked()
    record.update(cell=f"comparator_{KIT}", devices={})
    (tmp_path / f"comparator_{KIT}.sizing.json").write_text(json.dumps(record))
    assert built_record(KIT, tmp_path)["bias"] == {"common_mode_v": 0.9, "tail_current_a": 0.0}


@pytest.mark.parametrize("read", [present, clocked], ids=["present", "clocked"])
def test_built_record_without_bias_current_names_file_and_key(tmp_path, read):
    record = read()
    record.update(cell=f"comparator_{KIT}", devices=record.get("devices", {}))
    record["bias"].pop("tail_current_a", None)
    path = tmp_path / f"comparator_{KIT}.sizing.json"
    path.write_text(json.dumps(record))
    with pytest.raises(MearungError, match=rf"{re.escape(str(path))}: missing key 'bias.tail_current_a'"):
        built_record(KIT, tmp_path)


def test_built_record_with_garbled_bias_names_file_and_key(tmp_path):
    record = copy.deepcopy(present())
    record["bias"]["tail_current_a"] = "twenty"
    path = tmp_path / f"comparator_{KIT}.sizing.json"
    path.write_text(json.dumps(record))
    with pytest.raises(MearungError, match=rf"{re.escape(str(path))}: garbled key 'bias.tail_current_a'"):
        built_record(KIT, tmp_path)
