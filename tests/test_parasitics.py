import math

import pytest

from conftest import CASES, KIT
from mearung import MearungError, read_json
from mearung.benches import built_netlist, built_record, extracted_netlist
from mearung.benches.candidate import charge_job, measure_charge, read_charge
from mearung.benches.decision import decision_job, run_decisions
from mearung.benches.kick import EDGES, measure_kicks
from mearung.latch_timing import extracted_wiring
from mearung.ngspice import run
from mearung.parasitics import (FACTOR, PRESENT_NODES, PRESENT_TWINS, Capacitor, estimate, fit_factor,
                                present_estimate, with_estimate)

FEMTO = 1e-15                   # pytest.approx takes abs=0 below, as its default of 1e-12 would pass any fF
TABLE = {"o1p": 20 * FEMTO, "o1p_o1n": 5 * FEMTO, "clkb": 10 * FEMTO, "lf": 0.0}
NODES = {"dip": "o1p", "din": "o1p", "clkb": "clkb"}
TWINS = {("dip", "din"): "o1p_o1n"}
SPLIT_CASES = [(16, 1 / 16), (16, -1 / 16), (16, 0.5), (16, -0.5)]
CELL = """* two nodes and a clock
.subckt pair a b clk avss
r1 dip a 1k
r2 din b 1k
r3 clkb clk 1k
.ends pair
"""


def farads(capacitors):
    return {capacitor.name: capacitor.farads for capacitor in capacitors}


# CAPACITORS FROM A TABLE AND A FACTOR

def test_estimate_by_hand():
    """At 1.5: the coupling 1.5 * 5 fF, each side 1.5 * (20 - 5) fF to avss, clkb 1.5 * 10 fF."""
    capacitors = estimate(NODES, TWINS, TABLE, 1.5)
    expected = {"cwire_dip_din": 7.5, "cwire_dip": 22.5, "cwire_din": 22.5, "cwire_clkb": 15}
    assert farads(capacitors) == {name: pytest.approx(value * FEMTO, rel=1e-6, abs=0)
                                  for name, value in expected.items()}
    ends = {capacitor.name: (capacitor.first, capacitor.second) for capacitor in capacitors}
    assert ends["cwire_dip_din"] == ("dip", "din") and ends["cwire_clkb"] == ("clkb", "avss")


def test_node_without_a_twin_keeps_its_whole_capacitance():
    assert farads(estimate({"dip": "o1p"}, {}, TABLE, 1.0)) == {"cwire_dip": pytest.approx(20 * FEMTO, rel=1e-6, abs=0)}


def test_factor_zero_gives_empty_capacitors():
    assert all(capacitor.farads == 0 for capacitor in estimate(NODES, TWINS, TABLE, 0.0))


@pytest.mark.parametrize("nodes, twins, message", [
    ({"dip": "o2p"}, {}, r"\[wiring\] has no key 'o2p' \(node dip\)"),
    (NODES, {("dip", "din"): "o2p_o2n"}, r"\[wiring\] has no key 'o2p_o2n' \(twins dip and din\)"),
    ({"dip": "o1p"}, TWINS, "twin node 'din' of dip and din has no key in the node map"),
    (NODES, {("dip", "din"): "o1p_o1n", ("din", "clkb"): "lf"}, "node 'din' is in more than one twin pair"),
    (NODES, {("dip", "dip"): "o1p_o1n"}, "must name two different nodes"),
    ({"avss": "clkb"}, {}, "ground node 'avss'"),
], ids=["node key", "twin key", "twin not mapped", "two pairs", "same node", "ground"])
def test_bad_node_map_fails_naming_it(nodes, twins, message):
    with pytest.raises(MearungError, match=message):
        estimate(nodes, twins, TABLE, 1.0)


@pytest.mark.parametrize("value", ["20", -1e-15, math.nan, None, True])
def test_garbled_table_value_names_the_key(value):
    with pytest.raises(MearungError, match=r"\[wiring\] o1p: not a capacitance"):
        estimate(NODES, TWINS, dict(TABLE, o1p=value), 1.0)


