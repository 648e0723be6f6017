import math

import pytest

from conftest import KIT
from mearung import MearungError
from mearung.benches import built_record, extracted_netlist
from mearung.benches.candidate import bank_power, measure_charge
from mearung.benches.decision import decision_job, run_decisions
from mearung.benches.gain import gain_job, measure_gains, read_gains
from mearung.benches import offset as offset_bench
from mearung.kits import load_kit
from mearung.ngspice import Run, run
from mearung.predict import agreement, clock_to_split, offset_sigma, stage_gains
from mearung.resistor import ResistorTable
from mearung.sizing import Tables, load_mismatch
from mearung.spec import load_spec


@pytest.fixture(scope="module")
def design(char_folder):
    record = built_record(KIT)
    return {"record": record, "netlist": extracted_netlist(record["cell"]), "kit": load_kit(KIT),
            "spec": load_spec(), "tables": Tables(KIT, char_folder), "resistor": ResistorTable.load(KIT, char_folder),
            "mismatch": load_mismatch(KIT, char_folder)}


# PREDICTIONS AGAINST THE EXTRACTED COMPARATOR

@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
def test_gain_prediction(design, tmp_path, corner):
    kit, tolerance = design["kit"], design["spec"].budget["prediction_tolerance"]
    predicted = stage_gains(design["record"], design["tables"], design["resistor"], corner, kit.corner(corner).vdd)
    simulated = measure_gains(design["record"], design["netlist"], kit, corner, tmp_path)
    assert agreement(predicted["A1"], simulated["A1"], tolerance)
    assert agreement(predicted["A"], simulated["A"], tolerance)


def test_clock_to_split_prediction(design, tmp_path):
    """Mean of comparator 16 at +0.5 and -0.5 LSB, which cancels most of its own offset."""
    kit, spec = design["kit"], design["spec"]
    lsb = spec.lsb_v(KIT)
    predicted = clock_to_split(design["record"], design["tables"], design["resistor"], "tt",
                               kit.corner("tt").vdd, 0.5 * lsb)["total"]
    cases = [(16, 0.5), (16, -0.5)]
    rows = run_decisions(decision_job(design["record"], design["netlist"], kit, "tt", cases, tmp_path), cases)
    assert all(row["correct"] for row in rows)
    simulated = sum(row["clock_to_split_s"] for row in rows) / len(rows)
    assert agreement(predicted, simulated, spec.budget["prediction_tolerance"])


def test_offset_prediction(design, tmp_path):
    """200 comparators with mismatch in one transient, each threshold the middle of its rising and falling ones."""
    kit, spec = design["kit"], design["spec"]
    predicted = offset_sigma(design["record"], design["tables"], design["resistor"], design["mismatch"], "tt",
                             kit.corner("tt").vdd, 1.0, spec.lsb_v(KIT) / 16)["total"]
    offsets = offset_bench.measure_offsets(design["record"], design["netlist"], kit, "tt", tmp_path,
                                           count=offset_bench.COUNT)
    simulated = offset_bench.offset_sigma(offsets.thresholds)
    assert agreement(predicted, simulated, spec.budget["offset_prediction_tolerance"])


def test_power_prediction(design, tmp_path):
    """The sizing's power of 31 comparators at ff_cold, the bank's tails at +3 sigma of the shared reference,
    against the extracted comparator.

    The bench draws one comparator's avdd charge over a cycle whose decision changes, its static
    current included, with the ideal reference at the scale the sizing took. The bias reference is
    left out on both sides: the sizing does not count it, as it belongs to the bias generator.
    """
    kit, spec, record = design["kit"], design["spec"], design["record"]
    power = record["power"]["ff_cold"]
    predicted = power["split_w"]["preamp"] + power["split_w"]["latch"]
    drawn = measure_charge(record, design["netlist"], kit, "ff_cold", tmp_path, power["tail_scale"])
    simulated = bank_power(drawn["charge_c"], drawn["vdd"], spec.sample_rate_hz, 0.0)
    assert agreement(predicted, simulated, spec.budget["prediction_tolerance"])


# AGREEMENT

@pytest.mark.parametrize("tolerance, predicted, passes", [
    (0.30, 1.299, True), (0.30, 1.301, False), (0.30, 0.701, True), (0.30, 0.699, False),
    (0.35, 1.349, True), (0.35, 1.351, False), (0.35, 0.651, True), (0.35, 0.649, False),
    (0.30, 2.0, False), (0.30, 0.5, False), (0.35, 2.0, False), (0.35, 0.5, False)])
def test_agreement_just_either_side_of_tolerance(tolerance, predicted, passes):
    if passes:
        assert agreement(predicted, 1.0, tolerance) == pytest.approx(predicted)
    else:
        with pytest.raises(MearungError, match=f"outside {tolerance:.0%}"):
            agreement(predicted, 1.0, tolerance)


@pytest.mark.parametrize("value", [0.0, -1.0, math.nan, math.inf, None, "1.0"])
def test_agreement_refuses_missing_or_garbled_values(value):
    with pytest.raises(MearungError, match="finite number above zero"):
        agreement(value, 1.0, 0.30)
    with pytest.raises(MearungError, match="finite number above zero"):
        agreement(1.0, value, 0.30)


# GAIN BENCH OUTPUT

def _gain_output(tmp_path, **figures):
    job = Run("gain_tt", "", tmp_path)
    job.figures = {"gain_first": 4.6, "gain_total": 13.1, "out1": 1.2, "out2": 1.5, **figures}
    return job


def test_gain_bench_reads_both_stages(tmp_path):
    gains = read_gains(_gain_output(tmp_path))
    assert gains["A2"] == pytest.approx(13.1 / 4.6)


@pytest.mark.parametrize("name", ["gain_first", "gain_total", "out1", "out2"])
def test_gain_bench_missing_figure_fails(tmp_path, name):
    job = _gain_output(tmp_path)
    del job.figures[name]
    with pytest.raises(MearungError, match=f"no figure '{name}'"):
        read_gains(job)


def test_gain_bench_garbled_figure_fails(tmp_path):
    with pytest.raises(MearungError, match="not finite"):
        read_gains(_gain_output(tmp_path, gain_total=math.nan))
    with pytest.raises(MearungError, match="no gain"):
        read_gains(_gain_output(tmp_path, gain_first=0.0))


def test_gain_bench_swapped_inputs_read_negative(design, tmp_path):
    job = gain_job(design["record"], design["netlist"], design["kit"], "tt", tmp_path)
    job.deck = job.deck.replace("xabove inp1 inn1", "xabove inn1 inp1").replace("xbelow inp2 inn2", "xbelow inn2 inp2")
    gains = read_gains(run(job))
    assert gains["A1"] < 0 and gains["A"] < 0
    with pytest.raises(MearungError):
        agreement(4.6, gains["A1"], 0.30)


def test_missing_extracted_netlist_names_the_file(tmp_path):
    with pytest.raises(MearungError, match="comparator_sky130.spice: extracted netlist not found"):
        extracted_netlist("comparator_sky130", tmp_path)


def test_missing_record_names_the_file(tmp_path):
    with pytest.raises(MearungError, match="comparator_sky130.sizing.json: sizing record not found"):
        built_record(KIT, tmp_path)
