"""Predicted against simulated figures of the extracted bias generator at its six points."""
import argparse
import json
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mearung import ROOT, MearungError, read_json  # noqa: E402
from mearung.benches import bias as bench  # noqa: E402
from mearung.benches import extracted_netlist  # noqa: E402
from mearung.bias import netlist  # noqa: E402
from mearung.kits import load_kit  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(prog="studies/bias_points.py")
    parser.add_argument("--schematic", action="store_true", help="simulate the schematic, not the extraction")
    parser.add_argument("--folder", default=str(ROOT / "build" / "studies" / "bias_points"))
    arguments = parser.parse_args(argv)
    try:
        record = read_json(ROOT / "build" / "sky130" / "bias_sky130.sizing.json", "sizing record")
        comparator = read_json(ROOT / "build" / "single" / "single_stage_sky130.sizing.json", "sizing record")
        text = netlist(record) if arguments.schematic else extracted_netlist(record["cell"])
        start = time.process_time()
        found = bench.measure(record, comparator, text, load_kit("sky130"), arguments.folder)
    except MearungError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    predicted = record["predictions"]
    print("| Point | Output, predicted / simulated (uA) | Tail | Reference supply | gm R of a first stage | Region |")
    print("|---|---|---|---|---|---|")
    for corner in bench.POINTS:
        p, s = predicted["corners"][corner], found[corner]
        print(f"| {corner} | {p['output_current_a'] * 1e6:.2f} / {s['iout'] * 1e6:.2f} | "
              f"{p['tail_current_a'] * 1e6:.2f} / {s['tail'] * 1e6:.2f} | "
              f"{p['supply_current_a'] * 1e6:.2f} / {s['supply'] * 1e6:.2f} | "
              f"{p['first_stage_gm_r']:.3f} / {s['gmr']:.3f} | {p['region']} |")
    ratio_p = predicted["corners"]["ss_hot"]["first_stage_gm_r"] / predicted["corners"]["ff_cold"]["first_stage_gm_r"]
    ratio_s = found["ss_hot"]["gmr"] / found["ff_cold"]["gmr"]
    mismatch = found["mismatch"]
    print(f"gm R ss_hot over ff_cold: predicted {ratio_p:.4f}, simulated {ratio_s:.4f}")
    print(f"sigma over mean, 30 samples at tt: output {mismatch['iout_sigma']:.4%} (predicted "
          f"{predicted['sigma']['reference']:.4%}), tail {mismatch['tail_sigma']:.4%} (predicted "
          f"{predicted['sigma']['tail']:.4%})")
    print(json.dumps({"cpu_s_own": round(time.process_time() - start, 2)}))
    return 0


if __name__ == "__main__":
    sys.exit(main())
