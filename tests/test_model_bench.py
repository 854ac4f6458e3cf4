from pathlib import Path

import numpy as np
import pytest

from model import decks
from model.agreement import model_error_pct
from model.bench import Parameters, measure, nominal_paths, worst
from model.decks import MeasureError, SimulationError
from model.netlist import NetlistError, capacitors, first_stage, geometries, number, second_stage

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def by_area(found):
    # the kit's typical cap_cmim: 1.5 fF/um2 of plate and 40 aF/um of edge
    return {(w, l): 1.5e-15 * w * l * 1e12 + 40e-18 * 2 * (w + l) * 1e6 for w, l in geometries(found)}


def stages():
    first = capacitors((ROOT / "spice/int1_pair.spice").read_text(), "int1_path")
    second = capacitors((ROOT / "spice/int2.spice").read_text(), "int2")
    return first_stage(first, by_area(first)), second_stage(second, by_area(second))


def test_spice_numbers():
    assert number("4.51u") == pytest.approx(4.51e-6)
    assert number("2f") == pytest.approx(2e-15)
    assert number("1meg") == pytest.approx(1e6)
    assert number("1e-6") == pytest.approx(1e-6)
    with pytest.raises(NetlistError):
        number("u4")


def test_capacitors_of_the_netlists_give_the_loop_of_the_plan():
    first, second = stages()
    assert first.cross_dac / first.sample == pytest.approx(15 / 16, rel=1e-9)
    assert first.cross_input / first.sample == pytest.approx(15 / 16, rel=1e-9)
    assert first.sample / first.feedback == pytest.approx(0.25, rel=0.01)
    assert first.resonator / first.feedback == pytest.approx(0.003, rel=0.05)
    assert second.x1 / second.feedback == pytest.approx(0.5, rel=0.01)
    assert second.dac / second.feedback == pytest.approx(0.25, rel=0.01)
    assert second.cross_x1 / second.x1 == pytest.approx(15 / 16, rel=0.01)


def test_a_netlist_without_the_feedback_capacitor_fails():
    text = (ROOT / "spice/int2.spice").read_text()
    broken = "\n".join(line for line in text.splitlines() if not line.startswith("xcfp"))
    found = capacitors(broken, "int2")
    with pytest.raises(NetlistError, match="feedback"):
        second_stage(found, by_area(found))


def test_a_missing_subcircuit_fails():
    with pytest.raises(NetlistError):
        capacitors((ROOT / "spice/int2.spice").read_text(), "int1_path")


def test_a_capacitor_without_a_size_fails():
    with pytest.raises(NetlistError):
        capacitors(".subckt int2 a b\nxc a b cap_cmim w=1u\n.ends int2\n", "int2")


def test_printed_values_are_read_and_checked():
    found = decks.values_of("No. of Data Rows : 1\ngain_vv = 5.8736e+03\nnoise_v2 = 4.67e-09\n")
    assert decks.require(found, ["gain_vv", "noise_v2"], "amplifier") == {"gain_vv": 5873.6, "noise_v2": 4.67e-9}
    with pytest.raises(SimulationError):
        decks.require(found, ["gain_vv", "offset_base"], "amplifier")
    with pytest.raises(SimulationError):
        decks.require(decks.values_of("gain_vv = nan\n"), ["gain_vv"], "amplifier")


def test_a_capacitance_out_of_range_fails():
    shapes = [(4.51e-6, 4.51e-6)]
    assert decks.capacitances({"cap0": 3.12e-14}, shapes) == {shapes[0]: 3.12e-14}
    with pytest.raises(SimulationError):
        decks.capacitances({"cap0": 0.0}, shapes)
    with pytest.raises(SimulationError):
        decks.capacitances({}, shapes)


def steps(tau, slew=None, change=0.7):
    time = np.arange(0, 1.4e-6, 0.1e-9)
    x1 = np.zeros_like(time)
    small = change * decks.SMALL_STEP
    after = time - decks.SMALL_AT
    x1 += np.where(after > 0, -small * (1 - np.exp(-after / tau)), 0.0)
    after = time - decks.LARGE_AT
    if slew is None:
        x1 += np.where(after > 0, -change * (1 - np.exp(-after / tau)), 0.0)
    else:
        ramp = np.minimum(slew * np.maximum(after, 0), change - slew * tau)
        slewing = change / slew - tau
        tail = change - slew * tau * np.exp(-(after - slewing) / tau)
        x1 -= np.where(after > slewing, tail, ramp)
    return {"time": time, "x1": x1}


