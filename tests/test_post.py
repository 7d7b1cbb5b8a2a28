"""Testbench post scripts"""

import pytest

from hagstone import netlist, post


def printed(gains):
    return "\n".join(f"gain_split_{step} = {value:.9g}" for step, value in gains.items())


def ideal(gmax=2.5):
    return {step: gmax * (1 - 2 * step / 10) for step in range(11)}


def test_ideal_law_has_no_error():
    error, _ = post.law_error(post.read_gains(printed(ideal())))
    assert error == pytest.approx(0, abs=1e-6)


def test_law_error_against_hand_value():
    # 2.5 * 0.6 = 1.5 wanted at x = 0.2; 1.55 is 2% of Gmax off
    gains = ideal()
    gains[2] = 1.55
    error, split = post.law_error(gains)
    assert error == pytest.approx(2.0)
    assert split == pytest.approx(0.2)


def test_law_picks_the_worst_in_both_orders():
    first, second = ideal(), ideal()
    first[1], first[9] = first[1] + 0.05, first[9] - 0.025
    second[1], second[9] = second[1] + 0.025, second[9] - 0.05
    assert post.law_error(first) == (pytest.approx(2.0), pytest.approx(0.1))
    assert post.law_error(second) == (pytest.approx(2.0), pytest.approx(0.9))


def test_law_just_past_the_limit():
    gains = ideal()
    gains[3] = gains[3] + 2.5 * 0.0201
    assert post.law_error(gains)[0] > 2.0


def test_swapped_bases_read_as_200_percent():
    gains = {step: -value for step, value in ideal().items()}
    assert post.law_error(gains)[0] == pytest.approx(200)


def test_missing_split_fails():
    gains = ideal()
    del gains[7]
    with pytest.raises(post.BenchError, match="splits"):
        post.law_error(gains)


def test_garbled_and_repeated_values_fail():
    with pytest.raises(post.BenchError, match="not a number"):
        post.read_gains("gain_split_0 = nan")
    with pytest.raises(post.BenchError, match="not a number"):
        post.read_gains("gain_split_0 = 1.2.3")
    with pytest.raises(post.BenchError, match="twice"):
        post.read_gains("gain_split_0 = 1\ngain_split_0 = 2")


def test_zero_reference_fails():
    gains = ideal()
    gains[0] = 0.0
    with pytest.raises(post.BenchError, match="zero"):
        post.law_error(gains)


def test_feedthrough_is_signed_over_gmax():
    assert post.feedthrough({0: 2.0, 5: -0.04}) == pytest.approx(-0.02)
    assert post.feedthrough({0: -2.0, 5: 0.04}) == pytest.approx(0.02)
    with pytest.raises(post.BenchError):
        post.feedthrough({0: 2.0})


# Rails

VDD = 3.3
TOLERANCE = post.RAIL_TOLERANCE

# a DC solution of the cell at tt and Ib2 = 0
GOOD = {"xa": 1.2752, "xb": 1.2752, "sa": 0.48702, "sb": 0.48702, "cs": 1.2479,
        "ctl1": 2.4588, "ctl2": 0.0064, "iref": 1.0742, "outp": 3.0401, "outn": 3.0401}


def node_lines(points=1, **changed):
    nodes = GOOD | changed
    return "\n".join(f"node_{name} = {nodes[name]:.9g}" for _ in range(points) for name in netlist.NODESET)


def test_nodes_inside_the_rails_pass():
    assert post.rails(node_lines(), VDD, 1).startswith("rails: 10 nodes at 1 operating point")


@pytest.mark.parametrize("name, inside, past", [
    ("ctl2", -TOLERANCE + 1e-6, -TOLERANCE - 1e-6),
    ("sa", -TOLERANCE + 1e-6, -TOLERANCE - 1e-6),
    ("outp", VDD + TOLERANCE - 1e-6, VDD + TOLERANCE + 1e-6),
    ("outn", VDD + TOLERANCE - 1e-6, VDD + TOLERANCE + 1e-6),
])
def test_node_just_inside_and_just_past_each_rail(name, inside, past):
    print(f"{name}: {inside:.6f} V passes, {past:.6f} V fails")
    post.rails(node_lines(**{name: inside}), VDD, 1)
    with pytest.raises(post.BenchError, match=f"false operating point.*{name} ="):
        post.rails(node_lines(**{name: past}), VDD, 1)


