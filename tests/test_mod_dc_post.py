import numpy as np
import pytest

import mod_dc_post
from measure import MeasureError, read_table

PERIOD = 200e-9
SUPPLY = 3.3
COLUMNS = ["energy", "v(vdda)", "v(clk)", "v(da)", "v(db)", "v(vcm)",
           "v(xdut.x1ap)", "v(xdut.x1an)", "v(xdut.x1bp)", "v(xdut.x1bn)",
           "v(xdut.x2ap)", "v(xdut.x2an)", "v(xdut.x2bp)", "v(xdut.x2bn)", "ibias_out"]


def clock(time):
    # rises at 1 us with 1 ns edges, high for the first half of each period
    phase = np.mod(time - 1e-6, PERIOD)
    wave = np.clip(phase / 1e-9, 0, 1) - np.clip((phase - 100e-9) / 1e-9, 0, 1)
    return np.where(time < 1e-6, 0.0, SUPPLY * wave)


def stream(time, bits, delay):
    # bit n is valid from delay after the start of clock n for one period
    index = np.floor((time - 1e-6 - delay) / PERIOD).astype(int)
    value = np.where((index >= 0) & (index < len(bits)), bits[np.clip(index, 0, len(bits) - 1)], 0)
    return SUPPLY * value


def synthetic(bits_a, bits_b, power=3e-3, settle=1.5e-6, bias_settle=1.2e-6, cm_offset=0.2):
    time = np.arange(0, 41.05e-6, 1e-9)
    table = {"time": time}
    table["energy"] = power * time + np.where(time < 5e-6, 1e-3 * time, 5e-9)
    table["v(vdda)"] = np.minimum(time / 1e-6, 1) * SUPPLY
    table["v(clk)"] = clock(time)
    table["v(da)"] = stream(time, bits_a, 3e-9)
    table["v(db)"] = stream(time, bits_b, 103e-9)
    table["v(vcm)"] = np.full_like(time, 1.5)
    cm = 1.5 + np.where(time < settle, cm_offset, 0.0)
    for name in COLUMNS[6:14]:
        table[name] = cm + (0.1 if name.endswith("p)") else -0.1)
    table["ibias_out"] = np.where(time < bias_settle, 5e-6, 50e-6)
    return table


def write(path, table):
    names = ["time"] + COLUMNS
    data = np.column_stack([table[name] for name in names])
    np.savetxt(path, data, header=" ".join(names), comments="", fmt="%.9e")


