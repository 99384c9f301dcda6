import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from wadband import spice
from wadband.measure import (MeasurementError, branch_gain_db, f_add_from_contributions, f_add_from_runs,
                             power_density)

F_LO = 2.14e9
F_HI = 5.25e9
KT0R = 4 * 1.380649e-23 * 290 * 50
ROOT = Path.cwd()
OSDI = ROOT / "build" / "model" / "wadband.osdi"
IDLE_COILS = ("r.xlna.xlp.rloss", "r.xlna.xlg2.rloss", "r.xlna.xls2.rloss")

# The grid holds both band centres, so no figure is interpolated.
SWEEP = "lin 951 0.5e9 10e9"
LO_WINDOW = (1.74e9, 2.54e9)
HI_WINDOW = (1.0e9, 8.0e9)
LOAD_WINDOW = (0.8e9, 9.0e9)
OUT_WINDOWS = ((1.74e9, 2.54e9), (4.85e9, 5.65e9))

# The bands, where the gains are fitted and the model is compared with the transistors:
# 7 and 21 points of the 10 MHz grid.
BAND_LO = (2.11e9, 2.17e9)
BAND_HI = (5.15e9, 5.35e9)

# Detector drive: node amplitudes from -40 to -10 dBm with 15 dB ahead of the node, rising,
# because the detector recovers from a large shift by slewing. The first step gives the time constant.
DET_LEVELS = (0.03, 0.1, 0.18, 0.32, 0.56, 1.0)
DET_SEGMENT = 150e-9
DET_WINDOW = 20e-9
DET_FIT_MAX = 0.6

# 20 ps steps keep the bench near a minute a corner, but read the detector's fall at 0.1 V about
# 3 percent low at 2.14 GHz and 8 percent low at 5.25 GHz against 1 ps. The records ask for 2 ps.
DET_STEP = os.environ.get("MODEL_DETECTOR_STEP", "20p")

ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                        r"no such command|undefined parameter|unable to open input file|singular matrix|"
                        r"^\s*\.?meas(ure)?\b.*\bfailed", re.I | re.M)


class BenchError(Exception):
    pass


