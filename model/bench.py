"""Command bench `model`: phase noise at three tuning points and the swing against the transistors."""
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from model import equations as eq
from model.envelope import EnvelopeError, carrier_frequency, read_waveform, settled_swing, swing_error_pct
from model.ngspice import SOURCES, Corner, SimulationError, need, read_columns, run

MODES = {"high": 7, "low": 2}
PN_POINTS = ((0, 1.1), (4, 0.65), (7, 0.2))
SWING_POINT = (4, 0.65)
CODES = tuple(range(8))

TUNING_STEP = 0.05
SWEEP = (1.9e9, 3.1e9, 1201)
HALVES = ("q1a", "q1b", "q2a", "q2b")

KICK_WIDTH = 40e-12
KICK_FLOOR = 0.03

# tail current stepped by -+5 % at 20 ns; the carrier settles within 5 ns of a kick or a step
PUSH_SHARE = 0.05
PUSH_STEP_S = 20e-9
PUSH_STOP_S = 40e-9
PUSH_WINDOWS = ((8e-9, 20e-9), (28e-9, 40e-9))
PUSH_SETTLE = 0.05
# a 12 ns window's drift, a slope fitted to its cycles, scatters by some 40 kHz with the 10 ps step
# (one run read 6 kHz over 8 to 20 ns and 46 kHz over 10 to 20 ns), so the floor lies above that
PUSH_FLOOR = 2.5e-5

# the common emitter's mean rises by about 0.1 V once the pair switches
EMITTER_TOLERANCE_V = 0.2


# one run at a time under signoff, which already runs a worker a corner
def jobs():
    return max(1, int(os.environ.get("MODEL_JOBS", "1")))


def parallel(function, items):
    with ThreadPoolExecutor(max_workers=jobs()) as pool:
        return list(pool.map(function, items))


# block runs

def tank(corner, point):
    band, vt = point
    vtunes = (round(vt - TUNING_STEP, 4), vt, round(vt + TUNING_STEP, 4))
    name = f"tank_b{band}"
    results, folder = run(corner, "tank.sp", name, {"band": band, "code": 0, "vt": vt},
                          {"VTUNES": " ".join(map(str, vtunes)), "VT": vt, "POINTS": SWEEP[2],
                           "FSTART": SWEEP[0], "FSTOP": SWEEP[1]})
    freq = np.linspace(*SWEEP)
    tanks = []
    for step, expected in enumerate(vtunes):
        (printed,) = need(results, [f"vt_{step}"], name)
        if abs(printed - expected) > 1e-6:
            raise SimulationError(f"{name}: step {step} ran at vtune {printed}, not {expected}")
        data = read_columns(folder / f"tank_{step}.dat", 4)
        if len(data) != len(freq) or np.max(np.abs(data[:, 0] - freq)) > 1.0:
            raise SimulationError(f"{name}: tank_{step}.dat does not hold the sweep")
        try:
            tanks.append(eq.tank_from_impedance(freq, data[:, 1] + 1j * data[:, 3]))
        except ValueError as error:
            raise SimulationError(f"{name} at vtune {expected}: {error}") from None
    gate_p, gate_n = need(results, ["gate_p", "gate_n"], name)
    slope = (tanks[2]["f0"] - tanks[0]["f0"]) / (vtunes[2] - vtunes[0])
    return {**tanks[1], "slope": slope, "gates": (gate_p, gate_n)}


