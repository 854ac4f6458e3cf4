import numpy as np
import pytest

from model import mod_dc, solver_study
from model.decks import MeasureError, SimulationError
from model.loop import State

DECK = """mod_dc: title
.option method=gear reltol=1e-4 trtol=20 klu
.tran 2n 41.05u
.control
run
  if pause = 7
    option reltol=1e-3 chgtol=1e-13
    echo mod_dc: from here on reltol=1e-3 chgtol=1e-13 at $&next s
  end
resume
.endc
"""


def test_options_replace_or_add_settings():
    text = mod_dc.with_options(DECK, "reltol=1e-3 chgtol=1e-13")
    assert ".option method=gear trtol=20 klu reltol=1e-3 chgtol=1e-13" in text
    assert "reltol=1e-4" not in text
    assert mod_dc.with_options(DECK, "") == DECK


@pytest.mark.parametrize("options", ["reltol", "reltol=1e-3 chgtol"])
def test_option_without_a_value_fails(options):
    with pytest.raises(SimulationError):
        mod_dc.with_options(DECK, options)


def test_options_need_one_option_line():
    with pytest.raises(SimulationError):
        mod_dc.with_options(DECK + ".options gmin=1e-15\n", "reltol=1e-3")


def test_stop_and_step_cap_change_the_transient():
    assert "\n.tran 2n 5.05u\n" in mod_dc.with_tran(DECK, 5.05)
    assert "\n.tran 2n 41.05u 0 10n\n" in mod_dc.with_tran(DECK, max_step_ns=10)
    assert "\n.tran 2n 5.05u 0 10n\n" in mod_dc.with_tran(DECK, 5.05, 10)
    assert mod_dc.with_tran(DECK) == DECK
    with pytest.raises(SimulationError):
        mod_dc.with_tran(DECK.replace(".tran", ".op"), 5.05)


def test_loose_settings_replace_the_control_option():
    text = mod_dc.with_loose(DECK, "reltol=2e-3")
    assert "\n    option reltol=2e-3\n    echo mod_dc: from here on reltol=2e-3 at $&next s\n" in text
    assert mod_dc.with_loose(DECK, None) == DECK


def test_no_loose_settings_keep_one_tolerance():
    text = mod_dc.with_loose(DECK, "none")
    assert "\n    option " not in text
    assert "one tolerance to the end" in text
    assert ".option method=gear reltol=1e-4 trtol=20 klu" in text


@pytest.mark.parametrize("options", ["reltol", "reltol=1e-3 chgtol"])
def test_loose_setting_without_a_value_fails(options):
    with pytest.raises(SimulationError):
        mod_dc.with_loose(DECK, options)


def test_loose_settings_need_one_control_option():
    with pytest.raises(SimulationError):
        mod_dc.with_loose(DECK.replace("    option", "    option gmin=1e-15\n    option"), "reltol=1e-3")


SUMMARY = "newton_limit: 4 osdi models, 123456 evaluations, 789 limited, 2222 newton iterates, step 1 V\n"


def test_limiter_counts_from_its_closing_line():
    assert mod_dc.limiter_counts("some message\n" + SUMMARY, 1.0) == (123456, 789)


@pytest.mark.parametrize("messages", ["", SUMMARY.replace("4 osdi", "3 osdi"), SUMMARY + SUMMARY, SUMMARY.replace("step 1 V", "step 0.5 V")])
def test_a_missing_or_wrong_limiter_fails(messages):
    with pytest.raises(SimulationError):
        mod_dc.limiter_counts(messages, 1.0)


BYPASS = "newton_limit: 98765 evaluations bypassed within 0.0001 V\n"


def test_bypass_count_from_its_closing_line():
    assert mod_dc.bypass_count(SUMMARY + BYPASS, 1e-4) == 98765
    assert mod_dc.bypass_count(SUMMARY + BYPASS.replace("98765", "0").replace("0.0001 V", "0 V"), 0) == 0


