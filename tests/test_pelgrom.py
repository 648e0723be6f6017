import math

import numpy as np
import pytest

from conftest import CASES
from mearung import MearungError, pelgrom, predict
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


# RESISTOR LAW ON MADE-UP DATA

HEAD_OHM, PER_UM_OHM = 960.0, 995.0
LENGTHS_UM = np.array([2.0, 4.0, 8.0, 16.0, 64.0])


def strips(a_pct_um, b_ohm, lengths=LENGTHS_UM, width=0.35):
    body = PER_UM_OHM * lengths
    sigmas = np.sqrt((a_pct_um * 1e-2 * body) ** 2 / (width * lengths) + b_ohm ** 2)
    return np.full(len(lengths), width), lengths, HEAD_OHM + body, sigmas


@pytest.mark.parametrize("a_pct_um, b_ohm", [(2.9, 110.0), (2.0, 300.0), (4.0, 20.0)])
def test_resistor_fit_recovers_body_and_heads(a_pct_um, b_ohm):
    fit = pelgrom.fit_resistor(*strips(a_pct_um, b_ohm))
    assert fit["a_r_pct_um"] == pytest.approx(a_pct_um, rel=1e-9)
    assert fit["b_r_ohm"] == pytest.approx(b_ohm, rel=1e-9)
    assert fit["head_ohm"] == pytest.approx(HEAD_OHM, rel=1e-9)
    assert fit["per_um_ohm"] == pytest.approx(PER_UM_OHM, rel=1e-9)


def test_resistor_fit_does_not_depend_on_the_order_of_sizes():
    widths, lengths, resistances, sigmas = strips(2.9, 110.0, np.array([3.0, 64.0, 5.0, 20.0]))
    forward = pelgrom.fit_resistor(widths, lengths, resistances, sigmas)
    backward = pelgrom.fit_resistor(widths[::-1], lengths[::-1], resistances[::-1], sigmas[::-1])
    for key in forward:
        assert forward[key] == pytest.approx(backward[key], rel=1e-9)


def test_resistor_fit_recovers_both_from_noisy_sigmas():
    generator = np.random.default_rng(5)
    widths, lengths, resistances, sigmas = strips(2.9, 110.0)
    noisy = sigmas * (1 + 0.02 * generator.standard_normal(len(sigmas)))
    fit = pelgrom.fit_resistor(widths, lengths, resistances, noisy)
    assert fit["a_r_pct_um"] == pytest.approx(2.9, rel=0.05)
    assert fit["b_r_ohm"] == pytest.approx(110.0, rel=0.15)


def test_heads_that_match_perfectly_leave_the_body_alone():
    widths, lengths, resistances, sigmas = strips(2.9, 0.0)
    fit = pelgrom.fit_resistor(widths, lengths, resistances, sigmas * np.array([0.99, 1.0, 1.0, 1.0, 1.0]))
    assert fit["b_r_ohm"] == 0.0
    assert fit["a_r_pct_um"] == pytest.approx(2.9, rel=0.01)


def test_one_area_law_reads_the_heads_as_body():
    """The former fit: one area law through strips with heads comes out high against the body alone."""
    widths, lengths, resistances, sigmas = strips(2.9, 110.0, np.array([2.0, 4.0, 8.0, 16.0]))
    one_law = pelgrom.fit_coefficient(widths * lengths, sigmas / resistances * 100)
    assert one_law > 1.1 * pelgrom.fit_resistor(widths, lengths, resistances, sigmas)["a_r_pct_um"]


@pytest.mark.parametrize("lengths, resistances, sigmas", [
    ([2.0, 4.0], [2950.0, 4940.0], [130.0, 150.0]),
    ([2.0, 4.0, 8.0], [2950.0, 4940.0, 8920.0], [130.0, 150.0]),
    ([2.0, 4.0, 8.0], [2950.0, 4940.0, 8920.0], [130.0, 0.0, 170.0]),
    ([2.0, 4.0, 8.0], [2950.0, float("nan"), 8920.0], [130.0, 150.0, 170.0]),
    ([4.0, 4.0, 4.0], [4940.0, 4940.0, 4940.0], [130.0, 150.0, 170.0]),
    ([2.0, 4.0, 8.0], [8920.0, 4940.0, 2950.0], [130.0, 150.0, 170.0]),
])
def test_resistor_fit_refuses_bad_input(lengths, resistances, sigmas):
    with pytest.raises(MearungError, match="a resistor fit needs"):
        pelgrom.fit_resistor([0.35] * len(lengths), lengths, resistances, sigmas)


