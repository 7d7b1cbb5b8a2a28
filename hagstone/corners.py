"""Corners and crossings"""

import argparse
import dataclasses
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIGURATION = ROOT / "signoff" / "gilbert.toml"
CROSSINGS = ROOT / "signoff" / "crossings.toml"

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typical", "low", "high")
KEYS = {"name", "process", "vdd", "temp", "res", "cap", "params"}


class CornerError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    """One operating point: process, supply, temperature and the passives' corner."""

    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typical"
    cap: str = "typical"
    kind: str = "corner"

    @property
    def table(self):
        """The device table's corner name, such as tt_27 or ss_m40."""
        temp = int(round(self.temp))
        return f"{self.process}_{'m' if temp < 0 else ''}{abs(temp)}"

    @property
    def label(self):
        passives = "" if self.res == self.cap == "typical" else f", {self.res} res, {self.cap} cap"
        return f"{self.process}, {self.temp:g} C, {self.vdd:g} V{passives}"


def read_toml(path):
    try:
        return tomllib.loads(pathlib.Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CornerError(f"can't read {path}: {error}") from error


def parse(entry, kind, where):
    if not isinstance(entry, dict):
        raise CornerError(f"{where}: a {kind} must be a table, not {entry!r}")
    unknown = sorted(set(entry) - KEYS)
    if unknown:
        raise CornerError(f"{where}: unknown keys {', '.join(unknown)} in {kind} {entry.get('name')!r}")
    try:
        name, process = str(entry["name"]), str(entry["process"])
        vdd, temp = float(entry["vdd"]), float(entry["temp"])
    except (KeyError, TypeError, ValueError) as error:
        raise CornerError(f"{where}: {kind} {entry.get('name')!r} lacks a name, process, vdd or temp: {error}") from error
    res, cap = str(entry.get("res", "typical")), str(entry.get("cap", "typical"))
    if process not in PROCESSES:
        raise CornerError(f"{where}: {kind} {name} has unknown process {process!r}")
    if res not in PASSIVES or cap not in PASSIVES:
        raise CornerError(f"{where}: {kind} {name} has unknown passives {res!r}, {cap!r}")
    if not 1.0 <= vdd <= 5.0 or not -55 <= temp <= 150:
        raise CornerError(f"{where}: {kind} {name} has vdd {vdd:g} V or temp {temp:g} C out of range")
    return Corner(name, process, vdd, temp, res, cap, kind)


def corners(configuration=CONFIGURATION):
    """The corners of the sign-off configuration and of every file that it includes, in their order."""
    configuration = pathlib.Path(configuration)
    content = read_toml(configuration)
    entries = []
    include = content.get("include", [])
    for name in [include] if isinstance(include, str) else include:
        path = ROOT / name if not pathlib.Path(name).is_absolute() else pathlib.Path(name)
        if not path.is_file():
            path = configuration.parent.parent / name
        entries += [(entry, path.name) for entry in read_toml(path).get("corner", [])]
    entries += [(entry, configuration.name) for entry in content.get("corner", [])]
    found = [parse(entry, "corner", where) for entry, where in entries]
    if not found:
        raise CornerError(f"{configuration} names no corner")
    return unique(found)


def crossings(path=CROSSINGS):
    content = read_toml(path)
    found = [parse(entry, "crossing", pathlib.Path(path).name) for entry in content.get("crossing", [])]
    if not found:
        raise CornerError(f"{path} names no crossing")
    return unique(found)


def everything(configuration=CONFIGURATION, crossings_path=CROSSINGS):
    """Every corner, then every crossing."""
    return unique(corners(configuration) + crossings(crossings_path))


def unique(found):
    names = [corner.name for corner in found]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise CornerError(f"corner names given twice: {', '.join(repeated)}")
    return found


def by_name(name, configuration=CONFIGURATION, crossings_path=CROSSINGS):
    for corner in everything(configuration, crossings_path):
        if corner.name == name:
            return corner
    raise CornerError(f"no corner or crossing named {name!r}")


def table_corners(configuration=CONFIGURATION, crossings_path=CROSSINGS):
    """The device tables' corners that the corners and crossings need, each once, in the order first named."""
    names = []
    for corner in everything(configuration, crossings_path):
        if corner.table not in names:
            names.append(corner.table)
    return names


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hagstone.corners", description=__doc__)
    parser.add_argument("what", choices=("tables", "names", "list"))
    arguments = parser.parse_args(argv)
    try:
        if arguments.what == "tables":
            print(" ".join(table_corners()))
        elif arguments.what == "names":
            print(" ".join(corner.name for corner in everything()))
        else:
            for corner in everything():
                print(f"{corner.name:24} {corner.kind:9} {corner.label} (tables {corner.table})")
    except CornerError as error:
        print(f"corners: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