def core(corner, point, codes, f0):
    band, vt = point
    name = f"core_b{band}"
    results, _ = run(corner, "core.sp", name, {"band": band, "code": codes[0], "vt": vt},
                     {"CODES": " ".join(map(str, codes)), "F0": f"{f0:.6g}"})
    devices = {}
    for code in codes:
        halves = []
        for half in HALVES:
            keys = ("ic", "ib", "gm", "gx", "rbx", "xrbx", "tnom", "nf", "re")
            ic, ib, gm, gx, rbx, xrbx, tnom, nf, re = need(results, [f"{key}_{half}_{code}" for key in keys], name)
            if ic <= 0 or ib <= 0 or gm <= 0 or gx <= 0:
                raise SimulationError(f"{name}: {half} is off at code {code}")
            halves.append({"ic": ic, "ib": ib, "ic_over_gm": ic / gm, "nf": nf, "r_e": re,
                           "r_b": eq.base_resistance(rbx, xrbx, tnom, corner.temp, gx)})
        sides = [halves[:2], halves[2:]]
        r_b = np.mean([1 / sum(1 / h["r_b"] for h in side) for side in sides])
        r_e = np.mean([1 / sum(1 / h["r_e"] for h in side) for side in sides])
        current = sum(h["ic"] for h in halves)
        beta = current / sum(h["ib"] for h in halves)
        n, ve = need(results, [f"n_{code}", f"ve_{code}"], name)
        v_t = eq.junction_voltage(np.mean([h["nf"] for h in halves]), corner.temp)
        injection = eq.injection_resistance(np.mean([h["ic_over_gm"] for h in halves]), v_t, current / 2)
        devices[code] = {"current": current, "r_b": float(r_b), "r_e": float(r_e), "beta": beta, "n": n, "ve": ve,
                         "v_t": float(v_t), "r_degen": float(r_e + r_b / (beta + 1) + injection)}
    return devices


def tail(corner, point, code, ve, f0):
    """Collector noise density of the tail on its bias path, at 2f0 and at the offset."""
    band, vt = point
    name = f"tail_b{band}_c{code}"
    results, _ = run(corner, "tail.sp", name, {"band": band, "code": code, "vt": vt, "vcol": f"{ve:.6f}"},
                     {"F2": f"{2 * f0:.6g}", "OFFSET": f"{eq.OFFSET_HZ:.6g}"}, fixtures=SOURCES)
    current, density, offset = need(results, ["itail", "tail", "offset"], name)
    if current <= 0 or density <= 0 or offset <= 0:
        raise SimulationError(f"{name}: the tail is off or silent")
    return {"tail": density, "offset": offset}


def pushing(corner, point, code, device, tank_point, amplitude):
    """K_I from the carrier of one kicked transient at the tail current less and more 5 %."""
    band, vt = point
    name = f"pushing_b{band}_c{code}"
    step = PUSH_SHARE * device["current"]
    params = {"band": band, "code": code, "vt": vt, "kick": f"{kick_current(tank_point, amplitude):.6g}",
              "step": f"{step:.6g}"}
    results, folder = run(corner, "pushing.sp", name, params,
                          {"STEP_AT": f"{PUSH_STEP_S:.6g}", "STEP_END": f"{PUSH_STEP_S + 0.2e-9:.6g}",
                           "STOP": f"{PUSH_STOP_S:.6g}"})
    _, ve = need(results, ["points", "ve"], name)
    if abs(ve - device["ve"]) > EMITTER_TOLERANCE_V:
        raise SimulationError(f"{name}: the common emitter sits at {ve:.3f} V, not at {device['ve']:.3f} V, "
                              "so the step did not reach it")
    try:
        time, voltage = read_waveform(folder / "pushing.dat")
        low, high = (carrier_frequency(time, voltage, *window) for window in PUSH_WINDOWS)
        gain = eq.pushing_gain((low["frequency"], high["frequency"]), (-step, step))
    except (EnvelopeError, ValueError) as error:
        raise SimulationError(f"{name}: {error}") from None
    tolerance = max(PUSH_SETTLE * abs(high["frequency"] - low["frequency"]), PUSH_FLOOR * low["frequency"])
    for window in (low, high):
        if window["drift"] > tolerance:
            raise SimulationError(f"{name}: the carrier still moves by {window['drift'] / 1e3:.1f} kHz in a window")
    return {"gain": gain, "f_low": low["frequency"], "f_high": high["frequency"], "step": step}


def transient_swing(corner, code, kick):
    band, vt = SWING_POINT
    name = f"swing_c{code}"
    results, folder = run(corner, "swing.sp", name, {"band": band, "code": code, "vt": vt, "kick": f"{kick:.6g}"})
    need(results, ["points"], name)
    try:
        return settled_swing(*read_waveform(folder / "swing.dat"))
    except EnvelopeError as error:
        raise SimulationError(f"{name}: {error}") from None


