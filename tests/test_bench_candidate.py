import re

import pytest

from conftest import CASES, KIT
from mearung import MearungError, read_json
from mearung.benches import built_netlist, built_record
from mearung.benches.candidate import (bank_job, bank_power, charge_job, measure_bank, measure_charge,
                                       measure_offset_sigma, measure_outputs, output_job, read_bank, read_charge,
                                       read_outputs, reference_current)
from mearung.bias import netlist as bias_netlist
from mearung.benches.decision import decision_job, run_decisions
from mearung.ngspice import NgspiceError, Run, run
from mearung.parasitics import present_estimate

VDD = 1.8                       # charges are in fC, so every pytest.approx takes abs=0 instead of its 1e-12
PERIOD_S = 10e-9
DELAY_S = 300e-12               # the output stand-in's delay after the falling clock edge
DECIDER = (CASES / "comparator_stand_in.spice").read_text()


def clocked(cell):
    return dict(read_json(CASES / "clocked_record.json", "sizing record"), cell=cell)


def charge_stand_in(kit, folder, **parameters):
    netlist = DECIDER + (CASES / "charge_stand_in.spice").read_text()
    job = charge_job(clocked("charge_stand_in"), netlist, kit, "tt", folder)
    words = " ".join(f"{name}={value!r}" for name, value in parameters.items())
    job.deck = job.deck.replace(" charge_stand_in\n", f" charge_stand_in {words}\n")
    return job


def output_stand_in(kit, folder, cases, cell="output_stand_in"):
    return output_job(clocked(cell), (CASES / "output_stand_in.spice").read_text(), kit, "tt", folder, cases)


def logged(job, lines):
    job.log = "\n".join(lines) + "\n"
    return job


def charge_lines():
    return ["supply              =  1.800000e+00", "charge              =  7.200000e-13 from=  2.0e-08 to=  4.0e-08",
            "reset_current       =  1.800000e-05 from=  2.4e-08 to=  2.5e-08",
            "q_1 = 1.0e-03", "qb_1 = 1.799e+00", "q_2 = 1.799e+00", "qb_2 = 1.0e-03",
            "q_3 = 2.0e-03", "qb_3 = 1.798e+00"]


# CHARGE PER CYCLE, STAND-IN WITH A KNOWN ANSWER

def test_stand_in_draws_its_capacitor_and_resistor_charge(kit, tmp_path):
    """cdump * vdd each cycle and vdd / rstatic over one period: 180 fC and 180 fC."""
    drawn = read_charge(run(charge_stand_in(kit, tmp_path, cdump=100e-15, rstatic=100e3)))
    assert drawn["charge_c"] == pytest.approx(100e-15 * VDD + VDD / 100e3 * PERIOD_S, rel=0.01, abs=0)
    assert drawn["static_current_a"] == pytest.approx(VDD / 100e3, rel=0.01, abs=0)


def test_doubled_capacitor_adds_its_own_charge(kit, tmp_path):
    small = read_charge(run(charge_stand_in(kit, tmp_path / "small", cdump=100e-15)))
    large = read_charge(run(charge_stand_in(kit, tmp_path / "large", cdump=200e-15)))
    assert large["charge_c"] - small["charge_c"] == pytest.approx(100e-15 * VDD, rel=0.01, abs=0)


def test_decision_that_never_changes_fails(kit, tmp_path):
    job = run(charge_stand_in(kit, tmp_path, threshold=1.0))
    with pytest.raises(NgspiceError, match="decision 2 is low, not high, so the decision does not change"):
        read_charge(job)


def test_deck_holds_one_comparator_with_its_own_sense_source(kit, tmp_path):
    lines = charge_stand_in(kit, tmp_path).deck.splitlines()
    assert "vsense avdd avddc 0" in lines
    assert [line for line in lines if line.startswith("xc ")] == [
        "xc inp inn top bot clk vbn q qb avddc avss charge_stand_in "]
    assert "vvbn vbn avss 0" in lines


# CHARGE OUTPUT READING

def test_good_charge_output_reads_half_the_window(kit, tmp_path):
    drawn = read_charge(logged(charge_stand_in(kit, tmp_path), charge_lines()))
    assert drawn["charge_c"] == pytest.approx(3.6e-13, rel=1e-6, abs=0)
    assert drawn["static_current_a"] == pytest.approx(1.8e-5, rel=1e-6, abs=0)
    assert drawn["vdd"] == 1.8


