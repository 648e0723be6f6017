import math
import re
from dataclasses import dataclass

from mearung import MearungError

# PRESENT COMPARATOR
# Nodes of the schematic and the [wiring] keys they take; each twin pair also takes the coupling key.
PRESENT_NODES = {"o1p": "o1p", "o1n": "o1p", "o2p": "o2p", "o2n": "o2p", "lx": "lx", "ly": "lx",
                 "lop": "lop", "lon": "lop", "q": "q", "qb": "q", "clkb": "clkb", "lf": "lf"}
PRESENT_TWINS = {("o1p", "o1n"): "o1p_o1n", ("o2p", "o2n"): "o2p_o2n", ("lx", "ly"): "lx_ly",
                 ("lop", "lon"): "lop_lon", ("q", "qb"): "q_qb"}

# The schematic carries no drain and source areas, so the factor also stands for the junctions that
# extraction adds. The parasitic calibration study fitted 1.316 at tt, where schematic plus estimate
# gives the extracted comparator's mean clock to split at 1/16 and 0.5 LSB.
FACTOR = 1.32

PREFIX = "cwire_"
FIT_TOLERANCE = 0.005           # of the target figure
FIT_ITERATIONS = 12


@dataclass(frozen=True)
class Capacitor:
    name: str
    first: str
    second: str
    farads: float

    def line(self):
        return f"{self.name} {self.first} {self.second} {self.farads:.5g}"


def _value(wiring, key, where):
    if key not in wiring:
        raise MearungError(f"[wiring] has no key '{key}' ({where})")
    value = wiring[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise MearungError(f"[wiring] {key}: not a capacitance ({value!r})")
    return float(value)


def estimate(nodes, twins, wiring, factor=FACTOR, ground="avss"):
    """Wiring capacitors of a schematic, from the kit's [wiring] table scaled by one factor.

    nodes maps each node of the candidate to a [wiring] key, the node's whole wiring capacitance.
    twins maps a pair of those nodes to the key of the coupling between them, which is taken out
    of each side's capacitance to ground and placed between the two.
    """
    if isinstance(factor, bool) or not isinstance(factor, (int, float)) or not math.isfinite(factor) or factor < 0:
        raise MearungError(f"wiring factor must be a finite number of at least 0, not {factor!r}")
    coupled = {}
    capacitors = []
    for pair, key in twins.items():
        if len(pair) != 2 or pair[0] == pair[1]:
            raise MearungError(f"twin pair {pair!r} must name two different nodes")
        for node in pair:
            if node not in nodes:
                raise MearungError(f"twin node '{node}' of {pair[0]} and {pair[1]} has no key in the node map")
            if node in coupled:
                raise MearungError(f"node '{node}' is in more than one twin pair")
        value = _value(wiring, key, f"twins {pair[0]} and {pair[1]}")
        for node in pair:
            coupled[node] = value
        capacitors.append(Capacitor(f"{PREFIX}{pair[0]}_{pair[1]}", pair[0], pair[1], factor * value))
    for node, key in nodes.items():
        if node == ground:
            raise MearungError(f"node map holds the ground node '{ground}'")
        total = _value(wiring, key, f"node {node}")
        rest = total - coupled.get(node, 0.0)
        if rest < 0:
            raise MearungError(f"[wiring] {key} of node {node}, {total * 1e15:.3g} fF, is less than its "
                               f"coupling to its twin, {coupled[node] * 1e15:.3g} fF")
        capacitors.append(Capacitor(f"{PREFIX}{node}", node, ground, factor * rest))
    return capacitors


def _body(netlist, cell):
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s(.*?)^\.ends\b[^\n]*\n?", netlist)
    if match is None:
        raise MearungError(f"netlist holds no subcircuit {cell}")
    return match


def with_estimate(netlist, cell, capacitors):
    """Netlist text with the capacitors placed inside one subcircuit, for a study deck only."""
    match = _body(netlist, cell)
    body = match.group(1)
    if re.search(rf"(?im)^{PREFIX}", body):
        raise MearungError(f"subcircuit {cell} already holds a wiring estimate")
    words = set()
    for line in body.splitlines():
        if line.strip() and not line.lstrip().startswith("*"):
            words.update(word.lower() for word in line.replace("+", " ").split())
    for capacitor in capacitors:
        for node in (capacitor.first, capacitor.second):
            if node.lower() not in words:
                raise MearungError(f"node '{node}' of the wiring estimate is not in subcircuit {cell}")
    lines = ["* WIRING ESTIMATE"] + [capacitor.line() for capacitor in capacitors]
    start = match.start(0) + match.group(0).lower().rindex(".ends")
    return netlist[:start] + "\n".join(lines) + "\n" + netlist[start:]


def present_estimate(netlist, cell, wiring, factor=FACTOR):
    """Schematic of the present comparator with its own wiring estimate."""
    return with_estimate(netlist, cell, estimate(PRESENT_NODES, PRESENT_TWINS, wiring, factor))


def fit_factor(measure, target, low, high, tolerance=FIT_TOLERANCE, iterations=FIT_ITERATIONS):
    """Factor at which measure(factor), rising with the factor, comes within tolerance of target.

    Each call of measure is a simulation, so the search is false position with the Illinois
    step, bounded by a count of calls, and returns the factor with every call it made.
    """
    if not low < high:
        raise MearungError(f"factor bracket {low} to {high} is empty")
    if isinstance(target, bool) or not isinstance(target, (int, float)) or not math.isfinite(target) or target <= 0:
        raise MearungError(f"target must be a finite figure above zero, not {target!r}")
    calls = []

    def error(factor):
        value = measure(factor)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MearungError(f"figure at factor {factor:g} is not a finite number ({value!r})")
        calls.append((factor, value))
        return value - target

    below, above = error(low), error(high)
    if below > 0:
        raise MearungError(f"at the lowest factor, {low:g}, the figure {calls[0][1]:.4g} is already past "
                           f"the target {target:.4g}")
    if above < 0:
        raise MearungError(f"at the highest factor, {high:g}, the figure {calls[1][1]:.4g} is still short of "
                           f"the target {target:.4g}")
    side = 0
    for _ in range(iterations):
        factor = (low * above - high * below) / (above - below)
        miss = error(factor)
        if abs(miss) <= tolerance * target:
            return factor, calls
        if miss > 0:
            high, above = factor, miss
            if side == -1:
                below /= 2
            side = -1
        else:
            low, below = factor, miss
            if side == 1:
                above /= 2
            side = 1
    raise MearungError(f"factor search came no closer than {abs(miss) / target:.2%} of the target in "
                       f"{iterations} steps")
