import json
import math
from dataclasses import dataclass, field
from pathlib import Path

from mearung import MearungError
from mearung.kits import load_kit
from mearung.layout import bins
from mearung.layout.magic import (RISER, VIA1_PAD, VIA2_PAD, Box, Layout, Mos, Snake, build_cell, snap,
                                  write_cell_script)
from mearung.netlist import comparator_netlist

PORTS = ["vinp", "vinn", "vtop", "vbot", "clk", "vbn", "q", "qb", "avdd", "avss"]
INPUTS = ["pin_p", "pref_p", "pref_n", "pin_n"]   # one period of the input row, mirror-symmetric
SHORT_GATE = 0.26                                  # below this, one finger only

# MIRROR SYMMETRY
# Every cell is drawn mirror-symmetric about its vertical axis, each net facing its mate.
MATES = [("vinp", "vinn"), ("vtop", "vbot"), ("tailp", "tailn"), ("o1p", "o1n"), ("o2p", "o2n"),
         ("lx", "ly"), ("lop", "lon"), ("q", "qb"), ("sq", "sqb")]
MATE = {a: b for pair in MATES for a, b in (pair, pair[::-1])}
AXIS_GAP = 1.4          # diffusion to diffusion across the axis, room for the track crossings
LOAD_AXIS_GAP = 1.8     # centre to centre of the two load fingers beside the axis
CROSS_GAP = 0.7         # via to via of a track crossing, across the axis
AXIS_KEEP = 1.05        # m3 columns to the axis, clear of the crossings

RULES = ("tap_distance", "cell_edge", "device_gap", "well_gap", "well_margin", "rail_height",
         "track_width", "track_pitch", "track_clearance", "channel_margin", "column_pitch",
         "resistor_pitch", "resistor_clearance", "resistor_margin", "load_finger_min")


@dataclass(frozen=True)
class Rules:
    tap_distance: float
    cell_edge: float
    device_gap: float
    well_gap: float
    well_margin: float
    rail_height: float
    track_width: float
    track_pitch: float
    track_clearance: float
    channel_margin: float
    column_pitch: float
    resistor_pitch: float
    resistor_clearance: float
    resistor_margin: float
    load_finger_min: float


