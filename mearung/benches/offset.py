import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from mearung import MearungError
from mearung.benches import check_read_delay, supplies
from mearung.netlist import render
from mearung.ngspice import DEFAULT_SEED, NgspiceError, Run, run, workers
from mearung.spec import load_spec

# BISECTION
COUNT = 200
PARTS = 4                   # runs side by side, one thread each
STEPS = 9                   # halvings of each bracket, 0.12 mV wide at the end for one LSB
WARM_UP_CYCLES = 2
WINDOW_CYCLES = 5             # four checks and one cycle at the middle of the window

# CLOCK AND TIMING
EDGE_S = 50e-12
READ_DELAY_S = 2.5e-9       # after the falling edge, when q has settled
TIME_STEP_S = 50e-12
MAX_STEP_S = 100e-12


@dataclass
class Offsets:
    rising: np.ndarray      # threshold after a low decision, V
    falling: np.ndarray     # threshold after a high decision, V
    job: Run = field(default=None, repr=False)

    @property
    def thresholds(self):
        return (self.rising + self.falling) / 2

    @property
    def hysteresis(self):
        return self.rising - self.falling


def offset_job(record, netlist, kit, corner, folder, count=COUNT, seed=DEFAULT_SEED, window_v=None, steps=STEPS,
               warm_up=WARM_UP_CYCLES, max_step_s=MAX_STEP_S, spec=None, name=None, mismatch=True,
               read_delay_s=READ_DELAY_S):
    """Deck that bisects the rising and falling thresholds of count comparators with mismatch in one transient.

    A comparator whose threshold depends on its previous decision has two thresholds: the rising one
    after a low decision and the falling one after a high decision. Each cycle tests the bracket of
    the decision just taken. The input moves by at most the hysteresis and the last step, so the
    preamp, left with about 6% of a step after one cycle, barely carries one test into the next.
    """
    spec = spec or load_spec()
    if window_v is None:
        window_v = spec.lsb_v(kit.name)
    cell = record["cell"]
    if count < 1 or steps < 1 or warm_up < 0:
        raise MearungError(f"offset bench of {cell}: count and steps must be at least 1 and warm-up at least 0, "
                           f"not {count}, {steps} and {warm_up}")
    if not window_v > 0:
        raise MearungError(f"offset bench of {cell}: window must be above 0 V, not {window_v}")

    period = 1 / spec.sample_rate_hz
    high = spec.clock_duty * period
    check_read_delay(read_delay_s, period, high, EDGE_S, f"offset bench of {cell}")
    first_read = high + EDGE_S / 2 + warm_up * period + read_delay_s
    # A bracket done before the other costs at most one flip for each step the other still takes
    events = WINDOW_CYCLES + 3 * steps + 2

    # The clock starts high, so the operating point is taken in reset.
    deck = render("spice/bench_offset.sp.j2", cell=cell, corner=corner, count=count,
                  header=kit.header(corner, mismatch=mismatch), netlist=netlist.rstrip("\n"),
                  supplies=supplies(record, kit, corner), vdd=kit.corner(corner).vdd,
                  fall_delay=high, edge=EDGE_S, low_width=period - high - EDGE_S, period=period,
                  window=window_v, steps=steps, events=events, first_read=first_read,
                  stop=first_read + (events + 1) * period, time_step=TIME_STEP_S, max_step=max_step_s)
    return Run(name=name or f"offset_{cell}_{corner}", deck=deck, folder=Path(folder), seed=seed)


def _figure(job, key, deck):
    if key in job.figures:
        return job.figures[key]
    named = re.compile(rf"^\s*{re.escape(key)}\s*=")
    for line in job.log.splitlines():
        if named.match(line):
            raise NgspiceError(f"{deck}: unparsed line '{line.strip()}'")
    raise NgspiceError(f"{deck}: no line '{key} = ...' in the output")


