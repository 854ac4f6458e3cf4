import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "decimator.sv"
BENCH = ROOT / "benches" / "decimator_reset_tb.sv"


class BenchError(Exception):
    pass


def unknown_outputs(text):
    found = re.findall(r"^unknown_outputs = (\d+)$", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise BenchError("the reset test printed no single unknown_outputs")
    return int(found[0])


def run(folder, rtl=RTL):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "decimator_reset_tb.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(rtl), str(BENCH)], capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed:\n{result.stderr}")
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    (folder / "reset.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp failed:\n{result.stderr}")
    return result.stdout, unknown_outputs(result.stdout)


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "build/decim_reset")
    try:
        text, unknown = run(folder)
    except BenchError as error:
        print(f"decim_reset: {error}", file=sys.stderr)
        return 1
    for line in text.splitlines():
        if line.startswith("reset test"):
            print(line)
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