# RESISTOR AREA AND SIGMA OF A DRAWN LOAD

FIT = {"a_r_pct_um": 2.9, "b_r_ohm": 110.0, "head_ohm": HEAD_OHM, "per_um_ohm": PER_UM_OHM}


def _length(resistance):
    return (resistance - HEAD_OHM) / PER_UM_OHM


@pytest.mark.parametrize("sigma, resistance", [(0.0068, 30e3), (0.0047, 32e3), (0.01, 5e3), (0.0068, 95e3)])
def test_fewest_strips_that_hold_the_load_share(sigma, resistance):
    strips, area = pelgrom.load_strips(FIT, sigma, resistance, 0.35, _length, "spec.toml")
    assert 0.029 ** 2 / area + 110.0 ** 2 / (strips ** 3 * resistance ** 2) == pytest.approx(sigma ** 2, rel=1e-12)
    assert strips * 0.35 * _length(strips * resistance) >= area
    fewer = strips - 1
    assert fewer == 0 or fewer * 0.35 * _length(fewer * resistance) < pelgrom.body_area(FIT, sigma, resistance, fewer)
    drawn = predict.resistor_sigma({"resistor": FIT}, {"w": 0.35, "l": _length(strips * resistance), "nf": strips})
    assert drawn <= sigma


@pytest.mark.parametrize("share, passes", [(0.499, True), (0.501, False)])
def test_heads_just_either_side_of_their_share(share, passes):
    """A long strip that needs little body area, whose heads then take share of the variance."""
    fit = dict(FIT, a_r_pct_um=0.01)
    resistance = 20e3
    sigma = fit["b_r_ohm"] / resistance / math.sqrt(share)
    if passes:
        assert pelgrom.load_strips(fit, sigma, resistance, 0.35, _length, "spec.toml")[0] == 1
    else:
        with pytest.raises(MearungError, match=r"spec.toml: the resistor heads alone give 0.55.% .* 20 kohm load "
                                               r"of 1 strip, more than 50% of the variance"):
            pelgrom.load_strips(fit, sigma, resistance, 0.35, _length, "spec.toml")


@pytest.mark.parametrize("sigma, resistance", [(0.0, 30e3), (0.0068, 0.0), (-0.01, 30e3)])
def test_load_without_resistance_or_allowance_is_refused(sigma, resistance):
    with pytest.raises(MearungError, match="spec.toml: a load needs"):
        pelgrom.load_strips(FIT, sigma, resistance, 0.35, _length, "spec.toml")


def test_load_that_no_strip_count_holds_is_refused():
    with pytest.raises(MearungError, match="no load of up to 64 strips"):
        pelgrom.load_strips(FIT, 1e-5, 30e3, 0.35, _length, "spec.toml")


def test_drawn_load_sigma_by_strips():
    length = 59.32
    sigma, resistance = pelgrom.strip_sigma(FIT, 0.35, length)
    body = PER_UM_OHM * length
    assert resistance == pytest.approx(HEAD_OHM + body)
    assert sigma == pytest.approx(math.hypot(0.029 * body / math.sqrt(0.35 * length), 110.0))
    one = predict.resistor_sigma({"resistor": FIT}, {"w": 0.35, "l": length, "nf": 1})
    two = predict.resistor_sigma({"resistor": FIT}, {"w": 0.35, "l": length, "nf": 2})
    assert one == pytest.approx(sigma / resistance)
    assert two == pytest.approx(one / math.sqrt(2))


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
    predicted = predict.resistor_sigma(fits, {"w": 0.35, "l": length, "nf": 1}) * 100 / math.sqrt(2.0)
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
    resistor = fits["resistor"]
    assert len(resistor["sizes"]) >= 3 and resistor["law"] == pelgrom.RESISTOR_LAW
    assert resistor["a_r_pct_um"] > 0 and resistor["b_r_ohm"] > 0


@pytest.mark.parametrize("name, message", [("garbled_pelgrom.json", "not valid JSON"),
                                           ("pelgrom_without_resistor.json", "lack the resistor section"),
                                           ("pelgrom_one_area_law.json", "resistor fit lacks b_r_ohm, head_ohm, "
                                                                         "per_um_ohm"),
                                           ("pelgrom_garbled_resistor.json", "resistor b_r_ohm is '113'"),
                                           ("pelgrom_negative_avt.json", "nmos_a_vt_mv_um"),
                                           ("absent_pelgrom.json", "not found")])
def test_bad_fits_file_fails(name, message):
    with pytest.raises(MearungError, match=f"{name}: .*{message}"):
        pelgrom.load_fits(CASES / name)
