import math
import os
from pathlib import Path

import numpy as np

MODES = ("high", "low")
BANDS = range(8)
VTUNES = (0.2, 1.1)

SETTLE_BAND = 0.10
FINAL_WINDOW_S = 20e-9
MIN_ENABLE_V = 0.1
MIN_SWING_V = 0.01
MAX_DRIFT = 0.025

# a dead tank rings down from the kick to a few mVpp by 4 ns, and the weakest
# live point (low mode) swings about 0.3 Vpp from 4 to 8.5 ns
BAND_SWING_FLOOR_VPP = 0.1


class MeasureError(Exception):
    pass


def run_dir():
    name = os.environ.get("SIGNOFF_DIR")
    if not name:
        raise MeasureError("SIGNOFF_DIR is not set")
    path = Path(name)
    if not path.is_dir():
        raise MeasureError(f"run folder {path} does not exist")
    return path


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None


def parse_number(text, what, line):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"bad {what} {text!r} in: {line}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{what} is not finite in: {line}")
    return value


# band sweep

def parse_band_points(text):
    points = {}
    swings = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "band_point":
            continue
        line = line.strip()
        if len(fields) != 6:
            raise MeasureError(f"garbled band_point line: {line}")
        _, mode, band_text, vtune_text, freq_text, swing_text = fields

        if mode not in MODES:
            raise MeasureError(f"unknown mode {mode!r} in: {line}")
        band_value = parse_number(band_text, "band", line)
        if band_value != int(band_value) or int(band_value) not in BANDS:
            raise MeasureError(f"band {band_text!r} is not 0 to 7 in: {line}")
        band = int(band_value)
        vtune_value = parse_number(vtune_text, "vtune", line)
        matches = [v for v in VTUNES if abs(vtune_value - v) < 1e-6]
        if not matches:
            raise MeasureError(f"vtune {vtune_text!r} is not 0.2 or 1.1 in: {line}")
        vtune = matches[0]
        freq = parse_number(freq_text, "frequency", line)
        if freq <= 0:
            raise MeasureError(f"frequency is not positive in: {line}")
        swing = parse_number(swing_text, "swing", line)

        key = (mode, band, vtune)
        if key in points:
            raise MeasureError(f"duplicated point {mode} band {band} vtune {vtune}")
        points[key] = freq
        swings[key] = swing

    missing = [(m, b, v) for m in MODES for b in BANDS for v in VTUNES
               if (m, b, v) not in points]
    if missing:
        listed = ", ".join(f"{m} {b} {v}" for m, b, v in missing[:6])
        more = " ..." if len(missing) > 6 else ""
        raise MeasureError(f"{len(missing)} of 32 band points missing: {listed}{more}")

    # a ring-down still has zero crossings, so a dead tank would read as a carrier
    dead = [(k, v) for k, v in swings.items() if not v >= BAND_SWING_FLOOR_VPP]
    if dead:
        listed = ", ".join(f"{m} {b} {v} at {1e3 * s:.3g} mVpp" for (m, b, v), s in dead[:6])
        raise MeasureError(f"{len(dead)} band points swing below {BAND_SWING_FLOOR_VPP} Vpp: {listed}")
    return points, swings


def band_summary(points):
    f_lo = {m: min(points[(m, b, v)] for b in BANDS for v in VTUNES) for m in MODES}
    f_hi = {m: max(points[(m, b, v)] for b in BANDS for v in VTUNES) for m in MODES}

    overlaps = []
    for mode in MODES:
        for band in range(7):
            top_of_lower = max(points[(mode, band + 1, v)] for v in VTUNES)
            bottom_of_upper = min(points[(mode, band, v)] for v in VTUNES)
            overlaps.append((mode, band, top_of_lower - bottom_of_upper))

    return {
        "f_lo": f_lo,
        "f_hi": f_hi,
        "f_low": max(f_lo.values()),
        "f_high": min(f_hi.values()),
        "overlaps": overlaps,
        "overlap_min": min(o for _, _, o in overlaps),
    }


# start-up transient

def read_columns(path, names):
    """Vectors of an ngspice wrdata file, each written as a time and a value column."""
    text = read_text(path)
    width = 2 * len(names)
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != width:
            raise MeasureError(f"line {number}: expected {width} columns, found {len(fields)}")
        try:
            row = [float(f) for f in fields]
        except ValueError:
            raise MeasureError(f"line {number}: not a number: {line.strip()}") from None
        rows.append(row)
    if len(rows) < 3:
        raise MeasureError(f"empty or too short ({len(rows)} rows)")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError("non-finite value")
    time = data[:, 0]
    if np.any(np.abs(data[:, 0::2] - time[:, None]) > 1e-6 * max(abs(time[-1]), 1e-15)):
        raise MeasureError("the time columns differ")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    columns = {name: data[:, 2 * index + 1] for index, name in enumerate(names)}
    columns["time"] = time
    return columns


