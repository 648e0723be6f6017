import json
import re
from pathlib import Path

import pytest

from mearung import MearungError
from mearung.kits import Kit, load_kit
from mearung.layout import bias
from mearung.layout.__main__ import main
from mearung.layout.magic import Mos, snap

CASES = Path(__file__).resolve().parent / "cases"


def record():
    return json.loads((CASES / "bias_provisional.sizing.json").read_text())


@pytest.fixture(scope="module")
def sky130():
    return load_kit("sky130")


@pytest.fixture(scope="module")
def provisional(sky130):
    return bias.plan(record(), sky130)


def script_text(rec, kit, tmp_path):
    _, script, _ = bias.write_script(rec, kit, tmp_path)
    return script.read_text()


def placed_fingers(text):
    """Fingers and finger width of every placed instance, read back from a Magic script."""
    generators = dict(re.findall(r"gencell_defaults \S+ \S+ \{(.*)\}\]\n.*\n\s*set cells\((\w+)\)", text))
    generators = {var: dict(zip(words.split()[0::2], words.split()[1::2])) for words, var in generators.items()}
    placed = {}
    for var, name in re.findall(r"getcell \$cells\((\w+)\).*\n\s*identify (\S+)", text):
        placed[name] = generators[var]
    return placed


def edited(path, value):
    rec = record()
    *keys, last = path.split(".")
    table = rec
    for key in keys:
        table = table[key]
    if value is None:
        del table[last]
    else:
        table[last] = value
    return rec


# FINGERS IN THE SCRIPT

def test_pieces_of_each_device_sum_to_its_record(sky130, tmp_path):
    rec = record()
    rec["devices"]["out_p"].update(w=80.0, nf=20)
    rec["devices"]["core_n2"].update(w=64.0, nf=8)
    rec["devices"]["core_n1"].update(w=16.0, nf=2)
    placed = placed_fingers(script_text(rec, sky130, tmp_path))
    for name, size in rec["devices"].items():
        if name == "core_r":
            continue
        pieces = [params for instance, params in placed.items()
                  if instance == name or re.fullmatch(rf"{name}_(u)?\d+", instance)]
        assert sum(int(params["nf"]) for params in pieces) == size["nf"], name
        width = sum(float(params["w"]) * int(params["nf"]) for params in pieces)
        assert width == pytest.approx(size["w"], abs=0.01), name
        assert {float(params["l"]) for params in pieces} == {size["l"]}, name


def test_provisional_script_holds_each_device(sky130, tmp_path):
    placed = placed_fingers(script_text(record(), sky130, tmp_path))
    assert sorted(name for name in placed if name.startswith("core_n")) == \
        ["core_n1_u0", "core_n2_u0", "core_n2_u1", "core_n2_u2", "core_n2_u3", "core_ndummy_l", "core_ndummy_r"]
    assert {name: placed[name]["nf"] for name in ("out_n", "start_pa", "start_pb", "start_sense", "start_kick")} \
        == dict.fromkeys(("out_n", "start_pa", "start_pb", "start_sense", "start_kick"), "1")
    assert sum(int(params["nf"]) for name, params in placed.items() if name.startswith("out_p")) == 28


def test_ports_are_labelled_in_schematic_order(sky130, tmp_path):
    ports = re.findall(r"label (\S+) c (metal\d)\n\s*port make (\d+)", script_text(record(), sky130, tmp_path))
    assert [(name, int(index)) for name, _, index in ports] == [("iout", 1), ("vbn", 2), ("avdd", 3), ("avss", 4)]


# MATCHED PAIRS

def row_of(floorplan, prefix):
    return next(row for row in floorplan.rows.values() if any(item[0].startswith(prefix) for item in row.items))


