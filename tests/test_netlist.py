"""Connectivity and netlist"""

import concurrent.futures
import copy
import json
import pathlib
import re

import pytest

from hagstone import __main__ as command
from hagstone import circuit, netlist, ngspice, noise, post, predict

ROOT = pathlib.Path(__file__).resolve().parent.parent
DESIGN = json.loads((ROOT / "design/gilbert.json").read_text())


def test_committed_netlist_is_the_generated_one():
    assert (ROOT / "cells/gilbert.spice").read_text() == netlist.write(DESIGN)
    assert (ROOT / "benches/bias.spice").read_text() == netlist.bias(DESIGN)
    sources, control = netlist.segment_benches(netlist.segments(DESIGN))
    assert (ROOT / "benches/segments.spice").read_text() == sources
    assert (ROOT / "benches/segments.control").read_text() == control
    assert (ROOT / "benches/probes.control").read_text() == netlist.probes()


def test_no_multiplier_and_every_finger_written():
    text = netlist.write(DESIGN)
    assert not re.search(r"(?im)^x\S*\s.*\bm\s*=", text)
    fingers = sum(int(size["units"]) * int(size["fingers"]) for size in DESIGN["devices"].values() if "fingers" in size)
    assert len(re.findall(r"(?m)^x\S+ .*nfet_g5v0d10v5", text)) == fingers


def test_total_widths_match_the_design():
    text = netlist.write(DESIGN)
    for name in ("M1", "M3", "MD1", "M7", "MB"):
        widths = [float(w) for w in re.findall(rf"(?m)^x{name.lower()}_\d+_\d+ .* w=(\S+)", text)]
        assert sum(widths) == pytest.approx(DESIGN["devices"][name]["w"])


def test_control_bases_are_crossed():
    gates = {device.name: device.nets[1] for device in circuit.devices(DESIGN)}
    assert (gates["M3"], gates["M6"], gates["M4"], gates["M5"]) == ("ctl1", "ctl1", "ctl2", "ctl2")
    drains = {device.name: device.nets[0] for device in circuit.devices(DESIGN)}
    assert (drains["M3"], drains["M5"], drains["M4"], drains["M6"]) == ("outn", "outn", "outp", "outp")


def test_series_segments_chain_through_their_own_nets():
    rd = [instance.nets for instance in circuit.instances(DESIGN) if instance.device.name == "RD"]
    assert rd == [("sa", "rd_1", "vss"), ("rd_1", "sb", "vss")]


# Segment benches

def with_segments(count):
    design = copy.deepcopy(DESIGN)
    for name in ("RD", "RL1", "RL2"):
        design["devices"][name]["units"] = count
    return design


def test_three_segments_a_resistor_get_a_transfer_each():
    design = with_segments(3)
    cell = noise.read_segments(netlist.write(design), "gilbert")
    sources, control = netlist.segment_benches(netlist.segments(design))
    currents = [line for line in sources.splitlines() if not line.startswith("*")]
    runs = [block.strip() for block in control.split("\n\n")[1:]]
    print(f"{len(cell)} segments in the netlist, {len(currents)} test currents, {len(runs)} transfer runs")
    assert len(cell) == len(currents) == len(runs) == 9

    # check that every segment of the netlist, and no other, has its test current and its transfer run
    wanted_sources, wanted_runs = set(), set()
    for segment in cell:
        first, second = (netlist.bench_node(net) for net in segment.ends)
        source, name = f"iz{segment.name[1:]}", segment.name[1:]
        wanted_sources.add(f"{source} {first} {second} dc 0 ac 0")
        wanted_runs.add("\n".join([
            f"alter @{source}[acmag]=1", f"ac {netlist.TRANSFER_SWEEP}", "let transfer = v(outp)-v(outn)",
            f"wrdata transfer_{name}.txt transfer", f'echo "transfer {" ".join(segment.ends)} transfer_{name}.txt"',
            f"alter @{source}[acmag]=0"]))
    assert set(currents) == wanted_sources and set(runs) == wanted_runs
    assert {"izrl1_3 xdut.rl1_2 outn dc 0 ac 0", "izrd_2 xdut.rd_1 xdut.rd_2 dc 0 ac 0"} <= wanted_sources


