import copy
import json
import math
import re

import pytest

import mearung.netlist
from conftest import CASES, KIT
from mearung import ROOT, MearungError, read_json
from mearung.benches import BUILD, built_netlist
from mearung.benches.bias_startup import (BAND, FLOOR_SHARE, RAMPS, READ_DELAY_S, main, read_startup, startup_deck,
                                          write_deck)
from mearung.bias import netlist as bias_netlist
from mearung.ngspice import NgspiceError, Run, run

VDD = 1.8
STAND_IN = CASES / "bias_stand_in.spice"
STAND_IN_GAIN = 0.42            # vbn over avdd in the stand-in
STAND_IN_SIEMENS = 1e-5         # the stand-in tail's current per volt of gate, for each unit of w / l


def bias_record(cell="bias_sky130"):
    """The keys of a bias sizing record that the bench reads."""
    return {"kit": KIT, "cell": cell,
            "bias": {"design_tail_current_a": 2.3722e-05,
                     "tail": {"model": "sky130_fd_pr__nfet_01v8", "w": 5.31, "l": 1.0, "nf": 1}},
            "predictions": {"corners": {"tt": {"vdd_v": 1.8, "vn_v": 0.53706, "vp_v": 0.71136,
                                               "tail_drain_v": 0.64062}}}}


def tt(record):
    return record["predictions"]["corners"]["tt"]


def deck_lines(**values):
    return startup_deck(bias_record(), VDD, **values).splitlines()


# DECK

def test_deck_drives_two_copies_each_from_its_own_ramp():
    lines = deck_lines()
    assert lines[0].startswith("* bias_sky130 start-up on avdd ramps of 1 us and 1 ms")
    assert "vavdd_fast avdd_fast 0 dc {vdd} pwl(0 0 1e-06 {vdd})" in lines
    assert "vavdd_slow avdd_slow 0 dc {vdd} pwl(0 0 0.001 {vdd})" in lines
    for ramp in ("fast", "slow"):
        assert f"x{ramp} iout_{ramp} vbn_{ramp} avdd_{ramp} 0 bias_sky130" in lines
        assert f"vtie_{ramp} iout_{ramp} vbn_{ramp} 0" in lines
        assert f".nodeset v(x{ramp}.vn)=0.53706 v(x{ramp}.vp)={{vdd-1.08864}}" in lines
    assert sum(line.endswith(" bias_sky130") for line in lines) == 2
    assert ".param vdd=1.8" in lines


def test_tail_geometry_and_drain_come_from_the_record():
    lines = deck_lines()
    for ramp in ("fast", "slow"):
        assert f"xtail_{ramp} drain_{ramp} vbn_{ramp} 0 0 sky130_fd_pr__nfet_01v8 w=5.310 l=1.000 nf=1" in lines
        assert f"vdrain_{ramp} drain_{ramp} 0 0.64062" in lines
    record = bias_record()
    record["bias"]["tail"].update(w=4.77, l=0.5, nf=2)
    tt(record)["tail_drain_v"] = 0.5
    lines = startup_deck(record, VDD).splitlines()
    assert "xtail_fast drain_fast vbn_fast 0 0 sky130_fd_pr__nfet_01v8 w=4.770 l=0.500 nf=2" in lines
    assert "vdrain_slow drain_slow 0 0.5" in lines


def test_operating_point_comes_before_a_transient_from_zero():
    lines = [line.strip() for line in deck_lines()]
    analyses = [line.split()[0] for line in lines if line.split() and line.split()[0] in ("op", "tran", "dc", "ac")]
    assert analyses == ["op", "tran"]
    tran = next(line for line in lines if line.startswith("tran "))
    assert tran.split()[-1] == "uic"
    assert ".option method=gear" in lines[:lines.index(".control")]
    assert float(tran.split()[2]) > max(ramp.read for ramp in RAMPS)


def test_tail_error_is_printed_once_for_each_ramp_on_either_branch():
    text = "\n".join(deck_lines())
    for ramp in RAMPS:
        block = text.split(f"let tail_{ramp.name} = ")[1].split("\nlet tail_")[0]
        dead, measured = block.split("\nelse\n")
        assert measured.count('echo "tail_error_pct = ') == 1
        assert dead.count('echo "tail_error_pct = 100"') == 1
        assert f"find tail_{ramp.name} at={ramp.rise + READ_DELAY_S:g}" in measured
    assert text.count('echo "tail_error_pct = ') == 2 * len(RAMPS)


def test_floor_is_half_the_design_tail_current():
    lines = [line.strip() for line in deck_lines()]
    for ramp in ("fast", "slow"):
        assert f"if $dc_{ramp} < 1.1861e-05" in lines
    assert FLOOR_SHARE == 0.5