# model

def estimate(corner, tank_point, device, tail_density, bias_density=0.0, pushing_gain=0.0):
    k = eq.loop_gain(device["current"], tank_point["r_p"], device["n"], device["v_t"], device["r_degen"])
    amplitude = eq.swing(device["current"], tank_point["r_p"], device["n"], device["v_t"], device["r_degen"])
    c = eq.base_resistance_factor(device["r_b"], tank_point["r_p"], device["n"])
    duty = eq.duty_factor(amplitude, device["n"], device["v_t"], device["r_degen"], device["current"])
    terms = {"tank": eq.noise_factor_tank(), "shot": eq.noise_factor_shot(device["n"]),
             "base": eq.noise_factor_base(device["n"], c, k),
             "tail": eq.noise_factor_tail(tank_point["r_p"], tail_density, corner.temp, duty)}
    factor = sum(terms.values())
    result = {"k": k, "swing": amplitude, "c": c, "duty": duty, "terms": terms, "factor": factor}
    if amplitude > 0:
        leeson = eq.leeson(factor, tank_point["r_p"], amplitude, tank_point["f0"], tank_point["q"], corner.temp)
        fm = eq.fm_phase_noise(eq.gate_sensitivity(tank_point["slope"]), tank_point["gates"])
        push = eq.pushing_phase_noise(pushing_gain, bias_density)
        result.update(leeson=eq.dbc(leeson), fm=eq.dbc(fm), push=eq.dbc(push) if push > 0 else -math.inf,
                      pn_without_pushing=eq.dbc(leeson + fm), pn=eq.dbc(leeson + fm + push))
    return result


def kick_current(tank_point, amplitude):
    # a 40 ps pulse of charge A C sets the tank ringing at about A
    omega = 2 * math.pi * tank_point["f0"]
    capacitance = tank_point["q"] / (omega * tank_point["r_p"])
    shape = math.sin(omega * KICK_WIDTH / 2) / (omega * KICK_WIDTH / 2)
    return max(amplitude, KICK_FLOOR) * capacitance / shape / KICK_WIDTH


