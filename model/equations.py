# ----------------------------------------------------------------------------
# equations.py    Frequency, trim gain and reading equations
# ----------------------------------------------------------------------------
"""The sensor's equations, shared by the model, the logic bench and the plots.

The ramp charges C_eff from its reset level to VREF on the trim mirror's
current and is reset after t_o, and OSC divides the ramp by two:

    T_ramp = C_eff * integral(dV / IOUT(V)) + t_o,    f_OSC = 1 / (2 T_ramp)

IOUT is G(RANGE, CODE) units u of the PTAT current, with
G = 776 + 224 RANGE + CODE for a part without mismatch. CODE[4:0] switch
binary-weighted units and CODE[7:5] a thermometer of seven 32-unit banks,
so a part's own G sums the base, its RANGE bits, its lower CODE bits and
the first CODE[7:5] banks.
"""

import numpy

F_TARGET   = 25.0e3         # OSC at 37 C after trim
TRIM_TEMP  = 37.0
TRIM_VDD   = 1.20
CLK_REF    = 2.0e6          # platform reference clock
WINDOW     = 128            # OSC periods a search window
G_BASE     = 776
G_RANGE    = 224
G_NOMINAL  = 1504           # typical part's need at the target
RANGE_MID  = 3              # reset and time-out code
CODE_MID   = 128
G_MID      = G_BASE + RANGE_MID * G_RANGE + CODE_MID
BINARY_BITS = 5             # CODE bits of 2^k units
BANKS      = 7              # thermometer banks of CODE[7:5]
BANK       = 1 << BINARY_BITS


def nominal_weights():
    """Units of the always-on base, each RANGE bit, each lower CODE bit and each bank."""
    weights = {"base": float(G_BASE)}
    weights.update({f"range{k}": float(G_RANGE << k) for k in range(3)})
    weights.update({f"code{k}": float(1 << k) for k in range(BINARY_BITS)})
    weights.update({f"bank{k}": float(BANK) for k in range(1, BANKS + 1)})
    return weights


def trim_gain(range_, code, weights=None):
    """G in units u for one RANGE and CODE, from the units of each bit and bank."""
    if not 0 <= range_ < 8 or not 0 <= code < 256:
        raise ValueError(f"RANGE {range_} or CODE {code} out of its field")
    weights = weights or nominal_weights()
    gain = weights["base"]
    gain += sum(weights[f"range{k}"] for k in range(3) if range_ >> k & 1)
    gain += sum(weights[f"code{k}"] for k in range(BINARY_BITS) if code >> k & 1)
    gain += sum(weights[f"bank{k}"] for k in range(1, (code >> BINARY_BITS) + 1))
    return gain


def ramp_integral(volts, amperes, start, stop, reach=0.35):
    """integral(dV / I) from start to stop, I sampled against RAMP's voltage.

    Above the last sample the current follows the line through the last two,
    up to reach volts beyond it.
    """
    volts, amperes = numpy.asarray(volts, float), numpy.asarray(amperes, float)
    if volts.ndim != 1 or volts.shape != amperes.shape or len(volts) < 2:
        raise ValueError("current and voltage samples must be two equal rows")
    if numpy.any(numpy.diff(volts) <= 0):
        raise ValueError("RAMP voltages must rise")
    if numpy.any(amperes <= 0):
        raise ValueError("the trim mirror's current must be positive")
    if start < volts[0] or stop > volts[-1] + reach or stop <= start:
        raise ValueError(f"{start} to {stop} V is outside the sampled {volts[0]} to {volts[-1]} V")
    grid = numpy.linspace(start, stop, 201)
    current = numpy.interp(grid, volts, amperes)
    above = grid > volts[-1]
    slope = (amperes[-1] - amperes[-2]) / (volts[-1] - volts[-2])
    current[above] = amperes[-1] + slope * (grid[above] - volts[-1])
    if numpy.any(current <= 0):
        raise ValueError("the extended current falls to zero")
    return float(numpy.trapezoid(1.0 / current, grid))


def ramp_period(c_eff, integral, t_o):
    """One ramp: charge time plus comparator delay and reset."""
    return c_eff * integral + t_o


def osc_frequency(gain, unit_current, c_eff, swing, t_o):
    """OSC for a flat current of gain units over a swing of RAMP."""
    if gain <= 0 or unit_current <= 0:
        raise ValueError("gain and unit current must be positive")
    return 0.5 / ramp_period(c_eff, swing / (gain * unit_current), t_o)


def window_count(f_osc, periods=WINDOW, clock=CLK_REF):
    """CLK_REF cycles over a window of OSC periods, before quantisation."""
    return periods * clock / f_osc


def load_curve(path):
    """Temperature and frequency ratio f(T)/f(37 C) of the nominal part."""
    rows = []
    with open(path) as text:
        for line in text:
            line = line.strip()
            if not line or line.startswith("#") or line.startswith("temp_c"):
                continue
            try:
                temp, ratio = (float(word) for word in line.split(","))
            except ValueError:
                raise ValueError(f"{path}: unreadable row {line!r}")
            rows.append((temp, ratio))
    if len(rows) < 4:
        raise ValueError(f"{path}: {len(rows)} rows, too few for a curve")
    temps, ratios = numpy.array(rows).T
    if numpy.any(numpy.diff(ratios) <= 0) or numpy.any(numpy.diff(temps) <= 0):
        raise ValueError(f"{path}: the curve must rise with temperature")
    return temps, ratios


def inverse(temps, ratios):
    """Temperature as a quadratic of the ratio, fitted to the curve."""
    coefficients = numpy.polyfit(ratios, temps, 2)
    residual = numpy.max(numpy.abs(numpy.polyval(coefficients, ratios) - temps))
    if residual > 0.01:
        raise ValueError(f"the quadratic misses the curve by {residual:.3f} C")
    return lambda ratio: float(numpy.polyval(coefficients, ratio))
