import math
import re

import pytest

from conftest import CASES
from mearung import MearungError, read_json
from mearung.benches.kick import BALANCE_LIMIT, balance, kick_job, read_kicks
from mearung.ngspice import NgspiceError, run

CELL = "kick_stand_in"
VDD = 1.8                       # kicks are in fC, so every pytest.approx takes abs=0 instead of its 1e-12


def stand_in_job(kit, folder, ctop=1e-15, cbot=1e-15):
    record = dict(read_json(CASES / "sizing_record.json", "sizing record"), cell=CELL)
    job = kick_job(record, (CASES / f"{CELL}.spice").read_text(), kit, "tt", folder)
    lines = job.deck.splitlines()
    for index, line in enumerate(lines):
        if line.startswith("xc") and line.endswith(f" {CELL}"):
            lines[index] = f"{line} ctop={ctop!r} cbot={cbot!r}"
    job.deck = "\n".join(lines) + "\n"
    return job


def input_job(kit, folder, ctop=1e-15, cinp=1e-15):
    cell = "kick_input_stand_in"
    record = dict(read_json(CASES / "clocked_record.json", "sizing record"), cell=cell)
    job = kick_job(record, (CASES / f"{cell}.spice").read_text(), kit, "tt", folder)
    job.deck = job.deck.replace(f" {cell}\n", f" {cell} ctop={ctop!r} cinp={cinp!r}\n")
    return job


def good_lines():
    lines = []
    for tap in ("top", "bot", "inp"):
        for decision in ("high", "low"):
            lines += [f"{tap}_{decision}_fall_start =  1.000000e-17",
                      f"{tap}_{decision}_fall_max   =  5.000000e-17 at=  2.51e-08",
                      f"{tap}_{decision}_fall_min   =  -6.000000e-16 at=  2.52e-08",
                      f"{tap}_{decision}_rise_start =  -2.000000e-17",
                      f"{tap}_{decision}_rise_max   =  7.000000e-16 at=  3.02e-08",
                      f"{tap}_{decision}_rise_min   =  -3.000000e-17 at=  3.20e-08"]
    return lines


def logged(kit, tmp_path, lines):
    job = stand_in_job(kit, tmp_path)
    job.log = "\n".join(lines) + "\n"
    return job


# DECK

def test_deck_holds_a_high_and_a_low_decision(kit, tmp_path):
    job = stand_in_job(kit, tmp_path)
    lines = job.deck.splitlines()
    assert lines[0].startswith("* ")
    assert sum(line.startswith("xc") for line in lines) == 2
    assert "* high: comparator 16, +1 LSB from its threshold" in lines
    assert "* low: comparator 16, -1 LSB from its threshold" in lines
    assert "MC_MM_SWITCH=0" in job.deck


# STAND-IN WITH A KNOWN ANSWER

def test_stand_in_kicks_its_capacitance_times_the_supply(kit, tmp_path):
    kicks = read_kicks(run(stand_in_job(kit, tmp_path, ctop=1e-15, cbot=2e-15)))
    assert kicks[("top", "fall")] == pytest.approx(-1e-15 * VDD, rel=0.02, abs=0)
    assert kicks[("top", "rise")] == pytest.approx(1e-15 * VDD, rel=0.02, abs=0)
    assert kicks[("bot", "fall")] == pytest.approx(-2e-15 * VDD, rel=0.02, abs=0)
    assert kicks[("bot", "rise")] == pytest.approx(2e-15 * VDD, rel=0.02, abs=0)


def test_stand_in_kicks_its_input_capacitance_times_the_supply(kit, tmp_path):
    kicks = read_kicks(run(input_job(kit, tmp_path, ctop=1e-15, cinp=3e-15)))
    assert kicks[("inp", "fall")] == pytest.approx(-3e-15 * VDD, rel=0.02, abs=0)
    assert kicks[("inp", "rise")] == pytest.approx(3e-15 * VDD, rel=0.02, abs=0)
    assert kicks[("top", "fall")] == pytest.approx(-1e-15 * VDD, rel=0.02, abs=0)
    assert kicks[("bot", "rise")] == pytest.approx(0.0, abs=1e-18)


@pytest.mark.parametrize("ctop, cbot, passes", [(1e-15, 1.24e-15, True), (1e-15, 1.26e-15, False),
                                                (1.26e-15, 1e-15, False)],
                         ids=["just inside", "bot just past", "top just past"])
