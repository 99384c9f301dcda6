#!/usr/bin/env python3
"""Writes the known-case inputs of the measurement tests from the series-matched stage equations.

The tests run it into a temporary folder (tests/known_cases.py); run by hand it writes into
the folder given as its argument.
"""

import math
import struct
import sys
from pathlib import Path

import numpy

BOLTZMANN = 1.380649e-23
T_SOURCE = 290.0  # source resistors, as the noise benches set them
T_CIRCUIT = 300.15  # 27 C
GAMMA = 2 / 3

RS = 50.0
LOAD = 50.0  # drain current into an ideal 50 ohm port
GM = 0.05
CGS_LO = 300e-15  # fT 26.5 GHz, driven stage
CGS_HI = 150e-15  # fT 53 GHz, idle stage
F_LO = 2.14e9
F_HI = 5.25e9

FREQUENCY = 1.0e9 + 25e6 * numpy.arange(221)  # 1.0 to 6.5 GHz, 2.14 GHz falls between points
TITLE = "known case written by tests/cases/make_known_case.py from the series-matched stage equations"
DATE = "generated, not simulated"


# SERIES-MATCHED STAGE
def stage(cgs, f_centre, frequency):
    """Input impedance and effective transconductance of a series-matched stage."""
    omega_t = GM / cgs
    omega = 2 * math.pi * frequency
    omega_0 = 2 * math.pi * f_centre
    ls = RS / omega_t
    lg = 1 / (omega_0**2 * cgs) - ls
    zin = 1j * omega * (lg + ls) + 1 / (1j * omega * cgs) + omega_t * ls
    transconductance = GM / (1j * omega * cgs * (RS + zin))
    return zin, transconductance


def known_vectors():
    zin_lo, gm_lo = stage(CGS_LO, F_LO, FREQUENCY)
    zin_hi, gm_hi = stage(CGS_HI, F_HI, FREQUENCY)

    # Both drains share the 50 ohm load, and S21 = 2 vout / vsource there.
    s_parameters = {
        "frequency": FREQUENCY.astype(complex),
        "s_1_1": (zin_lo - RS) / (zin_lo + RS),
        "s_2_2": (zin_hi - RS) / (zin_hi + RS),
        "s_3_1": -2 * gm_lo * LOAD,
        "s_3_2": -2 * gm_hi * LOAD,
    }

    # Output noise in V/sqrt(Hz), as ngspice writes it. At a matched input
    # half of M1's drain noise current reaches the load.
    source = math.sqrt(4 * BOLTZMANN * T_SOURCE * RS)
    rs_lo = source * numpy.abs(gm_lo) * LOAD
    rs_hi = source * numpy.abs(gm_hi) * LOAD
    channel = numpy.full_like(FREQUENCY, math.sqrt(4 * BOLTZMANN * T_CIRCUIT * GAMMA * GM) / 2 * LOAD)
    load = numpy.full_like(FREQUENCY, math.sqrt(4 * BOLTZMANN * T_CIRCUIT * LOAD))
    zero = numpy.zeros_like(FREQUENCY)

    # ngspice lists the kit's MOS flicker source twice, so the copy is kept.
    devices = {
        "n.xm1.nsg13_lv_nmos": [("flicker", zero), ("flicker", zero), ("idid", channel)],
        "rload": [("1overf", zero), ("thermal", load)],
        "rs_hi": [("1overf", zero), ("thermal", rs_hi)],
        "rs_lo": [("1overf", zero), ("thermal", rs_lo)],
    }
    return s_parameters, devices, numpy.abs(gm_lo) * LOAD


def noise_plot(devices, gain, silent=()):
    """Vectors of a noise run as (name, value) pairs; silent devices are left out as ngspice does."""
    kept = {device: parts for device, parts in devices.items() if device not in silent}
    output = numpy.sqrt(sum(sum(value**2 for _, value in parts) for parts in kept.values()))
    vectors = [("frequency", FREQUENCY), ("inoise_spectrum", output / gain)]
    for device, parts in kept.items():
        total = numpy.sqrt(sum(value**2 for _, value in parts))
        vectors.append((f"onoise_{device}", total))
        vectors += [(f"onoise_{device}_{part}", value) for part, value in parts]
    vectors.append(("onoise_spectrum", output))
    return vectors


