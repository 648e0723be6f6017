import math
import re
from pathlib import Path

from mearung import MearungError
from mearung.benches import bias_current, measured_figures, supplies
from mearung.benches import decision, offset
from mearung.benches.decision import Case, case_voltages
from mearung.netlist import render
from mearung.ngspice import NgspiceError, Run, run
from mearung.sizing import COMPARATORS
from mearung.spec import load_spec

# CHARGE PER CYCLE
COMPARATOR = 16
OFFSET_LSB = 1.0               # input either side of the threshold, alternating every cycle
WARM_UP_CYCLES = 2
EDGE_S = 50e-12
STEP_S = 10e-12
READ_DELAY_S = 2.5e-9          # after each falling edge, when q has settled
RESET_WINDOW_S = 1e-9          # end of the reset phase, where the current is read as static
DECISIONS = ("low", "high", "low")      # the decisions before and inside the charge window
RAIL_FRACTION = 0.1

# CLOCK TO OUTPUT AND OFFSET
OUTPUT_CASES = ((16, 1 / 16), (16, -1 / 16))
OFFSET_COUNT = 60

CHARGE_FIGURE = re.compile(r"^\s*(supply|charge|reset_current|q_\d+|qb_\d+)\s*=\s*(\S*)")
BANK_FIGURE = re.compile(r"^\s*(supply|vbn|charge|bias_charge|iout|reset_current|q\d+_\d+|qb\d+_\d+)\s*=\s*(\S*)")
OUTPUT_FIGURE = re.compile(r"^\s*(supply|output_\d+|q_\d+|qb_\d+)\s*=\s*(\S*)")
FAILED = re.compile(r"(?im)^.*\bmeas\w*\s+\w+\s+(supply|charge|reset_current|output_\d+|q_\d+|qb_\d+)\b.*\bfailed\b.*$")
BANK_FAILED = re.compile(r"(?im)^.*\bmeas\w*\s+\w+\s+(supply|vbn|charge|bias_charge|iout|reset_current|q\d+_\d+"
                         r"|qb\d+_\d+)\b.*\bfailed\b.*$")


def _deck(job):
    return f"{Path(job.folder) / job.name}.sp"


def _figures(job, pattern):
    """Every figure the deck printed; a failed, garbled, infinite or repeated one is an error."""
    return measured_figures(job, pattern, FAILED)


def _take(job, figures, name):
    if name not in figures:
        raise NgspiceError(f"{_deck(job)}: no figure '{name}' in the output")
    return figures[name]


def _decided(job, figures, index, vdd):
    q, qb = _take(job, figures, f"q_{index}"), _take(job, figures, f"qb_{index}")
    margin = RAIL_FRACTION * vdd
    if q > vdd - margin and qb < margin:
        return "high"
    if q < margin and qb > vdd - margin:
        return "low"
    raise NgspiceError(f"{_deck(job)}: decision {index}: q = {q:.3g} V and qb = {qb:.3g} V have not settled "
                       f"to opposite rails")


# CHARGE PER CYCLE

def charge_job(record, netlist, kit, corner, folder, tail_scale=1.0, spec=None):
    """One comparator whose input crosses its threshold every cycle, its avdd drawn through a sense source."""
    spec = spec or load_spec()
    lsb = spec.lsb_v(kit.name)
    period = 1 / spec.sample_rate_hz
    high = spec.clock_duty * period
    start = WARM_UP_CYCLES * period
    falls = [start - period + high + index * period for index in range(len(DECISIONS))]
    above = case_voltages(Case(COMPARATOR, OFFSET_LSB), lsb, spec.levels)
    below = case_voltages(Case(COMPARATOR, -OFFSET_LSB), lsb, spec.levels)
    stop = start + 2 * period + 2 * STEP_S
    deck = render("spice/bench_charge.sp.j2", cell=record["cell"], corner=corner, header=kit.header(corner),
                  netlist=netlist.rstrip("\n"), supplies=supplies(record, kit, corner, tail_scale),
                  vdd=kit.corner(corner).vdd, high=high, edge=EDGE_S, low_width=period - high - EDGE_S,
                  period=period, k=COMPARATOR, offset_lsb=OFFSET_LSB, above=above, below=below, step=STEP_S,
                  stop=stop, start=start, reset_window=RESET_WINDOW_S, reads=[fall + READ_DELAY_S for fall in falls])
    scale = f"_tail{tail_scale:g}".replace(".", "p") if tail_scale != 1.0 else ""
    return Run(f"charge_{record['cell']}_{corner}{scale}", deck, Path(folder))


