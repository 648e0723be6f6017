import json
import re
import time
from pathlib import Path

import pytest

from mearung import MearungError
from mearung.kits import Kit, load_kit
from mearung.layout import comparator
from mearung.layout.comparator import fold, place_columns, strip_order
from mearung.layout.magic import Mos, Snake, run_magic

CASES = Path(__file__).resolve().parent / "cases"


def record(name="placeholder"):
    return json.loads((CASES / f"comparator_{name}.sizing.json").read_text())


@pytest.fixture(scope="module")
def sky130():
    return load_kit("sky130")


def kit_copy(tmp_path, edit):
    """A copy of the sky130 kit description with one edit to its text."""
    source = load_kit("sky130").path
    text = edit(source.read_text())
    path = tmp_path / "sky130.toml"
    path.write_text(text)
    return Kit(path)


def script_text(rec, kit, tmp_path):
    _, script, _ = comparator.write_script(rec, kit, tmp_path)
    return script.read_text()


# SCRIPT CONTENTS

def test_placeholder_script_places_every_finger_unit(sky130, tmp_path):
    text = script_text(record(), sky130, tmp_path)
    placed = re.findall(r"^\s*identify (\S+)$", text, re.MULTILINE)
    # 4 inputs of 8 fingers in 2-finger units, 2 dummies, 26 other MOS with the 4 on the axis in halves, 4 loads
    assert len(placed) == 16 + 2 + 26 + 4 + 4
    assert sum(name.startswith("pin_p_u") for name in placed) == 4
    assert "dummy_l" in placed and "dummy_r" in placed
    assert all(name in placed for name in ("pload_p", "sload_n", "stail_left", "stail_right", "srqb_nb"))


def test_ports_are_labelled_in_schematic_order(sky130, tmp_path):
    text = script_text(record(), sky130, tmp_path)
    ports = re.findall(r"label (\S+) c (metal\d)\n\s*port make (\d+)", text)
    assert [name for name, _, _ in ports] == comparator.PORTS
    assert [int(index) for _, _, index in ports] == list(range(1, 11))


def test_one_stage_drops_the_second_stage(sky130, tmp_path):
    text = script_text(record("one_stage"), sky130, tmp_path)
    placed = re.findall(r"^\s*identify (\S+)$", text, re.MULTILINE)
    assert len(placed) == 16 + 2 + 23 + 3 + 2
    assert not any(name.startswith(("sin_", "stail", "sload_")) for name in placed)


def test_parallel_load_strips_are_each_drawn(sky130, tmp_path):
    rec = record()
    rec["devices"]["pload_p"]["nf"] = 2
    text = script_text(rec, sky130, tmp_path)
    placed = re.findall(r"^\s*identify (\S+)$", text, re.MULTILINE)
    assert {"pload_p_0", "pload_p_1", "pload_n"} <= set(placed)
    assert "pload_p" not in placed


def test_garbled_load_strip_count_is_named(sky130, tmp_path):
    rec = record()
    rec["devices"]["sload_n"]["nf"] = "two"
    with pytest.raises(MearungError, match=r"devices\.sload_n\.nf"):
        comparator.write_script(rec, sky130, tmp_path)


def test_wide_record_is_wider_than_placeholder(sky130):
    small = comparator.plan(record(), sky130)
    wide = comparator.plan(record("wide"), sky130)
    assert wide.width > small.width and wide.area > small.area
    assert len(wide.rows["input"].items) == 4 * 6 + 2


def test_input_units_alternate_and_share_orientation(sky130):
    row = comparator.plan(record(), sky130).rows["input"]
    names = [item[0].rsplit("_u", 1)[0] for item in row.items[1:-1]]
    assert names[:8] == ["pin_p", "pref_p", "pref_n", "pin_n", "pin_n", "pref_n", "pref_p", "pin_p"]
    assert names[8:] == [name[:-1] + {"p": "n", "n": "p"}[name[-1]] for name in reversed(names[:8])]
    for side in "pn":
        assert sum(i for i, name in enumerate(names) if name == f"pin_{side}") == \
            sum(i for i, name in enumerate(names) if name == f"pref_{side}")
    shapes = {(mos.finger_width, mos.length, mos.fingers) for _, mos, _, _, _ in row.items}
    assert shapes == {(5.0, 0.5, 2)}