def test_segment_files_name_their_generator():
    for text in netlist.segment_benches(netlist.segments(DESIGN)):
        assert text.splitlines()[1] == netlist.GENERATED


def test_no_segment_or_a_shorted_one_fails():
    with pytest.raises(ValueError, match="no res_xhigh_po segment"):
        netlist.segment_benches([])
    with pytest.raises(ValueError, match="xrd_1 .sa sa. is no res_xhigh_po segment"):
        netlist.segment_benches([("xrd_1", "sa", "sa")])


def test_noise_bench_takes_its_segments_from_the_generated_files():
    bench = (ROOT / "benches/noise.sp").read_text()
    outside, inside = bench.split("\n.control\n")
    assert ".include benches/segments.spice" in outside.splitlines()
    assert ".include benches/segments.control" in inside.split("\n.endc\n")[0].splitlines()
    assert not re.search(r"(?m)^(iz|alter @iz)", bench)
    # the transfers must run on the noise analysis' grid
    assert f"noise v(outp,outn) vin {netlist.TRANSFER_SWEEP}" in inside


def test_netlist_step_writes_every_file_or_none(tmp_path):
    design = tmp_path / "gilbert.json"
    design.write_text(json.dumps(with_segments(3)))
    names = ("cell.spice", "bias.spice", "segments.spice", "segments.control", "probes.control")

    def arguments(folder):
        paths = [folder / name for name in names]
        options = ["--out", "--bias", "--segments", "--segments-control", "--probes"]
        return ["netlist", "--design", str(design), *(word for pair in zip(options, map(str, paths)) for word in pair)]

    command.main(arguments(tmp_path))
    written = {name: (tmp_path / name).read_text() for name in names}
    assert written["segments.control"].count('echo "transfer') == 9
    assert written["probes.control"] == netlist.probes()
    print("the netlist step wrote", ", ".join(names))

    # a folder that can't be written leaves every file as it was and no staged file behind
    design.write_text(json.dumps(DESIGN))
    for option in ("--segments-control", "--probes"):
        options = arguments(tmp_path)
        position = options.index(option) + 1
        options[position] = str(tmp_path / "missing" / pathlib.Path(options[position]).name)
        with pytest.raises(SystemExit, match="no file was written"):
            command.main(options)
        assert {name: (tmp_path / name).read_text() for name in names} == written
        assert sorted(path.name for path in tmp_path.iterdir()) == sorted([*names, "gilbert.json"])
        print(f"an unwritable {option} left every file as it was")

    # a design that can't be netlisted fails before any file is touched
    broken = copy.deepcopy(DESIGN)
    del broken["devices"]["MS"]
    design.write_text(json.dumps(broken))
    with pytest.raises(SystemExit, match="MS; no file was written"):
        command.main(arguments(tmp_path))
    assert {name: (tmp_path / name).read_text() for name in names} == written


# Operating point probes

PROBES_INCLUDE = ".include benches/probes.control"
ANALYSES = ("op", "ac", "dc", "tran", "noise", "pz", "sens", "tf", "disto")


