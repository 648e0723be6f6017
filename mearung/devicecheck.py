import math
from pathlib import Path

from mearung import MearungError
from mearung.characterise import DIFFUSION_UM
from mearung.kits import TABLE_CORNERS
from mearung.netlist import render
from mearung.ngspice import Run, run_many
from mearung.predict import tail_prediction

TOLERANCE = 0.05
PAIR_VDS_V = 0.45           # where the sizing's corner checks put both input pairs
TAIL_VDS_V = 0.3            # and both tails


def _device(record, name):
    try:
        return record["devices"][name]
    except KeyError:
        raise MearungError(f"sizing record of {record.get('cell', '?')}: missing device '{name}'") from None


def _kind(kit, name, device):
    kinds = {kit.nmos: "nmos", kit.pmos: "pmos"}
    if device.get("model") not in kinds:
        raise MearungError(f"sizing record: device '{name}' is a {device.get('model')}, not a "
                           f"{kit.name} transistor")
    return kinds[device["model"]]


def point_deck(kit, kind, corner, device, vgs, vds):
    """One drawn transistor at a fixed VGS and VDS, with its fingers and diffusions as the tables draw them."""
    finger = device["w"] / device["nf"]
    return render("spice/char_point.sp.j2", model=kit.nmos if kind == "nmos" else kit.pmos, corner=corner,
                  header=kit.header(corner), polarity=1 if kind == "nmos" else -1, vgs=vgs, vds=vds,
                  w=device["w"], l=device["l"], nf=device["nf"], ad=device["w"] * DIFFUSION_UM,
                  pd=2 * (finger + DIFFUSION_UM) * device["nf"])


def _simulated(job, name, quantity):
    value = job.figures.get(quantity)
    if value is None or not math.isfinite(value) or not value > 0:
        raise MearungError(f"{job.folder}: ngspice gave no {quantity} above zero for {name}")
    return value


def check_devices(record, kit, tables, corner, points, folder):
    """Each transistor of points, drawn as in the record, in ngspice at the VGS its table gives.

    points maps a device name to the (current, VDS) the sizing puts it at. Returns the table's and
    ngspice's gm/ID and drain current of each device, and raises when either is more than
    TOLERANCE off the simulation.
    """
    if not points:
        raise MearungError(f"device check at {corner}: no devices to check")
    jobs, expected = [], []
    for name, (current, vds) in points.items():
        device = _device(record, name)
        kind = _kind(kit, name, device)
        table = tables.table(kind, corner)
        try:
            point = tables.operating_point(kind, corner, current, device["w"], device["nf"], device["l"], vds)
        except MearungError as error:
            raise MearungError(f"{name} at {corner}: {error}") from None
        deck = point_deck(kit, kind, corner, device, point["vgs"], vds)
        jobs.append(Run(name=f"{name}_{corner}", deck=deck, folder=Path(folder) / f"{name}_{corner}"))
        expected.append((name, device, table, current, vds, point))
    run_many(jobs)

    figures, failed = {}, []
    for job, (name, device, table, current, vds, point) in zip(jobs, expected):
        id_ngspice = _simulated(job, name, "id")
        gm_id_ngspice = _simulated(job, name, "gm") / id_ngspice
        row = {"table": table.path.name, "w": device["w"], "l": device["l"], "nf": device["nf"],
               "vgs": point["vgs"], "vds": vds, "id_table": current, "id_ngspice": id_ngspice,
               "gm_id_table": point["gm_id"], "gm_id_ngspice": gm_id_ngspice,
               "id_error": current / id_ngspice - 1, "gm_id_error": point["gm_id"] / gm_id_ngspice - 1}
        row["worst_error"] = max(abs(row["id_error"]), abs(row["gm_id_error"]))
        figures[name] = row
        if row["worst_error"] > TOLERANCE:
            failed.append(f"{table.path}: {name} at {corner}, W = {device['w']:g} um in {device['nf']} "
                          f"finger{'s' if device['nf'] > 1 else ''}, L = {device['l']:g} um, "
                          f"VGS = {point['vgs']:.4f} V, VDS = {vds:g} V: the table gives gm/ID = "
                          f"{point['gm_id']:.4g} /V and ID = {current:.4g} A, ngspice {gm_id_ngspice:.4g} /V "
                          f"({row['gm_id_error']:+.1%}) and {id_ngspice:.4g} A ({row['id_error']:+.1%}), "
                          f"beyond {TOLERANCE:.0%}")
    if failed:
        raise MearungError("\n".join(failed))
    return figures


def preamp_points(record, corner):
    """Currents and VDS of one device of each preamp pair and tail, as the sizing's corner checks set them.

    The first-stage tail carries the bias generator's predicted current at tt and its low end
    elsewhere, and a second-stage tail the same share of its own design current. A record of
    one stage has no second pair or tail to check.
    """
    cell = record.get("cell", "?")
    stages = record.get("stages")
    if isinstance(stages, bool) or stages not in (1, 2):
        raise MearungError(f"sizing record of {cell}: missing or garbled key 'stages' ({stages!r})")
    try:
        bias = record["bias"]
        design = float(bias["tail_current_a"])
        second = float(bias["second_tail_current_a"]) if stages == 2 else None
    except (KeyError, TypeError, ValueError):
        raise MearungError(f"sizing record of {cell}: missing or garbled bias currents") from None
    if not design > 0:
        raise MearungError(f"sizing record of {cell}: garbled key 'bias.tail_current_a' ({design!r})")
    tail1 = tail_prediction(record, corner, "current_a" if corner == "tt" else "low_a")
    tail2 = second * tail1 / design if stages == 2 else None
    if stages == 1:
        return {"pin_p": (tail1 / 2, PAIR_VDS_V), "ptail_p": (tail1, TAIL_VDS_V)}
    return {"pin_p": (tail1 / 2, PAIR_VDS_V), "sin_p": (tail2 / 2, PAIR_VDS_V),
            "ptail_p": (tail1, TAIL_VDS_V), "stail": (tail2, TAIL_VDS_V)}


def check_sized(record, kit, tables, folder, corners=TABLE_CORNERS):
    """Device check of a sizing Record at every table corner, entered among its checks."""
    drawn = {"cell": record.cell, "stages": record.stages, "devices": record.devices, "bias": record.bias}
    for corner in corners:
        figures = check_devices(drawn, kit, tables, corner, preamp_points(drawn, corner), Path(folder))
        for name, row in figures.items():
            record.check(corner, f"{name} gm/ID and ID against ngspice", row["worst_error"] * 100,
                         TOLERANCE * 100, "max", "%")
    return record
