import math
from dataclasses import dataclass, field

from mearung import MearungError
from mearung.bias import DEVICES, netlist as bias_netlist
from mearung.kits import load_kit
from mearung.layout.comparator import Floorplan as ComparatorFloorplan
from mearung.layout.comparator import (SHORT_GATE, Channel, Point, Row, finger_plan, fold, layout_rules,
                                       parse_netlist, place_columns, stripe_nets)
from mearung.layout.magic import (RISER, VIA1_PAD, VIA2_PAD, Box, Layout, Mos, Snake, build_cell, snap,
                                  write_cell_script)

PORTS = ["iout", "vbn", "avdd", "avss"]
NMOS_PAIR = ("core_n1", "core_n2")      # common centroid, core_n2 on the resistor
PMOS_PAIR = ("core_p1", "core_p2")      # interdigitated mirror
RESISTOR = "core_r"
OUTPUT = "out_p"                        # split into chunks that fit the row width
PULL_UP = ("start_pa", "start_pb")      # kept side by side, su between them
KICK = "start_kick"
RAILS = {"n": "avss", "p": "avdd"}
WIDTH_STEP = 0.5                        # row widths tried by the floorplan search


# SIZING RECORD

def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MearungError(f"{where}: not a number ({value!r})")
    if value <= 0:
        raise MearungError(f"{where}: must be positive ({value!r})")
    return float(value)


def _count(value, where):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise MearungError(f"{where}: not a positive whole number ({value!r})")
    return value


def check_record(record, kit, source="sizing record"):
    """Sizes of every device of the bias generator, and the dummy strips at each end of the resistor."""
    if not isinstance(record, dict):
        raise MearungError(f"{source}: not a table")
    for key in ("cell", "devices", "resistor_dummies"):
        if key not in record:
            raise MearungError(f"{source}: missing key '{key}'")
    if record.get("kit", kit.name) != kit.name:
        raise MearungError(f"{source}: kit: '{record['kit']}' given to the {kit.name} layout")
    if not isinstance(record["cell"], str) or not record["cell"]:
        raise MearungError(f"{source}: cell: not a name ({record['cell']!r})")
    if not isinstance(record["devices"], dict):
        raise MearungError(f"{source}: devices: not a table")
    dummies = _count(record["resistor_dummies"], f"{source}: resistor_dummies")
    sizes = {}
    for name in DEVICES:
        where = f"{source}: devices.{name}"
        device = record["devices"].get(name)
        if device is None:
            raise MearungError(f"{source}: missing key 'devices.{name}'")
        if not isinstance(device, dict):
            raise MearungError(f"{where}: not a table")
        for key in ("model", "w", "l", "nf"):
            if key not in device:
                raise MearungError(f"{where}: missing key '{key}'")
        model = device["model"]
        allowed = (kit.resistor,) if name == RESISTOR else (kit.nmos, kit.pmos)
        if model not in allowed:
            raise MearungError(f"{where}.model: '{model}' is not a {'resistor' if name == RESISTOR else 'MOS'} "
                               f"of kit {kit.name}")
        width = _number(device["w"], f"{where}.w")
        length = _number(device["l"], f"{where}.l")
        fingers = _count(device["nf"], f"{where}.nf")
        if name == RESISTOR:
            if abs(width - kit.resistor_width_um) > 1e-6:
                raise MearungError(f"{where}.w: {width} um, but every strip is the kit's "
                                   f"{kit.resistor_width_um} um unit")
        elif length < kit.lmin_um or width / fingers < kit.wmin_um:
            raise MearungError(f"{where}: w {width} l {length} nf {fingers} below the kit minimum")
        sizes[name] = {"model": model, "w": width, "l": length, "nf": fingers}
    return sizes, dummies


# UNITS AND ORDER

def drawn_fingers(kit, name, size):
    """The record's fingers as one generator device, which must lie in a model bin."""
    mos = finger_plan(kit, name, size)
    if mos.fingers != size["nf"]:
        raise MearungError(f"devices.{name}: drawn as {mos.fingers} x {mos.finger_width} um, but the record "
                           f"gives nf = {size['nf']}")
    return mos


