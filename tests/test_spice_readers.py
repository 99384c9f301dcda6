import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from wadband import MeasurementError, measure, spice

import known_cases

CASES = known_cases.folder()
BOLTZMANN = 1.380649e-23


# FORMATS
def test_binary_and_ascii_raw_agree():
    ascii = spice.read_raw(CASES / "known_noise_all_on.raw")
    binary = spice.read_raw(CASES / "known_noise_idle_silent.raw")
    assert ascii.plot == binary.plot == "Noise Spectral Density Curves"
    for name in ("frequency", "onoise_rs_lo", "onoise_n.xm1.nsg13_lv_nmos"):
        assert numpy.allclose(ascii[name], binary[name], rtol=1e-14, atol=0)


def test_complex_raw_keeps_phase_and_a_real_scale():
    data = spice.read_raw(CASES / "known_sp.raw")
    assert data["frequency"].dtype == float
    assert numpy.iscomplexobj(data["s_3_1"])
    index = numpy.argmin(abs(data["frequency"] - 1e9))
    assert data["s_3_1"][index].real < 0 < data["s_3_1"][index].imag


def test_repeated_generator_is_kept():
    data = spice.read_raw(CASES / "known_noise_all_on.raw")
    assert "onoise_n.xm1.nsg13_lv_nmos_flicker#2" in data


def test_lookup_tries_ngspice_spellings():
    data = spice.read_raw(CASES / "known_sp.raw")
    assert data["S_3_1"] is data["s_3_1"]


def test_print_columns_are_named_in_print_order():
    table = spice.read_table(CASES / "known_s21_print.txt", ["db(s_3_1)", "db(s_3_2)"])
    assert table["db(s_3_1)"][0] == pytest.approx(15.87377)
    assert table["db(s_3_2)"][0] == pytest.approx(14.25905)


def test_print_columns_named_out_of_order_fail():
    with pytest.raises(MeasurementError, match="is not"):
        spice.read_table(CASES / "known_s21_print.txt", ["db(s_3_2)", "db(s_3_1)"])


@pytest.mark.parametrize("order", [("s_3_1", "s_3_2"), ("s_3_2", "s_3_1")])
def test_wrdata_takes_names_in_write_order(order):
    table = spice.read_table(CASES / "known_s21_wrdata.txt", list(order))
    raw = spice.read_raw(CASES / "known_sp.raw")
    assert numpy.allclose(table[order[0]], raw["s_3_1"], rtol=1e-7)
    assert numpy.allclose(table[order[1]], raw["s_3_2"], rtol=1e-7)


def test_wrdata_with_wrong_count_of_names_fails():
    with pytest.raises(MeasurementError, match="columns"):
        spice.read_table(CASES / "known_s21_wrdata.txt", ["s_3_1", "s_3_2", "s_1_1"])


# MISSING, EMPTY AND GARBLED INPUT
def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        spice.read_raw(tmp_path / "none.raw")
    with pytest.raises(MeasurementError, match="no such file"):
        spice.read_table(tmp_path / "none.txt", ["v(out)"])


def test_empty_file_fails():
    with pytest.raises(MeasurementError, match="empty"):
        spice.read_raw(CASES / "bad_empty.raw")


def test_truncated_binary_fails():
    with pytest.raises(MeasurementError, match="ends after"):
        spice.read_raw(CASES / "bad_truncated.raw")


def test_garbled_ascii_fails():
    with pytest.raises(MeasurementError, match="not a number"):
        spice.read_raw(CASES / "bad_garbled.raw")


def test_garbled_print_fails():
    with pytest.raises(MeasurementError, match="not a number"):
        spice.read_table(CASES / "bad_garbled_print.txt", ["db(s_3_1)", "db(s_3_2)"])


def test_ragged_wrdata_fails():
    with pytest.raises(MeasurementError, match="columns"):
        spice.read_table(CASES / "bad_ragged_wrdata.txt", ["s_3_1", "s_3_2"])


def test_missing_vector_fails():
    data = spice.read_raw(CASES / "known_sp.raw")
    with pytest.raises(MeasurementError, match="no vector 's_2_1'"):
        data["s_2_1"]


def test_not_a_raw_file_fails(tmp_path):
    path = tmp_path / "log.raw"
    path.write_text("ngspice-45 batch log\nError: no such vector\n")
    with pytest.raises(MeasurementError):
        spice.read_raw(path)


def test_two_plots_need_a_name(tmp_path):
    path = tmp_path / "two.raw"
    path.write_bytes((CASES / "known_sp.raw").read_bytes() + (CASES / "known_noise_idle_silent.raw").read_bytes())
    with pytest.raises(MeasurementError, match="2 plots"):
        spice.read_raw(path)
    assert "s_3_1" in spice.read_raw(path, plot="SP Analysis")
    assert "onoise_rs_lo" in spice.read_raw(path, plot="noise spectral density curves")


def test_noise_without_generators_fails():
    data = spice.read_raw(CASES / "known_sp.raw")
    with pytest.raises(MeasurementError, match="summary"):
        spice.noise_contributions(data)


def test_noise_generators_that_miss_the_total_fail():
    data = spice.read_raw(CASES / "known_noise_all_on.raw")
    short = spice.Vectors({name: value for name, value in data.items() if not name.startswith("onoise_rload")})
    with pytest.raises(MeasurementError, match="misses"):
        spice.noise_contributions(short)


