import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from mearung import MearungError, read_json
from mearung.kits import load_kit
from mearung.netlist import render
from mearung.ngspice import NgspiceError

# RAMPS AND READING
READ_DELAY_S = 2e-6            # each tail is read this long after its ramp ends
STOP_MARGIN_S = 0.5e-6
STEP_S = 10e-9
MAX_STEP_S = 20e-9             # schematic start-ups within 0.02 us of 5 ns runs at tt, ss_hot and ss_cold
BAND = 0.05                    # the start-up time is the first sample with the tail this close to its DC current
FLOOR_SHARE = 0.5              # a DC tail current below this share of the design current is a dead operating point

FIGURE = re.compile(r"^\s*(tail_error_pct|tail_dc_(\w+)_ua|startup_(\w+)_us)\s*=\s*(\S*)\s*$")


@dataclass(frozen=True)
class Ramp:
    name: str
    rise: float                # avdd from 0 to {vdd} in this time

    @property
    def label(self):
        return f"{self.rise * 1e6:g} us" if self.rise < 1e-3 else f"{self.rise * 1e3:g} ms"

    @property
    def read(self):
        return self.rise + READ_DELAY_S


RAMPS = (Ramp("fast", 1e-6), Ramp("slow", 1e-3))


def _positive(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value) and value > 0


# INPUTS
def _key(record, path, source):
    value = record
    for part in path.split("."):
        if not isinstance(value, dict) or part not in value:
            raise MearungError(f"{source}: missing key '{path}'")
        value = value[part]
    return value


def _positive_key(record, path, source):
    value = _key(record, path, source)
    if not _positive(value):
        raise MearungError(f"{source}: garbled key '{path}' ({value!r})")
    return float(value)


def bench_values(record, source="bias sizing record"):
    """Cell, kit, comparator tail, design tail current and the running state at tt of a bias sizing record."""
    if not isinstance(record, dict):
        raise MearungError(f"{source}: not a record")
    values = {}
    for key in ("cell", "kit"):
        if not isinstance(record.get(key), str) or not record[key]:
            raise MearungError(f"{source}: missing or garbled key '{key}'")
        values[key] = record[key]
    model = _key(record, "bias.tail.model", source)
    if not isinstance(model, str) or not model:
        raise MearungError(f"{source}: garbled key 'bias.tail.model' ({model!r})")
    fingers = _key(record, "bias.tail.nf", source)
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise MearungError(f"{source}: garbled key 'bias.tail.nf' ({fingers!r})")
    values["tail"] = {"model": model, "w": _positive_key(record, "bias.tail.w", source),
                      "l": _positive_key(record, "bias.tail.l", source), "nf": fingers}
    values["current"] = _positive_key(record, "bias.design_tail_current_a", source)

    # The deck serves every corner, so the drain and the nodesets take the sizing's values at tt
    tt = {name: _positive_key(record, f"predictions.corners.tt.{name}", source)
          for name in ("tail_drain_v", "vn_v", "vp_v", "vdd_v")}
    if tt["vp_v"] >= tt["vdd_v"]:
        raise MearungError(f"{source}: 'predictions.corners.tt.vp_v' lies at or above "
                           "'predictions.corners.tt.vdd_v'")
    values.update(drain=tt["tail_drain_v"], nodeset_vn=tt["vn_v"], nodeset_vp_drop=tt["vdd_v"] - tt["vp_v"])
    return values


# DECK
def startup_deck(record, vdd, header="", netlist="", source="bias sizing record"):
    """Start-up deck of the bias generator.

    Without a header and a netlist it is the deck that signoff runs, which supplies the models
    and the cells itself. The project's own runs pass both.
    """
    values = bench_values(record, source)
    if not _positive(vdd):
        raise MearungError(f"start-up bench of {values['cell']}: vdd must be a positive number of volts, "
                           f"not {vdd!r}")
    stop = max(ramp.read for ramp in RAMPS) + STOP_MARGIN_S
    return render("spice/bench_bias_startup.sp.j2", cell=values["cell"], header=header.rstrip("\n"),
                  netlist=netlist.rstrip("\n"), vdd=vdd, ramps=RAMPS, tail=values["tail"], drain=values["drain"],
                  floor=FLOOR_SHARE * values["current"], band=BAND, nodeset_vn=values["nodeset_vn"],
                  nodeset_vp_drop=values["nodeset_vp_drop"], step=STEP_S, max_step=MAX_STEP_S, stop=stop)


def write_deck(path, out):
    record = read_json(path, "bias sizing record")
    kit = load_kit(bench_values(record, str(path))["kit"])
    text = startup_deck(record, kit.corner("tt").vdd, source=str(path))
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


# READING
def read_startup(job):
    """DC tail current in uA, tail error in % and start-up time in us of each ramp, in the order of RAMPS.

    tail_error_pct is printed once for each ramp, in that order. The start-up time is None for
    a ramp whose tail never came within the band or whose DC current lies below the floor.
    """
    deck = f"{Path(job.folder) / job.name}.sp"
    errors, currents, startups = [], {}, {}
    for line in (job.log or "").splitlines():
        match = FIGURE.match(line)
        if match is None:
            continue
        name, current, startup, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise NgspiceError(f"{deck}: garbled figure '{line.strip()}'") from None
        if not math.isfinite(value):
            raise NgspiceError(f"{deck}: figure '{name}' is not finite")
        if name == "tail_error_pct":
            errors.append(value)
            continue
        found, key = (currents, current) if current else (startups, startup)
        if key in found:
            raise NgspiceError(f"{deck}: figure '{name}' is printed twice")
        found[key] = value
    if len(errors) != len(RAMPS):
        raise NgspiceError(f"{deck}: 'tail_error_pct' printed {len(errors)} times, once for each of "
                           f"{len(RAMPS)} ramps expected")
    result = {}
    for ramp, error in zip(RAMPS, errors):
        if ramp.name not in currents:
            raise NgspiceError(f"{deck}: no figure 'tail_dc_{ramp.name}_ua' in the output")
        result[ramp.name] = {"dc_ua": currents[ramp.name], "error_pct": error, "startup_us": startups.get(ramp.name)}
    unknown = (set(currents) | set(startups)) - set(result)
    if unknown:
        raise NgspiceError(f"{deck}: figures of a ramp the bench does not drive: {sorted(unknown)}")
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python -m mearung.benches.bias_startup RECORD OUT", file=sys.stderr)
        return 2
    try:
        print(write_deck(*argv))
    except MearungError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
