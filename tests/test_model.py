import math

import numpy as np
import pytest

from model import equations as eq
from model.envelope import EnvelopeError, cycle_amplitudes, read_waveform, settled_swing, swing_error_pct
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
    # S = (9/4) 4kT / R_p makes the tail term exactly 1
    density = 9 / 4 * 4 * KT_27 / 250.0
    assert eq.noise_factor_tail(250.0, density, 27.0) == pytest.approx(1.0, rel=1e-6)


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