# NGSPICE ITSELF
DIVIDER = """resistor divider with a 290 K source
vin src 0 dc 0 ac 1
rsource src out 50 temp=-10.15
rshunt out 0 50
vport in 0 dc 0 ac 1 portnum 1 z0 50
rseries in thru 50
vout thru 0 dc 0 ac 0 portnum 2 z0 50
.control
set num_threads=1
noise v(out) vin lin 5 1e9 3e9 1
setplot previous
write noise_binary.raw
set filetype=ascii
write noise_ascii.raw
wrdata noise_wrdata.txt onoise_spectrum
set wr_singlescale
set wr_vecnames
wrdata noise_wrdata_single.txt onoise_spectrum inoise_spectrum
print onoise_spectrum inoise_spectrum > noise_print.txt
set filetype=binary
sp lin 5 1e9 3e9
write sp.raw
set filetype=ascii
write sp_ascii.raw
.endc
.end
"""

BATCH = """resistor divider in batch mode
vin src 0 dc 0 ac 1
rsource src out 50 temp=-10.15
rshunt out 0 50
.options num_threads=1
.ac lin 5 1e9 3e9
.noise v(out) vin lin 5 1e9 3e9 1
.end
"""


@pytest.fixture(scope="module")
def divider(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not on PATH, so the reader can't be checked against it"
    folder = tmp_path_factory.mktemp("divider")
    (folder / "divider.sp").write_text(DIVIDER)
    (folder / "batch.sp").write_text(BATCH)
    for command in (["ngspice", "-b", "divider.sp"], ["ngspice", "-b", "-r", "batch.raw", "batch.sp"]):
        run = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=120)
        assert run.returncode == 0, run.stdout + run.stderr
    return folder


def test_ngspice_noise_raw_gives_the_divider_noise(divider):
    # Each 50 ohm resistor reaches the output through a divide-by-two, the
    # source at 290 K and the shunt at the circuit's 27 C.
    for name in ("noise_binary.raw", "noise_ascii.raw"):
        data = spice.read_raw(divider / name)
        frequency = data["frequency"]
        contributions = spice.noise_contributions(data)
        assert sorted(contributions) == ["rseries", "rshunt", "rsource"]
        assert not numpy.any(contributions["rseries"])
        source = contributions["rsource"]
        assert source == pytest.approx(4 * BOLTZMANN * 290 * 50 / 4, rel=1e-3)
        ratio = measure.f_add_from_contributions(frequency, contributions, ["rshunt"], "rsource", 2e9)
        assert ratio.value == pytest.approx(300.15 / 290, rel=1e-3)
        total = measure.power_density(data["onoise_spectrum"])
        factor = measure.noise_factor(frequency, total, source, 2e9)
        assert 10 * math.log10(factor.value) == pytest.approx(10 * math.log10(1 + 300.15 / 290), abs=0.001)


def test_ngspice_tables_match_its_raw(divider):
    raw = spice.read_raw(divider / "noise_binary.raw")
    written = spice.read_table(divider / "noise_wrdata.txt", ["onoise_spectrum"])
    printed = spice.read_table(divider / "noise_print.txt", ["onoise_spectrum", "inoise_spectrum"])
    assert numpy.allclose(written["scale"], raw["frequency"])
    assert numpy.allclose(written["onoise_spectrum"], raw["onoise_spectrum"], rtol=1e-7)
    assert numpy.allclose(printed["onoise_spectrum"], raw["onoise_spectrum"], rtol=1e-5)
    assert numpy.allclose(printed["inoise_spectrum"], 2 * raw["onoise_spectrum"], rtol=1e-5)
    single = spice.read_table(divider / "noise_wrdata_single.txt", ["onoise_spectrum", "inoise_spectrum"])
    assert numpy.allclose(single["frequency"], raw["frequency"])
    assert numpy.allclose(single["inoise_spectrum"], 2 * raw["onoise_spectrum"], rtol=1e-7)


@pytest.mark.parametrize("name", ["sp.raw", "sp_ascii.raw"])
def test_ngspice_sp_raw_gives_the_series_resistor_loss(divider, name):
    # 50 ohm in series between two 50 ohm ports: S21 = 2 * 50 / 150
    data = spice.read_raw(divider / name)
    assert numpy.iscomplexobj(data["s_2_1"])
    assert data["frequency"].dtype == float
    gain = measure.branch_gain_db(data["frequency"], data["s_2_1"], 2e9)
    assert gain.value == pytest.approx(20 * math.log10(2 / 3), abs=1e-6)


def test_ngspice_batch_raw_holds_every_plot(divider):
    plots = spice.read_raw_plots(divider / "batch.raw")
    assert [plot.plot for plot in plots] == ["AC Analysis", "Noise Spectral Density Curves", "Integrated Noise"]
    ac = spice.read_raw(divider / "batch.raw", plot="AC Analysis")
    assert numpy.allclose(ac["v(out)"], 0.5)
    noise = spice.read_raw(divider / "batch.raw", plot="Noise Spectral Density Curves")
    contributions = spice.noise_contributions(noise)
    assert contributions["rsource"] == pytest.approx(4 * BOLTZMANN * 290 * 50 / 4, rel=1e-3)
    with pytest.raises(MeasurementError, match="3 plots"):
        spice.read_raw(divider / "batch.raw")
