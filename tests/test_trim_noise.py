# ----------------------------------------------------------------------------
# test_trim_noise.py    Noise series, device names and noisy searches
# ----------------------------------------------------------------------------

import numpy
import pytest

import blocks
import devices
import equations
import search
import sensor
import trim_noise

FREQUENCY = numpy.logspace(-3, 6, 400)


# ---- Series ----------------------------------------------------------------

def test_white_series_has_the_spectrum_variance():
    # 1e-12 /Hz from 0.01 Hz to 25 kHz holds 2.5e-8 of variance
    _, values = trim_noise.series(FREQUENCY, numpy.full(400, 1e-12), seed=3, duration=2.0)
    assert numpy.var(values) == pytest.approx(1e-12 * 25e3, rel=0.2)


def windows(density, seeds=range(40)):
    """Averages of two neighbouring 5 ms windows over many seeds."""
    pairs = []
    for seed in seeds:
        time, values = trim_noise.series(FREQUENCY, density, seed=seed)
        pairs.append([trim_noise.window_average(time, values, start, 5e-3) for start in (0.0, 5e-3)])
    return numpy.array(pairs).T


def test_flicker_is_common_to_neighbouring_windows_and_white_noise_is_not():
    flicker = numpy.corrcoef(*windows(1e-9 / FREQUENCY))[0, 1]
    white = numpy.corrcoef(*windows(numpy.full(400, 1e-12)))[0, 1]
    assert flicker > 0.6
    assert abs(white) < 0.4


def test_a_seed_repeats_and_another_differs():
    first = trim_noise.series(FREQUENCY, numpy.full(400, 1e-12), seed=7)[1]
    assert numpy.array_equal(first, trim_noise.series(FREQUENCY, numpy.full(400, 1e-12), seed=7)[1])
    assert not numpy.array_equal(first, trim_noise.series(FREQUENCY, numpy.full(400, 1e-12), seed=8)[1])


@pytest.mark.parametrize("frequency, density", [
    (numpy.logspace(0, 6, 10), numpy.full(10, 1e-12)),      # starts above 0.01 Hz
    (numpy.logspace(-3, 3, 10), numpy.full(10, 1e-12)),     # ends below Nyquist
    (FREQUENCY, numpy.full(400, -1e-12)),
    (FREQUENCY, numpy.full(399, 1e-12)),
])
def test_a_short_or_garbled_spectrum_is_refused(frequency, density):
    with pytest.raises(ValueError):
        trim_noise.series(frequency, density, seed=1)


def test_fractional_spectrum_adds_copy_and_comparator():
    spectra = {"copy": (FREQUENCY, numpy.full(400, (1e-7 * 1e-4) ** 2)), "current": 1e-7,
               "comparator": (FREQUENCY, numpy.full(400, 4e-6)), "gain2": 1e4}
    _, density = trim_noise.fractional_spectrum(spectra, 0.5)
    assert density[0] == pytest.approx(1e-8 + 4e-10 / 0.25, rel=1e-9)
    with pytest.raises(ValueError):
        trim_noise.fractional_spectrum(spectra, 0.0)


# ---- Device noise and names ------------------------------------------------

RAW = """Title: * noise
Plotname: Noise Spectral Density Curves
No. Variables: 5
No. Points: 2
Variables:
\t0\tfrequency\tfrequency
\t1\tonoise_spectrum\tvoltage-density
\t2\tonoise_n.xcore.x12.nsg13_lv_pmos\tvoltage-density
\t3\tonoise_n.xcore.x12.nsg13_lv_pmos_flicker\tvoltage-density
\t4\tonoise_n.xdac.xmpr.nsg13_lv_pmos\tvoltage-density
Values:
 0\t1\t5\t3\t3\t4
 1\t10\t10\t6\t6\t8
"""


def test_devices_add_up_and_parts_are_left_out(tmp_path):
    (tmp_path / "d.raw").write_text(RAW)
    total = numpy.array([1.0, 10.0]), numpy.array([25.0, 100.0])
    found = blocks.device_spectra(tmp_path / "d.raw", total)
    assert sorted(found) == ["xcore.x12", "xdac.xmpr"]
    assert list(found["xcore.x12"]) == [9.0, 36.0]