def test_false_state_is_named_at_any_point():
    text = node_lines() + "\n" + node_lines(xa=-10.2, outp=-1.1) + "\n" + node_lines()
    with pytest.raises(post.BenchError, match=r"xa = -10.2 V, outp = -1.1 V"):
        post.rails(text, VDD, 3)


def test_missing_garbled_unknown_and_miscounted_nodes_fail():
    without_cs = "\n".join(line for line in node_lines().splitlines() if not line.startswith("node_cs"))
    with pytest.raises(post.BenchError, match="no node_cs"):
        post.rails(without_cs, VDD, 1)
    with pytest.raises(post.BenchError, match="node_xa is not a number"):
        post.rails(node_lines().replace("node_xa = 1.2752", "node_xa = 1.27.52"), VDD, 1)
    with pytest.raises(post.BenchError, match="node_xa is not a number"):
        post.rails(node_lines().replace("node_xa = 1.2752", "node_xa = nan"), VDD, 1)
    with pytest.raises(post.BenchError, match="node_xa is not a number"):
        post.rails(node_lines().replace("node_xa = 1.2752", "node_xa = "), VDD, 1)
    with pytest.raises(post.BenchError, match="node_rl1_1 is no node"):
        post.rails(node_lines() + "\nnode_rl1_1 = 3.1", VDD, 1)
    with pytest.raises(post.BenchError, match="at 2 operating points, not node_outn 1 times"):
        post.rails(node_lines(2).replace("node_outn = 3.0401", "", 1), VDD, 2)
    with pytest.raises(post.BenchError, match="at 2 operating points, not node_outn 3 times"):
        post.rails(node_lines(2) + "\nnode_outn = 3.0", VDD, 2)


def test_dropped_start_fails():
    warning = "Warning : Nodeset on non-existent node - xdut.xa, ignored"
    with pytest.raises(post.BenchError, match="dropped a starting point"):
        post.rails(warning + "\n" + node_lines(), VDD, 1)


# Command line

def run_folder(tmp_path, monkeypatch, text, vdd="3.3"):
    (tmp_path / "run.log").write_text(text + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    if vdd is None:
        monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_VDD", vdd)


def test_main_reads_the_run_log(tmp_path, monkeypatch, capsys):
    law = "\n".join(node_lines() + "\n" + f"gain_split_{step} = {value:.9g}" for step, value in ideal().items())
    run_folder(tmp_path, monkeypatch, "noise\n" + law)
    assert post.main(["law"]) == 0
    out = capsys.readouterr().out
    assert "rails: 10 nodes at 11 operating points" in out
    figure = float(out.split("law_error_pct = ")[1].split()[0])
    assert figure == pytest.approx(0, abs=1e-9)


def test_main_checks_the_rails_of_every_bench(tmp_path, monkeypatch, capsys):
    run_folder(tmp_path, monkeypatch, node_lines())
    assert post.main(["rails"]) == 0
    gains = printed({0: 2.5, 5: 0.01})
    run_folder(tmp_path, monkeypatch, node_lines(2, outn=-0.5) + "\n" + gains)
    assert post.main(["feedthrough"]) == 1
    assert "Error: feedthrough post script: false operating point" in capsys.readouterr().out
    run_folder(tmp_path, monkeypatch, node_lines(1) + "\n" + gains)
    assert post.main(["feedthrough"]) == 1
    assert "at 2 operating points" in capsys.readouterr().out


def test_main_needs_the_supply(tmp_path, monkeypatch, capsys):
    for vdd, message in ((None, "SIGNOFF_VDD is not set"), ("3.3V", "not a positive number"), ("-3.3", "not a positive")):
        run_folder(tmp_path, monkeypatch, node_lines(), vdd)
        assert post.main(["rails"]) == 1
        assert message in capsys.readouterr().out


def test_main_fails_without_a_run_log(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    assert post.main(["feedthrough"]) == 1
    assert "Error" in capsys.readouterr().out
