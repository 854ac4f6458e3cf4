import numpy as np
import pytest

import cmfb_ac_post
import ota_ac_post
from measure import MeasureError, double_injection, phase_margin, require_negative_feedback

FREQ = np.logspace(1, 10, 721)
CONFIGURATIONS = ["int1_integrate", "int1_hold", "int2_integrate", "int2_hold"]


def two_pole_loop(freq, dc_gain, pole1, pole2):
    s = 2j * np.pi * freq
    return dc_gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))


def exact_margin(loop):
    # reference figure on a dense grid, independent of the interpolation in phase_margin
    k = np.argmin(np.abs(np.abs(loop) - 1))
    return 180 + np.degrees(np.angle(loop[k]))


def injections(loop, side_a, side_b):
    # A break between a network side_a, which carries the loop's transfer
    # admittance, and an input side_b: i_a = side_a v_a + g v_b, i_b = side_b v_b,
    # so that the return ratio is g / (side_a + side_b).
    g = loop * (side_a + side_b)
    total = side_a + side_b + g
    # unit voltage in series, v_b - v_a = 1
    vb = side_a / total
    va = vb - 1
    # unit current into the junction
    node = 1 / total
    return va, vb, (side_a + g) * node, side_b * node


def capacitive_sides(freq, side_a=0.4e-12, side_b=0.3e-12):
    s = 2j * np.pi * freq
    return s * side_a, s * side_b


def write_complex(path, columns):
    names = ["frequency"]
    data = [FREQ]
    for name, values in columns.items():
        values = np.asarray(values, dtype=complex)
        names += [name, name]
        data += [values.real, values.imag]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in np.column_stack(data):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def write_break(folder, prefix, name, loop, gain=None):
    side_a, side_b = capacitive_sides(FREQ)
    va, vb, ia, ib = injections(loop, side_a, side_b)
    voltage = {"va": va, "vb": vb}
    if gain is not None:
        voltage["vo"] = gain * vb
    write_complex(folder / f"{prefix}_{name}_v.txt", voltage)
    write_complex(folder / f"{prefix}_{name}_i.txt", {"ia": ia, "ib": ib})


def printed(capsys):
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def test_double_injection_recovers_the_return_ratio():
    loop = two_pole_loop(FREQ, 3000, 3e3, 20e6)
    side_a, side_b = capacitive_sides(FREQ)
    found = double_injection(*injections(loop, side_a, side_b))
    assert np.allclose(found, loop, rtol=1e-9)
    margin, _ = phase_margin(FREQ, found)
    assert margin == pytest.approx(exact_margin(loop), abs=0.3)


def test_voltage_injection_alone_is_wrong_here():
    # with comparable impedances on both sides the voltage ratio alone reads
    # several degrees high, which the combined figure must not
    loop = two_pole_loop(FREQ, 3000, 3e3, 20e6)
    side_a, side_b = capacitive_sides(FREQ)
    va, vb, _, _ = injections(loop, side_a, side_b)
    alone, _ = phase_margin(FREQ, -va / vb)
    assert alone - exact_margin(loop) > 5


def test_margin_sees_a_doubled_loop():
    loop = two_pole_loop(FREQ, 3000, 3e3, 20e6)
    side_a, side_b = capacitive_sides(FREQ)
    single, _ = phase_margin(FREQ, double_injection(*injections(loop, side_a, side_b)))
    double, _ = phase_margin(FREQ, double_injection(*injections(2 * loop, side_a, side_b)))
    assert single - double > 5


def test_positive_feedback_is_refused():
    loop = two_pole_loop(FREQ, 3000, 3e3, 20e6)
    require_negative_feedback(loop)
    with pytest.raises(MeasureError):
        require_negative_feedback(-loop)


def test_double_injection_refuses_a_dead_probe():
    zeros = np.zeros(3, dtype=complex)
    ones = np.ones(3, dtype=complex)
    with pytest.raises(MeasureError):
        double_injection(ones, zeros, ones, ones)


def ota_folder(tmp_path, second_pole, dc_gain):
    # one configuration per entry, each with its own second pole and ota gain
    for name, pole, gain in zip(CONFIGURATIONS, second_pole, dc_gain):
        ota = two_pole_loop(FREQ, gain, 5e3, 1e12)
        write_break(tmp_path, "ota", name, two_pole_loop(FREQ, 1e4, 1e3, pole), gain=ota)
    return tmp_path