def test_dummies_are_tied_to_avss(sky130):
    row = comparator.plan(record(), sky130).rows["input"]
    for name, _, _, gate, stripes in (row.items[0], row.items[-1]):
        assert gate == "avss" and set(stripes) == {"avss"}


# MIRROR SYMMETRY

def mate(net):
    return comparator.MATE.get(net, net)


@pytest.mark.parametrize("name", ["placeholder", "one_stage", "long_loads"])
def test_rows_mirror_about_the_axis(sky130, name):
    floorplan = comparator.plan(record(name), sky130)
    axis = floorplan.axis
    for row in floorplan.rows.values():
        placed = {(round(x, 3), gate, tuple(stripes), mos.fingers, mos.length)
                  for _, mos, x, gate, stripes in row.items}
        for _, mos, x, gate, stripes in row.items:
            mirror = (round(2 * axis - x, 3), mate(gate), tuple(mate(net) for net in reversed(stripes)),
                      mos.fingers, mos.length)
            assert mirror in placed, f"{row.name} row: nothing mirrors {x:.3f} {gate} {stripes}"


@pytest.mark.parametrize("name", ["placeholder", "one_stage", "long_loads"])
def test_tracks_and_columns_mirror_about_the_axis(sky130, name):
    floorplan = comparator.plan(record(name), sky130)
    axis = floorplan.axis
    for channel in floorplan.channels.values():
        if channel.name == "loads":
            continue
        wires = {(net, track, round(x1, 3), round(x2, 3)) for net, track, x1, x2 in channel.wires}
        for net, track, x1, x2 in wires:
            assert (mate(net), track, round(2 * axis - x2, 3), round(2 * axis - x1, 3)) in wires, \
                f"{channel.name}: nothing mirrors {net} on track {track}"
    columns = {(net, round(x, 3)) for net, xs in floorplan.columns.items() for x in xs}
    for net, x in columns:
        assert (mate(net), round(2 * axis - x, 3)) in columns
        assert abs(x - axis) >= comparator.AXIS_KEEP


def test_load_tracks_of_a_pair_run_alike(sky130):
    channel = comparator.plan(record("long_loads"), sky130).channels["loads"]
    for net in ("o1p", "o2p"):
        own = sorted((track, round(x2 - x1, 3)) for name, track, x1, x2 in channel.wires if name == net)
        other = sorted((track, round(x2 - x1, 3)) for name, track, x1, x2 in channel.wires if name == mate(net))
        assert own == other


def test_crossed_pair_swaps_tracks_at_the_axis(sky130):
    floorplan = comparator.plan(record(), sky130)
    channel = floorplan.channels["core_stripes"]
    assert [(net, other) for net, other, _ in channel.crossings] == [("lon", "lop")]
    _, _, track = channel.crossings[0]
    axis = floorplan.axis
    assert channel.track_y("lon", axis - 2) == channel.track_y("lop", axis + 2) == channel.level(track)
    assert channel.track_y("lop", axis - 2) == channel.track_y("lon", axis + 2) == channel.level(track + 1)


def test_unequal_mirror_devices_fail(sky130, tmp_path):
    rec = record()
    rec["devices"]["lxp_n"]["w"] = 2 * rec["devices"]["lxp_p"]["w"]
    with pytest.raises(MearungError, match="cannot mirror each other"):
        comparator.write_script(rec, sky130, tmp_path)


def test_odd_width_on_the_axis_keeps_its_sum(sky130):
    rec = record()
    rec["devices"]["stail"]["w"] = 1.51
    row = comparator.plan(rec, sky130).rows["core"]
    widths = [mos.finger_width * mos.fingers for name, mos, _, _, _ in row.items if name.startswith("stail_")]
    assert sorted(widths) == [0.75, 0.76]


# FOLDED LOADS

# lengths that Magic extracted from res_high_po_0p35 snakes of (fingers, finger length)
@pytest.mark.parametrize("fingers, finger, extracted", [(2, 4.5, 4.97), (2, 8.0, 11.97), (4, 12.5, 46.23),
                                                        (12, 12.5, 147.27), (16, 12.0, 189.79)])
def test_snake_length_matches_magic_extraction(fingers, finger, extracted):
    assert Snake("res", fingers, finger).length == pytest.approx(extracted, abs=0.005)


