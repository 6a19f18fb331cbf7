# ----------------------------------------------------------------------------
# test_model.py    Equations, ramp timing and budget of the model
# ----------------------------------------------------------------------------

import numpy
import pytest

import blocks
import equations
import sensor
from agreement import slope_error


# ---- Equations -------------------------------------------------------------

def test_trim_gain_follows_the_mapping():
    assert equations.trim_gain(3, 128) == equations.G_MID == 1576
    assert equations.trim_gain(3, 56) == equations.G_NOMINAL == 1504
    assert equations.trim_gain(0, 0) == 776
    assert equations.trim_gain(7, 255) == 2599
    assert equations.trim_gain(4, 1) == 776 + 896 + 1


def test_trim_gain_uses_each_bit_weight():
    weights = equations.nominal_weights()
    weights["code4"] = 17.0
    weights["range2"] = 900.0
    assert equations.trim_gain(4, 16, weights) == 776 + 900 + 17
    assert equations.trim_gain(4, 15, weights) == 776 + 900 + 15


def test_upper_code_bits_count_banks():
    # CODE 160 turns on banks 1 to 5 and no lower bit
    weights = equations.nominal_weights()
    for k in range(1, 8):
        weights[f"bank{k}"] = 32.0 + k / 8
    assert equations.trim_gain(0, 160, weights) == 776 + 5 * 32 + (1 + 2 + 3 + 4 + 5) / 8
    assert equations.trim_gain(0, 31, weights) == 776 + 31
    assert equations.trim_gain(0, 32, weights) == 776 + 32.125
    assert equations.trim_gain(0, 255, weights) == 776 + 31 + 7 * 32 + 28 / 8
    weights["bank7"] = 0.0
    assert equations.trim_gain(0, 224, weights) == equations.trim_gain(0, 192, weights)
    with pytest.raises(ValueError):
        equations.trim_gain(8, 0)
    with pytest.raises(ValueError):
        equations.trim_gain(0, 256)


def test_ramp_integral_of_a_flat_and_a_sloped_current():
    volts = numpy.linspace(0, 0.6, 61)
    assert equations.ramp_integral(volts, numpy.full(61, 2e-7), 0.0, 0.5) == pytest.approx(0.5 / 2e-7, rel=1e-6)
    rising = 1e-7 * (1 + volts)
    assert equations.ramp_integral(volts, rising, 0.0, 0.5) == pytest.approx(numpy.log(1.5) / 1e-7, rel=1e-4)


def test_ramp_integral_refuses_bad_samples():
    volts = numpy.linspace(0, 0.6, 61)
    with pytest.raises(ValueError):
        equations.ramp_integral(volts, numpy.full(61, -1e-7), 0.0, 0.5)
    with pytest.raises(ValueError):
        equations.ramp_integral(volts[::-1], numpy.full(61, 1e-7), 0.0, 0.5)
    with pytest.raises(ValueError):
        equations.ramp_integral(volts, numpy.full(61, 1e-7), 0.0, 1.0)


def test_ramp_integral_extends_the_last_two_samples():
    # I = 1e-7 (1 + V) sampled to 0.2 V only, integrated to 0.5 V
    volts = numpy.array([-0.02, 0.09, 0.2])
    found = equations.ramp_integral(volts, 1e-7 * (1 + volts), 0.0, 0.5)
    assert found == pytest.approx(numpy.log(1.5) / 1e-7, rel=1e-4)


def test_osc_is_half_the_ramp_frequency():
    # 15 pF over 0.5 V at 375 nA is 20 us, plus 0.1 us
    frequency = equations.osc_frequency(1500, 0.25e-9, 15e-12, 0.5, 0.1e-6)
    assert frequency == pytest.approx(0.5 / 20.1e-6, rel=1e-9)
    assert equations.window_count(25e3) == pytest.approx(10240)


def test_curve_reads_back_its_own_points(tmp_path):
    path = tmp_path / "curve.csv"
    rows = "\n".join(f"{temp},{1 + 0.0057 * (temp - 37):.7f}" for temp in range(25, 51, 5))
    path.write_text("# test curve\ntemp_c,ratio\n" + rows + "\n")
    temperature_of = equations.inverse(*equations.load_curve(path))
    assert temperature_of(1 + 0.0057 * 8) == pytest.approx(45, abs=0.01)
    assert temperature_of(1 - 0.0057 * 7) == pytest.approx(30, abs=0.01)