@pytest.mark.parametrize("messages", [SUMMARY, BYPASS + BYPASS, BYPASS.replace("0.0001 V", "0.001 V")])
def test_a_missing_or_wrong_bypass_fails(messages):
    with pytest.raises(SimulationError):
        mod_dc.bypass_count(messages, 1e-4)


def test_iterations_from_the_log():
    assert mod_dc.iterations("Total iterations = 483\nTransient iterations = 480\n") == 480
    with pytest.raises(SimulationError):
        mod_dc.iterations("Total iterations = 483\n")


def stepped_run(count=12):
    # clock rising at 1 us, 1 ns edges, 100 ns halves; x1a steps at falling edges as path A
    # starts to integrate, x1b at rising edges, x2 states are fixed, da goes high at 1.5 us
    time = np.arange(0, 1e-6 + count * 200e-9 + 50e-9, 0.5e-9)
    phase = np.mod(time - 1e-6, 200e-9)
    clock = np.where(time < 1e-6, 0.0, 3.3 * (np.clip(phase / 1e-9, 0, 1) - np.clip((phase - 100e-9) / 1e-9, 0, 1)))
    rises = np.floor((time - 1e-6) / 200e-9) + 1
    falls = np.floor((time - 1.1e-6) / 200e-9) + 1
    table = {"time": time, "v(vdda)": np.minimum(time / 1e-6, 1) * 3.3, "v(clk)": clock,
             "v(xdut.x1ap)": 1.5 + 0.005 * falls, "v(xdut.x1an)": 1.5 - 0.005 * falls,
             "v(xdut.x1bp)": 1.5 - 0.01 * rises, "v(xdut.x1bn)": 1.5 + 0.01 * rises,
             "v(xdut.x2ap)": np.full_like(time, 1.6), "v(xdut.x2an)": np.full_like(time, 1.5),
             "v(xdut.x2bp)": np.full_like(time, 1.5), "v(xdut.x2bn)": np.full_like(time, 1.8),
             "v(da)": np.where(time > 1.5e-6, 3.3, 0.0), "v(db)": np.zeros_like(time)}
    return table


def test_edge_states_are_taken_before_each_edge():
    states = mod_dc.edge_states(stepped_run())
    # first edge is the rise at 1 us; each row is 1 ns before its edge
    assert states[0, 0] == pytest.approx(1e-6 + 0.5e-9 - 1e-9, abs=1e-11)
    assert states[1, 0] == pytest.approx(1.1e-6 + 0.5e-9 - 1e-9, abs=1e-11)
    assert states[2, 1] == pytest.approx(0.01) and states[2, 2] == pytest.approx(-0.02)
    assert states[3, 1] == pytest.approx(0.01) and states[3, 2] == pytest.approx(-0.04)
    assert states[5, 3] == pytest.approx(0.1) and states[5, 4] == pytest.approx(-0.3)
    assert list(states[:7, 5]) == [0, 0, 0, 0, 0, 0, 1]


def test_edge_states_need_the_columns():
    table = stepped_run()
    del table["v(xdut.x2bn)"]
    with pytest.raises(MeasureError):
        mod_dc.edge_states(table)


def test_model_starts_from_the_states_of_its_first_clock():
    table = stepped_run()
    rises = 1e-6 + 0.5e-9 + 200e-9 * np.arange(12)
    falls = rises + 100e-9
    a, b = mod_dc.transistor_start(table, rises, falls, 3)
    # a holds its third update, from clock 3, and b its fourth, from the first phase of clock 4
    assert (a.x1, a.x2) == pytest.approx((0.03, 0.1))
    assert (b.x1, b.x2) == pytest.approx((-0.08, -0.3))
    with pytest.raises(MeasureError):
        mod_dc.transistor_start(table, rises, falls, 12)


def test_loose_start_from_the_log():
    log = "mod_dc at 7 of 41 us\nmod_dc: from here on reltol=1e-3 chgtol=1e-13 at 7.05e-06 s\nmod_dc at 8 of 41 us\n"
    assert mod_dc.loose_from(log) == pytest.approx(7.05e-6)
    assert mod_dc.loose_from("mod_dc at 7 of 41 us\n") is None
    with pytest.raises(SimulationError):
        mod_dc.loose_from(log + log)