def test_devices_that_miss_the_total_or_a_garbled_raw_fail(tmp_path):
    (tmp_path / "d.raw").write_text(RAW)
    with pytest.raises(RuntimeError):
        blocks.device_spectra(tmp_path / "d.raw", (numpy.array([1.0, 10.0]), numpy.array([26.0, 100.0])))
    (tmp_path / "d.raw").write_text(RAW.replace(" 1\t10\t10\t6\t6\t8\n", " 1\t10\t10\n"))
    with pytest.raises(RuntimeError):
        blocks.device_spectra(tmp_path / "d.raw", (numpy.array([1.0, 10.0]), numpy.array([25.0, 100.0])))


def test_device_shares_scale_with_the_density():
    spectra = {"current": 1e-7, "copy": (FREQUENCY, None),
               "devices": {"a": numpy.full(400, 4e-30), "b": numpy.full(400, 1e-30)}}
    shares = sensor.device_shares(spectra, lambda ratio: 37 + (ratio - 1) / 0.0057)
    assert shares["a"] == pytest.approx(2 * shares["b"], rel=1e-6)
    assert shares["b"] == pytest.approx(1e-15 / 1e-7 / numpy.sqrt(2 * 10e-3) / 0.0057, rel=0.05)


SCHEMATIC = """.subckt ptat_core VDD VSS VBP VBN
XMP1 A VBP VDD VDD sg13_lv_pmos w=1u l=10u ng=1 m=1
XMP2a B VBP VDD VDD sg13_lv_pmos w=1u l=10u ng=1 m=1
XMP2b B VBP VDD VDD sg13_lv_pmos w=1u l=10u ng=1 m=1
XR1a A R1B VSS rhigh w=0.5e-6 l=72e-6 m=1 b=0
.ends
"""
EXTRACTED = """.subckt ptat_core VDD VSS VBP VBN
X0 VDD VBP a VDD sg13_lv_pmos ad=0.34p w=1u l=10u
X1 b VBP VDD VDD sg13_lv_pmos ad=0.34p w=1u l=10u
X2 VDD VBP b VDD sg13_lv_pmos ad=0.34p w=1u l=10u
X3 a net_2_95 VSS rhigh l=72u w=0.5u
X4 VDD VDD VDD VDD sg13_lv_pmos w=1u l=10u
.ends
"""


def test_extracted_devices_take_their_schematic_names(tmp_path):
    (tmp_path / "s.spice").write_text(SCHEMATIC)
    (tmp_path / "e.spice").write_text(EXTRACTED)
    names = devices.schematic_names(tmp_path / "e.spice", tmp_path / "s.spice", "ptat_core")
    assert names == {"X0": "MP1", "X1": "MP2", "X2": "MP2", "X3": "R1a", "X4": "X4"}
    assert devices.label("xcore.x0", names) == "ptat_core MP1"
    assert devices.label("xdac.xmpr", names) == "trim_dac MPR"
    assert devices.label("rnin", names) == "bench rnin"
    with pytest.raises(RuntimeError):
        devices.schematic_names(tmp_path / "e.spice", tmp_path / "s.spice", "trim_dac")


# ---- Noisy search in Icarus ------------------------------------------------

def table_for(need):
    return [[equations.F_TARGET * equations.trim_gain(r, c) / need for c in range(256)] for r in range(8)]


def test_a_steady_frequency_offset_moves_the_trim(tmp_path):
    # OSC 0.5 % fast through the whole search trims about 0.5 % less gain
    clean = search.run_search(table_for(1504), tmp_path / "clean")
    offset = search.run_search(table_for(1504), tmp_path / "offset", noise=(20e-6, numpy.full(7000, 0.005)))
    shift = equations.trim_gain(offset["range"], offset["code"]) - equations.trim_gain(clean["range"], clean["code"])
    assert shift == pytest.approx(-0.005 * 1504, abs=1.5)


def test_a_series_too_short_for_the_search_fails(tmp_path):
    with pytest.raises(RuntimeError):
        search.run_search(table_for(1504), tmp_path, noise=(20e-6, numpy.zeros(100)))
