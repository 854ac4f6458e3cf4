import numpy as np
import pytest

import int1_step_post
from measure import MeasureError

SUPPLY = 3.3
HELD_FROM = 304.5e-9


def pulse(time, rise, fall):
    # 1 ns edges from 0 to the supply, rising at rise and falling at fall (50% points)
    up = np.clip((time - rise) / 1e-9 + 0.5, 0, 1)
    down = np.clip((time - fall) / 1e-9 + 0.5, 0, 1)
    return SUPPLY * (up - down)


def synthetic(tau=8e-9, change=0.725, earlier_tau=16e-9, held_until=1.4e-6, stop=1.32e-6):
    # an integrating phase before the input step with a slow change, then the
    # one after it, held to held_until, which the measurement must take
    time = np.arange(0, stop, 0.1e-9)
    step = np.where(time > 250e-9, 0.25, 0.0)
    phase = pulse(time, 104.5e-9, 200.5e-9) + pulse(time, HELD_FROM, held_until + 1e-9)
    early = pulse(time, 104.5e-9, 199.5e-9) + pulse(time, HELD_FROM, held_until)
    x1 = np.zeros_like(time)
    first = (time > 104.5e-9) & (time <= HELD_FROM)
    x1[first] = 0.3 * (1 - np.exp(-(time[first] - 104.5e-9) / earlier_tau))
    second = time > HELD_FROM
    x1[second] = x1[first][-1] + change * (1 - np.exp(-(time[second] - HELD_FROM) / tau))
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
    settle, change, _ = int1_step_post.settling(synthetic())
    assert settle == pytest.approx(8e-9 * np.log(1000), rel=0.01)
    assert change == pytest.approx(0.725, rel=0.001)


def test_a_decay_still_short_at_the_end_of_the_phase_reads_its_true_time():
    # 12.45 ns is still 0.07% short after 90 ns, so the value at the end of a
    # 90 ns window would give 79 ns instead of 86 ns
    tau = 12.45e-9
    assert np.exp(-90e-9 / tau) > 0.5e-3
    settle, _, _ = int1_step_post.settling(synthetic(tau=tau))
    assert settle == pytest.approx(tau * np.log(1000), rel=0.005)


def test_a_slower_integrator_settles_later():
    fast, _, _ = int1_step_post.settling(synthetic(tau=4e-9))
    slow, _, _ = int1_step_post.settling(synthetic(tau=8e-9))
    assert slow == pytest.approx(2 * fast, rel=0.02)


def test_a_negative_step_settles_alike():
    settle, change, _ = int1_step_post.settling(synthetic(change=-0.725))
    assert settle == pytest.approx(8e-9 * np.log(1000), rel=0.01)
    assert change == pytest.approx(-0.725, rel=0.001)


def test_a_hold_that_has_not_settled_fails():
    with pytest.raises(MeasureError, match="not settled"):
        int1_step_post.settling(synthetic(tau=150e-9))


def test_a_phase_that_is_not_held_fails():
    with pytest.raises(MeasureError, match="held"):
        int1_step_post.settling(synthetic(held_until=400.5e-9))


def test_no_input_step_fails():
    table = synthetic()
    table["v(inp_src)"] = np.full_like(table["time"], 1.5)
    table["v(inn_src)"] = np.full_like(table["time"], 1.5)
    with pytest.raises(MeasureError):
        int1_step_post.settling(table)


def test_the_kick_of_the_opening_switch_is_left_out():
    # the hold ends inside the run, with a 1.1 mV pedestal that starts 0.4 ns
    # before the early phase falls through its middle
    table = synthetic(held_until=1.3e-6)
    kick = table["time"] > 1.2996e-6
    table["v(x1ap)"] = table["v(x1ap)"] - np.where(kick, 0.0011, 0.0) / 2
    table["v(x1an)"] = table["v(x1an)"] + np.where(kick, 0.0011, 0.0) / 2
    settle, _, _ = int1_step_post.settling(table)
    assert settle == pytest.approx(8e-9 * np.log(1000), rel=0.01)


def test_main_reads_the_run_folder(tmp_path, monkeypatch, capsys):
    write(tmp_path / "int1_step.txt", synthetic(tau=12.45e-9))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    int1_step_post.main()
    figure = [line for line in capsys.readouterr().out.splitlines() if line.startswith("settle_ns = ")]
    assert len(figure) == 1
    assert float(figure[0].split("=")[1]) == pytest.approx(12.45 * np.log(1000), rel=0.005)


@pytest.mark.parametrize("content", [None, "", "time v(p2)\n1 2\n", "time v(x1ap)\n0 nan\n1 1\n"])
def test_main_fails_on_a_missing_or_garbled_file(tmp_path, monkeypatch, content):
    if content is not None:
        (tmp_path / "int1_step.txt").write_text(content)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        int1_step_post.main()
    assert stop.value.code not in (0, None)
