"""Swing of a kicked tank transient and its error against the model."""
import math

import numpy as np

from model.ngspice import SimulationError, read_columns

SETTLE_WINDOW_S = 20e-9
SETTLE_LIMIT = 0.01

# an envelope that ends below this share of its kicked amplitude has decayed
DECAY_SHARE = 0.05


class EnvelopeError(Exception):
    pass


def cycle_amplitudes(time, voltage):
    """Fundamental amplitude of every whole cycle between rising zero crossings."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.ndim != 1 or time.shape != voltage.shape or len(time) < 8:
        raise EnvelopeError("the waveform needs matching time and voltage columns")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise EnvelopeError("the waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise EnvelopeError("time does not rise")

    rising = np.nonzero((voltage[:-1] < 0) & (voltage[1:] >= 0))[0]
    edges = time[rising] - voltage[rising] * (time[rising + 1] - time[rising]) / (voltage[rising + 1] - voltage[rising])
    centres, amplitudes = [], []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = (time > start) & (time < stop)
        t = np.concatenate(([start], time[inside], [stop]))
        v = np.concatenate(([0.0], voltage[inside], [0.0]))
        period = stop - start
        phase = 2 * math.pi * (t - start) / period
        cosine = 2 / period * np.trapezoid(v * np.cos(phase), t)
        sine = 2 / period * np.trapezoid(v * np.sin(phase), t)
        centres.append((start + stop) / 2)
        amplitudes.append(math.hypot(cosine, sine))
    return np.array(centres), np.array(amplitudes)


def settled_swing(time, voltage, window=SETTLE_WINDOW_S):
    """Mean fundamental amplitude over the last window, or 0 where the envelope decayed.

    A run whose envelope still moves by more than 1 % over the window is refused."""
    time = np.asarray(time, dtype=float)
    if len(time) and time[-1] - time[0] < 2 * window:
        raise EnvelopeError("the run is shorter than twice the settling window")
    centres, amplitudes = cycle_amplitudes(time, voltage)
    if len(amplitudes) < 4:
        return {"swing": 0.0, "state": "decayed", "drift": 0.0, "kick": 0.0}

    kick = float(np.max(amplitudes[: max(3, len(amplitudes) // 20)]))
    last = centres > time[-1] - window
    if np.count_nonzero(last) < 4 or centres[-1] < time[-1] - 2e-9:
        # no cycles left near the end: the tank has stopped
        return {"swing": 0.0, "state": "decayed", "drift": 0.0, "kick": kick}

    window_amplitudes = amplitudes[last]
    final = float(np.mean(window_amplitudes))
    # a decayed tank ends at the simulator's floor, where the envelope wanders by orders of magnitude
    if final < DECAY_SHARE * kick:
        return {"swing": 0.0, "state": "decayed", "drift": 0.0, "kick": kick}

    # movement from a straight fit over the window, so one cycle's sampling does not decide it
    slope, _ = np.polyfit(centres[last], window_amplitudes, 1)
    drift = abs(slope) * window / final
    if drift > SETTLE_LIMIT:
        raise EnvelopeError(f"the envelope still moves by {100 * drift:.2f} % over the last {window * 1e9:.0f} ns")
    return {"swing": final, "state": "settled", "drift": drift, "kick": kick}


def rising_crossings(time, voltage):
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    rising = np.nonzero((voltage[:-1] < 0) & (voltage[1:] >= 0))[0]
    return time[rising] - voltage[rising] * (time[rising + 1] - time[rising]) / (voltage[rising + 1] - voltage[rising])


def carrier_frequency(time, voltage, start, stop, least_cycles=20):
    """Carrier from the rising zero crossings inside a window, and the change between its halves."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.ndim != 1 or time.shape != voltage.shape or len(time) < 8:
        raise EnvelopeError("the waveform needs matching time and voltage columns")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise EnvelopeError("the waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise EnvelopeError("time does not rise")
    if not time[0] <= start < stop <= time[-1]:
        raise EnvelopeError(f"the window {start * 1e9:g} to {stop * 1e9:g} ns lies outside the run")

    edges = rising_crossings(time, voltage)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < least_cycles + 1:
        raise EnvelopeError(f"only {max(0, len(edges) - 1)} cycles between {start * 1e9:g} and {stop * 1e9:g} ns")

    def frequency(crossings):
        return (len(crossings) - 1) / (crossings[-1] - crossings[0])

    half = len(edges) // 2
    return {"frequency": frequency(edges), "cycles": len(edges) - 1,
            "drift": abs(frequency(edges[half:]) - frequency(edges[:half + 1]))}


def swing_error_pct(model_swing, transistor_swing):
    """Error of the model swing against the transistors, in percent.

    Zero against zero agrees. A swing on one side only is a full miss (100 %)."""
    for value in (model_swing, transistor_swing):
        if not math.isfinite(value) or value < 0:
            raise EnvelopeError(f"a swing of {value} V cannot be compared")
    if transistor_swing == 0:
        return 0.0 if model_swing == 0 else 100.0
    return min(100.0, 100 * abs(model_swing - transistor_swing) / transistor_swing)


def read_waveform(path):
    """Two columns of time and voltage, as ngspice's wrdata writes them."""
    try:
        data = read_columns(path, 2)
    except SimulationError as error:
        raise EnvelopeError(str(error)) from None
    return data[:, 0], data[:, 1]
