import argparse
import datetime
import json
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model as bench  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
WORK = ROOT / "build" / "records"
POWERS_DBM = tuple(range(-40, -5, 5))
TEST_POWER_DBM = -30
LIMIT_DB = 8.0

# The threshold rule of the self-test: VTH = V_flip - S, with S by step.
STEP_THRESHOLD_MV = {"lo": 8.0, "hi": 9.5, "both": 9.5}
OFFSETS_DB = (-10, -8, -6, -4, -2, 0)

# The model's resonators need 2 ps steps at 5.25 GHz. At 20 ps the trapezoidal rule
# warps every resonance by about 4 percent, and the fall at -30 dBm read 12 in place of 22 mV.
STEP = 2e-12
SETTLE = 160e-9
AVERAGE = 20e-9


def emf(power_dbm):
    """Source EMF amplitude for a power available into 50 ohm."""
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (power_dbm / 10))


def stamp():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                           text=True).stdout.strip()
    return f"{datetime.date.today().isoformat()}, commit {commit or 'unknown'}{' with local changes' if dirty else ''}"


# FITS
def fits(samples):
    """Fitted parameters of each corner (and mismatch sample) from the model bench, with failures named."""
    out = WORK / ("fits_mismatch" if samples else "fits")
    log = WORK / f"fits_{samples}.log"
    out.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as handle:
        subprocess.run(["env", "MODEL_DETECTOR_STEP=2p", "signoff", "sim", "signoff/wadband.toml", "model", "--corner", ",".join(CORNERS),
                        "--samples", str(samples), "-j", "2", "--out", str(out)], cwd=ROOT, stdout=handle, stderr=handle)
    found, failed = {}, {}
    for corner in CORNERS:
        names = [corner] if not samples else [f"{corner}_sample_{index}" for index in range(1, samples + 1)]
        for name in names:
            path = out / "spec" / "model" / name / "model_fit.json"
            if path.exists():
                found[name] = json.loads(path.read_text())
            else:
                failed[name] = f"no fit, see {path.parent.relative_to(ROOT)}/command.log"
    return found, failed


# MODEL RUNS
def detector_levels(folder, name, fit, cases):
    """Mean det over the last 20 ns of a 160 ns tone for each case of (scale_lo, scale_hi, a_lo, a_hi, en_lo, en_hi)."""
    parameters = dict(fit["parameters"])
    gm_lo, gm_hi = parameters.pop("gm_lo"), parameters.pop("gm_hi")
    values = " ".join(f"{key}={value:.6e}" for key, value in parameters.items())
    lines = []
    for index, (scale_lo, scale_hi, a_lo, a_hi, en_lo, en_hi) in enumerate(cases):
        lines += [f"alterparam scale_lo={scale_lo:.6e}", f"alterparam scale_hi={scale_hi:.6e}",
                  f"alterparam a_lo={a_lo:.6e}", f"alterparam a_hi={a_hi:.6e}",
                  f"alterparam en_lo={en_lo * fit['vdd']:.4f}", f"alterparam en_hi={en_hi * fit['vdd']:.4f}", "reset",
                  f"tran {STEP:.1e} {SETTLE:.3e} 0 {STEP:.1e}", "let level = -1",
                  f"meas tran level avg v(det) from={SETTLE - AVERAGE:.3e} to={SETTLE:.3e}",
                  f"echo \"case_{index} = $&level\""]
    control = "\n".join(lines)
    text = f"""wadband model record: {name}
.param vdd={fit['vdd']}
.param scale_lo=1 scale_hi=1 a_lo=0 a_hi=0 en_lo={fit['vdd']} en_hi={fit['vdd']}
.model wadband_fit wadband_model ({values} gm_lo={{{gm_lo:.6e}*scale_lo}} gm_hi={{{gm_hi:.6e}*scale_hi}})

vdd vdd 0 {{vdd}}
nmodel vdd 0 rfin_lo rfin_hi rfout en_lo en_hi det wadband_fit
ven_lo en_lo_src 0 dc {{en_lo}}
ren_lo en_lo_src en_lo 1k
ven_hi en_hi_src 0 dc {{en_hi}}
ren_hi en_hi_src en_hi 1k
vlo src_lo 0 dc 0 sin(0 {{a_lo}} {bench.F_LO})
rs_lo src_lo rfin_lo 50
vhi src_hi 0 dc 0 sin(0 {{a_hi}} {bench.F_HI})
rs_hi src_hi rfin_hi 50
rload rfout 0 50

.control
pre_osdi {bench.OSDI}
set num_threads=1
{control}
.endc
.end
"""
    report = bench.run(folder, re.sub(r"\W", "_", name), text)
    levels = {int(index): float(value) for index, value in re.findall(r"(?m)^case_(\d+) = (\S+)", report)}
    if sorted(levels) != list(range(len(cases))) or not np.all(np.isfinite(list(levels.values()))):
        raise bench.BenchError(f"model run {name} gave {len(levels)} of {len(cases)} det levels")
    return [levels[index] for index in range(len(cases))]


