import re
from pathlib import Path

from mearung import MearungError
from mearung.benches.decision import Case, case_voltages, checked_cases
from mearung.benches import measured_figures
from mearung.netlist import render
from mearung.ngspice import Run, run
from mearung.spec import load_spec

FIRST_S = 1e-9                 # first falling edge; the second one is measured
SLEW_S = 50e-12
STEP_S = 10e-12
MARGIN_S = 0.2e-9              # the measured cycle starts this far ahead of its falling edge
HOLD_S = 0.5e-9                # q is read this far into the next reset, which it must hold through
RAIL_FRACTION = 0.1
CHARGE_CASE = Case(16, 0.5)    # its sign swaps in each high phase

FIGURE = re.compile(r"^\s*(supply|charge|qq_before|qq_after|split_\d+|q_\d+|qb_\d+)\s*=\s*(\S*)")
FAILED = re.compile(r"(?im)^.*\bmeas\w*\s+\w+\s+(\w+)\b.*\bfailed\b.*$")


def bench_job(record, netlist, kit, corner, cases, folder, spec=None):
    """One deck: a comparator for each decision case, and one whose decision changes in every cycle.

    The first falling edge starts from the operating point with clk high, which leaves the
    input sources higher than a real reset does, so every figure is read at the second edge.
    """
    spec = spec or load_spec()
    cases = checked_cases(cases)
    try:
        common_mode = float(record["bias"]["common_mode_v"])
        cell = record["cell"]
    except (KeyError, TypeError, ValueError):
        raise MearungError(f"sizing record of {record.get('cell', '?')}: missing or garbled 'bias.common_mode_v' "
                           "or 'cell'") from None
    lsb, levels = spec.lsb_v(kit.name), spec.levels
    period, low = 1 / spec.sample_rate_hz, spec.half_period_s
    edge = FIRST_S + period
    rows = [{"k": case.k, "offset_lsb": case.offset_lsb, **case_voltages(case, lsb, levels)} for case in cases]
    high = case_voltages(CHARGE_CASE, lsb, levels)
    low_case = case_voltages(Case(CHARGE_CASE.k, -CHARGE_CASE.offset_lsb), lsb, levels)
    charge = {"k": CHARGE_CASE.k, "top": high["top"], "bot": high["bot"], "high_inp": high["inp"],
              "high_inn": high["inn"], "low_inp": low_case["inp"], "low_inn": low_case["inn"],
              "swap": FIRST_S + low + (period - low) / 2}
    since = edge - MARGIN_S
    read = edge + SLEW_S + low + HOLD_S
    deck = render("spice/bench_double_tail.sp.j2", cell=cell, corner=corner, header=kit.header(corner),
                  netlist=netlist.rstrip("\n"), vdd=kit.corner(corner).vdd, common_mode=common_mode,
                  first=FIRST_S, slew=SLEW_S, low=low - SLEW_S, period=period, cases=rows, charge=charge,
                  step=STEP_S, since=since, read=read, stop=since + period + 2 * STEP_S)
    return Run(f"double_tail_{corner}", deck, Path(folder))


def _deck(job):
    return f"{Path(job.folder) / job.name}.sp"


def bench_figures(job):
    """Every figure the deck printed; a failed measure, or a garbled or repeated figure, is an error."""
    return measured_figures(job, FIGURE, FAILED)


def _figure(job, figures, name):
    if name not in figures:
        raise MearungError(f"{_deck(job)}: no figure '{name}' in the output")
    return figures[name]


def _level(q, qb, vdd):
    margin = RAIL_FRACTION * vdd
    if q > vdd - margin and qb < margin:
        return "high"
    if q < margin and qb > vdd - margin:
        return "low"
    return None


