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


def load_resistance(record, resistor, name, corner):
    """Resistance of one drawn load, its strips in parallel."""
    device = _device(record, name)
    return resistor.resistance(device["l"], corner) / device["nf"]


def _point(tables, device, current, vds_of, corner):
    """Operating point of a drawn device whose VDS follows from its own VGS."""
    vds = 0.45
    for _ in range(OPERATING_ITERATIONS):
        point = tables.operating_point("nmos", corner, current, device["w"], device["nf"], device["l"], vds)
        vds = vds_of(point["vgs"])
    return tables.operating_point("nmos", corner, current, device["w"], device["nf"], device["l"], vds), vds


def stage_gains(record, tables, resistor, corner, vdd, tail_scale=1.0, common_mode=None):
    """Gain and bias of both preamp stages of a sized comparator at one corner.

    Each first-stage output node carries one input device of each pair, so its load carries
    the whole tail current and sees two drains. Each second-stage load carries half its tail.
    """
    tail1 = _bias(record, "tail_current_a") * tail_scale
    tail2 = _bias(record, "second_tail_current_a") * tail_scale
    common_mode = _bias(record, "common_mode_v") if common_mode is None else common_mode
    r1 = load_resistance(record, resistor, "pload_p", corner)
    r2 = load_resistance(record, resistor, "sload_p", corner)
    out1 = vdd - tail1 * r1
    out2 = vdd - tail2 / 2 * r2

    first, vds1 = _point(tables, _device(record, "pin_p"), tail1 / 2,
                         lambda vgs: out1 - (common_mode - vgs), corner)
    second, vds2 = _point(tables, _device(record, "sin_p"), tail2 / 2,
                          lambda vgs: out2 - (out1 - vgs), corner)
    gain1 = first["gm"] / (1 / r1 + 2 * first["gds"])
    gain2 = second["gm"] / (1 / r2 + second["gds"])
    return {"A1": gain1, "A2": gain2, "A": gain1 * gain2, "R1": r1, "R2": r2, "out1": out1, "out2": out2,
            "vds1": vds1, "vds2": vds2, "first": first, "second": second, "tail1": tail1, "tail2": tail2}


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


def latch_sigma(record, mismatch):
    """Latch offset at its own input: the input pair and the cross-coupled NMOS pair."""
    parts = []
    for name in ("lin_p", "lxn_p"):
        device = _device(record, name)
        parts.append(pair_sigma(mismatch, "nmos", LATCH_GMID, device["w"] * device["l"]))
    return math.hypot(*parts)


def offset_sigma(record, tables, resistor, mismatch, corner, vdd):
    """Input-referred offset sigma of the comparator alone, without the ladder's share."""
    gains = stage_gains(record, tables, resistor, corner, vdd)
    pin, sin = _device(record, "pin_p"), _device(record, "sin_p")
    terms = {
        "input": math.sqrt(2) * pair_sigma(mismatch, "nmos", gains["first"]["gm_id"], pin["w"] * pin["l"]),
        "load": gains["tail1"] * gains["R1"] * resistor_sigma(mismatch, _device(record, "pload_p")) / gains["A1"],
    }
    second = math.hypot(pair_sigma(mismatch, "nmos", gains["second"]["gm_id"], sin["w"] * sin["l"]),
                        gains["tail2"] / 2 * gains["R2"] * resistor_sigma(mismatch, _device(record, "sload_p"))
                        / gains["A2"])
    terms["second"] = second / gains["A1"]
    terms["latch"] = latch_sigma(record, mismatch) / gains["A"]
    terms["total"] = math.sqrt(sum(value ** 2 for value in terms.values()))
    return terms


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
