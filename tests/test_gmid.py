import shutil

import numpy as np
import pytest

from conftest import CASES, KIT
from mearung import MearungError
from mearung.characterise import DIFFUSION_UM, EDGE_STEP_UM, bin_edges, sweep_grid, table_path
from mearung.devicecheck import check_devices
from mearung.gmid import LEAKAGE_RATIO, Branch, GmidTable, _bracket, subthreshold_limit
from mearung.kits import TABLE_CORNERS
from mearung.netlist import render
from mearung.ngspice import Run, run
from mearung.sizing import Tables

# (kind, corner, L um, VDS V, gm/ID 1/V, ID A); L and VDS fall between grid points
TARGETS = [
    ("nmos", "tt", 0.35, 0.7, 12.0, 20e-6),
    ("nmos", "ss_hot", 0.35, 0.7, 12.0, 20e-6),
    ("pmos", "tt", 0.6, 0.7, 12.0, 10e-6),
    ("pmos", "ff_cold", 0.6, 0.7, 12.0, 10e-6),
]


def simulate(kit, point, folder):
    model = kit.nmos if point.kind == "nmos" else kit.pmos
    deck = render("spice/char_point.sp.j2", model=model, corner=point.corner, header=kit.header(point.corner),
                  polarity=1 if point.kind == "nmos" else -1, vgs=point.vgs, vds=point.vds, w=point.w,
                  l=point.l, nf=1, ad=point.w * DIFFUSION_UM, pd=2 * (point.w + DIFFUSION_UM))
    return Run(name=f"{point.kind}_{point.corner}", deck=deck, folder=folder / f"{point.kind}_{point.corner}")


# SIZED DEVICE AGAINST NGSPICE

@pytest.mark.parametrize("kind, corner, l, vds, gmid, current", TARGETS)
def test_sized_device_meets_gmid_and_current(kit, char_folder, tmp_path, kind, corner, l, vds, gmid, current):
    table = GmidTable.load(KIT, kind, corner, char_folder)
    assert l not in table.grids["l"] and table.grids["l"][0] < l < table.grids["l"][-1]
    assert vds not in table.grids["vds"] and table.grids["vds"][0] < vds < table.grids["vds"][-1]
    point = table.size(gmid=gmid, current=current, l=l, vds=vds)

    simulated = run(simulate(kit, point, tmp_path)).figures
    where = f"{kind} {corner} W = {point.w:.3f} um VGS = {point.vgs:.4f} V"
    assert simulated["gm"] / simulated["id"] == pytest.approx(gmid, rel=0.05), where
    assert simulated["id"] == pytest.approx(current, rel=0.05), where


def test_operating_point_fields(char_folder):
    point = GmidTable.load(KIT, "nmos", "tt", char_folder).size(gmid=12.0, current=20e-6, l=0.35, vds=0.7)
    assert point.id == 20e-6
    assert point.gm == pytest.approx(12.0 * 20e-6)
    assert point.gds == pytest.approx(point.gm / point.gm_gds)
    assert point.ft == pytest.approx(point.gm / (2 * np.pi * point.cgg), rel=0.05)
    assert 0 < point.cgd < point.cgg
    assert 0 < point.vdsat < point.vgs < 1.8


# RANGE LIMITS

def test_gmid_just_past_either_end_raises(char_folder):
    table = GmidTable.load(KIT, "nmos", "tt", char_folder)
    low, high = table.gmid_range(0.35, 0.7)
    table.lookup("vgs", high, 0.35, 0.7)
    table.lookup("vgs", low, 0.35, 0.7)
    for gmid in (high * 1.001, low * 0.999):
        with pytest.raises(MearungError, match="gm/ID"):
            table.lookup("vgs", gmid, 0.35, 0.7)
        with pytest.raises(MearungError, match="gm/ID"):
            table.size(gmid=gmid, current=20e-6, l=0.35, vds=0.7)


# PHYSICAL RANGE OF A BRANCH