def main():
    corner = Corner()
    print(f"model at {corner.name}: {corner.vdd} V, {corner.temp} C")

    tanks = dict(zip(PN_POINTS, parallel(lambda point: tank(corner, point), PN_POINTS)))
    print("tank: band vtune f0_ghz r_p_ohm q slope_mhz_per_v gate_p_v2hz gate_n_v2hz")
    for point, t in tanks.items():
        print(f"tank: {point[0]} {point[1]} {t['f0'] / 1e9:.4f} {t['r_p']:.1f} {t['q']:.2f} "
              f"{t['slope'] / 1e6:.1f} {t['gates'][0]:.3e} {t['gates'][1]:.3e}")

    def codes_of(point):
        return CODES if point == SWING_POINT else tuple(MODES.values())

    devices = dict(zip(PN_POINTS, parallel(lambda point: core(corner, point, codes_of(point), tanks[point]["f0"]),
                                           PN_POINTS)))
    print("core: band code current_ma n r_b_ohm r_e_ohm r_degen_ohm beta ve_v")
    for point, by_code in devices.items():
        for code, d in by_code.items():
            print(f"core: {point[0]} {code} {d['current'] * 1e3:.4f} {d['n']:.4f} {d['r_b']:.2f} {d['r_e']:.2f} "
                  f"{d['r_degen']:.2f} {d['beta']:.0f} {d['ve']:.4f}")

    tail_jobs = [(point, code) for point in PN_POINTS for code in MODES.values()]
    densities = dict(zip(tail_jobs, parallel(
        lambda job: tail(corner, job[0], job[1], devices[job[0]][job[1]]["ve"], tanks[job[0]]["f0"]), tail_jobs)))

    # pushing at every tuning point that has a carrier, kicked near the model's swing
    first = {job: estimate(corner, tanks[job[0]], devices[job[0]][job[1]], densities[job]["tail"])
             for job in tail_jobs}
    live = [job for job in tail_jobs if first[job]["swing"] > 0]
    pushes = dict(zip(live, parallel(lambda job: pushing(corner, job[0], job[1], devices[job[0]][job[1]],
                                                         tanks[job[0]], first[job]["swing"]), live)))

    # phase noise, worst of the three tuning points
    worst, bare, silent = {}, {}, []
    print("pn: mode band vtune code k swing_v c d f_tank f_shot f_base f_tail leeson_dbc fm_dbc "
          "k_i_mhz_per_ma s_i_a2hz push_dbc pn_dbc")
    for mode, code in MODES.items():
        for point in PN_POINTS:
            job = (point, code)
            if job not in pushes:
                print(f"pn: {mode} {point[0]} {point[1]} {code} {first[job]['k']:.3f} no carrier")
                silent.append(mode)
                continue
            gain = pushes[job]["gain"]
            result = estimate(corner, tanks[point], devices[point][code], densities[job]["tail"],
                              densities[job]["offset"], gain)
            t = result["terms"]
            print(f"pn: {mode} {point[0]} {point[1]} {code} {result['k']:.3f} {result['swing']:.4f} {result['c']:.3f} "
                  f"{result['duty']:.3f} {t['tank']:.2f} {t['shot']:.3f} {t['base']:.3f} {t['tail']:.3f} "
                  f"{result['leeson']:.2f} {result['fm']:.2f} {gain / 1e9:.3f} {densities[job]['offset']:.3e} "
                  f"{result['push']:.2f} {result['pn']:.2f}")
            worst[mode] = max(worst.get(mode, -math.inf), result["pn"])
            bare[mode] = max(bare.get(mode, -math.inf), result["pn_without_pushing"])
    print("pushing: mode band vtune code step_ma f_low_ghz f_high_ghz")
    for (point, code), push in pushes.items():
        mode = next(name for name, value in MODES.items() if value == code)
        print(f"pushing: {mode} {point[0]} {point[1]} {code} {push['step'] * 1e3:.4f} "
              f"{push['f_low'] / 1e9:.6f} {push['f_high'] / 1e9:.6f}")
    for mode in sorted(bare):
        print(f"worst without pushing, {mode} mode: {bare[mode]:.2f} dBc/Hz")

    # a mode without a carrier has no phase noise to estimate; it is printed as 0 dBc/Hz,
    # which fails every limit, and the swing comparison, which needs a live core, is not run
    if silent:
        print("phase noise is an estimate from .noise and the model")
        print(f"no carrier in the model in {' and '.join(sorted(set(silent)))} mode: its phase noise is printed as "
              "0 dBc/Hz and the swing comparison is not run")
        for mode in MODES:
            print(f"pn_{mode}_dbc = {0.0 if mode in silent else worst[mode]:.3f}")
        return

    # model swing against the transistors at every code
    point = SWING_POINT
    predictions = {code: estimate(corner, tanks[point], devices[point][code], 0.0) for code in CODES}
    kicks = {code: kick_current(tanks[point], predictions[code]["swing"]) for code in CODES}
    measured = dict(zip(CODES, parallel(lambda code: transient_swing(corner, code, kicks[code]), CODES)))
    print("swing: code k model_v transistor_v state drift_pct kick_ma error_pct")
    errors = []
    for code in CODES:
        model_swing = predictions[code]["swing"]
        transistor = measured[code]
        error = swing_error_pct(model_swing, transistor["swing"])
        errors.append(error)
        print(f"swing: {code} {predictions[code]['k']:.3f} {model_swing:.4f} {transistor['swing']:.4f} "
              f"{transistor['state']} {100 * transistor['drift']:.3f} {kicks[code] * 1e3:.2f} {error:.2f}")

    print("phase noise is an estimate from .noise and the model")
    print(f"pn_high_dbc = {worst['high']:.3f}")
    print(f"pn_low_dbc = {worst['low']:.3f}")
    print(f"swing_err_pct = {max(errors):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, EnvelopeError) as error:
        sys.exit(f"model: {error}")
