"""Power of the present comparator's sizing with one of its levers moved.

Each run sizes the comparator from the specification as `python -m mearung.sizing sky130` does, with
one change: the kit's [wiring] scaled by a factor, the load drop capped at a value, or the preamp's
settling budget (preamp_tau_fraction) set to a value. It prints the power split at every check corner
and every check the sizing leaves open. Nothing is written to build/sky130.
"""
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mearung import ROOT, MearungError  # noqa: E402
from mearung import latch_timing, sizing  # noqa: E402
from mearung.kits import load_kit  # noqa: E402
from mearung.sizing import print_open, size_comparator  # noqa: E402
from mearung.spec import load_spec  # noqa: E402

KIT = "sky130"
FOLDER = ROOT / "build" / "studies" / "power_levers"
TAU_KEY = re.compile(r"(?m)^preamp_tau_fraction\s*=\s*\S+")


def scaled_kit(factor):
    """The kit loader with every [wiring] capacitance multiplied by factor."""
    def load(name):
        kit = load_kit(name)
        for node in list(kit.wiring):
            kit.wiring[node] *= factor
        return kit
    return load


def spec_with_tau(fraction):
    """A copy of the specification whose preamp_tau_fraction is fraction, the rest unchanged."""
    source = load_spec().path
    text = Path(source).read_text()
    if len(TAU_KEY.findall(text)) != 1:
        raise MearungError(f"{source}: expected one preamp_tau_fraction line")
    FOLDER.mkdir(parents=True, exist_ok=True)
    path = FOLDER / f"flash5_tau{fraction:g}.toml"
    path.write_text(TAU_KEY.sub(f"preamp_tau_fraction = {fraction!r}", text))
    return load_spec(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    lever = parser.add_mutually_exclusive_group(required=True)
    lever.add_argument("--wiring", type=float, help="factor on every [wiring] capacitance of the kit")
    lever.add_argument("--drop-max", type=float, help="largest load drop the sizing may take, in V")
    lever.add_argument("--tau", type=float, help="preamp settling budget, as a fraction of the half period")
    arguments = parser.parse_args(argv)
    spec = None
    try:
        if arguments.wiring is not None:
            if not arguments.wiring >= 0:
                raise MearungError(f"--wiring must be at least 0, not {arguments.wiring}")
            sizing.load_kit = latch_timing.load_kit = scaled_kit(arguments.wiring)
        elif arguments.drop_max is not None:
            if not arguments.drop_max > 0:
                raise MearungError(f"--drop-max must be above 0 V, not {arguments.drop_max}")
            sizing.DROP_MAX_V = arguments.drop_max
        else:
            if not 0 < arguments.tau < 1:
                raise MearungError(f"--tau must lie between 0 and 1, not {arguments.tau}")
            spec = spec_with_tau(arguments.tau)
        record = size_comparator(KIT, spec)
    except MearungError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("corner   preamp_mw  latch_mw  total_mw")
    for corner, power in record.power.items():
        split = power["split_w"]
        print(f"{corner:8} {split['preamp'] * 1e3:9.3f} {split['latch'] * 1e3:9.3f} {power['total_w'] * 1e3:9.3f}")
    print_open(record)
    return 0


if __name__ == "__main__":
    sys.exit(main())
