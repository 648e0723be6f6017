import math
import re
import sys

import numpy as np
import pytest

from conftest import CASES, KIT
from mearung import ROOT, MearungError, read_json
from mearung.benches import built_netlist, built_record
from mearung.benches.sine import (PHASE_RAD, Sine, and2_codes, bubble_count, count_codes, read_codes, sine_job,
                                  subcircuit_ports)
from mearung.ngspice import NgspiceError, Run, run
from mearung.spectrum import analyse, ideal_codes

sys.path.insert(0, str(ROOT / "studies"))
import comparator_sine  # noqa: E402

CELL = "sine_stand_in"
LOAD_OHM = 18e3                 # the stand-in's load on avdd
VDD = 1.8
RULES = ("count", "and2")
TONE = ideal_codes(8, 3, PHASE_RAD, -0.2)
TONE_SNDR_DB = analyse(TONE, 8, 3, PHASE_RAD).sndr_db
IDEAL_SNDR_DB = 32.20           # ideal 5-bit quantiser, 128 samples at -0.2 dBFS
# The 2 ns lag costs 0.03 dB, and one code 1 LSB off costs the ideal record 0.012 to 0.81 dB (median 0.43).
SNDR_TOLERANCE_DB = 0.04


def stand_in():
    record = dict(read_json(CASES / "sizing_record.json", "sizing record"), cell=CELL)
    netlist = (CASES / "comparator_stand_in.spice").read_text() + (CASES / f"{CELL}.spice").read_text()
    return record, netlist


def stand_in_job(kit, folder, cycles=3, samples=128, **options):
    record, netlist = stand_in()
    return sine_job(record, netlist, kit, "tt", folder, cycles, samples=samples, **options)


def logged(lines, folder):
    job = Run("sine_logged", "* logged\n.end\n", folder)
    job.log = "\n".join(lines) + "\n"
    return job


def good_lines(levels=((1.79, 0.01, 0.02), (1.78, 1.77, 0.03)), cycles=1, phase=0.25):
    lines = [f"comparators = {len(levels[0])}", f"samples = {len(levels)}", f"cycles = {cycles}",
             f"phase = {phase:.10g}", "supply = 1.8",
             "avdd_current        =  1.950000e-03 from=  2.502500e-08 to=  4.502500e-08"]
    for n, row in enumerate(levels):
        lines += [f"q{k}_{n}              =  {value:.6e}" for k, value in enumerate(row, 1)]
    return lines


def tone_levels(codes, comparators=31):
    """q of every comparator for the given codes, comparator k high from code comparators + 1 - k up."""
    return [[1.79 if code >= comparators + 1 - k else 0.01 for k in range(1, comparators + 1)] for code in codes]


def tone_lines(codes=TONE, changes=()):
    levels = tone_levels(codes)
    for sample, k, level in changes:
        levels[sample][k - 1] = level
    return good_lines(levels, cycles=3, phase=PHASE_RAD)


def bits(pattern):
    """Thermometer decisions written from t(1) up."""
    return [int(bit) for bit in pattern]


def thermometer_of(codes, comparators=31):
    return np.array([[1 if j <= code else 0 for j in range(1, comparators + 1)] for code in codes])


# DECK