def probe_faults(text):
    """What keeps a bench from printing each operating point through the generated probes: every op must be followed
    by the probes' include before the next analysis, and no line of the bench may print a node or loop over a probed
    net by hand."""
    lines = [line.strip() for line in text.splitlines()]
    if ".control" not in lines or ".endc" not in lines[lines.index(".control"):]:
        return ["no .control block"]
    start = lines.index(".control")
    end = lines.index(".endc", start)
    faults = []
    if ".include benches/bias.spice" not in lines[:start]:
        faults.append("bias.spice is not included ahead of .control")
    if PROBES_INCLUDE in lines[:start] + lines[end:]:
        faults.append("the probes are included outside .control")
    waiting, ops = None, 0
    for number, line in enumerate(lines[start + 1:end], start + 2):
        words = line.split()
        if "node_" in line:
            faults.append(f"line {number} prints a node by hand")
        if words[:1] == ["foreach"] and set(words[2:]) & set(netlist.NODESET):
            faults.append(f"line {number} loops over probed nets by hand")
        if line == PROBES_INCLUDE:
            if waiting is None:
                faults.append(f"line {number} includes the probes with no op before it")
            waiting = None
        elif words and words[0].lower() in ANALYSES:
            if waiting is not None:
                faults.append(f"the op at line {waiting} is not followed by the probes")
            waiting = number if words[0].lower() == "op" else None
            ops += words[0].lower() == "op"
    if waiting is not None:
        faults.append(f"the op at line {waiting} is not followed by the probes")
    if not ops:
        faults.append("no op")
    return faults


def test_probes_print_every_probed_net_and_every_free_port():
    text = netlist.probes()
    pairs = re.findall(r'let node = v\(([\w.]+)\)\necho "node_(\w+) = \$&node"', text)
    print(f"{len(pairs)} probes:", ", ".join(name for _, name in pairs))
    assert text.splitlines()[0] == netlist.GENERATED_FROM_CIRCUIT
    assert len(text.splitlines()) == 2 + 2 * len(pairs)
    assert [name for _, name in pairs] == list(netlist.NODESET)
    assert set(circuit.PROBED) <= set(netlist.NODESET)
    assert set(netlist.NODESET) - set(circuit.PROBED) == set(circuit.PORTS) - set(netlist.DRIVEN)
    assert all(node == netlist.bench_node(name) for node, name in pairs)
    assert ("xdut.cs", "cs") in pairs and ("ctl1", "ctl1") in pairs

    # a net added to the probed list is printed from inside the cell
    extra = netlist.probes(netlist.NODESET + ("rd_1",))
    assert extra.endswith('let node = v(xdut.rd_1)\necho "node_rd_1 = $&node"\n')


def test_probes_of_no_net_a_driven_port_or_a_garbled_name_fail():
    with pytest.raises(ValueError, match="no net to probe"):
        netlist.probes(())
    for name in ("vss", "inp", "x a", "", "1xa"):
        with pytest.raises(ValueError, match="no net of the cell that carries a node voltage"):
            netlist.probes(("xa", name))


def test_every_bench_prints_its_operating_points_through_the_probes():
    for bench, (deck, _) in sorted(predict.bench_settings().items()):
        text = (ROOT / deck).read_text()
        print(f"{bench}: {text.count(PROBES_INCLUDE)} probe include, faults {probe_faults(text)}")
        assert probe_faults(text) == []


def test_a_bench_without_the_probes_fails_the_probe_check():
    law = (ROOT / "benches/law.sp").read_text()
    by_hand = "\n".join(["  foreach net xa xb sa sb cs", "    let node = v(xdut.$net)",
                         '    echo "node_$net = $&node"', "  end"])
    cases = {
        "no include": (law.replace(f"  {PROBES_INCLUDE}\n", ""), "not followed by the probes"),
        "by hand": (law.replace(f"  {PROBES_INCLUDE}", by_hand), "loops over probed nets by hand"),
        "echo by hand": (law.replace(f"  {PROBES_INCLUDE}", '  echo "node_xa = $&node"'), "prints a node by hand"),
        "before op": (law.replace("  op\n", "").replace(PROBES_INCLUDE, f"{PROBES_INCLUDE}\n  op"),
                      "includes the probes with no op before it"),
        "outside": (law.replace(f"  {PROBES_INCLUDE}\n", "").replace(".control", f"{PROBES_INCLUDE}\n.control"),
                    "included outside .control"),
        "no bias": (law.replace(".include benches/bias.spice", ""), "bias.spice is not included"),
        "no op": (law.replace("  op\n", "").replace(f"  {PROBES_INCLUDE}\n", ""), "no op"),
        "no control": (law.replace(".control", "").replace(".endc", ""), "no .control block"),
        "empty": ("", "no .control block"),
    }
    for name, (text, fault) in cases.items():
        assert text != law
        found = probe_faults(text)
        print(f"{name}: {found}")
        assert any(fault in item for item in found), name

    # an op at the end of a bench with no probes after it
    op = (ROOT / "benches/op.sp").read_text()
    assert probe_faults(op.replace(f"{PROBES_INCLUDE}\n", "")) == ["the op at line 15 is not followed by the probes"]