def test_signoff_deck_holds_no_models_or_cells():
    text = "\n".join(deck_lines())
    assert ".include" not in text and ".subckt" not in text and ".temp" not in text


def test_project_deck_carries_the_kit_header_and_the_netlist(kit):
    header = kit.header("tt")
    lines = deck_lines(header=header, netlist=STAND_IN.read_text())
    assert lines[1:1 + len(header.splitlines())] == header.splitlines()
    assert ".subckt bias_stand_in iout vbn avdd avss tau=1n" in lines


# RECORDS

@pytest.mark.parametrize("edit, key", [
    (lambda record: record.pop("bias"), "bias.tail.model"),
    (lambda record: record["bias"].pop("tail"), "bias.tail.model"),
    (lambda record: record["bias"]["tail"].pop("model"), "bias.tail.model"),
    (lambda record: record["bias"]["tail"].pop("w"), "bias.tail.w"),
    (lambda record: record["bias"]["tail"].pop("l"), "bias.tail.l"),
    (lambda record: record["bias"]["tail"].pop("nf"), "bias.tail.nf"),
    (lambda record: record["bias"]["tail"].update(w=-5.31), "bias.tail.w"),
    (lambda record: record["bias"]["tail"].update(l="1"), "bias.tail.l"),
    (lambda record: record["bias"]["tail"].update(nf=True), "bias.tail.nf"),
    (lambda record: record["bias"]["tail"].update(nf=0), "bias.tail.nf"),
    (lambda record: record["bias"]["tail"].update(model=""), "bias.tail.model"),
    (lambda record: record["bias"].update(tail=[5.31]), "bias.tail.model"),
    (lambda record: record["bias"].pop("design_tail_current_a"), "bias.design_tail_current_a"),
    (lambda record: record["bias"].update(design_tail_current_a=0.0), "bias.design_tail_current_a"),
    (lambda record: record["bias"].update(design_tail_current_a=-math.ulp(0.0)), "bias.design_tail_current_a"),
    (lambda record: record["bias"].update(design_tail_current_a=float("nan")), "bias.design_tail_current_a"),
    (lambda record: record.pop("predictions"), "predictions.corners.tt.tail_drain_v"),
    (lambda record: record["predictions"]["corners"].pop("tt"), "predictions.corners.tt.tail_drain_v"),
    (lambda record: tt(record).pop("tail_drain_v"), "predictions.corners.tt.tail_drain_v"),
    (lambda record: tt(record).pop("vn_v"), "predictions.corners.tt.vn_v"),
    (lambda record: tt(record).pop("vp_v"), "predictions.corners.tt.vp_v"),
    (lambda record: tt(record).pop("vdd_v"), "predictions.corners.tt.vdd_v"),
    (lambda record: tt(record).update(tail_drain_v=0), "predictions.corners.tt.tail_drain_v"),
    (lambda record: tt(record).update(vp_v=1.8), "predictions.corners.tt.vp_v"),
], ids=["no bias", "no tail", "no model", "no width", "no length", "no fingers", "negative width", "length a word",
        "fingers a boolean", "no finger", "empty model", "tail a list", "no current", "zero current",
        "just below zero", "nan current", "no predictions", "no tt", "no drain", "no vn", "no vp", "no vdd",
        "zero drain", "vp at avdd"])
def test_record_with_a_missing_or_garbled_key_names_it(edit, key):
    record = bias_record()
    edit(record)
    with pytest.raises(MearungError, match=rf"^bias sizing record: .*'{re.escape(key)}'"):
        startup_deck(record, VDD)


def test_vp_just_below_avdd_is_accepted():
    record = bias_record()
    tt(record)["vp_v"] = math.nextafter(1.8, 0.0)
    assert any(line.startswith(".nodeset v(xfast.vn)=0.53706 v(xfast.vp)={vdd-")
               for line in startup_deck(record, VDD).splitlines())


def test_smallest_positive_current_is_accepted():
    record = bias_record()
    record["bias"]["design_tail_current_a"] = math.ulp(0.0)
    assert f"if $dc_fast < {FLOOR_SHARE * math.ulp(0.0):.6g}" in \
        [line.strip() for line in startup_deck(record, VDD).splitlines()]


@pytest.mark.parametrize("key", ["cell", "kit"])
def test_record_without_its_cell_or_kit_names_the_key(key):
    record = bias_record()
    record.pop(key)
    with pytest.raises(MearungError, match=rf"^bias sizing record: missing or garbled key '{key}'"):
        startup_deck(record, VDD)


@pytest.mark.parametrize("vdd", [0.0, -1.8, float("nan"), "1.8"])
def test_garbled_supply_is_refused(vdd):
    with pytest.raises(MearungError, match=r"start-up bench of bias_sky130: vdd must be a positive number"):
        startup_deck(bias_record(), vdd)


