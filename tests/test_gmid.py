import shutil

import numpy as np
import pytest

from conftest import CASES, KIT
from mearung import MearungError
from mearung.characterise import DIFFUSION_UM, table_path
from mearung.gmid import Branch, GmidTable
from mearung.netlist import render
from mearung.ngspice import Run, run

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
                  l=point.l, ad=point.w * DIFFUSION_UM, pd=2 * (point.w + DIFFUSION_UM))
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
    curves["vgs"] = np.broadcast_to(np.linspace(0.3, 1.8, sweep), gm_id.shape).copy()
    return GmidTable("synthetic.npz", "nmos", "tt", grids, curves)


@pytest.mark.parametrize("highs", [(25.0, 20.0), (20.0, 25.0)])
def test_cell_range_is_overlap_in_either_order(highs):
    table = synthetic_table(highs)
    low, high = table.gmid_range(0.7, 0.7, 1.5)
    assert (low, high) == (3.0, 20.0)
    table.lookup("vgs", 19.9, 0.7, 0.7, 1.5)
    with pytest.raises(MearungError, match="gm/ID"):
        table.lookup("vgs", 20.1, 0.7, 0.7, 1.5)


def test_branch_drops_points_that_rise_again():
    gm_id = np.array([20.0, 25.0, 24.0, 18.0, 18.5, 17.0, 10.0, 5.0])
    values = {"vgs": np.arange(len(gm_id)) * 0.1}
    branch = Branch(gm_id, values)
    assert list(branch.gm_id) == [5.0, 10.0, 17.0, 18.0, 24.0, 25.0]
    assert branch.at("vgs", 18.0) == pytest.approx(0.3)
    assert branch.at("vgs", 7.5) == pytest.approx(0.65)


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