def test_coupling_above_its_node_fails():
    with pytest.raises(MearungError, match="o1p of node dip, 4 fF, is less than its coupling to its twin, 5 fF"):
        estimate(NODES, TWINS, dict(TABLE, o1p=4 * FEMTO), 1.0)


@pytest.mark.parametrize("factor", [-0.1, math.nan, math.inf, "1.2", None])
def test_garbled_factor_fails(factor):
    with pytest.raises(MearungError, match="wiring factor"):
        estimate(NODES, TWINS, TABLE, factor)


# STUDY NETLIST

def test_estimate_goes_inside_its_own_subcircuit():
    other = ".subckt other dip avss\nr1 dip avss 1k\n.ends other\n"
    text = with_estimate(CELL + other, "pair", estimate(NODES, TWINS, TABLE, 1.0))
    lines = text.splitlines()
    assert lines.index("cwire_dip_din dip din 5e-15") < lines.index(".ends pair")
    assert lines.index(".ends pair") < lines.index(".subckt other dip avss")
    assert text.count("cwire_") == 4
    assert text.replace("* WIRING ESTIMATE\n", "").replace("cwire_dip_din dip din 5e-15\n", "") \
        .replace("cwire_dip dip avss 1.5e-14\n", "").replace("cwire_din din avss 1.5e-14\n", "") \
        .replace("cwire_clkb clkb avss 1e-14\n", "") == CELL + other


def test_node_missing_from_the_cell_is_named():
    with pytest.raises(MearungError, match="node 'lop' of the wiring estimate is not in subcircuit pair"):
        with_estimate(CELL, "pair", [Capacitor("cwire_lop", "lop", "avss", 1e-15)])


def test_missing_cell_and_second_estimate_fail():
    capacitors = estimate(NODES, TWINS, TABLE, 1.0)
    with pytest.raises(MearungError, match="holds no subcircuit nokit_pair"):
        with_estimate(CELL, "nokit_pair", capacitors)
    with pytest.raises(MearungError, match="already holds a wiring estimate"):
        with_estimate(with_estimate(CELL, "pair", capacitors), "pair", capacitors)


def test_present_estimate_reads_back_as_the_table_times_the_factor(kit):
    """The extraction reader of the latch timing finds every [wiring] key again, scaled."""
    record = built_record(KIT)
    text = present_estimate(built_netlist(record, KIT), record["cell"], kit.wiring, 1.3)
    found = extracted_wiring(text, record["cell"])
    assert set(found) == set(kit.wiring) == set(PRESENT_NODES.values()) | set(PRESENT_TWINS.values())
    for key, value in kit.wiring.items():
        assert found[key] == pytest.approx(1.3 * value, rel=1e-4, abs=1e-20), key


def test_estimate_capacitor_draws_its_charge_in_simulation(kit, tmp_path):
    """cdump's node with 50 fF of estimate at 2: 100 fF more, filled from avdd every cycle."""
    record = dict(read_json(CASES / "clocked_record.json", "sizing record"))
    plain = (CASES / "comparator_stand_in.spice").read_text() + (CASES / "charge_stand_in.spice").read_text()
    loaded = with_estimate(plain, "charge_stand_in", estimate({"dump": "clkb"}, {}, {"clkb": 50 * FEMTO}, 2.0))
    base = read_charge(run(charge_job(record, plain, kit, "tt", tmp_path / "plain")))
    more = read_charge(run(charge_job(record, loaded, kit, "tt", tmp_path / "loaded")))
    assert more["charge_c"] - base["charge_c"] == pytest.approx(100 * FEMTO * 1.8, rel=0.01, abs=0)


# CALIBRATION HELD AGAINST THE EXTRACTED COMPARATOR AT TT

@pytest.fixture(scope="module")
def present(kit):
    record = built_record(KIT)
    return {"record": record, "extracted": extracted_netlist(record["cell"]),
            "estimate": present_estimate(built_netlist(record, KIT), record["cell"], kit.wiring, FACTOR)}