# RAW WRITERS
def raw_header(plotname, vectors, complex_data, binary):
    lines = [
        f"Title: {TITLE}",
        f"Date: {DATE}",
        f"Plotname: {plotname}",
        f"Flags: {'complex' if complex_data else 'real'}",
        f"No. Variables: {len(vectors)}",
        f"No. Points: {len(FREQUENCY)}",
        "Variables:",
    ]
    for index, (name, _) in enumerate(vectors):
        kind = "frequency" if name == "frequency" else ("notype" if complex_data else "voltage-density")
        lines.append(f"\t{index}\t{name}\t{kind}")
    lines.append("Binary:" if binary else "Values:")
    return "\n".join(lines) + "\n"


def write_raw(path, plotname, vectors, complex_data, binary):
    columns = [value for _, value in vectors]
    text = raw_header(plotname, vectors, complex_data, binary).encode()
    if binary:
        body = bytearray()
        for point in range(len(FREQUENCY)):
            for column in columns:
                value = column[point]
                if complex_data:
                    body += struct.pack("<dd", value.real, value.imag)
                else:
                    body += struct.pack("<d", value)
        path.write_bytes(text + bytes(body))
        return
    lines = []
    for point in range(len(FREQUENCY)):
        for index, column in enumerate(columns):
            value = column[point]
            number = f"{value.real:.15e},{value.imag:.15e}" if complex_data else f"{value:.15e}"
            lines.append(f" {point}\t{number}" if index == 0 else f"\t{number}")
    path.write_bytes(text + ("\n".join(lines) + "\n\n").encode())


# TABLE WRITERS
def write_wrdata(path, vectors):
    # wrdata without wr_singlescale: the scale, then real and imaginary parts, for each vector
    lines = []
    for point in range(len(FREQUENCY)):
        fields = []
        for value in vectors.values():
            fields += [FREQUENCY[point], value[point].real, value[point].imag]
        lines.append("".join(f" {field:.8e}" for field in fields) + " ")
    path.write_text("\n".join(lines) + "\n")


def write_print(path, vectors):
    names = list(vectors)
    rule = "-" * 80
    lines = [
        TITLE.center(80).rstrip(),
        f"{'AC Analysis  ' + DATE:^80}".rstrip(),
        rule,
        "Index   frequency       " + "".join(f"{name[:15]:<16}" for name in names),
        rule,
    ]
    for point in range(len(FREQUENCY)):
        values = "".join(f"{vectors[name][point]:e}\t" for name in names)
        lines.append(f"{point}\t{FREQUENCY[point]:e}\t{values}")
    path.write_text("\n".join(lines) + "\n\n")


# BAD INPUTS
def write_bad_inputs(directory, good_binary, good_ascii, good_print, good_wrdata):
    (directory / "bad_empty.raw").write_bytes(b"")
    data = good_binary.read_bytes()
    (directory / "bad_truncated.raw").write_bytes(data[: len(data) - 1000])
    text = good_ascii.read_text().splitlines()
    line = text.index("Values:") + 3
    text[line] = text[line].replace("e-", "x-", 1)
    (directory / "bad_garbled.raw").write_text("\n".join(text) + "\n")
    rows = good_print.read_text().splitlines()
    rows[20] = rows[20].replace(".", ":", 1)
    (directory / "bad_garbled_print.txt").write_text("\n".join(rows) + "\n")
    rows = good_wrdata.read_text().splitlines()
    rows[30] = " ".join(rows[30].split()[:-1])
    (directory / "bad_ragged_wrdata.txt").write_text("\n".join(rows) + "\n")


def main(directory):
    directory = Path(directory)
    s_parameters, devices, gain = known_vectors()
    write_raw(directory / "known_sp.raw", "SP Analysis", list(s_parameters.items()), True, True)

    all_on = noise_plot(devices, gain)
    idle_silent = noise_plot(devices, gain, silent=("rs_hi",))
    write_raw(directory / "known_noise_all_on.raw", "Noise Spectral Density Curves", all_on, False, False)
    write_raw(directory / "known_noise_idle_silent.raw", "Noise Spectral Density Curves", idle_silent, False, True)

    branches = {"s_3_1": s_parameters["s_3_1"], "s_3_2": s_parameters["s_3_2"]}
    write_wrdata(directory / "known_s21_wrdata.txt", branches)
    in_db = {f"db({name})": 20 * numpy.log10(numpy.abs(value)) for name, value in branches.items()}
    write_print(directory / "known_s21_print.txt", in_db)

    write_bad_inputs(
        directory,
        directory / "known_noise_idle_silent.raw",
        directory / "known_noise_all_on.raw",
        directory / "known_s21_print.txt",
        directory / "known_s21_wrdata.txt",
    )


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: make_known_case.py FOLDER")
    main(sys.argv[1])
