"""hagstone command line"""

import argparse
import json
import pathlib
import sys
import time

from . import netlist


def load(path):
    try:
        return json.loads(pathlib.Path(path).read_text())
    except (OSError, ValueError) as error:
        raise SystemExit(f"hagstone: can't read the design {path}: {error}")


def write_all(files):
    """Write every (path, text) or none. Each text goes to PATH.new first and replaces its file once all are written."""
    paths = [pathlib.Path(path) for path, _ in files]
    if len(set(paths)) < len(paths):
        raise SystemExit(f"hagstone: two outputs share one path: {' '.join(map(str, paths))}")
    staged = [pathlib.Path(f"{path}.new") for path in paths]
    try:
        for new, (_, text) in zip(staged, files):
            new.write_text(text)
    except OSError as error:
        for new in staged:
            new.unlink(missing_ok=True)
        raise SystemExit(f"hagstone: can't write {error.filename}: {error.strerror}; no file was written")
    for new, path in zip(staged, paths):
        new.replace(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="hagstone", description="Sizing tool for the Gilbert synapse")
    steps = parser.add_subparsers(dest="step", required=True)
    # the sizer reads its own options (python3 -m hagstone.size --help)
    steps.add_parser("size", help="size the cell on the device tables and write its design file", add_help=False)
    step = steps.add_parser("netlist", help="write the cell's netlist")
    step.add_argument("--design", default="design/gilbert.json")
    step.add_argument("--out", default="cells/gilbert.spice")
    step.add_argument("--bias", default="benches/bias.spice")
    step.add_argument("--segments", default="benches/segments.spice")
    step.add_argument("--segments-control", default="benches/segments.control")
    step.add_argument("--probes", default="benches/probes.control")
    step = steps.add_parser("layout", help="draw the cell's layout")
    step.add_argument("--design", default="design/gilbert.json")
    step.add_argument("--out", default="build/gds/gilbert.gds")
    if argv is None:
        argv = sys.argv[1:]
    if argv[:1] == ["size"]:
        from . import size
        return size.main(argv[1:])
    arguments = parser.parse_args(argv)
    start = time.monotonic()

    if arguments.step == "netlist":
        design = load(arguments.design)
        # write no file unless all can be written
        try:
            sources, control = netlist.segment_benches(netlist.segments(design))
            files = [(arguments.out, netlist.write(design)), (arguments.bias, netlist.bias(design)),
                     (arguments.segments, sources), (arguments.segments_control, control),
                     (arguments.probes, netlist.probes())]
        except ValueError as error:
            raise SystemExit(f"hagstone: {error}; no file was written")
        write_all(files)
    elif arguments.step == "layout":
        from .layout import generate
        record = pathlib.Path(arguments.out).with_suffix(".drawn")
        record.unlink(missing_ok=True)
        try:
            drawn_by = generate.write(load(arguments.design), arguments.out)
        except ValueError as error:
            raise SystemExit(f"hagstone: {error}; no layout was written")
        print(f"hagstone layout: drawn by {drawn_by}")
        record.write_text(drawn_by + "\n")
    print(f"hagstone {arguments.step}: wrote {arguments.out} in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