@pytest.mark.parametrize("corner", ["tt", "ss_cold"])
def test_short_pfet_range_ends_in_moderate_inversion(char_folder, corner):
    """pfet_01v8 at L = 0.15 um has a shoulder below which gm/ID climbs again on a far smaller current."""
    table = GmidTable.load(KIT, "pmos", corner, char_folder)
    low, high = table.gmid_range(0.15, 0.45, 1.0)
    assert table.lookup("id_w", high, 0.15, 0.45, 1.0) > 1e-7
    with pytest.raises(MearungError, match=r"sky130_pmos_\w+\.npz: gm/ID = .* above the physical range .* "
                                           r"L = 0\.15 um, VDS = 0\.45 V, W = 1 um"):
        table.lookup("vgs", high * 1.001, 0.15, 0.45, 1.0)


def test_physical_range_lies_under_the_subthreshold_limit(char_folder):
    for kind in ("nmos", "pmos"):
        for corner in TABLE_CORNERS:
            table = GmidTable.load(KIT, kind, corner, char_folder)
            highest = max(branch.gm_id[-1] for branch in table.branches.values())
            assert highest <= subthreshold_limit(table.temp_c), (kind, corner)


def test_branch_ends_where_gm_id_stops_rising():
    gm_id = np.array([20.0, 25.0, 24.0, 18.0, 18.5, 17.0, 10.0, 5.0])
    values = {"vgs": np.arange(len(gm_id)) * 0.1, "id_w": np.ones(len(gm_id))}
    branch = Branch(gm_id, values)
    assert list(branch.gm_id) == [5.0, 10.0, 17.0, 18.5]
    assert branch.at("vgs", 17.75) == pytest.approx(0.45)


def test_branch_ends_just_past_the_subthreshold_limit():
    ceiling = subthreshold_limit(27.0)
    gm_id = np.array([ceiling * 1.001, ceiling * 0.999, 30.0, 20.0, 10.0])
    values = {"vgs": np.arange(5) * 0.1, "id_w": np.ones(5)}
    assert list(Branch(gm_id, values, ceiling).gm_id) == [10.0, 20.0, 30.0, ceiling * 0.999]


def test_branch_ends_just_past_the_leakage_limit():
    gm_id = np.array([30.0, 25.0, 20.0, 10.0])
    current = np.array([1e-12, 1e-11, 1e-8, 1e-6])
    leakage = np.array([1e-12 / (LEAKAGE_RATIO * 0.999), 1e-11 / (LEAKAGE_RATIO * 1.001), 1e-13, 1e-13])
    branch = Branch(gm_id, {"vgs": np.arange(4) * 0.1, "id_w": current}, leakage=leakage)
    assert list(branch.gm_id) == [10.0, 20.0, 25.0]


# MODEL BINS

GRID_UM = (0.42, 0.55, 0.56, 0.7, 1.0, 1.01, 2.0)
EDGES_UM = (0.55, 1.0)


@pytest.mark.parametrize("value, used", [(0.6, (0.56, 0.7)), (0.5, (0.42, 0.55)), (0.555, (0.56, 0.7)),
                                         (0.95, (0.7, 1.0)), (1.5, (1.01, 2.0))])
def test_sizes_blend_inside_their_bin(value, used):
    bracket = _bracket(GRID_UM, value, "w", "synthetic.npz", EDGES_UM)
    assert tuple(GRID_UM[index] for index, _ in bracket) == used
    weights = [weight for _, weight in bracket]
    assert sum(weights) == pytest.approx(1.0)
    coordinate = sum(weight / GRID_UM[index] for index, weight in bracket)
    assert coordinate == pytest.approx(1 / value)


@pytest.mark.parametrize("value", [0.55, 1.0, 1.01])
def test_size_on_a_grid_point_is_read_there(value):
    assert _bracket(GRID_UM, value, "w", "synthetic.npz", EDGES_UM) == ((GRID_UM.index(value), 1.0),)