@pytest.mark.parametrize("name", ["supply", "charge", "reset_current", "q_1", "qb_3"])
def test_missing_charge_figure_fails(kit, tmp_path, name):
    lines = [line for line in charge_lines() if not re.match(rf"{name}\s", line)]
    with pytest.raises(NgspiceError, match=f"charge_charge_stand_in_tt.sp: no figure '{name}'"):
        read_charge(logged(charge_stand_in(kit, tmp_path), lines))


@pytest.mark.parametrize("old, new, message", [
    ("7.200000e-13", "7.2OOOOOe-13", "garbled figure"), ("7.200000e-13", "nan", "not finite"),
    ("7.200000e-13", "-7.200000e-13", "not drawn from avdd"), ("q_2 = 1.799e+00", "q_2 = 0.9", "not settled")])
def test_garbled_charge_figure_fails(kit, tmp_path, old, new, message):
    lines = [line.replace(old, new) for line in charge_lines()]
    with pytest.raises(NgspiceError, match=message):
        read_charge(logged(charge_stand_in(kit, tmp_path), lines))


def test_failed_charge_measure_is_not_read_as_zero(kit, tmp_path):
    lines = charge_lines() + [" meas tran charge integ i(vsense) from=2e-08 to=4e-08 failed!"]
    with pytest.raises(NgspiceError, match="the measure charge failed"):
        read_charge(logged(charge_stand_in(kit, tmp_path), lines))


# POWER ARITHMETIC

def test_bank_power_by_hand():
    """31 * 1 pC * 1.98 V * 100 MHz = 6.138 mW, and 29.7 uA * 1.98 V = 58.806 uW."""
    assert bank_power(1e-12, 1.98, 100e6, 29.7e-6) == pytest.approx(6.138e-3 + 58.806e-6, rel=1e-9, abs=0)
    assert bank_power(1e-12, 1.98, 100e6, 0.0) == pytest.approx(6.138e-3, rel=1e-9, abs=0)
    assert bank_power(1e-12, 1.98, 100e6, 0.0, comparators=1) == pytest.approx(6.138e-3 / 31, rel=1e-9, abs=0)


def test_reference_current_by_hand():
    record = read_json(CASES / "sizing_record.json", "sizing record")
    assert reference_current(record, 1.15) == pytest.approx(record["bias"]["tail_current_a"] * 1.15, rel=1e-6, abs=0)
    assert reference_current(clocked("charge_stand_in"), 1.15) == 0.0


@pytest.mark.parametrize("arguments", [(-1e-12, 1.98, 1e8, 0.0), (float("nan"), 1.98, 1e8, 0.0),
                                       (1e-12, None, 1e8, 0.0), (1e-12, 1.98, "1e8", 0.0),
                                       (1e-12, 1.98, 1e8, float("inf")), (1e-12, 1.98, 1e8, 0.0, 0)])
def test_bank_power_refuses_garbled_values(arguments):
    with pytest.raises(MearungError):
        bank_power(*arguments)


# BANK ON THE BIAS GENERATOR

def bank_parts(cell):
    """The case record renamed to cell, and the bias generator record sized for it, with its netlist."""
    record = dict(read_json(CASES / "sizing_record.json", "sizing record"), cell=cell)
    generator = read_json(CASES / "bias_sizing_record.json", "bias generator record")
    generator["bias"]["comparator"] = cell
    return record, generator, bias_netlist(generator)


STUB = ".subckt comparator_sky130 vinp vinn vtop vbot clk vbn q qb avdd avss\n.ends comparator_sky130\n"