def layout_rules(kit):
    values = {}
    for key in RULES:
        if key not in kit.rules:
            raise MearungError(f"{kit.path}: [rules] has no '{key}'")
        value = kit.rules[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise MearungError(f"{kit.path}: [rules] {key} is not a positive number ({value!r})")
        values[key] = float(value)
    return Rules(**values)


# SIZING RECORD

def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MearungError(f"{where}: not a number ({value!r})")
    if value <= 0:
        raise MearungError(f"{where}: must be positive ({value!r})")
    return float(value)


def check_record(record, kit, source="sizing record"):
    for key in ("cell", "stages", "devices"):
        if key not in record:
            raise MearungError(f"{source}: missing key '{key}'")
    if record.get("kit", kit.name) != kit.name:
        raise MearungError(f"{source}: kit: '{record['kit']}' given to the {kit.name} layout")
    if record["stages"] not in (1, 2):
        raise MearungError(f"{source}: stages: must be 1 or 2 ({record['stages']!r})")
    if not isinstance(record["devices"], dict):
        raise MearungError(f"{source}: devices: not a table")
    sizes = {}
    for name, device in record["devices"].items():
        where = f"{source}: devices.{name}"
        if not isinstance(device, dict):
            raise MearungError(f"{where}: not a table")
        for key in ("model", "l") + (() if device.get("model") == kit.resistor else ("w", "nf")):
            if key not in device:
                raise MearungError(f"{where}: missing key '{key}'")
        model = device["model"]
        if model not in (kit.nmos, kit.pmos, kit.resistor):
            raise MearungError(f"{where}.model: '{model}' is not a device of kit {kit.name}")
        length = _number(device["l"], f"{where}.l")
        if model == kit.resistor:
            strips = device.get("nf", 1)
            if isinstance(strips, bool) or not isinstance(strips, int) or strips < 1:
                raise MearungError(f"{where}.nf: not a positive whole number ({strips!r})")
            sizes[name] = {"model": model, "l": length, "nf": strips}
            continue
        width = _number(device["w"], f"{where}.w")
        fingers = device["nf"]
        if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
            raise MearungError(f"{where}.nf: not a positive whole number ({fingers!r})")
        if length < kit.lmin_um or width < kit.wmin_um:
            raise MearungError(f"{where}: w {width} l {length} below the kit minimum")
        sizes[name] = {"model": model, "w": width, "l": length, "nf": fingers}
    return sizes


def parse_netlist(text):
    """Instances of the comparator subcircuit: name -> (nodes, model, parameters)."""
    instances = {}
    for line in text.splitlines():
        if not line.startswith("x"):
            continue
        words = line.split()
        params = [w for w in words if "=" in w]
        plain = [w for w in words[1:] if "=" not in w]
        instances[words[0][1:]] = (plain[:-1], plain[-1], params)
    return instances


# DEVICE SHAPES

def finger_plan(kit, name, size):
    """Finger width and count for one device, avoiding widths outside the model bins."""
    fingers = 1 if size["l"] < SHORT_GATE else size["nf"]
    width = size["w"]
    polarity = "n" if size["model"] == kit.nmos else "p"
    tried = []
    for candidate in [fingers] + [f for step in range(1, 5) for f in (fingers + step, fingers - step)]:
        if candidate < 1:
            continue
        finger = snap(width / candidate)
        tried.append(f"{candidate} x {finger}")
        if abs(finger * candidate - width) > 0.001 * width:
            continue
        if bins.covered(kit, size["model"], finger, size["l"]):
            return Mos(size["model"], polarity, finger, size["l"], candidate)
    raise MearungError(f"devices.{name}: no finger split of w {width} l {size['l']} lies in a model bin "
                       f"(tried {', '.join(tried)})")


@dataclass
class Point:
    net: str
    x: float


@dataclass
class Row:
    name: str
    items: list = field(default_factory=list)     # (instance, Mos, x, gate net, stripe nets)
    half: float = 0.0                             # axis to the row's outer edge
    pad_y: float = 0.0                            # set when stacked
    well: tuple = None                            # n-well left and right edges

    def add(self, instance, mos, gate, stripes, x):
        self.items.append((instance, mos, x, gate, stripes))

    @property
    def width(self):
        return 2 * self.half

    def gate_points(self):
        return [Point(gate, x) for _, _, x, gate, _ in self.items]

    def stripe_points(self):
        points = []
        for _, mos, x, _, stripes in self.items:
            for cx, net in zip(mos.contact_x(), stripes):
                points.append(Point(net, x + cx))
        return points

    def moved(self, dx):
        self.items = [(instance, mos, snap(x + dx), gate, stripes) for instance, mos, x, gate, stripes in self.items]
        if self.well:
            self.well = (snap(self.well[0] + dx), snap(self.well[1] + dx))

    @property
    def rise(self):
        """diffusion top above the gate pad line, over the whole row"""
        return max(mos.diff_top - mos.pad_y for _, mos, _, _, _ in self.items)

    @property
    def drop(self):
        return max(mos.pad_y - mos.bottom for _, mos, _, _, _ in self.items)


def stripe_nets(fingers, source, drain):
    return [source if index % 2 == 0 else drain for index in range(fingers + 1)]


def fill_row(row, entries, rules):
    """Place entries left to right about an axis at x = 0; the entries must mirror each other."""
    count = len(entries)
    if count % 2:
        raise MearungError(f"row {row.name}: {count} devices cannot sit in mirror pairs")
    right = entries[count // 2:]
    positions = []
    x = AXIS_GAP / 2
    for index, (_, mos, _, _) in enumerate(right):
        if index:
            x += rules.well_gap if mos.polarity != right[index - 1][1].polarity else rules.device_gap
        positions.append(x + mos.half_width)
        x += 2 * mos.half_width
    xs = [-value for value in reversed(positions)] + positions
    for (instance, mos, gate, stripes), x in zip(entries, xs):
        row.add(instance, mos, gate, stripes, snap(x))
    row.half = snap(x + rules.cell_edge)
    pmos = [(x - mos.half_width, x + mos.half_width) for _, mos, x, _, _ in row.items if mos.polarity == "p"]
    if pmos:
        left, right = min(a for a, _ in pmos), max(b for _, b in pmos)
        row.well = (snap(left - rules.well_margin), snap(right + rules.well_margin))


# CHANNELS

@dataclass
class Channel:
    name: str
    rules: Rules
    points: list = field(default_factory=list)
    wires: list = field(default_factory=list)    # (net, track, x1, x2) of each metal2 piece
    crossings: list = field(default_factory=list)  # (net on the lower track at left, its mate, lower track)
    count: int = 0
    axis: float = 0.0
    y0: float = 0.0

    @property
    def height(self):
        return 2 * self.rules.channel_margin + max(self.count, 1) * self.rules.track_pitch

    @property
    def top(self):
        return self.y0 + self.height

    @property
    def tracks(self):
        return {net for net, _, _, _ in self.wires}

    def level(self, track):
        return self.y0 + self.rules.channel_margin + (track + 0.5) * self.rules.track_pitch

    def track_y(self, net, x):
        for name, track, x1, x2 in self.wires:
            if name == net and x1 - 1e-6 <= x <= x2 + 1e-6:
                return self.level(track)
        raise MearungError(f"channel {self.name}: no wire of {net} at x {x:.3f}")

    def nets(self):
        return sorted({p.net for p in self.points})

    def pack(self, columns, axis):
        """Mirror-symmetric tracks: a net and its mate share a track, one each side of the axis.

        A net with points on both sides of its mate takes two tracks with its mate and changes
        track with it at the axis, so each of the two runs as long beside the same neighbours.
        """
        self.axis = axis
        rules = self.rules
        half = VIA2_PAD / 2
        xs = {}
        for point in self.points:
            xs.setdefault(point.net, []).append(point.x)
        for net in xs:
            xs[net] += columns.get(net, [])

        slots = []
        for net in sorted(xs):
            mate = MATE.get(net, net)
            if mate == net:
                reach = max(abs(x - axis) for x in xs[net]) + half
                slots.append(("single", net, None, axis - reach, axis))
                continue
            if mate in xs and mate < net:
                continue
            if mate not in xs:
                reach = max(abs(x - axis) for x in xs[net]) + half
                slots.append(("single", net, None, axis - reach, axis))
                continue
            own, other = xs[net], xs[mate]
            direct = [x for x in own if x < axis] + [2 * axis - x for x in other if x > axis]
            crossed = [x for x in other if x < axis] + [2 * axis - x for x in own if x > axis]
            if not direct:
                net, mate, direct, crossed = mate, net, crossed, direct
            low = min(direct + crossed) - half
            high = max(direct) + half
            if crossed or high + rules.track_clearance / 2 > axis:
                slots.append(("crossing", net, mate, low, axis))
            else:
                slots.append(("pair", net, mate, low, high))

        occupied = []
        crossing_tracks = []

        def free(track, low, high):
            while len(occupied) <= track:
                occupied.append([])
            return all(end + rules.track_clearance <= low or high + rules.track_clearance <= start
                       for start, end in occupied[track])

        for kind, net, mate, low, high in sorted(slots, key=lambda slot: (slot[3], slot[1])):
            track = 0
            while True:
                if kind != "crossing" and free(track, low, high):
                    break
                if kind == "crossing" and free(track, low, high) and free(track + 1, low, high) \
                        and all(abs(track - other) >= 3 for other in crossing_tracks):
                    break
                track += 1
            occupied[track].append((low, high))
            mirror = 2 * axis
            if kind == "single":
                self.wires.append((net, track, low, mirror - low))
            elif kind == "pair":
                self.wires += [(net, track, low, high), (mate, track, mirror - high, mirror - low)]
            else:
                occupied[track + 1].append((low, high))
                crossing_tracks.append(track)
                inner = axis - CROSS_GAP / 2 + half
                self.wires += [(net, track, low, inner), (mate, track, mirror - inner, mirror - low),
                               (mate, track + 1, low, inner), (net, track + 1, mirror - inner, mirror - low)]
                self.crossings.append((net, mate, track))
        self.count = len(occupied)


def place_columns(wanted, low, high, pitch):
    """Spread m3 columns so that neighbours keep their pitch, near the x each net wants."""
    order = sorted(wanted, key=lambda net: (wanted[net], net))
    xs = []
    for net in order:
        x = max(wanted[net], low)
        if xs and x < xs[-1] + pitch:
            x = xs[-1] + pitch
        xs.append(x)
    overflow = xs[-1] - high if xs else 0
    if overflow > 0:
        for index in range(len(xs) - 1, -1, -1):
            limit = high if index == len(xs) - 1 else xs[index + 1] - pitch
            xs[index] = min(xs[index], limit)
    if xs and xs[0] < low - 1e-9:
        raise MearungError(f"{len(xs)} m3 columns do not fit between x {low:.2f} and {high:.2f} um")
    return {net: snap(x) for net, x in zip(order, xs)}


# LOAD FOLDING

def fold(model, length, target, shortest):
    """The even finger count that brings a load's fingers nearest to the target length."""
    fingers = max(2, 2 * round((length + Snake.head_loss) / (2 * target)))
    snake = Snake.folded(model, length, fingers)
    while snake.finger_length < shortest and fingers > 2:
        fingers -= 2
        snake = Snake.folded(model, length, fingers)
    if snake.finger_length < shortest:
        raise MearungError(f"a load of {length} um is too short to fold into fingers "
                           f"of at least {shortest} um")
    return snake


def strip_order(strips):
    """Load strips left to right: the stage listed first in the middle, the two sides of each as ABBA."""
    stages = {}
    for instance in strips:
        device = instance if instance.count("_") < 2 else instance.rsplit("_", 1)[0]
        stage, _, side = device.rpartition("_")
        stages.setdefault(stage, {}).setdefault(side, []).append(instance)
    order = []
    for sides in stages.values():
        groups = [sorted(names) for _, names in sorted(sides.items())]
        if len(groups) == 2 and len(groups[0]) == len(groups[1]):
            sequence = []
            for index, pair in enumerate(zip(*groups)):
                sequence += pair if index % 2 == 0 else pair[::-1]
        else:
            sequence = [name for group in groups for name in group]
        half = len(sequence) // 2
        order = sequence[:half] + order + sequence[half:]
    return order


# FLOORPLAN

class Floorplan:
    def __init__(self, record, kit, finger_target=12.0):
        self.finger_target = finger_target     # wanted finger length of the folded loads
        self.kit = kit
        self.rules = layout_rules(kit)
        self.record = record
        self.cell = record["cell"]
        self.sizes = check_record(record, kit)
        self.netlist = parse_netlist(comparator_netlist(record))
        self.layout = Layout(self.cell)
        self.rows = {}
        self.resistors = []

    # DEVICE ROWS
    def _size(self, instance):
        """Sizing entry of a netlist instance; parallel strips are named DEVICE_N."""
        if instance in self.sizes:
            return self.sizes[instance]
        base = instance.rsplit("_", 1)[0]
        if base in self.sizes:
            return self.sizes[base]
        raise MearungError(f"{self.cell}: netlist instance {instance} has no entry in devices")

    def _mos(self, name):
        nodes, model, _ = self.netlist[name]
        drain, gate, source, body = nodes
        size = self._size(name)
        expected = "avss" if model == self.kit.nmos else "avdd"
        if body != expected:
            raise MearungError(f"devices.{name}: body on {body}, the layout ties it to {expected}")
        return size, drain, gate, source

    def _plan(self, name, size):
        """Finger plan of a transistor, which must draw the fingers its netlist line gives."""
        device = finger_plan(self.kit, name, size)
        params = dict(word.split("=", 1) for word in self.netlist[name][2])
        if params.get("nf") != str(device.fingers):
            # LVS compares total widths only, so a schematic nf that the layout does not draw
            # would pass it while the sizing and its device check simulate other fingers.
            raise MearungError(f"devices.{name}: drawn as {device.fingers} x {device.finger_width} um, but "
                               f"the netlist gives nf = {params.get('nf', 'none')}")
        return device

    def build_rows(self):
        for name in INPUTS:
            if name not in self.netlist:
                raise MearungError(f"{self.cell}: no input device {name} in the netlist")
        plans = {}
        for name in INPUTS:
            size, _, _, _ = self._mos(name)
            plans[name] = (size, self._plan(name, size))
        shapes = {(m.finger_width, m.length, m.fingers) for _, m in plans.values()}
        if len(shapes) != 1:
            raise MearungError(f"{self.cell}: input devices {', '.join(INPUTS)} differ in size, so they "
                               "cannot share one interdigitated row")
        mos = plans[INPUTS[0]][1]
        per_unit = 2 if mos.fingers % 2 == 0 and mos.length >= SHORT_GATE else 1
        unit = Mos(mos.model, "n", mos.finger_width, mos.length, per_unit)
        units = mos.fingers // per_unit

        # Units run forward and backward, palindromic about the middle, so every pair keeps a common centroid
        entries = [("dummy_l", unit, "avss", ["avss"] * (per_unit + 1))]
        for index in range(units):
            order = INPUTS if min(index, units - 1 - index) % 2 == 0 else INPUTS[::-1]
            for name in order:
                _, drain, gate, source = self._mos(name)
                stripes = [source, drain, source][:per_unit + 1]
                if index * len(INPUTS) + order.index(name) >= units * len(INPUTS) // 2:
                    stripes = stripes[::-1]
                entries.append((f"{name}_u{index}", unit, gate, stripes))
        entries.append(("dummy_r", unit, "avss", ["avss"] * (per_unit + 1)))
        row = Row("input")
        fill_row(row, entries, self.rules)
        self.rows["input"] = row

        rest = [name for name in self.netlist if name not in INPUTS]
        left = self._left_half(rest, row)
        entries = []
        for model in (self.kit.nmos, self.kit.pmos):
            for name, instance, size, stripes, gate in left:
                if self.netlist[name][1] == model:
                    # A device split about the axis is drawn as two halves, which LVS merges
                    plan = self._plan(name, size) if instance == name else finger_plan(self.kit, name, size)
                    entries.append((instance, plan, gate, stripes))
        mirrored = []
        for instance, mos, gate, stripes in reversed(entries):
            if instance.endswith("_left"):
                other = self.mirror_of[instance]
                mirrored.append((other, self.right_halves[other], gate, stripes[::-1]))
            else:
                mirror = self.mirror_of[instance]
                mirrored.append((mirror, mos, MATE.get(gate, gate), [MATE.get(n, n) for n in stripes[::-1]]))
        row = Row("core")
        fill_row(row, entries + mirrored, self.rules)
        if row.well is None:
            raise MearungError(f"{self.cell}: no PMOS device in the netlist")
        self.rows["core"] = row

        for name in rest:
            nodes, model, _ = self.netlist[name]
            if model == self.kit.resistor:
                top, bottom = nodes[0], nodes[1]
                if bottom == "avdd":
                    top, bottom = bottom, top
                if top != "avdd":
                    raise MearungError(f"devices.{name}: a load resistor needs one end on avdd")
                snake = fold(model, self._size(name)["l"], self.finger_target, self.rules.load_finger_min)
                self.resistors.append((name, snake, bottom))
            elif model not in (self.kit.nmos, self.kit.pmos):
                raise MearungError(f"devices.{name}: model {model} has no layout")
        if not self.resistors:
            raise MearungError(f"{self.cell}: no load resistor in the netlist")
        place = {name: index for index, name in enumerate(strip_order([item[0] for item in self.resistors]))}
        self.resistors.sort(key=lambda item: place[item[0]])

        # Turn the loads round when that puts more of their nets on the side those nets already hold
        sides = {}
        for point in self.rows["input"].stripe_points() + self.rows["core"].stripe_points() \
                + self.rows["core"].gate_points():
            sides.setdefault(point.net, []).append(-1 if point.x < 0 else 1)
        count = len(self.resistors)
        score = 0
        for index, (_, _, net) in enumerate(self.resistors):
            if net in MATE and count % 2 == 0:
                score += sum(sides.get(net, [])) * (1 if index < count // 2 else -1)
        if score > 0:
            self.resistors.reverse()

    def _left_half(self, names, input_row):
        """Left half of the core row: of each mirror pair the device that crosses fewest nets, and
        the left half of each device that is its own mirror."""
        mos = [name for name in names if self.netlist[name][1] in (self.kit.nmos, self.kit.pmos)]
        nodes = {}
        for name in mos:
            _, drain, gate, source = self._mos(name)
            nodes[name] = (drain, gate, source)
        self.mirror_of = {}
        self.right_halves = {}
        gates, stripes = set(), set()
        held = {point.net for point in input_row.stripe_points() + input_row.gate_points() if point.x < 0}
        left = []
        for name in mos:
            if name in self.mirror_of:
                continue
            drain, gate, source = nodes[name]
            swapped = tuple(MATE.get(n, n) for n in (drain, gate, source))
            size = self._size(name)
            if swapped == (drain, gate, source):
                # Split in two, one half each side of the axis. The generator draws widths on a
                # 0.01 um grid, so an odd width leaves the right half 0.01 um wider.
                fingers = max(1, size["nf"] // 2)
                narrow = math.floor(size["w"] * 50 + 1e-6) / 100
                half = dict(size, w=narrow, nf=fingers)
                wide = dict(half, w=round(size["w"] - narrow, 3))
                self.right_halves[f"{name}_right"] = finger_plan(self.kit, name, wide)
                self.mirror_of[f"{name}_left"] = f"{name}_right"
                left.append((name, f"{name}_left", half, stripe_nets(finger_plan(self.kit, name, half).fingers,
                                                                   source, drain), gate))
                continue
            mirror = next((other for other in mos if other != name and other not in self.mirror_of
                           and nodes[other] == swapped and self.netlist[other][1] == self.netlist[name][1]), None)
            if mirror is None:
                raise MearungError(f"devices.{name}: no device mirrors it, so the layout cannot be symmetric")
            if self._size(mirror) != size:
                raise MearungError(f"devices.{name} and devices.{mirror} differ in size, so they cannot mirror "
                                   "each other")

            def cost(candidate):
                d, g, s = nodes[candidate]
                crossed = (MATE.get(g) in gates) + (MATE.get(d) in stripes) + (MATE.get(s) in stripes)
                return crossed, -len({d, g, s} & (held | gates | stripes))

            if cost(mirror) < cost(name):
                name, mirror = mirror, name
            self.mirror_of[name] = mirror
            self.mirror_of[mirror] = name
            drain, gate, source = nodes[name]
            gates.add(gate)
            stripes.update((drain, source))
            left.append((name, name, size, stripe_nets(finger_plan(self.kit, name, size).fingers, source, drain), gate))
        return left

    # ROUTING AND STACKING
    def route(self):
        rows = self.rows
        rules = self.rules

        # folded loads side by side under the input row, heads up, about the axis
        count = len(self.resistors)
        offsets = [0.0] * count
        right = range(count // 2, count)
        x = LOAD_AXIS_GAP / 2 - Snake.finger_width / 2 if count % 2 == 0 else None
        for index in right:
            snake = self.resistors[index][1]
            if x is None:
                offsets[index] = 0.0
                x = snake.width / 2
                continue
            if index > count // 2:
                x += rules.resistor_pitch - Snake.finger_width
            offsets[index] = x + snake.width / 2
            x += snake.width
            mirror = count - 1 - index
            if mirror != index:
                offsets[mirror] = -offsets[index]
        span = 2 * x
        half = max(max(row.half for row in rows.values()), span / 2 + rules.resistor_margin)
        self.width = 2 * snap(math.ceil(half / 0.005 - 1e-6) * 0.005)
        self.axis = self.width / 2
        for row in rows.values():
            row.moved(self.axis)
        self.res_x = [snap(self.axis + offset) for offset in offsets]
        load_points = []
        for (_, snake, net), center in zip(self.resistors, self.res_x):
            for offset, end_net in zip(self._heads(snake, center), ("avdd", net)):
                load_points.append(Point(end_net, center + offset))
        self.block_height = max(snake.finger_length for _, snake, _ in self.resistors)

        channels = {}
        for name, row in rows.items():
            gates = Channel(f"{name}_gates", rules, row.gate_points())
            stripes = Channel(f"{name}_stripes", rules, row.stripe_points())
            channels[gates.name], channels[stripes.name] = gates, stripes
        loads = Channel("loads", rules, load_points)
        channels["loads"] = loads
        self.channels = channels

        # nets on more than one channel, or on a rail, get an m3 column, placed on the left and mirrored
        where = {}
        for channel in channels.values():
            for net in channel.nets():
                where.setdefault(net, set()).add(channel.name)
        points = {}
        for channel in channels.values():
            for point in channel.points:
                points.setdefault(point.net, []).append(point.x)
        axis = self.axis
        wanted, placed = {}, set()
        for net, names in sorted(where.items()):
            if not (len(names) > 1 or net in ("avss", "avdd")) or net in placed:
                continue
            mate = MATE.get(net, net)
            placed.update((net, mate))
            xs, others = points[net], points.get(mate, [])
            if mate != net and sum(x < axis for x in others) > sum(x < axis for x in xs):
                net, mate, xs, others = mate, net, others, xs
            folded = sorted(min(x, 2 * axis - x) for x in xs + ([2 * axis - x for x in others] if mate != net else []))
            wanted[net] = folded[len(folded) // 2]
        left = place_columns(wanted, rules.cell_edge, axis - AXIS_KEEP, rules.column_pitch)
        self.columns = {}
        for net, x in left.items():
            mate = MATE.get(net, net)
            if mate == net:
                self.columns[net] = [x, snap(2 * axis - x)]
            else:
                self.columns[net] = [x]
                self.columns[mate] = [snap(2 * axis - x)]
        for channel in channels.values():
            channel.pack(self.columns, axis)

        # bottom to top: avss rail, loads, load channel, input row, tap rail, core row, avdd rail
        self._stack(0.0)
        row = rows["input"]
        short = rules.resistor_clearance - (row.pad_y - row.drop - self.block_top)
        if short > 0:
            self._stack(short)

    def _heads(self, snake, center):
        """Avdd end and net end of a load; loads right of the axis have them the other way round."""
        low, high = snake.head_x()
        return (high, low) if center > self.axis + 1e-6 else (low, high)

    def _stack(self, slack):
        rows, channels = self.rows, self.channels
        rail = self.rules.rail_height
        y = rail + self.rules.resistor_margin
        self.rail_bottom = Box(0, 0, self.width, rail)
        self.block_top = y + self.block_height
        y = self.block_top
        channels["loads"].y0 = y
        y += channels["loads"].height
        y += slack
        for name in ("input", "core"):
            row = rows[name]
            gates, stripes = channels[f"{name}_gates"], channels[f"{name}_stripes"]
            gates.y0 = y
            y += gates.height
            row.pad_y = y + row.drop + 0.1
            y = row.pad_y + row.rise + 0.13
            stripes.y0 = y
            y += stripes.height
            if name == "input":
                self.rail_middle = Box(0, y + 0.2, self.width, y + 0.2 + rail)
                y += rail + 0.4
        self.nwell_bottom = rows["core"].pad_y - rows["core"].drop - self.rules.well_margin
        self.rail_top = Box(0, y, self.width, y + rail)
        self.height = snap(y + rail)

    # DRAWING
    def draw(self):
        layout = self.layout
        for name, row in self.rows.items():
            for instance, mos, x, gate, stripes in row.items:
                origin_y = row.pad_y - mos.pad_y
                layout.place(instance, mos, x, origin_y)
                self._gate(mos, x, origin_y, gate, self.channels[f"{name}_gates"])
                for cx, net in zip(mos.contact_x(), stripes):
                    self._riser_up(x + cx, origin_y + mos.diff_top, net, self.channels[f"{name}_stripes"])

        self._draw_loads()

        self._tracks()
        self._rails()
        self._check_taps()
        self._columns()
        self._ports()

    def _check_taps(self):
        limit = self.rules.tap_distance
        self.tap_reach = 0.0
        for row in self.rows.values():
            for instance, mos, x, _, _ in row.items:
                origin_y = row.pad_y - mos.pad_y
                y1, y2 = origin_y + mos.diff_bottom, origin_y + mos.diff_top
                x1, x2 = x - mos.half_width, x + mos.half_width
                distances = []
                for polarity, tap in self.taps:
                    if polarity != mos.polarity:
                        continue
                    dx = max(tap.x1 - x2, x1 - tap.x2, 0.0)
                    dy = max(tap.y1 - y2, y1 - tap.y2, 0.0)
                    distances.append(math.hypot(dx, dy))
                if distances:
                    self.tap_reach = max(self.tap_reach, min(distances))
                if not distances or min(distances) > limit:
                    nearest = f"{min(distances):.2f} um" if distances else "no tap"
                    raise MearungError(f"{self.cell}: {instance} is {nearest} from its tap, "
                                       f"over the kit's tap_distance of {limit} um")

    def _draw_loads(self):
        """Snakes turned heads up, each head strapped to its track in the load channel."""
        layout = self.layout
        loads = self.channels["loads"]
        top = self.block_top
        for (instance, snake, net), x in zip(self.resistors, self.res_x):
            # Flattened, so that Magic draws one rpm implant over the neighbouring loads
            # rather than one for each subcell, whose edges would be 0.08 um apart.
            layout.place(instance, snake, x, top - snake.finger_length / 2, orient=180, flat=True)
            for offset, end_net in zip(self._heads(snake, x), ("avdd", net)):
                head_x = x + offset
                ty = loads.track_y(end_net, head_x)
                for layer, box in snake.head_shapes(head_x, top):
                    layout.rect(layer, box)
                layout.rect("metal1", Box(head_x - RISER / 2, top - 0.2, head_x + RISER / 2, ty))
                layout.via1(head_x, ty)

    def _gate(self, mos, x, origin_y, net, channel):
        layout = self.layout
        pad_y = origin_y + mos.pad_y
        gates = mos.gate_x()
        half = mos.pad_half_width
        layout.rect("metal1", Box(x + gates[0] - half, pad_y - 0.115, x + gates[-1] + half, pad_y + 0.115))
        ty = channel.track_y(net, x)
        layout.rect("metal1", Box(x - RISER / 2, ty - VIA1_PAD / 2, x + RISER / 2, pad_y))
        layout.via1(x, ty)

    def _riser_up(self, x, start, net, channel):
        ty = channel.track_y(net, x)
        self.layout.rect("metal1", Box(x - RISER / 2, start - 0.1, x + RISER / 2, ty + VIA1_PAD / 2))
        self.layout.via1(x, ty)

    def _tracks(self):
        layout = self.layout
        half = self.rules.track_width / 2
        for channel in self.channels.values():
            for _, track, x1, x2 in channel.wires:
                y = channel.level(track)
                layout.rect("metal2", Box(x1, y - half, x2, y + half))

            # A crossing swaps two tracks at the axis: the lower-left net climbs on metal3
            # and its mate drops on metal1, between the vias that end the four pieces.
            for _, _, track in channel.crossings:
                low, high = channel.level(track), channel.level(track + 1)
                left, right = channel.axis - CROSS_GAP / 2, channel.axis + CROSS_GAP / 2
                pad = VIA2_PAD / 2
                layout.via2(left, low)
                layout.via2(right, high)
                layout.rect("metal3", Box(left - pad, low - pad, left + pad, high + pad))
                layout.rect("metal3", Box(left - pad, high - pad, right + pad, high + pad))
                layout.via1(left, high)
                layout.via1(right, low)
                layout.rect("metal1", Box(left - RISER / 2, low - RISER / 2, left + RISER / 2, high))
                layout.rect("metal1", Box(left - RISER / 2, low - RISER / 2, right, low + RISER / 2))

    def _tap_rail(self, box, kind, tap=None):
        """A metal rail over box, with its tap diffusion along tap (box by default)."""
        layout = self.layout
        tap = tap or box
        diff, contact = ("psubdiff", "psubdiffcont") if kind == "p" else ("nsubdiff", "nsubdiffcont")
        cy = (box.y1 + box.y2) / 2
        layout.rect("metal1", box)
        layout.rect("metal2", box)
        layout.rect(diff, Box(tap.x1 + 0.2, cy - 0.2, tap.x2 - 0.2, cy + 0.2))
        layout.rect("locali", Box(tap.x1 + 0.25, cy - 0.17, tap.x2 - 0.25, cy + 0.17))
        layout.rect(contact, Box(tap.x1 + 0.35, cy - 0.085, tap.x2 - 0.35, cy + 0.085))
        layout.rect("viali", Box(tap.x1 + 0.35, cy - 0.085, tap.x2 - 0.35, cy + 0.085))
        layout.rect("via1", Box(tap.x1 + 0.35, cy - 0.13, tap.x2 - 0.35, cy + 0.13))

    def _rails(self):
        layout = self.layout
        self._tap_rail(self.rail_bottom, "p")
        self._tap_rail(self.rail_middle, "p")
        core = self.rows["core"]
        well = Box(core.well[0], self.nwell_bottom, core.well[1], self.rail_top.y2)
        top = self.rail_top
        layout.rect("metal1", top)
        layout.rect("metal2", top)
        layout.rect("nwell", well)
        self._tap_rail(Box(well.x1, top.y1, well.x2, top.y2), "n")
        self.taps = [("n", self.rail_bottom), ("n", self.rail_middle), ("p", Box(well.x1, top.y1, well.x2, top.y2))]

    def _column_ys(self, net, x):
        rails = {"avss": [self.rail_bottom, self.rail_middle], "avdd": [self.rail_top]}
        ys = [c.track_y(net, x) for c in self.channels.values() if net in c.tracks]
        return ys + [(r.y1 + r.y2) / 2 for r in rails.get(net, [])]

    def _columns(self):
        layout = self.layout
        half = VIA2_PAD / 2
        for net, xs in self.columns.items():
            for x in xs:
                ys = self._column_ys(net, x)
                for y in ys:
                    layout.via2(x, y)
                layout.rect("metal3", Box(x - half, min(ys) - half, x + half, max(ys) + half))

    def _ports(self):
        layout = self.layout
        for index, net in enumerate(PORTS, start=1):
            if net == "avss":
                box, layer = self.rail_bottom, "metal2"
            elif net == "avdd":
                box, layer = self.rail_top, "metal2"
            elif net in self.columns:
                x = self.columns[net][0]
                y = self._column_ys(net, x)[0]
                box, layer = Box(x - 0.15, y - 0.15, x + 0.15, y + 0.15), "metal3"
            else:
                channel = next((c for c in self.channels.values() if net in c.tracks), None)
                if channel is None:
                    raise MearungError(f"{self.cell}: port {net} has no wire in the layout")
                _, track, x1, _ = next(wire for wire in channel.wires if wire[0] == net)
                y = channel.level(track)
                box, layer = Box(x1 + 0.05, y - 0.1, x1 + 0.35, y + 0.1), "metal2"
            layout.label(net, layer, box, index)

    def plan(self):
        self.build_rows()
        self.route()
        self.draw()
        return self.layout

    @property
    def area(self):
        return self.width * self.height


def plan(record, kit):
    """The smallest floorplan over the finger lengths that fold the loads differently."""
    rules = layout_rules(kit)
    lengths = sorted({size["l"] for size in check_record(record, kit).values() if size["model"] == kit.resistor})
    targets = {}
    target = rules.load_finger_min
    while True:
        folds = tuple(fold(kit.resistor, length, target, rules.load_finger_min).fingers for length in lengths)
        targets.setdefault(folds, target)
        if not lengths or target > max(lengths) + Snake.head_loss:
            break
        target += 0.25
    best = None
    for target in targets.values():
        floorplan = Floorplan(record, kit, finger_target=target)
        floorplan.plan()
        if best is None or (floorplan.area, floorplan.height) < (best.area, best.height):
            best = floorplan
    return best


def write_script(record, kit, root="build/sky130"):
    floorplan = plan(record, kit)
    script, gds = write_cell_script(floorplan, kit, root)
    return floorplan, script, gds


def build(record, kit=None, root="build/sky130", timeout=600):
    kit = kit or load_kit(record.get("kit", "sky130"))
    return build_cell(plan, record, kit, root, timeout)


def load_record(path):
    path = Path(path)
    try:
        return json.loads(path.read_text())
    except FileNotFoundError:
        raise MearungError(f"{path}: sizing record not found") from None
    except json.JSONDecodeError as error:
        raise MearungError(f"{path}: not valid JSON ({error})") from None