def test_written_deck_is_the_rendered_one(tmp_path):
    path = tmp_path / "bias_sky130.sizing.json"
    path.write_text(json.dumps(bias_record()))
    out = tmp_path / "benches" / KIT / "bias_startup.sp"
    assert main([str(path), str(out)]) == 0
    assert out.read_text() == startup_deck(bias_record(), VDD)


def test_missing_record_file_is_named(tmp_path, capsys):
    missing = tmp_path / "bias_sky130.sizing.json"
    with pytest.raises(MearungError, match=rf"{re.escape(str(missing))}: bias sizing record not found"):
        write_deck(missing, tmp_path / "bias_startup.sp")
    assert main([str(missing), str(tmp_path / "bias_startup.sp")]) == 1
    assert "bias sizing record not found" in capsys.readouterr().err
    assert not (tmp_path / "bias_startup.sp").exists()


def test_record_file_without_a_key_is_named_by_path(tmp_path):
    path = tmp_path / "bias_sky130.sizing.json"
    record = bias_record()
    del record["bias"]["design_tail_current_a"]
    path.write_text(json.dumps(record))
    with pytest.raises(MearungError, match=rf"^{re.escape(str(path))}: missing key 'bias.design_tail_current_a'"):
        write_deck(path, tmp_path / "bias_startup.sp")
    assert not (tmp_path / "bias_startup.sp").exists()


# READING

def logged(tmp_path, lines):
    job = Run("startup", "", tmp_path)
    job.log = "\n".join(lines) + "\n"
    return job


def good_lines(fast=0.25, slow=0.5):
    return ["tail_dc_fast_ua = 25.8961", "tail_dc_slow_ua = 25.8962", "tail_read_fast      =  2.589607e-05",
            f"tail_error_pct = {fast}", "startup_fast_us = 0.996592", f"tail_error_pct = {slow}",
            "startup_slow_us = 811.05"]


@pytest.mark.parametrize("fast, slow", [(0.25, 7.5), (7.5, 0.25)], ids=["slow worse", "fast worse"])
def test_each_ramp_keeps_its_own_error_in_either_order(tmp_path, fast, slow):
    result = read_startup(logged(tmp_path, good_lines(fast, slow)))
    assert result["fast"] == {"dc_ua": 25.8961, "error_pct": fast, "startup_us": 0.996592}
    assert result["slow"] == {"dc_ua": 25.8962, "error_pct": slow, "startup_us": 811.05}


def test_ramp_that_never_starts_has_no_start_up_time(tmp_path):
    lines = [line for line in good_lines(99.9957, 99.9998) if not line.startswith("startup_")]
    lines.append("fast ramp: the tail never comes within 5 % of its DC current")
    result = read_startup(logged(tmp_path, lines))
    assert result["fast"]["startup_us"] is None and result["slow"]["startup_us"] is None
    assert result["slow"]["error_pct"] == 99.9998


@pytest.mark.parametrize("edit, message", [
    (lambda lines: [line for line in lines if "tail_error_pct" not in line or "0.5" not in line],
     r"'tail_error_pct' printed 1 times"),
    (lambda lines: lines + ["tail_error_pct = 100"], r"'tail_error_pct' printed 3 times"),
    (lambda lines: [line for line in lines if not line.startswith("tail_dc_slow")], r"no figure 'tail_dc_slow_ua'"),
    (lambda lines: [line.replace("0.25", "0.2.5") for line in lines], r"garbled figure 'tail_error_pct = 0.2.5'"),
    (lambda lines: [line.replace("0.25", "nan") for line in lines], r"figure 'tail_error_pct' is not finite"),
    (lambda lines: lines + ["startup_fast_us = 0.9"], r"figure 'startup_fast_us' is printed twice"),
    (lambda lines: lines + ["tail_dc_medium_ua = 25.9"], r"figures of a ramp the bench does not drive"),
    (lambda lines: [], r"'tail_error_pct' printed 0 times"),
], ids=["one error", "three errors", "no dc current", "garbled", "nan", "repeated", "unknown ramp", "empty log"])
def test_missing_or_garbled_output_is_an_error(tmp_path, edit, message):
    with pytest.raises(NgspiceError, match=message):
        read_startup(logged(tmp_path, edit(good_lines())))


# STAND-IN WITH A KNOWN ANSWER

def stand_in_job(folder, tau, current=None):
    """Bench on the stand-in, whose tail carries 10 uA/V * w / l of vbn and whose vbn lags 0.42 avdd by tau."""
    record = bias_record("bias_stand_in")
    record["bias"]["tail"]["model"] = "tail_stand_in"
    if current is not None:
        record["bias"]["design_tail_current_a"] = current
    deck = startup_deck(record, VDD, netlist=STAND_IN.read_text())
    deck = re.sub(r"(?m)^(x\w+ .* bias_stand_in)$", rf"\1 tau={tau!r}", deck)
    return Run(f"startup_tau_{tau:g}", deck, folder)