def test_finger_diffusion_splits_inner_strips():
    drain, source, _, _ = netlist.finger_diffusion(10, 0, 4)
    inner_drain, inner_source, _, _ = netlist.finger_diffusion(10, 1, 4)
    assert source == pytest.approx(2 * inner_source) and drain == pytest.approx(inner_drain)


def test_finger_perimeters_match_magic_extraction():
    # Magic extracts an outer 12.5 um strip of the input pair as pd = 25.58 and an inner half as 12.79
    _, outer_source, inner_drain_perimeter, outer_source_perimeter = netlist.finger_diffusion(12.5, 0, 4)
    print(f"outer strip {outer_source_perimeter:.3f} um, inner half {inner_drain_perimeter:.3f} um")
    assert outer_source_perimeter == pytest.approx(25.58) and inner_drain_perimeter == pytest.approx(12.79)
    assert outer_source == pytest.approx(3.625)


def test_missing_device_and_bad_width_fail():
    design = copy.deepcopy(DESIGN)
    del design["devices"]["MS"]
    with pytest.raises(ValueError, match="MS"):
        netlist.write(design)
    design = copy.deepcopy(DESIGN)
    design["devices"]["RD"]["w"] = 1.0
    with pytest.raises(ValueError, match="width"):
        netlist.write(design)
    with pytest.raises(ValueError):
        netlist.bias({"bias": {"input_common_mode_v": "high"}})


# Starting point of the benches

# a DC solution at tt, Ib2 = 0 and 3.3 V from ngspice on the schematic, with ctl2 at cs as the model leaves it
NODES = {"xa": 1.27518, "xb": 1.27518, "sa": 0.487016, "sb": 0.487016, "cs": 1.24786,
         "ctl1": 2.45882, "ctl2": 1.24786, "iref": 1.07423, "outp": 3.0401, "outn": 3.0401}


def with_nodes(nodes=NODES):
    design = copy.deepcopy(DESIGN)
    design["predicted"]["tt"]["nodes"] = dict(nodes)
    return design


def test_bias_starts_the_outputs_from_the_model():
    text = netlist.bias(with_nodes())
    print(text)
    starts = dict(re.findall(r"(v\([\w.]+\))=(\S+)", text))
    assert starts == {"v(outp)": "{vdd-0.2599}", "v(outn)": "{vdd-0.2599}"}
    assert ".options reltol=1e-06 itl1=500" in text.splitlines()


def test_bias_fails_without_a_number_for_each_node():
    design = copy.deepcopy(DESIGN)
    design["predicted"]["tt"].pop("nodes", None)
    with pytest.raises(ValueError, match="no DC node voltages"):
        netlist.bias(design)
    with pytest.raises(ValueError, match="empty"):
        netlist.bias(with_nodes({}))
    for name, value, message in [("cs", None, "node cs is missing"), ("xa", "1.2", "node xa is '1.2'"),
                                 ("sb", float("nan"), "node sb is nan"), ("iref", True, "node iref is True"),
                                 ("sa", -0.01, "node sa is -0.01 V, outside"), ("outn", 3.31, "node outn is 3.31 V")]:
        nodes = dict(NODES)
        if value is None:
            del nodes[name]
        else:
            nodes[name] = value
        with pytest.raises(ValueError, match=message):
            netlist.bias(with_nodes(nodes))