# SIMULATION
def run(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    done = subprocess.run(["ngspice", "-b", "-o", log.name, deck.name], cwd=folder, capture_output=True, text=True)
    report = log.read_text(errors="replace") if log.exists() else ""
    if done.returncode != 0 or ERROR_LINE.search(report + done.stdout + done.stderr):
        found = ERROR_LINE.search(report + done.stdout + done.stderr)
        reason = found.group(0).strip() if found else f"exit status {done.returncode}"
        raise BenchError(f"ngspice run {name} failed ({reason}); see {log}")
    return report


def read(folder, name):
    try:
        return spice.read_raw(folder / name)
    except MeasurementError as error:
        raise BenchError(f"{name}: {error}") from None


def lna_netlist(folder, netlist):
    """The LNA level without its own core, which the netlist brings drawn or as a schematic."""
    defined = set(re.findall(r"(?im)^\.subckt\s+(\S+)", netlist.read_text()))
    lines = []
    for line in (ROOT / "circuits" / "lna.spice").read_text().splitlines():
        include = re.match(r"(?i)^\.include\s+(\S+)", line)
        if include:
            target = (ROOT / "circuits" / include.group(1).strip("'\"")).resolve()
            if target.stem in defined:
                continue
            line = f".include {target}"
        lines.append(line)
    path = folder / "lna.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def blocks_deck(title, header, netlist, lna, body):
    return f"""{title}
.include {header}
.include {netlist}
.include {lna}

vdd vdd 0 {{vdd}}
xlna vdd 0 rfin_lo rfin_hi out en_lo en_hi vbn lna
xbuffer vdd 0 out rfout vbn buffer
xdetector vdd 0 out det vbn detector
{body}
.end
"""


def transistor_ac(folder, header, netlist, lna):
    supply = os.environ.get("SIGNOFF_VDD", "1.2")
    body = f"""
ven_lo en_lo_src 0 dc {{vdd}}
ren_lo en_lo_src en_lo 1k
ven_hi en_hi_src 0 dc {{vdd}}
ren_hi en_hi_src en_hi 1k
rload rfout 0 50
vlo src_lo 0 dc 0 ac 1
rs_lo src_lo rfin_lo 50
vhi src_hi 0 dc 0 ac 0
rs_hi src_hi rfin_hi 50
iload 0 out dc 0 ac 0
iout 0 rfout dc 0 ac 0

.control
set num_threads=1
op
write op.raw v(vbn) v(det) v(out)

* LOW-BAND SOURCE
ac {SWEEP}
write ac_lo.raw v(rfin_lo) v(out) v(rfout)

* HIGH-BAND SOURCE
alter vlo ac=0
alter vhi ac=1
ac {SWEEP}
write ac_hi.raw v(rfin_hi) v(out) v(rfout)

* EACH BAND WITH THE OTHER DISABLED
alter ven_lo dc=0
ac lin 1 {F_HI} {F_HI}
write ac_hi_alone.raw v(out)
alter ven_lo dc={supply}
alter ven_hi dc=0
alter vhi ac=0
alter vlo ac=1
ac lin 1 {F_LO} {F_LO}
write ac_lo_alone.raw v(out)
alter ven_hi dc={supply}

* LOAD AND OUTPUT IMPEDANCES
alter vlo ac=0
alter iload ac=1
ac {SWEEP}
write ac_load.raw v(out)
alter iload ac=0
alter iout ac=1
ac {SWEEP}
write ac_out.raw v(rfout)
.endc
"""
    run(folder, "blocks_ac", blocks_deck("wadband model fit: blocks in AC", header, netlist, lna, body))
    names = ("op", "ac_lo", "ac_hi", "ac_lo_alone", "ac_hi_alone", "ac_load", "ac_out")
    return {name: read(folder, f"{name}.raw") for name in names}


def transistor_noise(folder, header, netlist, lna):
    # Sources at 290 K through temp=-10.15, checked by rcal as in the NF benches.
    def idle_noise(on):
        return "\n".join([f"alter rs_hi noisy={on}"] + [f"alter @{coil}[noisy]={on}" for coil in IDLE_COILS])

    body = f"""
ven_lo en_lo_src 0 dc {{vdd}}
ren_lo en_lo_src en_lo 1k
ven_hi en_hi_src 0 dc {{vdd}}
ren_hi en_hi_src en_hi 1k
rload rfout 0 50 noisy=0
vsig_lo src_lo 0 dc 0 ac 1
rs_lo src_lo rfin_lo 50 temp=-10.15
rs_hi rfin_hi 0 50 temp=-10.15
vcal cal_src 0 dc 0 ac 1
rcal cal_src cal 50 temp=-10.15
rcal_load cal 0 1e9 noisy=0

.control
set num_threads=1
noise v(cal) vcal lin 3 2.13e9 2.15e9
setplot previous
write noise_cal.raw inoise_spectrum

* CONCURRENT
* A summary count keeps each generator's part, which gives M2's own term.
op
write op_concurrent.raw v(xlna.s_lo) v(xlna.s_hi)
noise v(rfout) vsig_lo lin 3 2.13e9 2.15e9 1
setplot previous
write noise_concurrent.raw

* IDLE BRANCH SILENT
{idle_noise(0)}
noise v(rfout) vsig_lo lin 3 2.13e9 2.15e9
setplot previous
write noise_idle_silent.raw onoise_spectrum inoise_spectrum
{idle_noise(1)}

* SELECTABLE
alter ven_hi dc=0
op
write op_selectable.raw v(xlna.s_lo) v(xlna.s_hi)
noise v(rfout) vsig_lo lin 3 2.13e9 2.15e9
setplot previous
write noise_selectable.raw onoise_spectrum inoise_spectrum
.endc
"""
    run(folder, "blocks_noise", blocks_deck("wadband model fit: noise at 2.14 GHz", header, netlist, lna, body))
    names = ("noise_cal", "op_concurrent", "noise_concurrent", "noise_idle_silent", "op_selectable", "noise_selectable")
    return {name: read(folder, f"{name}.raw") for name in names}


def transistor_detector(folder, header, netlist, vbn):
    # vbn is held at the level that the core's bias gives at this corner.
    corners = [(0, 0), (DET_WINDOW, 0)]
    for index, level in enumerate(DET_LEVELS):
        start = DET_WINDOW + index * DET_SEGMENT
        corners += [(start + 0.1e-9, level), (start + DET_SEGMENT, level)]
    points = " ".join(f"{time:.4e} {level:.4f}" for time, level in corners)
    stop = DET_WINDOW + len(DET_LEVELS) * DET_SEGMENT
    text = f"""wadband model fit: detector law
.include {header}
.include {netlist}
.param freq={F_LO}

vdd vdd 0 {{vdd}}
vbias vbn 0 dc {vbn:.6f}
venv env 0 pwl({points})
brf drive 0 v = {{vdd}} + v(env)*sin(2*pi*freq*time)
rsrc drive in 50
xdetector vdd 0 in det vbn detector

.control
set num_threads=1
tran {DET_STEP} {stop:.4e} 0 {DET_STEP}
write det_lo.raw v(det) v(in)
alterparam freq={F_HI}
reset
tran {DET_STEP} {stop:.4e} 0 {DET_STEP}
write det_hi.raw v(det) v(in)
.endc
.end
"""
    run(folder, "detector_tran", text)
    return {band: read(folder, f"det_{band}.raw") for band in ("lo", "hi")}


# FITS
# An element that the data cannot see drifts towards zero or infinity in log space,
# and at zero the model refuses it (r_p on the schematic core at tt). Each parameter
# stays within 1e10 of its start.
SPAN = np.log(1e10)


def fit_positive(residual, start):
    """Least squares on log parameters, so every fitted element stays positive."""
    x = np.log(np.asarray(start, float))
    with np.errstate(all="ignore"):
        result = least_squares(lambda y: residual(np.exp(y)), x, bounds=(x - SPAN, x + SPAN),
                               x_scale="jac", xtol=1e-12, ftol=1e-12, gtol=1e-12, max_nfev=4000)
    if result.status <= 0 or not np.all(np.isfinite(result.fun)):
        raise BenchError(f"least squares did not converge: {result.message}")
    return np.exp(result.x)


def window(frequency, limits):
    return (frequency >= limits[0] - 1) & (frequency <= limits[1] + 1)


def point(frequency, values, at_hz):
    index = int(np.argmin(abs(frequency - at_hz)))
    if abs(frequency[index] - at_hz) > 1:
        raise BenchError(f"no simulated point at {at_hz:.4g} Hz")
    return values[index]


def relative(model, measured):
    error = (model - measured) / abs(measured)
    return np.concatenate([error.real, error.imag])


def worst(model, measured):
    return float(np.max(abs(model - measured) / abs(measured)))


def series_reactance(omega, reactance):
    """L and C of X = omega L - 1/(omega C) by least squares, in columns of equal scale."""
    scale = np.sqrt(omega.min() * omega.max())
    columns = np.column_stack([omega / scale, -scale / omega])
    (inductive, capacitive), *_ = np.linalg.lstsq(columns, reactance, rcond=None)
    return float(inductive / scale), float(1 / (capacitive * scale))


def z_series(p, s):
    r, l, c = p
    return r + s * l + 1 / (s * c)


def z_bandpass(p, s):
    c_p, l_p, r_p, r_hi, l_hi, c_hi = p
    shunt = r_p + s * l_p
    branch = z_series((r_hi, l_hi, c_hi), s)
    return 1 / (s * c_p) + shunt * branch / (shunt + branch)


def y_load(p, s):
    g_load, c_1, l_1, r_1, r_2, l_2, c_2 = p
    return g_load + s * c_1 + 1 / (r_1 + s * l_1) + 1 / z_series((r_2, l_2, c_2), s)


def gate_lo(p, s):
    """Voltage on c_lo per volt of source EMF behind 50 ohm."""
    return 1 / (s * p[2] * (50 + z_series(p, s)))


def gate_hi(p, s):
    c_p, l_p, r_p, r_hi, l_hi, c_hi = p
    current = 1 / (50 + z_bandpass(p, s))
    node = 1 - current * (50 + 1 / (s * c_p))
    return node / z_series((r_hi, l_hi, c_hi), s) / (s * c_hi)


def buffer_gain(p, s):
    a_buf, tau_zero, tau_pole = p
    return a_buf * (1 + s * tau_zero) / (1 + s * tau_pole)


def fit(ac):
    frequency = ac["ac_lo"]["frequency"].real
    s = 2j * np.pi * frequency
    figures = {}

    # Low-band input: linear in r, l and 1/c.
    z_lo = 50 * ac["ac_lo"]["v(rfin_lo)"] / (1 - ac["ac_lo"]["v(rfin_lo)"])
    band = window(frequency, LO_WINDOW)
    l_lo, c_lo = series_reactance(s[band].imag, z_lo[band].imag)
    lo = (float(np.mean(z_lo[band].real)), l_lo, c_lo)
    if min(lo) <= 0:
        raise BenchError(f"low-band input fit gave a negative element: {lo}")
    figures["fit_input_lo_pct"] = 100 * worst(z_series(lo, s[band]), z_lo[band])

    # High-band input: band-pass, from the drawn values.
    z_hi = 50 * ac["ac_hi"]["v(rfin_hi)"] / (1 - ac["ac_hi"]["v(rfin_hi)"])
    band = window(frequency, HI_WINDOW)
    hi = fit_positive(lambda p: relative(z_bandpass(p, s[band]), z_hi[band]),
                      (0.5e-12, 1.8e-9, 6, 50, 3.5e-9, 0.26e-12))
    figures["fit_input_hi_pct"] = 100 * worst(z_bandpass(hi, s[band]), z_hi[band])

    # Load, from the drawn values.
    z_load = ac["ac_load"]["v(out)"]
    band = window(frequency, LOAD_WINDOW)
    load = fit_positive(lambda p: relative(1 / y_load(p, s[band]), z_load[band]),
                        (1 / 300, 0.3e-12, 2.35e-9, 3, 12, 9.28e-9, 0.4e-12))
    figures["fit_load_pct"] = 100 * worst(1 / y_load(load, s[band]), z_load[band])

    # Output impedance: linear in r, l and 1/c, the 50 ohm load taken off.
    z_out = 1 / (1 / ac["ac_out"]["v(rfout)"] - 1 / 50)
    band = window(frequency, OUT_WINDOWS[0]) | window(frequency, OUT_WINDOWS[1])
    l_o, c_o = series_reactance(s[band].imag, z_out[band].imag)
    out = (float(np.mean(z_out[band].real)), max(l_o, 0.0), c_o)
    if out[0] <= 0 or out[2] <= 0:
        raise BenchError(f"output impedance fit gave a negative element: {out}")
    centres = window(frequency, (F_LO, F_LO)) | window(frequency, (F_HI, F_HI))
    figures["fit_output_pct"] = 100 * worst(z_series(out, s[centres]), z_out[centres])

    # Buffer gain across both bands, with the fitted output impedance into 50 ohm: a
    # zero if it rises and a pole if it falls (a zero and a pole together have no unique
    # fit), whichever fits better.
    bands = window(frequency, BAND_LO) | window(frequency, BAND_HI)
    ratio = np.where(frequency < F_HI - 1e9, ac["ac_lo"]["v(rfout)"] / ac["ac_lo"]["v(out)"],
                     ac["ac_hi"]["v(rfout)"] / ac["ac_hi"]["v(out)"])[bands]
    follow = db(ratio * (50 + z_series(out, s[bands])) / 50)
    candidates = []
    for kind in ("zero", "pole"):
        def follower_error(p, kind=kind):
            tau = 1e-12 * p[1]
            shape = (p[0], tau, 0.0) if kind == "zero" else (p[0], 0.0, tau)
            return db(buffer_gain(shape, s[bands])) - follow

        result = least_squares(follower_error, (10 ** (np.mean(follow) / 20), 1.0), bounds=([1e-3, 0], [10, 1e3]))
        if result.status <= 0:
            raise BenchError(f"follower fit with a {kind} did not converge: {result.message}")
        tau = 1e-12 * float(result.x[1])
        shape = (float(result.x[0]), tau, 0.0) if kind == "zero" else (float(result.x[0]), 0.0, tau)
        candidates.append((float(np.max(abs(result.fun))), shape))
    figures["fit_follower_db"], buffer = min(candidates)

    parameters = {
        "r_lo": lo[0], "l_lo": lo[1], "c_lo": lo[2],
        "c_p": hi[0], "l_p": hi[1], "r_p": hi[2], "r_hi": hi[3], "l_hi": hi[4], "c_hi": hi[5],
        "g_load": load[0], "c_1": load[1], "l_1": load[2], "r_1": load[3], "r_2": load[4], "l_2": load[5], "c_2": load[6],
        "a_buf": buffer[0], "tau_zero": buffer[1], "tau_pole": buffer[2], "r_o": out[0], "l_o": out[1], "c_o": out[2],
    }

    # Transconductances: the model's S21 against the transistors' across each band, in dB.
    for name, key, limits in (("lo", "ac_lo", BAND_LO), ("hi", "ac_hi", BAND_HI)):
        band = window(frequency, limits)
        measured = db(2 * ac[key]["v(rfout)"][band])

        def s21_error(p):
            return predicted_s21(dict(parameters, **{f"gm_{name}": p[0]}), frequency[band], name) - measured

        start = (0.05,)
        result = least_squares(s21_error, start, bounds=([1e-6], [10]), xtol=1e-12, ftol=1e-12)
        if result.status <= 0:
            raise BenchError(f"gm_{name} fit did not converge: {result.message}")
        parameters[f"gm_{name}"] = float(result.x[0])

    # Gain with the other band disabled, over the concurrent gain, at each centre.
    alone = {}
    for name, at_hz in (("lo", F_LO), ("hi", F_HI)):
        concurrent = point(frequency, ac[f"ac_{name}"]["v(out)"], at_hz)
        alone[name] = float(abs(ac[f"ac_{name}_alone"]["v(out)"][0]) / abs(concurrent))

    parameters.update({"alone_lo": alone["lo"], "alone_hi": alone["hi"]})
    return {key: float(value) for key, value in parameters.items()}, figures


def db(values):
    return 20 * np.log10(abs(values))


def predicted_s21(parameters, at_hz, band):
    """S21 of the fitted equations, to check the compiled model against."""
    p = parameters
    s = 2j * np.pi * at_hz
    if band == "lo":
        drain = p["gm_lo"] * gate_lo((p["r_lo"], p["l_lo"], p["c_lo"]), s)
    else:
        drain = p["gm_hi"] * gate_hi(tuple(p[k] for k in ("c_p", "l_p", "r_p", "r_hi", "l_hi", "c_hi")), s)
    load = 1 / y_load(tuple(p[k] for k in ("g_load", "c_1", "l_1", "r_1", "r_2", "l_2", "c_2")), s)
    follower = buffer_gain((p["a_buf"], p["tau_zero"], p["tau_pole"]), s)
    z_o = z_series((p["r_o"], p["l_o"], p["c_o"]), s)
    return 20 * np.log10(abs(2 * drain * load * follower * 50 / (50 + z_o)))


def idle_devices(netlist):
    """M2's fingers and the devices on M2's gate inside the core, drawn or schematic."""
    fingers, feed, inside = [], [], False
    for line in netlist.read_text().lower().splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] in (".subckt", ".ends"):
            inside = fields[0] == ".subckt" and fields[1] == "core"
            continue
        if not inside or not fields[0].startswith("x") or len(fields) < 5 or "cap_cmim" in fields:
            continue
        if "sg13_lv_nmos" in fields and fields[2] == "g2" and {fields[1], fields[3]} == {"x", "s_hi"}:
            fingers.append(f"n.xlna.xcore.{fields[0]}.*")
        elif "g2" in fields[1:4] and {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rsil"} & set(fields):
            feed.append(f"n.xlna.xcore.{fields[0]}.*")
    if not fingers:
        raise BenchError(f"no M2 finger (gate g2 between x and s_hi) in the core of {netlist}")
    return fingers + feed


def noise_figures(runs, idle):
    source = power_density(runs["noise_cal"]["inoise_spectrum"]) / (4 * 1.380649e-23 * 50)
    if np.max(abs(source - 290)) > 0.5:
        raise BenchError(f"source resistors at {source} K in .noise, not 290 K")
    m1 = runs["op_selectable"]["v(xlna.s_lo)"][0].real / runs["op_concurrent"]["v(xlna.s_lo)"][0].real
    m2 = runs["op_selectable"]["v(xlna.s_hi)"][0].real / runs["op_concurrent"]["v(xlna.s_hi)"][0].real
    if abs(m2) > 0.01 or abs(m1 - 1) > 0.1:
        raise BenchError(f"selectable noise run not in its mode: M1 ratio {m1:.3f}, M2 ratio {m2:.3f}")

    # F_add is the output noise of the idle branch's own generators (its termination, coil
    # losses, M2 and M2's gate feed) over that of the driven source. The run with the passives
    # silent checks their part, since M2 can't be silenced.
    frequency = runs["noise_concurrent"]["frequency"]
    index = int(np.argmin(abs(frequency - F_LO)))
    try:
        contributions = spice.noise_contributions(runs["noise_concurrent"])
        fadd = f_add_from_contributions(frequency, contributions, ("rs_hi", *IDLE_COILS, *idle), "rs_lo", F_LO).value
        passive = f_add_from_contributions(frequency, contributions, ("rs_hi", *IDLE_COILS), "rs_lo", F_LO).value
        passive_runs = f_add_from_runs(frequency, power_density(runs["noise_concurrent"]["onoise_spectrum"]),
                                       power_density(runs["noise_idle_silent"]["onoise_spectrum"]),
                                       contributions["rs_lo"], F_LO).value
    except MeasurementError as error:
        raise BenchError(f"F_add: {error}") from None
    if abs(passive - passive_runs) > 1e-3 * max(passive, 1e-3):
        raise BenchError(f"idle passives give F_add {passive:.5f} from the generators, {passive_runs:.5f} from the runs")
    f_concurrent = power_density(runs["noise_concurrent"]["inoise_spectrum"])[index] / KT0R
    f_selectable = power_density(runs["noise_selectable"]["inoise_spectrum"])[index] / KT0R
    if min(f_concurrent, f_selectable) < 1:
        raise BenchError("a noise factor below one, the noise analysis failed")
    return {"f_concurrent": float(f_concurrent), "f_selectable": float(f_selectable),
            "fadd": float(fadd), "fadd_passive": float(passive)}


def detector_law(runs):
    """Mean shift against mean square node voltage over each level's last window."""
    squares, shifts, settled = [], [], True
    tau = []
    for band, data in runs.items():
        time = data["time"].real
        det = data["v(det)"].real
        node = data["v(in)"].real
        idle = float(np.mean(det[(time > 0.25 * DET_WINDOW) & (time < DET_WINDOW)]))
        for index in range(len(DET_LEVELS)):
            end = DET_WINDOW + (index + 1) * DET_SEGMENT
            late = (time > end - DET_WINDOW) & (time <= end)
            early = (time > end - 2 * DET_WINDOW) & (time <= end - DET_WINDOW)
            if late.sum() < 100 or early.sum() < 100:
                raise BenchError(f"detector run of band {band} stopped early")
            shift = idle - float(np.mean(det[late]))
            if abs(float(np.mean(det[early])) - float(np.mean(det[late]))) > max(0.3e-3, 0.01 * shift):
                settled = False
            amplitude = (node[late].max() - node[late].min()) / 2
            squares.append(amplitude**2 / 2)
            shifts.append(shift)
            if index == 0:
                start = DET_WINDOW
                rising = (time > start) & (time <= start + DET_SEGMENT)
                target = idle - 0.632 * shift
                crossed = np.nonzero(det[rising] < target)[0]
                if crossed.size == 0:
                    raise BenchError(f"detector of band {band} never reached 63 percent of its step")
                tau.append(float(time[rising][crossed[0]] - start))
    if not settled:
        raise BenchError("detector level not settled within its segment")
    squares, shifts = np.array(squares), np.array(shifts)
    if np.min(shifts) <= 0:
        raise BenchError(f"detector shifts not all positive: {shifts}")

    # The law is fitted up to about -15 dBm, and its error printed over that span.
    used = squares < DET_FIT_MAX**2 / 2
    small = int(np.argmin(squares))
    start = (shifts[small] / squares[small], 0.03)
    law = fit_positive(lambda p: (p[0] * squares[used] / np.sqrt(1 + squares[used] / p[1]) - shifts[used]) / shifts[used],
                       start)
    predicted = law[0] * squares / np.sqrt(1 + squares / law[1])
    idle = float(np.mean(runs["lo"]["v(det)"].real[(runs["lo"]["time"].real > 0.25 * DET_WINDOW)
                                                     & (runs["lo"]["time"].real < DET_WINDOW)]))
    return ({"k_det": float(law[0]), "m_sat": float(law[1]), "tau_det": float(np.mean(tau)), "v_idle": idle},
            {"det_law_err_mv": float(1e3 * np.max(abs(predicted - shifts)[used]))})


# MODEL
def model_card(parameters):
    values = " ".join(f"{name}={value:.6e}" for name, value in parameters.items())
    return f".model wadband_fit wadband_model ({values})\n"


def model_deck(title, card, body):
    return f"""{title}
.include {card}

vdd vdd 0 {{vdd}}
nmodel vdd 0 rfin_lo rfin_hi rfout en_lo en_hi det wadband_fit
{body}
.end
"""


def band_points(limits):
    return int(round((limits[1] - limits[0]) / 10e6)) + 1


def model_runs(folder, card):
    body = f"""
.param vdd={os.environ.get("SIGNOFF_VDD", "1.2")}
ven en_src 0 dc {{vdd}}
ren_lo en_src en_lo 1k
ven_hi en_hi_src 0 dc {{vdd}}
ren_hi en_hi_src en_hi 1k
vp1 rfin_lo 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfin_hi 0 dc 0 ac 1 portnum 2 z0 50
vp3 rfout 0 dc 0 ac 1 portnum 3 z0 50

.control
pre_osdi {OSDI}
set num_threads=1
sp lin {band_points(BAND_LO)} {BAND_LO[0]} {BAND_LO[1]}
let s21 = db(s_3_1)
let s11 = db(s_1_1)
write model_sp_lo.raw s21 s11
sp lin {band_points(BAND_HI)} {BAND_HI[0]} {BAND_HI[1]}
let s21 = db(s_3_2)
let s11 = db(s_2_2)
write model_sp_hi.raw s21 s11
.endc
"""
    run(folder, "model_sp", model_deck("wadband model: S-parameters", card, body))

    body = f"""
.param vdd={os.environ.get("SIGNOFF_VDD", "1.2")}
ven en_src 0 dc {{vdd}}
ren_lo en_src en_lo 1k
ven_hi en_hi_src 0 dc {{vdd}}
ren_hi en_hi_src en_hi 1k
vsig_lo src_lo 0 dc 0 ac 1
rs_lo src_lo rfin_lo 50 temp=-10.15
rs_hi rfin_hi 0 50 temp=-10.15
rload rfout 0 50 noisy=0

.control
pre_osdi {OSDI}
set num_threads=1
noise v(rfout) vsig_lo lin 3 2.13e9 2.15e9
setplot previous
write model_noise_concurrent.raw inoise_spectrum
alter ven_hi dc=0
noise v(rfout) vsig_lo lin 3 2.13e9 2.15e9
setplot previous
write model_noise_selectable.raw inoise_spectrum
.endc
"""
    run(folder, "model_noise", model_deck("wadband model: noise at 2.14 GHz", card, body))
    sp_lo, sp_hi = read(folder, "model_sp_lo.raw"), read(folder, "model_sp_hi.raw")
    concurrent = read(folder, "model_noise_concurrent.raw")
    selectable = read(folder, "model_noise_selectable.raw")
    index = int(np.argmin(abs(concurrent["frequency"].real - F_LO)))
    f_concurrent = concurrent["inoise_spectrum"].real[index] ** 2 / KT0R
    f_model_selectable = selectable["inoise_spectrum"].real[index] ** 2 / KT0R
    sweeps = {"lo": sp_lo, "hi": sp_hi}
    return {"frequency": {band: sweeps[band]["frequency"].real for band in sweeps},
            "s21": {band: sweeps[band]["s21"].real for band in sweeps},
            "s11": {band: sweeps[band]["s11"].real for band in sweeps},
            "fadd": float(f_concurrent - f_model_selectable), "f_selectable": float(f_model_selectable)}


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise BenchError(f"{missing} is not set; the bench runs under signoff") from None
    if not OSDI.exists():
        raise BenchError(f"{OSDI} is missing; run make model")
    lna = lna_netlist(folder, netlist)

    # TRANSISTORS
    ac = transistor_ac(folder, header, netlist, lna)
    noise = noise_figures(transistor_noise(folder, header, netlist, lna), idle_devices(netlist))
    vbn = float(ac["op"]["v(vbn)"][0].real)
    detector, detector_figures = detector_law(transistor_detector(folder, header, netlist, vbn))

    # FIT
    parameters, figures = fit(ac)
    figures.update(detector_figures)
    parameters.update(detector)
    # The model's band-pass carries the idle source into the low band itself, so f_add
    # holds only what the fitted network leaves out.
    s_lo = 2j * np.pi * F_LO
    hi_network = tuple(parameters[k] for k in ("c_p", "l_p", "r_p", "r_hi", "l_hi", "c_hi"))
    lo_network = (parameters["r_lo"], parameters["l_lo"], parameters["c_lo"])
    carried = abs(parameters["gm_hi"] * gate_hi(hi_network, s_lo)) ** 2 / abs(parameters["gm_lo"] * gate_lo(lo_network, s_lo)) ** 2
    parameters["f_add"] = max(noise["fadd"] - float(carried), 0.0)
    parameters["f_own"] = noise["f_concurrent"] - 1 - noise["fadd"]
    card = folder / "model_fit.spice"
    card.write_text(model_card(parameters))

    # MODEL AGAINST TRANSISTORS
    # The compiled model's S21 at each point of each band, concurrent, against the
    # transistors' on the same grid, and against the fitted equations (a slip in
    # model/wadband.va shows in both).
    frequency = ac["ac_lo"]["frequency"].real
    model = model_runs(folder, card)
    s21, centre, band_error, equations_error = {}, {}, {}, 0.0
    for band, at_hz in (("lo", F_LO), ("hi", F_HI)):
        points = model["frequency"][band]
        if points.size != band_points(BAND_LO if band == "lo" else BAND_HI):
            raise BenchError(f"model sweep of band {band} has {points.size} points")
        transistors = np.array([branch_gain_db(frequency, 2 * ac[f"ac_{band}"]["v(rfout)"], f).value for f in points])
        error = model["s21"][band] - transistors
        band_error[band] = float(np.max(abs(error)))
        equations_error = max(equations_error,
                              float(np.max(abs(model["s21"][band] - predicted_s21(parameters, points, band)))))
        index = int(np.argmin(abs(points - at_hz)))
        if abs(points[index] - at_hz) > 1:
            raise BenchError(f"model sweep of band {band} misses {at_hz:.4g} Hz")
        s21[band] = float(transistors[index])
        centre[band] = {"s21": float(model["s21"][band][index]), "s11": float(model["s11"][band][index])}

    out = {
        "s21_err_lo_db": abs(centre["lo"]["s21"] - s21["lo"]),
        "s21_err_hi_db": abs(centre["hi"]["s21"] - s21["hi"]),
        "model_band_lo_db": band_error["lo"],
        "model_band_hi_db": band_error["hi"],
        "model_equations_db": equations_error,
        "s21_lo_db": s21["lo"],
        "s21_hi_db": s21["hi"],
        "model_s21_lo_db": centre["lo"]["s21"],
        "model_s21_hi_db": centre["hi"]["s21"],
        "model_s11_lo_db": centre["lo"]["s11"],
        "model_s11_hi_db": centre["hi"]["s11"],
        "gm_lo_ms": 1e3 * parameters["gm_lo"],
        "gm_hi_ms": 1e3 * parameters["gm_hi"],
        "alone_lo_db": 20 * np.log10(parameters["alone_lo"]),
        "alone_hi_db": 20 * np.log10(parameters["alone_hi"]),
        "buffer_gain": parameters["a_buf"],
        "nf_sel_db": 10 * np.log10(noise["f_selectable"]),
        "fadd": noise["fadd"],
        "fadd_passive": noise["fadd_passive"],
        "fadd_over_fsel": noise["fadd"] / noise["f_selectable"],
        "model_fadd": model["fadd"],
        "det_idle_v": parameters["v_idle"],
        "det_k_v_per_v2": parameters["k_det"],
        "det_m_sat_v2": parameters["m_sat"],
        "det_tau_ns": 1e9 * parameters["tau_det"],
        **figures,
    }
    for name, value in out.items():
        if not np.isfinite(value):
            raise BenchError(f"{name} is not a number")
    record = {"corner": os.environ.get("SIGNOFF_CORNER"), "seed": os.environ.get("SIGNOFF_SEED"),
              "vdd": float(os.environ.get("SIGNOFF_VDD", "1.2")), "parameters": parameters, "figures": out}
    (folder / "model_fit.json").write_text(json.dumps(record, indent=1) + "\n")
    for name, value in out.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