def test_core_nmos_share_one_centroid_between_dummies(provisional):
    items = [item for item in row_of(provisional, "core_n").items if item[0].startswith("core_n")]
    names = [item[0] for item in items]
    assert names[0] == "core_ndummy_l" and names[-1] == "core_ndummy_r"
    for _, _, _, gate, stripes in (items[0], items[-1]):
        assert gate == "avss" and set(stripes) == {"avss"}
    units = items[1:-1]
    assert [name.rsplit("_u", 1)[0] for name, *_ in units] == ["core_n2", "core_n2", "core_n1", "core_n2", "core_n2"]
    centroids = {}
    for name, _, x, _, _ in units:
        centroids.setdefault(name.rsplit("_u", 1)[0], []).append(x)
    means = {name: sum(xs) / len(xs) for name, xs in centroids.items()}
    assert len(centroids["core_n1"]) == 1 and len(centroids["core_n2"]) == 4
    assert means["core_n1"] == pytest.approx(means["core_n2"], abs=0.005)


def test_core_pmos_interdigitate_between_dummies(provisional):
    items = [item for item in row_of(provisional, "core_p").items if item[0].startswith("core_p")]
    assert [item[0] for item in items] == ["core_pdummy_l", "core_p1_u0", "core_p2_u0", "core_p2_u1", "core_p1_u1",
                                           "core_pdummy_r"]
    for _, mos, _, gate, stripes in (items[0], items[-1]):
        assert gate == "avdd" and set(stripes) == {"avdd"} and mos.fingers == 1


@pytest.mark.parametrize("counts, middle", [({"a": 1, "b": 4}, "a"), ({"b": 4, "a": 1}, "a"),
                                            ({"a": 3, "b": 2}, "a"), ({"b": 2, "a": 3}, "a")])