def test_taps_and_inputs_of_every_comparator_are_the_hand_values(kit, tmp_path):
    lines = stand_in_job(kit, tmp_path).deck.splitlines()
    # pair P on tap 27 at cm - 0.25 + 27 * 0.5 / 32 V, pair N on tap 5 at cm - 0.25 + 5 * 0.5 / 32 V
    assert f"xc5 inp inn t27 t5 clk vbn q5 qb5 cavdd avss {CELL}" in lines
    assert "vt27 t27 cm dc 0.171875" in lines
    assert "vt5 t5 cm dc -0.171875" in lines
    assert "vt16 t16 cm dc 0" in lines
    assert f"xc16 inp inn t16 t16 clk vbn q16 qb16 cavdd avss {CELL}" in lines
    assert sum(line.startswith("xc") for line in lines) == 31
    assert sum(line.startswith("vt") for line in lines) == 31
    for j in range(1, 32):
        assert f"vt{j} t{j} cm dc {-0.25 + j * 0.5 / 32:.8g}" in lines, j
        assert f"xc{j} inp inn t{32 - j} t{j} clk vbn q{j} qb{j} cavdd avss {CELL}" in lines, j

    # 0.25 V times 10^(-0.2/20) a side, 3/128 of 100 MHz, and 0.9375 degrees at the first record edge,
    # 25.025 ns in: 0.9375 - 360 * 2.34375 MHz * 25.025 ns = -20.17734375 degrees at t = 0
    source = re.compile(r"^vin([pn]) in\1 cm sin\(0 (\S+) (\S+) 0 0 (\S+)\)$")
    found = {match.group(1): match.groups()[1:] for match in map(source.match, lines) if match}
    assert float(found["p"][0]) == pytest.approx(0.2443093, abs=1e-7)
    assert float(found["n"][0]) == pytest.approx(-0.2443093, abs=1e-7)
    for side in "pn":
        assert float(found[side][1]) == 2343750
        assert float(found[side][2]) == pytest.approx(-20.17734375, abs=1e-8)


def test_latches_start_as_their_first_decision_sets_them(kit, tmp_path):
    # At the first falling edge, 5.025 ns, the input is 15.635 LSB * sin(-15.9375 degrees) = -4.29 LSB,
    # above the thresholds of comparators 21 to 31, (16 - k) LSB
    lines = stand_in_job(kit, tmp_path).deck.splitlines()
    assert ".ic v(q20)=0 v(qb20)=1.8" in lines
    assert ".ic v(q21)=1.8 v(qb21)=0" in lines
    assert sum(line.startswith(".ic") and "v(qb" in line and line.endswith("=0") for line in lines) == 11


def test_record_reads_and_current_window(kit, tmp_path):
    deck = stand_in_job(kit, tmp_path, cycles=61).deck
    assert "meas tran avdd_current avg i(vmeter) from=2.5025e-08 to=1.305025e-06" in deck
    assert "meas tran q31_0 find v(q31) at=2.7525e-08" in deck
    assert "meas tran q1_127 find v(q1) at=1.297525e-06" in deck
    assert "q1_128" not in deck
    assert "vmeter avdd cavdd 0" in deck


def test_later_read_moves_every_reading_and_names_the_run(kit, tmp_path):
    # 5 ns high, half a 50 ps edge and two warm-up cycles, then 4.5 ns: 29.525 ns, and 127 periods on
    job = stand_in_job(kit, tmp_path, cycles=61, read_delay_s=4.5e-9)
    assert "meas tran q31_0 find v(q31) at=2.9525e-08" in job.deck
    assert "meas tran q1_127 find v(q1) at=1.299525e-06" in job.deck
    assert job.name == f"sine_{CELL}_tt_61of128_read4p5ns"
    assert stand_in_job(kit, tmp_path, cycles=61).name == f"sine_{CELL}_tt_61of128"


@pytest.mark.parametrize("delay, passes", [(4.94e-9, True), (4.96e-9, False), (0.0, False), (-1e-9, False),
                                           ("4.5e-9", False), (True, False)])
def test_read_delay_just_either_side_of_the_low_phase(kit, tmp_path, delay, passes):
    if passes:
        assert "meas tran q31_0 find v(q31) at=2.9965e-08" in stand_in_job(kit, tmp_path, read_delay_s=delay).deck
    else:
        with pytest.raises(MearungError, match="q must be read inside the low phase"):
            stand_in_job(kit, tmp_path, read_delay_s=delay)


