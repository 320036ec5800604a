import numpy as np

from measure import FINAL_WINDOW_S, MAX_DRIFT, SETTLE_BAND, MIN_SWING_V, MeasureError, envelope, \
    read_columns, window_mean

# the three code bits never switch at one instant, so a value held for less than this is a passing one
MIN_HOLD_S = 2e-9


def crossings(time, value, level, rising=True):
    """Interpolated times at which value passes level, upward or downward."""
    if rising:
        found = np.nonzero((value[:-1] < level) & (value[1:] >= level))[0]
    else:
        found = np.nonzero((value[:-1] >= level) & (value[1:] < level))[0]
    return [float(time[i] + (level - value[i]) * (time[i + 1] - time[i]) / (value[i + 1] - value[i]))
            for i in found]


def decode(bits, supply):
    """Integer code from its bit voltages, least significant first, at half the supply."""
    code = np.zeros(len(bits[0]), dtype=int)
    for weight, bit in enumerate(bits):
        code += (np.asarray(bit) > 0.5 * np.asarray(supply)).astype(int) << weight
    return code


def held_values(time, code, min_hold=MIN_HOLD_S):
    """(start, value) of every run of one code that lasts min_hold or longer, passing values dropped."""
    edges = np.nonzero(np.diff(code))[0] + 1
    starts = np.concatenate(([0], edges))
    stops = np.concatenate((edges, [len(code) - 1]))
    held = []
    for start, stop in zip(starts, stops):
        last = stop == len(code) - 1
        if time[stop] - time[start] >= min_hold or (last and not held):
            if not held or held[-1][1] != code[start]:
                held.append((float(time[start]), int(code[start])))
    return held


def changes_between(held, start, stop):
    """Changes of the held code from start to stop."""
    return sum(1 for t, _ in held[1:] if start < t <= stop)


def code_at(held, t):
    value = None
    for start, code in held:
        if start <= t:
            value = code
    if value is None:
        raise MeasureError(f"no code held at {t * 1e9:.1f} ns")
    return value


def response(time, v_diff, ready, ready_level, t_event, t_end):
    """Time from t_event until ready is high and the swing stays within 10 % of its final value."""
    if t_end - t_event < 2 * FINAL_WINDOW_S:
        raise MeasureError(f"the window after {t_event * 1e9:.1f} ns is shorter than 40 ns")
    inside = (time >= t_event) & (time <= t_end)
    t_window, ready_window = time[inside], ready[inside]
    if ready_window[-1] < ready_level:
        raise MeasureError(f"ready is low at {t_end * 1e9:.1f} ns")
    rises = crossings(t_window, ready_window, ready_level)
    if not rises:
        raise MeasureError(f"ready does not rise after {t_event * 1e9:.1f} ns")
    t_ready = rises[-1]

    t_env, env = envelope(t_window, v_diff[inside])
    start = t_end - FINAL_WINDOW_S
    final = window_mean(t_env, env, start, t_end)
    if final < MIN_SWING_V:
        raise MeasureError(f"final swing {final:.3g} V after {t_event * 1e9:.1f} ns, no oscillation")
    middle = t_end - FINAL_WINDOW_S / 2
    drift = (window_mean(t_env, env, middle, t_end) - window_mean(t_env, env, start, middle)) / final
    if abs(drift) > MAX_DRIFT:
        raise MeasureError(f"envelope drifts by {100 * drift:.1f}% over the 20 ns before {t_end * 1e9:.1f} ns")

    low, high = final * (1 - SETTLE_BAND), final * (1 + SETTLE_BAND)
    outside = (env < low) | (env > high)
    if outside[-1]:
        raise MeasureError(f"envelope ends outside the settling band at {t_end * 1e9:.1f} ns")
    t_settle = t_event
    if np.any(outside):
        k = int(np.nonzero(outside)[0][-1])
        edge = high if env[k] > high else low
        t_settle = t_env[k] + (edge - env[k]) * (t_env[k + 1] - t_env[k]) / (env[k + 1] - env[k])
    if max(t_ready, t_settle) > start:
        raise MeasureError(f"fewer than 20 ns held before {t_end * 1e9:.1f} ns")
    return {"t_ready": t_ready - t_event, "t_settle": t_settle - t_event,
            "t_response": max(t_ready, t_settle) - t_event, "ready_at": t_ready, "first_ready": rises[0],
            "ready_rises": len(rises), "final": final}


def mean_current(time, current, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"no current samples from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    return float(np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def clock_to_code(time, clock, bits, supply):
    """Least and largest delay from a rising clock edge to the code edges that follow it."""
    level = 0.5 * float(np.median(supply))
    clock_edges = np.array(crossings(time, clock, level))
    delays = []
    for bit in bits:
        for edge in crossings(time, bit, level) + crossings(time, bit, level, rising=False):
            before = clock_edges[clock_edges <= edge]
            if len(before):
                delays.append(edge - before[-1])
    if not delays:
        raise MeasureError("no code edge after a clock edge")
    return min(delays), max(delays)
