import math
import re
from dataclasses import dataclass
from pathlib import Path

from mearung import MearungError
from mearung.benches import measured_figures, supplies
from mearung.benches.decision import Case, case_voltages
from mearung.netlist import render
from mearung.ngspice import NgspiceError, Run, run
from mearung.spec import load_spec

# CASES AND TIMING
COMPARATOR = 16                # taps at the common mode, threshold at zero
OFFSET_LSB = 1.0               # input either side of the threshold, one case for each decision
DECISIONS = ("high", "low")
TAPS = ("top", "bot")
PORTS = TAPS + ("inp",)        # both taps and one input, each held by its own source
EDGES = ("fall", "rise")
WARM_UP_CYCLES = 2
EDGE_S = 50e-12
STEP_S = 10e-12
BALANCE_LIMIT = 1.25           # larger over smaller kick of the two taps

FIGURE = re.compile(r"^\s*((?:top|bot|inp)_(?:high|low)_(?:fall|rise)_(?:start|max|min))\s*=\s*(\S*)")
FAILED = re.compile(r"(?im)^.*\bmeas\w*\s+\w+\s+((?:top|bot|inp)_\w+)\b.*\bfailed\b.*$")


@dataclass(frozen=True)
class Edge:
    name: str
    start: float
    stop: float


def kick_job(record, netlist, kit, corner, folder, spec=None):
    """Two comparators at the middle tap, one deciding high and one low, over one clock period."""
    spec = spec or load_spec()
    lsb = spec.lsb_v(kit.name)
    period = 1 / spec.sample_rate_hz
    high = spec.clock_duty * period
    fall = high + WARM_UP_CYCLES * period
    rise = (WARM_UP_CYCLES + 1) * period
    edges = [Edge("fall", fall, rise), Edge("rise", rise, rise + high)]
    cases = []
    for decision, sign in zip(DECISIONS, (1, -1)):
        case = Case(COMPARATOR, sign * OFFSET_LSB)
        cases.append({"decision": decision, "k": case.k, "offset_lsb": case.offset_lsb,
                      **case_voltages(case, lsb, spec.levels)})
    deck = render("spice/bench_kick.sp.j2", cell=record["cell"], corner=corner, header=kit.header(corner),
                  netlist=netlist.rstrip("\n"), supplies=supplies(record, kit, corner), vdd=kit.corner(corner).vdd,
                  high=high, edge=EDGE_S, low_width=period - high - EDGE_S, period=period, step=STEP_S,
                  stop=edges[-1].stop, cases=cases, edges=edges, ports=PORTS)
    return Run(f"kick_{record['cell']}_{corner}", deck, Path(folder))


def _deck(job):
    return f"{Path(job.folder) / job.name}.sp"


def kick_figures(job):
    """Every measure the deck printed; a failed, garbled or repeated one is an error."""
    return measured_figures(job, FIGURE, FAILED)


def read_kicks(job):
    """Charge pushed into each tap and into vinp at each edge, in coulombs, averaged over both decisions.

    The kick of one edge is the largest excursion of the port's accumulated charge from its
    value at the edge, up to the next edge, with its sign.
    """
    figures = kick_figures(job)
    kicks = {}
    for port in PORTS:
        for edge in EDGES:
            values = []
            for decision in DECISIONS:
                stem = f"{port}_{decision}_{edge}"
                missing = [f"{stem}_{part}" for part in ("start", "max", "min") if f"{stem}_{part}" not in figures]
                if missing:
                    raise NgspiceError(f"{_deck(job)}: no figure '{missing[0]}' in the output")
                start, top, bottom = (figures[f"{stem}_{part}"] for part in ("start", "max", "min"))
                if not bottom <= start <= top:
                    raise NgspiceError(f"{_deck(job)}: {stem} starts at {start:.4g} C, outside its own "
                                       f"extremes {bottom:.4g} and {top:.4g} C")
                values.append(top - start if top - start >= start - bottom else bottom - start)
            kicks[(port, edge)] = sum(values) / len(values)
    return kicks


def balance(kicks):
    """Worst edge as (edge, ratio): the larger tap kick over the smaller, infinite when they differ in sign."""
    worst = None
    for edge in EDGES:
        for tap in TAPS:
            if (tap, edge) not in kicks:
                raise MearungError(f"no kick into v{tap} at the {edge} edge")
        top, bottom = kicks[("top", edge)], kicks[("bot", edge)]
        if top * bottom <= 0:
            ratio = math.inf
        else:
            ratio = max(abs(top), abs(bottom)) / min(abs(top), abs(bottom))
        if worst is None or ratio > worst[1]:
            worst = (edge, ratio)
    return worst


def measure_kicks(record, netlist, kit, corner, folder, timeout_s=600):
    return read_kicks(run(kick_job(record, netlist, kit, corner, folder), timeout_s=timeout_s))