@pytest.mark.parametrize("cycles, samples", [(4, 128), (64, 128), (65, 128), (0, 128)])
def test_incoherent_record_is_refused(kit, tmp_path, cycles, samples):
    with pytest.raises(MearungError, match=f"sine bench of {CELL}"):
        stand_in_job(kit, tmp_path, cycles=cycles, samples=samples)


def test_tail_scale_reaches_the_bias_reference(kit, tmp_path):
    record, _ = stand_in()
    job = stand_in_job(kit, tmp_path, tail_scale=0.85)
    assert job.name == f"sine_{CELL}_tt_3of128_tail0p85"
    assert f"ibias avdd vbn {record['bias']['tail_current_a'] * 0.85:.5g}" in job.deck.splitlines()


@pytest.mark.parametrize("options, message", [({"warm_up": -1}, "warm-up"), ({"warm_up": 1.5}, "warm-up"),
                                              ({"phase_rad": float("nan")}, "phase")])
def test_unusable_option_is_refused(kit, tmp_path, options, message):
    with pytest.raises(MearungError, match=message):
        stand_in_job(kit, tmp_path, **options)


def test_comparator_with_other_ports_is_refused(kit, tmp_path):
    record, netlist = stand_in()
    swapped = netlist.replace(f".subckt {CELL} vinp vinn vtop vbot", f".subckt {CELL} vinp vinn vbot vtop")
    with pytest.raises(MearungError, match="ports are vinp vinn vbot vtop"):
        sine_job(record, swapped, kit, "tt", tmp_path, 3)
    with pytest.raises(MearungError, match="holds no subcircuit other_cell"):
        sine_job(record, netlist, kit, "tt", tmp_path, 3, cell="other_cell")


def test_ports_are_read_across_continuation_lines():
    netlist = ".subckt cell vinp vinn vtop\n+ vbot clk vbn q qb avdd avss width=2\nr1 a b 1\n.ends cell\n"
    assert subcircuit_ports(netlist, "cell") == ("vinp", "vinn", "vtop", "vbot", "clk", "vbn", "q", "qb",
                                                 "avdd", "avss")


# READING

def test_codes_count_the_comparators_above_half_the_supply(tmp_path):
    sine = read_codes(logged(good_lines(), tmp_path))
    assert list(sine.codes) == [1, 2]
    assert sine.avdd_current_a == pytest.approx(1.95e-3)
    assert (sine.comparators, sine.cycles, sine.phase_rad, sine.unsettled) == (3, 1, 0.25, 0)


@pytest.mark.parametrize("level, code, unsettled", [(0.91, 2, 1), (0.89, 1, 1), (0.17, 1, 0), (0.19, 1, 1),
                                                    (1.63, 2, 0), (1.61, 2, 1)],
                         ids=["just high", "just low", "settled low", "unsettled low", "settled high",
                              "unsettled high"])
def test_reading_just_either_side_of_each_limit(tmp_path, level, code, unsettled):
    sine = read_codes(logged(good_lines(((1.79, level, 0.02), (1.78, 1.77, 0.03))), tmp_path))
    assert sine.codes[0] == code and sine.unsettled == unsettled


@pytest.mark.parametrize("name", ["comparators", "samples", "cycles", "phase", "supply", "avdd_current",
                                  "q2_0", "q3_1"])
def test_missing_figure_names_the_deck(tmp_path, name):
    lines = [line for line in good_lines() if not re.match(rf"{name}\s", line)]
    with pytest.raises(NgspiceError, match=rf"sine_logged\.sp: no figure '{name}'"):
        read_codes(logged(lines, tmp_path))


@pytest.mark.parametrize("old, new", [("1.770000e+00", "1.77OOOOe+00"), ("1.770000e+00", ""),
                                      ("1.770000e+00", "nan"), ("samples = 2", "samples = 2.5"),
                                      ("comparators = 3", "comparators = 0")])
def test_garbled_figure_fails(tmp_path, old, new):
    lines = [line.replace(old, new) for line in good_lines()]
    with pytest.raises(NgspiceError, match=r"sine_logged\.sp"):
        read_codes(logged(lines, tmp_path))


