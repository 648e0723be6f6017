import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from mearung import MearungError
from mearung.netlist import render

GRID = 0.005

# CONTACT AND VIA STACKS, IN UM
VIA1 = 0.26          # Magic's via1 area, cut plus enclosure
VIA1_PAD = 0.32      # m1 and m2 around it
VIA2 = 0.28
VIA2_PAD = 0.40      # m2 around via2, and the m3 column width
RISER = 0.23         # m1 stripe width of the generator's contacts


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def fmt(value):
    text = f"{snap(value):.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


@dataclass(frozen=True)
class Box:
    x1: float
    y1: float
    x2: float
    y2: float

    def __post_init__(self):
        if self.x2 < self.x1 or self.y2 < self.y1:
            raise MearungError(f"inverted box {self}")

    def moved(self, dx, dy):
        return Box(self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)


def around(x, y, size):
    half = size / 2
    return Box(x - half, y - half, x + half, y + half)


# GENERATOR DEVICES
# Geometry of Magic's sky130 generators with guard 0, topc 0 and botc 1,
# relative to the cell origin. The constants were read from cells the
# generators drew (contact pitch L + 0.29, pad 0.23 high and at least 0.29
# wide). Short gates (under 0.26 um) get interleaved gate contacts from the
# generator when nf > 1, so such devices are always drawn as one finger.

@dataclass
class Mos:
    model: str
    polarity: str          # "n" or "p"
    finger_width: float
    length: float
    fingers: int

    @property
    def gencell(self):
        return self.model

    @property
    def pitch(self):
        length = max(self.length, 0.185) if self.fingers > 1 else self.length
        return length + 0.29

    @property
    def shift(self):
        return 0.155 if self.polarity == "n" else 0.18

    @property
    def pad_gap(self):
        return 0.275 if self.polarity == "n" else 0.32

    @property
    def diff_bottom(self):
        return -self.finger_width / 2 + self.shift

    @property
    def diff_top(self):
        return self.finger_width / 2 + self.shift

    @property
    def pad_y(self):
        return self.diff_bottom - self.pad_gap

    @property
    def pad_half_width(self):
        return max(0.145, (self.length - 0.04) / 2)

    def contact_x(self):
        return [(index - self.fingers / 2) * self.pitch for index in range(self.fingers + 1)]

    def gate_x(self):
        xs = self.contact_x()
        return [(a + b) / 2 for a, b in zip(xs, xs[1:])]

    @property
    def half_width(self):
        return self.fingers * self.pitch / 2 + 0.145

    @property
    def bottom(self):
        return self.pad_y - 0.165

    def parameters(self):
        return {"w": self.finger_width, "l": self.length, "nf": self.fingers, "m": 1,
                "guard": 0, "topc": 0, "botc": 1}


@dataclass
class Snake:
    """A load folded by the res_high_po generator into an even number of fingers."""
    model: str
    fingers: int
    finger_length: float

    finger_width = 0.35
    pitch = 0.83           # finger to finger, with the generator's res_spacing of 0.48
    head = 2.16            # poly contact inside each outer finger

    # Magic extracts a snake of n fingers as one resistor of n * l - 4.16 + 0.13 * (n - 1) um.
    # These constants were fitted to extractions of 2 to 16 fingers, 4.5 to 30 um long.
    head_loss = 4.16
    bend_gain = 0.13

    @classmethod
    def folded(cls, model, length, fingers):
        """The snake of this many fingers that extracts at the given length."""
        if fingers < 2 or fingers % 2:
            raise MearungError(f"a folded resistor needs an even number of fingers ({fingers})")
        finger = (length + cls.head_loss - cls.bend_gain * (fingers - 1)) / fingers
        return cls(model, fingers, round(finger, 2))

    @property
    def gencell(self):
        return self.model

    @property
    def length(self):
        return self.fingers * self.finger_length - self.head_loss + self.bend_gain * (self.fingers - 1)

    @property
    def width(self):
        return (self.fingers - 1) * self.pitch + self.finger_width

    def head_x(self):
        """centres of the two outer fingers, from the middle"""
        half = (self.fingers - 1) * self.pitch / 2
        return (-half, half)

    def head_shapes(self, x, top):
        """Local interconnect, mcon and m1 over the head of the finger at x whose top end is at top."""
        # The generator leaves these out of a snake, so they are drawn as it draws them
        # on a straight resistor.
        return [("locali", Box(x - 0.175, top - self.head, x + 0.175, top)),
                ("viali", Box(x - 0.095, top - self.head + 0.085, x + 0.095, top - 0.09)),
                ("metal1", Box(x - 0.125, top - self.head + 0.025, x + 0.125, top - 0.03))]

    def parameters(self):
        return {"l": self.finger_length, "m": 1, "nx": self.fingers, "guard": 0, "snake": 1}


# SCRIPT WRITER

@dataclass
class Placement:
    name: str
    cell: str
    x: float
    y: float
    orient: int = 0
    flat: bool = False


