"""Power, kick, clock to output and offset of a comparator candidate on its schematic plus the wiring estimate."""
import argparse
import json
import resource
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mearung import ROOT, MearungError, read_json  # noqa: E402
from mearung.benches import built_netlist, built_record  # noqa: E402
from mearung.benches import candidate, kick, offset  # noqa: E402
from mearung.kits import load_kit  # noqa: E402
from mearung.parasitics import FACTOR, PRESENT_NODES, PRESENT_TWINS, estimate, with_estimate  # noqa: E402
from mearung.spec import load_spec  # noqa: E402

KIT = "sky130"
CORNERS = ("tt", "ss_hot", "ff_cold")
POWER_CORNER = "ff_cold"
OUTPUT_CORNER = "ss_hot"
JOBS_AT_ONCE = 2
OFFSET_PARTS = 2                # runs side by side in each offset task
FOLDER = ROOT / "build" / "studies" / "candidate_figures"


def load(arguments):
    """Record and study netlist of the candidate, the present comparator unless a record is given."""
    kit = load_kit(KIT)
    if arguments.record is None:
        record = built_record(KIT)
        schematic = built_netlist(record, KIT)
        nodes, twins = PRESENT_NODES, PRESENT_TWINS
    else:
        record = read_json(arguments.record, "sizing record")
        for key in ("cell", "bias"):
            if key not in record:
                raise MearungError(f"{arguments.record}: missing key '{key}'")
        if arguments.netlist is None or arguments.nodes is None:
            raise MearungError("a candidate's record needs its schematic netlist and its node map")
        path = Path(arguments.netlist)
        if not path.is_file():
            raise MearungError(f"{path}: netlist not found")
        schematic = path.read_text()
        mapping = read_json(arguments.nodes, "node map")
        try:
            nodes = dict(mapping["nodes"])
            twins = {(first, second): key for first, second, key in mapping["twins"]}
        except (KeyError, TypeError, ValueError) as error:
            raise MearungError(f"{arguments.nodes}: node map needs 'nodes' and 'twins' ({error})") from None
    netlist = with_estimate(schematic, record["cell"], estimate(nodes, twins, kit.wiring, arguments.factor))
    return record, netlist


def timed(task, *values):
    """One task in this worker, whose only ngspice child at a time is the task's own."""
    before, start = resource.getrusage(resource.RUSAGE_CHILDREN), time.monotonic()
    result = task(*values)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return result, (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime), time.monotonic() - start


def power_scale(record):
    """Reference scale the sizing took for the bank's power at POWER_CORNER, 1 for a cell without a tail bias."""
    if candidate.reference_current(record) == 0:
        return 1.0
    try:
        return float(record["power"][POWER_CORNER]["tail_scale"])
    except (KeyError, TypeError, ValueError):
        raise MearungError(f"sizing record of {record['cell']}: missing or garbled key "
                           f"'power.{POWER_CORNER}.tail_scale'") from None


def power(record, netlist, folder):
    kit, spec, scale = load_kit(KIT), load_spec(), power_scale(record)
    drawn = candidate.measure_charge(record, netlist, kit, POWER_CORNER, folder, scale)
    reference = candidate.reference_current(record, scale)
    return {**drawn, "reference_a": reference, "scale": scale,
            "power_w": candidate.bank_power(drawn["charge_c"], drawn["vdd"], spec.sample_rate_hz, reference)}


def kicks(record, netlist, corner, folder):
    return kick.measure_kicks(record, netlist, load_kit(KIT), corner, folder)


def outputs(record, netlist, folder):
    return candidate.measure_outputs(record, netlist, load_kit(KIT), OUTPUT_CORNER, folder)


