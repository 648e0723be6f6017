import argparse
import csv
import math
import sys
import time
from pathlib import Path

import numpy as np

from mearung import ROOT, MearungError
from mearung.kits import TABLE_CORNERS, load_kit
from mearung.layout import bins
from mearung.netlist import render
from mearung.ngspice import Run, read_table, run_many

# SWEEP GRID
# Each model bin edge of the kit inside these ranges is swept as well, with the first drawn size
# past it, so that every bin holds two swept sizes or more and no lookup blends two bins.
LENGTHS_UM = (0.15, 0.18, 0.22, 0.25, 0.3, 0.4, 0.5, 0.7, 1.0, 1.4, 2.0, 3.0, 4.0)
WIDTHS_UM = (0.42, 0.48, 0.7, 1.0, 2.0, 4.0, 4.5, 5.5, 6.0, 8.0, 16.0)
EDGE_STEP_UM = 0.01         # drawn grid of the sizing
VDS_V = (0.1, 0.2, 0.3, 0.45, 0.6, 0.9, 1.2, 1.5)
VGS_STOP_V = 2.2              # past the highest supply, so full drive at ff_cold lies inside every branch
VGS_STEP_V = 0.01
DIFFUSION_UM = 0.29         # source and drain extension beyond the gate, one contact row

PROBES = ("id", "gm", "gds", "vdsat", "cgg", "cgd", "cdd", "capbd", "cgdo", "cgso", "ibd")
QUANTITIES = ("gm_id", "id_w", "gm_gds", "ft", "cgg_w", "cgd_w", "cdd_w", "vgs", "vdsat", "leak_w")


def default_folder(kit_name):
    return ROOT / "build" / "char" / kit_name


def table_path(folder, kit_name, kind, corner):
    return Path(folder) / f"{kit_name}_{kind}_{corner}.npz"


def bin_edges(kit, kind):
    """Length and width edges of the kit's model bins of one device, in um."""
    model = kit.nmos if kind == "nmos" else kit.pmos
    limits = bins._bins(bins._model_file(kit), model)
    lengths = sorted({round(value, 6) for lmin, lmax, _, _ in limits for value in (lmin, lmax)})
    widths = sorted({round(value, 6) for _, _, wmin, wmax in limits for value in (wmin, wmax)})
    return tuple(lengths), tuple(widths)


def sweep_grid(base, edges, step=0.0):
    """Base sizes, the bin edges between the first and last, and one step past each of those edges.

    Returns the grid and the edges inside it. A size on an edge belongs to the bin below, so the
    bin above needs the size one step past its edge; every bin must then hold two sizes or more.
    """
    low, high = base[0], base[-1]
    inside = tuple(edge for edge in edges if low < edge < high)
    grid = sorted(set(base) | set(inside) | {round(edge + step, 6) for edge in inside if step})
    for below, above in zip((-math.inf,) + inside, inside + (math.inf,)):
        if sum(1 for size in grid if below < size <= above) < 2:
            raise MearungError(f"sweep grid {base}: the model bin from {max(below, low):g} to {min(above, high):g} "
                               f"um holds fewer than two swept sizes")
    return tuple(grid), inside


def _devices(widths):
    devices = []
    for w in widths:
        for vds in VDS_V:
            devices.append({"index": len(devices) + 1, "w": w, "vds": vds,
                            "ad": w * DIFFUSION_UM, "pd": 2 * (w + DIFFUSION_UM)})
    return devices


def gmid_jobs(kit, kind, corner, work, lengths, widths):
    model = kit.nmos if kind == "nmos" else kit.pmos
    polarity = 1 if kind == "nmos" else -1
    jobs = []
    for l in lengths:
        name = f"{kind}_{corner}_l{l:g}".replace(".", "p")
        deck = render("spice/char_gmid.sp.j2", model=model, corner=corner, l=l,
                      header=kit.header(corner), devices=_devices(widths), polarity=polarity,
                      probes=PROBES, vgs_stop=VGS_STOP_V, vgs_step=VGS_STEP_V,
                      output=f"{name}.txt")
        jobs.append(Run(name=name, deck=deck, folder=Path(work) / name))
    return jobs


def reduce_sweep(path, count):
    """Turn the raw probes of one deck into table quantities, one row a device."""
    columns = 1 + count * len(PROBES)
    data = np.array(read_table(path, columns))
    vgs = np.abs(data[:, 0])
    raw = data[:, 1:].reshape(len(vgs), count, len(PROBES)).transpose(1, 2, 0)
    probe = {name: raw[:, index, :] for index, name in enumerate(PROBES)}

    # BSIM4 gives cgg and cgd without overlap, and cdd without junction and overlap
    cgg = probe["cgg"] + probe["cgdo"] + probe["cgso"]
    cgd = probe["cgdo"] - probe["cgd"]
    cdd = probe["cdd"] + probe["capbd"] + probe["cgdo"]

    with np.errstate(divide="ignore", invalid="ignore"):
        values = {
            "gm_id": probe["gm"] / probe["id"],
            "id": probe["id"],
            "gm_gds": probe["gm"] / probe["gds"],
            "ft": probe["gm"] / (2 * math.pi * cgg),
            "cgg": cgg,
            "cgd": cgd,
            "cdd": cdd,
            "vgs": np.broadcast_to(vgs, probe["id"].shape),
            "vdsat": np.abs(probe["vdsat"]),
            "leak": np.abs(probe["ibd"]),
        }
    return values