def test_balance_just_either_side_of_the_limit(kit, tmp_path, ctop, cbot, passes):
    _, ratio = balance(read_kicks(run(stand_in_job(kit, tmp_path, ctop=ctop, cbot=cbot))))
    assert (ratio <= BALANCE_LIMIT) is passes


# BALANCE

@pytest.mark.parametrize("unequal", ["fall", "rise"])
def test_balance_reports_the_worse_edge(unequal):
    kicks = {("top", "fall"): -1e-15, ("bot", "fall"): -1.1e-15, ("top", "rise"): 1e-15, ("bot", "rise"): 1.1e-15}
    kicks[("bot", unequal)] *= 2
    edge, ratio = balance(kicks)
    assert edge == unequal and ratio == pytest.approx(2.2, rel=1e-6, abs=0)


def test_kicks_of_opposite_sign_are_unbalanced():
    kicks = {("top", "fall"): -1e-15, ("bot", "fall"): 1e-15, ("top", "rise"): 1e-15, ("bot", "rise"): 1e-15}
    assert balance(kicks) == ("fall", math.inf)


def test_missing_edge_fails():
    with pytest.raises(MearungError, match="no kick into vbot at the rise edge"):
        balance({("top", "fall"): 1e-15, ("bot", "fall"): 1e-15, ("top", "rise"): 1e-15})


# OUTPUT READING

def test_good_output_reads_the_larger_excursion(kit, tmp_path):
    kicks = read_kicks(logged(kit, tmp_path, good_lines()))
    assert kicks[("top", "fall")] == pytest.approx(-6.1e-16, rel=1e-6, abs=0)
    assert kicks[("bot", "rise")] == pytest.approx(7.2e-16, rel=1e-6, abs=0)
    assert kicks[("inp", "fall")] == pytest.approx(-6.1e-16, rel=1e-6, abs=0)


def test_input_kick_is_read_from_its_own_figures(kit, tmp_path):
    lines = [line.replace("7.000000e-16", "9.000000e-16") if line.startswith("inp_") else line
             for line in good_lines()]
    kicks = read_kicks(logged(kit, tmp_path, lines))
    assert kicks[("inp", "rise")] == pytest.approx(9.2e-16, rel=1e-6, abs=0)
    assert kicks[("top", "rise")] == pytest.approx(7.2e-16, rel=1e-6, abs=0)


@pytest.mark.parametrize("name", ["top_high_fall_start", "bot_low_rise_max", "bot_high_fall_min", "inp_low_fall_start",
                                  "inp_high_rise_max"])
def test_missing_figure_fails(kit, tmp_path, name):
    lines = [line for line in good_lines() if not re.match(rf"{name}\s", line)]
    with pytest.raises(NgspiceError, match=f"kick_kick_stand_in_tt.sp: no figure '{name}'"):
        read_kicks(logged(kit, tmp_path, lines))


@pytest.mark.parametrize("old, new", [("7.000000e-16", "7.OOOOOOe-16"), ("7.000000e-16", ""),
                                      ("7.000000e-16", "nan")])
def test_garbled_figure_fails(kit, tmp_path, old, new):
    lines = [line.replace(old, new) for line in good_lines()]
    with pytest.raises(NgspiceError, match="kick_kick_stand_in_tt.sp"):
        read_kicks(logged(kit, tmp_path, lines))


def test_repeated_figure_fails(kit, tmp_path):
    lines = good_lines()
    with pytest.raises(NgspiceError, match="printed twice"):
        read_kicks(logged(kit, tmp_path, lines + lines[:1]))


def test_start_outside_its_extremes_fails(kit, tmp_path):
    lines = [line.replace("-2.000000e-17", "-9.000000e-17") for line in good_lines()]
    with pytest.raises(NgspiceError, match="outside its own extremes"):
        read_kicks(logged(kit, tmp_path, lines))


def test_failed_measure_is_not_read_as_zero(kit, tmp_path):
    lines = good_lines() + [" meas tran bot_low_rise_max max qbot2 from=3e-08 to=3.5e-08 failed!"]
    with pytest.raises(NgspiceError, match="the measure bot_low_rise_max failed"):
        read_kicks(logged(kit, tmp_path, lines))


def test_unrun_job_fails(kit, tmp_path):
    with pytest.raises(NgspiceError, match="no figure 'top_high_fall_start'"):
        read_kicks(stand_in_job(kit, tmp_path))