def split_nets(text):
    """The cell with each labelled inner net cut into NET__N pieces, one for each device, joined to the labelled
    piece through 2 ohm, as resistance extraction leaves it."""
    lines, joins = [], []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("x"):
            for position, word in enumerate(words[1:5], 1):
                if word in circuit.PROBED:
                    piece = f"{word}__{len(joins) + 1}"
                    joins.append(f"rw{len(joins) + 1} {word} {piece} 2")
                    words[position] = piece
            line = " ".join(words)
        if line.startswith(".ends"):
            lines += joins
        lines.append(line)
    return "\n".join(lines) + "\n"


def op_deck(cell_path, bias_text, split=0.0, corner=("tt", 27, 3.3)):
    """The op bench on a netlist of the cell, with a control split x = Ib2 / (Ib1 + Ib2), at (process, temp, vdd)."""
    bench = (ROOT / "benches/op.sp").read_text()
    title, body = bench.split("\n", 1)
    for old, new in ((".include benches/bias.spice", bias_text), (PROBES_INCLUDE, netlist.probes()),
                     ("ib1 vdd ctl1 {ictl}", f"ib1 vdd ctl1 {{ictl*{1 - split:g}}}"),
                     ("ib2 vdd ctl2 0", f"ib2 vdd ctl2 {{ictl*{split:g}}}")):
        assert old in body
        body = body.replace(old, new)
    process, temp, vdd = corner
    header = [f".lib {ngspice.library()} {process}", f".include {cell_path}", f".temp {temp:g}", f".param vdd={vdd:g}"]
    return "\n".join([title, *header, body])


def run_decks(tmp_path, decks):
    """Run each deck in its own folder, two at a time, and return each log."""
    def run(item):
        name, text = item
        done = ngspice.run(tmp_path / name, text)
        assert done.code == 0, done.log[-2000:]
        return done.log

    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        return dict(zip(decks, pool.map(run, decks.items())))


def test_nodeset_reaches_the_outputs_of_the_cell_and_of_split_nets(tmp_path):
    whole, split = tmp_path / "gilbert.spice", tmp_path / "gilbert_split.spice"
    whole.write_text(netlist.write(DESIGN))
    split.write_text(split_nets(whole.read_text()))
    assert "xa__1" in split.read_text()
    bias_text = netlist.bias(with_nodes())
    print("running the op bench on the schematic and on a copy with split nets")
    logs = run_decks(tmp_path, {"whole": op_deck(whole, bias_text), "split": op_deck(split, bias_text)})

    # both netlists settle alike from the outputs' start
    for name in ("whole", "split"):
        print(name, post.rails(logs[name], 3.3, 1))
    whole_nodes, split_nodes = post.read_nodes(logs["whole"]), post.read_nodes(logs["split"])
    for name in netlist.NODESET:
        assert split_nodes[name][0] == pytest.approx(whole_nodes[name][0], abs=2e-3), name


def test_start_keeps_ss_cold_off_the_false_state(tmp_path):
    cell = tmp_path / "gilbert.spice"
    cell.write_text(netlist.write(DESIGN))
    bias_text = netlist.bias(DESIGN)
    nodes = DESIGN["predicted"]["tt"]["nodes"]
    inner = ".nodeset " + " ".join(f"v({netlist.bench_node(name)})={nodes[name]:g}"
                                    for name in circuit.PROBED + ("ctl1", "iref"))
    cold = ("ss", -40, 3.0)
    print("running the op bench at ss, -40 C and 3.0 V from the outputs' start and with tt's inner nodes added")
    logs = run_decks(tmp_path, {"outputs": op_deck(cell, bias_text, corner=cold),
                                "inner": op_deck(cell, bias_text + inner + "\n", corner=cold)})
    print(post.rails(logs["outputs"], 3.0, 1))

    # started at tt's inner nodes, ngspice settles with the outputs below ground
    with pytest.raises(post.BenchError, match="false operating point") as error:
        post.rails(logs["inner"], 3.0, 1)
    print(error.value)