def read_wrdata(path):
    columns = read_columns(path, ("diff", "en"))
    return columns["time"], columns["diff"], columns["en"]


def enable_time(time, v_en):
    final = v_en[-1]
    if final < MIN_ENABLE_V:
        raise MeasureError(f"no rising enable edge (enable ends at {final:.3g} V)")
    half = 0.5 * final
    rising = np.nonzero((v_en[:-1] < half) & (v_en[1:] >= half))[0]
    if rising.size == 0:
        raise MeasureError("no rising enable edge")
    i = rising[0]
    return time[i] + (half - v_en[i]) * (time[i + 1] - time[i]) / (v_en[i + 1] - v_en[i])


def _peak_of(time, magnitude, i):
    # parabola through the sample peak and its neighbours, so that coarse steps cost little
    if i == 0 or i == len(time) - 1:
        return time[i], magnitude[i]
    t0, t1, t2 = time[i - 1:i + 2]
    y0, y1, y2 = magnitude[i - 1:i + 2]
    if t0 == t1 or t1 == t2:
        return t1, y1
    d0 = (y1 - y0) / (t1 - t0)
    d1 = (y2 - y1) / (t2 - t1)
    curvature = (d1 - d0) / (t2 - t0)
    if curvature >= 0:
        return t1, y1
    slope = d0 + curvature * (t1 - t0)
    t_peak = t1 - slope / (2 * curvature)
    if not t0 <= t_peak <= t2:
        return t1, y1
    return t_peak, y1 + slope * (t_peak - t1) + curvature * (t_peak - t1) ** 2


def envelope(time, v_diff):
    positive = v_diff >= 0
    edges = np.nonzero(positive[1:] != positive[:-1])[0] + 1
    if edges.size < 3:
        raise MeasureError("fewer than two whole half cycles in v_diff")

    magnitude = np.abs(v_diff)
    peak_times, peaks = [], []
    # the parts before the first and after the last zero crossing are not whole half cycles
    for start, stop in zip(edges[:-1], edges[1:]):
        i = start + int(np.argmax(magnitude[start:stop]))
        t_peak, peak = _peak_of(time, magnitude, i)
        peak_times.append(t_peak)
        peaks.append(peak)
    return np.array(peak_times), np.array(peaks)


def window_mean(t_env, env, start, stop):
    inside = (t_env > start) & (t_env < stop)
    grid = np.concatenate(([start], t_env[inside], [stop]))
    values = np.interp(grid, t_env, env)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)) / (stop - start))


def settle_time(t_env, env, t_enable, final, tolerance=SETTLE_BAND):
    if final < MIN_SWING_V:
        raise MeasureError(f"final swing {final:.3g} V is below {MIN_SWING_V} V, no oscillation")
    low, high = final * (1 - tolerance), final * (1 + tolerance)
    outside = (env < low) | (env > high)
    if np.all(outside):
        raise MeasureError("envelope never enters the settling band")
    if outside[-1]:
        raise MeasureError("envelope ends outside the settling band")
    if not np.any(outside):
        raise MeasureError("envelope is inside the settling band from its first peak")

    k = int(np.nonzero(outside)[0][-1])
    edge = high if env[k] > high else low
    t_entry = t_env[k] + (edge - env[k]) * (t_env[k + 1] - t_env[k]) / (env[k + 1] - env[k])
    if t_entry < t_enable:
        raise MeasureError("envelope settled before the enable step")
    return t_entry - t_enable


def startup_settle(time, v_diff, v_en):
    t_enable = enable_time(time, v_en)
    t_end = time[-1]
    if t_end - t_enable < FINAL_WINDOW_S:
        raise MeasureError("run ends less than 20 ns after the enable step")

    t_env, env = envelope(time, v_diff)
    start = t_end - FINAL_WINDOW_S
    final = window_mean(t_env, env, start, t_end)

    # a final swing taken while the envelope still creeps would move the band itself
    middle = t_end - FINAL_WINDOW_S / 2
    drift = (window_mean(t_env, env, middle, t_end) - window_mean(t_env, env, start, middle)) / final
    if abs(drift) > MAX_DRIFT:
        raise MeasureError(f"envelope drifts by {100 * drift:.1f}% over the last 20 ns")

    settle = settle_time(t_env, env, t_enable, final)
    if t_enable + settle > start:
        raise MeasureError("run too short: fewer than 20 ns after settling")
    return {"t_enable": t_enable, "t_settle": settle, "final": final}
