#!/usr/bin/env python3
"""Run benches one corner at a time with `signoff sim` and write their output as a Markdown record."""

import argparse
import datetime
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# The two self-test benches (first, as they take longest), since a slow enable once
# broke the self-test at three of the crossings, then the shortest bench of each
# block and the enable bench
CROSSING_BENCHES = [
    "function", "function_single",
    "sp", "ports", "nf_lo", "nf_hi", "stab", "ringdown", "startup", "open_enables",
    "lna_block", "buffer_block", "latch_block", "large_signal", "enable",
]


def read_config(path):
    """The configuration with its includes, as one list of corners and one of benches."""
    with open(ROOT / path, "rb") as handle:
        config = tomllib.load(handle)
    corners = list(config.get("corner", []))
    benches = [bench["name"] for bench in config.get("bench", [])]
    if "include" in config:
        more_corners, more_benches = read_config(config["include"])
        corners = more_corners + corners
        benches = more_benches + benches
    return corners, benches


def run_bench(target, config, bench, corners, schematic, jobs, samples):
    """Run one bench at every corner in one signoff command, corners side by side.

    Each record's runs have a folder of their own, so two records can run at once."""
    command = ["signoff", "sim", config, bench, "--corner", ",".join(corners), "-j", str(jobs),
               "--out", f"build/signoff/sweep_{target}_{bench}"]
    if schematic:
        command.append("--schematic")
    if samples:
        command += ["--samples", str(samples)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    lines = done.stdout.splitlines()
    # With samples, signoff prints one line a corner for the nominal run and one that
    # sums up the samples ("BENCH CORNER mismatch: name=least..greatest").
    runs = [name for corner in corners for name in [corner] + ([f"{corner} mismatch"] if samples else [])]
    results = []
    for corner in runs:
        figures = [line for line in lines if line.startswith(f"{bench} {corner}:")]
        ran = len(figures) == 1 and "ngspice" not in figures[0].split(":", 1)[1][:12]
        tail = [] if ran else figures + (done.stdout + done.stderr).strip().splitlines()[-5:]
        results.append((corner, ran, figures, tail))
    rows = [line for line in lines if line.startswith("row ")]
    return bench, (results, rows)


def commit_name():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return head + (" with uncommitted changes" if dirty else "")


def write_report(args, results, corners, benches, commit):
    missed = []
    failed = []
    flag = " --schematic" if args.schematic else ""
    lines = [
        f"# {args.title}",
        "",
        f"This file is written by scripts/sweep.py (`make {args.target}`), run on {datetime.date.today().isoformat()}"
        f" at commit {commit}.",
        f"Each bench ran once with `signoff sim {args.config} BENCH --corner CORNER{flag}`, " + (
            f"nominal and with {args.samples} mismatch samples a corner." if args.samples else "without mismatch."),
        "The lines below are signoff's own output, copied unchanged.",
        "",
        "| Corner | Process | Supply | Temperature | Passives |",
        "|---|---|---|---|---|",
    ]
    for corner in corners:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} V | {corner['temp']} C "
                     f"| {corner.get('res', 'typ')} |")
    lines.append("")
    for bench in benches:
        lines += [f"## {bench}", ""]
        runs, rows = results[bench]
        for corner, ran, figures, tail in runs:
            if not ran:
                failed.append(f"{bench} at {corner}")
                lines += [f"- {corner}: the bench did not run. Its last output:", "", "```"]
                lines += tail + ["```", ""]
                continue
            lines += [f"- {figures[0]}"]
        if rows:
            lines += ["", "Rows over these corners:", ""]
        for row in rows:
            if ", met" not in row:
                missed.append(row)
            lines.append(f"- {row}")
        lines.append("")
    lines += ["## Summary", ""]
    if not missed and not failed:
        names = ", ".join(corner["name"] for corner in corners)
        lines.append(f"Every row was met at every corner run here ({names}).")
    for row in missed:
        lines.append(f"- not met: {row}")
    for item in failed:
        lines.append(f"- did not run: {item}")
    lines.append("")
    (ROOT / args.output).write_text("\n".join(lines))
    return missed, failed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="crossings/crossings.toml")
    parser.add_argument("--corners", help="comma-separated corner names (default: the config's own corners)")
    parser.add_argument("--bench", action="append", help="run only this bench (repeatable)")
    parser.add_argument("--all-benches", action="store_true", help="every bench of the configuration")
    parser.add_argument("--schematic", action="store_true", help="simulate the schematic of drawn cells")
    parser.add_argument("--output", default="doc/crossings.md")
    parser.add_argument("--title", default="Crossing runs")
    parser.add_argument("--target", default="crossings", help="make target named in the record")
    parser.add_argument("--samples", type=int, default=0, help="mismatch samples a corner besides the nominal run")
    parser.add_argument("--workers", type=int, default=3, help="benches run side by side")
    parser.add_argument("--jobs", type=int, default=3, help="corners of one bench run side by side")
    args = parser.parse_args()

    all_corners, config_benches = read_config(args.config)
    if args.corners:
        wanted = args.corners.split(",")
        corners = [corner for corner in all_corners if corner["name"] in wanted]
        unknown = set(wanted) - {corner["name"] for corner in corners}
        if unknown:
            parser.error(f"unknown corner: {' '.join(sorted(unknown))}")
    else:
        with open(ROOT / args.config, "rb") as handle:
            own = {corner["name"] for corner in tomllib.load(handle).get("corner", [])}
        corners = [corner for corner in all_corners if corner["name"] in own]

    benches = config_benches if args.all_benches else CROSSING_BENCHES
    if args.bench:
        benches = args.bench
    unknown = set(benches) - set(config_benches)
    if unknown:
        parser.error(f"bench not in {args.config}: {' '.join(sorted(unknown))}")

    names = [corner["name"] for corner in corners]
    commit = commit_name()
    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        results = dict(pool.map(lambda bench: run_bench(args.target, args.config, bench, names, args.schematic, args.jobs, args.samples), benches))
    missed, failed = write_report(args, results, corners, benches, commit)
    print(f"{args.output}: {len(missed)} rows not met, {len(failed)} runs failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
