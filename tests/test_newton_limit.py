import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "tools" / "newton_limit.c"
SCRIPT = ROOT / "tools" / "newton_limit.sh"
CASES = ROOT / "tests" / "cases"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
OSDI = [f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/osdi/{name}.osdi" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")]
SUMMARY = re.compile(
    r"^newton_limit: (\d+) osdi models, (\d+) evaluations, (\d+) limited, (\d+) newton iterates, step (\S+) V$", re.M
)
BYPASSED = re.compile(r"^newton_limit: (\d+) evaluations bypassed within (\S+) V$", re.M)


def gcc(*arguments):
    done = subprocess.run(["gcc", "-O2", "-Wall", *map(str, arguments)], capture_output=True, text=True, timeout=120)
    assert done.returncode == 0 and not done.stderr, done.stderr


def fake_osdi(path, *defines):
    gcc("-shared", "-fPIC", *defines, "-o", path, CASES / "newton_limit_fake.c")
    return path


def summaries(stderr):
    return [
        (int(models), int(evaluations), int(limited), int(iterates), float(step))
        for models, evaluations, limited, iterates, step in SUMMARY.findall(stderr)
    ]


@pytest.fixture
def built(tmp_path):
    library = tmp_path / "newton_limit.so"
    gcc("-shared", "-fPIC", "-o", library, SOURCE, "-ldl", "-lm")
    driver = tmp_path / "driver"
    gcc("-o", driver, CASES / "newton_limit_driver.c", "-ldl")
    return library, driver, fake_osdi(tmp_path / "fake.osdi")


def drive(library, driver, fake, volts=None):
    env = {key: value for key, value in os.environ.items() if key != "NEWTON_LIMIT_VOLTS"}
    if library:
        env["LD_PRELOAD"] = str(library)
    if volts is not None:
        env["NEWTON_LIMIT_VOLTS"] = volts
    return subprocess.run([str(driver), str(fake)], capture_output=True, text=True, env=env, timeout=60)


@pytest.mark.parametrize("volts, step, limited", [(None, 1.0, 3), ("1", 1.0, 3), ("0.5", 0.5, 3), ("2", 2.0, 3), ("0", 0.0, 0)])
def test_fake_device_sees_the_limited_voltages(built, volts, step, limited):
    library, driver, fake = built
    done = drive(library, driver, fake, volts)
    assert done.returncode == 0, done.stdout + done.stderr
    assert f"evaluations 12 limited {limited} failures 0" in done.stdout
    assert summaries(done.stderr) == [(1, 12, limited, 10, step)]


def test_driver_fails_without_the_limiter(built):
    _, driver, fake = built
    done = drive(None, driver, fake)
    assert done.returncode == 1
    assert "limited 0 failures" in done.stdout


@pytest.mark.parametrize("defines", [["-DOSDI_MINOR=3"], ["-DNO_TABLE"]])
def test_library_without_osdi_0_4_descriptors_stops_the_run(built, tmp_path, defines):
    library, driver, _ = built
    foreign = fake_osdi(tmp_path / "foreign.osdi", *defines)
    done = drive(library, driver, foreign)
    assert done.returncode != 0
    assert re.search(rf"^newton_limit: {re.escape(str(foreign))} ", done.stderr, re.M), done.stderr
    assert "evaluations" not in done.stdout


def test_step_that_is_not_a_number_stops_the_run(built):
    library, driver, fake = built
    done = drive(library, driver, fake, "1V")
    assert done.returncode != 0
    assert "NEWTON_LIMIT_VOLTS" in done.stderr


def test_bypass_that_is_not_a_number_stops_the_run(built):
    library, driver, fake = built
    env = {key: value for key, value in os.environ.items() if key != "NEWTON_LIMIT_VOLTS"}
    done = subprocess.run([str(driver), str(fake)], capture_output=True, text=True, timeout=60,
                          env={**env, "LD_PRELOAD": str(library), "NEWTON_BYPASS_VOLTS": "0.1mV"})
    assert done.returncode != 0
    assert "NEWTON_BYPASS_VOLTS" in done.stderr


