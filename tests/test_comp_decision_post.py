import numpy as np
import pytest

from edge_waveforms import edge, pwl, run_post, write_table

VDD = 3.3
PERIOD = 20e-9
START = 5e-9
INPUTS = (-0.5, 1e-3, -1e-3, 1e-5, -1e-5, 0.5, -0.5)


def comparator_run(folder, delays, wrong_sign=False):
    # delays[k] = (q crossing, qb crossing) after the strobe's 50% point, in ns
    time = np.arange(0, START + len(INPUTS) * PERIOD + 10e-9, 0.01e-9)
    strobe, q, qb, inp, inn, current = [], [], [], [], [], []
    level = -1
    for k, differential in enumerate(INPUTS):
        begin = START + k * PERIOD
        middle = begin + 0.5e-9
        strobe += [(begin, 0), (begin + 1e-9, VDD), (begin + 10e-9, VDD), (begin + 11e-9, 0)]

        # input settles before the strobe, kicked during the 1 mV strobes
        change = begin - 8e-9
        for node, side in ((inp, 1), (inn, -1)):
            value = 1.5 + side * differential / 2
            node += [(change, node[-1][1] if node else value), (change + 0.1e-9, value)]
            if abs(differential) == 1e-3:
                dip = 8e-3 if side == 1 else 6e-3
                node += [(middle, value), (middle + 0.3e-9, value - dip), (middle + 3e-9, value)]

        current += [(middle + 1e-9, -3e-6), (middle + 1.01e-9, -23e-6),
                    (middle + 2.99e-9, -23e-6), (middle + 3e-9, -3e-6)]

        if k == 0:
            continue
        sign = np.sign(differential)
        if wrong_sign and differential == 1e-3:
            sign = -sign
        if sign == level:
            continue
        to_q, to_qb = delays[k]
        q += edge(middle + to_q * 1e-9, 0, VDD, sign > 0, 0.2e-9)
        qb += edge(middle + to_qb * 1e-9, 0, VDD, sign < 0, 0.2e-9)
        level = sign

    write_table(folder / "comp_decision.txt", {
        "time": time,
        "v(clk)": pwl(time, strobe, 0),
        "v(q)": pwl(time, q, 0),
        "v(qb)": pwl(time, qb, VDD),
        "v(inp)": pwl(time, inp, 1.25),
        "v(inn)": pwl(time, inn, 1.75),
        "i(vdd)": pwl(time, current, -3e-6),
    })


DELAYS = {1: (1.2, 1.5), 2: (2.0, 1.0), 3: (1.7, 1.6), 4: (1.5, 1.8), 5: (0.8, 0.7), 6: (0.6, 0.9)}


def test_decision_times_and_figures(tmp_path):
    comparator_run(tmp_path, DELAYS)
    code, figures, _ = run_post("comp_decision_post.py", tmp_path)
    assert code == 0
    assert figures["sign_pos"] == 1 and figures["sign_neg"] == -1
    # each decision is the later of the q and qb crossings
    assert figures["decision_pos_ns"] == pytest.approx(1.5, abs=0.01)
    assert figures["decision_neg_ns"] == pytest.approx(2.0, abs=0.01)
    assert figures["decision_ns"] == pytest.approx(2.0, abs=0.01)
    assert figures["decision_10uv_pos_ns"] == pytest.approx(1.7, abs=0.01)
    assert figures["decision_10uv_neg_ns"] == pytest.approx(1.8, abs=0.01)
    assert figures["decision_500mv_pos_ns"] == pytest.approx(0.8, abs=0.01)
    assert figures["decision_500mv_neg_ns"] == pytest.approx(0.9, abs=0.01)
    assert figures["kick_diff_mv"] == pytest.approx(2.0, abs=0.05)
    assert figures["kick_cm_mv"] == pytest.approx(7.0, abs=0.05)
    assert figures["supply_ua"] == pytest.approx(5.0, rel=0.01)


def test_worst_sign_in_the_other_order(tmp_path):
    delays = dict(DELAYS)
    delays[1], delays[2] = (2.2, 1.9), (1.1, 0.9)
    comparator_run(tmp_path, delays)
    code, figures, _ = run_post("comp_decision_post.py", tmp_path)
    assert code == 0
    assert figures["decision_pos_ns"] == pytest.approx(2.2, abs=0.01)
    assert figures["decision_neg_ns"] == pytest.approx(1.1, abs=0.01)
    assert figures["decision_ns"] == pytest.approx(2.2, abs=0.01)


def test_wrong_sign_fails(tmp_path):
    comparator_run(tmp_path, DELAYS, wrong_sign=True)
    code, figures, message = run_post("comp_decision_post.py", tmp_path)
    assert code != 0
    assert figures["sign_pos"] == -1
    assert "decision_ns" not in figures
    assert "wrong" in message


def test_missing_file_fails(tmp_path):
    code, figures, message = run_post("comp_decision_post.py", tmp_path)
    assert code != 0 and not figures
    assert "comp_decision.txt" in message


@pytest.mark.parametrize("text", [
    "time v(clk) v(q)\n0 0 0\n1e-9 3.3\n",
    "time v(clk) v(q)\n0 0 0\n1e-9 3.3 nan\n",
    "time v(clk) v(q)\n0 0 0\n1e-9 3.3 high\n",
    "",
])
def test_garbled_file_fails(tmp_path, text):
    (tmp_path / "comp_decision.txt").write_text(text)
    code, figures, message = run_post("comp_decision_post.py", tmp_path)
    assert code != 0 and not figures
    assert message.startswith("comp_decision_post:")


def test_missing_column_fails(tmp_path):
    comparator_run(tmp_path, DELAYS)
    path = tmp_path / "comp_decision.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(line.rsplit(" ", 1)[0] for line in lines) + "\n")
    code, figures, message = run_post("comp_decision_post.py", tmp_path)
    assert code != 0 and not figures
    assert "i(vdd)" in message
