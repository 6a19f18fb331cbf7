# ----------------------------------------------------------------------------
# test_loop.py    Loop break and phase margin of loop.py
# ----------------------------------------------------------------------------

import numpy
import pytest

import loop

CORE = """* cells
.subckt ptat_core VDD VSS VBP VBN
XMP1 A VBP VDD VDD sg13_lv_pmos w=1u l=10u ng=1 m=1
XMN2 VBP B TAIL VSS sg13_lv_nmos w=4u l=4u ng=1 m=1
XMP5 VBP D1 VDD VDD sg13_lv_pmos w=1u l=10u ng=1 m=1
XC1 VDD VBP cap_cmim w=20e-6 l=20e-6 m=1
.ends
.subckt other A VBP
XM1 VBP A 0 0 sg13_lv_nmos w=1u l=1u
.ends
"""


def test_open_loop_moves_only_the_drivers():
    text, moved = loop.open_loop(CORE)
    opened = text.split(".subckt ptat_core_open")[1]
    assert moved == 2
    assert opened.split("\n")[0].split()[-1] == "VBP_OTA"
    assert "XMN2 VBP_OTA B TAIL" in opened
    assert "XMP5 VBP_OTA D1 VDD" in opened
    assert "XMP1 A VBP VDD" in opened
    assert "XC1 VDD VBP" in opened
    assert "XM1 VBP A 0 0" in text.split(".subckt ptat_core_open")[0]


def test_open_loop_moves_a_driver_listed_with_vbp_as_its_source():
    extracted = CORE.replace("XMN2 VBP B TAIL VSS", "XMN2 TAIL B VBP VSS")
    text, moved = loop.open_loop(extracted)
    opened = text.split(".subckt ptat_core_open")[1]
    assert moved == 2
    assert "XMN2 TAIL B VBP_OTA VSS" in opened
    assert "XMP1 A VBP VDD" in opened


@pytest.mark.parametrize("text, says", [
    ("* nothing\n", "0 definitions"),
    (CORE.replace(".ends\n.subckt other", ".end\n.subckt other").replace(".ends\n", ""), "no .ends"),
    (CORE.replace("VSS VBP VBN", "VSS VBQ VBN", 1), "not a port"),
    (CORE.replace("XMN2 VBP", "XMN2 VBX").replace("XMP5 VBP", "XMP5 VBX"), "no transistor"),
])
def test_open_loop_refuses_a_netlist_it_cannot_break(text, says):
    with pytest.raises(ValueError, match=says):
        loop.open_loop(text)


def probe_runs(gain, driver, load):
    """The probe's readings for a unilateral loop of known return ratio."""
    total = driver + (gain + 1) * load
    v_load = -load / total
    v_drive = v_load + 1
    i_probe = -(gain + 1) * load / total
    return v_load, v_drive, i_probe


@pytest.mark.parametrize("driver, load", [(1e3, 1e6), (1e6, 1e3), (1e5, 1e5)])
def test_return_ratio_keeps_both_loadings(driver, load):
    gain = 100.0
    expected = gain * load / (load + driver)
    assert loop.return_ratio(*probe_runs(gain, driver, load)) == pytest.approx(expected, rel=1e-9)


def two_pole(frequency, gain, first, second):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def test_margins_of_a_two_pole_loop():
    frequency = numpy.logspace(-1, 9, 401)
    gain, first, second = 1000.0, 1e3, 1e6
    dc, ugf, margin = loop.margins(frequency, two_pole(frequency, gain, first, second))
    fine = numpy.logspace(5, 7, 200001)
    exact = fine[numpy.argmin(numpy.abs(numpy.abs(two_pole(fine, gain, first, second)) - 1))]
    expected = 180 - numpy.degrees(numpy.arctan(exact / first) + numpy.arctan(exact / second))
    assert dc == pytest.approx(60, abs=0.01)
    assert ugf == pytest.approx(exact, rel=0.01)
    assert margin == pytest.approx(expected, abs=0.3)
    assert 50 < margin < 53


def test_margins_tell_a_fast_second_pole_from_a_slow_one():
    frequency = numpy.logspace(-1, 9, 401)
    fast = loop.margins(frequency, two_pole(frequency, 1000.0, 1e3, 1e8))[2]
    slow = loop.margins(frequency, two_pole(frequency, 1000.0, 1e3, 1e5))[2]
    assert fast > 85 and slow < 25


@pytest.mark.parametrize("ratio, says", [
    (lambda f: -two_pole(f, 1000.0, 1e3, 1e6), "positive feedback"),
    (lambda f: two_pole(f, 0.5, 1e3, 1e6), "loop gain is"),
    (lambda f: two_pole(f, 1e9, 1e12, 1e13), "never falls"),
])
def test_margins_refuse_a_loop_without_a_margin(ratio, says):
    frequency = numpy.logspace(-1, 9, 401)
    with pytest.raises(ValueError, match=says):
        loop.margins(frequency, ratio(frequency))


def test_read_complex_refuses_a_garbled_file(tmp_path):
    path = tmp_path / "voltage.txt"
    path.write_text("1 2 3\n4 5 6\n")
    with pytest.raises(ValueError):
        loop.read_complex(path, 2)
    path.write_text("frequency oops\n")
    with pytest.raises(ValueError):
        loop.read_complex(path, 2)
