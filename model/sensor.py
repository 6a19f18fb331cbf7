# ----------------------------------------------------------------------------
# sensor.py    One part's frequency, trim and reading error
# ----------------------------------------------------------------------------
"""The sensor's model for one part, built from its block simulations.

    T_ramp(T, VDD) = C_eff * integral(dV / IOUT(V; T, VDD)) + t_o(VDD)
    f_OSC          = 1 / (2 T_ramp)
    reading        = curve^-1(f_OSC / F_TARGET)

The integral runs from the floor that each ramp starts from to the
comparator's DC trip level, VREF plus its offset. C_eff comes from the
whole circuit's ramp at mid code and 37 C, one for each supply, so RAMP's
drains, gate and wiring are counted, with the dummy switch's channel,
which empties near the top of the ramp at low supply. IOUT is the trim
mirror's output into RAMP, less the leakage of the switch and the
comparator. t_o and the floor come from the same run.
"""

import numpy

from equations import F_TARGET, G_MID, TRIM_TEMP, TRIM_VDD, ramp_integral, trim_gain


class Part:
    """One part at one corner and mismatch sample."""

    def __init__(self, weights, shapes, timing):
        self.weights = dict(weights)
        self.low = {vdd: value["low"] for vdd, value in timing.items()}
        self.trip = {vdd: value["trip"] for vdd, value in timing.items()}
        self.t_o = {vdd: value["t_o"] for vdd, value in timing.items()}
        self.c_eff = {vdd: value["charge"] / ramp_integral(*shapes[vdd], self.low[vdd], self.trip[vdd])
                      for vdd, value in timing.items()}
        volts, amperes = (numpy.asarray(row, float) for row in shapes[TRIM_VDD])
        self.shape = volts, amperes / trim_gain(3, 128, self.weights)
        self.grid = None

    # ---- At 37 C and 1.2 V, every code ---------------------------------------
    def table(self):
        """OSC frequency of every RANGE and CODE, as the search sees them."""
        unit = ramp_integral(*self.shape, self.low[TRIM_VDD], self.trip[TRIM_VDD])
        frequencies = numpy.empty((8, 256))
        for range_ in range(8):
            for code in range(256):
                current = trim_gain(range_, code, self.weights)
                frequencies[range_, code] = 0.5 / (self.c_eff[TRIM_VDD] * unit / current + self.t_o[TRIM_VDD])
        return frequencies

    def gain_needed(self, target=F_TARGET):
        """G, in nominal units, at which OSC is on target at 37 C and 1.2 V.

        Counts the part's own average unit at mid code, so a part outside
        the span still reads its G.
        """
        unit = ramp_integral(*self.shape, self.low[TRIM_VDD], self.trip[TRIM_VDD])
        ramp = 0.5 / target - self.t_o[TRIM_VDD]
        if ramp <= 0:
            raise ValueError(f"t_o of {self.t_o[TRIM_VDD]:.3g} s leaves no ramp at {target} Hz")
        current = self.c_eff[TRIM_VDD] * unit / ramp
        return G_MID * current / trim_gain(3, 128, self.weights)

    # ---- At the trimmed code, every condition --------------------------------
    def set_grid(self, grid):
        """RAMP's current against its voltage, and I1, at each temperature and supply."""
        self.grid = grid

    def frequency(self, temp, vdd, hold=()):
        """OSC at the trimmed code. hold names terms kept at 37 C or 1.2 V:
        'copy' (IOUT over I1 at 37 C), 'mirror_supply' (the copy path's
        current at 1.2 V) and 'reset' (C_eff, t_o, the ramp's floor and the
        comparator's trip level at 1.2 V)."""
        supply = TRIM_VDD if "mirror_supply" in hold else vdd
        (volts, amperes), i1 = self.grid[temp, supply]
        if "copy" in hold:
            (_, amperes_trim), i1_trim = self.grid[TRIM_TEMP, supply]
            amperes = amperes_trim * i1 / i1_trim
        reset = TRIM_VDD if "reset" in hold else vdd
        charge = ramp_integral(volts, amperes, self.low[reset], self.trip[reset])
        return 0.5 / (self.c_eff[reset] * charge + self.t_o[reset])

    def errors(self, temperature_of, hold=()):
        """Reading error at each temperature and supply of the grid."""
        return {(temp, vdd): temperature_of(self.frequency(temp, vdd, hold) / F_TARGET) - temp
                for temp, vdd in self.grid}


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise ValueError("no values to pick from")
    return max(values, key=abs)


