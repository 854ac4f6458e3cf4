import math
import subprocess
import sys
from collections import Counter, defaultdict
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tools" / "merge_fingers.py"
CASES = ROOT / "tests" / "cases" / "merge_fingers"
MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}

# cap_cmim at tt: cap_carea of cornerCAP.lib per square micrometre and CJSW of cmim_core per micrometre
CMIM_AREA = 1.5e-15
CMIM_EDGE = 40e-18

sys.path.insert(0, str(ROOT / "tools"))
from merge_fingers import number, spice_number  # noqa: E402


def merge(tmp_path, source):
    target = tmp_path / "merged.spice"
    done = subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)],
                          capture_output=True, text=True, timeout=120)
    return done, target


def statements(text):
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+"):
            joined[-1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            joined.append(stripped)
    return joined


def split(statement):
    tokens = statement.split()
    positional = [token for token in tokens if "=" not in token]
    params = dict(token.lower().split("=", 1) for token in tokens if "=" in token)
    return positional, params


def transistors(text):
    found = {}
    subcircuit = None
    for statement in statements(text):
        positional, params = split(statement)
        if positional[0].lower() == ".subckt":
            subcircuit = positional[1]
        elif positional[0].lower().startswith("x") and positional[-1] in MOS_MODELS:
            found[(subcircuit, positional[0])] = (positional[1:-1], positional[-1], params)
    return found


def is_transistor(statement):
    positional, _ = split(statement)
    return positional[0].lower().startswith("x") and positional[-1] in MOS_MODELS


def kept_lines(text):
    # physical lines outside every transistor statement, continuation lines included
    kept = []
    inside = False
    for line in text.splitlines():
        if line.strip().startswith("+"):
            if not inside:
                kept.append(line)
            continue
        inside = bool(line.strip()) and not line.strip().startswith("*") and is_transistor(line.strip())
        if not inside:
            kept.append(line)
    return kept


def capacitance(text):
    total = 0.0
    for statement in statements(text):
        positional, params = split(statement)
        if positional[0].lower().startswith("c"):
            total += number(positional[3])
        elif positional[0].lower().startswith("x") and positional[-1] == "cap_cmim":
            width, length = (number(params[name]) / 1e-6 for name in ("w", "l"))
            total += CMIM_AREA * width * length + CMIM_EDGE * 2 * (width + length)
    return total


def assert_values(params, expected):
    for name, value in expected.items():
        assert math.isclose(number(params[name]), value, rel_tol=1e-9), (name, params[name])


# synthetic cases

def test_fingers_merge_in_both_orientations(tmp_path):
    done, target = merge(tmp_path, CASES / "parallel.spice")
    assert done.returncode == 0, done.stderr
    merged = transistors(target.read_text())

    nodes, model, params = merged[("fingers", "XA")]
    assert nodes == ["d1", "g1", "s", "vss"] and model == "sg13_hv_nmos"
    assert_values(params, {"w": 6e-6, "l": 0.5e-6, "ng": 4, "ad": 10e-12, "as": 11e-12, "pd": 26e-6, "ps": 28e-6})
    assert params["pre_layout"] == "0"
    assert ("fingers", "XB") not in merged and ("fingers", "XC") not in merged

    nodes, model, params = merged[("fingers", "XP1")]
    assert nodes == ["d2", "g2", "vdd", "vdd"] and model == "sg13_hv_pmos"
    assert_values(params, {"w": 10e-6, "ng": 2, "ad": 2e-12, "as": 3e-12, "pd": 8e-6, "ps": 10e-6})
    assert ("fingers", "XP2") not in merged

    # the second subcircuit has nodes of the same names, and its fingers carry no areas
    nodes, _, params = merged[("other", "XA")]
    assert_values(params, {"w": 2.5e-6, "l": 1e-6, "ng": 2})
    assert not {"ad", "as", "pd", "ps"} & params.keys()
    assert len(merged) == 9


def test_devices_that_differ_stay_apart(tmp_path):
    done, target = merge(tmp_path, CASES / "parallel.spice")
    assert done.returncode == 0, done.stderr
    source = (CASES / "parallel.spice").read_text().splitlines()
    lines = target.read_text().splitlines()
    for name in ("XD", "XE", "XF", "XG", "XH", "XI"):
        original = next(line for line in source if line.startswith(name + " "))
        assert original in lines


def test_other_lines_are_kept(tmp_path):
    source = CASES / "parallel.spice"
    done, target = merge(tmp_path, source)
    assert done.returncode == 0, done.stderr
    lines = target.read_text().splitlines()
    assert lines[0] == f"* generated from {source} by tools/merge_fingers.py"
    assert kept_lines("\n".join(lines[1:])) == kept_lines(source.read_text())
    assert "X10 d2 vss cap_cmim" in lines and "+ l=10u w=10u" in lines
    assert capacitance(target.read_text()) == capacitance(source.read_text()) > 0


def test_summary_names_each_subcircuit(tmp_path):
    done, _ = merge(tmp_path, CASES / "parallel.spice")
    assert done.returncode == 0, done.stderr
    assert done.stderr.splitlines() == [
        "merge_fingers: fingers: 11 transistors merged into 8",
        "merge_fingers: other: 2 transistors merged into 1",
    ]


@pytest.mark.parametrize("case, line", [
    ("few_nodes", 3),
    ("bad_width", 3),
    ("bad_length", 3),
    ("early_continuation", 2),
    ("unterminated", 2),
])
def test_garbled_input_fails(tmp_path, case, line):
    done, target = merge(tmp_path, CASES / f"{case}.spice")
    assert done.returncode != 0
    assert f"line {line}:" in done.stderr
    assert not target.exists()


def test_numbers_keep_their_value():
    for text, value in [("400u", 400e-6), ("1.9p", 1.9e-12), ("2meg", 2e6), ("3k", 3e3), ("1e-6", 1e-6),
                        ("0.45U", 0.45e-6), ("5m", 5e-3), ("7", 7.0), ("2.25e-16", 2.25e-16)]:
        assert math.isclose(number(text), value, rel_tol=1e-12)
        assert math.isclose(number(spice_number(value)), value, rel_tol=1e-9)
    for text in ("1x", "u", "1e", "{w}", "1.2.3u"):
        with pytest.raises(ValueError):
            number(text)


# the drawn ota as Magic extracts it

def test_merged_ota_matches_schematic_and_magic(tmp_path):
    # make rebuilds the layout and the extraction only where they are stale, in seconds
    built = subprocess.run(["make", "build/extracted/ota.spice"], cwd=ROOT, capture_output=True, text=True,
                           timeout=600)
    assert built.returncode == 0, built.stdout + built.stderr
    extracted = ROOT / "build" / "extracted" / "ota.spice"
    done, target = merge(tmp_path, extracted)
    assert done.returncode == 0, done.stderr

    magic = transistors(extracted.read_text())
    merged = transistors(target.read_text())
    schematic = transistors((ROOT / "spice" / "ota.spice").read_text())
    assert len(magic) > 2 * len(schematic)
    assert len(merged) == len(schematic) == 29
    assert f"merge_fingers: ota: {len(magic)} transistors merged into {len(merged)}" in done.stderr

    widths = {"magic": defaultdict(float), "merged": defaultdict(float)}
    fingers = {"magic": Counter(), "merged": Counter()}
    for kind, devices in (("magic", magic), ("merged", merged)):
        for _, model, params in devices.values():
            widths[kind][model] += number(params["w"])
            fingers[kind][model] += round(number(params.get("ng", "1")))
    assert widths["magic"].keys() == widths["merged"].keys() == {"sg13_hv_nmos", "sg13_hv_pmos"}
    for model in widths["magic"]:
        assert math.isclose(widths["merged"][model], widths["magic"][model], rel_tol=1e-9)
    assert fingers["merged"] == fingers["magic"]

    assert math.isclose(capacitance(target.read_text()), capacitance(extracted.read_text()), rel_tol=1e-12)
    assert capacitance(extracted.read_text()) > 1e-12