def pattern(ones_in_ten, count=201, seed=0):
    base = np.array([1] * ones_in_ten + [0] * (10 - ones_in_ten))
    return np.tile(base, count // 10 + 1)[:count]


def test_bits_follow_their_edges():
    rng = np.random.default_rng(1)
    bits_a = rng.integers(0, 2, 201)
    bits_b = rng.integers(0, 2, 201)
    a, b, rises, falls = mod_dc_post.path_bits(synthetic(bits_a, bits_b))
    # a swapped edge would read each stream one clock late
    assert np.array_equal(a, 2 * bits_a[:200] - 1)
    assert np.array_equal(b, 2 * bits_b[:200] - 1)
    assert rises[0] == pytest.approx(1.0005e-6, abs=1e-10)
    assert falls[0] == pytest.approx(1.1005e-6, abs=1e-10)


def test_error_of_a_known_mean():
    a, b, _, _ = mod_dc_post.path_bits(synthetic(pattern(7), pattern(7)))
    error, mean_a, mean_b = mod_dc_post.dc_error_pct(a, b)
    assert mean_a == pytest.approx(0.4) and mean_b == pytest.approx(0.4)
    assert error == pytest.approx(0.0, abs=1e-9)
    a, b, _, _ = mod_dc_post.path_bits(synthetic(pattern(6), pattern(7)))
    error, _, _ = mod_dc_post.dc_error_pct(a, b)
    # a at 0.2 and b at 0.4 average to 0.3, 10% FS from 0.4
    assert error == pytest.approx(10.0)


def test_dropped_clocks_are_not_counted():
    bits = pattern(7)
    bits[:20] = 0
    a, b, _, _ = mod_dc_post.path_bits(synthetic(bits, bits))
    assert mod_dc_post.dc_error_pct(a, b)[0] == pytest.approx(0.0, abs=1e-9)


def steady_power(watts=3.2e-3):
    table = synthetic(pattern(7), pattern(7), power=watts)
    _, _, rises, _ = mod_dc_post.path_bits(table)
    return table, rises


def test_power_over_the_kept_clocks():
    table, rises = steady_power()
    assert mod_dc_post.mean_power_mw(table, rises) == pytest.approx(3.2, rel=1e-6)


def test_power_only_over_the_first_ten_kept_clocks():
    # energy drawn after clock 30 may come from a looser tolerance and must not count
    table, rises = steady_power()
    time = mod_dc_post.column(table, "time")
    table["energy"][time > rises[30] + 2e-9] += 1e-9
    assert mod_dc_post.mean_power_mw(table, rises) == pytest.approx(3.2, rel=1e-6)


def test_steady_power_has_no_drift():
    table, rises = steady_power()
    assert mod_dc_post.power_drift_pct(table, rises) == pytest.approx(0.0, abs=1e-6)


def test_a_settling_supply_current_shows_as_drift():
    # 3% low at 5 us, settling with 2 us
    table = synthetic(pattern(7), pattern(7), power=3.2e-3)
    time = mod_dc_post.column(table, "time")
    shortfall = np.where(time > 5e-6, 0.03 * 3.2e-3 * 2e-6 * np.exp(-(time - 5e-6) / 2e-6), 0.03 * 3.2e-3 * 2e-6)
    table["energy"] = table["energy"] + shortfall
    _, _, rises, _ = mod_dc_post.path_bits(table)
    assert mod_dc_post.power_drift_pct(table, rises) > 0.5


def test_startup_from_common_mode_and_bias():
    table = synthetic(pattern(7), pattern(7), settle=2.45e-6, bias_settle=1.2e-6)
    _, _, rises, falls = mod_dc_post.path_bits(table)
    startup, _ = mod_dc_post.startup_us(table, rises, falls)
    # first settled sample is the end of the phase after 2.45 us, at 2.5 us
    assert startup == pytest.approx(1.5 - 0.001, abs=0.002)
    table = synthetic(pattern(7), pattern(7), settle=1.2e-6, bias_settle=3.05e-6)
    startup, _ = mod_dc_post.startup_us(table, rises, falls)
    assert startup == pytest.approx(2.1 - 0.001, abs=0.002)


def test_startup_never_reached():
    table = synthetic(pattern(7), pattern(7), settle=50e-6)
    _, _, rises, falls = mod_dc_post.path_bits(table)
    startup, unsettled = mod_dc_post.startup_us(table, rises, falls)
    assert startup is None and unsettled > 39e-6


def test_small_offset_is_inside_the_window():
    table = synthetic(pattern(7), pattern(7), settle=50e-6, bias_settle=0, cm_offset=0.04)
    _, _, rises, falls = mod_dc_post.path_bits(table)
    assert mod_dc_post.startup_us(table, rises, falls)[0] == pytest.approx(0.1 - 0.001, abs=0.002)


def test_main_reads_the_run_folder(tmp_path, monkeypatch, capsys):
    write(tmp_path / "mod_dc.txt", synthetic(pattern(7), pattern(6)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert mod_dc_post.main() == 0
    out = capsys.readouterr().out
    assert "error_pct_fs = 10.0000" in out
    assert "power_mw = 3.0000" in out


def test_main_fails_on_a_missing_or_cut_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert mod_dc_post.main() == 1
    write(tmp_path / "mod_dc.txt", synthetic(pattern(7), pattern(7)))
    lines = (tmp_path / "mod_dc.txt").read_text().splitlines()
    (tmp_path / "mod_dc.txt").write_text("\n".join(lines[:20000]) + "\n")
    assert mod_dc_post.main() == 1


def test_missing_column_fails(tmp_path):
    table = synthetic(pattern(7), pattern(7))
    del table["ibias_out"]
    with pytest.raises(MeasureError):
        mod_dc_post.startup_us(table, *mod_dc_post.path_bits(table)[2:])


def test_peak_states_over_the_kept_clocks():
    table = synthetic(pattern(7), pattern(7))
    time = table["time"]
    table["v(xdut.x2bp)"] = table["v(xdut.x2bp)"] + np.where((time > 20e-6) & (time < 20.1e-6), 0.3, 0.0)
    table["v(xdut.x1an)"] = table["v(xdut.x1an)"] + np.where(time < 4e-6, 2.0, 0.0)
    _, _, rises, _ = mod_dc_post.path_bits(table)
    x1_peak, x2_peak = mod_dc_post.peak_states(table, rises)
    assert x1_peak == pytest.approx(0.2)
    assert x2_peak == pytest.approx(0.5)


def test_output_delays_from_their_own_edges():
    rng = np.random.default_rng(2)
    bits_a, bits_b = rng.integers(0, 2, 201), rng.integers(0, 2, 201)
    table = synthetic(bits_a, bits_b)
    # steps between the 1 ns samples, 3 ns after the clock's crossing at half
    # its edge; a swapped edge would read about 100 ns
    table["v(da)"] = stream(table["time"], bits_a, 3.5e-9)
    table["v(db)"] = stream(table["time"], bits_b, 103.5e-9)
    _, _, rises, falls = mod_dc_post.path_bits(table)
    da = mod_dc_post.output_delays(table, rises, falls, "da", rises)
    db = mod_dc_post.output_delays(table, rises, falls, "db", falls)
    assert da == pytest.approx((3.0, 3.0), abs=0.05)
    assert db == pytest.approx((3.0, 3.0), abs=0.05)


@pytest.mark.parametrize("early, late", [(3.5e-9, 8.5e-9), (8.5e-9, 3.5e-9)])
def test_output_delays_pick_both_ends(early, late):
    rng = np.random.default_rng(3)
    bits = rng.integers(0, 2, 201)
    table = synthetic(bits, bits)
    time = table["time"]
    table["v(da)"] = np.where(time < 20e-6, stream(time, bits, early), stream(time, bits, late))
    _, _, rises, falls = mod_dc_post.path_bits(table)
    low, high = mod_dc_post.output_delays(table, rises, falls, "da", rises)
    assert low == pytest.approx(3.0, abs=0.05)
    assert high == pytest.approx(8.0, abs=0.05)


def test_output_delays_need_a_change():
    table = synthetic(np.ones(201, dtype=int), np.ones(201, dtype=int))
    _, _, rises, falls = mod_dc_post.path_bits(table)
    with pytest.raises(MeasureError):
        mod_dc_post.output_delays(table, rises, falls, "da", rises)
