"""SNDR and SFDR of 31 comparators on an ideal ladder, for a coherent sine at 3 and 61 cycles.

The extracted present comparator by default; with --study, a candidate on its schematic plus the wiring
estimate, as candidate_figures.py loads it.
"""
import argparse
import math
import resource
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mearung import ROOT, MearungError  # noqa: E402
from mearung.benches import built_record, extracted_netlist  # noqa: E402
from mearung.benches.sine import AMPLITUDE_DBFS, PHASE_RAD, SAMPLES, WARM_UP_CYCLES, read_codes, sine_job  # noqa: E402
from mearung.kits import load_kit  # noqa: E402
from mearung.ngspice import run  # noqa: E402
from mearung.parasitics import FACTOR  # noqa: E402
from mearung.spectrum import analyse, ideal_codes  # noqa: E402

from candidate_figures import load  # noqa: E402

KIT = "sky130"
CYCLES = (3, 61)
FOLDER = ROOT / "build" / "studies" / "comparator_sine"
JOBS_AT_ONCE = 2


def simulate(corner, cycles, record=None, netlist=None):
    """One record in its own process, so the CPU time of its ngspice run is its own."""
    kit = load_kit(KIT)
    if record is None:
        record = built_record(KIT)
        netlist = extracted_netlist(record["cell"])
    folder = FOLDER / ("extracted" if netlist is None else f"{record['cell']}_study")
    job = sine_job(record, netlist, kit, corner, folder, cycles)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run(job, timeout_s=4 * 3600)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    sine = read_codes(job)
    return corner, cycles, sine, cpu


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners", nargs="*", default=["tt"])
    parser.add_argument("--study", action="store_true",
                        help="schematic plus wiring estimate, of the present comparator unless --record is given")
    parser.add_argument("--record", help="sizing record of the candidate")
    parser.add_argument("--netlist", help="schematic netlist of the candidate")
    parser.add_argument("--nodes", help="JSON node map of the candidate")
    parser.add_argument("--factor", type=float, default=FACTOR, help="wiring factor")
    parser.add_argument("--jobs", type=int, default=JOBS_AT_ONCE, help="records simulated at once")
    arguments = parser.parse_args(argv)
    corners = arguments.corners
    study = load(arguments) if arguments.study else (None, None)

    record = study[0] or built_record(KIT)
    bias = record["bias"]
    static = 31 * (2 * bias.get("tail_current_a", 0.0) + bias.get("second_tail_current_a", 0.0))
    ideal = {cycles: analyse(ideal_codes(SAMPLES, cycles, PHASE_RAD, AMPLITUDE_DBFS), SAMPLES, cycles,
                             PHASE_RAD).sndr_db for cycles in CYCLES}
    print(f"ideal 5-bit quantiser: SNDR {ideal[3]:.2f} dB at 3 cycles, {ideal[61]:.2f} dB at 61 cycles")
    print(f"static tail current of 31 comparators at the design current: {static * 1e3:.3f} mA")
    print("corner  cycles  sndr_db  loss_db  sfdr_db  spur_bin  spur_dbfs  signal_dbfs  delay_ns  "
          "avdd_ma  unsettled  cpu_s  cpu_s_per_cycle")

    cases = [(corner, cycles) for corner in corners for cycles in CYCLES]
    print(f"{record['cell']}, {'schematic plus wiring estimate' if arguments.study else 'extracted'}")
    failed = False
    with ProcessPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = [pool.submit(simulate, corner, cycles, *study) for corner, cycles in cases]
        for future in futures:
            corner, cycles, sine, cpu = future.result()
            try:
                found = sine.spectrum()
            except MearungError as error:
                print(f"{corner:7s} {cycles:6d}  failed: {error}", flush=True)
                print(f"        codes: {' '.join(str(code) for code in sine.codes)}", flush=True)
                failed = True
                continue
            frequency = cycles / SAMPLES * 100e6
            delay = -found.phase_error_rad / (2 * math.pi * frequency)
            print(f"{corner:7s} {cycles:6d}  {found.sndr_db:7.2f}  {ideal[cycles] - found.sndr_db:7.2f}  "
                  f"{found.sfdr_db:7.2f}  {found.spur_bin:8d}  {found.spur_dbfs:9.2f}  {found.signal_dbfs:11.2f}  "
                  f"{delay * 1e9:8.2f}  {sine.avdd_current_a * 1e3:7.3f}  {sine.unsettled:9d}  {cpu:5.0f}  "
                  f"{cpu / (SAMPLES + WARM_UP_CYCLES):15.2f}", flush=True)
            print(f"        codes: {' '.join(str(code) for code in sine.codes)}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