def read_offsets(job, count):
    """Rising and falling thresholds of the comparators x1 to xcount, each checked against its window."""
    deck = Path(job.folder) / f"{job.name}.sp"
    if not job.figures:
        raise NgspiceError(f"{deck}: the run printed no figures")
    shown = _figure(job, "comparators", deck)
    if shown != count:
        raise NgspiceError(f"{deck}: holds {shown:g} comparators, {count} were asked for")
    window = _figure(job, "window", deck)
    steps = _figure(job, "steps", deck)
    resolution = 2 * window / 2 ** steps
    edge = f"{window * 1e3:.4g} mV"

    rising = np.empty(count)
    falling = np.empty(count)
    for index in range(1, count + 1):
        name = f"comparator x{index}"
        if _figure(job, f"start{index}", deck) != 0:
            raise MearungError(f"{deck}: {name} is high at the bottom of the window, -{edge}, "
                               f"so its threshold lies below it")
        if _figure(job, f"top{index}", deck) != 1:
            raise MearungError(f"{deck}: {name} is low at the top of the window, {edge}, "
                               f"so its threshold lies above it")
        if _figure(job, f"held{index}", deck) != 1:
            raise MearungError(f"{deck}: {name} falls low at the top of the window, {edge}, "
                               f"after a high decision, so its falling threshold lies above it")
        if _figure(job, f"bottom{index}", deck) != 0:
            raise MearungError(f"{deck}: {name} stays high at the bottom of the window, -{edge}, "
                               f"after a high decision, so its falling threshold lies below it")
        for values, key in ((rising, "rising"), (falling, "falling")):
            done = _figure(job, f"{key}_steps{index}", deck)
            if done < steps:
                raise MearungError(f"{deck}: {name} took {done:g} of {steps:g} steps on its {key} threshold "
                                   f"before the run's last cycle")
            value = _figure(job, f"{key}{index}", deck)
            if not math.isfinite(value) or abs(value) >= window:
                raise NgspiceError(f"{deck}: {key} threshold of {name}, {value:g} V, is not inside the window")
            values[index - 1] = value
        if rising[index - 1] < falling[index - 1] - resolution:
            raise MearungError(f"{deck}: {name} has its rising threshold, {rising[index - 1] * 1e3:.4g} mV, "
                               f"below its falling one, {falling[index - 1] * 1e3:.4g} mV, "
                               f"so its decisions toggle between them")
    return Offsets(rising=rising, falling=falling, job=job)


def read_thresholds(job, count):
    """Thresholds in volts, each the middle of the rising and falling threshold of one comparator."""
    return read_offsets(job, count).thresholds


def offset_sigma(thresholds):
    values = np.asarray(thresholds, dtype=float)
    if values.ndim != 1 or len(values) < 2:
        raise MearungError(f"an offset sigma needs two or more thresholds, not {values.size}")
    if not np.all(np.isfinite(values)):
        raise MearungError("an offset sigma needs finite thresholds")
    return float(np.std(values, ddof=1))


def part_counts(count, parts):
    """Comparators in each of parts runs, as even as count allows."""
    if count < parts or parts < 1:
        raise MearungError(f"offset bench: {count} comparators cannot be split into {parts} runs")
    return [count // parts + (1 if part < count % parts else 0) for part in range(parts)]


def measure_offsets(record, netlist, kit, corner, folder, count=COUNT, parts=PARTS, seed=DEFAULT_SEED,
                    timeout_s=3600, **options):
    """Thresholds of count mismatched comparators, split over parts runs side by side.

    Each run takes its own fixed seed, seed plus its index, so the samples differ between runs.
    Fewer comparators than parts take one run each.
    """
    counts = part_counts(count, min(parts, count))
    jobs = [offset_job(record, netlist, kit, corner, folder, count=part_count, seed=seed + part,
                       name=f"offset_{record['cell']}_{corner}_{part + 1}", **options)
            for part, part_count in enumerate(counts)]
    with ThreadPoolExecutor(max_workers=min(parts, workers())) as pool:
        done = list(pool.map(lambda job: run(job, timeout_s=timeout_s), jobs))
    results = [read_offsets(job, part_count) for job, part_count in zip(done, counts)]
    return Offsets(rising=np.concatenate([result.rising for result in results]),
                   falling=np.concatenate([result.falling for result in results]), job=done[0])


# CENTRING
CENTRING_LSB = 0.05         # farthest nominal rising or falling threshold from zero


def _farthest(values, unit, name):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MearungError("thresholds must be finite and at least one")
    if not unit > 0:
        raise MearungError(f"{name} must be above 0 V, not {unit}")
    return float(np.max(np.abs(values)) / unit)


def worst_threshold_lsb(offsets, lsb):
    """Largest distance of any rising or falling threshold from zero, in LSB."""
    values = np.concatenate([np.asarray(offsets.rising, dtype=float), np.asarray(offsets.falling, dtype=float)])
    return _farthest(values, lsb, "an LSB")


# ONE MISMATCH SAMPLE
# One normal sample lies beyond 3 sigma with a chance of 0.3%, so a seed that fails it points at the bench or the
# prediction rather than at bad luck.
SAMPLE_SIGMAS = 3.0         # threshold from zero, in sigmas the sizing predicted


def predicted_sigma(record):
    """Offset sigma the sizing predicted for the comparator alone, in volts."""
    try:
        value = record["predictions"]["offset_sigma_v"]["total"]
    except (KeyError, TypeError):
        value = None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise MearungError(f"sizing record of {record.get('cell', '?')}: missing or garbled key "
                           f"'predictions.offset_sigma_v.total' ({value!r})")
    return float(value)


def worst_threshold_sigmas(offsets, sigma):
    """Largest distance of any comparator's threshold from zero, in sigmas."""
    return _farthest(offsets.thresholds, sigma, "a sigma")
