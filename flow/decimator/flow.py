import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

CONFIG = "flow/decimator/config.mk"
SDC = "flow/decimator/constraint.sdc"
TIMING = "flow/decimator/timing.tcl"
WORK = Path("build/flow/decimator")
STAGES = ["synth", "floorplan", "place", "cts", "route", "finish"]
CORES = "2"

# the stock platform's libraries, one OpenSTA run for each
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


class FlowError(Exception):
    pass


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not Path(home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    return Path(home)


def run_stages(home):
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    # abc hangs where TMPDIR is long
    env = dict(os.environ, TMPDIR="/tmp")
    log = WORK / "make.log"
    with open(log, "w") as handle:
        for stage in STAGES:
            print(f"decim_flow: {stage}", flush=True)
            command = [
                "make", "-f", str(home / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
                f"WORK_HOME={WORK}", f"NUM_CORES={CORES}", stage,
            ]
            if subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env).returncode != 0:
                raise FlowError(f"the flow stopped in {stage}, see {log}")


def parse_timing(text):
    figures = {}
    for name in ("setup_slack_ns", "hold_slack_ns", "derate_pct"):
        found = re.findall(rf"^{name} (\S+)$", text, flags=re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"the timing report has no single {name}")
        try:
            figures[name] = float(found[0])
        except ValueError as error:
            raise FlowError(f"the timing report's {name} reads {found[0]}") from error
    return figures


def corner_timing(home, corner, library):
    results = WORK / "results" / "ihp-sg13g2" / "decimator" / "base"
    env = dict(
        os.environ,
        ODB=str(results / "6_final.odb"),
        SPEF=str(results / "6_final.spef"),
        SDC=SDC,
        LIBERTY=str(home / "platforms" / "ihp-sg13g2" / "lib" / library),
    )
    result = subprocess.run(
        ["openroad", "-exit", "-no_splash", TIMING], capture_output=True, text=True, env=env
    )
    (WORK / f"timing_{corner}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"OpenSTA failed at the {corner} corner:\n{result.stderr}")
    return parse_timing(result.stdout)


def route_violations(metrics_path):
    try:
        metrics = json.loads(Path(metrics_path).read_text())
        return int(metrics["detailedroute__route__drc_errors"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise FlowError(f"no detailed-route violation count in {metrics_path}: {error}") from error


def main():
    try:
        home = flow_home()
        run_stages(home)
        timing = {corner: corner_timing(home, corner, library) for corner, library in CORNERS.items()}
        violations = route_violations(WORK / "logs" / "ihp-sg13g2" / "decimator" / "base" / "5_2_route.json")
    except FlowError as error:
        print(f"decim_flow: {error}", file=sys.stderr)
        return 1
    for corner, figures in timing.items():
        print(f"setup_slack_{corner}_ns = {figures['setup_slack_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {figures['hold_slack_ns']:.4f}")
    print(f"derate_pct = {min(figures['derate_pct'] for figures in timing.values()):.3f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
