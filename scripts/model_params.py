import math

import numpy as np

from waveform import DataError, spice_number, window_mean


def _finite(name, *arrays):
    for array in arrays:
        if len(array) == 0:
            raise DataError(f"{name}: no data")
        if not np.all(np.isfinite(array)):
            raise DataError(f"{name}: data holds a NaN or infinite value")


def _band(freq, low, high, name):
    inside = (freq >= low) & (freq <= high)
    if np.count_nonzero(inside) < 3:
        raise DataError(f"{name}: fewer than three points between {low:g} and {high:g} Hz")
    return inside


# SERIES RC
def series_rc(freq, admittance, low=1e4, high=1e7):
    """Rm and Cm of a series branch from its admittance: Z = R + 1/(jwC)."""
    _finite("series_rc", freq, admittance)
    inside = _band(freq, low, high, "series_rc")
    impedance = 1.0 / admittance[inside]
    omega = 2 * math.pi * freq[inside]
    if np.any(impedance.imag >= 0):
        raise DataError("series_rc: the branch is not capacitive over the band")
    resistance = float(np.mean(impedance.real))
    capacitance = float(np.mean(-1.0 / (omega * impedance.imag)))
    if resistance <= 0 or capacitance <= 0:
        raise DataError(f"series_rc: R = {resistance:g}, C = {capacitance:g} is not a series RC")
    return resistance, capacitance


# FIRST STAGE
def first_stage(freq, n1_over_fb, branch_over_fb, miller_cap, node_cap, high=1e5):
    """gm1 and the conductance at n1, with fb driven and VOUT held.

    Cm's current jwCm * v(rc) leaves n1 through Rm, so
    gm1 * vfb - jwCm * v(rc) - jwC1 * v(n1) = G1 * v(n1),
    linear in gm1 and G1. C1 is given: below Rm's zero n1 and rc move together,
    and a free C1 would trade against gm1.
    """
    _finite("first_stage", freq, n1_over_fb, branch_over_fb)
    inside = _band(freq, 0.0, high, "first_stage")
    omega = 2 * math.pi * freq[inside]
    n1 = n1_over_fb[inside]
    if np.any(n1 == 0):
        raise DataError("first_stage: n1 does not respond to fb")
    known = 1j * omega * (miller_cap * branch_over_fb[inside] + node_cap * n1)
    weight = 1.0 / np.abs(n1)
    rows = np.concatenate([
        np.column_stack([np.ones_like(omega), -n1.real]) * weight[:, None],
        np.column_stack([np.zeros_like(omega), -n1.imag]) * weight[:, None]])
    target = np.concatenate([known.real * weight, known.imag * weight])
    (gm, conductance), *_ = np.linalg.lstsq(rows, target, rcond=None)
    if gm <= 0 or conductance <= 0:
        raise DataError(f"first_stage: gm1 = {gm:g} S, G1 = {conductance:g} S is not an amplifier")
    return float(gm), float(conductance)


def wiring_capacitance(netlist, subckt, node):
    """Sum of the extracted capacitors on one net of a subcircuit."""
    inside = False
    total = 0.0
    count = 0
    for line in netlist.splitlines():
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1] == subckt
            continue
        if keyword == ".ends":
            inside = False
            continue
        if inside and keyword.startswith("c") and len(fields) >= 4 and node in fields[1:3]:
            try:
                total += spice_number(fields[3])
            except ValueError:
                raise DataError(f"wiring_capacitance: garbled capacitor {line.strip()!r}") from None
            count += 1
    if count == 0:
        raise DataError(f"wiring_capacitance: no capacitor on {node} in {subckt} (not an extracted netlist?)")
    return total


def driven_capacitance(freq, voltage, low=1e4, high=1e6, spread=0.02):
    """A node's capacitance to AC ground from its voltage with 1 A AC driven into it.

    Im(1/v)/w must stay within spread of its mean over the band. A branch left
    capacitive at its far end, or a band beyond the node's poles, fails there.
    """
    _finite("driven_capacitance", freq, voltage)
    inside = _band(freq, low, high, "driven_capacitance")
    if np.any(voltage[inside] == 0):
        raise DataError("driven_capacitance: the node does not move")
    each = (1.0 / voltage[inside]).imag / (2 * math.pi * freq[inside])
    capacitance = float(np.mean(each))
    if capacitance <= 0:
        raise DataError(f"driven_capacitance: {capacitance:g} F is not a capacitance")
    if np.max(np.abs(each - capacitance)) > spread * capacitance:
        raise DataError(f"driven_capacitance: Im(1/v)/w runs from {each.min():g} to {each.max():g} F "
                        f"between {low:g} and {high:g} Hz, not one capacitance")
    return capacitance


