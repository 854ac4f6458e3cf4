import numpy as np
import pytest

import int1_step_post
from measure import MeasureError

SUPPLY = 3.3


def pulse(time, rise, fall):
    # 1 ns edges from 0 to the supply, rising at rise and falling at fall (50% points)
    up = np.clip((time - rise) / 1e-9 + 0.5, 0, 1)
    down = np.clip((time - fall) / 1e-9 + 0.5, 0, 1)
    return SUPPLY * (up - down)


def synthetic(tau=8e-9, change=0.725, earlier_tau=16e-9):
    # two integrating phases: one before the input step with a slow change, and the
    # one after it, which the measurement must take
    time = np.arange(0, 420e-9, 0.1e-9)
    step = np.where(time > 250e-9, 0.25, 0.0)
    phase = pulse(time, 104.5e-9, 200.5e-9) + pulse(time, 304.5e-9, 400.5e-9)
    early = pulse(time, 104.5e-9, 199.5e-9) + pulse(time, 304.5e-9, 399.5e-9)
    x1 = np.zeros_like(time)
    first = (time > 104.5e-9) & (time <= 304.5e-9)
    x1[first] = 0.3 * (1 - np.exp(-(time[first] - 104.5e-9) / earlier_tau))
    second = time > 304.5e-9
    x1[second] = x1[first][-1] + change * (1 - np.exp(-(time[second] - 304.5e-9) / tau))
    return {
        "time": time,
        "v(inp_src)": 1.5 + step,
        "v(inn_src)": 1.5 - step,
        "v(p2)": phase,
        "v(p2e)": early,
        "v(x1ap)": 1.5 + x1 / 2,
        "v(x1an)": 1.5 - x1 / 2,
    }


def write(path, table):
    names = list(table)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*table.values()):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_settling_of_a_known_exponential():
    settle, change = int1_step_post.settling(synthetic())
    assert settle == pytest.approx(8e-9 * np.log(1000), rel=0.02)
    assert change == pytest.approx(0.725, rel=0.01)


def test_a_slower_integrator_settles_later():
    fast, _ = int1_step_post.settling(synthetic(tau=4e-9))
    slow, _ = int1_step_post.settling(synthetic(tau=8e-9))
    assert slow == pytest.approx(2 * fast, rel=0.05)


def test_a_negative_step_settles_alike():
    settle, change = int1_step_post.settling(synthetic(change=-0.725))
    assert settle == pytest.approx(8e-9 * np.log(1000), rel=0.02)
    assert change < 0


def test_no_input_step_fails():
    table = synthetic()
    table["v(inp_src)"] = np.full_like(table["time"], 1.5)
    table["v(inn_src)"] = np.full_like(table["time"], 1.5)
    with pytest.raises(MeasureError):
        int1_step_post.settling(table)


def test_main_reads_the_run_folder(tmp_path, monkeypatch, capsys):
    write(tmp_path / "int1_step.txt", synthetic())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    int1_step_post.main()
    figure = [line for line in capsys.readouterr().out.splitlines() if line.startswith("settle_ns = ")]
    assert len(figure) == 1
    assert float(figure[0].split("=")[1]) == pytest.approx(8 * np.log(1000), rel=0.02)


@pytest.mark.parametrize("content", [None, "", "time v(p2)\n1 2\n", "time v(x1ap)\n0 nan\n1 1\n"])
def test_main_fails_on_a_missing_or_garbled_file(tmp_path, monkeypatch, content):
    if content is not None:
        (tmp_path / "int1_step.txt").write_text(content)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        int1_step_post.main()
    assert stop.value.code not in (0, None)


def test_the_kick_of_the_opening_switch_is_left_out():
    # a 1 mV pedestal that starts 0.4 ns before the early phase falls through its middle
    table = synthetic()
    kick = (table["time"] > 399.1e-9) & (table["time"] < 400e-9)
    table["v(x1ap)"] = table["v(x1ap)"] - np.where(kick, 0.0011, 0.0) / 2
    table["v(x1an)"] = table["v(x1an)"] + np.where(kick, 0.0011, 0.0) / 2
    settle, _ = int1_step_post.settling(table)
    assert settle == pytest.approx(8e-9 * np.log(1000), rel=0.02)