def test_curve_refuses_a_garbled_row(tmp_path):
    path = tmp_path / "curve.csv"
    path.write_text("temp_c,ratio\n30,0.96\n37,one\n45,1.04\n50,1.07\n")
    with pytest.raises(ValueError):
        equations.load_curve(path)


# ---- Ramp timing -----------------------------------------------------------

def ramp_wave(period, t_o, count=8, vref=0.5, floor=-0.002):
    """RAMP and TRIG of a relaxation oscillator with a known charge time."""
    charge = period - t_o
    points_t, points_v, trig_t, trig_v = [], [], [], []
    for n in range(count):
        start = n * period
        points_t += [start, start + 0.5 * t_o, start + t_o, start + period]
        points_v += [vref + 0.02, floor, floor, vref + 0.02 * t_o / charge]
        edge = start + period
        trig_t += [edge - 1e-9, edge, edge + 50e-9, edge + 51e-9]
        trig_v += [0.0, 1.2, 1.2, 0.0]
    time = numpy.union1d(numpy.linspace(0, count * period, 20001), numpy.array(points_t + trig_t))
    ramp = numpy.interp(time, points_t, points_v)
    trig = numpy.interp(time, trig_t, trig_v, left=0.0, right=0.0)
    return time, trig, ramp, numpy.full_like(time, vref)


def test_ramp_timing_splits_the_period():
    time, trig, ramp, _ = ramp_wave(20e-6, 0.15e-6)
    found = blocks.ramp_timing(time, ramp, 0.497)
    assert found["period"] == pytest.approx(20e-6, rel=1e-6)
    # the charge runs from 2 mV above the floor to the trip level
    slope = (0.5 + 0.002) / (20e-6 - 0.15e-6)
    assert found["charge"] == pytest.approx(0.497 / slope, rel=1e-3)
    assert found["t_o"] == pytest.approx(20e-6 - found["charge"], rel=1e-9)
    assert found["low"] == pytest.approx(0.0, abs=1e-6)


def test_a_higher_trip_level_takes_longer():
    time, trig, ramp, _ = ramp_wave(20e-6, 0.15e-6)
    low = blocks.ramp_timing(time, ramp, 0.49)
    high = blocks.ramp_timing(time, ramp, 0.50)
    assert high["charge"] - low["charge"] == pytest.approx(0.01 * (20e-6 - 0.15e-6) / 0.502, rel=1e-3)


def test_ramp_timing_refuses_a_ramp_that_never_trips():
    time, trig, ramp, _ = ramp_wave(20e-6, 0.15e-6)
    with pytest.raises(RuntimeError):
        blocks.ramp_timing(time, ramp, 0.53)


def test_ramp_timing_refuses_an_unsettled_ramp():
    time, trig, ramp, _ = ramp_wave(20e-6, 0.15e-6)
    stretch = numpy.where(time > 100e-6, 1.0 + 0.01 * (time - 100e-6) / 60e-6, 1.0)
    with pytest.raises(ValueError):
        blocks.ramp_timing(time * stretch, ramp, 0.497)


def test_figures_must_be_numbers():
    assert blocks.parse_figures("@ base = 2.5E-07\nother\n", "x") == {"base": 2.5e-7}
    with pytest.raises(RuntimeError):
        blocks.parse_figures("@ base = nan\n", "x")
    with pytest.raises(RuntimeError):
        blocks.parse_figures("@ base = 2.5E-0x7\n", "x")


def held_points(amperes, rstd=(0.0, 0.0, 0.0), hold=(0.0, 0.0, 0.0)):
    """Figures of three RAMP points with the latch's nodes echoed beside them."""
    figures = {}
    for n, (current, gate, held) in enumerate(zip(amperes, rstd, hold)):
        figures.update({f"t_p{n}": current, f"t_p{n}_arm": 1.2, f"t_p{n}_det": 0.0,
                        f"t_p{n}_rstd": gate, f"t_p{n}_hold": held})
    return figures