def test_decision_inputs_follow_each_path_after_the_switch():
    table = stepped_run()
    rises = 1e-6 + 0.5e-9 + 200e-9 * np.arange(12)
    falls = rises + 100e-9
    # path a decides on x2a (0.1 V) at rises, path b on x2b (-0.3 V) at falls
    inputs = mod_dc.decision_inputs(table, rises, falls, rises[4] + 50e-9, rises[10])
    assert len(inputs) == 6 + 6
    assert sorted(inputs) == pytest.approx([0.1] * 6 + [0.3] * 6)
    assert len(mod_dc.decision_inputs(table, rises, falls, rises[11], rises[11])) == 0


def states(bits_from=None, shift=0.0, count=40):
    time = 1e-6 + 100e-9 * np.arange(count)
    data = np.zeros((count, 7))
    data[:, 0] = time
    data[:, 1:5] = 0.1 * np.sin(np.arange(count))[:, None]
    data[:, 1] += shift
    data[:, 5] = np.arange(count) % 2
    if bits_from is not None:
        data[bits_from:, 6] = 1
    return data


def test_states_agree_up_to_the_first_differing_decision():
    first, largest, edges = solver_study.compare_states(states(), states(bits_from=25, shift=2e-5))
    assert (first, edges) == (25, 40)
    assert largest == pytest.approx(2e-5)
    first, largest, _ = solver_study.compare_states(states(), states())
    assert first is None and largest == 0.0


def test_state_difference_is_not_taken_after_the_first_difference():
    later = states(bits_from=10)
    later[12:, 1] += 1.0
    assert solver_study.compare_states(states(), later)[1] == 0.0


def test_runs_on_other_edges_fail():
    other = states()
    other[:, 0] += 1e-9
    with pytest.raises(solver_study.StudyError):
        solver_study.compare_states(states(), other)


@pytest.mark.parametrize("text", ["", "time x1a x1b\n1 2 3\n", "time x1a x1b x2a x2b da db\n1 2 3 4 5 6 7\n"])
def test_garbled_states_fail(tmp_path, text):
    (tmp_path / "states.txt").write_text(text)
    with pytest.raises((solver_study.StudyError, ValueError)):
        solver_study.read_states(tmp_path / "states.txt")


FIGURES = {"error_pct_fs": 0.5556, "mean_a": 0.4, "mean_b": 0.4111, "x1_peak_v": 0.893, "x2_peak_v": 0.496,
           "power_mw": 3.9876, "startup_us": 1.0995}


def test_figures_within_and_outside_their_margins():
    run = dict(FIGURES, error_pct_fs=0.0, power_mw=3.9876 * 1.0009, x1_peak_v=0.8939)
    assert all(within for *_, within in solver_study.compare_figures(FIGURES, run))
    for name, value in [("error_pct_fs", 1.2), ("power_mw", 3.9876 * 1.0011), ("x2_peak_v", 0.4971),
                        ("mean_b", 0.4), ("startup_us", 1.3)]:
        rows = solver_study.compare_figures(FIGURES, dict(FIGURES, **{name: value}))
        assert [row[0] for row in rows if not row[3]] == [name]


def test_a_missing_figure_fails():
    run = dict(FIGURES)
    del run["mean_a"]
    with pytest.raises(solver_study.StudyError):
        solver_study.compare_figures(FIGURES, run)


def test_comparator_input_of_the_first_differing_decision():
    reference = states(count=10)
    run = states(bits_from=6, count=10)
    reference[4, 4], run[5, 4] = 0.3, -0.0007
    assert solver_study.comparator_input(reference, run, 6) == pytest.approx(0.0007)
    assert solver_study.comparator_input(reference, run, 0) is None
    assert solver_study.comparator_input(reference, run, 1) is None
    assert solver_study.comparator_input(reference, run, None) is None
