import numpy as np
import pytest

from measure import MeasureError, phase_margin, read_table, settle_time, worst


def write(path, header, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(header) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def two_pole_loop(freq, dc_gain, pole1, pole2):
    s = 2j * np.pi * freq
    return dc_gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))


def test_complex_columns_are_joined(tmp_path):
    path = tmp_path / "ac.txt"
    write(path, ["frequency", "v(a)", "v(a)", "v(b)"], [[1.0, 2.0, -3.0, 4.0], [10.0, 5.0, 6.0, 7.0]])
    table = read_table(path)
    assert table["v(a)"][0] == 2 - 3j
    assert table["v(b)"][1] == 7.0


@pytest.mark.parametrize("content", ["", "frequency v(a)\n1.0 oops\n", "frequency v(a)\n1 2 3\n", "frequency v(a)\n1 nan\n"])
def test_garbled_tables_fail(tmp_path, content):
    path = tmp_path / "bad.txt"
    path.write_text(content)
    with pytest.raises(MeasureError):
        read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_table(tmp_path / "none.txt")


def test_phase_margin_of_a_known_two_pole_loop():
    # 1e4 dc gain, poles at 1 kHz and 10 MHz: crossover near 9.1 MHz, margin 180 - 90 - 42.3
    freq = np.logspace(1, 9, 801)
    loop = two_pole_loop(freq, 1e4, 1e3, 1e7)
    margin, cross = phase_margin(freq, loop)
    unity = freq[np.argmin(np.abs(np.abs(loop) - 1))]
    expected = 180 - np.degrees(np.arctan(unity / 1e3) + np.arctan(unity / 1e7))
    assert margin == pytest.approx(expected, abs=0.3)
    assert cross == pytest.approx(unity, rel=0.02)


def test_phase_margin_sees_half_the_second_pole():
    freq = np.logspace(1, 9, 801)
    wide, _ = phase_margin(freq, two_pole_loop(freq, 1e4, 1e3, 1e7))
    narrow, _ = phase_margin(freq, two_pole_loop(freq, 1e4, 1e3, 5e6))
    assert wide - narrow > 8


def test_phase_margin_rejects_a_loop_below_one():
    freq = np.logspace(1, 9, 81)
    with pytest.raises(MeasureError):
        phase_margin(freq, 0.5 * np.ones_like(freq))


def test_settle_time_of_an_exponential():
    time = np.linspace(0, 100e-9, 10001)
    tau = 5e-9
    signal = 1 - np.exp(-time / tau)
    # within 0.1% of the change after ln(1000) time constants
    assert settle_time(time, signal, 0, 100e-9, 1e-3) == pytest.approx(tau * np.log(1000), rel=0.01)
    assert settle_time(time, -signal, 0, 100e-9, 1e-3) == pytest.approx(tau * np.log(1000), rel=0.01)


def test_settle_time_is_late_for_a_slower_step():
    time = np.linspace(0, 100e-9, 10001)
    fast = settle_time(time, 1 - np.exp(-time / 5e-9), 0, 100e-9, 1e-3)
    slow = settle_time(time, 1 - np.exp(-time / 10e-9), 0, 100e-9, 1e-3)
    assert slow == pytest.approx(2 * fast, rel=0.02)


@pytest.mark.parametrize("values", [[3.0, 1.0], [1.0, 3.0]])
def test_worst_in_both_orders(values):
    assert worst(values) == 1.0
    assert worst(values, lowest=False) == 3.0


def test_worst_refuses_nothing_and_nan():
    with pytest.raises(MeasureError):
        worst([])
    with pytest.raises(MeasureError):
        worst([1.0, float("nan")])