def test_bank_deck_puts_every_comparator_on_one_bias_generator(kit, tmp_path):
    record, generator, bias_text = bank_parts("comparator_sky130")
    lines = bank_job(record, STUB, generator, bias_text, kit, "ff_cold", tmp_path).deck.splitlines()
    comparators = [line for line in lines if re.match(r"xc\d+ ", line)]
    assert comparators == [f"xc{k} inp{k} inn{k} t{32 - k} t{k} clk vbn q{k} qb{k} cavdd avss comparator_sky130"
                           for k in range(1, 32)]
    assert [line for line in lines if line.startswith("xbias")] == ["xbias iout vbn bavdd avss bias_sky130"]
    for line in ("viout iout vbn 0", "vbsense avdd bavdd 0", "vsense avdd cavdd 0", "vavdd avdd 0 1.98"):
        assert line in lines
    assert ".subckt bias_sky130 iout vbn avdd avss" in lines
    assert not [line for line in lines if line.startswith(("ibias", "vvbn"))]

    # Comparator 1 against taps 31 and 1 at 16 and 14 LSB of 31.25 mV, half of it on each input
    assert "vinp1 inp1 cm pulse(0.25 0.21875 1e-08 5e-11 5e-11 9.95e-09 2e-08)" in lines
    assert "vt31 t31 cm dc 0.234375" in lines and "vt1 t1 cm dc -0.234375" in lines
    assert len([line for line in lines if line.startswith("vt")]) == 31
    assert len([line for line in lines if line.startswith(("meas tran q", "meas tran qb"))]) == 31 * 3 * 2
    assert "meas tran bias_charge integ i(vbsense) from=2e-08 to=4e-08" in lines


def test_bank_deck_refuses_a_generator_of_another_cell_or_a_missing_subcircuit(kit, tmp_path):
    record, generator, bias_text = bank_parts("comparator_sky130")
    generator["bias"]["comparator"] = "single_stage_sky130"
    with pytest.raises(MearungError, match="bias_sky130 was sized for single_stage_sky130, not for comparator_sky130"):
        bank_job(record, STUB, generator, bias_text, kit, "tt", tmp_path)
    record, generator, bias_text = bank_parts("comparator_sky130")
    with pytest.raises(MearungError, match="the comparator netlist holds no subcircuit comparator_sky130"):
        bank_job(record, STUB.replace("comparator_sky130", "other"), generator, bias_text, kit, "tt", tmp_path)
    with pytest.raises(MearungError, match="the bias netlist holds no subcircuit bias_sky130"):
        bank_job(record, STUB, generator, "", kit, "tt", tmp_path)
    for count in (0, 32, True):
        with pytest.raises(MearungError, match="comparator count must lie between 1 and 31"):
            bank_job(record, STUB, generator, bias_text, kit, "tt", tmp_path, comparators=count)


def bank_lines(**changed):
    """A bank log of 31 comparators, each low, high and low, 360 fC a cycle each and 25 uA in the generator."""
    figures = {"supply": 1.8, "vbn": 0.77, "charge": 2 * 31 * 360e-15, "bias_charge": 2 * 10e-9 * 25e-6,
               "iout": 20e-6, "reset_current": 31 * 18e-6}
    for k in range(1, 32):
        for index, high in ((1, False), (2, True), (3, False)):
            figures[f"q{k}_{index}"], figures[f"qb{k}_{index}"] = (1.799, 0.001) if high else (0.001, 1.799)
    figures.update(changed)
    return [f"{name} = {value!r}" for name, value in figures.items() if value is not None]


def test_good_bank_output_reads_by_hand(tmp_path):
    # 31 * 360 fC * 1.8 V * 100 MHz = 2.0088 mW, of which 31 * 18 uA * 1.8 V = 1.0044 mW static, and 45 uW
    found = read_bank(logged(Run("bank", "", tmp_path), bank_lines()), sample_rate_hz=100e6)
    assert found["charge_c"] == pytest.approx(31 * 360e-15, rel=1e-9, abs=0)
    assert found["comparators_w"] == pytest.approx(2.0088e-3, rel=1e-9, abs=0)
    assert found["first_stage_w"] == pytest.approx(1.0044e-3, rel=1e-9, abs=0)
    assert found["latch_w"] == pytest.approx(1.0044e-3, rel=1e-9, abs=0)
    assert found["bias_current_a"] == pytest.approx(25e-6, rel=1e-9, abs=0)
    assert found["power_w"] == pytest.approx(2.0088e-3 + 45e-6, rel=1e-9, abs=0)