def build_gmid(kit, kind, corner, folder, work):
    length_edges, width_edges = bin_edges(kit, kind)
    lengths, length_edges = sweep_grid(LENGTHS_UM, length_edges, EDGE_STEP_UM)
    widths, width_edges = sweep_grid(WIDTHS_UM, width_edges, EDGE_STEP_UM)
    jobs = gmid_jobs(kit, kind, corner, work, lengths, widths)
    run_many(jobs)
    devices = _devices(widths)
    device_widths = np.array([device["w"] for device in devices])
    shape = (len(lengths), len(widths), len(VDS_V))
    tables = {}
    for index, job in enumerate(jobs):
        values = reduce_sweep(Path(job.folder) / f"{job.name}.txt", len(devices))
        for name in QUANTITIES:
            source = {"id_w": "id", "cgg_w": "cgg", "cgd_w": "cgd", "cdd_w": "cdd", "leak_w": "leak"}.get(name, name)
            curve = values[source]
            if name.endswith("_w"):
                curve = curve / device_widths[:, None]
            if name not in tables:
                tables[name] = np.empty(shape + (curve.shape[1],))
            tables[name][index] = curve.reshape(len(widths), len(VDS_V), -1)
    path = table_path(folder, kit.name, kind, corner)
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savez_compressed(path, kit=kit.name, kind=kind, corner=corner,
                        model=kit.nmos if kind == "nmos" else kit.pmos, temp_c=kit.corner(corner).temp,
                        l=np.array(lengths), w=np.array(widths), vds=np.array(VDS_V),
                        l_edges=np.array(length_edges), w_edges=np.array(width_edges), **tables)
    return path


def write_summary(folder, kit_name, kinds, corners, gmids=(5, 10, 15, 20), vds=0.9, w=4.0):
    from mearung.gmid import QUANTITIES as LOOKUPS, GmidTable

    path = Path(folder) / f"{kit_name}_gmid_summary.csv"
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["device", "corner", "l_um", "w_um", "vds_v", "gm_id_1_per_v", "id_w_ua_per_um",
                         "vgs_v", "gm_gds", "ft_ghz", "cgg_w_ff_per_um", "cgd_w_ff_per_um",
                         "cdd_w_ff_per_um", "vdsat_v"])
        for kind in kinds:
            for corner in corners:
                table = GmidTable.load(kit_name, kind, corner, folder)
                for l in LENGTHS_UM:
                    for gmid in gmids:
                        try:
                            point = {name: table.lookup(name, gmid, l, vds, w) for name in LOOKUPS}
                        except MearungError:
                            continue
                        writer.writerow([kind, corner, l, w, vds, gmid,
                                         f"{point['id_w'] * 1e6:.4g}", f"{point['vgs']:.4f}",
                                         f"{point['gm_gds']:.4g}", f"{point['ft'] / 1e9:.4g}",
                                         f"{point['cgg_w'] * 1e15:.4g}", f"{point['cgd_w'] * 1e15:.4g}",
                                         f"{point['cdd_w'] * 1e15:.4g}", f"{point['vdsat']:.4f}"])
    return path


def characterise(kit_name, folder=None, corners=TABLE_CORNERS, kinds=("nmos", "pmos"), pelgrom=True):
    kit = load_kit(kit_name)
    folder = Path(folder) if folder else default_folder(kit_name)
    work = folder / "runs"
    written = []
    for kind in kinds:
        for corner in corners:
            written.append(build_gmid(kit, kind, corner, folder, work))
    written.append(write_summary(folder, kit_name, kinds, corners))
    if pelgrom:
        from mearung import pelgrom as mismatch

        written.append(mismatch.characterise(kit, folder, work))
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="mearung.characterise")
    parser.add_argument("kit")
    parser.add_argument("--folder", help="output folder, build/char/KIT by default")
    parser.add_argument("--corner", action="append", help="corner to sweep, every table corner of the kit by default")
    parser.add_argument("--no-pelgrom", action="store_true", help="skip the mismatch run")
    arguments = parser.parse_args(argv)
    start = time.process_time()
    try:
        written = characterise(arguments.kit, arguments.folder,
                               tuple(arguments.corner) if arguments.corner else TABLE_CORNERS,
                               pelgrom=not arguments.no_pelgrom)
    except MearungError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