@dataclass
class Layout:
    cell: str
    shapes: list = field(default_factory=list)       # (layer, Box)
    cells: dict = field(default_factory=dict)        # key -> (gencell, parameters)
    placements: list = field(default_factory=list)
    labels: list = field(default_factory=list)       # (name, layer, Box, port index or None)

    def rect(self, layer, box):
        self.shapes.append((layer, box))

    def via1(self, x, y):
        self.rect("metal1", around(x, y, VIA1_PAD))
        self.rect("metal2", around(x, y, VIA1_PAD))
        self.rect("via1", around(x, y, VIA1))

    def via2(self, x, y):
        self.rect("metal2", around(x, y, VIA2_PAD))
        self.rect("metal3", around(x, y, VIA2_PAD))
        self.rect("via2", around(x, y, VIA2))

    def device(self, device):
        key = (device.gencell, tuple(sorted(device.parameters().items())))
        if key not in self.cells:
            self.cells[key] = (f"dev{len(self.cells)}", device.gencell, device.parameters())
        return self.cells[key][0]

    def place(self, name, device, x, y, orient=0, flat=False):
        self.placements.append(Placement(name, self.device(device), snap(x), snap(y), orient, flat))

    def label(self, name, layer, box, port=None):
        self.labels.append((name, layer, box, port))

    def tcl(self, library, mag_dir, gds_path):
        order = {"nwell": 0, "psubdiff": 1, "nsubdiff": 1, "locali": 2, "metal1": 3, "metal2": 4,
                 "metal3": 5, "psubdiffcont": 6, "nsubdiffcont": 6, "viali": 7, "via1": 8, "via2": 9}
        shapes = sorted(self.shapes, key=lambda item: order.get(item[0], 10))
        return render(
            "magic/cell.tcl.j2",
            cell=self.cell,
            library=library,
            mag_dir=str(mag_dir),
            gds_path=str(gds_path),
            cells=[(var, gencell, " ".join(f"{k} {v}" for k, v in params.items()))
                   for var, gencell, params in self.cells.values()],
            placements=[(p.name, p.cell, fmt(p.x), fmt(p.y), p.orient, p.flat) for p in self.placements],
            shapes=[(layer, fmt(b.x1), fmt(b.y1), fmt(b.x2), fmt(b.y2)) for layer, b in shapes],
            labels=[(name, layer, fmt(b.x1), fmt(b.y1), fmt(b.x2), fmt(b.y2), port)
                    for name, layer, b, port in self.labels],
        )


def tail(text, lines=40):
    return "\n".join(text.splitlines()[-lines:])


def run_magic(kit, script, log_path, outputs, timeout=600):
    """Run Magic in batch on a script and check that every output appeared."""
    kit.check_magic()
    for path in outputs:
        if Path(path).exists():
            Path(path).unlink()
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magic_rc), str(script)]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=timeout,
                                stdin=subprocess.DEVNULL, cwd=Path(script).parent)
    except FileNotFoundError:
        raise MearungError("magic: command not found") from None
    except subprocess.TimeoutExpired as error:
        output = (error.stdout or "") if isinstance(error.stdout, str) else ""
        raise MearungError(f"magic timed out after {timeout} s on {script}\n{tail(output)}") from None
    log = result.stdout + result.stderr
    Path(log_path).write_text(log)
    if result.returncode != 0:
        raise MearungError(f"magic failed (exit {result.returncode}) on {script}\n{tail(log)}")
    for marker in ("MEARUNG ERROR", "Error while reading", "invalid command name"):
        if marker in log:
            raise MearungError(f"magic reported an error on {script}\n{tail(log)}")
    missing = [str(path) for path in outputs if not Path(path).is_file()]
    if missing:
        raise MearungError(f"magic wrote no {', '.join(missing)}\n{tail(log)}")
    return log


def write_cell_script(floorplan, kit, root):
    """The Tcl script of a planned cell, with the folders its mag and GDS go to."""
    root = Path(root)
    cell = floorplan.cell
    mag_dir = (root / "mag").resolve()
    gds = (root / "gds" / f"{cell}.gds").resolve()
    script = root / "magic" / f"{cell}.tcl"
    for folder in (mag_dir, gds.parent, script.parent):
        folder.mkdir(parents=True, exist_ok=True)
    script.write_text(floorplan.layout.tcl(kit.name, mag_dir, gds))
    return script, gds


def build_cell(planner, record, kit, root, timeout):
    """Plan a cell, write its script and run Magic; a GDS or mag left from an earlier run is removed first."""
    kit.check_magic()
    cell = record.get("cell")
    if isinstance(cell, str):
        for stale in (Path(root) / "gds" / f"{cell}.gds", Path(root) / "mag" / f"{cell}.mag"):
            stale.unlink(missing_ok=True)
    floorplan = planner(record, kit)
    script, gds = write_cell_script(floorplan, kit, root)
    mag = Path(root).resolve() / "mag" / f"{floorplan.cell}.mag"
    run_magic(kit, script.resolve(), script.with_suffix(".log"), [gds, mag], timeout=timeout)
    return floorplan, gds