def test_repeated_figure_fails(tmp_path):
    lines = good_lines()
    with pytest.raises(NgspiceError, match="printed twice"):
        read_codes(logged(lines + lines[-1:], tmp_path))


def test_failed_measure_is_not_read_as_a_code(tmp_path):
    lines = good_lines() + [" meas tran q3_1 find v(q3) at=4.2525e-08 failed!"]
    with pytest.raises(NgspiceError, match="the measure q3_1 failed"):
        read_codes(logged(lines, tmp_path))


@pytest.mark.parametrize("value", ["0.000000e+00", "-1.200000e-03"])
def test_current_into_avdd_fails(tmp_path, value):
    lines = [line.replace("1.950000e-03", value) for line in good_lines()]
    with pytest.raises(NgspiceError, match="not a current from avdd"):
        read_codes(logged(lines, tmp_path))


def test_unrun_job_fails(kit, tmp_path):
    with pytest.raises(NgspiceError, match="no figure 'comparators'"):
        read_codes(stand_in_job(kit, tmp_path))


def test_record_keeps_the_deck_sample_count(tmp_path):
    assert read_codes(logged(good_lines(), tmp_path)).samples == 2
    assert read_codes(logged(tone_lines(), tmp_path)).samples == 8


# UNSETTLED READINGS

@pytest.mark.parametrize("rule", RULES)
@pytest.mark.parametrize("k, level", [(1, 0.19), (31, 1.61)], ids=["low", "high"])
def test_unsettled_reading_gives_no_sndr(tmp_path, rule, k, level):
    sine = read_codes(logged(tone_lines(changes=[(0, k, level)]), tmp_path))
    assert sine.unsettled == 1
    with pytest.raises(MearungError, match=r"sine_logged\.sp: 1 of 248 readings of q are unsettled"):
        sine.spectrum(rule)


@pytest.mark.parametrize("rule", RULES)
@pytest.mark.parametrize("k, level", [(1, 0.17), (31, 1.63)], ids=["low", "high"])
def test_just_settled_reading_gives_the_sndr(tmp_path, rule, k, level):
    sine = read_codes(logged(tone_lines(changes=[(0, k, level)]), tmp_path))
    assert sine.unsettled == 0
    assert sine.spectrum(rule).sndr_db == pytest.approx(TONE_SNDR_DB, abs=1e-9)


def test_every_unsettled_reading_is_counted(tmp_path):
    sine = read_codes(logged(tone_lines(changes=[(0, 1, 0.9), (5, 31, 1.0)]), tmp_path))
    with pytest.raises(MearungError, match="2 of 248 readings of q are unsettled"):
        sine.spectrum("count")


# SAMPLE COUNT

@pytest.mark.parametrize("rule", RULES)
@pytest.mark.parametrize("length, word", [(127, "shorter"), (129, "longer")])
def test_record_of_another_length_than_its_deck_is_refused(rule, length, word):
    codes = np.resize(ideal_codes(128, 3, PHASE_RAD, -0.2), length)
    sine = Sine(thermometer=thermometer_of(codes), samples=128, cycles=3, phase_rad=PHASE_RAD,
                avdd_current_a=1e-3, unsettled=0)
    with pytest.raises(MearungError, match=f"sine record: the code record holds {length} codes, {word} than its "
                                           f"128 samples"):
        sine.spectrum(rule)


@pytest.mark.parametrize("rule", RULES)
def test_record_of_the_deck_length_gives_the_ideal_sndr(rule):
    sine = Sine(thermometer=thermometer_of(ideal_codes(128, 3, PHASE_RAD, -0.2)), samples=128, cycles=3,
                phase_rad=PHASE_RAD, avdd_current_a=1e-3, unsettled=0)
    assert sine.spectrum(rule).sndr_db == pytest.approx(IDEAL_SNDR_DB, abs=0.005)