def dc_gain(freq, response):
    """The real part of a response at its lowest frequency."""
    _finite("dc_gain", freq, response)
    if freq[0] > 10:
        raise DataError(f"dc_gain: the sweep starts at {freq[0]:g} Hz, above 10 Hz")
    gain = float(response[0].real)
    if gain <= 0:
        raise DataError(f"dc_gain: {gain:g} is not a positive gain")
    return gain


def shunt_capacitance(freq, admittance, low=1e5, high=1e7):
    """Mean Im(Y)/w over a band, for a node's capacitance."""
    _finite("shunt_capacitance", freq, admittance)
    inside = _band(freq, low, high, "shunt_capacitance")
    capacitance = float(np.mean(admittance[inside].imag / (2 * math.pi * freq[inside])))
    if capacitance <= 0:
        raise DataError(f"shunt_capacitance: {capacitance:g} F is not a capacitance")
    return capacitance


def slew_current(sink, source):
    """The first stage's slew current, the smaller of the tail steered either way."""
    if not (sink > 0 and source > 0):
        raise DataError(f"slew_current: the tail steered each way gave {sink:g} and {source:g} A")
    return min(sink, source)


# FEEDFORWARD
def bandpass(freq, response):
    """Gain and corners of G * (s/wl)/(1 + s/wl) / (1 + s/wh), fitted to a complex response.

    The corners are searched on a grid around the -3 dB points, and G is the
    least-squares gain for each pair.
    """
    _finite("bandpass", freq, response)
    magnitude = np.abs(response)
    peak = int(np.argmax(magnitude))
    if peak == 0 or peak == len(freq) - 1:
        raise DataError("bandpass: the response has no peak inside the sweep")
    half = magnitude[peak] / math.sqrt(2)
    below = np.flatnonzero(magnitude[:peak] < half)
    above = np.flatnonzero(magnitude[peak:] < half)
    if len(below) == 0 or len(above) == 0:
        raise DataError("bandpass: the response does not fall 3 dB on both sides of its peak")
    low_guess = freq[below[-1]]
    high_guess = freq[peak + above[0]]

    best = None
    for low in low_guess * np.logspace(-0.5, 0.5, 61):
        for high in high_guess * np.logspace(-0.5, 0.5, 61):
            if high <= low:
                continue
            s = 1j * freq
            shape = (s / low) / (1 + s / low) / (1 + s / high)
            gain = float(np.real(np.vdot(shape, response)) / np.real(np.vdot(shape, shape)))
            error = float(np.sum(np.abs(response - gain * shape) ** 2))
            if best is None or error < best[0]:
                best = (error, gain, low, high)
    _, gain, low, high = best
    if gain <= 0:
        raise DataError("bandpass: the fitted gain is not positive")
    return gain, float(low), float(high)


def pole(freq, response):
    """Frequency where a low-pass response falls to 1/sqrt(2) of its value at the lowest frequency."""
    _finite("pole", freq, response)
    magnitude = np.abs(response)
    level = magnitude[0] / math.sqrt(2)
    below = np.flatnonzero(magnitude < level)
    if len(below) == 0 or below[0] == 0:
        raise DataError("pole: the response does not fall 3 dB inside the sweep")
    index = below[0]
    fraction = (magnitude[index - 1] - level) / (magnitude[index - 1] - magnitude[index])
    return float(math.exp(math.log(freq[index - 1]) + fraction * (math.log(freq[index]) - math.log(freq[index - 1]))))


# TABLES
def level_for(x, y, target):
    """The x at which a monotonic y first reaches target, interpolated."""
    _finite("level_for", x, y)
    order = np.argsort(y)
    if not (y[order][0] <= target <= y[order][-1]):
        raise DataError(f"level_for: {target:g} lies outside {y.min():g} to {y.max():g}")
    falling = y[0] > y[-1]
    if np.any(np.diff(y) > 0 if falling else np.diff(y) < 0):
        raise DataError("level_for: the curve is not monotonic")
    if falling:
        return float(np.interp(target, y[::-1], x[::-1]))
    return float(np.interp(target, y, x))


# LOAD STEP
def undershoot(time, vout, start, before=5e-6, after=45e-6):
    """VOUT's mean over the time before a load step less its least value after it."""
    _finite("undershoot", time, vout)
    if time[0] > start - before or time[-1] < start + after:
        raise DataError(f"undershoot: the record {time[0]:g} to {time[-1]:g} s does not cover the step")
    light = window_mean(time, vout, start - before, start)
    inside = (time >= start) & (time <= start + after)
    if not np.any(inside):
        raise DataError("undershoot: no point after the step")
    low = float(np.min(vout[inside]))
    return light - low, light, low
