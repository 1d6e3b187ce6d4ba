# ----------------------------------------------------------------------------
# measure.py
# Loop gain, phase margin, THD and settling figures
# ----------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """A figure could not be decided from the data."""


# ---- ngspice tables --------------------------------------------------------

def read_table(path, columns, min_rows=2):
    """Read an ngspice wrdata file (wr_singlescale, wr_vecnames) by column names.

    A complex vector takes two columns of the same name, real then imaginary.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 1 + min_rows:
        raise MeasureError(f"{path}: fewer than {min_rows} data rows")
    header, rows = lines[0], lines[1:]
    if any(len(row) != len(header) for row in rows):
        raise MeasureError(f"{path}: rows do not match the header")
    try:
        data = np.array([[float(value) for value in row] for row in rows])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed line ({error})") from None
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")

    result = {}
    for name in columns:
        index = [k for k, label in enumerate(header) if label.lower() == name.lower()]
        if len(index) == 1:
            result[name] = data[:, index[0]]
        elif len(index) == 2:
            result[name] = data[:, index[0]] + 1j * data[:, index[1]]
        else:
            raise MeasureError(f"{path}: no column {name}")
    return result


# ---- loop gain -------------------------------------------------------------

def tian_loop_gain(v1, i1, v2, i2):
    """Return ratio from a double-injection probe.

    The probe is a voltage source between the driver node x and the load
    node y, v(y) - v(x) = Vac, and a current source into x. Run 1 has the
    voltage source at 1 and the current source at 0, run 2 the reverse.
    v is v(x) and i the current flowing from x to y through the probe.
    """
    v1, i1, v2, i2 = (np.asarray(value, dtype=complex) for value in (v1, i1, v2, i2))
    cross = v1 * i2 - i1 * v2
    return (2 * cross - v1 + i2) / (-2 * cross + v1 - i2 + 1)


def phase_margin(freq, gain):
    """Unity-gain frequency and phase margin of a negative-feedback loop."""
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.size < 2 or freq.size != gain.size:
        raise MeasureError("loop gain needs matching frequency and gain of two points or more")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies are not increasing")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError(f"loop gain {magnitude[0]:.3g} at {freq[0]:.3g} Hz is not above 1")
    if gain[0].real <= 0:
        raise MeasureError("loop gain is not positive at the lowest frequency, so the loop is not negative feedback")

    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise MeasureError("loop gain never falls below 1")
    k = below[0]
    phase = np.degrees(np.unwrap(np.angle(gain)))
    weight = math.log(magnitude[k - 1]) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
    log_f = math.log(freq[k - 1]) + weight * (math.log(freq[k]) - math.log(freq[k - 1]))
    crossing_phase = phase[k - 1] + weight * (phase[k] - phase[k - 1])
    return math.exp(log_f), 180.0 + crossing_phase


# ---- distortion ------------------------------------------------------------

def _spectrum_lines(freq, magnitude, fundamental):
    """The fundamental's magnitude and a lookup of the bin at a multiple of it."""
    freq = np.asarray(freq, dtype=float)
    magnitude = np.abs(np.asarray(magnitude))
    if freq.size < 4 or freq.size != magnitude.size:
        raise MeasureError("spectrum needs matching frequency and magnitude")
    step = freq[1] - freq[0]
    if step <= 0 or fundamental <= 0:
        raise MeasureError("spectrum frequencies are not increasing")

    def line(order):
        target = order * fundamental
        k = int(round((target - freq[0]) / step))
        if k >= freq.size or abs(freq[k] - target) > 0.01 * fundamental:
            raise MeasureError(f"no spectrum bin at {target:.4g} Hz")
        return magnitude[k]

    first = line(1)
    if first <= 0:
        raise MeasureError("no signal at the fundamental")
    if magnitude.max() > first * (1 + 1e-9):
        raise MeasureError("the fundamental is not the largest line")
    return first, line, freq[-1]


