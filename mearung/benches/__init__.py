import math
from pathlib import Path

from mearung import ROOT, MearungError, read_json
from mearung.netlist import render
from mearung.ngspice import NgspiceError

EXTRACTED = ROOT / "build" / "extracted"
BUILD = ROOT / "build"
VBN_TAILS = ("ptail_p", "ptail_n", "stail")      # devices whose gate the comparator ties to vbn


def _number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def bias_current(record, source=None):
    """Design tail current of a record, zero for a cell that states it draws no bias current.

    A record whose bias holds a current must also name the reference width and the tail
    device the reference copies; a missing or garbled key is an error that names it.
    """
    if not isinstance(record, dict):
        raise MearungError(f"{source or 'sizing record'}: not a record")
    source = source or f"sizing record of {record.get('cell', '?')}"
    bias = record.get("bias")
    if not isinstance(bias, dict):
        raise MearungError(f"{source}: missing or garbled key 'bias'")
    if not _number(bias.get("common_mode_v")):
        raise MearungError(f"{source}: missing or garbled key 'bias.common_mode_v'")
    if "tail_current_a" not in bias:
        raise MearungError(f"{source}: missing key 'bias.tail_current_a'")
    current = bias["tail_current_a"]
    if not _number(current) or current < 0:
        raise MearungError(f"{source}: garbled key 'bias.tail_current_a' ({current!r})")
    devices = record.get("devices", {})
    if not isinstance(devices, dict):
        raise MearungError(f"{source}: garbled key 'devices'")

    # A zero ties vbn to avss, which would simulate every tail on vbn switched off
    if current == 0:
        for name in VBN_TAILS:
            if name in devices:
                raise MearungError(f"{source}: 'bias.tail_current_a' is zero, but 'devices.{name}' is a tail fed "
                                   "from vbn")
        return 0.0

    width = bias.get("reference_width_um")
    if not _number(width) or width <= 0:
        raise MearungError(f"{source}: missing or garbled key 'bias.reference_width_um'")
    tail = devices.get("ptail_p")
    if not isinstance(tail, dict):
        raise MearungError(f"{source}: missing key 'devices.ptail_p'")
    for key in ("model", "l"):
        if key not in tail:
            raise MearungError(f"{source}: missing key 'devices.ptail_p.{key}'")
    return float(current)


def built_record(kit_name, folder=None):
    """Sizing record of the comparator as built, with the keys every bench reads."""
    path = Path(folder or BUILD / kit_name) / f"comparator_{kit_name}.sizing.json"
    record = read_json(path, "sizing record")
    for key in ("cell", "devices", "bias"):
        if key not in record:
            raise MearungError(f"{path}: missing key '{key}'")
    bias_current(record, str(path))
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


def check_read_delay(read_delay_s, period, high, edge, bench):
    """A read of q after the falling edge that lies inside the low phase, or an error naming the bench."""
    latest = period - high - edge
    if not _number(read_delay_s) or not 0 < read_delay_s < latest:
        shown = f"{read_delay_s * 1e9:.3g} ns" if _number(read_delay_s) else repr(read_delay_s)
        raise MearungError(f"{bench}: q must be read inside the low phase, {latest * 1e9:.3g} ns after the "
                           f"falling edge at the latest, not {shown}")
    return float(read_delay_s)


def supplies(record, kit, corner_name, tail_scale=1.0):
    """Supply, common mode and tail bias lines shared by the comparator benches.

    vbn comes from the bias reference, a diode-connected device of the record's reference
    width and the tails' length fed with the design current, as the bias generator is
    required to hold it; each tail is sized to carry its design current from that vbn at
    its own drain level at tt. A record that states a zero current, which it may only do
    when no tail is fed from vbn, gets vbn tied to avss through a 0 V source instead, so
    that the port never floats.
    """
    corner = kit.corner(corner_name)
    current = bias_current(record)
    values = {"vdd": corner.vdd, "common_mode": record["bias"]["common_mode_v"], "current": 0.0}
    if current > 0:
        tail = record["devices"]["ptail_p"]
        values.update(current=current * tail_scale, model=tail["model"], w=record["bias"]["reference_width_um"],
                      l=tail["l"])
    return render("spice/bench_supplies.sp.j2", **values)


def measured_figures(job, figure, failed):
    """Every figure a deck's measures printed, by the pattern figure.

    A measure that failed (the pattern failed), a garbled, infinite or repeated figure is an error.
    """
    deck = f"{Path(job.folder) / job.name}.sp"
    found = failed.search(job.log or "")
    if found:
        raise NgspiceError(f"{deck}: the measure {found.group(1)} failed")
    figures = {}
    for line in (job.log or "").splitlines():
        match = figure.match(line)
        if match is None:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise NgspiceError(f"{deck}: garbled figure '{line.strip()}'") from None
        if not math.isfinite(value):
            raise NgspiceError(f"{deck}: figure '{name}' is not finite")
        if name in figures:
            raise NgspiceError(f"{deck}: figure '{name}' is printed twice")
        figures[name] = value
    return figures
