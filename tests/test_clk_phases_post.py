import numpy as np
import pytest

from edge_waveforms import edge, pwl, run_post, write_table

VDD = 3.3
PERIOD = 100e-9
FIRST = 10.5e-9
CLOCKS = 5

# (rise, fall) of each output in ns after the rising clk ("r") or the falling clk ("f")
TIMING = {
    "p1": (("r", 7.0), ("f", 2.1)),
    "p1b": (("f", 2.2), ("r", 7.1)),
    "p1e": (("r", 7.3), ("f", 1.05)),
    "p1eb": (("f", 0.93), ("r", 7.18)),
    "p2": (("f", 6.6), ("r", 2.0)),
    "p2b": (("r", 2.08), ("f", 6.68)),
    "p2e": (("f", 6.8), ("r", 1.0)),
    "p2eb": (("r", 1.15), ("f", 6.95)),
    "sa": (("r", 2.4), ("f", 0.5)),
    "sb": (("f", 2.6), ("r", 0.5)),
}


def clock_run(folder, timing, slow=("p2b", "rise"), current=None):
    time = np.arange(0, FIRST + CLOCKS * PERIOD + 20e-9, 0.02e-9)
    columns = {"time": time}
    clock = []
    for k in range(CLOCKS + 1):
        rise = FIRST + k * PERIOD
        clock += edge(rise, 0, VDD, True, 1e-9) + edge(rise + PERIOD / 2, 0, VDD, False, 1e-9)
    columns["v(clk)"] = pwl(time, clock, 0)

    for name, ((rise_ref, rise_at), (fall_ref, fall_at)) in timing.items():
        points = []
        for k in range(CLOCKS + 1):
            base = {"r": FIRST + k * PERIOD, "f": FIRST + k * PERIOD + PERIOD / 2}
            for direction, ref, at in (("rise", rise_ref, rise_at), ("fall", fall_ref, fall_at)):
                # 10-90 edges of 0.5 ns, one of 0.7 ns
                length = (0.7 if (name, direction) == slow else 0.5) / 0.8 * 1e-9
                points += edge(base[ref] + at * 1e-9, 0, VDD, direction == "rise", length)
        high_first = timing[name][1][0] == "r" and timing[name][0][0] == "f"
        columns[f"v({name})"] = pwl(time, points, VDD if high_first else 0)

    if current is None:
        # 100 uA, and 40 uA more in the first half of every clock
        phase = np.mod(time - FIRST, PERIOD)
        current = np.where(phase < PERIOD / 2, -140e-6, -100e-6)
    columns["i(vdd)"] = current
    write_table(folder / "clk_phases.txt", columns)


def test_known_clock(tmp_path):
    clock_run(tmp_path, TIMING)
    code, figures, _ = run_post("clk_phases_post.py", tmp_path)
    assert code == 0
    assert figures["gap_ns"] == pytest.approx(4.5, abs=0.01)
    assert figures["skew_ns"] == pytest.approx(0.05, abs=0.005)
    assert figures["lead_ns"] == pytest.approx(1.0, abs=0.01)
    assert figures["rise_lag_ns"] == pytest.approx(0.2, abs=0.01)
    assert figures["complement_ns"] == pytest.approx(0.15, abs=0.01)
    assert figures["strobe_margin_ns"] == pytest.approx(0.4, abs=0.01)
    assert figures["edge_ns"] == pytest.approx(0.7, abs=0.02)
    assert figures["supply_ua"] == pytest.approx(120, rel=0.005)


def test_other_gap_and_negative_skew(tmp_path):
    timing = dict(TIMING)
    timing["p1"] = (("r", 6.4), ("f", 2.1))
    timing["p1b"] = (("f", 2.2), ("r", 6.5))
    timing["p1e"] = (("r", 6.7), ("f", 0.93))
    timing["p1eb"] = (("f", 0.81), ("r", 6.58))
    timing["p2"] = (("f", 7.1), ("r", 2.0))
    timing["p2b"] = (("r", 2.08), ("f", 7.18))
    timing["p2e"] = (("f", 7.3), ("r", 1.0))
    timing["p2eb"] = (("r", 1.15), ("f", 7.45))
    clock_run(tmp_path, timing, slow=("p1e", "fall"))
    code, figures, _ = run_post("clk_phases_post.py", tmp_path)
    assert code == 0
    assert figures["gap_ns"] == pytest.approx(4.4, abs=0.01)
    assert figures["skew_ns"] == pytest.approx(0.07, abs=0.005)
    assert figures["edge_ns"] == pytest.approx(0.7, abs=0.02)


def test_missing_edge_fails(tmp_path):
    clock_run(tmp_path, TIMING)
    path = tmp_path / "clk_phases.txt"
    lines = path.read_text().splitlines()
    names = lines[0].split()
    column = names.index("v(p2e)")
    rows = []
    for line in lines[1:]:
        values = line.split()
        values[column] = "0"
        rows.append(" ".join(values))
    path.write_text("\n".join([lines[0]] + rows) + "\n")
    code, figures, message = run_post("clk_phases_post.py", tmp_path)
    assert code != 0 and not figures
    assert "p2e" in message


def test_missing_file_fails(tmp_path):
    code, figures, message = run_post("clk_phases_post.py", tmp_path)
    assert code != 0 and not figures
    assert "clk_phases.txt" in message


@pytest.mark.parametrize("text", [
    "time v(clk)\n0 0\n1e-9\n",
    "time v(clk)\n0 0\n1e-9 inf\n",
    "time v(clk)\n0 0\n1e-9 x\n",
])
def test_garbled_file_fails(tmp_path, text):
    (tmp_path / "clk_phases.txt").write_text(text)
    code, figures, message = run_post("clk_phases_post.py", tmp_path)
    assert code != 0 and not figures
    assert message.startswith("clk_phases_post:")
