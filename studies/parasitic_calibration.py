"""Wiring factor of the parasitic estimate, fitted to the extracted comparator's clock to split."""
import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mearung import ROOT, MearungError  # noqa: E402
from mearung.benches import built_netlist, built_record, extracted_netlist  # noqa: E402
from mearung.benches import candidate, kick  # noqa: E402
from mearung.benches.decision import decision_job, run_decisions  # noqa: E402
from mearung.kits import load_kit  # noqa: E402
from mearung.parasitics import fit_factor, present_estimate  # noqa: E402

KIT = "sky130"
CORNER = "tt"
SPLIT_CASES = [(16, 1 / 16), (16, -1 / 16), (16, 0.5), (16, -0.5)]
BRACKET = (0.0, 3.0)
CHECKS = (("ss_hot", 1.0), ("ff_cold", 1.15))      # corners where the fitted factor is held against extraction
FOLDER = ROOT / "build" / "studies" / "parasitic_calibration"


class Timed:
    """CPU and wall time of the ngspice runs made inside a with block, all of them children of this process."""

    def __enter__(self):
        self.before, self.start = resource.getrusage(resource.RUSAGE_CHILDREN), time.monotonic()
        return self

    def __exit__(self, *exception):
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu = (after.ru_utime - self.before.ru_utime) + (after.ru_stime - self.before.ru_stime)
        self.wall = time.monotonic() - self.start


def splits(record, netlist, kit, corner, folder):
    """Clock to split of comparator 16 at 1/16 and 0.5 LSB, each the mean of both signs."""
    rows = run_decisions(decision_job(record, netlist, kit, corner, SPLIT_CASES, folder), SPLIT_CASES)
    wrong = [row for row in rows if not row["correct"]]
    if wrong:
        raise MearungError(f"{folder}: comparator {wrong[0]['k']} decided wrong at {wrong[0]['offset_lsb']:+g} LSB")
    times = [row["clock_to_split_s"] for row in rows]
    return {"split_sixteenth_s": (times[0] + times[1]) / 2, "split_half_s": (times[2] + times[3]) / 2}


def figures(record, netlist, kit, corner, folder, tail_scale=1.0):
    found = {}
    with Timed() as timer:
        found.update(splits(record, netlist, kit, corner, folder))
        found["charge_c"] = candidate.measure_charge(record, netlist, kit, corner, folder, tail_scale)["charge_c"]
        kicks = kick.measure_kicks(record, netlist, kit, corner, folder)
    for port in ("top", "inp"):
        for edge in kick.EDGES:
            found[f"kick_{port}_{edge}_c"] = kicks[(port, edge)]
    return found, timer


ROWS = [("split_sixteenth_s", "clock to split, 1/16 LSB", 1e12, "ps"),
        ("split_half_s", "clock to split, 0.5 LSB", 1e12, "ps"),
        ("charge_c", "avdd charge per cycle", 1e15, "fC"),
        ("kick_top_fall_c", "kick into vtop, falling edge", 1e15, "fC"),
        ("kick_top_rise_c", "kick into vtop, rising edge", 1e15, "fC"),
        ("kick_inp_fall_c", "kick into vinp, falling edge", 1e15, "fC"),
        ("kick_inp_rise_c", "kick into vinp, rising edge", 1e15, "fC")]


def table(title, columns):
    names = list(columns)
    print(title)
    print(f"{'figure':<30}" + "".join(f"{name:>16}" for name in names)
          + "".join(f"{name + ' / ext':>22}" for name in names[:-1]))
    for key, label, scale, unit in ROWS:
        values = [columns[name].get(key) for name in names]
        if any(value is None for value in values):
            continue
        line = f"{label + ', ' + unit:<30}" + "".join(f"{value * scale:>16.4g}" for value in values)
        line += "".join(f"{value / values[-1]:>22.3f}" for value in values[:-1])
        print(line)
    print()


def main():
    kit = load_kit(KIT)
    record = built_record(KIT)
    cell = record["cell"]
    schematic = built_netlist(record, KIT)
    extracted = extracted_netlist(cell)
    times = []

    # EXTRACTED TARGET
    target, timer = figures(record, extracted, kit, CORNER, FOLDER / "extracted")
    times.append(("extracted, tt", timer))
    goal = (target["split_sixteenth_s"] + target["split_half_s"]) / 2

    # FACTOR
    def measure(factor):
        found = splits(record, present_estimate(schematic, cell, kit.wiring, factor), kit, CORNER,
                       FOLDER / f"fit_{factor:.4f}")
        return (found["split_sixteenth_s"] + found["split_half_s"]) / 2

    with Timed() as timer:
        factor, calls = fit_factor(measure, goal, *BRACKET)
    times.append((f"factor search, {len(calls)} decision runs", timer))

    # SCHEMATIC ALONE AND WITH THE ESTIMATE
    alone, timer = figures(record, schematic, kit, CORNER, FOLDER / "schematic")
    times.append(("schematic, tt", timer))
    estimated, timer = figures(record, present_estimate(schematic, cell, kit.wiring, factor), kit, CORNER,
                               FOLDER / "estimate")
    times.append(("schematic plus estimate, tt", timer))

    print(f"factor search on the mean clock to split at 1/16 and 0.5 LSB, target {goal * 1e12:.2f} ps")
    for value, found in calls:
        print(f"  factor {value:.4f}: {found * 1e12:.2f} ps")
    print(f"wiring factor {factor:.3f}")
    print()
    table(f"{cell} at {CORNER}, comparator 16", {"schematic": alone, "estimate": estimated, "extracted": target})

    # SAME FACTOR AT THE OTHER CORNERS
    for corner, scale in CHECKS:
        columns = {}
        for name, netlist in (("estimate", present_estimate(schematic, cell, kit.wiring, factor)),
                              ("extracted", extracted)):
            found = {}
            with Timed() as timer:
                found.update(splits(record, netlist, kit, corner, FOLDER / f"{name}_{corner}"))
                found["charge_c"] = candidate.measure_charge(record, netlist, kit, corner,
                                                             FOLDER / f"{name}_{corner}", scale)["charge_c"]
            columns[name] = found
            times.append((f"{name}, {corner}, tails at {scale:g}", timer))
        table(f"{cell} at {corner}, tails at {scale:g}, factor {factor:.3f}", columns)

    for label, timer in times:
        print(f"{label}: {timer.cpu:.1f} s CPU, {timer.wall:.1f} s wall")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MearungError as error:
        sys.exit(f"error: {error}")