def test_centroid_order_puts_the_odd_count_in_the_middle(counts, middle):
    order = bias.centroid_order(counts)
    assert order == order[::-1] and order[len(order) // 2] == middle
    assert {name: order.count(name) for name in counts} == counts


@pytest.mark.parametrize("counts", [{"a": 1, "b": 3}, {"b": 3, "a": 1}])
def test_two_odd_counts_have_no_centroid(counts):
    with pytest.raises(MearungError, match="no common centroid"):
        bias.centroid_order(counts)
    assert sorted(bias.centroid_order(counts, strict=False)) == ["a", "b", "b", "b"]


@pytest.mark.parametrize("fingers, per_unit", [((2, 8), 2), ((2, 6), 1), ((1, 4), 1)])
def test_pair_units_keep_a_centroid(sky130, fingers, per_unit):
    plans = {name: Mos(sky130.nmos, "n", 4.0, 2.0, count) for name, count in zip(("one", "two"), fingers)}
    unit, counts = bias.pair_units(("one", "two"), plans)
    assert unit.fingers == per_unit
    assert [counts[name] * per_unit for name in ("one", "two")] == list(fingers)


def test_pair_of_unequal_fingers_fails(sky130, tmp_path):
    rec = edited("devices.core_n2.w", 30.0)
    with pytest.raises(MearungError, match=r"core_n1 and devices\.core_n2 differ in finger width"):
        bias.write_script(rec, sky130, tmp_path)


# OUTPUT CHUNKS

@pytest.mark.parametrize("fingers, most, chunks", [(24, 12, [12, 12]), (25, 12, [9, 8, 8]), (28, 12, [10, 9, 9]),
                                                   (1, 12, [1])])
def test_chunks_stay_within_the_row(fingers, most, chunks):
    assert bias.chunk_fingers(fingers, most) == chunks


def test_output_chunks_fit_the_cell(provisional):
    pieces = [(mos, x) for row in provisional.rows.values() for name, mos, x, _, _ in row.items
              if name.startswith("out_p")]
    assert len(pieces) > 1
    for mos, x in pieces:
        assert x - mos.half_width >= provisional.rules.cell_edge - 1e-6
        assert x + mos.half_width <= provisional.width - provisional.rules.cell_edge + 1e-6


# RESISTOR ARRAY

@pytest.mark.parametrize("dummies", [1, 2])
def test_resistor_array_has_its_dummies(sky130, tmp_path, dummies):
    rec = record()
    rec["resistor_dummies"] = dummies
    floorplan = bias.plan(rec, sky130)
    names = [name for name, *_ in floorplan.resistors]
    strips = rec["devices"]["core_r"]["nf"]
    assert names[:dummies] == [f"core_r_dummy_l{index}" for index in range(dummies)]
    assert names[-dummies:] == [f"core_r_dummy_r{index}" for index in range(dummies)]
    assert names[dummies:-dummies] == [f"core_r_{index}" for index in range(strips)]
    for name, _, left, right in floorplan.resistors:
        assert (left, right) == (("avss", "avss") if "dummy" in name else ("vr", "avss"))
    assert len({(snake.fingers, snake.finger_length) for _, snake, _, _ in floorplan.resistors}) == 1
    text = floorplan.layout.tcl("sky130", tmp_path, tmp_path / "bias.gds")
    for name in names:
        assert re.search(rf"getcell \S+ 180 child .*\n\s*identify {name}\n\s*flatten -doinplace {name}\n", text)


def test_strips_are_the_load_unit_at_the_record_length(provisional):
    size = record()["devices"]["core_r"]
    for _, snake, _, _ in provisional.resistors:
        assert snake.finger_width == size["w"]
        assert snake.length == pytest.approx(size["l"], abs=0.005 * snake.fingers)


# START-UP KICK

def kick_drain_boxes(floorplan):
    """The metal1 riser and via1 of each start_kick drain, as the script writes them."""
    boxes = []
    for name, row in floorplan.rows.items():
        for instance, mos, x, _, stripes in row.items:
            if instance != "start_kick":
                continue
            channel = floorplan.channels[f"{name}_stripes"]
            start = row.pad_y - mos.pad_y + mos.diff_top - 0.1
            for index, cx in enumerate(mos.contact_x()):
                if index % 2:
                    track = channel.track_y(stripes[index], x + cx)
                    assert stripes[index] == "vp"
                    centre = snap(x + cx)
                    boxes.append(("metal1", centre - 0.115, start, centre + 0.115, track + 0.16))
                    boxes.append(("via1", centre - 0.13, track - 0.13, centre + 0.13, track + 0.13))
    return boxes


def painted(text):
    return [(layer, float(x1), float(y1), float(x2), float(y2)) for x1, y1, x2, y2, layer in
            re.findall(r"box values (\S+)um (\S+)um (\S+)um (\S+)um\n\s*paint (\w+)", text)]


def has_box(shapes, wanted):
    layer, x1, y1, x2, y2 = wanted
    return any(shape[0] == layer and shape[1] == pytest.approx(x1, abs=0.003)
               and shape[2] == pytest.approx(y1, abs=0.003) and shape[3] == pytest.approx(x2, abs=0.003) and shape[4] == pytest.approx(y2, abs=0.003)
               for shape in shapes)


def test_script_draws_the_kick_drain_wire(sky130, tmp_path):
    floorplan = bias.plan(record(), sky130)
    shapes = painted(floorplan.layout.tcl("sky130", tmp_path, tmp_path / "bias.gds"))
    wanted = kick_drain_boxes(floorplan)
    assert len(wanted) == 2
    assert all(has_box(shapes, box) for box in wanted)


def test_kick_drain_wire_is_one_step(sky130, tmp_path, monkeypatch):
    monkeypatch.setattr(bias.Floorplan, "_kick_drain", lambda self: None)
    floorplan = bias.plan(record(), sky130)
    shapes = painted(floorplan.layout.tcl("sky130", tmp_path, tmp_path / "bias.gds"))
    assert not any(has_box(shapes, box) for box in kick_drain_boxes(floorplan))


# RECORD ERRORS

@pytest.mark.parametrize("path, value, named", [
    ("devices.core_n2.w", "wide", r"devices\.core_n2\.w"),
    ("devices.out_p.nf", 2.5, r"devices\.out_p\.nf"),
    ("devices.core_r.l", -47.55, r"devices\.core_r\.l"),
    ("devices.start_kick.l", float("nan"), r"devices\.start_kick\.l"),
    ("devices.core_p1.nf", 0, r"devices\.core_p1\.nf"),
    ("devices.core_r.w", 0.5, r"devices\.core_r\.w"),
    ("devices.out_n.model", "sky130_fd_pr__res_high_po_0p35", r"devices\.out_n\.model"),
    ("resistor_dummies", 0, "resistor_dummies"),
    ("resistor_dummies", "one", "resistor_dummies"),
])
def test_garbled_size_is_named(sky130, tmp_path, path, value, named):
    with pytest.raises(MearungError, match=named):
        bias.write_script(edited(path, value), sky130, tmp_path)


@pytest.mark.parametrize("path, named", [("devices.core_p2", r"devices\.core_p2"),
                                         ("devices.out_n.l", r"devices\.out_n.*'l'"),
                                         ("devices.core_r.nf", r"devices\.core_r.*'nf'"),
                                         ("resistor_dummies", "resistor_dummies")])
def test_missing_size_is_named(sky130, tmp_path, path, named):
    with pytest.raises(MearungError, match=named):
        bias.write_script(edited(path, None), sky130, tmp_path)


def test_short_gate_in_fingers_is_refused(sky130, tmp_path):
    rec = record()
    rec["devices"]["start_kick"].update(w=0.84, l=0.15, nf=2)    # the generator draws one finger under 0.26 um
    with pytest.raises(MearungError, match=r"devices\.start_kick: drawn as 1 x 0\.84 um, but the record gives nf = 2"):
        bias.write_script(rec, sky130, tmp_path)


def test_finger_just_under_the_kit_minimum_fails(sky130):
    rec = record()
    rec["devices"]["start_sense"].update(w=4.2, nf=10)      # fingers of 0.42 um, the kit minimum
    bias.plan(rec, sky130)
    rec["devices"]["start_sense"]["w"] = 4.15
    with pytest.raises(MearungError, match=r"devices\.start_sense: .* below the kit minimum"):
        bias.plan(rec, sky130)


# TRACKS AND TAPS

def test_net_with_one_terminal_gets_no_track(provisional):
    rules = provisional.rules
    channel = bias.Tracks("probe", rules, [bias.Point("lone", 1.0), bias.Point("iout", 4.0),
                                           bias.Point("pair", 2.0), bias.Point("pair", 6.0)])
    channel.pack({}, keep=bias.PORTS)
    assert sorted(channel.tracks) == ["iout", "pair"]


def kit_copy(tmp_path, edit):
    source = load_kit("sky130").path
    path = tmp_path / "sky130.toml"
    path.write_text(edit(source.read_text()))
    return Kit(path)


def test_tap_distance_just_under_the_layout_fails(provisional, tmp_path):
    farthest = provisional.tap_reach
    assert 0 < farthest

    def tap_distance(value):
        return kit_copy(tmp_path, lambda text: re.sub(r"^tap_distance = .*$", f"tap_distance = {value:.3f}", text,
                                                      flags=re.MULTILINE))

    with pytest.raises(MearungError, match="tap_distance"):
        bias.plan(record(), tap_distance(farthest - 0.01))
    bias.plan(record(), tap_distance(farthest + 0.01))


# MAGIC

def test_layout_command_draws_the_bias_cell(tmp_path, capsys):
    path = tmp_path / "bias_sky130.sizing.json"
    path.write_text(json.dumps(record()))
    assert main([str(path), "--root", str(tmp_path / "build")]) == 0
    assert "bias_sky130.gds" in capsys.readouterr().out
    assert (tmp_path / "build" / "gds" / "bias_sky130.gds").stat().st_size > 10000
    assert (tmp_path / "build" / "mag" / "bias_sky130.mag").is_file()
    assert (tmp_path / "build" / "magic" / "bias_sky130.tcl").is_file()
