"""Delay from a threshold crossing to the comparator's decision, for a slow and a fast ramp."""
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mearung import ROOT  # noqa: E402
from mearung.kits import load_kit  # noqa: E402
from mearung.netlist import render  # noqa: E402
from mearung.ngspice import Run, run_many  # noqa: E402
from mearung.spec import load_spec  # noqa: E402

KIT = "sky130"
CORNER = "tt"
EDGE = 20e-9
SLOPES = {"slow": 0.235, "fast": 4.8}      # LSB/ns at the zero crossing of 2.34 MHz and 47.7 MHz sines
DELAYS = [1.2e-9 + index * 0.04e-9 for index in range(26)]
FOLDER = ROOT / "build" / "studies" / "comparator_ramp_delay"


def ramp(slope, crossing, lsb, common_mode):
    """Differential ramp through zero at crossing, held at -16 LSB before and +16 LSB after."""
    start, end = crossing - 16 * lsb / slope, crossing + 16 * lsb / slope
    if start > 0:
        points = [(0.0, -16 * lsb), (start, -16 * lsb), (end, 16 * lsb), (60e-9, 16 * lsb)]
    else:
        points = [(0.0, -slope * crossing), (end, 16 * lsb), (60e-9, 16 * lsb)]
    return {side: " ".join(f"{time:.4e} {common_mode + sign * value / 2:.5f}" for time, value in points)
            for side, sign in (("positive", 1), ("negative", -1))}


def main():
    kit, spec = load_kit(KIT), load_spec()
    lsb = spec.lsb_v(KIT)
    record = json.loads((ROOT / "build" / KIT / f"comparator_{KIT}.sizing.json").read_text())
    common_mode = record["bias"]["common_mode_v"]
    netlist = (ROOT / "build" / KIT / "netlist" / f"comparator_{KIT}.spice").read_text()
    jobs = []
    for name, slope in SLOPES.items():
        ramps = [ramp(slope * lsb / 1e-9, EDGE - delay, lsb, common_mode) for delay in DELAYS]
        deck = render("spice/study_ramp.sp.j2", slope=slope, corner=CORNER, header=kit.header(CORNER),
                      netlist=netlist, vdd=kit.corner(CORNER).vdd, vbn=record["bias"]["vbn_tt_v"],
                      common_mode=common_mode, edge=EDGE, ramps=ramps, cell=record["cell"], stop=27e-9,
                      read=26e-9)
        jobs.append(Run(name, deck, FOLDER / name))
    for job in run_many(jobs):
        decided = [job.figures[f"q{index + 1}"] > 0.5 * kit.corner(CORNER).vdd for index in range(len(DELAYS))]
        flips = [DELAYS[index] for index in range(1, len(DELAYS)) if decided[index] != decided[index - 1]]
        if len(flips) != 1:
            raise SystemExit(f"{job.name}: expected one change of decision, found {len(flips)}")
        print(f"{job.name} ({SLOPES[job.name]} LSB/ns): decision changes between "
              f"{(flips[0] - 0.04e-9) * 1e9:.2f} and {flips[0] * 1e9:.2f} ns before the edge")


if __name__ == "__main__":
    main()
