import math
from pathlib import Path

from mearung import MearungError
from mearung.bias import CORNERS
from mearung.benches import bias_current
from mearung.netlist import render
from mearung.ngspice import NgspiceError, Run, run_many

POINTS = tuple(CORNERS)
SAMPLES = 30
MISMATCH_SEED = 15015
POINT_FIGURES = ("iout", "tail", "supply", "gm", "gmr", "tail_drain")
FIRST_STAGE = ("pin_p", "pref_p", "ptail_p", "pin_n", "pref_n", "ptail_n", "pload_p", "pload_n")


def _devices(record, names, source):
    devices = record.get("devices") if isinstance(record, dict) else None
    if not isinstance(devices, dict):
        raise MearungError(f"{source}: missing or garbled key 'devices'")
    for name in names:
        if not isinstance(devices.get(name), dict):
            raise MearungError(f"{source}: missing key 'devices.{name}'")
    return devices


# DECKS
def point_job(bias_record, comparator, netlist, kit, corner, folder):
    """The reference feeding one first stage of the comparator at its balanced point, at one corner."""
    devices = _devices(comparator, FIRST_STAGE, f"sizing record of {comparator.get('cell', '?')}")
    bias_current(comparator)
    deck = render("spice/bench_bias.sp.j2", cell=bias_record["cell"], comparator=comparator["cell"], corner=corner,
                  header=kit.header(corner), netlist=netlist, devices=devices, vdd=kit.corner(corner).vdd,
                  common_mode=comparator["bias"]["common_mode_v"])
    return Run(f"bias_{corner}", deck, Path(folder))


def mismatch_job(bias_record, netlist, kit, folder, samples=SAMPLES, seed=MISMATCH_SEED, corner="tt"):
    """samples copies of the reference with mismatch, each with one tail at the predicted tail drain level."""
    source = f"sizing record of {bias_record.get('cell', '?')}"
    try:
        tail = bias_record["bias"]["tail"]
        drain = float(bias_record["predictions"]["corners"][corner]["tail_drain_v"])
    except (KeyError, TypeError, ValueError):
        raise MearungError(f"{source}: missing or garbled 'bias.tail' or 'predictions.corners.{corner}"
                           ".tail_drain_v'") from None
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 2:
        raise MearungError(f"mismatch bench: needs two samples or more, not {samples!r}")
    deck = render("spice/bench_bias_mismatch.sp.j2", cell=bias_record["cell"], corner=corner, samples=samples,
                  header=kit.header(corner, mismatch=True), netlist=netlist, vdd=kit.corner(corner).vdd,
                  drain=drain, tail=tail)
    return Run(f"bias_mismatch_{corner}", deck, Path(folder), seed=seed)


# READING
def _figure(job, name):
    value = job.figures.get(name)
    if value is None or not math.isfinite(value):
        raise NgspiceError(f"{Path(job.folder) / job.name}.sp: no usable figure '{name}' in the output")
    return value


def read_point(job):
    """Output, tail and supply currents, gm R of the first stage and the tail's drain level."""
    figures = {name: _figure(job, name) for name in POINT_FIGURES}
    for name in ("iout", "tail", "supply", "gm", "gmr"):
        if not figures[name] > 0:
            raise NgspiceError(f"{Path(job.folder) / job.name}.sp: figure '{name}' is {figures[name]:g}, not above "
                               "zero, so the reference did not run")
    return figures


def sigma_over_mean(values, what="sample"):
    """Relative spread of positive samples, with the sample sigma (n - 1)."""
    values = list(values)
    if len(values) < 2:
        raise MearungError(f"{what}: needs two values or more, not {len(values)}")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise MearungError(f"{what}: {value!r} is not a current above zero")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return sigma / mean


def read_mismatch(job, samples=SAMPLES):
    """Each sample's output and tail current, and the sigma over mean of each."""
    found = {"iout": [], "tail": []}
    for sample in range(1, samples + 1):
        for name in found:
            found[name].append(_figure(job, f"{name}{sample}"))
    extra = [name for name in job.figures if name.startswith(("iout", "tail"))
             and name not in {f"{key}{index}" for key in found for index in range(1, samples + 1)}]
    if extra:
        raise NgspiceError(f"{Path(job.folder) / job.name}.sp: more samples than the {samples} asked for "
                           f"({', '.join(sorted(extra))})")
    deck = f"{Path(job.folder) / job.name}.sp"
    return {**found, "iout_sigma": sigma_over_mean(found["iout"], f"{deck}: output current"),
            "tail_sigma": sigma_over_mean(found["tail"], f"{deck}: tail current")}


def measure(bias_record, comparator, netlist, kit, folder, points=POINTS, samples=SAMPLES):
    """Every point and the mismatch run, side by side."""
    jobs = [point_job(bias_record, comparator, netlist, kit, corner, Path(folder) / corner) for corner in points]
    jobs.append(mismatch_job(bias_record, netlist, kit, Path(folder) / "mismatch", samples))
    done = run_many(jobs)
    result = {corner: read_point(job) for corner, job in zip(points, done)}
    result["mismatch"] = read_mismatch(done[-1], samples)
    return result
