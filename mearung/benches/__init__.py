from pathlib import Path

from mearung import ROOT, MearungError, read_json
from mearung.netlist import render

EXTRACTED = ROOT / "build" / "extracted"
BUILD = ROOT / "build"


def built_record(kit_name, folder=None):
    """Sizing record of the comparator as built, with the keys every bench reads."""
    path = Path(folder or BUILD / kit_name) / f"comparator_{kit_name}.sizing.json"
    record = read_json(path, "sizing record")
    for key in ("cell", "devices", "bias"):
        if key not in record:
            raise MearungError(f"{path}: missing key '{key}'")
    for key in ("common_mode_v", "tail_current_a"):
        if key not in record["bias"]:
            raise MearungError(f"{path}: missing key 'bias.{key}'")
    if "ptail_p" not in record["devices"]:
        raise MearungError(f"{path}: missing key 'devices.ptail_p'")
    return record


def built_netlist(record, kit_name, folder=None):
    """Netlist the tool wrote from the sizing record (make), before layout."""
    cell = record["cell"]
    path = Path(folder or BUILD / kit_name / "netlist") / f"{cell}.spice"
    if not path.is_file():
        raise MearungError(f"{path}: netlist not found (run make)")
    text = path.read_text()
    if f".subckt {cell} " not in text:
        raise MearungError(f"{path}: holds no subcircuit {cell}")
    return text


def extracted_netlist(cell, folder=None):
    """Netlist that signoff extract wrote for one cell (make extract)."""
    path = Path(folder or EXTRACTED) / f"{cell}.spice"
    if not path.is_file():
        raise MearungError(f"{path}: extracted netlist not found (run make extract)")
    text = path.read_text()
    if f".subckt {cell} " not in text:
        raise MearungError(f"{path}: holds no subcircuit {cell}")
    return text


def supplies(record, kit, corner_name, tail_scale=1.0):
    """Supply, common mode and tail bias lines shared by the comparator benches.

    vbn comes from the bias reference, a diode-connected device of the record's reference
    width and the tails' length fed with the design current, as the bias generator is
    required to hold it; each tail is sized to carry its design current from that vbn at
    its own drain level at tt.
    """
    corner = kit.corner(corner_name)
    tail = record["devices"]["ptail_p"]
    return render("spice/bench_supplies.sp.j2", vdd=corner.vdd, common_mode=record["bias"]["common_mode_v"],
                  current=record["bias"]["tail_current_a"] * tail_scale, model=tail["model"],
                  w=record["bias"]["reference_width_um"], l=tail["l"])
