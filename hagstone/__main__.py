"""hagstone command line"""

import argparse
import json
import pathlib
import sys
import time

from . import design_point, netlist


def load(path):
    try:
        return json.loads(pathlib.Path(path).read_text())
    except (OSError, ValueError) as error:
        raise SystemExit(f"hagstone: can't read the design {path}: {error}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="hagstone", description="Sizing tool for the Gilbert synapse")
    steps = parser.add_subparsers(dest="step", required=True)
    step = steps.add_parser("design", help="write the first-cut design point with the model's predictions")
    step.add_argument("--out", default="design/gilbert.json")
    step.add_argument("--tables", default=None, help="folder of the device tables (default build/tables)")
    step = steps.add_parser("netlist", help="write the cell's netlist")
    step.add_argument("--design", default="design/gilbert.json")
    step.add_argument("--out", default="cells/gilbert.spice")
    step.add_argument("--bias", default="benches/bias.spice")
    step = steps.add_parser("layout", help="draw the cell's layout")
    step.add_argument("--design", default="design/gilbert.json")
    step.add_argument("--out", default="build/gds/gilbert.gds")
    arguments = parser.parse_args(argv)
    start = time.monotonic()

    if arguments.step == "design":
        from .model import ModelError
        from .tables import TableError
        try:
            design_point.write(arguments.out, arguments.tables)
        except (ModelError, TableError) as error:
            raise SystemExit(f"hagstone design: {error}; {arguments.out} is left as it was")
    elif arguments.step == "netlist":
        design = load(arguments.design)
        # write neither file unless both can be written
        cell, bias = netlist.write(design), netlist.bias(design)
        pathlib.Path(arguments.out).write_text(cell)
        pathlib.Path(arguments.bias).write_text(bias)
    elif arguments.step == "layout":
        from .layout import draw
        pathlib.Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
        draw.write(load(arguments.design), arguments.out)
    print(f"hagstone {arguments.step}: wrote {arguments.out} in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
