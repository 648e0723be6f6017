"""Tail current of a resistor-fed diode reference over the signed corners."""
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mearung import ROOT  # noqa: E402
from mearung.kits import load_kit  # noqa: E402
from mearung.netlist import render  # noqa: E402
from mearung.ngspice import Run, run  # noqa: E402

KIT = "sky130"
FOLDER = ROOT / "build" / "studies" / "tail_bias_spread"


def deck(kit, corner, length, tail):
    return render("spice/study_bias.sp.j2", corner=corner, header=kit.header(corner), vdd=kit.corner(corner).vdd,
                  resistor=kit.resistor, nmos=kit.nmos, length=length, w=tail["w"], l=tail["l"])


def current(kit, corner, length, tail):
    return run(Run(f"bias_{corner}", deck(kit, corner, length, tail), FOLDER / corner)).figures["ibias"]


def main():
    kit = load_kit(KIT)
    record = json.loads((ROOT / "build" / KIT / f"comparator_{KIT}.sizing.json").read_text())
    tail = record["devices"]["ptail_p"]
    target = record["bias"]["tail_current_a"]

    # Resistor length that gives the design current at ss_hot, by bisection
    short, long = 1.0, 400.0
    for _ in range(30):
        length = 0.5 * (short + long)
        if current(kit, "ss_hot", length, tail) > target:
            short = length
        else:
            long = length
    for corner in ("ss_hot", "tt", "ff_cold"):
        value = current(kit, corner, length, tail)
        print(f"{corner}: {value * 1e6:.2f} uA, {value / target:.3f} of the ss_hot current")


if __name__ == "__main__":
    main()
