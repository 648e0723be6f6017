import math

from mearung import MearungError
from mearung import latch_timing, pelgrom

OPERATING_ITERATIONS = 4


def _device(record, name):
    try:
        return record["devices"][name]
    except KeyError:
        raise MearungError(f"sizing record of {record.get('cell', '?')}: missing device '{name}'") from None


def _bias(record, key):
    try:
        return float(record["bias"][key])
    except (KeyError, TypeError, ValueError):
        raise MearungError(f"sizing record of {record.get('cell', '?')}: missing or garbled 'bias.{key}'") from None


def tail_prediction(record, corner, end, source=None):
    """One tail's current at a corner as the bias generator predicts it, read from a record's bias section.

    end is current_a, low_a or high_a (three tail sigmas either side) or power_a; a missing
    key is an error that names the first one missing.
    """
    source = source or f"sizing record of {record.get('cell', '?')}"
    value, path = record, []
    for key in ("bias", "tail_prediction", "corners", corner, end):
        path.append(key)
        if not isinstance(value, dict) or key not in value:
            raise MearungError(f"{source}: missing key '{'.'.join(path)}'")
        value = value[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise MearungError(f"{source}: garbled key '{'.'.join(path)}' ({value!r})")
    return float(value)


def load_resistance(record, resistor, name, corner):
    """Resistance of one drawn load, its strips in parallel."""
    device = _device(record, name)
    return resistor.resistance(device["l"], corner) / device["nf"]


VDS_RANGE_V = (0.1, 1.5)         # the tables' VDS sweep; a device outside it is read at its end


def table_vds(vds):
    return min(max(vds, VDS_RANGE_V[0]), VDS_RANGE_V[1])


def _point(tables, device, current, vds_of, corner):
    """Operating point of a drawn device whose VDS follows from its own VGS, and that VDS."""
    vds = 0.45
    for _ in range(OPERATING_ITERATIONS):
        point = tables.operating_point("nmos", corner, current, device["w"], device["nf"], device["l"], table_vds(vds))
        vds = vds_of(point["vgs"])
    return tables.operating_point("nmos", corner, current, device["w"], device["nf"], device["l"], table_vds(vds)), vds


def reference_vgs(tables, record, current, corner):
    """Gate level vbn of the bias reference, a diode-connected device that carries current."""
    width = _bias(record, "reference_width_um")
    device = {"w": width, "nf": 1, "l": _device(record, "ptail_p")["l"]}
    vgs = 0.8
    for _ in range(OPERATING_ITERATIONS):
        vgs = tables.operating_point("nmos", corner, current, device["w"], device["nf"], device["l"],
                                     table_vds(vgs))["vgs"]
    return vgs


def mirrored_current(tables, device, vgs, vds, corner):
    """Current of a tail device whose gate sits at the reference's vgs and whose drain sits at vds."""
    table = tables.table("nmos", corner)
    w_finger = device["w"] / device["nf"]
    gmid = tables.gmid_for_vgs("nmos", corner, vgs, w_finger, device["l"], table_vds(vds))
    return table.lookup("id_w", gmid, device["l"], table_vds(vds), w_finger) * device["w"]


def stage_gains(record, tables, resistor, corner, vdd, tail_scale=1.0, common_mode=None, gate=None, mirror=True):
    """Gain, bias and saturation margins of both preamp stages of a sized comparator at one corner.

    Each first-stage output node carries one input device of each pair, so its load carries
    the whole tail current and sees two drains. Each second-stage load carries half its tail.
    gate is the level of both gates of a balanced first-stage pair, the common mode by default.
    With mirror, each tail takes the gate level of the bias reference fed with the design
    current times tail_scale, and carries what that gate gives at the tail's own drain level;
    without it, each tail carries its design current times tail_scale.
    """
    reference = _bias(record, "tail_current_a") * tail_scale
    tail1 = reference
    tail2 = _bias(record, "second_tail_current_a") * tail_scale
    common_mode = _bias(record, "common_mode_v") if common_mode is None else common_mode
    gate = common_mode if gate is None else gate
    r1 = load_resistance(record, resistor, "pload_p", corner)
    r2 = load_resistance(record, resistor, "sload_p", corner)
    vbn = reference_vgs(tables, record, reference, corner) if mirror else None

    def bias(tail1, tail2):
        out1 = vdd - tail1 * r1
        out2 = vdd - tail2 / 2 * r2
        first, vds1 = _point(tables, _device(record, "pin_p"), tail1 / 2, lambda vgs: out1 - (gate - vgs), corner)
        second, vds2 = _point(tables, _device(record, "sin_p"), tail2 / 2, lambda vgs: out2 - (out1 - vgs),
                              corner)
        return out1, out2, first, vds1, second, vds2, gate - first["vgs"], out1 - second["vgs"]

    out1, out2, first, vds1, second, vds2, source1, source2 = bias(tail1, tail2)
    for _ in range(OPERATING_ITERATIONS if mirror else 0):
        tail1 = mirrored_current(tables, _device(record, "ptail_p"), vbn, source1, corner)
        tail2 = mirrored_current(tables, _device(record, "stail"), vbn, source2, corner)
        out1, out2, first, vds1, second, vds2, source1, source2 = bias(tail1, tail2)
    tail_point = _tail(tables, _device(record, "ptail_p"), tail1, source1, corner)
    stail_point = _tail(tables, _device(record, "stail"), tail2, source2, corner)
    gain1 = first["gm"] / (1 / r1 + 2 * first["gds"])
    gain2 = second["gm"] / (1 / r2 + second["gds"])
    return {"A1": gain1, "A2": gain2, "A": gain1 * gain2, "R1": r1, "R2": r2, "out1": out1, "out2": out2,
            "vds1": vds1, "vds2": vds2, "first": first, "second": second, "tail1": tail1, "tail2": tail2,
            "source1": source1, "source2": source2, "vbn": vbn,
            "margins": {"tail": source1 - tail_point["vdsat"], "input": vds1 - first["vdsat"],
                        "second tail": source2 - stail_point["vdsat"], "second input": vds2 - second["vdsat"]}}


def _tail(tables, device, current, vds, corner):
    return tables.operating_point("nmos", corner, current, device["w"], device["nf"], device["l"], table_vds(vds))


def pair_sigma(mismatch, kind, gmid, area):
    """Input-referred sigma of one matched pair, from threshold and current-factor mismatch."""
    a_vt = mismatch[kind]["a_vt_mv_um"] * 1e-3
    a_beta = mismatch[kind]["a_beta_pct_um"] * 1e-2
    return math.sqrt(a_vt ** 2 + (a_beta / gmid) ** 2) / math.sqrt(area)


def resistor_sigma(mismatch, device):
    """Relative mismatch of two loads drawn as this device, by the resistor law of the Pelgrom fits."""
    sigma, strip = pelgrom.strip_sigma(mismatch["resistor"], device["w"], device["l"])
    return sigma / strip / math.sqrt(device["nf"])


LATCH_GMID = 10.0        # latch pairs near the split, where their offset counts


def latch_sigma(record, mismatch, integration_gain):
    """Latch offset at its own input.

    The input pair counts whole. The cross-coupled pairs act only once the input pair has
    parted the outputs, by its integration gain times the input, so their offsets count
    divided by that gain.
    """
    if not integration_gain > 0:
        raise MearungError(f"latch integration gain must be above zero, not {integration_gain!r}")
    parts = []
    for name, kind, weight in (("lin_p", "nmos", 1.0), ("lxn_p", "nmos", 1 / integration_gain),
                               ("lxp_p", "pmos", 1 / integration_gain)):
        device = _device(record, name)
        parts.append(weight * pair_sigma(mismatch, kind, LATCH_GMID, device["w"] * device["l"]))
    return math.sqrt(sum(part ** 2 for part in parts))


def offset_sigma(record, tables, resistor, mismatch, corner, vdd, tail_scale, input_v):
    """Input-referred offset sigma of the comparator alone, without the ladder's share.

    The latch's integration gain is read from the timing model at an input of input_v.
    """
    gains = stage_gains(record, tables, resistor, corner, vdd, tail_scale)
    split = latch_timing.clock_to_split(record["devices"], tables, corner, vdd, gains["out2"], gains["A"] * input_v)
    integration_gain = split["v_start"] / split["latch_difference"]
    pin, sin = _device(record, "pin_p"), _device(record, "sin_p")
    terms = {
        "input": math.sqrt(2) * pair_sigma(mismatch, "nmos", gains["first"]["gm_id"], pin["w"] * pin["l"]),
        "load": gains["tail1"] * gains["R1"] * resistor_sigma(mismatch, _device(record, "pload_p")) / gains["A1"],
    }
    second = math.hypot(pair_sigma(mismatch, "nmos", gains["second"]["gm_id"], sin["w"] * sin["l"]),
                        gains["tail2"] / 2 * gains["R2"] * resistor_sigma(mismatch, _device(record, "sload_p"))
                        / gains["A2"])
    terms["second"] = second / gains["A1"]
    terms["latch"] = latch_sigma(record, mismatch, integration_gain) / gains["A"]
    terms["total"] = math.sqrt(sum(value ** 2 for value in terms.values()))
    terms["integration_gain"] = integration_gain
    return terms


def _switched(tables, device, kind, corner, vdd, quantity):
    table = tables.table(kind, corner)
    return table.lookup(quantity, LATCH_GMID, device["l"], vdd / 2, device["w"] / device["nf"]) * device["w"]


def latch_charge(record, tables, resistor, kit, corner, vdd, input_v, tail_scale=1.0):
    """Charge the latch, its clock inverter and its set-reset latch draw from avdd in one cycle.

    The decision is taken to change every cycle. lx and ly fall to avss and are precharged
    again, one output falls to avss and the other one PMOS threshold, lf is charged back to
    one threshold below the latch input, clkb rises once, and one set-reset output rises.
    """
    gains = stage_gains(record, tables, resistor, corner, vdd, tail_scale)
    split = latch_timing.clock_to_split(record["devices"], tables, corner, vdd, gains["out2"], gains["A"] * input_v)
    devices = record["devices"]
    c_q = kit.wiring["q"] + kit.wiring["q_qb"]
    for name, kind, quantity in (("srq_pa", "pmos", "cdd_w"), ("srq_pb", "pmos", "cdd_w"), ("srq_na", "nmos", "cdd_w"),
                                 ("srqb_pb", "pmos", "cgg_w"), ("srqb_nb", "nmos", "cgg_w")):
        c_q += _switched(tables, _device(record, name), kind, corner, vdd, quantity)
    charge = {
        "lx_ly": 2 * split["c_x"] * vdd,
        "outputs": split["c_out"] * (vdd + split["vth_p"]),
        "lf": split["c_lf"] * max(gains["out2"] - split["vth_in"], 0.0),
        "clkb": split["c_clkb"] * vdd,
        "set_reset": c_q * vdd,
    }
    charge["total"] = sum(charge.values())
    return charge


def clock_to_split(record, tables, resistor, corner, vdd, input_v, tail_scale=1.0, wiring=None):
    """Falling clock edge to a half-supply split of the latch outputs, for an input of input_v."""
    gains = stage_gains(record, tables, resistor, corner, vdd, tail_scale)
    return latch_timing.clock_to_split(record["devices"], tables, corner, vdd, gains["out2"],
                                       gains["A"] * input_v, wiring)


def agreement(predicted, simulated, tolerance):
    """Ratio of a prediction to its simulation, which must lie within tolerance of one."""
    for name, value in (("predicted", predicted), ("simulated", simulated)):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
            raise MearungError(f"{name} value must be a finite number above zero, not {value!r}")
    ratio = predicted / simulated
    if abs(ratio - 1) > tolerance:
        raise MearungError(f"prediction {predicted:.4g} is {ratio:.3f} times the simulated {simulated:.4g}, "
                           f"outside {tolerance:.0%}")
    return ratio