@pytest.mark.parametrize("changed, message", [
    ({"q17_2": 0.001, "qb17_2": 1.799}, "comparator 17, decision 2: .* not high"),
    ({"q31_3": 0.9}, "comparator 31, decision 3: q = 0.9 V"),
    ({"bias_charge": None}, "no figure 'bias_charge'"),
    ({"q5_1": None}, "no figure 'q5_1'"),
    ({"iout": 0.0}, "the bias generator's output current of 0 is not above zero"),
    ({"bias_charge": -1e-13}, "the bias generator's avdd charge of -1e-13 is not above zero"),
    ({"reset_current": 31 * 40e-6}, "static current of 0.00124 A draws more than the comparators' whole charge"),
    ({"supply": "nan"}, "figure 'supply' is not finite"),
])
def test_wrong_missing_or_garbled_bank_output_fails(tmp_path, changed, message):
    lines = bank_lines(**{name: value for name, value in changed.items() if value != "nan"})
    if changed.get("supply") == "nan":
        lines = [line if not line.startswith("supply") else "supply = nan" for line in lines]
    with pytest.raises(NgspiceError, match=message):
        read_bank(logged(Run("bank", "", tmp_path), lines), sample_rate_hz=100e6)


def test_failed_bank_measure_is_not_read_as_zero(tmp_path):
    lines = bank_lines() + [" meas tran bias_charge integ i(vbsense) from=2e-08 to=4e-08 failed!"]
    with pytest.raises(NgspiceError, match="the measure bias_charge failed"):
        read_bank(logged(Run("bank", "", tmp_path), lines), sample_rate_hz=100e6)


def test_bank_of_stand_ins_on_the_bias_generator(kit, tmp_path):
    """Each stand-in draws cdump * vdd and vdd / rstatic over a period, 180 fC and 180 fC a cycle at tt."""
    record, generator, bias_text = bank_parts("charge_stand_in")
    netlist = DECIDER + (CASES / "charge_stand_in.spice").read_text()
    found = measure_bank(record, netlist, generator, bias_text, kit, "tt", tmp_path)
    assert found["charge_c"] == pytest.approx(31 * (100e-15 * VDD + VDD / 100e3 * PERIOD_S), rel=0.01, abs=0)
    assert found["static_current_a"] == pytest.approx(31 * VDD / 100e3, rel=0.01, abs=0)

    # The generator's own avdd current and output against its record's prediction at tt, within its 1.2 %
    predicted = generator["predictions"]["corners"]["tt"]
    assert found["bias_current_a"] == pytest.approx(predicted["supply_current_a"], rel=0.03, abs=0)
    assert found["iout_a"] == pytest.approx(predicted["output_current_a"], rel=0.03, abs=0)


# CLOCK TO OUTPUT, STAND-IN WITH A KNOWN ANSWER

def test_stand_in_gives_its_delay_for_both_decisions(kit, tmp_path):
    cases = [(16, 1 / 16), (16, -1 / 16), (31, 0.5)]
    rows = measure_outputs(clocked("output_stand_in"), (CASES / "output_stand_in.spice").read_text(), kit, "tt",
                           tmp_path, cases)
    assert [row["clock_to_output_s"] for row in rows] == [pytest.approx(DELAY_S, abs=2e-12)] * 3


def test_swapped_clock_edge_fails(kit, tmp_path):
    job = output_stand_in(kit, tmp_path, [(16, 1 / 16)])
    job.deck = job.deck.replace("fall=1 targ", "rise=1 targ")
    with pytest.raises(NgspiceError, match="not after the falling clock edge"):
        read_outputs(run(job), [(16, 1 / 16)])


def test_wrong_decision_names_the_case(kit, tmp_path):
    cases = [(16, 1 / 16), (16, -1 / 16)]
    job = output_stand_in(kit, tmp_path, cases)
    job.deck = job.deck.replace(" output_stand_in\n", " output_stand_in invert=1\n")
    with pytest.raises(NgspiceError, match=r"output_output_stand_in_tt\.sp: comparator 16, \+0\.0625 LSB: decided low"):
        read_outputs(run(job), cases)


