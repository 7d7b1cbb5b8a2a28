"""ngspice runs for the tests"""

import pathlib
import re

from hagstone import ngspice

ROOT = pathlib.Path(__file__).resolve().parent.parent


def run(folder, deck, corner="tt", temp=27, vdd=3.3, netlist=None, bias=None):
    """Run a bench deck on the schematic at one kit corner, and return what it printed as a dict of figures.

    netlist and bias are the cell's netlist and the bench bias file, the committed ones unless given.
    """
    library = ngspice.library()
    netlist = pathlib.Path(netlist or ROOT / "cells/gilbert.spice")
    bias = pathlib.Path(bias or ROOT / "benches/bias.spice")
    text = (ROOT / deck).read_text()
    text = text.replace(".include benches/bias.spice", f".include {bias.resolve()}")
    text = re.sub(r"(?m)^(\s*\.include )(benches/\S+)$", lambda match: f"{match[1]}{(ROOT / match[2]).resolve()}", text)
    title, body = text.split("\n", 1)
    header = [f".lib {library} {corner}", f".include {netlist.resolve()}", f".temp {temp}", f".param vdd={vdd}"]
    done = ngspice.run(folder, "\n".join([title, *header, body]))
    if done.code:
        raise RuntimeError(f"ngspice failed: {done.log[-2000:]}")
    figures = {}
    for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)", done.stdout):
        figures[name] = float(value)
    return figures