def stand_in_dc():
    tail = bias_record()["bias"]["tail"]
    return STAND_IN_SIEMENS * tail["w"] / tail["l"] * STAND_IN_GAIN * VDD


def lag(rise, tau, time):
    """vbn of the stand-in over its final value, an RC driven by a ramp of rise seconds."""
    ramp_end = 1 - tau / rise * (1 - math.exp(-rise / tau))
    return 1 - (1 - ramp_end) * math.exp(-(time - rise) / tau)


def test_stand_in_that_follows_avdd_starts_within_each_ramp(tmp_path):
    result = read_startup(run(stand_in_job(tmp_path, 1e-9)))
    for ramp in RAMPS:
        assert result[ramp.name]["dc_ua"] == pytest.approx(1e6 * stand_in_dc(), rel=1e-5)
        assert result[ramp.name]["error_pct"] == pytest.approx(0, abs=1e-3)
        # the tail is within the band once avdd is, and the first sample inside lies within one step
        assert (1 - BAND) * ramp.rise * 1e6 <= result[ramp.name]["startup_us"] <= (1 - BAND) * ramp.rise * 1e6 + 0.03


def test_stand_in_that_lags_by_10_ms_never_starts(tmp_path):
    tau = 10e-3
    result = read_startup(run(stand_in_job(tmp_path, tau)))
    for ramp in RAMPS:
        expected = 100 * (1 - lag(ramp.rise, tau, ramp.read))
        assert result[ramp.name]["error_pct"] == pytest.approx(expected, abs=0.01)
        assert result[ramp.name]["error_pct"] > 90
        assert result[ramp.name]["startup_us"] is None


@pytest.mark.parametrize("share, dead", [(1 + 1e-3, True), (1 - 1e-3, False)], ids=["just above", "just below"])
def test_floor_just_past_the_dc_current_prints_100(tmp_path, share, dead):
    floor = stand_in_dc() * share
    job = run(stand_in_job(tmp_path, 1e-9, current=floor / FLOOR_SHARE))
    result = read_startup(job)
    for ramp in RAMPS:
        assert result[ramp.name]["dc_ua"] == pytest.approx(1e6 * stand_in_dc(), rel=1e-5)
        if dead:
            assert result[ramp.name]["error_pct"] == 100
            assert result[ramp.name]["startup_us"] is None
            assert f"{ramp.name} ramp: the DC tail current lies below" in job.log
        else:
            assert result[ramp.name]["error_pct"] == pytest.approx(0, abs=1e-3)
            assert result[ramp.name]["startup_us"] is not None


# SCHEMATIC AT TT

def built_bias():
    record = read_json(BUILD / KIT / f"bias_{KIT}.sizing.json", "bias sizing record")
    return record, built_netlist(record, KIT)


def schematic_job(kit, folder, cell_netlist):
    record, _ = built_bias()
    deck = startup_deck(record, kit.corner("tt").vdd, header=kit.header("tt"), netlist=cell_netlist)
    return Run("startup_tt", deck, folder)


def test_schematic_starts_on_both_ramps_at_tt(kit, tmp_path):
    record, cell_netlist = built_bias()
    result = read_startup(run(schematic_job(kit, tmp_path, cell_netlist)))
    floor = FLOOR_SHARE * record["bias"]["design_tail_current_a"]
    for ramp in RAMPS:
        assert result[ramp.name]["dc_ua"] > 1e6 * floor
        assert result[ramp.name]["error_pct"] <= 5
        assert result[ramp.name]["startup_us"] < 1e6 * ramp.read


def test_schematic_with_the_kick_off_vp_stays_off(kit, tmp_path, monkeypatch):
    templates = tmp_path / "templates"
    (templates / "spice").mkdir(parents=True)
    original = (ROOT / "templates" / "spice" / "bias.sp.j2").read_text()
    kick = "{{ fet('start_kick', 'vp', 'sx', 'avss', 'avss') }}"
    assert original.count(kick) == 1
    (templates / "spice" / "bias.sp.j2").write_text(original.replace(kick, kick.replace("'vp'", "'kick'")))
    record, _ = built_bias()
    with monkeypatch.context() as patched:
        patched.setattr(mearung.netlist, "TEMPLATES", templates)
        cut = bias_netlist(copy.deepcopy(record))
    assert re.search(r"(?m)^xstart_kick kick sx avss avss ", cut)
    result = read_startup(run(schematic_job(kit, tmp_path / "run", cut)))
    assert max(result[ramp.name]["error_pct"] for ramp in RAMPS) > 5