def spice(folder, deck, volts=None, limiter=True, osdi=OSDI, bypass=None):
    folder.mkdir()
    (folder / "deck.sp").write_text(deck.read_text().replace("PDK_ROOT", PDK_ROOT))
    (folder / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi {path}\n" for path in osdi))
    env = {key: value for key, value in os.environ.items()
           if key not in ("NEWTON_LIMIT_VOLTS", "NEWTON_BYPASS_VOLTS", "LD_PRELOAD")}
    if volts is not None:
        env["NEWTON_LIMIT_VOLTS"] = volts
    if bypass is not None:
        env["NEWTON_BYPASS_VOLTS"] = bypass
    command = [str(SCRIPT), "deck.sp"] if limiter else ["ngspice", "-b", "deck.sp"]
    return subprocess.run(command, cwd=folder, capture_output=True, text=True, env=env, timeout=300)


def spice_ok(folder, deck, volts=None, limiter=True, bypass=None):
    done = spice(folder, deck, volts, limiter, bypass=bypass)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return summaries(done.stderr), (folder / "out.txt").read_bytes()


def test_stack_is_limited_and_converges_to_the_stock_waveform(tmp_path):
    deck = CASES / "newton_limit_stack.sp"
    none, stock = spice_ok(tmp_path / "stock", deck, limiter=False)
    assert none == []

    [(models, evaluations, limited, iterates, step)], off = spice_ok(tmp_path / "off", deck, "0")
    assert (models, limited, step) == (4, 0, 0.0) and iterates > 100
    assert off == stock

    [(models, evaluations, limited, iterates, step)], on = spice_ok(tmp_path / "on", deck)
    assert (models, step) == (4, 1.0) and iterates > 100
    assert limited > 0

    # every converged point solves the kit's own equations, so only the time steps differ
    reference = np.loadtxt(tmp_path / "stock" / "out.txt")
    limited_run = np.loadtxt(tmp_path / "on" / "out.txt")
    assert reference[-1, 0] == pytest.approx(5e-9) and limited_run[-1, 0] == pytest.approx(5e-9)
    for column in (1, 3, 5):
        waveform = np.interp(reference[:, 0], limited_run[:, 0], limited_run[:, column])
        assert np.max(np.abs(waveform - reference[:, column])) < 1e-3


def test_inverter_within_the_step_runs_as_stock(tmp_path):
    case = (CASES / "newton_watch_inverter.sp").read_text()
    assert "tran 10p 5n\n" in case
    deck = tmp_path / "inverter.sp"
    deck.write_text(case.replace("tran 10p 5n\n", "tran 10p 5n\nwrdata out.txt v(out)\n"))
    _, stock = spice_ok(tmp_path / "stock", deck, limiter=False)
    [(models, evaluations, limited, iterates, step)], on = spice_ok(tmp_path / "on", deck)
    assert (models, limited, step) == (4, 0, 1.0) and iterates > 100
    assert on == stock


def test_ngspice_loading_an_older_osdi_stops(tmp_path):
    foreign = fake_osdi(tmp_path / "foreign.osdi", "-DOSDI_MINOR=3")
    done = spice(tmp_path / "run", CASES / "newton_limit_stack.sp", osdi=OSDI[:1] + [foreign])
    assert done.returncode != 0
    assert f"newton_limit: {foreign} " in done.stderr
    assert not (tmp_path / "run" / "out.txt").exists()


def test_start_up_file_without_one_thread_fails(tmp_path):
    (tmp_path / "deck.sp").write_text((CASES / "newton_limit_stack.sp").read_text().replace("PDK_ROOT", PDK_ROOT))
    (tmp_path / ".spiceinit").write_text("".join(f"osdi {path}\n" for path in OSDI))
    done = subprocess.run([str(SCRIPT), str(tmp_path / "deck.sp")], capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "num_threads" in done.stderr


def bypass_run(folder, deck, bypass):
    done = spice(folder, deck, bypass=bypass)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    [(count, volts)] = BYPASSED.findall(done.stderr)
    assert float(volts) == float(bypass or 0)
    return int(count), np.loadtxt(folder / "out.txt")


@pytest.mark.parametrize("bypass", ["1e-4", "1e-3"])
def test_switched_capacitor_keeps_its_charge_with_the_bypass(tmp_path, bypass):
    # a charge lost at each bypassed step would pull the floating output off the stock one
    deck = CASES / "newton_limit_switched_cap.sp"
    spice_ok(tmp_path / "stock", deck, limiter=False)
    reference = np.loadtxt(tmp_path / "stock" / "out.txt")
    count, run = bypass_run(tmp_path / "bypass", deck, bypass)
    assert count > 10000
    output = np.interp(reference[:, 0], run[:, 0], run[:, 1])
    assert reference[-1, 1] > 1.15
    assert np.max(np.abs(output - reference[:, 1])) < 20e-6


def test_stack_with_the_bypass_converges_to_the_stock_waveform(tmp_path):
    deck = CASES / "newton_limit_stack.sp"
    spice_ok(tmp_path / "stock", deck, limiter=False)
    reference = np.loadtxt(tmp_path / "stock" / "out.txt")
    count, run = bypass_run(tmp_path / "bypass", deck, "1e-4")
    assert count > 0
    for column in (1, 3, 5):
        waveform = np.interp(reference[:, 0], run[:, 0], run[:, column])
        assert np.max(np.abs(waveform - reference[:, column])) < 1e-3


def test_no_bypass_evaluates_every_device(tmp_path):
    count, _ = bypass_run(tmp_path / "off", CASES / "newton_limit_stack.sp", None)
    assert count == 0


def test_missing_deck_fails(tmp_path):
    done = subprocess.run([str(SCRIPT), str(tmp_path / "none.sp")], capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
