import math
import re
from pathlib import Path

from scipy.optimize import brentq

from mearung import MearungError
from mearung.characterise import VGS_STEP_V
from mearung.kits import load_kit

THRESHOLD_CURRENT_A = 100e-9    # per square, the constant-current threshold
SWITCHED_GMID = 10.0            # switched devices' capacitances, read as the sizing reads them
BISECTIONS = 24
WEAK_SPAN_V = 0.03              # continuation below a table's physical range, within 5% of the sweeps there

WIRING_NODES = ("clkb", "lf", "o1p", "o1p_o1n", "o2p", "o2p_o2n", "lx", "lx_ly", "lop", "lop_lon", "q", "q_qb")
PAIRS = {"o1p": ("o1p", "o1n"), "o2p": ("o2p", "o2n"), "lx": ("lx", "ly"), "lop": ("lop", "lon"), "q": ("q", "qb")}
CAPACITOR = re.compile(r"^\s*c\S*\s+(\S+)\s+(\S+)\s+(\S+)", re.IGNORECASE)
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.IGNORECASE)
SCALES = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15}


def extracted_wiring(netlist, cell):
    """Wiring capacitance of the latch nodes from an extracted netlist, both sides of a pair averaged."""
    body = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\b(.*?)^\.ends\b", netlist)
    if body is None:
        raise MearungError(f"extracted netlist holds no subcircuit {cell}")
    total, coupling = {}, {}
    for line in body.group(1).splitlines():
        match = CAPACITOR.match(line)
        if match is None:
            continue
        first, second, word = match.groups()
        number = NUMBER.match(word)
        if number is None:
            raise MearungError(f"{cell}: unparsed capacitor '{line.strip()}'")
        value = float(number.group(1)) * SCALES[number.group(2) and number.group(2).lower()]
        for node in (first, second):
            total[node] = total.get(node, 0.0) + value
        key = frozenset((first, second))
        coupling[key] = coupling.get(key, 0.0) + value
    nodes = ("clkb", "lf") + sum(PAIRS.values(), ())
    missing = [node for node in nodes if node not in total]
    if missing:
        raise MearungError(f"{cell}: no wiring capacitance on {', '.join(missing)}")
    wiring = {"clkb": total["clkb"], "lf": total["lf"]}
    for name, (left, right) in PAIRS.items():
        wiring[name] = (total[left] + total[right]) / 2
        wiring[f"{left}_{right}"] = coupling.get(frozenset((left, right)), 0.0)
    return wiring


def read_extracted_wiring(path, cell):
    path = Path(path)
    if not path.is_file():
        raise MearungError(f"{path}: extracted netlist not found (run make extract)")
    try:
        return extracted_wiring(path.read_text(), cell)
    except MearungError as error:
        raise MearungError(f"{path}: {error}") from None


