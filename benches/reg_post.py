import sys

import numpy as np

from measure import MeasureError, enable_time, read_columns, run_dir
from regulated import changes_between, clock_to_code, code_at, crossings, decode, held_values, mean_current, \
    response

WAKE = ["vdiff", "en", "ready", "code0", "code1", "code2", "vcc", "vdd_d"]
SWITCH = ["vdiff", "en", "hi", "band0", "ready", "code0", "code1", "code2", "vcc", "vdd_d", "ivcc"]
CLOCK_CODE = ["clk", "code_d0", "code_d1", "code_d2", "vdd_d"]
IDD_WINDOW_S = 20e-9


def codes(columns):
    return held_values(columns["time"], decode([columns[f"code{bit}"] for bit in range(3)], columns["vcc"]))


def print_clock_to_code(folder):
    columns = read_columns(folder / "clock_code.dat", CLOCK_CODE)
    bits = [columns[f"code_d{bit}"] for bit in range(3)]
    least, most = clock_to_code(columns["time"], columns["clk"], bits, columns["vdd_d"])
    print(f"controller clock to code {least * 1e9:.3f} to {most * 1e9:.3f} ns")
    print(f"clock_to_code_ns = {most * 1e9:.3f}")


def wake(folder):
    columns = read_columns(folder / "reg_wake.dat", WAKE)
    time = columns["time"]
    t_enable = enable_time(time, columns["en"])
    level = 0.5 * float(np.median(columns["vdd_d"]))
    result = response(time, columns["vdiff"], columns["ready"], level, t_enable, time[-1])
    held = codes(columns)
    print(f"wake ready {result['t_ready'] * 1e9:.2f} ns settle {result['t_settle'] * 1e9:.2f} ns "
          f"final {result['final']:.4f} V codes {' '.join(str(code) for _, code in held)}")
    print(f"t_ready_ns = {result['t_response'] * 1e9:.3f}")
    print(f"changes_after_ready = {changes_between(held, result['first_ready'], time[-1])}")
    print(f"ready_rises = {result['ready_rises']}")
    print(f"code = {code_at(held, time[-1])}")
    print(f"swing_final_v = {result['final']:.4f}")
    print_clock_to_code(folder)


def events(columns, expected):
    """Times of the one edge on each (name, supply) of expected, checked to come in that order."""
    time = columns["time"]
    found = []
    for name, supply in expected:
        level = 0.5 * float(np.median(columns[supply]))
        edges = crossings(time, columns[name], level) + crossings(time, columns[name], level, rising=False)
        if len(edges) != 1:
            raise MeasureError(f"{len(edges)} edges on {name}, one expected")
        found.append((edges[0], name))
    found.sort()
    if [name for _, name in found] != [name for name, _ in expected]:
        raise MeasureError(f"the changes come in another order than {', '.join(name for name, _ in expected)}")
    return found


def windows(columns, expected):
    """Response, later code changes, held code and supply current after each change, to the next one."""
    time = columns["time"]
    level = 0.5 * float(np.median(columns["vdd_d"]))
    held = codes(columns)
    changes = events(columns, expected)
    stops = [t for t, _ in changes[1:]] + [time[-1]]
    found = {}
    for (t_event, name), t_stop in zip(changes, stops):
        result = response(time, columns["vdiff"], columns["ready"], level, t_event, t_stop)
        count = changes_between(held, result["first_ready"], t_stop)
        code = code_at(held, t_stop)
        idd = -1e3 * mean_current(time, columns["ivcc"], t_stop - IDD_WINDOW_S, t_stop)
        print(f"{name} at {t_event * 1e9:.1f} ns: ready {result['t_ready'] * 1e9:.2f} ns "
              f"settle {result['t_settle'] * 1e9:.2f} ns code {code} final {result['final']:.4f} V "
              f"idd {idd:.3f} mA changes {count} ready rises {result['ready_rises']}")
        found[name] = {"t": result["t_response"], "changes": count, "code": code, "idd": idd,
                       "rises": result["ready_rises"]}
    return found


def switch(folder):
    """A wake in the low target, then hi from 0 to 1, then one band change in the high target."""
    found = windows(read_columns(folder / "reg_switch.dat", SWITCH),
                    [("en", "vcc"), ("hi", "vdd_d"), ("band0", "vcc")])
    print(f"t_ready_ns = {found['en']['t'] * 1e9:.3f}")
    print(f"wake_changes = {found['en']['changes']}")
    print(f"wake_ready_rises = {found['en']['rises']}")
    print(f"t_reswitch_ns = {found['hi']['t'] * 1e9:.3f}")
    print(f"t_reswitch_band_ns = {found['band0']['t'] * 1e9:.3f}")
    print(f"changes_after_ready = {found['en']['changes'] + found['hi']['changes']}")
    print(f"band_changes = {found['band0']['changes']}")
    print(f"ready_rises = {max(found['en']['rises'], found['hi']['rises'])}")
    print(f"band_ready_rises = {found['band0']['rises']}")
    print(f"code_low = {found['en']['code']}")
    print(f"code_high = {found['hi']['code']}")
    print(f"code_band6 = {found['band0']['code']}")
    print(f"idd_reg_low_ma = {found['en']['idd']:.4f}")
    print(f"idd_reg_high_ma = {found['hi']['idd']:.4f}")
    print_clock_to_code(folder)


def main():
    modes = {"wake": wake, "switch": switch}
    if len(sys.argv) != 2 or sys.argv[1] not in modes:
        raise MeasureError("usage: reg_post.py wake|switch")
    modes[sys.argv[1]](run_dir())


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"reg_post: {error}")