def test_ramp_points_in_order_and_none_missing():
    figures = held_points((1e-7, 1.0001e-7, 1.0002e-7))
    volts, amperes = blocks.read_points(figures, "t")
    assert list(volts) == sorted(volts)
    assert list(amperes) == [1e-7, 1.0001e-7, 1.0002e-7]
    del figures["t_p1"]
    with pytest.raises(RuntimeError):
        blocks.read_points(figures, "t")


def test_ramp_points_without_the_latch_fail():
    figures = held_points((1e-7, 1e-7, 1e-7))
    del figures["t_p2_rstd"]
    with pytest.raises(RuntimeError):
        blocks.read_points(figures, "t")


@pytest.mark.parametrize("rstd, hold", [((0.0, 0.0, 0.21), (0.0, 0.0, 0.0)), ((0.21, 0.0, 0.0), (0.0, 0.0, 0.0)),
                                        ((0.0, 0.0, 0.0), (0.0, 2.7e-3, 0.0)), ((0.0, 0.0, 0.0), (0.0, -2e-8, 0.0))])
def test_ramp_points_refuse_a_latch_out_of_its_ramp_state(rstd, hold):
    with pytest.raises(RuntimeError, match="latch"):
        blocks.read_points(held_points((1e-7, 1e-7, 1e-7), rstd, hold), "t")
    blocks.read_points(held_points((1e-7, 1e-7, 1e-7), (0.0, 0.009, 0.0), (0.0, 9e-9, 0.0)), "t")


@pytest.mark.parametrize("amperes", [(1e-7, 1.0007e-7, 1.0007e-7), (1e-7, 1e-7, 0.9993e-7),
                                     (1.0007e-7, 1e-7, 1e-7)])
def test_ramp_points_refuse_a_step_the_extension_would_multiply(amperes):
    # sample 182 at fast stepped 0.6 % from 0.09 to 0.2 V; 0.07 % is refused too
    with pytest.raises(RuntimeError, match="steps"):
        blocks.read_points(held_points(amperes), "t")
    blocks.read_points(held_points((1e-7, 1.0004e-7, 1.0008e-7)), "t")


def test_copy_states_turn_on_banks_in_turn():
    states = blocks.copy_states()
    assert states["base"] == (0, 0)
    assert states["code4"] == (0, 16)
    assert [states[f"bank{k}"] for k in range(1, 8)] == [(0, 32 * k) for k in range(1, 8)]
    assert states["range2"] == (4, 0)
    assert "code5" not in states


# ---- Part, budget and resolution -------------------------------------------

VOLTS = numpy.linspace(-0.04, 0.56, 61)


def flat_part(drift=0.0, supply=0.0, temps=(30.0, 37.0, 45.0)):
    """A part whose current is PTAT-like and flat in RAMP's voltage."""
    weights = {key: value * 0.25e-9 for key, value in equations.nominal_weights().items()}
    shapes = {vdd: (VOLTS, numpy.full(61, 376e-9)) for vdd in (1.08, 1.2, 1.32)}
    timing = {1.2: {"charge": 20e-6, "t_o": 0.1e-6, "low": 0.0, "trip": 0.5}}
    for vdd in (1.08, 1.32):
        timing[vdd] = dict(timing[1.2])
    part = sensor.Part(weights, shapes, timing)
    grid = {}
    for temp in temps:
        for vdd in (1.08, 1.2, 1.32):
            i1 = 100e-9 * (1 + 0.0057 * (temp - 37))
            copy = 3.76 * (1 + drift * (temp - 37)) * (1 + supply * (vdd - 1.2))
            grid[temp, vdd] = (VOLTS, numpy.full(61, i1 * copy)), i1
    part.set_grid(grid)
    return part


def linear_curve(ratio):
    return 37 + (ratio - 1) / 0.0057


def test_part_reproduces_its_own_ramp():
    part = flat_part()
    assert part.c_eff[1.2] == pytest.approx(20e-6 * 376e-9 / 0.5, rel=1e-6)
    table = part.table()
    assert table[3, 128] == pytest.approx(0.5 / 20.1e-6, rel=1e-6)
    assert table[3, 129] > table[3, 128] > table[3, 127]


