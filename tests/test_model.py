import math

import numpy as np
import pytest

from model import equations as eq
from model.envelope import (EnvelopeError, carrier_frequency, cycle_amplitudes, read_waveform, settled_swing,
                            swing_error_pct)
from model.ngspice import Corner, SimulationError, need, parse_results, read_columns

KT_27 = 1.380649e-23 * 300.15
VT_27 = KT_27 / 1.602176634e-19


# noise terms

def test_shot_term_is_a_quarter_of_n():
    assert eq.noise_factor_shot(1.2) == pytest.approx(0.3, rel=1e-12)


def test_active_part_matches_the_papers_example():
    # Design of Multistandard Adaptive VCOs, section III-D: n = 1.4, c = 0.1, k = 10
    # give 1 + n/4 + n c k / 2 = 2.05
    total = eq.noise_factor_tank() + eq.noise_factor_shot(1.4) + eq.noise_factor_base(1.4, 0.1, 10)
    assert total == pytest.approx(2.05, rel=1e-12)


def test_base_resistance_factor():
    assert eq.base_resistance_factor(29.0, 250.0, 1.25) == pytest.approx(0.29, rel=1e-12)


def test_base_term_grows_with_loop_gain():
    assert eq.noise_factor_base(1.3, 0.2, 6) == pytest.approx(2 * eq.noise_factor_base(1.3, 0.2, 3), rel=1e-12)


def test_tail_term_of_a_known_density():
    # (|a_1|^2 + |a_3|^2) / 4 = 10 / (9 pi^2), so S = (9 pi^2 / 10) 4kT / R_p gives exactly 1 - d
    density = 9 * math.pi**2 / 10 * 4 * KT_27 / 250.0
    assert eq.noise_factor_tail(250.0, density, 27.0) == pytest.approx(1.0, rel=1e-6)
    assert eq.noise_factor_tail(250.0, density, 27.0, duty=0.25) == pytest.approx(0.75, rel=1e-6)


def test_tail_term_is_near_a_quarter_of_four_ninths():
    density = 4 * KT_27 / 250.0
    old_form = 4 / 9
    assert eq.noise_factor_tail(250.0, density, 27.0) == pytest.approx(old_form / 4 * 1.0132, rel=1e-4)


def test_square_wave_weights():
    assert eq.square_wave_weight(1) == pytest.approx(4 / math.pi**2, rel=1e-12)
    assert eq.square_wave_weight(3) == pytest.approx(4 / (9 * math.pi**2), rel=1e-12)
    assert eq.square_wave_weight(2) == 0.0


def test_duty_factor_by_hand():
    # n 2 V_T / A = 1/2 gives d = (2/pi) asin(1/2) = 1/3
    amplitude = 4 * 1.2 * VT_27
    assert eq.duty_factor(amplitude, 1.2, VT_27) == pytest.approx(1 / 3, rel=1e-9)


def test_duty_factor_with_degeneration():
    # 10 Ohm at 2 mA widens the linear region from 2 V_T to 2 V_T + 20 mV
    amplitude = 0.4
    expected = 2 / math.pi * math.asin(1.2 * (2 * VT_27 + 0.02) / amplitude)
    assert eq.duty_factor(amplitude, 1.2, VT_27, 10.0, 2e-3) == pytest.approx(expected, rel=1e-9)


def test_duty_factor_tends_to_one_over_2k():
    # hard-switched swing (2/pi) I R_p at loop gain k = I R_p / (4 n V_T)
    current, r_p, n = 3e-3, 300.0, 1.25
    k = eq.loop_gain(current, r_p, n, VT_27)
    amplitude = 2 / math.pi * current * r_p
    assert eq.duty_factor(amplitude, n, VT_27) == pytest.approx(1 / (2 * k), rel=0.01)
    assert eq.duty_factor(0.01, n, VT_27) == 1.0


def test_pushing_term_by_hand():
    # 5.1 MHz/mA and 2.27e-10 A/rtHz at 1 MHz give -121.74 dBc/Hz
    value = eq.pushing_phase_noise(5.1e9, 2.27e-10**2)
    assert value == pytest.approx(5.1e9**2 * 2.27e-10**2 / 2e12, rel=1e-9)
    assert eq.dbc(value) == pytest.approx(-121.74, abs=0.01)
    assert eq.pushing_phase_noise(2 * 5.1e9, 2.27e-10**2) == pytest.approx(4 * value, rel=1e-12)
    assert eq.pushing_phase_noise(5.1e9, 2.27e-10**2, offset=2e6) == pytest.approx(value / 4, rel=1e-12)