def read_bench(job, cases):
    """Decision and clock-to-split time of every case at the second edge, and the charge per cycle."""
    cases = checked_cases(cases)
    figures = bench_figures(job)
    vdd = _figure(job, figures, "supply")
    if not vdd > 0:
        raise MearungError(f"{_deck(job)}: supply of {vdd:g} V is not above zero")
    results = []
    for index, case in enumerate(cases, 1):
        split = _figure(job, figures, f"split_{index}")
        decided = _level(_figure(job, figures, f"q_{index}"), _figure(job, figures, f"qb_{index}"), vdd)
        if not split > 0:
            raise MearungError(f"{_deck(job)}: {case.describe()}: clock to split of {split:.4g} s is not after "
                               "the falling clock edge")
        if decided is None:
            raise MearungError(f"{_deck(job)}: {case.describe()}: q and qb have not settled to opposite rails")
        results.append({"k": case.k, "offset_lsb": case.offset_lsb, "decided": decided,
                        "correct": decided == case.expected, "clock_to_split_s": split})
    before, after = _figure(job, figures, "qq_before"), _figure(job, figures, "qq_after")
    margin = RAIL_FRACTION * vdd
    if not (before < margin and after > vdd - margin):
        raise MearungError(f"{_deck(job)}: the charge instance's q went from {before:.3g} V to {after:.3g} V, not "
                           "from low to high, so its decision did not change in the measured cycle")
    drawn = -_figure(job, figures, "charge")
    if not drawn > 0:
        raise MearungError(f"{_deck(job)}: the charge instance drew {drawn:.4g} C from avdd, not above zero")
    return {"cases": results, "charge_c": drawn, "supply": vdd}


def measure(record, netlist, kit, corner, cases, folder, timeout_s=600):
    job = bench_job(record, netlist, kit, corner, cases, folder)
    return read_bench(run(job, timeout_s), cases)


# THRESHOLD WITH A SHIFTED GATE
def shifted_netlist(netlist, device, shift):
    """The cell with a source of shift volts in series with one device's gate, as a threshold step would."""
    lines = netlist.splitlines()
    found = [index for index, line in enumerate(lines) if line.startswith(f"x{device} ")]
    if len(found) != 1:
        raise MearungError(f"netlist holds {len(found)} instances of {device}, not one")
    words = lines[found[0]].split()
    gate = words[2]
    words[2] = f"{gate}_shifted"
    lines[found[0]] = " ".join(words)
    lines.insert(found[0] + 1, f"vshift_{device} {gate}_shifted {gate} dc {shift:.6g}")
    return "\n".join(lines)


def shift_job(record, netlist, kit, corner, device, shift, inputs, folder, spec=None):
    """Comparator 16 at each of inputs with one device's gate shifted, read at the second decision."""
    spec = spec or load_spec()
    inputs = [float(value) for value in inputs]
    if len(inputs) < 2 or any(later <= earlier for earlier, later in zip(inputs, inputs[1:])):
        raise MearungError("a threshold search needs two or more rising inputs")
    period, low = 1 / spec.sample_rate_hz, spec.half_period_s
    read = FIRST_S + period + SLEW_S + low + HOLD_S
    deck = render("spice/bench_double_tail_shift.sp.j2", cell=record["cell"], corner=corner, device=device,
                  shift=shift, header=kit.header(corner), netlist=shifted_netlist(netlist, device, shift).rstrip("\n"),
                  vdd=kit.corner(corner).vdd, common_mode=float(record["bias"]["common_mode_v"]), first=FIRST_S,
                  slew=SLEW_S, low=low - SLEW_S, period=period, inputs=inputs, step=STEP_S, read=read,
                  stop=read + 2 * STEP_S)
    return Run(f"shift_{device}_{corner}", deck, Path(folder))


def read_threshold(job, inputs, vdd):
    """Bracket of the threshold: the highest input decided low and the lowest decided high."""
    decisions = []
    for index, value in enumerate(inputs, 1):
        if f"q_{index}" not in job.figures:
            raise MearungError(f"{_deck(job)}: no figure 'q_{index}' in the output")
        decisions.append(job.figures[f"q_{index}"] > vdd / 2)
    if all(decisions) or not any(decisions):
        side = "high" if all(decisions) else "low"
        raise MearungError(f"{_deck(job)}: every input from {inputs[0] * 1e3:.4g} to {inputs[-1] * 1e3:.4g} mV "
                           f"decided {side}, so the threshold lies outside them")
    first_high = decisions.index(True)
    if not all(decisions[first_high:]):
        raise MearungError(f"{_deck(job)}: the decisions {decisions} do not change once from low to high")
    return inputs[first_high - 1], inputs[first_high]


def measure_threshold(record, netlist, kit, corner, device, shift, inputs, folder, timeout_s=600):
    job = run(shift_job(record, netlist, kit, corner, device, shift, inputs, folder), timeout_s)
    return read_threshold(job, list(inputs), kit.corner(corner).vdd)