@pytest.mark.parametrize("length", [20.0, 59.22, 94.17])
@pytest.mark.parametrize("fingers", [2, 6, 10])
def test_folded_snake_keeps_the_sized_length(length, fingers):
    snake = Snake.folded("res", length, fingers)
    assert snake.fingers == fingers
    # each finger is rounded to 0.01 um
    assert abs(snake.length - length) <= 0.005 * fingers + 1e-9


@pytest.mark.parametrize("fingers", [1, 3, 0])
def test_odd_finger_count_fails(fingers):
    with pytest.raises(MearungError, match="even number of fingers"):
        Snake.folded("res", 40.0, fingers)


def test_fold_picks_an_even_count_near_the_target():
    snake = fold("res", 94.17, 10.0, 4.5)
    assert snake.fingers == 10 and abs(snake.finger_length - 10.0) < 0.5
    assert fold("res", 94.17, 1000.0, 4.5).fingers == 2


def test_load_just_too_short_to_fold_fails():
    # two fingers of 4.5 um extract at 4.97 um
    assert fold("res", 4.99, 4.5, 4.5).finger_length >= 4.5
    with pytest.raises(MearungError, match="too short to fold"):
        fold("res", 4.95, 4.5, 4.5)


def test_strips_sit_abba_with_the_first_stage_in_the_middle():
    order = ["sload_n", "pload_n_0", "pload_p_0", "pload_p_1", "pload_n_1", "sload_p"]
    assert strip_order(["pload_p_0", "pload_p_1", "pload_n_0", "pload_n_1", "sload_p", "sload_n"]) == order
    assert strip_order(["pload_n_1", "pload_n_0", "pload_p_1", "pload_p_0", "sload_n", "sload_p"]) == order
    assert strip_order(["pload_p", "pload_n", "sload_p", "sload_n"]) == ["sload_n", "pload_n", "pload_p", "sload_p"]


def test_long_loads_fold_into_a_compact_cell(sky130):
    floorplan = comparator.plan(record("long_loads"), sky130)
    assert floorplan.area < 2000 and floorplan.height < 50
    sizes = record("long_loads")["devices"]
    for instance, snake, _ in floorplan.resistors:
        device = instance if instance in sizes else instance.rsplit("_", 1)[0]
        assert snake.length == pytest.approx(sizes[device]["l"], rel=0.001)
    shapes = {name: (snake.fingers, snake.finger_length) for name, snake, _ in floorplan.resistors}
    assert len({shapes[f"pload_{side}_{index}"] for side in "pn" for index in "01"}) == 1
    assert shapes["sload_p"] == shapes["sload_n"]


@pytest.mark.parametrize("first, second", [(59.22, 94.17), (94.17, 59.22)])
def test_loads_of_unequal_length_stay_inside_the_block(sky130, first, second):
    rec = record()
    for side in "pn":
        rec["devices"][f"pload_{side}"]["l"] = first
        rec["devices"][f"sload_{side}"]["l"] = second
    floorplan = comparator.plan(rec, sky130)
    longest = max(snake.finger_length for _, snake, _ in floorplan.resistors)
    assert floorplan.block_height == longest
    assert floorplan.block_top - longest >= sky130.rules["rail_height"] + sky130.rules["resistor_margin"] - 1e-9
    assert floorplan.channels["loads"].y0 >= floorplan.block_top


def test_loads_are_drawn_as_flattened_snakes(sky130, tmp_path):
    text = script_text(record("long_loads"), sky130, tmp_path)
    assert re.search(r"sky130_fd_pr__res_high_po_0p35 sky130 \{l [\d.]+ m 1 nx 10 guard 0 snake 1\}", text)
    for name in ("pload_p_0", "pload_n_1", "sload_p"):
        assert re.search(rf"getcell \S+ 180 child .*\n\s*identify {name}\n\s*flatten -doinplace {name}\n", text)


def test_garbled_load_length_is_named(sky130, tmp_path):
    rec = record("long_loads")
    rec["devices"]["sload_p"]["l"] = "long"
    with pytest.raises(MearungError, match=r"devices\.sload_p\.l"):
        comparator.write_script(rec, sky130, tmp_path)


def test_missing_fold_rule_is_named(tmp_path):
    kit = kit_copy(tmp_path, lambda text: re.sub(r"^load_finger_min = .*$", "", text, flags=re.MULTILINE))
    with pytest.raises(MearungError, match="load_finger_min"):
        comparator.write_script(record(), kit, tmp_path)


# RECORD ERRORS