class LatchDevices:
    """Table lookups of the drawn latch devices at one corner."""

    def __init__(self, devices, tables, corner, kit):
        self.devices, self.tables, self.corner, self.kit = devices, tables, corner, kit

    def device(self, name):
        try:
            return self.devices[name]
        except KeyError:
            raise MearungError(f"sizing record: missing device '{name}'") from None

    def _where(self, name):
        device = self.device(name)
        kinds = {self.kit.nmos: "nmos", self.kit.pmos: "pmos"}
        if device.get("model") not in kinds:
            raise MearungError(f"sizing record: device '{name}' is a {device.get('model')}, not a "
                               f"{self.kit.name} transistor")
        kind = kinds[device["model"]]
        return kind, device, device["w"] / device["nf"], self.tables.table(kind, self.corner)

    def _point(self, name, gmid, vds):
        kind, device, finger, table = self._where(name)
        values = {quantity: table.lookup(quantity, gmid, device["l"], vds, finger)
                  for quantity in ("id_w", "cgg_w", "cgd_w", "cdd_w")}
        current = values["id_w"] * device["w"]
        return {"id": current, "gm": gmid * current, "cgg": values["cgg_w"] * device["w"],
                "cgd": values["cgd_w"] * device["w"], "cdd": values["cdd_w"] * device["w"]}

    def _vgs_span(self, name, vds):
        kind, device, finger, table = self._where(name)
        low, high = table.gmid_range(device["l"], vds, finger)
        return table.lookup("vgs", high, device["l"], vds, finger), table.lookup("vgs", low, device["l"], vds, finger)

    def weak_edge(self, name, vds):
        """Gate voltage, drain current and gm/ID where the table's physical range ends in weak inversion."""
        kind, device, finger, table = self._where(name)
        _, top = table.gmid_range(device["l"], vds, finger)
        return (table.lookup("vgs", top, device["l"], vds, finger),
                table.lookup("id_w", top, device["l"], vds, finger) * device["w"], top)

    def at_vgs(self, name, vgs, vds):
        kind, device, finger, _ = self._where(name)
        vds = _vds(vds)

        # The sweep stops one step short of its last gate voltage on some branches, so full
        # drive at a supply within that step is read at the sweep's top.
        _, top = self._vgs_span(name, vds)
        if top < vgs <= top + VGS_STEP_V:
            vgs = top

        # WEAK INVERSION
        # Below its physical range a device carries the current of the range's edge, falling with
        # the edge's gm/ID as slope, and capacitances held at the edge. Past WEAK_SPAN_V further
        # down, where that continuation leaves the sweeps by more than 5%, it is taken as off.
        edge_vgs, edge_current, edge_gmid = self.weak_edge(name, vds)
        if vgs < edge_vgs:
            point = self._point(name, edge_gmid, vds)
            scale = math.exp(edge_gmid * (vgs - edge_vgs)) if vgs >= edge_vgs - WEAK_SPAN_V else 0.0
            point.update(id=point["id"] * scale, gm=point["gm"] * scale)
            return point
        gmid = self.tables.gmid_for_vgs(kind, self.corner, vgs, finger, device["l"], vds)
        return self._point(name, gmid, vds)

    def current(self, name, vgs, vds):
        return self.at_vgs(name, vgs, vds)["id"]

    def vgs_for(self, name, current, vds):
        """Gate voltage at which a device carries current; the inverse of at_vgs, its off step included."""
        kind, device, finger, table = self._where(name)
        vds = _vds(vds)
        if not current > 0:
            raise MearungError(f"{table.path.name}: {name} must carry a current above zero, not {current!r} A")
        edge_vgs, edge_current, edge_gmid = self.weak_edge(name, vds)
        if current < edge_current:
            return max(edge_vgs + math.log(current / edge_current) / edge_gmid, edge_vgs - WEAK_SPAN_V)
        gmid = self.tables.gmid_for_density(kind, self.corner, current / device["nf"], finger, device["l"], vds)
        return table.lookup("vgs", gmid, device["l"], vds, finger)

    def switched(self, name, vds):
        return self._point(name, SWITCHED_GMID, _vds(vds))

    def threshold(self, name, vds):
        return self.vgs_for(name, THRESHOLD_CURRENT_A * self.device(name)["w"] / self.device(name)["l"], vds)


def _vds(value):
    """VDS held inside the tables' sweep, 0.1 to 1.5 V."""
    return min(max(value, 0.1), 1.5)


def _bisect(function, low, high):
    """Root of a function that falls through zero between low and high; an end when it does not."""
    if function(low) <= 0:
        return low
    if function(high) >= 0:
        return high
    return brentq(function, low, high, xtol=(high - low) * 2.0 ** -BISECTIONS)


