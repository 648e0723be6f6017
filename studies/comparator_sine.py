"""SNDR and SFDR of 31 comparators on an ideal ladder, for a coherent sine at 3 and 61 cycles.

The extracted present comparator by default; with --study, a candidate on its schematic plus the wiring
estimate, as candidate_figures.py loads it. With --read-only, the records an earlier run left in its
run folder are read back from their logs instead.
"""
import argparse
import functools
import math
import resource
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mearung import ROOT, MearungError, read_json  # noqa: E402
from mearung.benches import built_record, extracted_netlist  # noqa: E402
from mearung.benches.sine import (AMPLITUDE_DBFS, PHASE_RAD, READ_DELAY_S, SAMPLES, WARM_UP_CYCLES,  # noqa: E402
                                  read_codes, read_suffix, sine_job)
from mearung.kits import load_kit  # noqa: E402
from mearung.ngspice import Run, check_log, run  # noqa: E402
from mearung.parasitics import FACTOR  # noqa: E402
from mearung.spectrum import analyse, ideal_codes  # noqa: E402

from candidate_figures import load  # noqa: E402

KIT = "sky130"
CYCLES = (3, 61)
FOLDER = ROOT / "build" / "studies" / "comparator_sine"
JOBS_AT_ONCE = 2
VOID = "void"


def run_folder(cell, study):
    return FOLDER / (f"{cell}_study" if study else "extracted")


def simulate(corner, cycles, record=None, netlist=None, read_delay_s=READ_DELAY_S):
    """One record in its own process, so the CPU time of its ngspice run is its own."""
    kit = load_kit(KIT)
    study = record is not None
    if not study:
        record = built_record(KIT)
        netlist = extracted_netlist(record["cell"])
    job = sine_job(record, netlist, kit, corner, run_folder(record["cell"], study), cycles, read_delay_s=read_delay_s)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run(job, timeout_s=4 * 3600)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    sine = read_codes(job)
    return corner, cycles, sine, cpu


def reread(folder, cell, corner, cycles, read_delay_s=READ_DELAY_S):
    """Record of an earlier run, from the ngspice log written beside its deck."""
    name = f"sine_{cell}_{corner}_{cycles}of{SAMPLES}{read_suffix(read_delay_s)}"
    path = Path(folder) / f"{name}.log"
    if not path.is_file():
        raise MearungError(f"{path}: sine log not found")
    job = Run(name, "", Path(folder))
    job.log = path.read_text()
    check_log(job.log, str(path))
    sine = read_codes(job)
    if (sine.samples, sine.cycles) != (SAMPLES, cycles):
        raise MearungError(f"{path}: holds {sine.cycles} cycles in {sine.samples} samples, "
                           f"not {cycles} in {SAMPLES}")
    return corner, cycles, sine, None


def records(arguments, cases, cell, study):
    """Each case with a call that gives its record, in the order of the cases."""
    if arguments.read_only:
        folder = FOLDER / arguments.folder if arguments.folder else run_folder(cell, arguments.study)
        print(f"records read from {folder}")
        for corner, cycles in cases:
            yield corner, cycles, functools.partial(reread, folder, cell, corner, cycles, arguments.read_delay)
        return
    with ProcessPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = [pool.submit(simulate, corner, cycles, *study, read_delay_s=arguments.read_delay)
                   for corner, cycles in cases]
        for (corner, cycles), future in zip(cases, futures):
            yield corner, cycles, future.result


def candidate_record(path):
    record = read_json(path, "sizing record")
    for key in ("cell", "bias"):
        if key not in record:
            raise MearungError(f"{path}: missing key '{key}'")
    return record