def test_pushing_gain_keeps_its_sign_in_both_orders():
    assert eq.pushing_gain((2.4e9, 2.4012e9), (-1e-4, 1e-4)) == pytest.approx(6e9, rel=1e-6)
    assert eq.pushing_gain((2.4012e9, 2.4e9), (-1e-4, 1e-4)) == pytest.approx(-6e9, rel=1e-6)
    assert eq.pushing_gain((2.4012e9, 2.4e9), (1e-4, -1e-4)) == pytest.approx(6e9, rel=1e-6)


@pytest.mark.parametrize("frequencies, currents", [((2.4e9, float("nan")), (-1e-4, 1e-4)),
                                                   ((0.0, 2.4e9), (-1e-4, 1e-4)),
                                                   ((2.4e9, 2.41e9), (1e-4, 1e-4))])
def test_pushing_gain_refuses_missing_carriers(frequencies, currents):
    with pytest.raises(ValueError):
        eq.pushing_gain(frequencies, currents)


def test_leeson_by_hand():
    # kT R / A^2 (f0 / (Q df))^2 with R 250, A 0.5 V, f0 2.44 GHz, Q 10, df 1 MHz
    expected = KT_27 * 250 / 0.25 * 244.0**2
    value = eq.leeson(1.0, 250.0, 0.5, 2.44e9, 10.0, 27.0)
    assert value == pytest.approx(expected, rel=1e-6)
    assert eq.dbc(value) == pytest.approx(-126.08, abs=0.01)
    assert eq.leeson(2.0, 250.0, 0.5, 2.44e9, 10.0, 27.0) == pytest.approx(2 * expected, rel=1e-12)


def test_fm_term_of_two_gate_resistors():
    # two 5 kOhm gates on a 100 MHz/V tuning slope: L = K^2 kT R / df^2
    gates = [4 * KT_27 * 5e3] * 2
    value = eq.fm_phase_noise(eq.gate_sensitivity(100e6), gates)
    assert value == pytest.approx(100e6**2 * KT_27 * 5e3 / 1e12, rel=1e-6)


def test_gate_sensitivity_is_half_the_tuning_slope():
    assert eq.gate_sensitivity(90e6) == pytest.approx(45e6, rel=1e-12)


def test_figure_of_merit():
    # -120 dBc/Hz at 1 MHz from 2.4 GHz on 1 mW gives 187.6 dB
    assert eq.figure_of_merit(-120.0, 2.4e9, 1e-3) == pytest.approx(120 + 20 * math.log10(2400), rel=1e-9)


# loop gain and swing

def test_loop_gain_by_hand():
    expected = 1e-3 * 250 / (1.25 * 4 * VT_27)
    assert eq.loop_gain(1e-3, 250.0, 1.25, VT_27) == pytest.approx(expected, rel=1e-4)


def test_degeneration_lowers_the_loop_gain():
    plain = eq.loop_gain(2e-3, 250.0, 1.25, VT_27)
    degenerated = eq.loop_gain(2e-3, 250.0, 1.25, VT_27, r_degen=7.0)
    assert degenerated == pytest.approx(plain / (1 + 7.0 * 2e-3 / (2 * VT_27)), rel=1e-9)


def test_undegenerated_pair_follows_tanh():
    for volts in (-0.2, -0.03, 0.01, 0.05, 0.3):
        assert eq.pair_imbalance(volts, 1e-3, VT_27) == pytest.approx(math.tanh(volts / (2 * VT_27)), abs=1e-9)


def test_swing_of_a_hard_switched_pair():
    # large loop gain: the tank sees a square wave, A = (2/pi) I R_p
    current, r_p = 3e-3, 300.0
    n = current * r_p / (4 * VT_27 * 50)
    assert eq.swing(current, r_p, n, VT_27) == pytest.approx(2 / math.pi * current * r_p, rel=0.01)


def test_swing_balances_the_tank():
    current, r_p, n = 1e-3, 250.0, 1.25
    amplitude = eq.swing(current, r_p, n, VT_27)
    # first harmonic of I tanh(A cos / (2 n V_T)) / 2 by direct sampling
    theta = np.linspace(0, 2 * math.pi, 20001)[:-1]
    tank_current = current / 2 * np.tanh(amplitude / n * np.cos(theta) / (2 * VT_27))
    first = 2 * np.mean(tank_current * np.cos(theta))
    assert r_p * first == pytest.approx(amplitude, rel=1e-4)
    assert 0.05 < amplitude < 2 / math.pi * current * r_p


def test_no_swing_below_a_loop_gain_of_one():
    current = 0.95 * 4 * 1.25 * VT_27 / 250.0
    assert eq.swing(current, 250.0, 1.25, VT_27) == 0.0
    assert eq.swing(1.1 * current / 0.95, 250.0, 1.25, VT_27) > 0.0