# BUBBLES AND THE AND2 ENCODER

@pytest.mark.parametrize("pattern, count, and2, bubbles", [
    ("000000", 0, 0, 0), ("111000", 3, 3, 0), ("111111", 6, 6, 0),
    ("111010", 4, 5, 1), ("110001", 3, 6, 1), ("011100", 3, 4, 1), ("110100", 3, 4, 1), ("000100", 1, 4, 1)],
    ids=["all low", "clean run", "all high", "lone 1 just above", "lone 1 at the top", "lone 0 at the bottom",
         "lone 0 below the top", "lone 1 alone"])
def test_codes_and_bubbles_by_hand(pattern, count, and2, bubbles):
    thermometer = [bits(pattern)]
    assert list(count_codes(thermometer)) == [count]
    assert list(and2_codes(thermometer)) == [and2]
    assert bubble_count(thermometer) == bubbles


@pytest.mark.parametrize("patterns, count, and2", [(("111010", "110100"), [4, 3], [5, 4]),
                                                   (("110100", "111010"), [3, 4], [4, 5])],
                         ids=["lone 1 first", "lone 0 first"])
def test_and2_takes_the_top_transition_whether_the_bubble_is_above_or_below(patterns, count, and2):
    thermometer = [bits(pattern) for pattern in patterns]
    assert list(and2_codes(thermometer)) == and2
    assert list(count_codes(thermometer)) == count
    assert bubble_count(thermometer) == 2


def test_thermometer_bit_j_is_comparator_32_less_j(tmp_path):
    sine = read_codes(logged(good_lines(), tmp_path))
    assert sine.thermometer.tolist() == [bits("001"), bits("011")]
    assert (list(sine.codes), list(sine.and2_codes()), sine.bubbles) == ([1, 2], [3, 3], 2)

    clean = read_codes(logged(good_lines(((0.02, 0.01, 1.79), (0.03, 1.77, 1.78))), tmp_path))
    assert (list(clean.codes), list(clean.and2_codes()), clean.bubbles) == ([1, 2], [1, 2], 0)


def test_bubble_in_a_tone_costs_the_and2_record_more(tmp_path):
    # Comparator 1 high alone in sample 2 (code 0) is t(31) above an empty run.
    sine = read_codes(logged(tone_lines(changes=[(2, 1, 1.79)]), tmp_path))
    assert sine.bubbles == 1 and sine.codes[2] == 1 and sine.and2_codes()[2] == 31
    count, and2 = sine.spectrum("count").sndr_db, sine.spectrum("and2").sndr_db
    assert count < TONE_SNDR_DB - 1
    assert and2 < count - 10


@pytest.mark.parametrize("reader", [count_codes, and2_codes, bubble_count], ids=["count", "and2", "bubbles"])
@pytest.mark.parametrize("thermometer", [None, [], [[]], [1, 0, 1], [[1, 2, 0]], [[1, float("nan"), 0]],
                                         [[1, 0.5, 0]], [["1", "0"]], [[1, 0], [1]]],
                         ids=["none", "empty", "no comparators", "one row", "two", "nan", "half", "text",
                              "ragged"])
def test_empty_or_garbled_thermometer_fails(reader, thermometer):
    with pytest.raises(MearungError, match="hand record: .*thermometer"):
        reader(thermometer, source="hand record")


def test_unknown_encoder_rule_fails(tmp_path):
    with pytest.raises(MearungError, match="sine_logged\\.sp: no encoder rule 'and3'"):
        read_codes(logged(tone_lines(), tmp_path)).spectrum("and3")


# STAND-IN WITH A KNOWN ANSWER

