import argparse
import sys
from pathlib import Path

from mearung import ROOT, MearungError, read_json
from mearung.predict import tail_prediction

UNIT_SCALE = {"V": (1e3, "mV"), "A": (1e6, "uA"), "s": (1e9, "ns"), "W": (1e3, "mW"), "ohm": (1e-3, "kohm")}
TAIL_ENDS = (("current_a", "predicted"), ("low_a", "-3 sigma"), ("high_a", "+3 sigma"),
             ("power_a", "bank at +3 sigma"))
STAGES = {1: "one gain stage", 2: "two gain stages"}
AGREEMENT = 1e-4         # between the generator's record and the comparator's, both rounded to five digits


def _number(value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        return str(value)
    return f"{value:.4g}"


def _scaled(value, unit):
    scale, shown = UNIT_SCALE.get(unit, (1.0, unit))
    return f"{value * scale:.4g} {shown}".strip()


def _inputs(inputs):
    return ", ".join(f"{name} = {_number(value)}" for name, value in inputs.items())


def power_split(record):
    """Power of the bank and the allocations at every corner the sizing estimates it."""
    corners = list(record["power"])
    powers = [record["power"][corner] for corner in corners]
    lines = ["", "## Power split", "",
             "Preamp and latch power of 31 comparators are estimated at every corner from the tail currents the "
             "bias generator predicts, the bank's tails at three sigmas of the shared reference, and from the "
             "switched capacitance. Ladder, clock and digital power stand at their allocations until those blocks "
             "are sized.", "",
             "| Part | " + " | ".join(corners) + " | allocation |", "|---|" + "---|" * (len(corners) + 1)]
    if all("tail_current_a" in power for power in powers):
        lines.append("| first-stage tail | " + " | ".join(_scaled(power["tail_current_a"], "A") for power in powers)
                     + " | |")
    for part in powers[0]["split_w"]:
        row = [_scaled(power["split_w"][part], "W") for power in powers]
        lines.append(f"| {part} | " + " | ".join(row) + f" | {_scaled(powers[0]['allocation_w'][part], 'W')} |")
    if all("comparators_w" in power for power in powers):
        allocation = sum(powers[0]["allocation_w"][part] for part in powers[0]["estimated"])
        lines.append("| comparators | " + " | ".join(_scaled(power["comparators_w"], "W") for power in powers)
                     + f" | {_scaled(allocation, 'W')} |")
    lines.append("| total | " + " | ".join(_scaled(power["total_w"], "W") for power in powers)
                 + f" | {_scaled(powers[0]['limit_w'], 'W')} limit |")
    return lines


def bias_section(record):
    """Common mode, vbn and the tail currents the bias generator predicts at every point."""
    bias = record["bias"]
    second = (f" and {_scaled(bias['second_tail_current_a'], 'A')} in the second stage" if record["stages"] == 2
              else "")
    prediction = bias.get("tail_prediction")
    if not isinstance(prediction, dict):
        raise MearungError(f"sizing record of {record['cell']}: missing key 'bias.tail_prediction'")
    lines = ["", "## Bias", "",
             f"The inputs and taps sit at a common mode of {_scaled(bias['common_mode_v'], 'V')}. The tails take "
             f"vbn, {_scaled(bias['vbn_tt_v'], 'V')} at tt for a design current of "
             f"{_scaled(bias['tail_current_a'], 'A')} a first-stage tail{second}, from the diode of "
             f"W = {_number(bias['reference_width_um'])} um in the bias generator. Each tail is sized to carry its "
             "design current at its own drain level at tt.", "",
             f"Every check takes one tail's current at its corner from the prediction of {prediction['cell']} "
             "sized for this record. A relative tail sigma of "
             f"{_number(prediction['sigma']['tail'] * 100)}% (the shared reference "
             f"{_number(prediction['sigma']['reference'] * 100)}%, the tail against the vbn diode "
             f"{_number(prediction['sigma']['tail_mirror'] * 100)}%) gives both ends. Gain, offset, clock to split "
             "and tau take the low end, the saturation margins, common mode and drop the high end, and power the "
             f"mean of the bank's tails at {_number(prediction['sigmas'])} sigmas of the shared reference.", "",
             "| Corner | " + " | ".join(name for _, name in TAIL_ENDS) + " |", "|---|" + "---|" * len(TAIL_ENDS)]
    for corner in prediction["corners"]:
        lines.append(f"| {corner} | " + " | ".join(_scaled(tail_prediction(record, corner, end), "A")
                                                    for end, _ in TAIL_ENDS) + " |")
    return lines


def generator_section(record, bias_record, source):
    """Devices, predicted currents and sigmas of the bias generator sized for the comparator."""
    cell = bias_record["cell"]
    if bias_record["bias"]["comparator"] != record["cell"]:
        raise MearungError(f"{source}: {cell} was sized for {bias_record['bias']['comparator']}, not for "
                           f"{record['cell']}")
    corners = bias_record["predictions"]["corners"]
    for corner, values in corners.items():
        ours = tail_prediction(record, corner, "current_a")
        if abs(values["tail_current_a"] / ours - 1) > AGREEMENT:
            raise MearungError(f"{source}: {cell} predicts {_scaled(values['tail_current_a'], 'A')} a tail at "
                               f"{corner}, the comparator record {_scaled(ours, 'A')}; it was sized for another "
                               "state of the record")
    sigma = bias_record["predictions"]["sigma"]
    lines = ["", f"## Bias generator {cell}", "",
             f"The bias generator is a constant-gm reference on avdd with a start-up circuit, sized by "
             f"`python -m mearung.bias size` for {record['cell']}. Its resistor is drawn from the first-stage "
             "load's strips, and its vbn diode out_n is the comparator's reference device, so each tail mirrors "
             "it.", "", "| Device | Model | W (um) | L (um) | Fingers or strips | Reason |",
             "|---|---|---|---|---|---|"]
    for name, device in bias_record["devices"].items():
        lines.append(f"| {name} | {device['model']} | {_number(device['w'])} | {_number(device['l'])} | "
                     f"{device['nf']} | {device['reason']} |")
    lines += ["", "The output, one tail at its own drain level, the core's own current in each branch and the avdd "
              "current of the generator are predicted at each point; the region is that of the core pair's unit "
              "core_n1.", "",
              "| Point | avdd | Output | Tail | Core | Supply | gm/ID of core_n1 | Inversion coefficient | Region |",
              "|---|---|---|---|---|---|---|---|---|"]
    for corner, values in corners.items():
        lines.append(f"| {corner} | {_number(values['vdd_v'])} V | {_scaled(values['output_current_a'], 'A')} | "
                     f"{_scaled(values['tail_current_a'], 'A')} | {_scaled(values['core_current_a'], 'A')} | "
                     f"{_scaled(values['supply_current_a'], 'A')} | "
                     f"{_number(values['gm_id_core'])} /V | {_number(values['inversion_coefficient'])} | "
                     f"{values['region']} |")
    lines += ["", "| Sigma at tt | Relative |", "|---|---|",
              f"| core | {_number(sigma['core'] * 100)}% |",
              f"| output mirror out_p | {_number(sigma['output_mirror'] * 100)}% |",
              f"| reference, shared by every tail | {_number(sigma['reference'] * 100)}% |",
              f"| tail against out_n | {_number(sigma['tail_mirror'] * 100)}% |",
              f"| one tail | {_number(sigma['tail'] * 100)}% |"]
    failed = [check for check in bias_record["checks"] if not check["passed"]]
    lines += ["", f"{len(bias_record['checks'])} checks of the generator's saturation margins and start-up, "
              f"{len(failed)} of them failed."]
    return lines


def render(record, source):
    cell, kit = record["cell"], record["kit"]
    lines = [
        f"# Sizing of {cell}",
        "",
        f"Generated by `python -m mearung.report` from {source}. Edit the specification or the tool, "
        "never this file.",
        "",
        f"The comparator has {STAGES[record['stages']]} ahead of a StrongARM latch and a NAND set-reset "
        f"latch. Every size below comes from the {kit} gm/ID tables and Pelgrom fits, by the equations "
        "in the order the tool applies them.",
        "",
        "## Equations",
        "",
        "| Quantity | Equation | Inputs | Result | Reason |",
        "|---|---|---|---|---|",
    ]
    for step in record["steps"]:
        lines.append(f"| {step['quantity']} | `{step['equation']}` | {_inputs(step['inputs'])} | "
                     f"{_scaled(step['result'], step['unit'])} | {step['reason']} |")

    lines += ["", "## Devices", "", "| Device | Model | W (um) | L (um) | Fingers or strips | Reason |",
              "|---|---|---|---|---|---|"]
    for name, device in record["devices"].items():
        lines.append(f"| {name} | {device['model']} | {_number(device['w'])} | {_number(device['l'])} | "
                     f"{device['nf']} | {device['reason']} |")

    lines += power_split(record)
    lines += bias_section(record)
    lines += ["", "## Checks", "", "| Corner | Check | Value | Limit | Result |", "|---|---|---|---|---|"]
    for check in record["checks"]:
        bound = "at least" if check["sense"] == "min" else "at most"
        lines.append(f"| {check['corner']} | {check['item']} | {_scaled(check['value'], check['unit'])} | "
                     f"{bound} {_scaled(check['limit'], check['unit'])} | {'pass' if check['passed'] else 'FAIL'} |")

    if record.get("open"):
        lines += ["", "## Open checks", "",
                  "These checks fail and are listed in the pending list; the record is written so that the cell "
                  "and its benches still run.", "", "| Corner | Check | Value | Limit |", "|---|---|---|---|"]
        for check in record["open"]:
            bound = "at least" if check["sense"] == "min" else "at most"
            lines.append(f"| {check['corner']} | {check['item']} | {_scaled(check['value'], check['unit'])} | "
                         f"{bound} {_scaled(check['limit'], check['unit'])} |")

    predictions = record.get("predictions")
    if predictions:
        lines += ["", "## Predictions", "",
                  "Each figure is predicted for the drawn devices at the design current and held against one "
                  "ngspice run of the extracted comparator in tests/test_predictions.py.", "",
                  "| Figure | Corner | Predicted |", "|---|---|---|"]
        for corner, gain in predictions["gain"].items():
            lines.append(f"| first stage gain A1 | {corner} | {_number(gain['A1'])} V/V |")
            if record["stages"] == 2:
                lines.append(f"| preamp gain A1 * A2 | {corner} | {_number(gain['A'])} V/V |")
        offset = predictions["offset_sigma_v"]
        lines.append(f"| offset sigma of the comparator alone | tt | {_scaled(offset['total'], 'V')} |")
        for part in ("input", "load", "second", "latch") if record["stages"] == 2 else ("input", "load", "latch"):
            lines.append(f"| offset sigma, {part} share | tt | {_scaled(offset[part], 'V')} |")
        split = predictions["clock_to_split_s"]
        lines.append(f"| clock to split at 0.5 LSB | tt | {_scaled(split['total'], 's')} |")
        for part in ("t_clock", "t_discharge_x", "t_discharge_out", "t_regeneration"):
            lines.append(f"| clock to split, {part} | tt | {_scaled(split[part], 's')} |")

    if record.get("alternatives"):
        lines += ["", "## Latch options", "",
                  "The tool sizes the comparator with each latch option. An option that fails a check other "
                  "than power is dropped; of the rest, one that closes the power checks comes first, then the "
                  "least power at ff_cold.", "", "| Input pair (W, L) | Cross-coupled pair (W, L) | Outcome |",
                  "|---|---|---|"]
        for option in record["alternatives"]:
            (w_in, l_in), (w_cross, l_cross) = option["latch"]
            if "reason" in option:
                # The reason names the specification file; the committed report must not depend on the checkout
                outcome = f"dropped: {option['reason'].replace(f'{ROOT}/', '')}"
            elif option["closed"]:
                outcome = f"closes, {_scaled(option['power_ff_cold_w'], 'W')} at ff_cold"
            else:
                outcome = f"power left open, {_scaled(option['power_ff_cold_w'], 'W')} at ff_cold"
            lines.append(f"| {w_in:g}, {l_in:g} | {w_cross:g}, {l_cross:g} | {outcome} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="mearung.report")
    parser.add_argument("record", help="sizing record (JSON)")
    parser.add_argument("out", help="Markdown file to write")
    parser.add_argument("--bias", help="sizing record of the bias generator sized for RECORD")
    arguments = parser.parse_args(argv)
    path = Path(arguments.record)
    try:
        record = read_json(path, "sizing record")
        try:
            text = render(record, f"the sizing record of {record['cell']}")
        except (KeyError, TypeError, IndexError, ValueError) as error:
            raise MearungError(f"{path}: garbled sizing record ({error!r})") from None
        if arguments.bias:
            bias_path = Path(arguments.bias)
            bias_record = read_json(bias_path, "bias generator record")
            try:
                text += "\n".join(generator_section(record, bias_record, bias_path)) + "\n"
            except (KeyError, TypeError, IndexError, ValueError, ZeroDivisionError) as error:
                raise MearungError(f"{bias_path}: garbled bias generator record ({error!r})") from None
    except MearungError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