def test_step_response_finds_the_time_constant():
    figures = decks.amplifier_figures({"gain_vv": 5000.0, "noise_v2": 1e-9}, steps(5e-9))
    assert figures["tau"] == pytest.approx(5e-9, rel=0.02)
    assert figures["small_step"] == pytest.approx(-0.7 * decks.SMALL_STEP, rel=1e-3)
    assert figures["large_step"] == pytest.approx(-0.7, rel=1e-3)
    # a linear step's steepest slope is change / tau
    assert figures["slew"] == pytest.approx(0.7 / 5e-9, rel=0.05)


def test_step_response_finds_the_slew_rate():
    figures = decks.amplifier_figures({"gain_vv": 5000.0, "noise_v2": 1e-9}, steps(5e-9, slew=50e6))
    assert figures["slew"] == pytest.approx(50e6, rel=0.02)
    assert figures["tau"] == pytest.approx(5e-9, rel=0.02)


def test_a_step_that_does_not_move_fails():
    table = steps(5e-9)
    table["x1"] = np.zeros_like(table["x1"])
    with pytest.raises(MeasureError):
        decks.amplifier_figures({"gain_vv": 5000.0, "noise_v2": 1e-9}, table)


def test_a_missing_step_column_fails():
    table = steps(5e-9)
    del table["x1"]
    with pytest.raises(MeasureError):
        decks.amplifier_figures({"gain_vv": 5000.0, "noise_v2": 1e-9}, table)


@pytest.mark.parametrize("found", [{"gain_vv": 5000.0}, {"gain_vv": 0.5, "noise_v2": 1e-9}, {"gain_vv": 5000.0, "noise_v2": -1.0}])
def test_missing_or_garbled_amplifier_values_fail(found):
    with pytest.raises(SimulationError):
        decks.amplifier_figures(found, steps(5e-9))


def test_kt_c_of_the_first_stage():
    first, _ = stages()
    total = 1e-15 * (first.sample + first.cross_input + first.cross_dac + first.resonator + first.cross_resonator)
    expected = 2 * 1.380649e-23 * 300.15 * total / (first.feedback * 1e-15) ** 2
    assert decks.kt_c_variance(first, 27.0) == pytest.approx(expected, rel=1e-12)
    # about 39 uV rms on x1 at 27 C for 2.9 pF into 4 pF
    assert np.sqrt(decks.kt_c_variance(first, 27.0)) == pytest.approx(39e-6, rel=0.05)


def test_three_sigma_offset_adds_the_shares_in_quadrature():
    shifts = [("a_delvto", "", "", 0, 0), ("b_delvto", "", "", 0, 0)]
    found = {"offset_base": 1e-4, "offset_0": 1e-4 + 3e-4, "offset_1": 1e-4 - 4e-4}
    offset, parts = decks.three_sigma_offset(found, shifts)
    assert offset == pytest.approx(1.5e-3, rel=1e-9)
    assert parts["b_delvto"] == pytest.approx(-4e-4)
    with pytest.raises(SimulationError):
        decks.three_sigma_offset({"offset_base": 0.0, "offset_0": 1e-4}, shifts)


def test_mismatch_coefficients_come_from_the_kit(tmp_path):
    folder = tmp_path / "models"
    folder.mkdir()
    header = tmp_path / "header.spice"
    header.write_text(f".lib {folder}/cornerMOShv.lib mos_tt\n")
    lines = [f".param sg13g2_hv_{kind}_{name}_mm = {value}" for kind in ("nmos", "pmos") for name, value in (("delvto", 0.007), ("factuo", 0.005), ("dl", "3e-9"), ("dw", "3e-9"))]
    (folder / "sg13g2_moshv_mismatch.lib").write_text("\n".join(lines) + "\n")
    found = decks.mismatch_coefficients(header)
    assert found[("nmos", "delvto")] == 0.007 and found[("pmos", "dl")] == 3e-9

    (folder / "sg13g2_moshv_mismatch.lib").write_text("\n".join(lines[1:]) + "\n")
    with pytest.raises(SimulationError, match="nmos delvto"):
        decks.mismatch_coefficients(header)
    header.write_text("* no models\n")
    with pytest.raises(SimulationError):
        decks.mismatch_coefficients(header)