def clock_to_split(devices, tables, corner_name, vdd, latch_common_mode, latch_difference, wiring=None):
    """Time from the falling clock edge to a half-supply split of lop and lon.

    Returns the four phase times t_clock, t_discharge_x, t_discharge_out and t_regeneration,
    their total, and the voltages, currents and capacitances each phase was computed from.
    """
    if not latch_difference > 0:
        raise MearungError(f"latch input difference must be above zero, not {latch_difference!r} V")
    kit = load_kit(tables.kit_name)
    wiring = kit.wiring if wiring is None else wiring
    missing = [node for node in WIRING_NODES if node not in wiring]
    if missing:
        raise MearungError(f"{kit.path}: [wiring] has no {', '.join(missing)}")
    latch = LatchDevices(devices, tables, corner_name, kit)
    half = vdd / 2
    terms = {}

    # THRESHOLDS
    # Each cross-coupled device turns on with about one threshold across it, so its threshold
    # is read at a VDS equal to itself. The tables hold VSB = 0, which leaves out the body
    # effect of lxn_p, whose source is lx.
    vth_n = vth_p = half
    for _ in range(3):
        vth_n = latch.threshold("lxn_p", vth_n)
        vth_p = latch.threshold("lxp_p", vth_p)
    vth_in = latch.threshold("lin_p", half)
    terms.update(vth_n=vth_n, vth_p=vth_p, vth_in=vth_in)

    # NODE CAPACITANCES
    pair_in, pair_cross, pair_p = (latch.switched(name, half) for name in ("lin_p", "lxn_p", "lxp_p"))
    second, load = latch.switched("sin_p", half), latch.device("sload_p")
    c_gate_source = pair_in["cgg"] - pair_in["cgd"]
    c_o2 = (second["cdd"] + second["cgd"] + kit.resistor_cap_f_per_um * load["l"] * load["nf"] / 2
            + wiring["o2p"] - wiring["o2p_o2n"])        # the resistor model puts half its body at each end
    c_lf = latch.switched("lfoot", half)["cdd"] + 2 * pair_in["cdd"] + wiring["lf"]
    c_x = (pair_in["cdd"] + pair_cross["cdd"] + latch.switched("lpre_x", half)["cdd"]
           + wiring["lx"] - wiring["lx_ly"])
    loads = (latch.switched("lpre_op", half)["cdd"] + latch.switched("srq_na", half)["cgg"]
             + latch.switched("srq_pa", half)["cgg"])
    c_out = (pair_cross["cdd"] + pair_p["cdd"] + pair_p["cgg"] - pair_p["cgd"] + loads
             + wiring["lop"] - wiring["lop_lon"])
    terms.update(c_o2=c_o2, c_lf=c_lf, c_x=c_x, c_out=c_out)

    # CLOCK INVERTER
    # clkb rises to vdd/2 on the PMOS current at full gate drive, VDS halfway through that
    # swing; the inverter's own overlap counts twice against the opposing edge. Past vdd/2 the
    # PMOS is in triode and the edge slows, and the foot's gate in each later phase is read
    # from that slower ramp at the middle of the phase.
    inverter = [latch.switched(name, half) for name in ("ckinv_n", "ckinv_p")]
    c_clkb = (latch.switched("lfoot", half)["cgg"] + 4 * latch.at_vgs("lpre_op", 0.75 * vdd, 0.1)["cgg"]
              + sum(point["cdd"] + point["cgd"] for point in inverter) + wiring["clkb"])
    terms["c_clkb"] = c_clkb
    terms["t_clock"] = c_clkb * half / latch.current("ckinv_p", vdd, 0.75 * vdd)
    slope = latch.current("ckinv_p", vdd, vdd / 4) / c_clkb

    def clkb(time):
        return min(vdd, half + slope * time)

    # KICKBACK ON THE LATCH INPUTS
    # o2p and o2n hang on their loads of about 95 kohm and cannot recover within the
    # decision, so the channel charge the input pair takes as it turns on, and its overlap to
    # the falling drain, pull them down. The channel's gate capacitance also joins each node,
    # which shrinks the difference they hold.
    def kicked(source, drain_fall):
        return latch_common_mode - ((c_gate_source * (latch_common_mode - source - vth_in)
                                     + pair_in["cgd"] * drain_fall) / (c_o2 + c_gate_source))

    c_o2_differential = c_o2 + 2 * wiring["o2p_o2n"]
    difference = latch_difference * c_o2_differential / (c_o2_differential + c_gate_source)
    terms["latch_difference"] = difference

    # DISCHARGE OF LX AND LY
    # Reset leaves lf where the input pair cuts off. The foot pulls lf to the level at which it
    # carries both input currents, and those pull lx and ly down one NMOS threshold, where
    # lxn_p and lxn_n begin to conduct.
    lf_reset = latch_common_mode - vth_in
    source, t_x = 0.1, 0.0
    for _ in range(3):
        common = kicked(source, vth_n / 2)
        gate = clkb(t_x / 2)

        def sides(level):
            return [latch.current("lin_p", common + sign * difference / 2 - level, vdd - vth_n / 2 - level)
                    for sign in (1, -1)]

        source = _bisect(lambda level: sum(sides(level)) - latch.current("lfoot", gate, level), 0.1, lf_reset)
        high, low = sides(source)
        t_x = (c_lf * max(lf_reset - source, 0.0) + 2 * c_x * vth_n) / (high + low)
    terms.update(lf=source, latch_common_mode=common, i_x=(high + low) / 2)
    terms["t_discharge_x"] = t_x

    # DISCHARGE OF LOP AND LON
    # From here each input device pays for two falls: lx down to where the cross NMOS, gate
    # and drain at the outputs halfway down their fall, carries the input current, and the
    # outputs down one PMOS threshold, where lxp_p and lxp_n conduct. Its current is read with
    # lx halfway down. The outputs fall together, so the coupling between them does not count.
    outputs = vdd - vth_p / 2
    t_out, drain = 0.0, vdd - vth_n

    def cross_vgs(current):
        return latch.vgs_for("lxn_p", current, latch.vgs_for("lxn_p", current, half))

    for _ in range(3):
        common = kicked(source, vdd - drain)
        largest = outputs - source - 0.1
        capacity = latch.current("lxn_p", largest, largest)

        def settled(gate):
            def excess(current):
                if current >= capacity:
                    return -current
                node = outputs - cross_vgs(current)
                return latch.current("lin_p", gate - source, node - source) - current

            return _bisect(excess, 1e-3 * capacity, capacity)

        running = [settled(common + sign * difference / 2) for sign in (1, -1)]
        source = _bisect(lambda level: sum(running) - latch.current("lfoot", clkb(t_x + t_out / 2), level),
                         0.1, 1.5)
        drain = outputs - cross_vgs(sum(running) / 2)
        middle = (vdd - vth_n + drain) / 2
        high, low = (latch.current("lin_p", common + sign * difference / 2 - source, middle - source)
                     for sign in (1, -1))
        t_out = (c_x * max(vdd - vth_n - drain, 0.0) + c_out * vth_p) / ((high + low) / 2)
    terms.update(i_out=(high + low) / 2, lx=drain, latch_common_mode_out=common)
    terms["t_discharge_out"] = t_out

    # INTEGRATION
    # The outputs leave avdd together and fall one PMOS threshold, each on its own side's
    # current, so they part by that threshold times the relative current difference.
    built = vth_p * (high - low) / ((high + low) / 2)
    if not built > 0:
        raise MearungError(f"the latch input of {latch_difference:.3g} V parts the outputs by {built:.3g} V "
                           f"as the PMOS pair turns on, so the latch does not decide")
    if built >= half:
        # A large input parts the outputs by half the supply before the PMOS pair turns on
        terms["t_discharge_out"] = t_out * half / built
    terms["v_start"] = built

    # REGENERATION
    # Both cross pairs are read at a half-supply gate drive, as the sizing reads them. The
    # NMOS source is lx, held down only by the input device in triode, whose on-resistance
    # degenerates it. The outputs now swing apart, so the coupling between them counts twice.
    cross_n, cross_p = (latch.at_vgs(name, half, half) for name in ("lxn_p", "lxp_p"))
    on_resistance = 0.1 / latch.current("lin_p", common - source, 0.1)
    gm = cross_n["gm"] / (1 + cross_n["gm"] * on_resistance) + cross_p["gm"]
    c_node = (cross_n["cdd"] + cross_n["cgg"] + cross_p["cdd"] + cross_p["cgg"] + loads
              + wiring["lop"] + wiring["lop_lon"])
    terms.update(r_on=on_resistance, gm_latch=gm, c_node=c_node, tau=c_node / gm)
    terms["t_regeneration"] = c_node / gm * max(math.log(half / built), 0.0)

    terms["total"] = terms["t_clock"] + terms["t_discharge_x"] + terms["t_discharge_out"] + terms["t_regeneration"]
    return {name: float(value) for name, value in terms.items()}