def test_stand_in_gives_the_ideal_codes_and_its_load_current(kit, tmp_path):
    sine = read_codes(run(stand_in_job(kit, tmp_path, cycles=61)))
    assert np.array_equal(sine.codes, ideal_codes(128, 61, PHASE_RAD, -0.2))
    assert sine.avdd_current_a == pytest.approx(31 * VDD / LOAD_OHM, rel=1e-4)
    assert sine.unsettled == 0
    assert sine.spectrum().sndr_db == pytest.approx(32.20, abs=0.01)


def test_swapped_inputs_are_caught_by_the_spectrum(kit, tmp_path):
    job = stand_in_job(kit, tmp_path, cycles=3, samples=8)
    job.deck = re.sub(r"(?m)^xc(\d+) inp inn ", r"xc\1 inn inp ", job.deck)
    sine = read_codes(run(job))
    assert np.array_equal(sine.codes, 31 - ideal_codes(8, 3, PHASE_RAD, -0.2))
    with pytest.raises(MearungError, match="sign is swapped"):
        sine.spectrum()


# BUILT COMPARATOR

def test_built_comparator_gives_the_ideal_sndr(kit, tmp_path):
    record = built_record(KIT)
    job = sine_job(record, built_netlist(record, KIT), kit, "tt", tmp_path, 3, max_step_s=200e-12)
    sine = read_codes(run(job))
    assert (sine.samples, sine.unsettled, sine.bubbles) == (128, 0, 0)

    # The preamps lag the input, which moves the codes of an ideal quantiser a little.
    count = sine.spectrum("count")
    delay = -count.phase_error_rad / (2 * math.pi * 3 / 128 * 100e6)
    assert 0.5e-9 < delay < 3e-9
    assert count.sndr_db == pytest.approx(IDEAL_SNDR_DB, abs=SNDR_TOLERANCE_DB)
    assert sine.spectrum("and2").sndr_db == pytest.approx(IDEAL_SNDR_DB, abs=SNDR_TOLERANCE_DB)


def test_sine_record_without_a_job_names_itself():
    sine = Sine(thermometer=np.zeros((8, 31), dtype=int), samples=8, cycles=3, phase_rad=0.0, avdd_current_a=1e-3,
                unsettled=0)
    for rule in RULES:
        with pytest.raises(MearungError, match="sine record: the record holds no fundamental"):
            sine.spectrum(rule)


# STUDY

def study_log(folder, cycles, changes=(), samples=128, name=None):
    levels = tone_levels(ideal_codes(samples, cycles, PHASE_RAD, -0.2))
    for sample, k, level in changes:
        levels[sample][k - 1] = level
    path = folder / f"{name or f'sine_comparator_sky130_tt_{cycles}of128'}.log"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(good_lines(levels, cycles=cycles, phase=PHASE_RAD)) + "\n")
    return path


def study_rows(output):
    lines = output.splitlines()
    header = next(line for line in lines if line.startswith("corner")).split()
    return {int(words[1]): dict(zip(header, words)) for words in map(str.split, lines)
            if len(words) == len(header) and words[0] == "tt"}


@pytest.fixture
def study_folder(tmp_path, monkeypatch):
    monkeypatch.setattr(comparator_sine, "FOLDER", tmp_path)
    monkeypatch.setattr(comparator_sine, "built_record", lambda kit: read_json(CASES / "sizing_record.json", "record"))
    return tmp_path


def test_study_rereads_its_records_from_their_logs(study_folder, capsys):
    for cycles in (3, 61):
        study_log(study_folder / "extracted", cycles)
    assert comparator_sine.main(["tt", "--read-only"]) == 0
    rows = study_rows(capsys.readouterr().out)
    for cycles in (3, 61):
        assert {key: rows[cycles][key] for key in ("sndr_db", "and2_sndr_db", "unsettled", "bubbles", "cpu_s")} == \
            {"sndr_db": "32.20", "and2_sndr_db": "32.20", "unsettled": "0", "bubbles": "0", "cpu_s": "void"}