def thd_db(freq, magnitude, fundamental, harmonics=9):
    """THD in dB from a magnitude spectrum whose bins fall on the harmonics."""
    first, line, top = _spectrum_lines(freq, magnitude, fundamental)
    power = sum(line(n) ** 2 for n in range(2, harmonics + 1) if n * fundamental <= top)
    if power <= 0:
        raise MeasureError("no harmonic bins inside the spectrum")
    return 10 * math.log10(power / first ** 2)


def harmonic_db(freq, magnitude, fundamental, order):
    """One harmonic against the fundamental, in dB."""
    if order < 2:
        raise MeasureError(f"harmonic order {order} is below 2")
    first, line, _ = _spectrum_lines(freq, magnitude, fundamental)
    level = line(order)
    if level <= 0:
        raise MeasureError(f"no signal at harmonic {order}")
    return 20 * math.log10(level / first)


# ---- settling --------------------------------------------------------------

def settle_time(time, value, start, band=0.01, final=None):
    """Time after start at which value enters its band around final for good.

    final defaults to the record's last value.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or time.size != value.size:
        raise MeasureError("settling needs matching time and value")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not increasing")
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"start {start:g} s lies outside the record")
    if final is None:
        final = value[-1]
    if not math.isfinite(final) or final == 0:
        raise MeasureError("final value is zero or not finite")
    outside = np.nonzero(np.abs(value - final) > band * abs(final))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]

    # A record still moving over its last tenth has not settled for good.
    if last >= time.size - max(2, math.ceil(0.1 * time.size)):
        raise MeasureError("value is outside its band at the end of the record")
    return max(0.0, time[last + 1] - start)


def check_live(final, live, tolerance=0.05):
    """Reject a record whose final value is not the live operating point."""
    if not (math.isfinite(live) and live != 0):
        raise MeasureError(f"live operating point {live:g} is zero or not finite")
    if abs(final - live) > tolerance * abs(live):
        raise MeasureError(f"final value {final:g} is not within {tolerance:.0%} of the live point {live:g}")


# ---- model parameters ------------------------------------------------------

def _increasing(freq, values, what):
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values, dtype=complex)
    if freq.size < 2 or freq.size != values.size:
        raise MeasureError(f"{what} needs matching frequency and values of two points or more")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise MeasureError(f"{what}: frequencies are not positive and increasing")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{what}: non-finite value")
    return freq, values


def _log_crossing(freq, level, k):
    """Frequency between points k-1 and k where level (in dB, falling) crosses zero."""
    weight = level[k - 1] / (level[k - 1] - level[k])
    return math.exp(math.log(freq[k - 1]) + weight * (math.log(freq[k]) - math.log(freq[k - 1])))


def corner_frequency(freq, response):
    """-3 dB corner of a low-pass response, relative to its lowest frequency."""
    freq, response = _increasing(freq, response, "corner frequency")
    magnitude = np.abs(response)
    if magnitude[0] <= 0:
        raise MeasureError("no response at the lowest frequency")
    level = 20 * np.log10(np.maximum(magnitude, 1e-300) / magnitude[0]) + 10 * math.log10(2)
    below = np.nonzero(level < 0)[0]
    if below.size == 0:
        raise MeasureError("the response never falls 3 dB")
    if below[0] == 0:
        raise MeasureError("the response is 3 dB down at its lowest frequency")
    return _log_crossing(freq, level, below[0])


def amplifier_fit(freq, gain):
    """DC gain and unity-gain frequency of an amplifier with one dominant pole.

    The lowest point must lie below 45 degrees of phase lag. A one-pole gain
    has |A| = a0 cos(phase) there, which recovers a0 when the pole sits near
    or below the lowest frequency.
    """
    freq, gain = _increasing(freq, gain, "amplifier fit")
    if gain[0].real <= 0:
        raise MeasureError("the amplifier gain is not positive at the lowest frequency")
    phase = np.angle(gain[0])
    if abs(phase) >= math.pi / 4:
        raise MeasureError(f"the lowest point already lags {math.degrees(-phase):.1f} deg")
    dc_gain = abs(gain[0]) / math.cos(phase)
    if dc_gain <= 1:
        raise MeasureError(f"DC gain {dc_gain:.3g} is not above 1")
    level = 20 * np.log10(np.maximum(np.abs(gain), 1e-300))
    below = np.nonzero(level < 0)[0]
    if below.size == 0:
        raise MeasureError("the gain never falls below 1")
    return dc_gain, _log_crossing(freq, level, below[0])


def common_mode_coefficient(level, conductance):
    """Slope of ln(conductance) against the mean channel level, in 1/V."""
    level = np.asarray(level, dtype=float)
    conductance = np.asarray(conductance, dtype=float)
    if level.size < 3 or level.size != conductance.size:
        raise MeasureError("common-mode fit needs three matching points or more")
    if np.any(conductance <= 0) or not np.all(np.isfinite(conductance)):
        raise MeasureError("common-mode fit needs positive conductances")
    if np.ptp(level) <= 0:
        raise MeasureError("common-mode fit needs more than one level")
    slope, _ = np.polyfit(level, np.log(conductance), 1)
    return float(slope)


def signal_scale(voltage, current, conductance):
    """Scale v_s of a channel whose current is 2 v_s G sinh(V/(2 v_s)).

    It is solved at the largest voltage of the sweep, where the current's
    excess over G V is largest.
    """
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if voltage.size < 2 or voltage.size != current.size or not np.all(np.isfinite(current)):
        raise MeasureError("signal fit needs matching voltages and currents")
    if conductance <= 0:
        raise MeasureError("signal fit needs a positive small-signal conductance")
    k = int(np.argmax(np.abs(voltage)))
    if voltage[k] == 0:
        raise MeasureError("signal fit needs a voltage across the channel")
    ratio = current[k] / (conductance * voltage[k])
    if not 1 + 1e-4 < ratio < 1e6:
        raise MeasureError(f"current ratio {ratio:.6g} at {voltage[k]:g} V is not clearly above 1, so the channel is no sinh")

    low, high = 1e-9, 30.0
    for _ in range(200):
        middle = (low + high) / 2
        if math.sinh(middle) / middle < ratio:
            low = middle
        else:
            high = middle
    return abs(voltage[k]) / (2 * (low + high) / 2)


def gate_coefficient(gate, conductance):
    """Fall of ln(conductance) per volt of gate, in 1/V, which must be positive for a pMOS channel."""
    slope = common_mode_coefficient(gate, conductance)
    if slope >= 0:
        raise MeasureError(f"conductance rises with the gate ({slope:.4g} /V), so the channel is no pMOS")
    return -slope


def temperature_law(temperature, value, reference, relative=True):
    """Quadratic in T - reference through three values at three temperatures.

    It returns the value at the reference and the two coefficients, relative
    to that value when relative is set, so that
    value(T) = value_ref (1 + tc1 dT + tc2 dT^2), or absolute,
    value(T) = value_ref + tc1 dT + tc2 dT^2.
    """
    temperature = np.asarray(temperature, dtype=float)
    value = np.asarray(value, dtype=float)
    if temperature.size != 3 or value.size != 3:
        raise MeasureError("a temperature law needs exactly three temperatures and three values")
    if not (np.all(np.isfinite(temperature)) and np.all(np.isfinite(value))):
        raise MeasureError("a temperature law needs finite temperatures and values")
    if np.unique(temperature).size != 3:
        raise MeasureError("a temperature law needs three different temperatures")
    tc2, tc1, at_reference = np.polyfit(temperature - reference, value, 2)
    if not relative:
        return float(at_reference), float(tc1), float(tc2)
    if at_reference <= 0:
        raise MeasureError(f"a relative temperature law needs a positive value, not {at_reference:.4g}")
    return float(at_reference), float(tc1 / at_reference), float(tc2 / at_reference)