def test_copy_drift_shows_in_its_own_share():
    # a drift of +0.01 %/C reads about 0.0001 / 0.0057 C high per C away from 37 C
    error, full, shares = sensor.budget(flat_part(drift=1e-4), linear_curve)
    assert shares["copy_drift"] == pytest.approx(8 * 1e-4 / 0.0057, rel=0.05)
    assert abs(shares["supply"]) < 1e-3
    assert error == pytest.approx(max(full.values(), key=abs))


def test_supply_error_has_its_sign():
    # 1 %/V reads about 0.21 C high at 1.32 V and as much low at 1.08 V
    _, up, shares = sensor.budget(flat_part(supply=0.01), linear_curve)
    _, down, _ = sensor.budget(flat_part(supply=-0.01), linear_curve)
    size = 0.12 * 0.01 / 0.0057 * (20 / 20.1)
    assert up[37.0, 1.32] - up[37.0, 1.2] == pytest.approx(size, rel=0.05)
    assert down[37.0, 1.32] - down[37.0, 1.2] == pytest.approx(-size, rel=0.05)
    assert abs(shares["supply"]) == pytest.approx(size, rel=0.05)


def test_worst_keeps_the_sign_in_either_order():
    assert sensor.worst([0.2, -0.5, 0.4]) == -0.5
    assert sensor.worst([-0.5, 0.2, 0.4][::-1]) == -0.5
    assert sensor.worst([0.6, -0.5]) == 0.6
    with pytest.raises(ValueError):
        sensor.worst([])


def test_white_noise_averages_over_the_window():
    frequency = numpy.logspace(0, 7, 2000)
    variance = sensor.averaged(frequency, numpy.full(2000, 1e-30))
    assert variance == pytest.approx(1e-30 / (2 * sensor.READING), rel=0.05)


def test_resolution_of_count_quantisation_alone():
    part = flat_part()
    frequency = numpy.logspace(0, 7, 200)
    quiet = {"current": 376e-9, "copy": (frequency, numpy.full(200, 1e-50)),
             "comparator": (frequency, numpy.full(200, 1e-50)), "gain2": 1e8}
    total, shares = sensor.resolution(part, quiet, linear_curve, 2e6)
    assert total == pytest.approx(1 / (numpy.sqrt(6) * 2e6 * 10e-3) / 0.0057, rel=1e-3)
    noisy = dict(quiet, copy=(frequency, numpy.full(200, (376e-9 * 1e-5) ** 2)))
    louder, shares = sensor.resolution(part, noisy, linear_curve, 2e6)
    assert shares["copy"] == pytest.approx(1e-5 / numpy.sqrt(2 * 10e-3) / 0.0057, rel=0.05)
    assert louder > total


# ---- Agreement -------------------------------------------------------------

def test_slope_error_sign_and_size():
    model, transistors = (24000.0, 26100.0), (24000.0, 26000.0)
    assert slope_error(model, transistors)[2] == pytest.approx(5.0)
    assert slope_error(transistors, model)[2] == pytest.approx(100 * (2000 / 2100 - 1))
    with pytest.raises(ValueError):
        slope_error(model, (26000.0, 24000.0))


def test_ramp_points_refuse_a_reset_left_on():
    with pytest.raises(RuntimeError):
        blocks.read_points(held_points((3.4e-7, 3.4e-7, -1.3e-3)), "t")


def test_each_supply_keeps_its_own_ramp():
    # a ramp 0.1 % shorter at 1.08 V reads as 0.1 % faster there at 37 C
    part = flat_part()
    part.c_eff[1.08] *= 0.999
    ratio = part.frequency(37.0, 1.08) / part.frequency(37.0, 1.2)
    assert ratio == pytest.approx(1 + 0.001 * 20 / 20.1, rel=2e-5)
    assert part.frequency(37.0, 1.08, hold=("reset",)) == pytest.approx(part.frequency(37.0, 1.2), rel=1e-9)