def test_study_reads_the_folder_it_is_given(study_folder, capsys):
    for cycles in (3, 61):
        study_log(study_folder / "comparator_sky130_study", cycles)
    assert comparator_sine.main(["tt", "--read-only", "--folder", "comparator_sky130_study"]) == 0
    assert set(study_rows(capsys.readouterr().out)) == {3, 61}


def test_study_reads_the_records_of_a_later_read(study_folder, capsys):
    for cycles in (3, 61):
        study_log(study_folder / "extracted", cycles, name=f"sine_comparator_sky130_tt_{cycles}of128_read4p5ns")
    assert comparator_sine.main(["tt", "--read-only", "--read-delay", "4.5e-9"]) == 0
    output = capsys.readouterr().out
    assert "q read 4.5 ns after the falling edge" in output
    assert set(study_rows(output)) == {3, 61}
    assert comparator_sine.main(["tt", "--read-only"]) == 1
    assert "sine_comparator_sky130_tt_3of128.log: sine log not found" in capsys.readouterr().out


def test_study_prints_void_for_an_unsettled_record_and_goes_on(study_folder, capsys):
    study_log(study_folder / "extracted", 3, changes=[(0, 1, 0.9)])
    study_log(study_folder / "extracted", 61, changes=[(0, 1, 1.79)])
    assert comparator_sine.main(["tt", "--read-only"]) == 1
    output = capsys.readouterr().out
    rows = study_rows(output)
    assert (rows[3]["sndr_db"], rows[3]["loss_db"], rows[3]["sfdr_db"], rows[3]["and2_sndr_db"]) == ("void",) * 4
    assert (rows[3]["unsettled"], rows[3]["bubbles"]) == ("1", "0")
    assert "1 of 3968 readings of q are unsettled" in output
    assert rows[61]["bubbles"] == "1" and float(rows[61]["sndr_db"]) > float(rows[61]["and2_sndr_db"])


def test_study_names_a_missing_log_and_goes_on(study_folder, capsys):
    study_log(study_folder / "extracted", 3)
    assert comparator_sine.main(["tt", "--read-only"]) == 1
    output = capsys.readouterr().out
    assert f"{study_folder / 'extracted' / 'sine_comparator_sky130_tt_61of128.log'}: sine log not found" in output
    assert study_rows(output)[3]["sndr_db"] == "32.20"


@pytest.mark.parametrize("fault", ["other record", "ngspice error", "empty"])
def test_study_refuses_a_log_it_cannot_use(study_folder, capsys, fault):
    path = study_folder / "extracted" / "sine_comparator_sky130_tt_3of128.log"
    study_log(study_folder / "extracted", 61)
    if fault == "other record":
        study_log(study_folder / "extracted", 3, samples=8, name=path.stem)
    else:
        path.write_text("Error: no such vector q1\n" if fault == "ngspice error" else "")
    assert comparator_sine.main(["tt", "--read-only"]) == 1
    output = capsys.readouterr().out
    assert str(path.with_suffix("")) in output and "failed" in output
    assert set(study_rows(output)) == {61}


def test_study_runs_the_extracted_comparator_in_its_own_folder(study_folder, monkeypatch):
    record, netlist = stand_in()
    folders = []

    def stop(job, timeout_s):
        folders.append(job.folder)
        raise NgspiceError("stopped")

    monkeypatch.setattr(comparator_sine, "built_record", lambda kit: record)
    monkeypatch.setattr(comparator_sine, "extracted_netlist", lambda cell: netlist)
    monkeypatch.setattr(comparator_sine, "run", stop)
    for values in ((), (record, netlist)):
        with pytest.raises(NgspiceError, match="stopped"):
            comparator_sine.simulate("tt", 3, *values)
    assert folders == [study_folder / "extracted", study_folder / f"{CELL}_study"]


def test_study_folder_without_read_only_is_refused(study_folder, capsys):
    with pytest.raises(SystemExit):
        comparator_sine.main(["tt", "--folder", "extracted"])
    assert "--folder is read with --read-only alone" in capsys.readouterr().err
