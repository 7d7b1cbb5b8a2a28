"""Testbench post scripts"""

import pytest

from hagstone import post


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


def test_main_reads_the_run_log(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text("noise\n" + printed(ideal()) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["law"]) == 0
    figure = float(capsys.readouterr().out.split("law_error_pct = ")[1].split()[0])
    assert figure == pytest.approx(0, abs=1e-9)


def test_main_fails_without_a_run_log(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["feedthrough"]) == 1
    assert "Error" in capsys.readouterr().out