# tank from an impedance sweep

def test_tank_of_a_parallel_rlc():
    r, inductance, f0 = 250.0, 1e-9, 2.4e9
    capacitance = 1 / ((2 * math.pi * f0) ** 2 * inductance)
    freq = np.linspace(1.9e9, 3.1e9, 1201)
    omega = 2 * math.pi * freq
    impedance = 1 / (1 / r + 1 / (1j * omega * inductance) + 1j * omega * capacitance)
    tank = eq.tank_from_impedance(freq, impedance)
    assert tank["f0"] == pytest.approx(f0, rel=1e-4)
    assert tank["r_p"] == pytest.approx(r, rel=1e-3)
    assert tank["q"] == pytest.approx(r / (2 * math.pi * f0 * inductance), rel=0.005)


def test_tank_peak_at_the_sweep_edge_fails():
    freq = np.linspace(1.9e9, 3.1e9, 101)
    with pytest.raises(ValueError):
        eq.tank_from_impedance(freq, np.linspace(1, 2, 101) + 0j)


# swing error

def test_error_zero_against_zero():
    assert swing_error_pct(0.0, 0.0) == 0.0


def test_error_zero_against_ten_millivolts_both_orders():
    assert swing_error_pct(0.0, 0.01) == 100.0
    assert swing_error_pct(0.01, 0.0) == 100.0


def test_error_is_taken_against_the_transistors_both_orders():
    assert swing_error_pct(0.45, 0.5) == pytest.approx(10.0, rel=1e-9)
    assert swing_error_pct(0.5, 0.45) == pytest.approx(100 / 9, rel=1e-9)


def test_error_refuses_a_negative_or_missing_swing():
    for model, transistor in ((-0.1, 0.2), (0.2, float("nan"))):
        with pytest.raises(EnvelopeError):
            swing_error_pct(model, transistor)


# envelope of a kicked transient

def waveform(envelope, f0=2.4e9, stop=200e-9, step=10e-12):
    time = np.arange(0, stop, step)
    return time, envelope(time) * np.sin(2 * math.pi * f0 * time + 0.3)


def test_settled_swing_of_a_steady_sine():
    time, voltage = waveform(lambda t: 0.4 + 0 * t)
    result = settled_swing(time, voltage)
    assert result["state"] == "settled"
    assert result["swing"] == pytest.approx(0.4, rel=1e-3)


def test_swing_is_the_peak_not_the_peak_to_peak():
    time, voltage = waveform(lambda t: 0.2 + 0 * t)
    assert settled_swing(time, voltage)["swing"] == pytest.approx(0.2, rel=1e-3)


def test_settled_swing_after_growth():
    time, voltage = waveform(lambda t: 0.3 * (1 - 0.9 * np.exp(-t / 5e-9)))
    assert settled_swing(time, voltage)["swing"] == pytest.approx(0.3, rel=1e-3)


def test_envelope_still_moving_fails():
    # 3 % a 20 ns at the end
    time, voltage = waveform(lambda t: 0.3 * (1 + 1.5e6 * t))
    with pytest.raises(EnvelopeError):
        settled_swing(time, voltage)


def test_decaying_envelope_counts_as_zero():
    time, voltage = waveform(lambda t: 0.2 * np.exp(-t / 15e-9))
    result = settled_swing(time, voltage)
    assert result["state"] == "decayed"
    assert result["swing"] == 0.0


def test_carrier_of_a_stepped_sine():
    # 2.40 GHz to 2.41 GHz at 30 ns, timed in the two windows of the pushing run
    time = np.linspace(0, 60e-9, 6001)
    frequency = np.where(time < 30e-9, 2.40e9, 2.41e9)
    phase = 2 * math.pi * np.cumsum(frequency) * 10e-12
    voltage = 0.3 * np.sin(phase + 0.2)
    low = carrier_frequency(time, voltage, 8e-9, 30e-9)
    high = carrier_frequency(time, voltage, 38e-9, 60e-9)
    assert low["frequency"] == pytest.approx(2.40e9, rel=2e-5)
    assert high["frequency"] == pytest.approx(2.41e9, rel=2e-5)
    assert low["drift"] < 1e5 and high["drift"] < 1e5
    gain = eq.pushing_gain((low["frequency"], high["frequency"]), (-1e-4, 1e-4))
    assert gain == pytest.approx(5e10, rel=0.01)


def test_carrier_drift_shows_a_moving_window():
    time = np.linspace(0, 60e-9, 6001)
    frequency = 2.4e9 + 1e6 * (time / 1e-9)
    voltage = np.sin(2 * math.pi * np.cumsum(frequency) * 10e-12)
    assert carrier_frequency(time, voltage, 8e-9, 30e-9)["drift"] > 5e6