def test_missing_device_is_named(sky130, tmp_path):
    rec = record()
    del rec["devices"]["pin_n"]
    with pytest.raises(MearungError, match="pin_n"):
        comparator.write_script(rec, sky130, tmp_path)


@pytest.mark.parametrize("key, value", [("w", "forty"), ("w", -40), ("l", 0), ("nf", 0),
                                        ("nf", 2.5), ("l", float("nan"))])
def test_garbled_size_is_named(sky130, tmp_path, key, value):
    rec = record()
    rec["devices"]["pref_p"][key] = value
    with pytest.raises(MearungError, match=rf"devices\.pref_p.*{key}"):
        comparator.write_script(rec, sky130, tmp_path)


def test_missing_size_key_is_named(sky130, tmp_path):
    rec = record()
    del rec["devices"]["ptail_n"]["nf"]
    with pytest.raises(MearungError, match=r"devices\.ptail_n.*'nf'"):
        comparator.write_script(rec, sky130, tmp_path)


def test_unequal_input_devices_fail(sky130, tmp_path):
    rec = record()
    rec["devices"]["pin_n"]["w"] = 48
    with pytest.raises(MearungError, match="differ in size"):
        comparator.write_script(rec, sky130, tmp_path)


def test_bad_stage_count_fails(sky130, tmp_path):
    rec = record()
    rec["stages"] = 3
    with pytest.raises(MearungError, match="stages"):
        comparator.write_script(rec, sky130, tmp_path)


def test_garbled_record_file_fails(tmp_path):
    path = tmp_path / "broken.sizing.json"
    path.write_text('{"cell": "comparator_sky130", "devices": {')
    with pytest.raises(MearungError, match="not valid JSON"):
        comparator.load_record(path)


# FINGERS AND MODEL BINS

def test_finger_width_at_the_bin_edge_keeps_its_fingers(sky130):
    size = {"model": sky130.nmos, "w": 0.84, "l": 0.5, "nf": 2}
    mos = comparator.finger_plan(sky130, "edge", size)
    assert (mos.fingers, mos.finger_width) == (2, 0.42)


def test_finger_width_just_under_the_bins_changes_finger_count(sky130):
    size = {"model": sky130.nmos, "w": 0.83, "l": 0.5, "nf": 2}
    mos = comparator.finger_plan(sky130, "under", size)
    assert (mos.fingers, mos.finger_width) == (1, 0.83)


def test_short_gates_are_drawn_as_one_finger(sky130):
    size = {"model": sky130.pmos, "w": 2.0, "l": 0.15, "nf": 2}
    mos = comparator.finger_plan(sky130, "short", size)
    assert (mos.fingers, mos.finger_width) == (1, 2.0)


# KIT ERRORS

def test_missing_tech_file_is_named(tmp_path):
    kit = kit_copy(tmp_path, lambda text: text.replace("sky130A.tech", "missing.tech"))
    with pytest.raises(MearungError, match=r"missing\.tech"):
        comparator.build(record(), kit, root=tmp_path / "build")


def test_missing_layout_rule_is_named(tmp_path):
    kit = kit_copy(tmp_path, lambda text: re.sub(r"^track_pitch = .*$", "", text, flags=re.MULTILINE))
    with pytest.raises(MearungError, match="track_pitch"):
        comparator.write_script(record(), kit, tmp_path)


def test_tap_distance_just_under_the_layout_fails(sky130, tmp_path):
    floorplan = comparator.plan(record(), sky130)
    farthest = floorplan.tap_reach
    kit = kit_copy(tmp_path, lambda text: re.sub(r"^tap_distance = .*$", f"tap_distance = {farthest - 0.01:.3f}",
                                                 text, flags=re.MULTILINE))
    with pytest.raises(MearungError, match="tap_distance"):
        comparator.plan(record(), kit)
    kit = kit_copy(tmp_path, lambda text: re.sub(r"^tap_distance = .*$", f"tap_distance = {farthest + 0.01:.3f}",
                                                 text, flags=re.MULTILINE))
    comparator.plan(record(), kit)


# COLUMNS

@pytest.mark.parametrize("wanted", [{"a": 5.0, "b": 5.2}, {"b": 5.0, "a": 5.2}])
def test_columns_keep_their_pitch_in_either_order(wanted):
    columns = place_columns(wanted, 0.6, 20.0, 0.8)
    low, high = sorted(columns.values())
    assert high - low >= 0.8 - 1e-9
    assert min(wanted, key=wanted.get) == min(columns, key=columns.get)