# DETECTOR RESPONSE
def detector_response(found, failed):
    folder = WORK / "detector"
    folder.mkdir(parents=True, exist_ok=True)
    cases = [(1, 1, 0, 0, 1, 1)]
    cases += [(1, 1, emf(power), 0, 1, 1) for power in POWERS_DBM]
    cases += [(1, 1, 0, emf(power), 1, 1) for power in POWERS_DBM]
    fitted = [corner for corner in CORNERS if corner in found]
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = dict(zip(fitted, pool.map(lambda corner: detector_levels(folder, f"detector {corner}", found[corner], cases),
                                         fitted)))
    rows = []
    for corner in CORNERS:
        if corner not in found:
            rows.append(f"| {corner} | {failed[corner]} |" + " |" * len(POWERS_DBM))
            continue
        levels = runs[corner]
        idle = levels[0]
        count = len(POWERS_DBM)
        for band, start in (("2.14 GHz", 1), ("5.25 GHz", 1 + count)):
            shifts = [1e3 * (idle - level) for level in levels[start:start + count]]
            rows.append(f"| {corner} | {band} | {idle:.3f} | " + " | ".join(f"{shift:.1f}" for shift in shifts) + " |")
    heading = "| Corner | Tone | Idle det (V) | " + " | ".join(f"{power} dBm" for power in POWERS_DBM) + " |"
    rule = "|" + "---|" * (3 + len(POWERS_DBM))
    law = ", ".join(f"{corner} {found[corner]['figures']['det_law_err_mv']:.1f} mV" for corner in CORNERS if corner in found)
    text = f"""# Detector response on the model

The detector's fall below its idle level (mV) for one tone into its own input, both bands enabled, from the
behavioural model fitted at each corner by the model bench (detector block at 2 ps steps). Made by `make detector-record` on {stamp()}.

{heading}
{rule}
{chr(10).join(rows)}

The model's gain is linear, while the extracted core compresses by 0.24 dB at -22 dBm at worst (compress_hi at ss_hot
in the CI run of c56378d), and with one tone the load node leaves the devices' 1.6 V rating above about -21 dBm at
ff_cold (large_signal in that run), so the -15 and -10 dBm columns show the detector law alone. The law is fitted on the detector block up to 0.6 V of node amplitude (about -15 dBm), and the
largest fit error over that span is {law}.
"""
    (ROOT / "doc" / "detector_response.md").write_text(text)
    return text


# SELF-TEST BOUNDARY
def boundary(offsets, shifts, threshold):
    """Gain offset at which the shift equals the threshold, from log shift against dB."""
    shifts = np.asarray(shifts)
    if shifts[-1] < threshold:
        return None, "above the good part's gain"
    if shifts[0] >= threshold:
        return None, f"below {offsets[0]} dB"
    index = int(np.nonzero(shifts >= threshold)[0][0])
    low, high = index - 1, index
    slope = (math.log(shifts[high]) - math.log(shifts[low])) / (offsets[high] - offsets[low])
    return offsets[low] + (math.log(threshold) - math.log(shifts[low])) / slope, ""