def test_perturbations_scale_with_the_gate_area():
    shifts = decks.perturbations([("xinp", "nmos", 100e-6, 1e-6, 1.0)], {("nmos", "delvto"): 0.007, ("nmos", "factuo"): 0.005, ("nmos", "dl"): 3e-9})
    values = {name: shifted for name, _, _, shifted, _ in shifts}
    assert values["xinp_delvto"] == pytest.approx(0.0007)
    assert values["xinp_factuo"] == pytest.approx(1.0005)
    assert values["xinp_l"] == pytest.approx(1.003e-6)


@pytest.mark.parametrize("cell", ["ota", "ota2"])
def test_the_ota_devices_leave_out_the_switches(cell):
    devices = decks.ota_devices((ROOT / f"spice/{cell}.spice").read_text(), cell)
    names = {device[0] for device in devices}
    assert {"xinp", "xinn", "xtail", "xcmp"} <= names
    assert not any(name.startswith(("xhold", "xint")) for name in names)


@pytest.mark.parametrize("cell, width, length", [("ota", 100e-6, 1e-6), ("ota2", 200e-6, 2e-6)])
def test_each_ota_is_read_from_its_own_subcircuit(cell, width, length):
    devices = {device[0]: device for device in decks.ota_devices((CASES / "two_otas.spice").read_text(), cell)}
    assert set(devices) == {"xinp", "xinn", "xtail", "xsrcp"}
    assert devices["xinp"][1:4] == ("nmos", pytest.approx(width), pytest.approx(length))
    assert devices["xsrcp"][1] == "pmos"


def test_a_netlist_without_ota2_fails():
    text = (ROOT / "spice/ota.spice").read_text()
    with pytest.raises(NetlistError, match="ota2"):
        decks.ota_devices(text, "ota2")


