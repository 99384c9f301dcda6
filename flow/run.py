#!/usr/bin/env python3
"""Take the sequencer through the kit's stock OpenROAD flow and print its violations and worst slack."""

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
DESIGN = Path("ihp-sg13g2") / "selftest" / "base"
NUM_CORES = 2
# In CI the flow shares the eight cores with about 32 ngspice runs of the spec phase. Beside
# seven runs it took 170 s, and under the spec phase it was still routing after 840 s (CI of
# commit 717f496). Like the long benches, it is allowed 45 minutes.
TIMEOUT_S = 2700


def fail(message):
    print(f"ERROR: {message}")
    sys.exit(1)


def read_json(path):
    try:
        with open(path) as handle:
            return json.load(handle)
    except (OSError, ValueError) as error:
        fail(f"cannot read {path.relative_to(ROOT)}: {error}")


def metric(metrics, key, path):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        fail(f"{path.relative_to(ROOT)} has no number for {key}")
    return value


def read_text(path):
    try:
        return path.read_text()
    except OSError as error:
        fail(f"cannot read {path.relative_to(ROOT)}: {error}")


def run_flow():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        fail("FLOW_HOME does not point at the OpenROAD flow")
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)

    # signoff sets OMP_NUM_THREADS to 1, so the flow would find one core by itself.
    environment = dict(os.environ, PROJECT_ROOT=str(ROOT))
    command = [
        "make", "-f", str(Path(flow_home, "Makefile")),
        f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
        f"WORK_HOME={WORK}",
        f"NUM_CORES={NUM_CORES}",
    ]
    with open(WORK / "flow.log", "w") as log:
        try:
            done = subprocess.run(command, cwd=WORK, env=environment, stdout=log,
                                  stderr=subprocess.STDOUT, timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            fail(f"the flow ran longer than {TIMEOUT_S} s, see build/flow/flow.log")
    if done.returncode != 0:
        print((WORK / "flow.log").read_text()[-4000:])
        fail(f"the flow stopped with code {done.returncode}, see build/flow/flow.log")


def main():
    run_flow()
    logs = WORK / "logs" / DESIGN

    # ROUTING AND ANTENNA
    route_path = logs / "5_2_route.json"
    route = read_json(route_path)
    drc_errors = metric(route, "detailedroute__route__drc_errors", route_path)
    antenna_nets = metric(route, "detailedroute__antenna__violating__nets", route_path)
    antenna_pins = metric(route, "detailedroute__antenna__violating__pins", route_path)

    # TIMING
    # The finish report's worst slacks cover both corners, which the flow loads together.
    # A report without both libraries or without the derate in its SDC is no sign-off.
    report_log = read_text(logs / "6_report.log")
    for corner in ("slow", "fast"):
        if f"read_liberty -corner {corner} " not in report_log:
            fail(f"the finish report did not read the {corner} corner's Liberty")
    final_sdc = read_text(WORK / "results" / DESIGN / "6_final.sdc")
    if "set_timing_derate -early 0.95" not in final_sdc or "set_timing_derate -late 1.05" not in final_sdc:
        fail("6_final.sdc lacks the 5 percent derate")
    report_path = logs / "6_report.json"
    report = read_json(report_path)
    setup = metric(report, "finish__timing__setup__ws", report_path)
    hold = metric(report, "finish__timing__hold__ws", report_path)
    cells = metric(report, "finish__design__instance__count__stdcell", report_path)

    print(f"drc_errors = {drc_errors}")
    print(f"antenna_nets = {antenna_nets}")
    print(f"antenna_pins = {antenna_pins}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"cells = {cells}")
    print(f"violations = {drc_errors + antenna_nets + antenna_pins}")
    print(f"worst_slack_ns = {min(setup, hold):.4f}")


if __name__ == "__main__":
    main()