def test_output_that_never_crosses_names_the_case(kit, tmp_path):
    cases = [(16, 1 / 16), (16, -1 / 16)]
    with pytest.raises(NgspiceError, match=r"output_output_stuck_tt\.sp: comparator 16, \+0\.0625 LSB: q never"):
        measure_outputs(clocked("output_stuck"), (CASES / "output_stand_in.spice").read_text(), kit, "tt",
                        tmp_path, cases)


# CLOCK TO OUTPUT READING

def output_lines():
    return ["supply = 1.62", "output_1 = 4.1e-10 targ= 1.04e-08 trig= 1.0e-08", "q_1 = 1.61", "qb_1 = 0.01",
            "output_2 = 5.3e-10 targ= 1.05e-08 trig= 1.0e-08", "q_2 = 0.01", "qb_2 = 1.61"]


def test_good_output_reads(kit, tmp_path):
    cases = [(16, 1 / 16), (16, -1 / 16)]
    rows = read_outputs(logged(output_stand_in(kit, tmp_path, cases), output_lines()), cases)
    assert [row["clock_to_output_s"] for row in rows] == [4.1e-10, 5.3e-10]


@pytest.mark.parametrize("name", ["supply", "output_2", "q_1", "qb_2"])
def test_missing_output_figure_fails(kit, tmp_path, name):
    cases = [(16, 1 / 16), (16, -1 / 16)]
    lines = [line for line in output_lines() if not re.match(rf"{name}\s", line)]
    with pytest.raises(NgspiceError, match=f"no figure '{name}'"):
        read_outputs(logged(output_stand_in(kit, tmp_path, cases), lines), cases)


def test_settled_wrong_decision_fails(kit, tmp_path):
    cases = [(16, 1 / 16), (16, -1 / 16)]
    lines = [line.replace("q_2 = 0.01", "q_2 = 1.61").replace("qb_2 = 1.61", "qb_2 = 0.01") for line in output_lines()]
    with pytest.raises(NgspiceError, match=r"comparator 16, -0\.0625 LSB: decided high"):
        read_outputs(logged(output_stand_in(kit, tmp_path, cases), lines), cases)


def test_cases_that_do_not_match_the_deck_fail(kit, tmp_path):
    job = logged(output_stand_in(kit, tmp_path, [(16, 1 / 16), (16, -1 / 16)]), output_lines())
    with pytest.raises(MearungError, match="holds 2 comparator instances, 1 cases given"):
        read_outputs(job, [(16, 1 / 16)])


# PRESENT COMPARATOR, SCHEMATIC PLUS ESTIMATE

@pytest.fixture(scope="module")
def present(kit):
    record = built_record(KIT)
    return record, present_estimate(built_netlist(record, KIT), record["cell"], kit.wiring)


def test_present_static_current_is_its_three_tails(kit, tmp_path, present):
    """The reset phase draws the preamp's tail currents alone: two first-stage tails and the second's."""
    record, netlist = present
    drawn = measure_charge(record, netlist, kit, "tt", tmp_path)
    tails = 2 * record["bias"]["tail_current_a"] + record["bias"]["second_tail_current_a"]
    assert drawn["static_current_a"] == pytest.approx(tails, rel=0.05, abs=0)
    assert drawn["charge_c"] > tails * PERIOD_S


def test_present_output_follows_the_latch_split(kit, tmp_path, present):
    """q changes after lop and lon have split, within two gate delays of the set-reset latch.

    A high decision sets q through one gate as lon falls, a low one through qb and then q.
    """
    record, netlist = present
    cases = [(16, 1 / 16), (16, -1 / 16)]
    outputs = measure_outputs(record, netlist, kit, "tt", tmp_path, cases)
    splits = run_decisions(decision_job(record, netlist, kit, "tt", cases, tmp_path), cases)
    for output, split in zip(outputs, splits):
        assert 0 < output["clock_to_output_s"] - split["clock_to_split_s"] < 300e-12


# OFFSET OF A CELL WITHOUT BIAS CURRENT

def test_offset_sigma_of_stand_ins_without_bias_current(kit, tmp_path):
    sigma, offsets = measure_offset_sigma(clocked("comparator_stand_in"), DECIDER, kit, "tt", tmp_path, count=3)
    assert sigma == pytest.approx(0.0, abs=1e-4)
    assert len(offsets.thresholds) == 3
    assert "vvbn vbn avss 0" in offsets.job.deck