def selftest_boundary(nominal, mismatch, failed):
    folder = WORK / "boundary"
    folder.mkdir(parents=True, exist_ok=True)
    amplitude = emf(TEST_POWER_DBM)
    cases = [(1, 1, 0, 0, 1, 1)]
    for offset in OFFSETS_DB:
        scale = 10 ** (offset / 20)
        cases.append((scale, 1, amplitude, 0, 1, 0))
        cases.append((1, scale, 0, amplitude, 0, 1))
        cases.append((scale, scale, amplitude, amplitude, 1, 1))
    fits_by_name = {**nominal, **mismatch}
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = dict(zip(fits_by_name, pool.map(lambda item: detector_levels(folder, f"boundary {item[0]}", item[1], cases),
                                               fits_by_name.items())))
    results = {}
    for name, fit in fits_by_name.items():
        levels = runs[name]
        idle = levels[0]
        figures = fit["figures"]
        gains = {"lo": figures["model_s21_lo_db"], "hi": figures["model_s21_hi_db"],
                 "both": min(figures["model_s21_lo_db"], figures["model_s21_hi_db"])}
        result = {}
        for position, step in enumerate(("lo", "hi", "both")):
            shifts = [1e3 * (idle - level) for level in levels[1 + position::3]]
            offset, note = boundary(OFFSETS_DB, shifts, STEP_THRESHOLD_MV[step])
            at_limit = None
            if LIMIT_DB - gains[step] >= OFFSETS_DB[0]:
                at_limit = float(np.exp(np.interp(LIMIT_DB - gains[step], OFFSETS_DB, np.log(shifts))))
            result[step] = {"s21": gains[step], "boundary": None if offset is None else gains[step] + offset,
                            "note": note, "shift_at_limit": at_limit}
        results[name] = result

    rows, misses = [], []
    for corner in CORNERS:
        names = [name for name in results if name == corner or name.startswith(f"{corner}_sample_")]
        for step, label in (("lo", "2.14 GHz alone"), ("hi", "5.25 GHz alone"), ("both", "both bands")):
            nominal_row = results.get(corner, {}).get(step)
            spread = [results[name][step]["boundary"] for name in names if name != corner]
            cells = [corner, label, f"{STEP_THRESHOLD_MV[step]:.1f}"]
            if nominal_row and nominal_row["boundary"] is not None:
                cells += [f"{nominal_row['s21']:.2f}", f"{nominal_row['boundary']:.2f}"]
            else:
                cells += [f"{nominal_row['s21']:.2f}" if nominal_row else "no fit", nominal_row["note"] if nominal_row else "no fit"]
            known = [value for value in spread if value is not None]
            cells.append(f"{min(known):.2f} to {max(known):.2f} ({len(known)} of {len(spread)})" if known else "none")
            at_limit = nominal_row["shift_at_limit"] if nominal_row else None
            cells.append(f"{at_limit:.2f}" if at_limit is not None else "not reached")
            rows.append("| " + " | ".join(cells) + " |")
            for name in names:
                entry = results[name][step]
                value = entry["boundary"]
                if step == "both":
                    continue
                if value is None or not LIMIT_DB < value < entry["s21"]:
                    where = entry["note"] if value is None else f"{value:.2f} dB"
                    misses.append(f"- {name}, {label}: boundary {where} against S21 {entry['s21']:.2f} dB")
    for name, reason in failed.items():
        misses.append(f"- {name}: {reason}")
    verdict = ("Single-band steps where a good part fails or a part at the limit passes:\n\n" + "\n".join(misses) if misses
               else "Every single-band boundary lies between the 8 dB limit and the part's own S21, at every corner and in every "
                    "sample, so a good part passes and a part at the limit is flagged.")
    alone = "not fitted"
    if "tt" in nominal:
        figures = nominal["tt"]["figures"]
        alone = f"{figures['alone_lo_db']:+.2f} dB at 2.14 GHz and {figures['alone_hi_db']:+.2f} dB at 5.25 GHz"
    text = f"""# Self-test boundary on the model

The band gain below which the self-test flags a part, with -30 dBm into each driven input and VTH = V_flip - S. The
latch offset cancels through V_flip, so the boundary is where the detector's fall from idle equals S. The model is
fitted at each corner by the model bench (detector block at 2 ps steps), nominal and with 8 mismatch samples of the
blocks (detector included), and the band's transconductance is scaled until the fall crosses S. A single-band step
runs with the other band disabled, which the model carries as each branch's gain ratio alone over concurrent ({alone}
at tt). S21 and the boundary are concurrent S21, the quantity that the 8 dB limit holds. Made by
`make selftest-boundary` on {stamp()}.

| Corner | Step | S (mV) | Model S21 (dB) | Boundary (dB) | Boundary over 8 samples (dB) | Fall at 8 dB (mV) |
|---|---|---|---|---|---|---|
{chr(10).join(rows)}

{verdict}

The both-bands step scales both branches together and takes the lower S21. Its boundary can fall below 8 dB, because
two tones move the detector further than one, so that step alone does not screen a band. A part with both bands at
that gain is flagged by the single-band steps. The fall at 8 dB of a single-band step is the model's counterpart of the
large_signal bench's limit_shift_lo and limit_shift_hi. The model holds the detector's idle level
fixed, so a level that has not recovered after an enable change is not in these figures; the function benches judge
that on the transistors.
"""
    (ROOT / "doc" / "selftest_boundary.md").write_text(text)
    return text


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("record", choices=("detector", "boundary"))
    arguments = parser.parse_args()
    if not bench.OSDI.exists():
        sys.exit(f"{bench.OSDI} is missing; run make model")
    WORK.mkdir(parents=True, exist_ok=True)
    try:
        nominal, failed = fits(0)
        if arguments.record == "detector":
            print(detector_response(nominal, failed))
        else:
            mismatch, failed_samples = fits(8)
            print(selftest_boundary(nominal, mismatch, {**failed, **failed_samples}))
    except bench.BenchError as error:
        sys.exit(f"model record: {error}")


if __name__ == "__main__":
    main()
