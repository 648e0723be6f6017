import json

import pytest

from conftest import KIT
from mearung import ROOT, MearungError
from mearung.benches import bias as bench
from mearung.bias import netlist
from mearung.kits import load_kit
from mearung.ngspice import NgspiceError, Run, run


@pytest.fixture(scope="module")
def records():
    return (json.loads((ROOT / "build" / KIT / f"bias_{KIT}.sizing.json").read_text()),
            json.loads((ROOT / "build" / "single" / f"single_stage_{KIT}.sizing.json").read_text()))


def _job(tmp_path, text):
    job = Run("case", "", tmp_path)
    job.figures = {}
    for line in text.splitlines():
        name, value = line.split("=")
        job.figures[name.strip()] = float(value)
    return job


# DECKS
def test_point_deck_feeds_the_stage_from_the_reference(records, tmp_path):
    bias_record, comparator = records
    deck = bench.point_job(bias_record, comparator, "", load_kit(KIT), "ss_hot", tmp_path).deck
    assert "vref aref 0 1.62" in deck
    assert "xbias iout vbn aref avss bias_sky130" in deck
    assert "viout iout vbn 0" in deck
    assert "xptail_p dtailp vbn avss avss" in deck and "xptail_n dtailn vbn avss avss" in deck
    assert deck.count("xpload_p_") == comparator["devices"]["pload_p"]["nf"]


def test_point_deck_without_a_first_stage_device_is_refused(records, tmp_path):
    bias_record, comparator = records
    broken = json.loads(json.dumps(comparator))
    del broken["devices"]["pref_n"]
    with pytest.raises(MearungError, match="single_stage_sky130: missing key 'devices.pref_n'"):
        bench.point_job(bias_record, broken, "", load_kit(KIT), "tt", tmp_path)


def test_mismatch_deck_holds_each_sample_once(records, tmp_path):
    bias_record, _ = records
    job = bench.mismatch_job(bias_record, "", load_kit(KIT), tmp_path, samples=3)
    assert job.seed == bench.MISMATCH_SEED
    assert "MC_MM_SWITCH=1" in job.deck
    for sample in (1, 2, 3):
        assert job.deck.count(f"xbias{sample} ") == 1 and job.deck.count(f"xtail{sample} ") == 1
    assert "xbias4 " not in job.deck


@pytest.mark.parametrize("samples", [1, 0, True, 2.0])
def test_mismatch_deck_of_too_few_samples_is_refused(records, tmp_path, samples):
    bias_record, _ = records
    with pytest.raises(MearungError, match="needs two samples or more"):
        bench.mismatch_job(bias_record, "", load_kit(KIT), tmp_path, samples=samples)


def test_mismatch_deck_without_the_predicted_drain_is_refused(records, tmp_path):
    bias_record, _ = records
    broken = json.loads(json.dumps(bias_record))
    del broken["predictions"]["corners"]["tt"]["tail_drain_v"]
    with pytest.raises(MearungError, match="predictions.corners.tt.tail_drain_v"):
        bench.mismatch_job(broken, "", load_kit(KIT), tmp_path)


# READING
POINT = "iout = 2.3e-05\ntail = 2.31e-05\nsupply = 3.0e-05\ngm = 2.4e-4\ngmr = 3.4\ntail_drain = 0.53"


def test_point_is_read(tmp_path):
    assert bench.read_point(_job(tmp_path, POINT))["gmr"] == 3.4


@pytest.mark.parametrize("name", bench.POINT_FIGURES)
def test_point_without_a_figure_is_refused(tmp_path, name):
    text = "\n".join(line for line in POINT.splitlines() if not line.startswith(f"{name} "))
    with pytest.raises(NgspiceError, match=f"no usable figure '{name}'"):
        bench.read_point(_job(tmp_path, text))


@pytest.mark.parametrize("value", ["0", "-2.3e-05", "nan"])
def test_point_of_a_dead_reference_is_refused(tmp_path, value):
    with pytest.raises(NgspiceError, match="iout"):
        bench.read_point(_job(tmp_path, POINT.replace("iout = 2.3e-05", f"iout = {value}")))


def test_sigma_over_mean_by_hand():
    assert bench.sigma_over_mean([1.0, 2.0, 3.0]) == pytest.approx(0.5, rel=1e-12)
    assert bench.sigma_over_mean([3.0, 1.0, 2.0]) == pytest.approx(0.5, rel=1e-12)
    assert bench.sigma_over_mean([2e-5, 2e-5]) == 0.0


@pytest.mark.parametrize("values", [[1.0], [], [1.0, 0.0], [1.0, -1.0], [1.0, float("nan")], [1.0, True]])
def test_sigma_over_mean_of_bad_samples_is_refused(values):
    with pytest.raises(MearungError):
        bench.sigma_over_mean(values, "case")


def test_mismatch_is_read_and_its_extra_or_missing_samples_refused(tmp_path):
    text = "\n".join(f"iout{i} = {2e-5 + i * 1e-7}\ntail{i} = {2e-5 - i * 1e-7}" for i in (1, 2, 3))
    found = bench.read_mismatch(_job(tmp_path, text), samples=3)
    assert found["iout"] == pytest.approx([2.01e-5, 2.02e-5, 2.03e-5], abs=1e-12)
    assert found["tail_sigma"] == pytest.approx(1e-7 / 1.98e-5, rel=1e-9)
    with pytest.raises(NgspiceError, match="more samples than the 2 asked for"):
        bench.read_mismatch(_job(tmp_path, text), samples=2)
    with pytest.raises(NgspiceError, match="no usable figure 'iout4'"):
        bench.read_mismatch(_job(tmp_path, text), samples=4)


# SCHEMATIC RUN
def test_schematic_reference_at_tt_gives_its_predicted_current(records, tmp_path):
    bias_record, comparator = records
    kit = load_kit(KIT)
    figures = bench.read_point(run(bench.point_job(bias_record, comparator, netlist(bias_record), kit, "tt",
                                                   tmp_path)))
    predicted = bias_record["predictions"]["corners"]["tt"]
    assert figures["iout"] == pytest.approx(predicted["output_current_a"], rel=0.03)
    assert figures["tail"] == pytest.approx(predicted["tail_current_a"], rel=0.03)
    # the stage's two loads carry both tails, so gm R is gm of one input device times the load
    assert figures["gmr"] == pytest.approx(predicted["first_stage_gm_r"], rel=0.05)
