import math

import numpy as np
import pytest

from conftest import CASES
from mearung import MearungError, pelgrom
from mearung.ngspice import run

HELD_OUT_MOS_UM = ((3.0, 3.0),)
HELD_OUT_RESISTOR_UM = (6.0,)


# FIT ON MADE-UP DATA

def test_fit_returns_exact_coefficient():
    areas = np.array([0.5, 2.0, 8.0, 32.0])
    assert pelgrom.fit_coefficient(areas, 5.6 / np.sqrt(areas)) == pytest.approx(5.6, rel=1e-12)


def test_fit_recovers_coefficient_from_noisy_samples():
    generator = np.random.default_rng(7)
    areas = np.array([1.0, 2.0, 4.0, 8.0, 16.0, 32.0])
    for true in (3.0, 5.6, 8.6):
        sigmas = true / np.sqrt(areas) * (1 + 0.03 * generator.standard_normal(len(areas)))
        assert pelgrom.fit_coefficient(areas, sigmas) == pytest.approx(true, rel=0.03)


def test_fit_recovers_coefficient_from_simulated_pairs():
    generator = np.random.default_rng(11)
    sizes = [(1.0, 1.0), (2.0, 2.0), (4.0, 2.0), (8.0, 4.0)]
    true = 5.6
    sigmas = []
    for w, l in sizes:
        offsets = generator.standard_normal(4000) * true / math.sqrt(w * l) / math.sqrt(2.0)
        sigmas.append(pelgrom.pair_coefficient(np.std(offsets, ddof=1), w, l) / math.sqrt(w * l))
    assert pelgrom.fit_coefficient([w * l for w, l in sizes], sigmas) == pytest.approx(true, rel=0.03)


def test_pair_coefficient_of_quick_probe():
    assert pelgrom.pair_coefficient(1.97, 2.0, 2.0) == pytest.approx(5.57, abs=0.01)


@pytest.mark.parametrize("areas, sigmas", [([4.0], [1.0]), ([1.0, 4.0], [1.0]),
                                           ([1.0, 4.0], [1.0, 0.0]), ([0.0, 4.0], [1.0, 0.5]),
                                           ([1.0, 4.0], [1.0, float("nan")])])
def test_fit_refuses_bad_input(areas, sigmas):
    with pytest.raises(MearungError):
        pelgrom.fit_coefficient(areas, sigmas)


# FITS AGAINST A SIZE OUTSIDE THE FIT

def test_fitted_coefficients_predict_held_out_size(kit, pelgrom_path, tmp_path):
    fits = pelgrom.load_fits(pelgrom_path)
    fitted = {(size["w_um"], size["l_um"]) for size in fits["nmos"]["sizes"]}
    assert not fitted & set(HELD_OUT_MOS_UM)

    job, layout = pelgrom.mismatch_job(kit, tmp_path, mos_sizes=HELD_OUT_MOS_UM,
                                       resistor_lengths=HELD_OUT_RESISTOR_UM, seed=4321, name="held_out")
    run(job)
    sizes = pelgrom.measure(tmp_path / "held_out" / "held_out.txt", layout, kit)

    for kind in ("nmos", "pmos"):
        (w, l), = HELD_OUT_MOS_UM
        predicted = fits[kind]["a_vt_mv_um"] / math.sqrt(2.0) / math.sqrt(w * l)
        assert sizes[kind][0]["sigma_vgs_mv"] == pytest.approx(predicted, rel=0.15), kind
    length, = HELD_OUT_RESISTOR_UM
    predicted = fits["resistor"]["a_r_pct_um"] / math.sqrt(2.0) / math.sqrt(0.35 * length)
    assert sizes["resistor"][0]["sigma_r_pct"] == pytest.approx(predicted, rel=0.15)


def test_netlist_without_mismatch_is_refused(kit, tmp_path):
    job, layout = pelgrom.mismatch_job(kit, tmp_path, mos_sizes=((2.0, 2.0),), resistor_lengths=(4.0,),
                                       count=4, mismatch=False, name="nominal")
    run(job)
    with pytest.raises(MearungError, match="not varied per instance"):
        pelgrom.measure(tmp_path / "nominal" / "nominal.txt", layout, kit)


# MISSING OR GARBLED OUTPUT

LAYOUT = {"mos_sizes": [[2.0, 2.0]], "resistor_lengths": [4.0], "count": 3, "corner": "tt", "seed": 1}


def test_garbled_simulation_output_fails(kit):
    with pytest.raises(MearungError, match="unparsed line"):
        pelgrom.measure(CASES / "garbled_mismatch.txt", LAYOUT, kit)


def test_missing_simulation_output_fails(kit, tmp_path):
    with pytest.raises(MearungError, match="not found"):
        pelgrom.measure(tmp_path / "mismatch.txt", LAYOUT, kit)


def test_fits_file_loads(pelgrom_path):
    fits = pelgrom.load_fits(pelgrom_path)
    for kind in ("nmos", "pmos"):
        assert fits[kind]["a_vt_mv_um"] > 0
        assert len(fits[kind]["sizes"]) >= 3
    assert len(fits["resistor"]["sizes"]) >= 3


@pytest.mark.parametrize("name, message", [("garbled_pelgrom.json", "not valid JSON"),
                                           ("pelgrom_without_resistor.json", "lack 'resistor'"),
                                           ("pelgrom_negative_avt.json", "nmos_a_vt_mv_um"),
                                           ("absent_pelgrom.json", "not found")])
def test_bad_fits_file_fails(name, message):
    with pytest.raises(MearungError, match=message):
        pelgrom.load_fits(CASES / name)