def test_columns_that_do_not_fit_fail():
    with pytest.raises(MearungError, match="columns do not fit"):
        place_columns({"a": 1.0, "b": 1.0, "c": 1.0}, 0.6, 1.9, 0.8)


# MAGIC

def test_magic_builds_the_placeholder_within_a_minute(sky130, tmp_path):
    start = time.monotonic()
    floorplan, gds = comparator.build(record(), sky130, root=tmp_path, timeout=60)
    assert time.monotonic() - start < 60
    assert gds.stat().st_size > 10000
    assert (tmp_path / "mag" / "comparator_sky130.mag").is_file()
    assert floorplan.area < 1650


def read_mag(path):
    """Rectangles by layer in um, and the generator parameters, of one .mag file."""
    scale, layer, rects, parameters = 0.01, None, {}, {}
    for line in path.read_text().splitlines():
        if line.startswith("magscale"):
            low, high = map(int, line.split()[1:])
            scale = 0.01 * low / high
        elif line.startswith("<< "):
            layer = line.strip("<> ")
        elif line.startswith("rect"):
            rects.setdefault(layer, []).append([int(v) * scale for v in line.split()[1:]])
        elif line.startswith("string parameters"):
            words = line.split()[2:]
            parameters = dict(zip(words[0::2], words[1::2]))
    return rects, parameters


def test_generator_geometry_matches_the_device_model(sky130, tmp_path):
    comparator.build(record("wide"), sky130, root=tmp_path, timeout=60)
    checked = 0
    for path in sorted((tmp_path / "mag").glob("sky130_fd_pr__*fet_01v8_*.mag")):
        rects, parameters = read_mag(path)
        polarity = "n" if "nfet" in path.name else "p"
        mos = Mos(path.stem, polarity, float(parameters["w"]), float(parameters["l"]), int(parameters["nf"]))
        contacts = sorted((r[0] + r[2]) / 2 for r in rects[f"{polarity}diffc"])
        assert contacts == pytest.approx(mos.contact_x(), abs=0.003), path.name
        diff = rects[f"{polarity}diffc"][0]
        assert diff[3] <= mos.diff_top + 1e-6 and diff[1] >= mos.diff_bottom - 1e-6
        pads = sorted(((r[0] + r[2]) / 2, (r[1] + r[3]) / 2) for r in rects["polycont"])
        assert [x for x, _ in pads] == pytest.approx(mos.gate_x(), abs=0.003), path.name
        assert {round(y, 3) for _, y in pads} == {round(mos.pad_y, 3)}, path.name
        checked += 1
    assert checked >= 5


def test_magic_error_raises_with_its_log(sky130, tmp_path):
    script = tmp_path / "broken.tcl"
    script.write_text('if {[catch {no_such_command} error]} {puts "MEARUNG ERROR: $error"}\nquit -noprompt\n')
    with pytest.raises(MearungError, match="no_such_command"):
        run_magic(sky130, script, tmp_path / "broken.log", [tmp_path / "never.gds"], timeout=60)


def test_magic_without_output_raises(sky130, tmp_path):
    script = tmp_path / "quiet.tcl"
    script.write_text("quit -noprompt\n")
    with pytest.raises(MearungError, match="never.gds"):
        run_magic(sky130, script, tmp_path / "quiet.log", [tmp_path / "never.gds"], timeout=60)


# FINGERS AGAINST THE NETLIST

def test_fingers_the_layout_cannot_draw_are_refused(sky130, tmp_path):
    rec = record()
    for name in ("lin_p", "lin_n"):
        rec["devices"][name]["nf"] = 2          # a 0.15 um gate is drawn as one finger
    with pytest.raises(MearungError, match=r"devices\.lin_[pn]: drawn as 1 x 2(\.0)? um, but the netlist gives nf = 2"):
        comparator.write_script(rec, sky130, tmp_path)


def test_input_fingers_other_than_drawn_are_refused(sky130, tmp_path):
    rec = record()
    for name in comparator.INPUTS:
        rec["devices"][name]["l"] = 0.15
    with pytest.raises(MearungError, match=r"devices\.pin_p: drawn as 1 x .* nf = 8"):
        comparator.write_script(rec, sky130, tmp_path)
