import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from mearung import MearungError
from mearung.benches import check_read_delay, measured_figures, supplies
from mearung.netlist import render
from mearung.ngspice import NgspiceError, Run, run
from mearung.spec import load_spec
from mearung.spectrum import analyse, check_tone

PORTS = ("vinp", "vinn", "vtop", "vbot", "clk", "vbn", "q", "qb", "avdd", "avss")

# STIMULUS
SAMPLES = 128
AMPLITUDE_DBFS = -0.2
# A third of a sample step keeps every sample of a 128-sample record 0.023 LSB or more
# from the ideal quantiser's thresholds, so no ideal code sits on a tie.
PHASE_RAD = math.pi / 192

# CLOCK AND TIMING
WARM_UP_CYCLES = 2
EDGE_S = 50e-12
READ_DELAY_S = 2.5e-9         # after the falling edge, when q has settled
TIME_STEP_S = 50e-12
MAX_STEP_S = 100e-12
SETTLED_FRACTION = 0.1        # of the supply, from either rail

FIGURE = re.compile(r"^\s*(comparators|samples|cycles|phase|supply|avdd_current|q\d+_\d+)\s*=\s*(\S*)")
FAILED = re.compile(r"(?im)^.*\bmeas\w*\s+\w+\s+(avdd_current|q\d+_\d+)\b.*\bfailed\b.*$")


RULES = ("count", "and2")


def _thermometer(thermometer, source):
    try:
        bits = np.asarray(thermometer)
    except ValueError:
        raise MearungError(f"{source}: the thermometer decisions are not one row per sample") from None
    if bits.dtype.kind not in "biuf" or bits.ndim != 2:
        raise MearungError(f"{source}: the thermometer decisions are not a table of 0 and 1, one row per sample")
    if bits.size == 0:
        raise MearungError(f"{source}: no thermometer decisions")
    if not np.all((bits == 0) | (bits == 1)):
        raise MearungError(f"{source}: a thermometer decision is neither 0 nor 1")
    return bits.astype(bool)


def count_codes(thermometer, source="thermometer record"):
    """Code of every sample as the number of its high decisions."""
    return np.count_nonzero(_thermometer(thermometer, source), axis=1)


def bubble_count(thermometer, source="thermometer record"):
    """Samples whose decisions are not a clean run of ones from t(1) up, so some t(j) = 0 lies below a t(j') = 1."""
    bits = _thermometer(thermometer, source)
    return int(np.count_nonzero(np.any(bits[:, 1:] & ~bits[:, :-1], axis=1)))


def and2_codes(thermometer, source="thermometer record"):
    """Code of every sample through the two-input encoder, the highest j whose one-hot line h(j) is high.

    h(j) = t(j) and not t(j + 1), with t above the top taken as 0. A sample with no line high is code 0.
    """
    bits = _thermometer(thermometer, source)
    above = np.zeros_like(bits)
    above[:, :-1] = bits[:, 1:]
    hot = bits & ~above
    # The NOR ROM ORs the codes of every high row. That is not modelled here, the top row alone gives the code.
    top = bits.shape[1] - np.argmax(hot[:, ::-1], axis=1)
    return np.where(np.any(hot, axis=1), top, 0)


@dataclass
class Sine:
    thermometer: np.ndarray     # t(1) to t(comparators) of every sample, thresholds rising with j
    samples: int                # as the deck printed it
    cycles: int
    phase_rad: float
    avdd_current_a: float       # the comparators' own, averaged over the record
    unsettled: int              # readings of q away from both rails
    job: Run = field(default=None, repr=False)

    @property
    def source(self):
        return _deck(self.job) if self.job is not None else "sine record"

    @property
    def comparators(self):
        return _thermometer(self.thermometer, self.source).shape[1]

    @property
    def codes(self):
        return count_codes(self.thermometer, self.source)

    @property
    def bubbles(self):
        return bubble_count(self.thermometer, self.source)

    def and2_codes(self):
        return and2_codes(self.thermometer, self.source)

    def spectrum(self, rule="count"):
        """Spectrum of the codes from the count of high decisions or through the and2 encoder."""
        if rule not in RULES:
            raise MearungError(f"{self.source}: no encoder rule {rule!r}, only {' or '.join(RULES)}")
        if self.unsettled:
            readings = self.samples * self.comparators
            raise MearungError(f"{self.source}: {self.unsettled} of {readings} readings of q are unsettled, "
                               f"so the record gives no SNDR")
        codes = self.codes if rule == "count" else self.and2_codes()
        return analyse(codes, self.samples, self.cycles, self.phase_rad, levels=self.comparators + 1,
                       source=self.source)


def subcircuit_ports(netlist, cell):
    """Ports of one subcircuit, with continuation lines joined and parameters left out."""
    lines = netlist.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                words += more[1:].split()
            return tuple(word.lower() for word in words[2:] if "=" not in word)
    raise MearungError(f"the netlist holds no subcircuit {cell}")


def tap_offsets(full_scale, levels):
    """Tap j about the common mode, j = 1 to levels - 1, over a ladder span of half the full scale."""
    span = full_scale / 2
    return {j: -span / 2 + j * span / levels for j in range(1, levels)}


