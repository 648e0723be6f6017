import argparse
import sys

from mearung import MearungError
from mearung.kits import load_kit
from mearung.layout import bias, comparator


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mearung.layout",
                                     description="Write and run the Magic script of the cell a sizing record names.")
    parser.add_argument("record", help="sizing record (JSON)")
    parser.add_argument("--root", default="build/sky130", help="build folder of the kit")
    args = parser.parse_args(argv)
    try:
        record = comparator.load_record(args.record)
        kit = load_kit(record.get("kit", "sky130"))
        drawer = bias if str(record.get("cell", "")).startswith("bias_") else comparator
        floorplan, gds = drawer.build(record, kit, root=args.root)
    except MearungError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{gds}: {floorplan.width:.2f} x {floorplan.height:.2f} um, {floorplan.area:.0f} um^2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