def test_bin_with_one_swept_size_is_refused():
    with pytest.raises(MearungError, match="W = 1.5 um lies in a model bin"):
        _bracket((0.42, 0.55, 1.0, 2.0), 1.5, "w", "synthetic.npz", (0.55, 1.0, 3.0))


@pytest.mark.parametrize("base, edges", [((0.42, 0.7, 1.0), (0.42, 0.55, 1.0, 3.0)),
                                         ((0.15, 0.5, 1.0), (0.15, 0.18, 0.25, 1.0))])
def test_sweep_grid_gives_every_bin_two_sizes(base, edges):
    grid, inside = sweep_grid(base, edges, EDGE_STEP_UM)
    assert set(base) <= set(grid) and set(inside) <= set(grid)
    for below, above in zip((-np.inf,) + inside, inside + (np.inf,)):
        assert sum(1 for size in grid if below < size <= above) >= 2


def test_sweep_grid_without_a_step_refuses_a_thin_bin():
    with pytest.raises(MearungError, match="from 0.55 to 1 um holds fewer than two"):
        sweep_grid((0.42, 2.0), (0.55, 1.0))
    with pytest.raises(MearungError, match="from 1 to 2 um holds fewer than two"):
        sweep_grid((0.42, 0.7, 2.0), (0.55, 1.0))


def test_table_grid_holds_every_bin_edge(char_folder, kit):
    for kind in ("nmos", "pmos"):
        table = GmidTable.load(KIT, kind, "tt", char_folder)
        lengths, widths = bin_edges(kit, kind)
        for axis, edges in (("l", lengths), ("w", widths)):
            grid = table.grids[axis]
            inside = [edge for edge in edges if grid[0] < edge < grid[-1]]
            assert inside and list(table.edges[axis]) == inside
            assert all(np.any(np.isclose(grid, edge)) for edge in inside), (kind, axis)


@pytest.mark.parametrize("kind, corner, w, l, gmid", [("nmos", "tt", 5.75, 0.15, 14.0),
                                                      ("nmos", "ff_cold", 4.77, 0.15, 10.0),
                                                      ("nmos", "ss_cold", 0.6, 0.18, 14.0),
                                                      ("pmos", "ss_cold", 0.6, 0.25, 14.0)])
def test_short_device_inside_a_bin_against_ngspice(kit, char_folder, tmp_path, kind, corner, w, l, gmid):
    """Sizes that the tables once blended across a bin edge, then 9 to 50% off the simulated current."""
    tables = Tables(KIT, char_folder)
    table = tables.table(kind, corner)
    current = table.lookup("id_w", gmid, l, 0.45, w) * w
    record = {"cell": "short", "devices": {"m": {"model": kit.nmos if kind == "nmos" else kit.pmos,
                                                 "w": w, "l": l, "nf": 1}}}
    figures = check_devices(record, kit, tables, corner, {"m": (current, 0.45)}, tmp_path)
    assert figures["m"]["gm_id_table"] == pytest.approx(gmid, rel=1e-3)
    assert figures["m"]["id_table"] == current
    assert figures["m"]["worst_error"] <= 0.05


@pytest.mark.parametrize("l, vds, name", [(0.149, 0.7, "L"), (4.01, 0.7, "L"),
                                          (0.35, 0.099, "VDS"), (0.35, 1.51, "VDS")])
def test_length_or_vds_just_outside_raises(char_folder, l, vds, name):
    table = GmidTable.load(KIT, "pmos", "tt", char_folder)
    with pytest.raises(MearungError, match=f"{name} = "):
        table.lookup("id_w", 10.0, l, vds)


def test_width_outside_table_raises(char_folder):
    table = GmidTable.load(KIT, "nmos", "tt", char_folder)
    with pytest.raises(MearungError, match="W = "):
        table.size(gmid=12.0, current=0.1e-6, l=0.35, vds=0.7)
    with pytest.raises(MearungError, match="W = "):
        table.size(gmid=12.0, current=5e-3, l=0.35, vds=0.7)