def test_the_model_bench_fails_on_a_netlist_without_ota2(tmp_path, monkeypatch):
    folder = tmp_path / "models"
    folder.mkdir()
    header = tmp_path / "header.spice"
    header.write_text(f".lib {folder}/cornerMOShv.lib mos_tt\n")
    lines = [f".param sg13g2_hv_{kind}_{name}_mm = 0.005" for kind in ("nmos", "pmos") for name in ("delvto", "factuo", "dl", "dw")]
    (folder / "sg13g2_moshv_mismatch.lib").write_text("\n".join(lines) + "\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text((ROOT / "spice/ota.spice").read_text())

    def no_simulation(*arguments, **options):
        raise AssertionError("a deck was run")

    monkeypatch.setattr(decks, "run", no_simulation)
    with pytest.raises(NetlistError, match="ota2"):
        measure(tmp_path, header, netlist, 27.0)


def test_the_second_stage_deck_holds_ota2_in_int2():
    second = capacitors((ROOT / "spice/int2.spice").read_text(), "int2")
    shifts = decks.perturbations([("xinp", "nmos", 100e-6, 1e-6, 1.0)], {("nmos", "delvto"): 0.007, ("nmos", "factuo"): 0.005, ("nmos", "dl"): 3e-9})
    text = decks.second_stage_deck(("model int2", "header.spice", "cells.spice"), second, shifts)
    lines = text.splitlines()
    assert lines[0] == "model int2"
    assert next(line for line in lines if line.startswith("xota ")).split()[-1] == "ota2"
    assert "xcfp vgp x2p cap_cmim w=1.8204e-05 l=1.8204e-05" in lines
    assert {"ldcp x2p vgp 1e15", "ldcn x2n vgn 1e15"} <= set(lines)
    assert "let gain_vv = mag((v(x2p) - v(x2n)) / (v(vgn) - v(vgp)))" in lines
    assert "alter @n.xota.xinp.nsg13_hv_nmos[delvto] = 0.0007" in lines
    assert lines.index("print gain_vv") < lines.index("print offset_base") < lines.index("print offset_2")


@pytest.mark.parametrize("found", [{}, {"gain_vv": 0.8}, {"gain_vv": np.nan}])
def test_a_missing_or_garbled_ota2_gain_fails(found):
    with pytest.raises(SimulationError):
        decks.dc_gain(found, "match2")
    assert decks.dc_gain({"gain_vv": 3000.0}, "match2") == 3000.0


def parameters(offset1, offset2, gain1=1000.0, gain2=3000.0):
    first, second = stages()
    return Parameters(first, second, gain1=gain1, offset1=offset1, gain2=gain2, offset2=offset2)


@pytest.mark.parametrize("offset1, offset2", [(1e-3, 3e-3), (3e-3, 1e-3)])
def test_each_stage_takes_its_own_offset(offset1, offset2):
    path_a, path_b = nominal_paths(parameters(offset1, offset2), 1.0, 1.0)
    assert (path_a.offset1, path_a.offset2) == (offset1, offset2)
    assert (path_b.offset1, path_b.offset2) == (-offset1, -offset2)
    path_a, path_b = nominal_paths(parameters(offset1, offset2), 1.0, -1.0)
    assert (path_a.offset1, path_a.offset2) == (offset1, -offset2)
    assert (path_b.offset1, path_b.offset2) == (-offset1, offset2)


@pytest.mark.parametrize("gain1, gain2", [(1000.0, 3000.0), (3000.0, 1000.0)])
def test_each_stage_takes_its_own_gain(gain1, gain2):
    for path in nominal_paths(parameters(1e-3, 2e-3, gain1, gain2)):
        assert path.amplifier1.gain == gain1
        assert path.amplifier2.gain == gain2


def test_the_agreement_model_runs_without_offsets():
    from model.loop import State
    from model.mod_dc import model_x1

    start = (State(0.12, -0.05), State(-0.2, 0.31))
    with_offsets = model_x1(parameters(2e-3, 3e-3), 30, start)
    assert with_offsets == pytest.approx(model_x1(parameters(0.0, 0.0), 30, start), abs=1e-15)
    assert not np.allclose(with_offsets, model_x1(parameters(0.0, 0.0, gain1=30.0), 30, start))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_in_either_order(order):
    picked = worst([64.2, 63.1][::order], [1.05, 1.17][::order], [55.0, 48.0][::order])
    assert picked == {"sndr_db": 63.1, "state_max_v": 1.17, "fold_rejection_db": 48.0}


@pytest.mark.parametrize("sndrs, states, folds", [([], [1.0], [50.0]), ([64.0, np.nan], [1.0], [50.0]), ([64.0], [np.inf], [50.0])])
def test_worst_of_nothing_or_of_a_nan_fails(sndrs, states, folds):
    with pytest.raises(ValueError):
        worst(sndrs, states, folds)


def clocks(windows, late_b=0.0):
    # one clock from 0 to 200 ns: p1 from 4 ns, p1e falls at 100.5 ns, p2 from 104 ns,
    # and p2e of the clock before falls at 0.5 ns plus late_b
    result = []
    for start in (0.0, 200e-9):
        clock = {"start": start, "middle": start + 100e-9, "end": start + 200e-9}
        clock[("p1", "rise")] = start + 100.5e-9 - windows[0]
        clock[("p1e", "fall")] = start + 100.5e-9
        clock[("p2", "rise")] = start + 200.5e-9 - windows[1]
        clock[("p2e", "fall")] = start + 0.5e-9 + late_b
        result.append(clock)
    return result, 3.3


@pytest.mark.parametrize("windows", [(92e-9, 93e-9), (93e-9, 92e-9)])
def test_clock_figures_take_the_shorter_window_in_either_order(windows, monkeypatch):
    monkeypatch.setattr(decks, "edges", lambda table: clocks(windows))
    skew, window = decks.clock_figures({})
    assert window == pytest.approx(92e-9, rel=1e-9)
    assert skew == pytest.approx(0.0, abs=1e-15)


def test_clock_figures_sign_the_late_b_edge(monkeypatch):
    monkeypatch.setattr(decks, "edges", lambda table: clocks((92e-9, 92e-9), 0.3e-9))
    skew, _ = decks.clock_figures({})
    assert skew == pytest.approx(0.3e-9, rel=1e-9)


def test_clock_figures_of_a_garbled_table_fail():
    with pytest.raises(MeasureError):
        decks.clock_figures({"time": np.arange(10.0)})


def test_agreement_of_a_known_error():
    transistor = 0.1 + 0.05 * np.sin(np.arange(200))
    assert model_error_pct(1.05 * transistor, transistor) == pytest.approx(5.0, rel=1e-9)
    assert model_error_pct(0.5 * transistor, transistor) == pytest.approx(50.0, rel=1e-9)
    # the first 20 clocks are dropped
    early = transistor.copy()
    early[:20] = 10.0
    assert model_error_pct(early, transistor) == pytest.approx(0.0, abs=1e-12)
    early[20] = 10.0
    assert model_error_pct(early, transistor) > 1.0


@pytest.mark.parametrize(
    "model, transistor",
    [
        (np.ones(150), np.ones(200)),
        (np.ones(200), np.ones(199)),
        (np.full(200, np.nan), np.ones(200)),
        (np.ones(200), np.zeros(200)),
        (np.ones((2, 200)), np.ones(200)),
    ],
    ids=["short-model", "short-transistor", "nan", "silent", "two-dimensional"],
)
def test_agreement_of_missing_or_garbled_runs_fails(model, transistor):
    with pytest.raises(ValueError):
        model_error_pct(model, transistor)


def test_a_failed_simulation_fails(tmp_path, monkeypatch):
    script = tmp_path / "ngspice"
    script.write_text("#!/bin/sh\necho 'Error: unknown subckt: ota' >&2\necho 'gain_vv = 1'\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tmp_path}:/usr/bin:/bin")
    with pytest.raises(SimulationError, match="unknown subckt"):
        decks.run("title\n.end\n", "broken", tmp_path)


def test_a_clean_simulation_returns_its_values(tmp_path, monkeypatch):
    # a message that lands inside a printed line must not garble the value
    script = tmp_path / "ngspice"
    script.write_text("#!/bin/sh\nprintf 'gain_vv' ; echo 'Note: Starting dynamic gmin stepping' >&2 ; echo ' = 5.0e+03'\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tmp_path}:/usr/bin:/bin")
    assert decks.run("title\n.end\n", "clean", tmp_path) == {"gain_vv": 5000.0}


def test_a_simulator_that_stops_fails(tmp_path, monkeypatch):
    script = tmp_path / "ngspice"
    script.write_text("#!/bin/sh\necho 'gain_vv = 5.0e+03'\nexit 1\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tmp_path}:/usr/bin:/bin")
    with pytest.raises(SimulationError):
        decks.run("title\n.end\n", "stopped", tmp_path)


def test_the_mod_dc_deck_takes_the_listed_cells_from_signoff(tmp_path):
    from model.mod_dc import deck

    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ota a b\n.ends ota\n.subckt tgate a b\n.ends tgate\n")
    text = deck((ROOT / "benches/mod_dc.sp").read_text(), "header.spice", netlist, ROOT / "benches")
    includes = [line for line in text.splitlines() if line.startswith(".include")]
    assert includes[:2] == [".include header.spice", f".include {netlist}"]
    assert not any(line.endswith(("ota.spice", "tgate.spice")) for line in includes)
    assert f".include {ROOT / 'spice/int1_pair.spice'}" in includes
    assert text.splitlines()[0].startswith("mod_dc")


def test_the_mod_dc_deck_fails_on_a_missing_include(tmp_path):
    from model.mod_dc import deck

    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ota a b\n.ends ota\n")
    with pytest.raises(SimulationError):
        deck("title\n.include ../spice/nothing.spice\n", "header.spice", netlist, ROOT / "benches")


def test_transistor_x1_is_taken_before_each_rising_edge():
    from model.mod_dc import transistor_x1

    time = np.arange(0, 5e-6, 1e-9)
    # x1 steps by 10 mV at each rising edge from 1 us
    steps = np.floor((time - 1e-6) / 200e-9) + 1
    table = {"time": time, "v(xdut.x1ap)": 1.5 + 0.005 * steps, "v(xdut.x1an)": 1.5 - 0.005 * steps}
    rises = 1e-6 + 200e-9 * np.arange(11)
    assert transistor_x1(table, rises, 10) == pytest.approx(0.01 * np.arange(1, 11), abs=1e-9)
    with pytest.raises(MeasureError):
        transistor_x1(table, rises, 11)