def sine_job(record, netlist, kit, corner, folder, cycles, samples=SAMPLES, tail_scale=1.0, phase_rad=PHASE_RAD,
             amplitude_dbfs=AMPLITUDE_DBFS, warm_up=WARM_UP_CYCLES, max_step_s=MAX_STEP_S, cell=None, spec=None,
             name=None, read_delay_s=READ_DELAY_S):
    """Deck of one comparator on every tap pair of an ideal ladder, sampling a coherent differential sine.

    The input at the n-th sampling edge of the record is the full-scale sine times
    10^(amplitude_dbfs/20) times sin(2 pi cycles n / samples + phase_rad). Bias and common
    mode come from the sizing record, the comparators from cell (the record's by default).
    Every q is read read_delay_s after its sampling edge, inside the low phase.
    """
    spec = spec or load_spec()
    cell = cell or record["cell"]
    if isinstance(warm_up, bool) or not isinstance(warm_up, int) or warm_up < 0:
        raise MearungError(f"sine bench of {cell}: warm-up must be a whole number of cycles, 0 or more, "
                           f"not {warm_up!r}")
    if isinstance(phase_rad, bool) or not isinstance(phase_rad, (int, float)) or not math.isfinite(phase_rad):
        raise MearungError(f"sine bench of {cell}: the phase must be a finite number, not {phase_rad!r}")
    ports = subcircuit_ports(netlist, cell)
    if ports != PORTS:
        raise MearungError(f"sine bench of {cell}: ports are {' '.join(ports)}, not {' '.join(PORTS)}")
    levels = spec.levels
    full_scale = spec.kit(kit.name).full_scale_vpp
    samples, cycles = check_tone(samples, cycles, f"sine bench of {cell}")

    # TIMING
    period = 1 / spec.sample_rate_hz
    high = spec.clock_duty * period
    first = high + EDGE_S / 2 + warm_up * period
    frequency = cycles / samples * spec.sample_rate_hz
    start_phase = phase_rad - 2 * math.pi * frequency * first
    check_read_delay(read_delay_s, period, high, EDGE_S, f"sine bench of {cell}")
    reads = [first + index * period + read_delay_s for index in range(samples)]

    # COMPARATORS
    # The first decision is taken at the first falling edge, warm-up included.
    first_input = levels / 2 * 10 ** (amplitude_dbfs / 20) * math.sin(start_phase + 2 * math.pi * frequency
                                                                      * (high + EDGE_S / 2))
    comparators = [{"k": k, "top": levels - k, "bot": k, "first_high": first_input > levels / 2 - k}
                   for k in range(1, levels)]
    taps = [{"j": j, "offset": offset} for j, offset in tap_offsets(full_scale, levels).items()]

    deck = render("spice/bench_sine.sp.j2", cell=cell, corner=corner, cycles=cycles,
                  samples=samples, header=kit.header(corner), netlist=netlist.rstrip("\n"),
                  supplies=supplies(record, kit, corner, tail_scale=tail_scale), vdd=kit.corner(corner).vdd,
                  high=high, edge=EDGE_S, low_width=period - high - EDGE_S, period=period,
                  amplitude_dbfs=amplitude_dbfs, amplitude=full_scale / 4 * 10 ** (amplitude_dbfs / 20),
                  frequency=frequency, phase_deg=math.degrees(start_phase), phase=phase_rad, taps=taps,
                  comparators=comparators, time_step=TIME_STEP_S, max_step=max_step_s, first=first,
                  stop=first + samples * period, reads=reads)
    scale = f"_tail{tail_scale:g}".replace(".", "p") if tail_scale != 1.0 else ""
    return Run(name or f"sine_{cell}_{corner}_{cycles}of{samples}{scale}{read_suffix(read_delay_s)}", deck,
               Path(folder))


def read_suffix(read_delay_s):
    """Run name suffix of a read delay other than the bench's own."""
    return "" if read_delay_s == READ_DELAY_S else f"_read{read_delay_s * 1e9:g}ns".replace(".", "p")


def _deck(job):
    return f"{Path(job.folder) / job.name}.sp"


def sine_figures(job):
    """Every figure the deck printed; a failed, garbled or repeated one is an error."""
    return measured_figures(job, FIGURE, FAILED)


def _figure(job, figures, name):
    if name not in figures:
        raise NgspiceError(f"{_deck(job)}: no figure '{name}' in the output")
    return figures[name]


def _count(job, figures, name, least):
    value = _figure(job, figures, name)
    if value != round(value) or value < least:
        raise NgspiceError(f"{_deck(job)}: figure '{name}' is {value:g}, not a whole number of {least} or more")
    return int(value)


def read_codes(job):
    """Decisions of every sample, q above half the supply, with the unsettled readings and the avdd current."""
    figures = sine_figures(job)
    comparators = _count(job, figures, "comparators", 1)
    samples = _count(job, figures, "samples", 1)
    cycles = _count(job, figures, "cycles", 1)
    phase = _figure(job, figures, "phase")
    supply = _figure(job, figures, "supply")
    if not supply > 0:
        raise NgspiceError(f"{_deck(job)}: supply of {supply:g} V is not above 0")
    current = _figure(job, figures, "avdd_current")
    if not current > 0:
        raise NgspiceError(f"{_deck(job)}: the comparators draw {current:g} A, not a current from avdd")

    levels = np.empty((samples, comparators))
    for n in range(samples):
        for k in range(1, comparators + 1):
            levels[n, k - 1] = _figure(job, figures, f"q{k}_{n}")
    margin = SETTLED_FRACTION * supply
    unsettled = int(np.count_nonzero((levels > margin) & (levels < supply - margin)))

    # Columns reversed, so t(1) is the comparator of the lowest threshold
    thermometer = levels[:, ::-1] > supply / 2
    return Sine(thermometer=thermometer, samples=samples, cycles=cycles, phase_rad=phase, avdd_current_a=current,
                unsettled=unsettled, job=job)


def measure_sine(record, netlist, kit, corner, folder, cycles, samples=SAMPLES, timeout_s=3600, **options):
    job = run(sine_job(record, netlist, kit, corner, folder, cycles, samples=samples, **options),
              timeout_s=timeout_s)
    return read_codes(job)