def test_unknown_quantity_raises(char_folder):
    table = GmidTable.load(KIT, "nmos", "tt", char_folder)
    with pytest.raises(MearungError, match="'gain'"):
        table.lookup("gain", 10.0, 0.35, 0.7)


# RANGE OF A CELL IS THE OVERLAP OF ITS CURVES

def synthetic_table(highs):
    """Two lengths whose gm/ID curves fall from different peaks, one width and two VDS."""
    grids = {"l": np.array([0.5, 1.0]), "w": np.array([1.0, 2.0]), "vds": np.array([0.5, 1.0])}
    sweep = 50
    curves = {}
    gm_id = np.empty((2, 2, 2, sweep))
    for index, high in enumerate(highs):
        gm_id[index] = np.linspace(high, 2.0 + index, sweep)
    curves["gm_id"] = gm_id
    for name in ("id_w", "gm_gds", "ft", "cgg_w", "cgd_w", "cdd_w", "vdsat"):
        curves[name] = np.ones_like(gm_id)
    curves["leak_w"] = np.zeros_like(gm_id)
    curves["vgs"] = np.broadcast_to(np.linspace(0.3, 1.8, sweep), gm_id.shape).copy()
    return GmidTable("synthetic.npz", "nmos", "tt", grids, curves, temp_c=27.0)


@pytest.mark.parametrize("highs", [(25.0, 20.0), (20.0, 25.0)])
def test_cell_range_is_overlap_in_either_order(highs):
    table = synthetic_table(highs)
    low, high = table.gmid_range(0.7, 0.7, 1.5)
    assert (low, high) == (3.0, 20.0)
    table.lookup("vgs", 19.9, 0.7, 0.7, 1.5)
    with pytest.raises(MearungError, match="gm/ID"):
        table.lookup("vgs", 20.1, 0.7, 0.7, 1.5)


# MISSING OR GARBLED TABLES

def test_missing_table_names_file(tmp_path):
    with pytest.raises(MearungError, match="sky130_nmos_tt.npz"):
        GmidTable.load(KIT, "nmos", "tt", tmp_path)


def test_garbled_table_names_file():
    with pytest.raises(MearungError, match="sky130_nmos_tt.npz: gm/ID table is unreadable"):
        GmidTable.load(KIT, "nmos", "tt", CASES / "garbled_gmid")


def test_truncated_table_names_file(char_folder, tmp_path):
    source = table_path(char_folder, KIT, "nmos", "tt")
    target = table_path(tmp_path, KIT, "nmos", "tt")
    target.write_bytes(source.read_bytes()[: source.stat().st_size // 2])
    with pytest.raises(MearungError, match="sky130_nmos_tt.npz"):
        GmidTable.load(KIT, "nmos", "tt", tmp_path)


def test_table_of_other_corner_is_refused(char_folder, tmp_path):
    shutil.copy(table_path(char_folder, KIT, "nmos", "tt"), table_path(tmp_path, KIT, "nmos", "ss_hot"))
    with pytest.raises(MearungError, match="expected sky130/nmos/ss_hot"):
        GmidTable.load(KIT, "nmos", "ss_hot", tmp_path)


def test_unknown_kind_is_refused(char_folder):
    with pytest.raises(MearungError, match="nmos or pmos"):
        GmidTable.load(KIT, "npn", "tt", char_folder)


@pytest.mark.parametrize("dropped", ["w_edges", "temp_c", "leak_w"])
def test_table_without_bins_temperature_or_leakage_is_refused(char_folder, tmp_path, dropped):
    with np.load(table_path(char_folder, KIT, "nmos", "tt")) as data:
        kept = {name: data[name] for name in data.files if name != dropped}
    np.savez(table_path(tmp_path, KIT, "nmos", "tt"), **kept)
    with pytest.raises(MearungError, match=f"sky130_nmos_tt.npz: gm/ID table is unreadable .*{dropped}"):
        GmidTable.load(KIT, "nmos", "tt", tmp_path)
