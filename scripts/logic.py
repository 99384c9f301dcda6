#!/usr/bin/env python3
"""Run the sequencer's self-checking testbench and its reset test in Icarus, and print their counts."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "selftest.sv"
TIMEOUT_S = 600

# testbench, figures that it prints
BENCHES = [
    (ROOT / "benches" / "logic" / "selftest_tb.sv", ["failures", "wake_failures"]),
    (ROOT / "benches" / "logic" / "selftest_reset_tb.sv", ["unknown_outputs"]),
]


def fail(message):
    print(f"ERROR: {message}")
    sys.exit(1)


def check_icarus():
    try:
        done = subprocess.run(["iverilog", "-V"], capture_output=True, text=True)
    except FileNotFoundError:
        fail("iverilog is not on PATH")
    match = re.search(r"Icarus Verilog version (\d+)", done.stdout + done.stderr)
    if not match:
        fail("iverilog printed no version")
    if int(match.group(1)) < 12:
        fail(f"iverilog {match.group(1)} is too old, 12 or newer is needed")


def run_bench(bench, figures, work, under_signoff):
    image = work / (bench.stem + ".vvp")
    image.unlink(missing_ok=True)
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image), str(RTL), str(bench)],
        capture_output=True, text=True,
    )
    print(compiled.stdout + compiled.stderr, end="")
    if compiled.returncode != 0 or not image.is_file():
        fail(f"{bench.name} did not compile")

    # Under signoff a non-zero exit voids the figure, so the testbench is told to
    # print its count and finish normally. By hand it stops with $fatal on a failure.
    command = ["vvp", "-n", str(image)]
    if under_signoff:
        command.append("+figures_only")
    try:
        ran = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        fail(f"{bench.name} ran longer than {TIMEOUT_S} s")
    output = ran.stdout + ran.stderr

    # The figures are printed once, by main, after both testbenches have run.
    for line in output.splitlines():
        if not any(line.startswith(f"{figure} =") for figure in figures):
            print(line)
    counts = []
    for figure in figures:
        values = re.findall(rf"^{figure} = (\d+)$", ran.stdout, re.MULTILINE)
        if len(values) != 1:
            fail(f"{bench.name} printed {len(values)} lines of {figure}, not one")
        counts.append((figure, int(values[0])))
    finished = "$finish called" in output
    stopped = ran.returncode != 0 and "FATAL" in output
    failed = any(value > 0 for _, value in counts)
    if not (ran.returncode == 0 and finished) and not (stopped and failed and not under_signoff):
        fail(f"{bench.name} ended with code {ran.returncode} and did not finish")
    return counts


def main():
    under_signoff = "SIGNOFF_DIR" in os.environ
    work = Path(os.environ["SIGNOFF_DIR"]) if under_signoff else ROOT / "build" / "logic"
    work.mkdir(parents=True, exist_ok=True)
    check_icarus()
    counts = [count for bench, figures in BENCHES for count in run_bench(bench, figures, work, under_signoff)]
    for figure, value in counts:
        print(f"{figure} = {value}")
    if not under_signoff and any(value != 0 for _, value in counts):
        sys.exit(1)


if __name__ == "__main__":
    main()