def offsets(record, netlist, corner, folder, count, read_delay_s, window_lsb, steps):
    lsb = load_spec().lsb_v(KIT)
    sigma, found = candidate.measure_offset_sigma(record, netlist, load_kit(KIT), corner, folder, count=count,
                                                  parts=OFFSET_PARTS, read_delay_s=read_delay_s,
                                                  window_v=window_lsb * lsb, steps=steps)
    return {"sigma_v": sigma, "mean_v": float(found.thresholds.mean()),
            "hysteresis_v": float(abs(found.hysteresis).max())}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="candidate_figures")
    parser.add_argument("--record", help="sizing record of the candidate, the built comparator by default")
    parser.add_argument("--netlist", help="schematic netlist of the candidate")
    parser.add_argument("--nodes", help="JSON node map: nodes {node: key} and twins [[first, second, key]]")
    parser.add_argument("--factor", type=float, default=FACTOR, help="wiring factor")
    parser.add_argument("--count", type=int, default=candidate.OFFSET_COUNT, help="mismatch samples a corner")
    parser.add_argument("--read-delay", type=float, default=offset.READ_DELAY_S,
                        help="time after the falling edge at which the offset bench reads q, in s")
    parser.add_argument("--window", type=float, default=1.0, help="offset bench window, in LSB either side")
    parser.add_argument("--steps", type=int, default=offset.STEPS, help="halvings of each offset bracket")
    arguments = parser.parse_args(argv)
    try:
        record, netlist = load(arguments)
    except MearungError as error:
        raise SystemExit(f"error: {error}") from None
    cell = record["cell"]
    folder = FOLDER / cell
    lsb = load_spec().lsb_v(KIT)

    # Offsets first, as they take minutes each
    tasks = {f"offset {corner}": (offsets, record, netlist, corner, folder / f"offset_{corner}", arguments.count,
                                         arguments.read_delay, arguments.window, arguments.steps)
             for corner in CORNERS}
    tasks["power"] = (power, record, netlist, folder / "power")
    tasks.update({f"kick {corner}": (kicks, record, netlist, corner, folder / f"kick_{corner}") for corner in CORNERS})
    tasks["output"] = (outputs, record, netlist, folder / "output")
    with ProcessPoolExecutor(max_workers=JOBS_AT_ONCE) as pool:
        futures = {name: pool.submit(timed, *task) for name, task in tasks.items()}
        results, failed = {}, {}
        for name, future in futures.items():
            try:
                results[name] = future.result()
            except MearungError as error:
                failed[name] = str(error)

    # A task that failed is printed as failed, and the run ends with an error after the rest
    print(f"{cell}, schematic plus wiring estimate at factor {arguments.factor:g}")
    if "power" in results:
        found, _, _ = results["power"]
        print(f"power of 31 at {POWER_CORNER}, reference at {found['scale']:.4g}: {found['power_w'] * 1e3:.3f} mW "
              f"(charge {found['charge_c'] * 1e15:.1f} fC a cycle at {found['vdd']:g} V, static current in reset "
              f"{found['static_current_a'] * 1e6:.2f} uA a comparator, reference {found['reference_a'] * 1e6:.2f} uA)")
    print("kick per edge, mean of a high and a low decision, fC:")
    for corner in CORNERS:
        if f"kick {corner}" in results:
            found, _, _ = results[f"kick {corner}"]
            print(f"  {corner:<8} vtop fall {found[('top', 'fall')] * 1e15:+.4f}, "
                  f"rise {found[('top', 'rise')] * 1e15:+.4f}   vinp fall {found[('inp', 'fall')] * 1e15:+.4f}, "
                  f"rise {found[('inp', 'rise')] * 1e15:+.4f}")
    if "output" in results:
        rows, _, _ = results["output"]
        print(f"clock to output at {OUTPUT_CORNER}: " + ", ".join(
            f"{row['offset_lsb']:+g} LSB {row['clock_to_output_s'] * 1e12:.1f} ps" for row in rows))
    print(f"offset sigma from {arguments.count} samples, window {arguments.window:g} LSB:")
    for corner in CORNERS:
        if f"offset {corner}" in results:
            found, _, _ = results[f"offset {corner}"]
            print(f"  {corner:<8} {found['sigma_v'] * 1e3:.3f} mV = {found['sigma_v'] / lsb:.4f} LSB, "
                  f"mean {found['mean_v'] * 1e3:+.3f} mV, largest hysteresis {found['hysteresis_v'] * 1e3:.3f} mV")
    print()
    for name, (_, cpu, wall) in results.items():
        print(f"{name}: {cpu:.1f} s CPU, {wall:.1f} s wall")
    (folder / "figures.json").write_text(json.dumps(
        {name: {"cpu_s": cpu, "wall_s": wall} for name, (_, cpu, wall) in results.items()}, indent=1))
    for name, error in failed.items():
        print(f"failed: {name}: {error}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
