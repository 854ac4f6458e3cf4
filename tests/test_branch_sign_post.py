import numpy as np
import pytest

import branch_sign_post
from branch_sign_post import BRANCHES, read_coefficients, wrong_branches
from measure import MeasureError


def write_row(path, values):
    names = [f"coef_{branch}" for branch in values]
    with open(path, "w") as handle:
        handle.write(" row " + " ".join(names) + "\n")
        handle.write(" 0.0 " + " ".join(f"{value:.8e}" for value in values.values()) + "\n")


def test_expected_values():
    assert BRANCHES["int1a_own_u"] == pytest.approx(0.25)
    assert BRANCHES["int1b_cross_u"] == pytest.approx(0.234375)
    assert BRANCHES["int1a_cross_v"] == pytest.approx(-0.234375)
    assert BRANCHES["int1b_own_x2"] == pytest.approx(-0.003)
    assert BRANCHES["int1a_cross_x2"] == pytest.approx(-0.0028125)
    assert BRANCHES["int2b_own_x1"] == pytest.approx(0.5)
    assert BRANCHES["int2a_cross_x1"] == pytest.approx(0.46875)
    assert BRANCHES["int2a_own_v"] == pytest.approx(-0.25)
    assert len(BRANCHES) == 20


def test_finite_gain_is_not_wrong():
    measured = {branch: 0.97 * value for branch, value in BRANCHES.items()}
    assert wrong_branches(measured) == []


def test_a_sign_is_caught_by_name():
    measured = dict(BRANCHES)
    measured["int1b_cross_v"] = -measured["int1b_cross_v"]
    assert wrong_branches(measured) == ["int1b_cross_v"]


def test_a_factor_of_two_is_caught():
    measured = dict(BRANCHES)
    measured["int2a_own_x1"] *= 2
    measured["int1a_cross_u"] *= 0.5
    assert sorted(wrong_branches(measured)) == ["int1a_cross_u", "int2a_own_x1"]


def test_a_missing_packet_is_wrong():
    measured = dict(BRANCHES)
    measured["int2b_cross_v"] = 0.0
    assert wrong_branches(measured) == ["int2b_cross_v"]


@pytest.mark.parametrize("scale, wrong", [(1.12, True), (0.88, True), (1.08, False), (0.92, False)])
def test_ten_percent_on_a_main_branch(scale, wrong):
    measured = dict(BRANCHES)
    measured["int1a_own_v"] *= scale
    assert (wrong_branches(measured) == ["int1a_own_v"]) == wrong


@pytest.mark.parametrize("scale, wrong", [(1.35, True), (0.65, True), (1.25, False), (0.75, False)])
def test_thirty_percent_on_the_resonator(scale, wrong):
    measured = dict(BRANCHES)
    measured["int1b_cross_x2"] *= scale
    assert (wrong_branches(measured) == ["int1b_cross_x2"]) == wrong


def test_read_back(tmp_path):
    values = {branch: value * (1 + 0.001 * i) for i, (branch, value) in enumerate(BRANCHES.items())}
    write_row(tmp_path / "branch_sign.txt", values)
    measured = read_coefficients(tmp_path / "branch_sign.txt")
    assert measured == pytest.approx(values, rel=1e-6)


def test_a_missing_branch_fails(tmp_path):
    values = dict(BRANCHES)
    del values["int2b_own_v"]
    write_row(tmp_path / "branch_sign.txt", values)
    with pytest.raises(MeasureError):
        read_coefficients(tmp_path / "branch_sign.txt")


def test_main_prints_the_count_and_the_names(tmp_path, monkeypatch, capsys):
    values = dict(BRANCHES)
    values["int1a_own_x2"] = -values["int1a_own_x2"]
    write_row(tmp_path / "branch_sign.txt", values)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    branch_sign_post.main()
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == "wrong_branches = 1"
    assert any("int1a_own_x2" in line and " = " not in line for line in lines[:-1])


@pytest.mark.parametrize("content", [None, "", " row coef_int1a_own_u\n 0.0 abc\n"])
def test_main_fails_on_a_missing_or_garbled_file(tmp_path, monkeypatch, content):
    if content is not None:
        (tmp_path / "branch_sign.txt").write_text(content)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        branch_sign_post.main()
    assert stop.value.code not in (0, None)
