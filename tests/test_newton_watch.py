import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tools" / "newton_watch.sh"
CASE = ROOT / "tests" / "cases" / "newton_watch_inverter.sp"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
OSDI = [f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/osdi/{name}.osdi" for name in ("psp103", "psp103_nqs")]


def run(tmp_path, volts):
    deck = tmp_path / "deck.sp"
    deck.write_text(CASE.read_text().replace("PDK_ROOT", PDK_ROOT))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi {path}\n" for path in OSDI))
    out = tmp_path / "out"
    env = dict(os.environ, NEWTON_WATCH_VOLTS=str(volts))
    done = subprocess.run([str(SCRIPT), str(deck), str(out)], capture_output=True, text=True, env=env, timeout=300)
    assert done.returncode == 0, done.stderr
    summary = re.search(r"newton_watch: \d osdi models, (\d+) unknowns, (\d+) newton iterates, (\d+) beyond", done.stderr)
    assert summary, done.stderr
    unknowns, iterates, beyond = (int(group) for group in summary.groups())
    mapping = {}
    for line in (out / "unknowns.txt").read_text().splitlines():
        index, instance, node = line.split()
        mapping[(instance.split(".")[1], node)] = int(index)
    return unknowns, iterates, beyond, mapping


def test_terminals_map_to_the_shared_nodes(tmp_path):
    unknowns, iterates, _, mapping = run(tmp_path, 5)
    assert iterates > 100
    assert mapping[("xn", "D")] == mapping[("xp", "D")] > 0
    assert mapping[("xn", "G")] == mapping[("xp", "G")] > 0
    assert mapping[("xn", "G")] != mapping[("xn", "D")]
    assert mapping[("xn", "S")] == mapping[("xn", "B")] == 0
    assert mapping[("xp", "S")] == mapping[("xp", "B")] != 0
    assert max(mapping.values()) == unknowns - 1


def test_threshold_counts_iterates_holding_the_supply(tmp_path):
    # every iterate holds the 3 V supply node and no node reaches 1 kV
    _, iterates, beyond, _ = run(tmp_path, 2.9)
    assert beyond == iterates
    _, iterates, beyond, _ = run(tmp_path, 1000)
    assert iterates > 100 and beyond == 0


def test_start_up_file_without_one_thread_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(CASE.read_text().replace("PDK_ROOT", PDK_ROOT))
    (tmp_path / ".spiceinit").write_text("".join(f"osdi {path}\n" for path in OSDI))
    done = subprocess.run([str(SCRIPT), str(deck)], capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "num_threads" in done.stderr


def test_missing_deck_fails(tmp_path):
    done = subprocess.run([str(SCRIPT), str(tmp_path / "none.sp")], capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