def budget(part, temperature_of):
    """Error and the share of each source, in C.

    Each share is the change in the worst error when its term is held at
    its 37 C or 1.2 V value. The supply share holds both supply terms, the
    copy path's and the oscillator's, which are also given alone. The trim
    residual is the error at 37 C and 1.2 V itself.
    """
    full = part.errors(temperature_of)
    residual = full[TRIM_TEMP, TRIM_VDD]
    shares = {"quantisation": residual}
    for name, hold in (("supply", ("mirror_supply", "reset")), ("supply_mirror", ("mirror_supply",)),
                       ("supply_oscillator", ("reset",)), ("copy_drift", ("copy",))):
        held = part.errors(temperature_of, hold)
        shares[name] = worst(full[key] - held[key] for key in full)
    core = part.errors(temperature_of, ("mirror_supply", "reset", "copy"))
    shares["core"] = worst(value - residual for value in core.values())
    return worst(full.values()), full, shares


# ---- Resolution ------------------------------------------------------------

READING = 10e-3                 # one conversion
LOWEST = 1.0                    # readings of one burst lie within a second


def averaged(frequency, density, window=READING, lowest=LOWEST):
    """Variance of a density averaged over one window: integral S |sinc|^2 df."""
    keep = frequency >= lowest
    frequency, density = frequency[keep], density[keep]
    weight = numpy.sinc(frequency * window) ** 2
    return float(numpy.trapezoid(density * weight, frequency))


def reading_slope(temperature_of):
    """C of reading for one unit of f / F_TARGET, near the target."""
    return (temperature_of(1.001) - temperature_of(0.999)) / 0.002


def resolution(part, spectra, temperature_of, clock, window=READING, lowest=LOWEST):
    """Noise and count quantisation of one reading, in C rms, by source.

    The copy path's current noise moves f in proportion. The comparator's
    input noise below the reading rate shifts every ramp of a reading alike;
    the rest makes independent jitter on each ramp, averaged over the ramps.
    The count over whole OSC periods is off by up to one CLK_REF cycle at
    each end, 1/sqrt(6) cycles rms. Noise below lowest is left out, since
    it moves every reading of one burst alike.
    """
    frequency, density = spectra["copy"]
    copy = numpy.sqrt(averaged(frequency, density, window, lowest)) / abs(spectra["current"])
    frequency, density = spectra["comparator"]
    referred = density / spectra["gain2"]
    ramps = 2 * part.frequency(TRIM_TEMP, TRIM_VDD) * window
    slow = averaged(frequency, referred, window, lowest)
    total = float(numpy.trapezoid(density, frequency)) / spectra["gain2"]
    comparator = numpy.sqrt(slow + total / ramps) / (part.trip[TRIM_VDD] - part.low[TRIM_VDD])
    count = 1 / (numpy.sqrt(6) * clock * window)
    slope = reading_slope(temperature_of)
    shares = {"copy": copy * slope, "comparator": comparator * slope, "count": count * slope}
    return float(numpy.sqrt(sum(value ** 2 for value in shares.values()))), shares


def device_shares(spectra, temperature_of, window=READING, lowest=LOWEST):
    """Each device's part of the copy path's noise in one reading, C rms."""
    slope = reading_slope(temperature_of) / abs(spectra["current"])
    frequency, _ = spectra["copy"]
    return {name: slope * numpy.sqrt(averaged(frequency, density, window, lowest))
            for name, density in spectra["devices"].items()}
