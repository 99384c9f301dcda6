import math
from pathlib import Path

import numpy
import pytest

from wadband import MeasurementError, measure, spice

import known_cases

CASES = known_cases.folder()

# KNOWN CASE
# Two series-matched common-source stages with gm = 50 mS into one 50 ohm load:
# the driven 2.14 GHz stage with Cgs = 300 fF and the idle 5.25 GHz stage with
# Cgs = 150 fF. With Ls = Rs / omega_T and Lg resonating Cgs at the band, the
# stage's transconductance from the source EMF is
#   Gm(omega) = gm / (j omega Cgs (2 Rs + j X(omega))),  X = omega L - 1 / (omega Cgs),
# which is omega_T / (2 omega_0 Rs) at resonance.
RS = 50.0
LOAD = 50.0
GM = 0.05
F_LO = 2.14e9
F_HI = 5.25e9


def transconductance(cgs, f_centre, frequency):
    omega = 2 * math.pi * frequency
    inductance = 1 / ((2 * math.pi * f_centre) ** 2 * cgs)
    reactance = omega * inductance - 1 / (omega * cgs)
    return GM / (omega * cgs * math.hypot(2 * RS, reactance))


OMEGA_T_LO = GM / 300e-15
OMEGA_T_HI = GM / 150e-15
GAIN_LO_DB = 20 * math.log10(2 * LOAD * OMEGA_T_LO / (2 * 2 * math.pi * F_LO * RS))  # 21.87 dB
GAIN_HI_DB = 20 * math.log10(2 * LOAD * OMEGA_T_HI / (2 * 2 * math.pi * F_HI * RS))  # 20.09 dB
F_ADD_LO = (transconductance(150e-15, F_HI, F_LO) / transconductance(300e-15, F_LO, F_LO)) ** 2  # 0.221


def test_known_answers_are_what_the_stage_gives():
    assert OMEGA_T_LO / (2 * math.pi) == pytest.approx(26.5e9, rel=0.001)
    assert OMEGA_T_HI / (2 * math.pi) == pytest.approx(53.05e9, rel=0.001)
    assert transconductance(300e-15, F_LO, F_LO) == pytest.approx(OMEGA_T_LO / (2 * 2 * math.pi * F_LO * RS))
    assert GAIN_LO_DB == pytest.approx(21.865, abs=0.001)
    assert GAIN_HI_DB == pytest.approx(20.091, abs=0.001)
    assert F_ADD_LO == pytest.approx(0.2212, abs=0.0002)


@pytest.fixture(scope="module")
def sp():
    return spice.read_raw(CASES / "known_sp.raw")


@pytest.fixture(scope="module")
def all_on():
    return spice.read_raw(CASES / "known_noise_all_on.raw")


@pytest.fixture(scope="module")
def idle_silent():
    return spice.read_raw(CASES / "known_noise_idle_silent.raw")


def test_low_branch_gain(sp):
    gain = measure.branch_gain_db(sp["frequency"], sp["s_3_1"], F_LO)
    assert gain.unit == "dB"
    assert gain.value == pytest.approx(GAIN_LO_DB, abs=0.02)


def test_high_branch_gain(sp):
    gain = measure.branch_gain_db(sp["frequency"], sp["s_3_2"], F_HI)
    assert gain.value == pytest.approx(GAIN_HI_DB, abs=0.02)


def test_high_branch_is_lower_at_the_low_band(sp):
    idle = measure.branch_gain_db(sp["frequency"], sp["s_3_2"], F_LO)
    driven = measure.branch_gain_db(sp["frequency"], sp["s_3_1"], F_LO)
    assert driven.value - idle.value == pytest.approx(-10 * math.log10(F_ADD_LO), abs=0.02)


def test_gain_from_printed_db_matches_the_raw(sp):
    table = spice.read_table(CASES / "known_s21_print.txt", ["db(s_3_1)", "db(s_3_2)"])
    low = measure.branch_gain_db(table["frequency"], table["db(s_3_1)"], F_LO)
    high = measure.branch_gain_db(table["frequency"], table["db(s_3_2)"], F_HI)
    assert low.value == pytest.approx(GAIN_LO_DB, abs=0.02)
    assert high.value == pytest.approx(GAIN_HI_DB, abs=0.02)


