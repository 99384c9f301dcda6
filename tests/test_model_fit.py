import math
import sys

import numpy as np
import pytest

from netlist_rules import ROOT

sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))

import model as bench  # noqa: E402
import model_records as records  # noqa: E402

FREQUENCY = np.arange(0.5e9, 10.0e9 + 1, 10e6)
S = 2j * np.pi * FREQUENCY
LOAD = (4e-3, 0.5e-12, 2.4e-9, 1.9, 27.0, 9.4e-9, 0.38e-12)
BANDPASS = (0.5e-12, 1.8e-9, 6.0, 70.0, 3.4e-9, 0.27e-12)


# SERIES MATCH
def test_series_reactance_recovers_l_and_c():
    omega = S.imag[(FREQUENCY >= 1.74e9) & (FREQUENCY <= 2.54e9)]
    inductance, capacitance = bench.series_reactance(omega, omega * 12.5e-9 - 1 / (omega * 0.44e-12))
    assert inductance == pytest.approx(12.5e-9, rel=1e-6)
    assert capacitance == pytest.approx(0.44e-12, rel=1e-6)


def test_series_reactance_keeps_the_sign_of_each_term():
    omega = S.imag[:50]
    inductance, capacitance = bench.series_reactance(omega, -(omega * 2e-9 - 1 / (omega * 1e-12)))
    assert inductance < 0 and capacitance < 0


# NETWORK FITS
def test_load_fit_recovers_a_known_load_from_the_drawn_start():
    measured = 1 / bench.y_load(LOAD, S)
    band = bench.window(FREQUENCY, bench.LOAD_WINDOW)
    fitted = bench.fit_positive(lambda p: bench.relative(1 / bench.y_load(p, S[band]), measured[band]),
                                (1 / 300, 0.3e-12, 2.35e-9, 3, 12, 9.28e-9, 0.4e-12))
    assert bench.worst(1 / bench.y_load(fitted, S[band]), measured[band]) < 1e-4


def test_bandpass_fit_recovers_a_known_input():
    measured = bench.z_bandpass(BANDPASS, S)
    band = bench.window(FREQUENCY, bench.HI_WINDOW)
    fitted = bench.fit_positive(lambda p: bench.relative(bench.z_bandpass(p, S[band]), measured[band]),
                                (0.5e-12, 1.8e-9, 6, 50, 3.5e-9, 0.26e-12))
    assert bench.worst(bench.z_bandpass(fitted, S[band]), measured[band]) < 1e-3


def test_band_points_of_the_10_mhz_grid():
    assert bench.band_points(bench.BAND_LO) == 7
    assert bench.band_points(bench.BAND_HI) == 21
    for limits in (bench.BAND_LO, bench.BAND_HI):
        assert bench.window(FREQUENCY, limits).sum() == bench.band_points(limits)


def test_gate_voltage_of_a_matched_series_input():
    # At resonance with r = 50 ohm, V(c) = 1 / (2 omega r c), the series Q over two.
    omega = 2 * np.pi * bench.F_LO
    capacitance = 0.4e-12
    inductance = 1 / (omega**2 * capacitance)
    gate = bench.gate_lo((50.0, inductance, capacitance), 1j * omega)
    assert abs(gate) == pytest.approx(1 / (2 * omega * 50 * capacitance), rel=1e-9)


def test_bandpass_without_its_shunt_and_series_parts_is_a_series_input():
    series = (50.0, 3.4e-9, 0.27e-12)
    open_bandpass = (1.0, 1.0, 1e12, *series)
    for at_hz in (bench.F_LO, bench.F_HI):
        s = 2j * np.pi * at_hz
        assert bench.gate_hi(open_bandpass, s) == pytest.approx(bench.gate_lo(series, s), rel=1e-6)


def test_point_needs_a_simulated_frequency():
    assert bench.point(FREQUENCY, FREQUENCY, bench.F_HI) == bench.F_HI
    with pytest.raises(bench.BenchError):
        bench.point(FREQUENCY, FREQUENCY, 2.145e9)


# SELF-TEST BOUNDARY
def test_boundary_of_a_square_law():
    offsets = records.OFFSETS_DB
    shifts = [20.0 * 10 ** (offset / 10) for offset in offsets]
    offset, note = records.boundary(offsets, shifts, 8.0)
    assert note == ""
    assert offset == pytest.approx(10 * math.log10(8 / 20), abs=1e-9)


def test_boundary_names_a_part_that_fails_at_its_own_gain():
    offset, note = records.boundary(records.OFFSETS_DB, [0.1, 0.2, 0.5, 1, 2, 5], 8.0)
    assert offset is None and "above" in note


def test_boundary_names_a_threshold_below_the_sweep():
    offset, note = records.boundary(records.OFFSETS_DB, [9, 12, 20, 30, 50, 80], 8.0)
    assert offset is None and "below" in note


def test_emf_for_minus_30_dbm():
    assert records.emf(-30) == pytest.approx(0.02, rel=1e-12)
