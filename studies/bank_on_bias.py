"""Power of a candidate's bank of 31 comparators on its bias generator, on the schematic plus the wiring estimate."""
import argparse
import json
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from mearung import ROOT, MearungError, read_json  # noqa: E402
from mearung import bias  # noqa: E402
from mearung.benches import candidate  # noqa: E402
from mearung.kits import load_kit  # noqa: E402
from mearung.parasitics import FACTOR  # noqa: E402
from mearung.predict import tail_prediction  # noqa: E402
from mearung.sizing import COMPARATORS  # noqa: E402
import candidate_figures  # noqa: E402

KIT = "sky130"
CORNERS = ("ff_cold", "ss_hot", "tt")
JOBS_AT_ONCE = 2
FOLDER = ROOT / "build" / "studies" / "bank_on_bias"


def bank(record, netlist, bias_record, bias_netlist, corner, folder):
    return candidate.measure_bank(record, netlist, bias_record, bias_netlist, load_kit(KIT), corner, folder)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bank_on_bias")
    parser.add_argument("--record", required=True, help="sizing record of the candidate")
    parser.add_argument("--netlist", required=True, help="schematic netlist of the candidate")
    parser.add_argument("--nodes", required=True, help="JSON node map of the candidate's wiring estimate")
    parser.add_argument("--bias", required=True, help="sizing record of the bias generator sized for the candidate")
    parser.add_argument("--factor", type=float, default=FACTOR, help="wiring factor")
    arguments = parser.parse_args(argv)
    try:
        record, netlist = candidate_figures.load(arguments)
        bias_record = read_json(arguments.bias, "bias generator record")
        bias_netlist = bias.netlist(bias_record, arguments.bias)
    except MearungError as error:
        raise SystemExit(f"error: {error}") from None
    folder = FOLDER / record["cell"]
    with ProcessPoolExecutor(max_workers=JOBS_AT_ONCE) as pool:
        futures = {corner: pool.submit(candidate_figures.timed, bank, record, netlist, bias_record, bias_netlist,
                                       corner, folder / corner) for corner in CORNERS}
        results, failed = {}, {}
        for corner, future in futures.items():
            try:
                results[corner] = future.result()
            except MearungError as error:
                failed[corner] = str(error)

    # The tool's split takes the bank's tails at +3 sigma of the shared reference; the bench has no
    # mismatch, so the tool's first stage at the predicted current stands beside it
    kit = load_kit(KIT)
    print(f"{record['cell']} on {bias_record['cell']}, schematic plus wiring estimate at factor {arguments.factor:g}")
    print("corner    tool mW: first stage +3 sigma, predicted, latch, total    bench mW: first stage, latch, "
          "comparators, bias, total    iout uA  vbn V    CPU s  wall s")
    for corner in CORNERS:
        tool = record["power"][corner]
        predicted = COMPARATORS * 2 * tail_prediction(record, corner, "current_a") * kit.corner(corner).vdd
        row = (f"{corner:<8}  {tool['split_w']['preamp'] * 1e3:6.3f} {predicted * 1e3:6.3f} "
               f"{tool['split_w']['latch'] * 1e3:6.3f} {tool['comparators_w'] * 1e3:6.3f}")
        if corner in results:
            found, cpu, wall = results[corner]
            row += (f"    {found['first_stage_w'] * 1e3:6.3f} {found['latch_w'] * 1e3:6.3f} "
                    f"{found['comparators_w'] * 1e3:6.3f} {found['bias_w'] * 1e3:6.3f} {found['power_w'] * 1e3:6.3f}"
                    f"    {found['iout_a'] * 1e6:6.2f} {found['vbn_v']:6.4f}    {cpu:5.1f} {wall:6.1f}")
        print(row)
    (folder / "figures.json").write_text(json.dumps(
        {corner: {**found, "cpu_s": cpu, "wall_s": wall} for corner, (found, cpu, wall) in results.items()}, indent=1))
    for corner, error in failed.items():
        print(f"failed: {corner}: {error}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