def _splits(present, kit, folder, netlist):
    rows = run_decisions(decision_job(present["record"], present[netlist], kit, "tt", SPLIT_CASES, folder),
                         SPLIT_CASES)
    assert all(row["correct"] for row in rows)
    times = [row["clock_to_split_s"] for row in rows]
    return (times[0] + times[1]) / 2, (times[2] + times[3]) / 2


def test_calibrated_estimate_gives_the_extracted_clock_to_split(kit, tmp_path, present):
    """The factor was fitted on the mean of both inputs; each input alone lands within 5%."""
    estimated = _splits(present, kit, tmp_path / "estimate", "estimate")
    extracted = _splits(present, kit, tmp_path / "extracted", "extracted")
    assert sum(estimated) == pytest.approx(sum(extracted), rel=0.02, abs=0)
    for mine, theirs in zip(estimated, extracted):
        assert mine == pytest.approx(theirs, rel=0.05, abs=0)


def test_calibrated_estimate_gives_the_extracted_charge(kit, tmp_path, present):
    estimated = measure_charge(present["record"], present["estimate"], kit, "tt", tmp_path / "estimate")
    extracted = measure_charge(present["record"], present["extracted"], kit, "tt", tmp_path / "extracted")
    assert estimated["charge_c"] == pytest.approx(extracted["charge_c"], rel=0.05, abs=0)


@pytest.mark.xfail(strict=True, raises=AssertionError, reason="listed miss: the extracted comparator's kick into vtop and vinp comes "
                   "from clkb coupling to tailp and tails in its layout, for which [wiring] has no key; schematic "
                   "plus estimate gives about -0.03 of it, with the opposite sign")
def test_calibrated_estimate_gives_the_extracted_kick(kit, tmp_path, present):
    estimated = measure_kicks(present["record"], present["estimate"], kit, "tt", tmp_path / "estimate")
    extracted = measure_kicks(present["record"], present["extracted"], kit, "tt", tmp_path / "extracted")
    for port in ("top", "inp"):
        for edge in EDGES:
            assert estimated[(port, edge)] == pytest.approx(extracted[(port, edge)], rel=0.30, abs=0), (port, edge)


# FACTOR SEARCH

def test_fit_of_a_line_lands_on_its_root():
    calls = []

    def measure(factor):
        calls.append(factor)
        return 300e-12 + 200e-12 * factor

    factor, made = fit_factor(measure, 560e-12, 0.0, 3.0)
    assert factor == pytest.approx(1.3, rel=1e-6, abs=0)
    assert len(calls) == 3 and [call[0] for call in made] == calls


def test_fit_of_a_curve_settles_within_tolerance():
    factor, _ = fit_factor(lambda factor: 1 + factor ** 3, 1 + 1.7 ** 3, 0.0, 4.0)
    assert 1 + factor ** 3 == pytest.approx(1 + 1.7 ** 3, rel=0.005, abs=0)


@pytest.mark.parametrize("target, message", [(1.0, "lowest factor, 0, the figure 2 is already past"),
                                             (9.0, "highest factor, 3, the figure 8 is still short")])
def test_target_outside_the_bracket_fails(target, message):
    with pytest.raises(MearungError, match=message):
        fit_factor(lambda factor: 2 + 2 * factor, target, 0.0, 3.0)


@pytest.mark.parametrize("value", [math.nan, None, "1e-9"])
def test_garbled_figure_stops_the_fit(value):
    with pytest.raises(MearungError, match="not a finite number"):
        fit_factor(lambda factor: value, 1.0, 0.0, 3.0)


def test_fit_that_does_not_settle_fails():
    with pytest.raises(MearungError, match="in 2 steps"):
        fit_factor(lambda factor: math.exp(8 * factor), math.exp(8 * 0.37), 0.0, 3.0, iterations=2)


def test_empty_bracket_and_garbled_target_fail():
    with pytest.raises(MearungError, match="bracket 2 to 1 is empty"):
        fit_factor(lambda factor: factor, 1.5, 2, 1)
    with pytest.raises(MearungError, match="target"):
        fit_factor(lambda factor: factor, math.nan, 0, 1)
