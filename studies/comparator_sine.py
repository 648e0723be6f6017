"""SNDR and SFDR of 31 extracted comparators on an ideal ladder, for a coherent sine at 3 and 61 cycles."""
import argparse
import math
import resource
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mearung import ROOT  # noqa: E402
from mearung.benches import built_record, extracted_netlist  # noqa: E402
from mearung.benches.sine import AMPLITUDE_DBFS, PHASE_RAD, SAMPLES, WARM_UP_CYCLES, read_codes, sine_job  # noqa: E402
from mearung.kits import load_kit  # noqa: E402
from mearung.ngspice import run  # noqa: E402
from mearung.spectrum import analyse, ideal_codes  # noqa: E402

KIT = "sky130"
CYCLES = (3, 61)
FOLDER = ROOT / "build" / "studies" / "comparator_sine"
JOBS_AT_ONCE = 2


def simulate(corner, cycles):
    """One record in its own process, so the CPU time of its ngspice run is its own."""
    kit = load_kit(KIT)
    record = built_record(KIT)
    job = sine_job(record, extracted_netlist(record["cell"]), kit, corner, FOLDER, cycles)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run(job, timeout_s=4 * 3600)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    sine = read_codes(job)
    return corner, cycles, sine, cpu


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners", nargs="*", default=["tt"])
    corners = parser.parse_args(argv).corners

    record = built_record(KIT)
    static = 31 * (2 * record["bias"]["tail_current_a"] + record["bias"]["second_tail_current_a"])
    ideal = {cycles: analyse(ideal_codes(SAMPLES, cycles, PHASE_RAD, AMPLITUDE_DBFS), SAMPLES, cycles,
                             PHASE_RAD).sndr_db for cycles in CYCLES}
    print(f"ideal 5-bit quantiser: SNDR {ideal[3]:.2f} dB at 3 cycles, {ideal[61]:.2f} dB at 61 cycles")
    print(f"static tail current of 31 comparators at the design current: {static * 1e3:.3f} mA")
    print("corner  cycles  sndr_db  loss_db  sfdr_db  spur_bin  spur_dbfs  signal_dbfs  delay_ns  "
          "avdd_ma  unsettled  cpu_s  cpu_s_per_cycle")

    cases = [(corner, cycles) for corner in corners for cycles in CYCLES]
    with ProcessPoolExecutor(max_workers=JOBS_AT_ONCE) as pool:
        futures = [pool.submit(simulate, corner, cycles) for corner, cycles in cases]
        for future in futures:
            corner, cycles, sine, cpu = future.result()
            found = sine.spectrum()
            frequency = cycles / SAMPLES * 100e6
            delay = -found.phase_error_rad / (2 * math.pi * frequency)
            print(f"{corner:7s} {cycles:6d}  {found.sndr_db:7.2f}  {ideal[cycles] - found.sndr_db:7.2f}  "
                  f"{found.sfdr_db:7.2f}  {found.spur_bin:8d}  {found.spur_dbfs:9.2f}  {found.signal_dbfs:11.2f}  "
                  f"{delay * 1e9:8.2f}  {sine.avdd_current_a * 1e3:7.3f}  {sine.unsettled:9d}  {cpu:5.0f}  "
                  f"{cpu / (SAMPLES + WARM_UP_CYCLES):15.2f}", flush=True)
            print(f"        codes: {' '.join(str(code) for code in sine.codes)}", flush=True)


if __name__ == "__main__":
    main()
