import json
import sys
from pathlib import Path

from mearung import ROOT, MearungError, read_json
from mearung.kits import load_kit
from mearung.netlist import render
from mearung.ngspice import Run, run_many

LENGTHS_UM = (5.0, 20.0, 60.0)
CORNERS = ("tt", "ss_hot", "ff_cold", "ss_cold", "ff_hot", "tt_min")


def characterise(kit, folder):
    """Fit R = head + per_um * L to the kit's resistor at each corner."""
    jobs = []
    for corner in CORNERS:
        deck = render("spice/char_resistor.sp.j2", model=kit.resistor, corner=corner,
                      header=kit.header(corner), lengths=LENGTHS_UM)
        jobs.append(Run(name=f"resistor_{corner}", deck=deck, folder=Path(folder) / "runs" / f"resistor_{corner}"))
    fits = {}
    for corner, job in zip(CORNERS, run_many(jobs)):
        values = [job.figures.get(f"r{index}") for index in range(1, len(LENGTHS_UM) + 1)]
        if any(value is None or not value > 0 for value in values):
            raise MearungError(f"{job.folder}: resistor run printed no resistance")
        per_um = (values[-1] - values[0]) / (LENGTHS_UM[-1] - LENGTHS_UM[0])
        fits[corner] = {"head_ohm": values[0] - per_um * LENGTHS_UM[0], "per_um_ohm": per_um}
    data = {"kit": kit.name, "model": kit.resistor, "width_um": kit.resistor_width_um,
            "cap_f_per_um": kit.resistor_cap_f_per_um, "corners": fits}
    path = Path(folder) / "resistor.json"
    path.write_text(json.dumps(data, indent=1) + "\n")
    return path


class ResistorTable:
    def __init__(self, path, data):
        self.path = path
        try:
            self.corners = {name: (float(fit["head_ohm"]), float(fit["per_um_ohm"]))
                            for name, fit in data["corners"].items()}
            self.cap_per_um = float(data["cap_f_per_um"])
        except (KeyError, TypeError, ValueError, AttributeError):
            raise MearungError(f"{path}: garbled resistor table") from None
        if "tt" not in self.corners:
            raise MearungError(f"{path}: no tt corner in the resistor table")

    @classmethod
    def load(cls, kit_name, folder=None):
        folder = Path(folder or ROOT / "build" / "char" / kit_name)
        path = folder / "resistor.json"
        if not path.is_file():
            folder.mkdir(parents=True, exist_ok=True)
            characterise(load_kit(kit_name), folder)
        return cls(path, read_json(path, "resistor table"))

    def resistance(self, length, corner="tt"):
        if corner not in self.corners:
            raise MearungError(f"{self.path}: no corner '{corner}'")
        head, per_um = self.corners[corner]
        return head + per_um * length

    def length(self, resistance):
        head, per_um = self.corners["tt"]
        length = (resistance - head) / per_um
        if length <= 1.0:
            raise MearungError(f"{self.path}: {resistance:.4g} ohm is too low for one resistor body")
        return length

    def cap(self, resistance):
        return self.cap_per_um * self.length(resistance)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python -m mearung.resistor KIT", file=sys.stderr)
        return 2
    try:
        folder = ROOT / "build" / "char" / argv[0]
        folder.mkdir(parents=True, exist_ok=True)
        print(characterise(load_kit(argv[0]), folder))
    except MearungError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