def pair_units(names, plans):
    """Unit device of a matched pair and how many units each side has.

    Units of two fingers share their source, but one-finger units are taken where only they
    leave a common centroid.
    """
    if len({(mos.model, mos.finger_width, mos.length) for mos in plans.values()}) != 1:
        raise MearungError(f"devices.{names[0]} and devices.{names[1]} differ in finger width or length, "
                           "so they cannot share one row of units")
    mos = plans[names[0]]
    even = all(plan.fingers % 2 == 0 for plan in plans.values()) and mos.length >= SHORT_GATE
    for per_unit in ((2, 1) if even else (1,)):
        counts = {name: plans[name].fingers // per_unit for name in names}
        if per_unit == 1 or not all(count % 2 for count in counts.values()):
            break
    unit = Mos(mos.model, mos.polarity, mos.finger_width, mos.length, per_unit)
    return unit, counts


def _spread(first, second, count_first, count_second):
    """A sequence with the units of first spread evenly among those of second."""
    total = count_first + count_second
    order = []
    for index in range(total):
        step = math.floor((index + 1) * count_first / total + 0.5) - math.floor(index * count_first / total + 0.5)
        order.append(first if step else second)
    return order


def centroid_order(counts, strict=True):
    """Units of two devices in a sequence that reads the same both ways, so both share one centroid.

    With an odd count on both sides no such sequence exists; strict refuses it, otherwise the units
    simply alternate.
    """
    (first, count_first), (second, count_second) = counts.items()
    if count_first % 2 and count_second % 2:
        if strict:
            raise MearungError(f"devices.{first} and devices.{second}: {count_first} and {count_second} units, "
                               "both odd, have no common centroid in one row")
        return _spread(first, second, count_first, count_second)
    half = _spread(first, second, count_first // 2, count_second // 2)
    middle = [first] if count_first % 2 else [second] if count_second % 2 else []
    return half + middle + half[::-1]


def chunk_fingers(fingers, most):
    """Fingers of each chunk when no chunk may hold more than most."""
    count = math.ceil(fingers / max(most, 1))
    base, extra = divmod(fingers, count)
    return [base + 1] * extra + [base] * (count - extra)


@dataclass
class Piece:
    """Devices that stay side by side, left to right, in one row."""
    entries: list                      # (instance, Mos, gate net, stripe nets)
    polarity: str
    fixed: bool = False                # leads its row

    def span(self, gap):
        return sum(2 * mos.half_width for _, mos, _, _ in self.entries) + gap * (len(self.entries) - 1)


def row_span(pieces, rules):
    inner = sum(piece.span(rules.device_gap) for piece in pieces) + rules.device_gap * (len(pieces) - 1)
    return inner + 2 * rules.cell_edge


def fill_rows(pieces, width, rules):
    """First fit of the pieces into rows no wider than width, the fixed ones leading."""
    order = [piece for piece in pieces if piece.fixed]
    order += sorted((piece for piece in pieces if not piece.fixed), key=lambda piece: -piece.span(rules.device_gap))
    rows = []
    for piece in order:
        for row in rows:
            if not piece.fixed and row_span(row + [piece], rules) <= width + 1e-9:
                row.append(piece)
                break
        else:
            rows.append([piece])
    return rows


class Tracks(Channel):
    """A routing channel without mirror symmetry: each net takes the first track where it fits."""

    def pack(self, columns, keep=()):
        half = VIA2_PAD / 2
        xs = {}
        for point in self.points:
            xs.setdefault(point.net, []).append(point.x)
        for net in xs:
            xs[net] += columns.get(net, [])
        # A net with one terminal needs no wire, unless it is a port
        spans = sorted((min(values) - half, max(values) + half, net) for net, values in xs.items()
                       if len(values) > 1 or net in keep)
        ends = []
        for low, high, net in spans:
            track = next((index for index, end in enumerate(ends) if end + self.rules.track_clearance <= low),
                         len(ends))
            if track == len(ends):
                ends.append(high)
            else:
                ends[track] = high
            self.wires.append((net, track, low, high))
        self.count = len(ends)


# FLOORPLAN

@dataclass
class Design:
    """What every floorplan of one record shares: sizes, netlist and the drawn fingers."""
    sizes: dict
    dummies: int
    netlist: dict
    plans: dict = field(default_factory=dict)

    @classmethod
    def read(cls, record, kit):
        sizes, dummies = check_record(record, kit)
        return cls(sizes, dummies, parse_netlist(bias_netlist(record)))


class Floorplan:
    def __init__(self, record, kit, finger_target, row_width, design=None):
        self.kit = kit
        self.rules = layout_rules(kit)
        self.record = record
        self.cell = record["cell"]
        self.design = design or Design.read(record, kit)
        self.sizes, self.dummies, self.netlist = self.design.sizes, self.design.dummies, self.design.netlist
        self.finger_target = finger_target
        self.row_width = row_width
        self.layout = Layout(self.cell)
        self.rows = {}
        self.resistors = []            # (instance, Snake, left head net, right head net)

    # DEVICES
    def _nodes(self, name):
        if name not in self.netlist:
            raise MearungError(f"{self.cell}: no device {name} in the netlist")
        nodes, model, _ = self.netlist[name]
        if model in (self.kit.nmos, self.kit.pmos):
            drain, gate, source, body = nodes
            expected = "avss" if model == self.kit.nmos else "avdd"
            if body != expected:
                raise MearungError(f"devices.{name}: body on {body}, the layout ties it to {expected}")
            return drain, gate, source
        return nodes

    def _polarity(self, name):
        return "n" if self.sizes[name]["model"] == self.kit.nmos else "p"

    def _fingers(self, name):
        if name not in self.design.plans:
            self.design.plans[name] = drawn_fingers(self.kit, name, self.sizes[name])
        return self.design.plans[name]

    def _pair_piece(self, names, strict):
        unit, counts = pair_units(names, {name: self._fingers(name) for name in names})
        rail = RAILS[unit.polarity]
        dummy = Mos(unit.model, unit.polarity, unit.finger_width, unit.length, 1)
        order = centroid_order(counts, strict)
        stem = names[0][:-1]
        entries = [(f"{stem}dummy_l", dummy, rail, [rail, rail])]
        used = dict.fromkeys(names, 0)
        for position, name in enumerate(order):
            drain, gate, source = self._nodes(name)
            stripes = [source, drain, source][:unit.fingers + 1]
            # units right of the middle face the other way, so the row reads the same from both ends
            if position > (len(order) - 1) / 2:
                stripes = stripes[::-1]
            entries.append((f"{name}_u{used[name]}", unit, gate, stripes))
            used[name] += 1
        entries.append((f"{stem}dummy_r", dummy, rail, [rail, rail]))
        return Piece(entries, unit.polarity, fixed=True)

    def _single(self, name):
        drain, gate, source = self._nodes(name)
        mos = self._fingers(name)
        return (name, mos, gate, stripe_nets(mos.fingers, source, drain))

    def _output(self, rows):
        """Chunks of out_p in the room the other pieces leave, then in rows of their own."""
        drain, gate, source = self._nodes(OUTPUT)
        whole = self._fingers(OUTPUT)
        gap = self.rules.device_gap

        def room(pieces):
            return int((self.row_width - row_span(pieces, self.rules) - gap - 0.29) // whole.pitch)

        counts = []
        left = whole.fingers
        for pieces in rows:
            fingers = min(left, room(pieces))
            counts.append(max(fingers, 0))
            left -= counts[-1]
        if left:
            most = int((self.row_width - 2 * self.rules.cell_edge - 0.29) // whole.pitch)
            extra = chunk_fingers(left, most)
            counts += extra
            rows += [[] for _ in extra]
        chunks = [count for count in counts if count]
        index = 0
        for pieces, fingers in zip(rows, counts):
            if not fingers:
                continue
            mos = Mos(whole.model, whole.polarity, whole.finger_width, whole.length, fingers)
            instance = OUTPUT if len(chunks) == 1 else f"{OUTPUT}_{index}"
            pieces.append(Piece([(instance, mos, gate, stripe_nets(fingers, source, drain))], whole.polarity))
            index += 1
        return rows

    def build_rows(self):
        pieces = [self._pair_piece(NMOS_PAIR, strict=True), self._pair_piece(PMOS_PAIR, strict=False)]
        pieces.append(Piece([self._single(name) for name in PULL_UP], self._polarity(PULL_UP[0])))
        placed = set(NMOS_PAIR + PMOS_PAIR + PULL_UP + (OUTPUT, RESISTOR))
        for name in DEVICES:
            if name not in placed:
                pieces.append(Piece([self._single(name)], self._polarity(name)))
        for piece in pieces:
            if {mos.polarity for _, mos, _, _ in piece.entries} != {piece.polarity}:
                raise MearungError(f"{self.cell}: {', '.join(e[0] for e in piece.entries)} mix NMOS and PMOS")
        for polarity in ("n", "p"):
            group = [piece for piece in pieces if piece.polarity == polarity]
            rows = fill_rows(group, self.row_width, self.rules)
            if polarity == self._polarity(OUTPUT):
                rows = self._output(rows)
            for index, row_pieces in enumerate(rows):
                row = Row(f"{polarity}{index}")
                x = self.rules.cell_edge
                for piece in row_pieces:
                    for instance, mos, gate, stripes in piece.entries:
                        row.add(instance, mos, gate, stripes, snap(x + mos.half_width))
                        x += 2 * mos.half_width + self.rules.device_gap
                row.half = (x - self.rules.device_gap + self.rules.cell_edge) / 2
                self.rows[row.name] = row

        # resistor strips between dummy strips, all folded alike
        nodes = self._nodes(f"{RESISTOR}_0" if self.sizes[RESISTOR]["nf"] > 1 else RESISTOR)
        size = self.sizes[RESISTOR]
        snake = fold(size["model"], size["l"], self.finger_target, self.rules.load_finger_min)
        ends = list(nodes[:2])
        dummies = [(f"{RESISTOR}_dummy_{side}{index}", snake, "avss", "avss")
                   for side in "lr" for index in range(self.dummies)]
        strips = []
        for index in range(size["nf"]):
            instance = f"{RESISTOR}_{index}" if size["nf"] > 1 else RESISTOR
            strips.append((instance, snake, *self._nodes(instance)[:2]))
        if any(list(strip[2:]) != ends for strip in strips):
            raise MearungError(f"{self.cell}: strips of {RESISTOR} do not all join the same two nets")
        self.resistors = dummies[:self.dummies] + strips + dummies[self.dummies:]

    # ROUTING AND STACKING
    def route(self):
        rules = self.rules
        block = sum(snake.width for _, snake, _, _ in self.resistors) \
            + (len(self.resistors) - 1) * (rules.resistor_pitch - Snake.finger_width)
        widest = max(2 * row.half for row in self.rows.values())
        self.width = snap(math.ceil(max(widest, block + 2 * rules.resistor_margin) / 0.01 - 1e-6) * 0.01)
        for row in self.rows.values():
            row.moved(snap((self.width - 2 * row.half) / 2))
        x = (self.width - block) / 2
        self.res_x = []
        for _, snake, _, _ in self.resistors:
            self.res_x.append(snap(x + snake.width / 2))
            x += snake.width + rules.resistor_pitch - Snake.finger_width
        self.block_height = max(snake.finger_length for _, snake, _, _ in self.resistors)

        channels = {}
        for name, row in self.rows.items():
            channels[f"{name}_gates"] = Tracks(f"{name}_gates", rules, row.gate_points())
            channels[f"{name}_stripes"] = Tracks(f"{name}_stripes", rules, row.stripe_points())
        heads = []
        for (_, snake, left, right), center in zip(self.resistors, self.res_x):
            for offset, net in zip(snake.head_x(), (left, right)):
                heads.append(Point(net, center + offset))
        channels["loads"] = Tracks("loads", rules, heads)
        self.channels = channels

        # nets on more than one channel, or on a rail, get one m3 column
        where, xs = {}, {}
        for channel in channels.values():
            for point in channel.points:
                where.setdefault(point.net, set()).add(channel.name)
                xs.setdefault(point.net, []).append(point.x)
        wanted = {}
        for net, names in sorted(where.items()):
            if len(names) > 1 or net in RAILS.values():
                values = sorted(xs[net])
                wanted[net] = values[len(values) // 2]
        half = VIA2_PAD / 2
        columns = place_columns(wanted, rules.cell_edge + half, self.width - rules.cell_edge - half,
                                rules.column_pitch)
        self.columns = {net: [x] for net, x in columns.items()}
        for channel in channels.values():
            channel.pack(self.columns, keep=PORTS)

        self._stack(0.0)
        first = self.rows["n0"]
        short = rules.resistor_clearance - (first.pad_y - first.drop - self.block_top)
        if short > 0:
            self._stack(short)
        self._check_taps()

    def _stack(self, slack):
        rules = self.rules
        rail = rules.rail_height
        self.rails = [("n", Box(0, 0, self.width, rail))]
        self.block_top = rail + rules.resistor_margin + self.block_height
        y = self.block_top
        self.channels["loads"].y0 = y
        y += self.channels["loads"].height + slack
        names = list(self.rows)
        for name in names:
            row = self.rows[name]
            gates, stripes = self.channels[f"{name}_gates"], self.channels[f"{name}_stripes"]
            gates.y0 = y
            y += gates.height
            row.pad_y = y + row.drop + 0.1
            y = row.pad_y + row.rise + 0.13
            stripes.y0 = y
            y += stripes.height + 0.2
            self.rails.append((name[0], Box(0, y, self.width, y + rail)))
            y += rail + 0.2
        self.height = snap(self.rails[-1][1].y2)
        pmos = [(x - mos.half_width, x + mos.half_width) for name in names if name.startswith("p")
                for _, mos, x, _, _ in self.rows[name].items]
        first = self.rows[next(name for name in names if name.startswith("p"))]
        self.well = Box(snap(min(a for a, _ in pmos) - rules.well_margin),
                        snap(first.pad_y - first.drop - rules.well_margin),
                        snap(max(b for _, b in pmos) + rules.well_margin), self.height)

    def _check_taps(self):
        limit = self.rules.tap_distance
        self.tap_reach = 0.0
        for row in self.rows.values():
            for instance, mos, x, _, _ in row.items:
                origin_y = row.pad_y - mos.pad_y
                y1, y2 = origin_y + mos.diff_bottom, origin_y + mos.diff_top
                x1, x2 = x - mos.half_width, x + mos.half_width
                distances = []
                for polarity, tap in self.taps():
                    if polarity == mos.polarity:
                        dx = max(tap.x1 - x2, x1 - tap.x2, 0.0)
                        dy = max(tap.y1 - y2, y1 - tap.y2, 0.0)
                        distances.append(math.hypot(dx, dy))
                if not distances or min(distances) > limit:
                    nearest = f"{min(distances):.2f} um" if distances else "no tap"
                    raise MearungError(f"{self.cell}: {instance} is {nearest} from its tap, "
                                       f"over the kit's tap_distance of {limit} um")
                self.tap_reach = max(self.tap_reach, min(distances))

    def taps(self):
        """Tap rails by the polarity of the devices they serve; n-taps only span the well."""
        return [(polarity, box if polarity == "n" else Box(self.well.x1, box.y1, self.well.x2, box.y2))
                for polarity, box in self.rails]

    area = ComparatorFloorplan.area

    # DRAWING
    def draw(self):
        layout = self.layout
        for name, row in self.rows.items():
            for instance, mos, x, gate, stripes in row.items:
                origin_y = row.pad_y - mos.pad_y
                layout.place(instance, mos, x, origin_y)
                self._gate(mos, x, origin_y, gate, self.channels[f"{name}_gates"])
                for index, (cx, net) in enumerate(zip(mos.contact_x(), stripes)):
                    if instance == KICK and index % 2:
                        continue       # drawn by _kick_drain
                    self._riser_up(x + cx, origin_y + mos.diff_top, net, self.channels[f"{name}_stripes"])
        self._kick_drain()
        self._draw_strips()
        self._tracks()
        self._rails()
        self._columns()
        self._ports()

    def _kick_drain(self):
        """start_kick's drain risers up to their track.

        They are drawn in a step of their own, so that a fault patch can leave the start-up off vp
        by deleting one call.
        """
        for name, row in self.rows.items():
            for instance, mos, x, _, stripes in row.items:
                if instance != KICK:
                    continue
                origin_y = row.pad_y - mos.pad_y
                for index, (cx, net) in enumerate(zip(mos.contact_x(), stripes)):
                    if index % 2:
                        self._riser_up(x + cx, origin_y + mos.diff_top, net, self.channels[f"{name}_stripes"])

    # Gate straps and risers are drawn as in the comparator
    _gate = ComparatorFloorplan._gate
    _riser_up = ComparatorFloorplan._riser_up
    _tap_rail = ComparatorFloorplan._tap_rail

    def _draw_strips(self):
        """Snakes turned heads up, as the comparator draws its loads, each head strapped to its track."""
        layout = self.layout
        loads = self.channels["loads"]
        top = self.block_top
        for (instance, snake, left, right), x in zip(self.resistors, self.res_x):
            # Flattened, so that one rpm implant covers the whole array
            layout.place(instance, snake, x, top - snake.finger_length / 2, orient=180, flat=True)
            for offset, net in zip(snake.head_x(), (left, right)):
                head_x = x + offset
                ty = loads.track_y(net, head_x)
                for layer, box in snake.head_shapes(head_x, top):
                    layout.rect(layer, box)
                layout.rect("metal1", Box(head_x - RISER / 2, top - 0.2, head_x + RISER / 2, ty))
                layout.via1(head_x, ty)

    def _tracks(self):
        half = self.rules.track_width / 2
        for channel in self.channels.values():
            for _, track, x1, x2 in channel.wires:
                y = channel.level(track)
                self.layout.rect("metal2", Box(x1, y - half, x2, y + half))

    def _rails(self):
        self.layout.rect("nwell", self.well)
        for (polarity, box), (_, tap) in zip(self.rails, self.taps()):
            # A rail serving NMOS devices carries a p tap, and one serving PMOS an n tap
            self._tap_rail(box, "p" if polarity == "n" else "n", tap)

    def _column_ys(self, net):
        ys = [channel.track_y(net, self.columns[net][0]) for channel in self.channels.values()
              if net in channel.tracks]
        return ys + [(box.y1 + box.y2) / 2 for polarity, box in self.rails if RAILS[polarity] == net]

    def _columns(self):
        half = VIA2_PAD / 2
        for net, (x,) in self.columns.items():
            ys = self._column_ys(net)
            for y in ys:
                self.layout.via2(x, y)
            self.layout.rect("metal3", Box(x - half, min(ys) - half, x + half, max(ys) + half))

    def _ports(self):
        for index, net in enumerate(PORTS, start=1):
            rails = [box for polarity, box in self.rails if RAILS[polarity] == net]
            if rails:
                box, layer = rails[0] if net == "avss" else rails[-1], "metal2"
            elif net in self.columns:
                x = self.columns[net][0]
                y = self._column_ys(net)[0]
                box, layer = Box(x - 0.15, y - 0.15, x + 0.15, y + 0.15), "metal3"
            else:
                channel = next((c for c in self.channels.values() if net in c.tracks), None)
                if channel is None:
                    raise MearungError(f"{self.cell}: port {net} has no wire in the layout")
                _, track, x1, _ = next(wire for wire in channel.wires if wire[0] == net)
                y = channel.level(track)
                box, layer = Box(x1 + 0.05, y - 0.1, x1 + 0.35, y + 0.1), "metal2"
            self.layout.label(net, layer, box, index)


# SEARCH

def plan(record, kit):
    """The smallest floorplan over the strip folds and the row widths."""
    rules = layout_rules(kit)
    design = Design.read(record, kit)
    length = design.sizes[RESISTOR]["l"]
    targets = {}
    target = rules.load_finger_min
    while target <= length + Snake.head_loss:
        targets.setdefault(fold(kit.resistor, length, target, rules.load_finger_min).fingers, target)
        target += 0.25
    if not targets:
        targets[fold(kit.resistor, length, target, rules.load_finger_min).fingers] = target
    probe = Floorplan(record, kit, rules.load_finger_min, 0.0, design)
    probe.build_rows()
    narrowest, widest = 0.0, 0.0
    for polarity in ("n", "p"):
        total = 0.0
        for row in probe.rows.values():
            if row.name.startswith(polarity):
                narrowest = max(narrowest, 2 * row.half)
                total += 2 * row.half
        widest = max(widest, total)
    best, seen = None, set()
    for target in targets.values():
        width = narrowest
        while width <= widest + WIDTH_STEP:
            floorplan = Floorplan(record, kit, target, width, design)
            floorplan.build_rows()
            width += WIDTH_STEP
            arrangement = (target, tuple(tuple((item[0], item[1].fingers) for item in row.items)
                                         for row in floorplan.rows.values()))
            if arrangement in seen:
                continue
            seen.add(arrangement)
            floorplan.route()
            if best is None or (floorplan.area, floorplan.height) < (best.area, best.height):
                best = floorplan
    best.draw()
    return best


def write_script(record, kit, root="build/sky130"):
    floorplan = plan(record, kit)
    script, gds = write_cell_script(floorplan, kit, root)
    return floorplan, script, gds


def build(record, kit=None, root="build/sky130", timeout=600):
    kit = kit or load_kit(record.get("kit", "sky130"))
    return build_cell(plan, record, kit, root, timeout)