def report(corner, cycles, sine, cpu, ideal_db):
    """Lines of one record, and whether it gave both SNDR figures."""
    found, errors = {}, {}
    for rule, words in (("count", "from the count"), ("and2", "through and2")):
        try:
            found[rule] = sine.spectrum(rule)
        except MearungError as error:
            found[rule], errors[words] = None, str(error)
    if len(errors) == 2 and len(set(errors.values())) == 1:
        notes = [f"        no SNDR: {errors['from the count']}"]
    else:
        notes = [f"        no SNDR {words}: {error}" for words, error in errors.items()]

    def figure(value, width, form=".2f"):
        return f"{VOID:>{width}s}" if value is None else f"{value:{width}{form}}"

    count = found["count"]
    frequency = cycles / SAMPLES * 100e6
    delay = None if count is None else -count.phase_error_rad / (2 * math.pi * frequency)
    spectral = [None] * 6 if count is None else [count.sndr_db, ideal_db - count.sndr_db, count.sfdr_db,
                                                 count.spur_bin, count.spur_dbfs, count.signal_dbfs]
    and2 = None if found["and2"] is None else found["and2"].sndr_db
    row = (f"{corner:7s} {cycles:6d}  {figure(spectral[0], 7)}  {figure(spectral[1], 7)}  {figure(spectral[2], 7)}  "
           f"{figure(spectral[3], 8, 'd')}  {figure(spectral[4], 9)}  {figure(spectral[5], 11)}  "
           f"{figure(None if delay is None else delay * 1e9, 8)}  {sine.avdd_current_a * 1e3:7.3f}  "
           f"{sine.unsettled:9d}  {figure(cpu, 5, '.0f')}  "
           f"{figure(None if cpu is None else cpu / (SAMPLES + WARM_UP_CYCLES), 15)}  "
           f"{sine.bubbles:7d}  {figure(and2, 12)}")
    lines = [row, *notes, f"        codes: {' '.join(str(code) for code in sine.codes)}"]
    if sine.bubbles:
        lines.append(f"        and2 codes: {' '.join(str(code) for code in sine.and2_codes())}")
    return lines, not notes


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
    parser.add_argument("--read-delay", type=float, default=READ_DELAY_S,
                        help="seconds from the falling edge to the reading of q, inside the low phase")
    parser.add_argument("--read-only", action="store_true",
                        help="read the records of an earlier run from the logs in its run folder")
    parser.add_argument("--folder", help="run folder under build/studies/comparator_sine to read with --read-only")
    arguments = parser.parse_args(argv)
    if arguments.folder is not None and not arguments.read_only:
        parser.error("--folder is read with --read-only alone")
    corners = arguments.corners
    study = load(arguments) if arguments.study and not arguments.read_only else (None, None)
    if arguments.read_only and arguments.record is not None:
        record = candidate_record(arguments.record)
    else:
        record = study[0] or built_record(KIT)
    bias = record["bias"]
    static = 31 * (2 * bias.get("tail_current_a", 0.0) + bias.get("second_tail_current_a", 0.0))
    ideal = {cycles: analyse(ideal_codes(SAMPLES, cycles, PHASE_RAD, AMPLITUDE_DBFS), SAMPLES, cycles,
                             PHASE_RAD).sndr_db for cycles in CYCLES}
    print(f"ideal 5-bit quantiser: SNDR {ideal[3]:.2f} dB at 3 cycles, {ideal[61]:.2f} dB at 61 cycles")
    print(f"static tail current of 31 comparators at the design current: {static * 1e3:.3f} mA")
    print("corner  cycles  sndr_db  loss_db  sfdr_db  spur_bin  spur_dbfs  signal_dbfs  delay_ns  "
          "avdd_ma  unsettled  cpu_s  cpu_s_per_cycle  bubbles  and2_sndr_db")

    cases = [(corner, cycles) for corner in corners for cycles in CYCLES]
    print(f"{record['cell']}, {'schematic plus wiring estimate' if arguments.study else 'extracted'}, "
          f"q read {arguments.read_delay * 1e9:g} ns after the falling edge")
    failed = False
    for corner, cycles, result in records(arguments, cases, record["cell"], study):
        try:
            lines, complete = report(*result(), ideal[cycles])
        except MearungError as error:
            print(f"{corner:7s} {cycles:6d}  failed: {error}", flush=True)
            failed = True
            continue
        print("\n".join(lines), flush=True)
        failed = failed or not complete
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
