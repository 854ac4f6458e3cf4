import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.capacitors import nominal_path, random_mismatch  # noqa: E402
from model.decimator import WIDTH, decimate, pin_bits  # noqa: E402
from model.loop import run_paths  # noqa: E402
from model.spectrum import coherent_frequency, tone  # noqa: E402

K = 15 / 16
SEED = 20261220
CLOCKS = 1200
RTL = ROOT / "rtl" / "decimator.sv"
BENCH = ROOT / "benches" / "decimator_tb.sv"


class BenchError(Exception):
    pass


@dataclass
class Case:
    name: str
    signal: str
    da_delay_ns: float
    db_delay_ns: float
    skew_ns: float


# the comparator resolves within 3 ns of its strobe; the last case has the bits
# change 0.5 ns after their edges and the decimator's clock 1 ns late, which
# takes the next DA wherever DA is sampled on the rising edge
CASES = [
    Case("dc", "dc", 3.0, 3.0, 0.0),
    Case("sine", "sine", 3.0, 3.0, 0.0),
    Case("late_clock", "sine", 0.5, 0.5, 1.0),
]


def model_input(signal, clocks=CLOCKS):
    events = 2 * clocks + 1
    if signal == "dc":
        return np.full(events, 0.4)
    if signal == "sine":
        return tone(events, 0.5, coherent_frequency(25e3, 2 * clocks), phase=0.3)
    raise BenchError(f"unknown signal {signal}")


def streams(signal, clocks=CLOCKS, seed=SEED):
    """Decisions of paths A and B with fixed-seed capacitor mismatch."""
    generator = np.random.default_rng(seed)
    path_a = random_mismatch(nominal_path(K), generator)
    path_b = random_mismatch(nominal_path(K), generator)
    run = run_paths(path_a, path_b, model_input(signal, clocks))
    return run.bits_a.astype(int), run.bits_b.astype(int)


def write_stimulus(path, bits_a, bits_b):
    lines = [f"{a} {b}\n" for a, b in zip(pin_bits(bits_a), pin_bits(bits_b))]
    Path(path).write_text("".join(lines))


def signed(bits):
    value = int(bits, 2)
    return value - (1 << WIDTH) if bits[0] == "1" else value


def read_words(text):
    """Words the testbench printed, None for one with an unknown bit, and the pairs it drove."""
    words = []
    pairs = None
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "word":
            if len(fields) != 3 or len(fields[2]) != WIDTH or len(fields[1]) != 1:
                raise BenchError(f"garbled line: {line}")
            valid, bits = fields[1].lower(), fields[2].lower()
            if set(valid + bits) - set("01xz"):
                raise BenchError(f"garbled line: {line}")
            words.append(signed(bits) if valid == "1" and set(bits) <= set("01") else None)
        elif fields[0] == "end":
            if len(fields) != 5 or fields[1] != "pairs" or fields[3] != "words":
                raise BenchError(f"garbled line: {line}")
            pairs = int(fields[2])
    if pairs is None:
        raise BenchError("the testbench did not reach its end")
    return words, pairs


def compare(words, expected):
    """(compared, failures): every expected word counts, missing, extra and unknown ones fail."""
    expected = [int(value) for value in expected]
    if not expected:
        raise BenchError("no expected words")
    failures = sum(1 for got, want in zip(words, expected) if got is None or got != want)
    failures += abs(len(words) - len(expected))
    return len(expected), failures


def compile_bench(folder, rtl=RTL):
    binary = Path(folder) / "decimator_tb.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(rtl), str(BENCH)], capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed:\n{result.stderr}")
    return binary


def run_case(binary, folder, case):
    bits_a, bits_b = streams(case.signal)
    stimulus = Path(folder) / f"{case.name}.txt"
    write_stimulus(stimulus, bits_a, bits_b)
    command = [
        "vvp", "-n", str(binary), f"+stimulus={stimulus}",
        f"+da_delay={case.da_delay_ns}", f"+db_delay={case.db_delay_ns}", f"+skew={case.skew_ns}",
    ]
    result = subprocess.run(command, capture_output=True, text=True)
    (Path(folder) / f"{case.name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp failed on {case.name}:\n{result.stderr}")
    words, pairs = read_words(result.stdout)
    if pairs != len(bits_a):
        raise BenchError(f"{case.name}: the testbench drove {pairs} of {len(bits_a)} pairs")
    return compare(words, decimate(bits_a, bits_b))


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "build/decim_bench"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        binary = compile_bench(folder)
        total_compared = total_failures = 0
        for case in CASES:
            compared, failures = run_case(binary, folder, case)
            print(f"{case.name}: {compared} words, {failures} failing", flush=True)
            total_compared += compared
            total_failures += failures
    except BenchError as error:
        print(f"decim_bench: {error}", file=sys.stderr)
        return 1
    print(f"failures = {total_failures}")
    print(f"compared = {total_compared}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