def test_gain_from_wrdata_keeps_each_vector_apart():
    table = spice.read_table(CASES / "known_s21_wrdata.txt", ["s_3_1", "s_3_2"])
    assert numpy.iscomplexobj(table["s_3_1"])
    low = measure.branch_gain_db(table["scale"], table["s_3_1"], F_LO)
    high = measure.branch_gain_db(table["scale"], table["s_3_2"], F_HI)
    assert low.value == pytest.approx(GAIN_LO_DB, abs=0.02)
    assert high.value == pytest.approx(GAIN_HI_DB, abs=0.02)


def peak(cgs, f_centre):
    # |Gm| falls as 1 / omega on top of the input resonance, so the gain peaks
    # where omega^2 = omega_0^2 (1 - 2 (omega_0 Cgs Rs)^2), below the band.
    return f_centre * math.sqrt(1 - 2 * (2 * math.pi * f_centre * cgs * RS) ** 2)


def test_band_centres(sp):
    low = measure.band_centre(sp["frequency"], sp["s_3_1"], 1.5e9, 3.0e9)
    high = measure.band_centre(sp["frequency"], sp["s_3_2"], 4.0e9, 6.5e9)
    assert low.unit == "Hz"
    assert low.value == pytest.approx(peak(300e-15, F_LO), rel=0.002)  # 2.05 GHz
    assert high.value == pytest.approx(peak(150e-15, F_HI), rel=0.002)  # 4.92 GHz


def test_f_add_from_generators(all_on):
    contributions = spice.noise_contributions(all_on)
    assert sorted(contributions) == ["n.xm1.nsg13_lv_nmos", "rload", "rs_hi", "rs_lo"]
    result = measure.f_add_from_contributions(all_on["frequency"], contributions, ["rs_hi"], "rs_lo", F_LO)
    assert result.unit == "1"
    assert result.value == pytest.approx(F_ADD_LO, rel=0.01)


def test_f_add_from_two_runs(all_on, idle_silent):
    frequency = all_on["frequency"]
    source = measure.power_density(all_on["onoise_rs_lo"])
    result = measure.f_add_from_runs(
        frequency,
        measure.power_density(all_on["onoise_spectrum"]),
        measure.power_density(idle_silent["onoise_spectrum"]),
        source,
        F_LO,
    )
    assert result.value == pytest.approx(F_ADD_LO, rel=0.01)


def test_f_add_direct(all_on):
    frequency = all_on["frequency"]
    idle = measure.power_density(all_on["onoise_rs_hi"])
    source = measure.power_density(all_on["onoise_rs_lo"])
    assert measure.f_add(frequency, idle, source, F_LO).value == pytest.approx(F_ADD_LO, rel=0.01)


def test_noise_factor_adds_every_term(all_on):
    frequency = all_on["frequency"]
    total = measure.power_density(all_on["onoise_spectrum"])
    source = measure.power_density(all_on["onoise_rs_lo"])
    factor = measure.noise_factor(frequency, total, source, F_LO)
    # source, idle source, half of M1's drain noise and the load, over the source
    index = numpy.searchsorted(frequency, F_LO)
    terms = sum(measure.power_density(all_on[f"onoise_{name}"]) for name in ("rs_hi", "n.xm1.nsg13_lv_nmos", "rload"))
    expected = 1 + numpy.interp(F_LO, frequency[index - 1 : index + 1], (terms / source)[index - 1 : index + 1])
    assert factor.value == pytest.approx(expected, rel=0.01)
    assert factor.value > 1 + F_ADD_LO


def test_idle_silent_run_swapped_fails(all_on, idle_silent):
    with pytest.raises(MeasurementError, match="swapped"):
        measure.f_add_from_runs(
            all_on["frequency"],
            measure.power_density(idle_silent["onoise_spectrum"]),
            measure.power_density(all_on["onoise_spectrum"]),
            measure.power_density(all_on["onoise_rs_lo"]),
            F_LO,
        )


def test_driven_source_named_idle_fails(all_on):
    contributions = spice.noise_contributions(all_on)
    with pytest.raises(MeasurementError, match="idle"):
        measure.f_add_from_contributions(all_on["frequency"], contributions, ["rs_*"], "rs_lo", F_LO)