def read_charge(job):
    """avdd charge of one comparator per cycle, averaged over a high and a low decision, and its static current.

    Every decision around the window must be right, so the decision changes in each cycle.
    """
    figures = _figures(job, CHARGE_FIGURE)
    vdd = _take(job, figures, "supply")
    if not vdd > 0:
        raise NgspiceError(f"{_deck(job)}: supply of {vdd:.4g} V is not above zero")
    for index, expected in enumerate(DECISIONS, 1):
        decided = _decided(job, figures, index, vdd)
        if decided != expected:
            raise NgspiceError(f"{_deck(job)}: decision {index} is {decided}, not {expected}, so the decision "
                               f"does not change every cycle")
    charge = _take(job, figures, "charge") / 2
    if not charge > 0:
        raise NgspiceError(f"{_deck(job)}: avdd charge of {charge:.4g} C per cycle is not drawn from avdd")
    return {"charge_c": charge, "static_current_a": _take(job, figures, "reset_current"), "vdd": vdd}


def measure_charge(record, netlist, kit, corner, folder, tail_scale=1.0, timeout_s=600):
    return read_charge(run(charge_job(record, netlist, kit, corner, folder, tail_scale), timeout_s=timeout_s))


def reference_current(record, tail_scale=1.0):
    """Static current of the bank's bias reference, zero for a cell that draws no bias current."""
    return bias_current(record) * tail_scale


