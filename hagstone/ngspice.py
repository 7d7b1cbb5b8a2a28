"""ngspice batch runs"""

import dataclasses
import os
import pathlib
import subprocess

# one thread, the kit's compatibility mode and no model check, in every run folder
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"


class SpiceError(Exception):
    pass


@dataclasses.dataclass
class Run:
    code: int
    stdout: str
    log: str


def library(kit="sky130A"):
    """The kit's combined model library, which loads several times faster than the per-corner files."""
    if "PDK_ROOT" not in os.environ:
        raise SpiceError("PDK_ROOT is not set, so the kit's models can't be found")
    path = pathlib.Path(os.environ["PDK_ROOT"], kit, "libs.tech", "combined", "sky130.lib.spice")
    if not path.is_file():
        raise SpiceError(f"no kit models at {path}")
    return path


def run(folder, text, deck="deck.sp", log="run.log", timeout=600):
    """Run one deck in batch mode in its own folder, and keep its log there."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / deck).write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError as error:
        raise SpiceError("ngspice is not on the PATH") from error
    except subprocess.TimeoutExpired as error:
        raise SpiceError(f"ngspice ran past {timeout} s in {folder}") from error
    result = Run(done.returncode, done.stdout, done.stdout + done.stderr)
    (folder / log).write_text(result.log)
    return result