def test_carrier_of_a_dead_or_garbled_run_fails():
    time = np.linspace(0, 60e-9, 6001)
    with pytest.raises(EnvelopeError):
        carrier_frequency(time, 1e-3 * np.exp(-time / 1e-9), 8e-9, 30e-9)
    voltage = np.sin(2 * math.pi * 2.4e9 * time)
    with pytest.raises(EnvelopeError):
        carrier_frequency(time, voltage, 38e-9, 70e-9)
    voltage[500] = np.nan
    with pytest.raises(EnvelopeError):
        carrier_frequency(time, voltage, 8e-9, 30e-9)
    with pytest.raises(EnvelopeError):
        carrier_frequency(time[:-1], voltage, 8e-9, 30e-9)


def test_cycle_amplitudes_refuse_garbled_samples():
    with pytest.raises(EnvelopeError):
        cycle_amplitudes([0, 1, 2], [0, 1])
    time, voltage = waveform(lambda t: 0.1 + 0 * t)
    voltage[100] = np.nan
    with pytest.raises(EnvelopeError):
        cycle_amplitudes(time, voltage)


# simulation outputs

def test_results_are_read():
    found = parse_results("noise\nresult n_7 = 1.27\nresult tail = 2.7e-23\n")
    assert found == {"n_7": 1.27, "tail": 2.7e-23}


@pytest.mark.parametrize("text", ["result gate_p = \n", "result gate_p = nan\n", "result x = 1\nresult x = 2\n",
                                  "result n_7 = 1.2 V\n", "result tail = abc\n"])
def test_garbled_results_fail(text):
    with pytest.raises(SimulationError):
        parse_results(text)


def test_missing_result_fails():
    with pytest.raises(SimulationError):
        need({"n_7": 1.2}, ["n_7", "ve_7"])


def test_tail_run_without_its_offset_noise_fails():
    found = parse_results("result itail = 2.1e-3\nresult tail = 3.2e-23\n")
    with pytest.raises(SimulationError):
        need(found, ["itail", "tail", "offset"])
    with pytest.raises(SimulationError):
        parse_results("result itail = 2.1e-3\nresult tail = 3.2e-23\nresult offset = \n")


def test_missing_or_garbled_data_file_fails(tmp_path):
    with pytest.raises(SimulationError):
        read_columns(tmp_path / "tank_0.dat", 4)
    path = tmp_path / "tank_1.dat"
    path.write_text("1 2 1 3\n2 2 2 3\n3 2 3\n")
    with pytest.raises(SimulationError):
        read_columns(path, 4)
    path.write_text("1 2 1 3\n2 2 2 x\n3 2 3 3\n")
    with pytest.raises(SimulationError):
        read_columns(path, 4)


def test_missing_or_garbled_waveform_fails(tmp_path):
    with pytest.raises(EnvelopeError):
        read_waveform(tmp_path / "swing.dat")
    path = tmp_path / "swing.dat"
    path.write_text("0 0.1\n1e-11 0.2 7\n")
    with pytest.raises(EnvelopeError):
        read_waveform(path)
    path.write_text("")
    with pytest.raises(EnvelopeError):
        read_waveform(path)


def test_corner_needs_its_environment(tmp_path):
    with pytest.raises(SimulationError):
        Corner({"SIGNOFF_DIR": str(tmp_path)})
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    with pytest.raises(SimulationError):
        Corner({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(tmp_path / "none"),
                "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "1.5"})


def test_decay_into_the_simulator_floor_counts_as_zero():
    # after the ring-down the envelope wanders at about 1e-13 V, rising and falling
    generator = np.random.default_rng(7)
    floor = 1e-13 * (1 + generator.random(20000))
    time, voltage = waveform(lambda t: 0.03 * np.exp(-t / 5e-9) + floor[: len(t)])
    result = settled_swing(time, voltage)
    assert result["state"] == "decayed"
    assert result["swing"] == 0.0


def test_junction_voltage():
    assert eq.junction_voltage(1.0, 27.0) == pytest.approx(VT_27, rel=1e-9)
    assert eq.junction_voltage(1.018, 27.0) == pytest.approx(1.018 * VT_27, rel=1e-9)


def test_injection_resistance():
    # 1/g_m of 27.2 mV over 0.26 mA against a 26.3 mV exponential law is 3.46 Ohm in series
    assert eq.injection_resistance(27.2e-3, 26.3e-3, 0.26e-3) == pytest.approx(0.9e-3 / 0.26e-3, rel=1e-9)
    assert eq.injection_resistance(26.0e-3, 26.3e-3, 0.26e-3) == 0.0