def test_gain_needed_reads_beyond_the_span_in_either_direction():
    # at mid code the ramp charges in 20 us, so 20 us less t_o needs G_MID
    part = flat_part()
    assert part.gain_needed(0.5 / 20.1e-6) == pytest.approx(equations.G_MID, rel=1e-6)
    assert part.gain_needed(0.5 / 10.1e-6) == pytest.approx(2 * equations.G_MID, rel=1e-6)
    assert part.gain_needed(0.5 / 40.1e-6) == pytest.approx(0.5 * equations.G_MID, rel=1e-6)
    with pytest.raises(ValueError):
        part.gain_needed(0.5 / 0.1e-6)


# ---- DC decks --------------------------------------------------------------

BODY = "Vsup vdd 0 1.2\n.nodeset v(xosc.arm)=1.2\n.control\noption temp=37\nop\necho \"@ w = 1\"\nop\n.endc\n"


class FlakyBench(blocks.Bench):
    """A bench whose named decks fail, as a stranded operating point does."""

    def __init__(self, folder, failing=()):
        self.folder, self.failing, self.retries, self.decks = folder, set(failing), [], {}
        self.header = self.netlist = "x"

    def run(self, name, text):
        self.decks[name] = text
        if name in self.failing:
            raise RuntimeError(f"{name}: ngspice failed")
        if name.endswith("_seed"):
            (self.folder / f"{name}_nodes.txt").write_text(
                "vdd = 1.2000000000e+00\nxcore.a = 6.1000000000e-01\nxosc.arm = 1.2000000000e+00\n"
                "vsup#branch = -2.5000000000e-06\n")
        return {"ok": 1.0}


def test_a_dc_deck_runs_warm_from_its_first_operating_point(tmp_path):
    bench = FlakyBench(tmp_path)
    assert bench.run_dc("copy_grid", "copy path", BODY) == {"ok": 1.0}
    assert list(bench.decks) == ["copy_grid_seed", "copy_grid"] and bench.retries == []
    seed, warm = bench.decks["copy_grid_seed"], bench.decks["copy_grid"]
    assert "noopiter" in seed and seed.count("\nop\n") == 1 and "print all > copy_grid_seed_nodes.txt" in seed
    assert "noopiter" not in warm and ".nodeset v(xcore.a)=0.61\n" in warm
    assert warm.count("v(xosc.arm)") == 1 and "branch" not in warm


@pytest.mark.parametrize("failing, last, gmin", [({"copy_bits"}, "copy_bits_cold", "1e-15"),
                                                ({"copy_bits_seed"}, "copy_bits_cold", "1e-15"),
                                                ({"copy_bits", "copy_bits_cold"}, "copy_bits_retry", "1e-14")])
def test_a_failed_dc_deck_runs_again_cold(tmp_path, failing, last, gmin):
    bench = FlakyBench(tmp_path, failing)
    assert bench.run_dc("copy_bits", "bits", BODY) == {"ok": 1.0}
    assert list(bench.decks)[-1] == last
    assert f"gmin={gmin} noopiter" in bench.decks[last] and ".nodeset v(xcore.a)" not in bench.decks[last]
    assert len(bench.retries) == len(failing)


def test_a_dc_deck_that_fails_every_way_fails(tmp_path):
    with pytest.raises(RuntimeError):
        FlakyBench(tmp_path, {"copy_bits", "copy_bits_cold", "copy_bits_retry"}).run_dc("copy_bits", "bits", BODY)


def test_node_voltages_must_be_numbers(tmp_path):
    path = tmp_path / "nodes.txt"
    path.write_text("vdd = 1.2e+00\nramp = 2.0e-01\nvramp#branch = 3e-07\n")
    assert blocks.read_nodes(path) == {"vdd": 1.2, "ramp": 0.2}
    path.write_text("vdd = 1.2e+00\nramp = 2.0e-0x1\n")
    with pytest.raises(RuntimeError):
        blocks.read_nodes(path)
    path.write_text("no nodes here\n")
    with pytest.raises(RuntimeError):
        blocks.read_nodes(path)
    with pytest.raises(RuntimeError):
        blocks.read_nodes(tmp_path / "missing.txt")