@pytest.mark.parametrize("order", [1, -1])
def test_ota_post_picks_the_lowest_figures(tmp_path, monkeypatch, capsys, order):
    poles = [30e6, 60e6, 15e6, 120e6][::order]
    gains = [3000, 2000, 1000, 4000][::order]
    ota_folder(tmp_path, poles, gains)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ota_ac_post.main() == 0
    figures = printed(capsys)

    weakest = CONFIGURATIONS[poles.index(15e6)]
    expected = exact_margin(two_pole_loop(FREQ, 1e4, 1e3, 15e6))
    assert figures["pm_deg"] == pytest.approx(expected, abs=0.3)
    assert figures["pm_deg"] == figures[f"pm_{weakest}_deg"]
    assert figures["gain_db"] == pytest.approx(60.0, abs=0.01)
    assert figures[f"gain_{CONFIGURATIONS[gains.index(4000)]}_db"] == pytest.approx(72.04, abs=0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_cmfb_post_picks_the_lowest_margin(tmp_path, monkeypatch, capsys, order):
    poles = [15e6, 30e6, 60e6, 120e6][::order]
    for name, pole in zip(CONFIGURATIONS, poles):
        write_break(tmp_path, "cmfb", name, two_pole_loop(FREQ, 1e4, 1e3, pole))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert cmfb_ac_post.main() == 0
    figures = printed(capsys)
    expected = exact_margin(two_pole_loop(FREQ, 1e4, 1e3, 15e6))
    assert figures["pm_deg"] == pytest.approx(expected, abs=0.3)
    assert figures["pm_deg"] == min(figures[f"pm_{name}_deg"] for name in CONFIGURATIONS)


@pytest.mark.parametrize("post, prefix", [(ota_ac_post, "ota"), (cmfb_ac_post, "cmfb")])
def test_missing_file_fails(tmp_path, monkeypatch, capsys, post, prefix):
    for name in CONFIGURATIONS:
        loop = two_pole_loop(FREQ, 1000, 5e3, 300e6)
        write_break(tmp_path, prefix, name, loop, gain=2 * loop)
    (tmp_path / f"{prefix}_int2_hold_i.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main() != 0
    captured = capsys.readouterr()
    assert "int2_hold_i.txt" in captured.err
    assert " = " not in captured.out


@pytest.mark.parametrize("post, prefix", [(ota_ac_post, "ota"), (cmfb_ac_post, "cmfb")])
@pytest.mark.parametrize("damage", ["truncate", "nan", "column"])
def test_garbled_file_fails(tmp_path, monkeypatch, capsys, post, prefix, damage):
    for name in CONFIGURATIONS:
        loop = two_pole_loop(FREQ, 1000, 5e3, 300e6)
        write_break(tmp_path, prefix, name, loop, gain=2 * loop)
    path = tmp_path / f"{prefix}_int1_hold_v.txt"
    lines = path.read_text().splitlines()
    if damage == "truncate":
        lines[5] = lines[5][: len(lines[5]) // 2]
    elif damage == "nan":
        lines[5] = lines[5].replace(lines[5].split()[1], "nan", 1)
    else:
        lines[0] = lines[0].replace("vb vb", "vx vx")
    path.write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main() != 0
    assert f"{prefix}_ac_post" in capsys.readouterr().err


def test_frequency_grids_must_agree(tmp_path, monkeypatch):
    for name in CONFIGURATIONS:
        write_break(tmp_path, "cmfb", name, two_pole_loop(FREQ, 1000, 5e3, 300e6))
    path = tmp_path / "cmfb_int1_integrate_i.txt"
    lines = path.read_text().splitlines()
    first = lines[1].split()
    first[0] = f"{float(first[0]) * 1.01:.12e}"
    lines[1] = " ".join(first)
    path.write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert cmfb_ac_post.main() != 0


def test_inverting_ota_is_refused(tmp_path, monkeypatch):
    ota_folder(tmp_path, [60e6] * 4, [1000] * 4)
    loop = two_pole_loop(FREQ, 1e4, 1e3, 60e6)
    write_break(tmp_path, "ota", "int2_hold", loop, gain=-2 * loop)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ota_ac_post.main() != 0
