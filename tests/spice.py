"""ngspice runs for the tests"""

import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIBRARY = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A/libs.tech/combined/sky130.lib.spice")


def run(folder, deck, corner="tt", temp=27, vdd=3.3):
    """Run a bench deck on the schematic at one kit corner, and return what it printed as a dict of figures."""
    if not LIBRARY.exists():
        raise FileNotFoundError(f"no kit models at {LIBRARY}")
    folder = pathlib.Path(folder)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    text = (ROOT / deck).read_text()
    text = text.replace(".include benches/bias.spice", f".include {ROOT / 'benches/bias.spice'}")
    title, body = text.split("\n", 1)
    header = [f".lib {LIBRARY} {corner}", f".include {ROOT / 'cells/gilbert.spice'}", f".temp {temp}", f".param vdd={vdd}"]
    (folder / "deck.sp").write_text("\n".join([title, *header, body]))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    if done.returncode:
        raise RuntimeError(f"ngspice failed: {done.stdout[-2000:]}{done.stderr[-2000:]}")
    figures = {}
    for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)", done.stdout):
        figures[name] = float(value)
    return figures
