import math
import re
from dataclasses import dataclass

from mearung import MearungError
from mearung.benches import supplies
from mearung.netlist import render
from mearung.ngspice import NgspiceError, Run, run
from mearung.sizing import COMPARATORS
from mearung.spec import load_spec

EDGE_S = 10e-9                 # first falling clock edge, after the preamps have settled
SLEW_S = 50e-12
STEP_S = 10e-12
HOLD_S = 0.5e-9                # q is read this far into the next reset, which it must hold through
RAIL_FRACTION = 0.1            # q and qb within this fraction of avdd from their rails

FIGURE = re.compile(r"^\s*(supply|split_\d+|q_\d+|qb_\d+)\s*=\s*(\S*)")
FAILED = re.compile(r"(?im)^.*\bmeas\w*\s+\w+\s+(split_\d+|q_\d+|qb_\d+|supply)\b.*\bfailed\b.*$")


@dataclass(frozen=True)
class Case:
    k: int                     # comparator index, 1 to 31
    offset_lsb: float          # differential input less the comparator's threshold

    @property
    def expected(self):
        return "high" if self.offset_lsb > 0 else "low"

    def describe(self):
        return f"comparator {self.k}, {self.offset_lsb:+g} LSB"


def checked_cases(cases):
    checked = []
    for case in cases:
        case = case if isinstance(case, Case) else Case(*case)
        if isinstance(case.k, bool) or not isinstance(case.k, int) or not 1 <= case.k <= COMPARATORS:
            raise MearungError(f"comparator index must be a whole number from 1 to {COMPARATORS}, not {case.k!r}")
        if not isinstance(case.offset_lsb, (int, float)) or not math.isfinite(case.offset_lsb) \
                or case.offset_lsb == 0:
            raise MearungError(f"{case.describe()}: the input must lie a finite, nonzero distance from the threshold")
        checked.append(case)
    if not checked:
        raise MearungError("the decision bench needs at least one case")
    return checked


def case_voltages(case, lsb, levels):
    """Inputs and taps of one case, as offsets from the common mode.

    Tap j sits at cm - span/2 + j * span/levels; comparator k compares vinp - vinn against
    Vt(levels - k) - Vt(k), which is (levels/2 - k) LSB when the ladder spans levels/2 LSB.
    """
    span = levels / 2 * lsb
    difference = (levels / 2 - case.k + case.offset_lsb) * lsb

    def tap(j):
        return -span / 2 + j * span / levels

    return {"inp": difference / 2, "inn": -difference / 2, "top": tap(levels - case.k), "bot": tap(case.k)}


def decision_job(record, netlist, kit, corner, cases, folder, tail_scale=1.0, spec=None):
    """One deck holding one comparator instance a case, all sharing supplies, bias and clock."""
    spec = spec or load_spec()
    cases = checked_cases(cases)
    lsb = spec.lsb_v(kit.name)
    low = spec.half_period_s
    read = EDGE_S + SLEW_S + low + HOLD_S
    rows = [{"k": case.k, "offset_lsb": case.offset_lsb, **case_voltages(case, lsb, spec.levels)} for case in cases]
    deck = render("spice/bench_decision.sp.j2", cell=record["cell"], corner=corner, header=kit.header(corner),
                  netlist=netlist, supplies=supplies(record, kit, corner, tail_scale=tail_scale),
                  vdd=kit.corner(corner).vdd, edge=EDGE_S, slew=SLEW_S, low=low, step=STEP_S, read=read,
                  stop=read + 2 * STEP_S, cases=rows)
    scale = f"_tail{tail_scale:g}".replace(".", "p") if tail_scale != 1.0 else ""
    return Run(f"decision_{corner}{scale}", deck, folder)


def _deck(job):
    return f"{job.folder / job.name}.sp"


def _failed(job, cases):
    """Raise for the first case whose measure ngspice reported as failed."""
    match = FAILED.search(job.log or "")
    if match is None:
        return
    name = match.group(1)
    if name == "supply":
        raise NgspiceError(f"{_deck(job)}: the supply measure failed")
    index = int(name.rsplit("_", 1)[1])
    what = "the latch outputs never split to half the supply" if name.startswith("split") else f"{name} failed"
    where = cases[index - 1].describe() if index <= len(cases) else f"case {index}, beyond the {len(cases)} given"
    raise NgspiceError(f"{_deck(job)}: {where}: {what}")


def run_decisions(job, cases, timeout_s=1800):
    """Run a decision deck and read it, naming the case when one of its measures fails."""
    cases = checked_cases(cases)
    try:
        run(job, timeout_s)
    except NgspiceError:
        _failed(job, cases)
        raise
    return read_decisions(job, cases)


def decision_figures(job):
    """Every figure the deck's measures printed; a garbled or repeated one is an error."""
    figures = {}
    for line in (job.log or "").splitlines():
        match = FIGURE.match(line)
        if match is None:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise MearungError(f"{_deck(job)}: garbled figure '{line.strip()}'") from None
        if name in figures:
            raise MearungError(f"{_deck(job)}: figure '{name}' is printed twice")
        figures[name] = value
    return figures


def _figure(job, figures, name, case):
    if name not in figures:
        raise MearungError(f"{_deck(job)}: {case.describe()}: no figure '{name}' in the output")
    value = figures[name]
    if not math.isfinite(value):
        raise MearungError(f"{_deck(job)}: {case.describe()}: figure '{name}' is not finite")
    return value


def deck_cases(job, cases):
    """The checked cases, each of which the job's deck must hold as one comparator instance in that order."""
    cases = checked_cases(cases)
    deck = job.deck or ""
    instances = len(re.findall(r"(?m)^xc\d+ ", deck))
    if instances != len(cases):
        raise MearungError(f"{_deck(job)}: holds {instances} comparator instances, {len(cases)} cases given")
    for index, case in enumerate(cases, 1):
        if f"* case {index}: comparator {case.k}, {case.offset_lsb:+g} LSB" not in deck:
            raise MearungError(f"{_deck(job)}: case {index} is not {case.describe()}")
    return cases


def read_decisions(job, cases):
    """Decision and clock-to-split time of every case, in the order the deck holds them."""
    cases = deck_cases(job, cases)
    _failed(job, cases)
    figures = decision_figures(job)
    if "supply" not in figures or not figures["supply"] > 0:
        raise MearungError(f"{_deck(job)}: no usable figure 'supply' in the output")
    vdd = figures["supply"]
    margin = RAIL_FRACTION * vdd
    results = []
    for index, case in enumerate(cases, 1):
        split = _figure(job, figures, f"split_{index}", case)
        q = _figure(job, figures, f"q_{index}", case)
        qb = _figure(job, figures, f"qb_{index}", case)
        if not split > 0:
            raise MearungError(f"{_deck(job)}: {case.describe()}: clock to split of {split:.4g} s is not "
                               f"after the falling clock edge")
        high = q > vdd - margin and qb < margin
        low = q < margin and qb > vdd - margin
        if not (high or low):
            raise MearungError(f"{_deck(job)}: {case.describe()}: q = {q:.3g} V and qb = {qb:.3g} V have not "
                               f"settled to opposite rails")
        decided = "high" if high else "low"
        results.append({"k": case.k, "offset_lsb": case.offset_lsb, "decided": decided,
                        "correct": decided == case.expected, "clock_to_split_s": split})
    return results
