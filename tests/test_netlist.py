import json
import re
from pathlib import Path

import pytest

from mearung import MearungError
from mearung.netlist import comparator_netlist, main

CASES = Path(__file__).resolve().parent / "cases"
FET = re.compile(r"^x(\w+) .* w=(\S+) l=(\S+)(?: nf=(\S+))?$")


def record():
    return json.loads((CASES / "comparator_placeholder.sizing.json").read_text())


def test_every_transistor_carries_its_fingers():
    rec = record()
    rec["devices"]["pin_p"]["nf"] = 3
    lines = [FET.match(line) for line in comparator_netlist(rec).splitlines()]
    fets = {match.group(1): match for match in lines if match}
    assert set(fets) == {name for name, device in rec["devices"].items() if "nfet" in device["model"]
                         or "pfet" in device["model"]}
    for name, match in fets.items():
        assert match.group(4) == str(rec["devices"][name]["nf"]), name
    assert fets["pin_p"].group(4) == "3"


def test_resistor_strips_are_separate_instances_without_nf():
    text = comparator_netlist(record())
    strips = [line for line in text.splitlines() if line.startswith("xpload_p")]
    assert len(strips) == record()["devices"]["pload_p"]["nf"]
    assert all(" nf=" not in line for line in strips)


@pytest.mark.parametrize("value", [0, 2.0, "two", True, None])
def test_garbled_fingers_are_named(value):
    rec = record()
    rec["devices"]["lxp_n"]["nf"] = value
    with pytest.raises(MearungError, match=r"record\.json: devices\.lxp_n\.nf: not a positive whole number"):
        comparator_netlist(rec, "record.json")


def test_missing_fingers_name_the_file(tmp_path, capsys):
    rec = record()
    del rec["devices"]["stail"]["nf"]
    path = tmp_path / "comparator_sky130.sizing.json"
    path.write_text(json.dumps(rec))
    assert main([str(path), "--out", str(tmp_path)]) == 1
    assert f"{path}: devices.stail.nf" in capsys.readouterr().err
    assert not (tmp_path / f"{rec['cell']}.spice").exists()