def bank_power(charge_c, vdd, sample_rate_hz, reference_a, comparators=COMPARATORS):
    """Power of a bank of comparators from one comparator's avdd charge per cycle, plus the bias reference.

    The charge holds the comparator's own static current over the cycle, so only the reference
    that sets vbn is added as a static current.
    """
    for name, value in (("charge", charge_c), ("supply", vdd), ("sample rate", sample_rate_hz),
                        ("reference current", reference_a)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise MearungError(f"{name} must be a finite number of at least 0, not {value!r}")
    if isinstance(comparators, bool) or not isinstance(comparators, int) or comparators < 1:
        raise MearungError(f"comparator count must be a whole number above 0, not {comparators!r}")
    return comparators * charge_c * vdd * sample_rate_hz + reference_a * vdd


# BANK ON THE BIAS GENERATOR

def bank_job(record, netlist, bias_record, bias_netlist, kit, corner, folder, comparators=COMPARATORS, spec=None):
    """Every comparator of the bank on one bias generator, each input crossing its own threshold every cycle.

    vbn comes from the generator's netlist, its iout tied to vbn, in place of the ideal source
    the other benches feed. The comparators draw avdd through one sense source and the
    generator through its own.
    """
    spec = spec or load_spec()
    cell, bias_cell = record.get("cell"), bias_record.get("cell") if isinstance(bias_record, dict) else None
    for name, text, source in ((cell, netlist, "comparator netlist"), (bias_cell, bias_netlist, "bias netlist")):
        if not isinstance(name, str) or f".subckt {name} " not in (text or ""):
            raise MearungError(f"bank bench: the {source} holds no subcircuit {name}")
    bias_current(record)
    sized_for = (bias_record.get("bias") or {}).get("comparator")
    if sized_for != cell:
        raise MearungError(f"bank bench: {bias_cell} was sized for {sized_for}, not for {cell}")
    if isinstance(comparators, bool) or not isinstance(comparators, int) or not 1 <= comparators < spec.levels:
        raise MearungError(f"bank bench: comparator count must lie between 1 and {spec.levels - 1}, "
                           f"not {comparators!r}")
    lsb = spec.lsb_v(kit.name)
    period = 1 / spec.sample_rate_hz
    high = spec.clock_duty * period
    start = WARM_UP_CYCLES * period
    falls = [start - period + high + index * period for index in range(len(DECISIONS))]
    rows, taps = [], {}
    for k in range(1, comparators + 1):
        above = case_voltages(Case(k, OFFSET_LSB), lsb, spec.levels)
        below = case_voltages(Case(k, -OFFSET_LSB), lsb, spec.levels)
        taps[spec.levels - k], taps[k] = above["top"], above["bot"]
        rows.append({"k": k, "top": spec.levels - k, "bot": k, "above": above, "below": below})
    deck = render("spice/bench_bank_charge.sp.j2", cell=cell, bias_cell=bias_cell, corner=corner,
                  header=kit.header(corner), netlist=netlist.rstrip("\n"), bias_netlist=bias_netlist.rstrip("\n"),
                  vdd=kit.corner(corner).vdd, common_mode=record["bias"]["common_mode_v"], high=high, edge=EDGE_S,
                  low_width=period - high - EDGE_S, period=period, offset_lsb=OFFSET_LSB, comparators=rows,
                  taps=[{"j": j, "offset": taps[j]} for j in sorted(taps)], step=STEP_S,
                  stop=start + 2 * period + 2 * STEP_S, start=start, reset_window=RESET_WINDOW_S,
                  reads=[fall + READ_DELAY_S for fall in falls])
    return Run(f"bank_{cell}_{corner}", deck, Path(folder))


def read_bank(job, comparators=COMPARATORS, sample_rate_hz=None):
    """Power of the bank and of its bias generator from their avdd charge over two cycles.

    Every comparator's three decisions around the window must be right, so each changes every
    cycle, and the generator must run. The first stages' part is the comparators' static current
    at the end of the reset phase.
    """
    rate = sample_rate_hz or load_spec().sample_rate_hz
    figures = measured_figures(job, BANK_FIGURE, BANK_FAILED)
    vdd = _take(job, figures, "supply")
    if not vdd > 0:
        raise NgspiceError(f"{_deck(job)}: supply of {vdd:.4g} V is not above zero")
    for k in range(1, comparators + 1):
        for index, expected in enumerate(DECISIONS, 1):
            q, qb = _take(job, figures, f"q{k}_{index}"), _take(job, figures, f"qb{k}_{index}")
            margin = RAIL_FRACTION * vdd
            decided = ("high" if q > vdd - margin and qb < margin else
                       "low" if q < margin and qb > vdd - margin else None)
            if decided != expected:
                raise NgspiceError(f"{_deck(job)}: comparator {k}, decision {index}: q = {q:.3g} V and qb = "
                                   f"{qb:.3g} V, not {expected}, so its decision does not change every cycle")
    found = {name: _take(job, figures, name) for name in ("charge", "bias_charge", "iout", "reset_current", "vbn")}
    for name, what in (("charge", "the comparators' avdd charge"), ("bias_charge", "the bias generator's avdd charge"),
                       ("iout", "the bias generator's output current"), ("reset_current", "the static current")):
        if not found[name] > 0:
            raise NgspiceError(f"{_deck(job)}: {what} of {found[name]:.4g} is not above zero")
    charge = found["charge"] / 2
    bias_current = found["bias_charge"] / 2 * rate
    comparators_w = charge * vdd * rate
    first_stage_w = found["reset_current"] * vdd
    if first_stage_w > comparators_w:
        raise NgspiceError(f"{_deck(job)}: the static current of {found['reset_current']:.4g} A draws more than the "
                           "comparators' whole charge over the cycle")
    return {"vdd": vdd, "vbn_v": found["vbn"], "iout_a": found["iout"], "charge_c": charge,
            "static_current_a": found["reset_current"], "bias_current_a": bias_current,
            "comparators_w": comparators_w, "first_stage_w": first_stage_w, "latch_w": comparators_w - first_stage_w,
            "bias_w": bias_current * vdd, "power_w": comparators_w + bias_current * vdd}


def measure_bank(record, netlist, bias_record, bias_netlist, kit, corner, folder, comparators=COMPARATORS,
                 timeout_s=1800):
    job = bank_job(record, netlist, bias_record, bias_netlist, kit, corner, folder, comparators)
    return read_bank(run(job, timeout_s=timeout_s), comparators)


# CLOCK TO OUTPUT

def output_job(record, netlist, kit, corner, folder, cases=OUTPUT_CASES, tail_scale=1.0, spec=None):
    """The decision bench's cases and clock, timed from the falling clock edge to q crossing half the supply."""
    spec = spec or load_spec()
    cases = decision.checked_cases(cases)
    lsb = spec.lsb_v(kit.name)
    low = spec.half_period_s
    read = decision.EDGE_S + decision.SLEW_S + low + decision.HOLD_S
    rows = [{"k": case.k, "offset_lsb": case.offset_lsb, **case_voltages(case, lsb, spec.levels)} for case in cases]
    deck = render("spice/bench_clock_to_output.sp.j2", cell=record["cell"], corner=corner,
                  header=kit.header(corner), netlist=netlist.rstrip("\n"),
                  supplies=supplies(record, kit, corner, tail_scale), vdd=kit.corner(corner).vdd,
                  edge=decision.EDGE_S, slew=decision.SLEW_S, low=low, step=decision.STEP_S, read=read,
                  stop=read + 2 * decision.STEP_S, cases=rows)
    scale = f"_tail{tail_scale:g}".replace(".", "p") if tail_scale != 1.0 else ""
    return Run(f"output_{record['cell']}_{corner}{scale}", deck, Path(folder))


def read_outputs(job, cases=OUTPUT_CASES):
    """Clock to output of every case; a wrong decision or a q that never crosses is an error naming the case."""
    cases = decision.deck_cases(job, cases)
    failed = FAILED.search(job.log or "")
    if failed and failed.group(1).startswith("output_"):
        index = int(failed.group(1).rsplit("_", 1)[1])
        where = cases[index - 1].describe() if index <= len(cases) else f"case {index}"
        raise NgspiceError(f"{_deck(job)}: {where}: q never crossed half the supply after the falling clock edge")
    figures = _figures(job, OUTPUT_FIGURE)
    vdd = _take(job, figures, "supply")
    if not vdd > 0:
        raise NgspiceError(f"{_deck(job)}: supply of {vdd:.4g} V is not above zero")
    rows = []
    for index, case in enumerate(cases, 1):
        delay = _take(job, figures, f"output_{index}")
        if not delay > 0:
            raise NgspiceError(f"{_deck(job)}: {case.describe()}: clock to output of {delay:.4g} s is not after "
                               f"the falling clock edge")
        decided = _decided(job, figures, index, vdd)
        if decided != case.expected:
            raise NgspiceError(f"{_deck(job)}: {case.describe()}: decided {decided}")
        rows.append({"k": case.k, "offset_lsb": case.offset_lsb, "clock_to_output_s": delay})
    return rows


def measure_outputs(record, netlist, kit, corner, folder, cases=OUTPUT_CASES, tail_scale=1.0, timeout_s=600):
    job = output_job(record, netlist, kit, corner, folder, cases, tail_scale)
    try:
        run(job, timeout_s=timeout_s)
    except NgspiceError:
        # A q that never crosses fails its measure, which ngspice may report as an error
        if FAILED.search(job.log or ""):
            read_outputs(job, cases)
        raise
    return read_outputs(job, cases)


# OFFSET

def measure_offset_sigma(record, netlist, kit, corner, folder, count=OFFSET_COUNT, timeout_s=7200, **options):
    """Offset sigma of count fixed-seed mismatch samples, each threshold bisected inside one transient."""
    offsets = offset.measure_offsets(record, netlist, kit, corner, folder, count=count, timeout_s=timeout_s,
                                     **options)
    return offset.offset_sigma(offsets.thresholds), offsets