def test_idle_pattern_that_matches_nothing_fails(all_on):
    contributions = spice.noise_contributions(all_on)
    with pytest.raises(MeasurementError, match="xm2"):
        measure.f_add_from_contributions(all_on["frequency"], contributions, ["n.xm2.*"], "rs_lo", F_LO)


# INTERPOLATION AND EDGES
def test_interpolation_is_linear_between_points():
    frequency = numpy.array([1e9, 2e9, 3e9])
    gain = numpy.array([10.0, 20.0, 0.0])
    assert measure.branch_gain_db(frequency, gain, 1.5e9).value == pytest.approx(15.0)
    assert measure.branch_gain_db(frequency, gain, 2.75e9).value == pytest.approx(5.0)
    assert measure.branch_gain_db(frequency[::-1], gain[::-1], 2.75e9).value == pytest.approx(5.0)


def test_complex_gain_is_amplitude_in_db():
    frequency = numpy.array([1e9, 2e9])
    s21 = numpy.array([-10 + 0j, 0 - 10j])
    assert measure.branch_gain_db(frequency, s21, 1e9).value == pytest.approx(20.0)
    assert measure.branch_gain_db(frequency, s21, 2e9).value == pytest.approx(20.0)


def test_frequency_outside_the_data_fails(sp):
    for at_hz in (0.5e9, 7e9):
        with pytest.raises(MeasurementError, match="outside"):
            measure.branch_gain_db(sp["frequency"], sp["s_3_1"], at_hz)
    with pytest.raises(MeasurementError, match="outside"):
        measure.f_add(numpy.array([2e9]), numpy.array([1.0]), numpy.array([1.0]), 2.14e9)


def test_bad_sweeps_fail():
    with pytest.raises(MeasurementError, match="points"):
        measure.branch_gain_db([1e9, 2e9], [1.0], 1.5e9)
    with pytest.raises(MeasurementError, match="monotonic"):
        measure.branch_gain_db([1e9, 3e9, 2e9], [1.0, 2.0, 3.0], 1.5e9)
    with pytest.raises(MeasurementError, match="finite"):
        measure.branch_gain_db([1e9, 2e9], [1.0, math.nan], 1.5e9)
    with pytest.raises(MeasurementError, match="no frequency"):
        measure.branch_gain_db([], [], 1.5e9)
    with pytest.raises(MeasurementError, match="not positive"):
        measure.f_add([1e9, 2e9], [1.0, 1.0], [0.0, 0.0], 1.5e9)
    with pytest.raises(MeasurementError, match="real powers"):
        measure.f_add([1e9, 2e9], [1.0 + 0j, 1.0], [1.0, 1.0], 1.5e9)


# WORST AND BAND, BOTH ORDERS
@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_worst_corner_in_either_order(order):
    values = {"tt": measure.Quantity(0.08, "1"), "ss_hot": measure.Quantity(0.11, "1")}
    figures = {name: values[name] for name in order}
    assert measure.worst(figures) == ("ss_hot", values["ss_hot"])
    assert measure.worst(figures, highest=False) == ("tt", values["tt"])


def test_worst_of_mixed_units_or_nothing_fails():
    with pytest.raises(MeasurementError, match="units"):
        measure.worst({"tt": measure.Quantity(1.0, "dB"), "ss_hot": measure.Quantity(2.0, "1")})
    with pytest.raises(MeasurementError, match="no figures"):
        measure.worst({})


@pytest.mark.parametrize("first,second", [(12.0, 15.0), (15.0, 12.0)])
def test_band_centre_takes_the_peak_inside_its_window(first, second):
    frequency = numpy.linspace(1e9, 7e9, 601)
    gain = first * numpy.exp(-(((frequency - 2.14e9) / 0.4e9) ** 2)) + second * numpy.exp(
        -(((frequency - 5.25e9) / 0.6e9) ** 2)
    )
    low = measure.band_centre(frequency, gain, 1.5e9, 3.5e9)
    high = measure.band_centre(frequency, gain, 4.0e9, 6.5e9)
    assert low.value == pytest.approx(2.14e9, rel=0.002)
    assert high.value == pytest.approx(5.25e9, rel=0.002)


def test_band_centre_at_the_window_edge_fails(sp):
    with pytest.raises(MeasurementError, match="edge"):
        measure.band_centre(sp["frequency"], sp["s_3_1"], 3.0e9, 4.0e9)
