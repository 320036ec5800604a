2.4 GHz adaptive LC VCO: datasheet
===================================

The vco macro is a differential LC voltage-controlled oscillator for the 2.4 GHz Bluetooth Low
Energy radio of a wearable patch, on IHP SG13G2 with one supply of 1.35 to 1.65 V. A quasi-tapped
npn13G2 cross-coupled pair drives a tank of a 2.0 nH lumped inductor, sg13_hv accumulation varactors
and a 3-bit switched-MIM band bank. A 3-bit bias DAC sets the core current and so trades phase
noise against current: high mode is code 7 and low mode is code 2. The DAC current also follows the
band code, which holds the swing, the junction stress and the loop gain nearly constant across the
bands. The tail current source uses resonant inductive degeneration (RID), in which the tail's
emitter inductor resonates near twice the carrier with the padded base-emitter capacitance of the
tail, so that tail noise near 2f0 stays out of the tank. An AC-coupled CML buffer drives the
prescaler.

::

    vcc ─┬──────────────── ind_tank (2.0 nH diff, Q 10, centre tap) ───┐
         │                        cp ┌──────────────────┐ cn           │
         │            vtune ───────► │ vco_core         │ ─► cml_buf ──┼─► outp, outn
         │        band[2:0] ──┬────► │ pair, taps, var, │      ▲       │   (prescaler)
         │                    │      │ band bank        │      │       │
         │                    │      └────────┬─────────┘      │       │
         │                    ▼               │ e              │       │
    iref ─► bias_dac ── tbias ──────────► tail_rid ── le ── ind_rid ── vss
    en, bias[2:0] ─►  └── bbias ──────────────────────────────┘

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 10 30 46

   * - Port
     - Direction
     - Range
     - Function
   * - vcc, vss
     - supply
     - 1.35 to 1.65 V
     - every analog block, the detector, the comparator and the shifters' vcc side
   * - vdd_d
     - supply
     - 1.08 to 1.32 V
     - the radio's digital supply, for the controller and the shifters' thin-oxide side
   * - en
     - in
     - CMOS to vcc
     - 1 runs the VCO; 0 stops the core, the buffer and the DAC branches, while the iref diode stays
       biased, and resets the controller at once to code 7 with ready low. en must be low while
       vdd_d comes up, because the controller's flops come up unknown. It must also stay low while
       vcc comes up and until iref has been sourced into the powered macro long enough for the iref
       filter (4 x 10 pF) to settle. The start-up time and the junction stress are specified from
       an en edge after that
   * - reg
     - in
     - CMOS to vdd_d
     - 1 selects the regulated mode; 0 gives the fixed mode, in which bias[2:0] sets the code
   * - hi
     - in
     - CMOS to vdd_d
     - regulated target: 1 the high target (codes 4 to 7), 0 the low target (codes 2 to 5)
   * - clk
     - in
     - 32 MHz, CMOS to vdd_d
     - the radio's reference clock, for the controller and the comparator
   * - ready
     - out
     - CMOS to vdd_d
     - regulated mode: the search has ended on a code whose tank passed the alive floor; low at
       once when en, reg, hi or band changes
   * - bias[2:0]
     - in
     - CMOS to vcc
     - bias code: core current about (0.38 + 0.25 x code) mA x (1 + band/16) at tt
   * - band[2:0]
     - in
     - CMOS to vcc
     - band code, 0 is the highest frequency
   * - vtune
     - in
     - 0.2 to 1.1 V
     - fine tuning, frequency rises with vtune
   * - iref
     - in
     - 25 uA plus or minus 5 %, sourced into the pin
     - bias reference from the radio's power management, sourced only while vcc is up, because on
       its own it charges the iref filter above its operating level and the first wake then runs
       at excess DAC current
   * - outp, outn
     - out
     - CML, about vcc - 0.15 V
     - drive for the prescaler input (npn13G2 pair of Nx 2 on 0.4 mA, 15 fF of wiring a side)

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - supply vcc
     - 1.35 to 1.65 V
   * - temperature
     - -20 to 85 C
   * - iref
     - 25 uA plus or minus 5 %, with 1 MOhm and 2 pF beside it
   * - vtune source
     - loop filter of 5 kOhm and 20 pF
   * - supply vdd_d
     - 1.08 to 1.32 V
   * - code inputs and clk
     - CMOS levels with 100 ps edges through 200 Ohm
   * - load
     - the prescaler input above

The sign-off corners are tt (1.5 V, 27 C), slow (ss, 1.35 V, -20 C, passives and HBT wcs) and fast
(ff, 1.65 V, 85 C, passives and HBT bcs). doc/crossings.rst gives the crossings of the ranges.

Modes
-----

.. list-table::
   :header-rows: 1

   * - Mode
     - Bias code
     - Core current, band 4, tt
     - Supply current, band 7, tt
   * - high
     - 7
     - 2.69 mA
     - 3.93 mA
   * - low
     - 2
     - 1.11 mA
     - 1.93 mA

The DAC has an always-on unit of 6 npn beside binary bits of 4, 8 and 16 npn, so code 7 over code 2
is 2.42. This ratio lets V_BC at code 7 hold at the fast process, -20 C and iref 5 % high while the
low-mode loop gain holds at the slow process, 85 C and iref 5 % low. Code 0 gives 0.48 mA in band 4,
which stays below oscillation at every corner (a loop gain of 0.73 to 0.90). The other codes give
the phase noise of the figure below. The core currents and loop gains come from the operating
points of the model bench, the supply currents from the supply bench, both on the extracted core in
the .ci/run of 2026-12-24.

Regulated mode
--------------

With reg high, the controller sets the bias code from the tank's swing. en low holds the code at 7
with ready low, so the core starts on en at once, without the clock. After the two synchronising
clock edges the comparator checks the detector's output against the alive floor at code 7. The
controller then tries the window's second code, steps down after a pass and up after a fail,
and tries once more. A pass there holds the code and raises ready. After a fail the code steps up
once more, and ready rises a period later only if the comparator passes that code at the alive
floor; otherwise the search starts again at code 7. The held code is thus the least that reached
the target, or the window's top code when none did. A change of en, reg, hi or band drops ready at
once, and a change of hi or band while running starts a new search. A tank that never passes the
alive floor keeps code 7 with ready low.

.. list-table::
   :header-rows: 1

   * - Target
     - Window
     - Differential peak swing, tt
     - slow
     - fast
   * - alive floor
     - code 7
     - 123.2 mV
     - 136.0 mV
     - 123.1 mV
   * - low
     - 2 to 5
     - 211.6 mV
     - 236.3 mV
     - 211.9 mV
   * - high
     - 4 to 7
     - 290.6 mV
     - 322.8 mV
     - 291.1 mV

The thresholds are the swing at the comparator's first passing decision on a ramp of the swing of
4.5 to 6.8 mV a clock period (detector bench on the schematics, .ci/run of 2026-12-25), so each reads up to one ramp step above
the threshold itself. As designed, the low and high targets lie at 210 and 293 mV of swing at tt,
the midpoints between the last failing and the first passing compare of the mismatch bench's finer
ramps. The thresholds are drops of the replica current through rppd, which is 10 % high at wcs, so
they lie about 11 % higher at slow than at tt. Each target is set low enough that its slow figure
lies below the swing that the window's top code gives at the weakest case (ss, 1.35 V, 85 C, iref
-5 %, band 7), 255 mV at code 5 and 344 mV at code 7 in kicked runs of the fixed-mode view, less
10 mV (rows th_low_below_weakest and th_high_below_weakest).

With mismatch the targets move more than the design allows. In the mismatch bench (det_match,
amp_det and amp_cmp joined as in the macro on a tank-like source, 10 samples at tt) four samples
of ten put a target more than a quarter of a code step (13 mV of swing) from the target as
designed, against a limit of a quarter step (rows th_error_low and th_error_high, in
signoff/pending). The spread comes from the detector's sinks and from the kit's mismatch of each
npn13G2 instance (doc/failures.rst). A target that moves up by more than the margin above can leave
the weakest case short of it, which then holds the window's top code with ready high.

Codes held by each target, with the core current and phase noise that the model gives at that
code (``make pn-sweep``, doc/pn_sweep_results.rst: core current in band 4, phase noise the worst
of bands 0, 4 and 7), beside the fixed codes:

.. list-table::
   :header-rows: 1

   * - Corner
     - Low target, code held
     - Core current
     - Phase noise (dBc/Hz)
     - High target, code held
     - Core current
     - Phase noise (dBc/Hz)
   * - tt
     - 3
     - 1.43 mA
     - -112.3
     - 5
     - 2.06 mA
     - -115.8
   * - slow
     - 4
     - 1.77 mA
     - -115.5
     - 6
     - 2.41 mA
     - -118.2
   * - fast
     - 3
     - 1.42 mA
     - -110.9
     - 5
     - 2.03 mA
     - -114.6
   * - ss, 1.35 V, 85 C, iref -5 %
     - 5
     - (window top)
     -
     - not run
     -
     -

The fixed modes hold code 2 (low) and code 7 (high): tt -109.7 and -117.9 dBc/Hz at 1.11 and 2.69 mA, slow -111.1 and -119.2 dBc/Hz at 1.13 and 2.73 mA, fast -108.2 and -116.8 dBc/Hz at 1.11 and 2.65 mA (codes 2 and 7). At tt the high target holds code 5, 2.1 dB of phase noise above fixed code 7, and the low target holds code 3, with 2.6 dB less phase noise than fixed code 2 for 0.32 mA more. At fast the high target saves 0.61 mA of core current against code 7.

.. list-table::
   :header-rows: 1

   * - Regulated figure
     - tt
     - slow
     - fast
     - ss, 1.35 V, 85 C, iref -5 %
   * - en to ready, low target, band 7 (t_ready, 400 ns max)
     - 280.9 ns
     - 249.8 ns
     - 249.7 ns
     - 312.3 ns
   * - hi 0 to 1 to ready, band 7 (t_reswitch, 400 ns max)
     - 253.5 ns
     - 222.3 ns
     - 253.4 ns
     -
   * - band 7 to 6 to ready, high target (t_reswitch_band, 400 ns max)
     - 266.0 ns
     - 234.8 ns
     - 265.9 ns
     -
   * - code changes after ready, every window
     - 0
     - 0
     - 0
     - 0
   * - supply current holding the low target, band 7
     - 2.41 mA
     - 2.81 mA
     - 2.42 mA
     -
   * - supply current holding the high target, band 7
     - 3.22 mA
     - 3.64 mA
     - 3.21 mA
     -

reg_switch wakes from noise at the enable edge in the low target exactly as reg_wake does, raises
hi 340 ns after en and changes band 7 to 6 in the high target 300 ns later; its first window gives
the wake's rows at the three corners, and reg_wake runs at the weakest crossing. The supply current rows are judged at tt, where the specification states supply
current (idd_reg_low, idd_reg_high). The peak forward V_BC over a whole wake at ff, 1.65 V, -20 C,
iref +5 % was 0.429 V in the regulated high
target and 0.430 V in fixed high mode
(0.5 V max). The controller's clock-to-code is 0.50 to 0.54 ns in the routed netlist at typical.
The co-simulation holds 0.5 ns in d_cosim, with 10 ps input bridges, and the regulated benches
print the delay from the clk pin's rising edge to the code at the controller's output buffer
(clock_to_code_ns, 0.68 to 0.80 ns).
All figures are from the .ci/run of 2026-12-25 on the extracted core, tail and buffer.

Results
-------

The figures come from the ``.ci/run`` of 2026-12-25 on a fresh clone (1610 s on 8 cores,
158 CPU-minutes): ``signoff run signoff/vco.toml``, which ended SIGNOFF OPEN with the two
rows of the targets' threshold error with mismatch unmet (signoff/pending), and ``signoff run`` of
vco_core.toml, tail_rid.toml and cml_buf.toml, which each ended SIGNOFF PASS. Their bench logs lie
in build/signoff/CONFIG/spec/BENCH/CORNER. The whole-macro benches simulate the drawn core, tail
and buffer from their extracted netlists with the schematics of the other blocks, and the
regulated benches run the controller's RTL in d_cosim; the view column says which blocks are
extracted in each figure. Phase noise is an estimate from .noise and the model, and is labelled so.
The margin is that of the worst corner. A row that gave no figure at some run is marked not
measured.

.. list-table::
   :header-rows: 1
   :widths: 34 14 12 10 14 16

   * - Row
     - Limit
     - Worst figure
     - Worst corner
     - Margin
     - View
   * - lowest carrier, each mode (band_low)
     - 2.35 GHz max
     - 2.318 GHz
     - fast
     - 32.01 MHz
     - extracted core, tail and buffer
   * - highest carrier, each mode (band_high)
     - 2.53 GHz min
     - 2.627 GHz
     - slow
     - 97.24 MHz
     - extracted core, tail and buffer
   * - least adjacent-band overlap (band_overlap)
     - 1 MHz min
     - 26.37 MHz
     - slow
     - 25.37 MHz
     - extracted core, tail and buffer
   * - start-up to within 10 %, low mode (startup)
     - 300 ns max
     - 114.0 ns
     - slow
     - 186.0 ns
     - extracted core, tail and buffer
   * - phase noise at 1 MHz, high mode, estimate (pn_high)
     - -112 dBc/Hz max
     - -116.8 dBc/Hz
     - fast
     - 4.771 dB
     - model on the extracted core and tail
   * - phase noise at 1 MHz, low mode, estimate (pn_low)
     - -102 dBc/Hz max
     - -108.2 dBc/Hz
     - fast
     - 6.219 dB
     - model on the extracted core and tail
   * - stretch: phase noise, high mode, estimate (pn_high_stretch)
     - -116 dBc/Hz max
     - -116.8 dBc/Hz
     - fast
     - 0.771 dB
     - model on the extracted core and tail
   * - tail noise at 2f0 below the same tail undegenerated, high mode (tail_noise_high)
     - 12 dB min
     - 13.66 dB
     - fast
     - 1.662 dB
     - extracted tail
   * - the same, low mode (tail_noise_low)
     - 8 dB min
     - 9.336 dB
     - fast
     - 1.336 dB
     - extracted tail
   * - peak core V_CE, high mode (vce_peak)
     - 1.45 V max
     - 0.970 V
     - slow
     - 0.480 V
     - extracted core, tail and buffer
   * - peak forward core V_BC, high mode (vbc_peak)
     - 0.5 V max
     - 0.421 V
     - fast
     - 0.079 V
     - extracted core, tail and buffer
   * - V_BC with mismatch, 10 samples at tt (vbc_mismatch)
     - 0.5 V max
     - 0.417 V
     - tt sample 5
     - 0.083 V
     - extracted core, tail and buffer
   * - supply current, high mode (idd_high)
     - 7.5 mA max
     - 4.040 mA
     - tt
     - 3.460 mA
     - extracted core, tail and buffer
   * - supply current, low mode (idd_low)
     - 3.2 mA max
     - 2.024 mA
     - tt
     - 1.176 mA
     - extracted core, tail and buffer
   * - model swing against the transistors (model_swing)
     - 15 % max
     - 6.428 %
     - fast
     - 8.572 %
     - model on the extracted core and tail
   * - prescaler drive, weaker mode, tt (function_typ)
     - 300 mVpp min
     - 494.1 mVpp
     - tt
     - 194.1 mVpp
     - extracted core, tail and buffer
   * - prescaler drive, weaker mode (function)
     - 300 mVpp min
     - 429.7 mVpp
     - fast
     - 129.7 mVpp
     - extracted core, tail and buffer
   * - controller against its cycle model, RTL and netlist (logic_bench)
     - 0 max
     - 0
     - tt
     - 0
     - RTL and netlist
   * - unknown outputs in the reset test (logic_reset)
     - 0 max
     - 0
     - tt
     - 0
     - RTL and netlist
   * - routing violations (flow_routed)
     - 0 max
     - 0
     - tt
     - 0
     - routed netlist
   * - setup slack, slow Liberty (flow_setup_slow)
     - 0 ns min
     - 9.115 ns
     - tt
     - 9.115 ns
     - routed netlist
   * - hold slack, slow Liberty (flow_hold_slow)
     - 0 ns min
     - 0.262 ns
     - tt
     - 0.262 ns
     - routed netlist
   * - setup slack, fast Liberty (flow_setup_fast)
     - 0 ns min
     - 9.995 ns
     - tt
     - 9.995 ns
     - routed netlist
   * - hold slack, fast Liberty (flow_hold_fast)
     - 0 ns min
     - 0.111 ns
     - tt
     - 0.111 ns
     - routed netlist
   * - hi 0 to 1 to ready and settled (t_reswitch)
     - 400 ns max
     - 253.5 ns
     - tt
     - 146.5 ns
     - extracted core, tail and buffer, controller RTL
   * - band 7 to 6 to ready and settled (t_reswitch_band)
     - 400 ns max
     - 266.0 ns
     - tt
     - 134.0 ns
     - extracted core, tail and buffer, controller RTL
   * - code changes after ready in the wake and after the hi change (switch_changes)
     - 0 max
     - 0
     - tt
     - 0
     - extracted core, tail and buffer, controller RTL
   * - code changes after ready after the band change (band_switch_changes)
     - 0 max
     - 0
     - tt
     - 0
     - extracted core, tail and buffer, controller RTL
   * - supply current, regulated high target (idd_reg_high)
     - 7.5 mA max
     - 3.223 mA
     - tt
     - 4.277 mA
     - extracted core, tail and buffer, controller RTL
   * - supply current, regulated low target (idd_reg_low)
     - 3.2 mA max
     - 2.410 mA
     - tt
     - 0.790 mA
     - extracted core, tail and buffer, controller RTL
   * - the same, ss, 1.35 V, 85 C, iref -5 % (t_ready_slow_hot_iref_low)
     - 400 ns max
     - 312.3 ns
     - slow iref -5 % 85 C
     - 87.75 ns
     - extracted core, tail and buffer, controller RTL
   * - code changes after ready, ss, 1.35 V, 85 C, iref -5 % (wake_changes_slow_hot_iref_low)
     - 0 max
     - 0
     - slow iref -5 % 85 C
     - 0
     - extracted core, tail and buffer, controller RTL
   * - rises of ready in the wake, ss, 1.35 V, 85 C, iref -5 % (wake_ready_rises_slow_hot_iref_low)
     - 1 max
     - 1
     - slow iref -5 % 85 C
     - 0
     - extracted core, tail and buffer, controller RTL
   * - regulated wake, en to ready and settled, low target (t_ready)
     - 400 ns max
     - 280.9 ns
     - tt
     - 119.1 ns
     - extracted core, tail and buffer, controller RTL
   * - code changes after ready in the wake (wake_changes)
     - 0 max
     - 0
     - tt
     - 0
     - extracted core, tail and buffer, controller RTL
   * - rises of ready in the wake (wake_ready_rises)
     - 1 max
     - 1
     - tt
     - 0
     - extracted core, tail and buffer, controller RTL
   * - most rises of ready in the wake and after the hi change (switch_ready_rises)
     - 1 max
     - 1
     - tt
     - 0
     - extracted core, tail and buffer, controller RTL
   * - rises of ready after the band change (band_ready_rises)
     - 1 max
     - 1
     - tt
     - 0
     - extracted core, tail and buffer, controller RTL
   * - peak forward V_BC over a regulated wake, ff, 1.65 V, -20 C, iref +5 % (vbc_wake)
     - 0.5 V max
     - 0.429 V
     - fast iref +5 % -20 C
     - 0.071 V
     - extracted core, tail and buffer, controller RTL
   * - the same in fixed high mode (vbc_wake_fixed)
     - 0.5 V max
     - 0.430 V
     - fast iref +5 % -20 C
     - 0.070 V
     - extracted core, tail and buffer
   * - least adjacent-band overlap of the tank, core off (tank_overlap)
     - 1 MHz min
     - 26.05 MHz
     - slow
     - 25.05 MHz
     - extracted core, tail and buffer
   * - the same, ff, 1.65 V, -20 C, iref +5 % (vbc_fast_cold_iref_high)
     - 0.5 V max
     - 0.472 V
     - fast iref +5 % -20 C
     - 0.028 V
     - extracted core, tail and buffer
   * - the same, ss, 1.35 V, 85 C, iref -5 % (startup_slow_hot_iref_low)
     - 300 ns max
     - 139.7 ns
     - slow iref -5 % 85 C
     - 160.3 ns
     - extracted core, tail and buffer
   * - least tail V_CE over the cycle, high mode (tail_vce)
     - 0.3 V min
     - 0.330 V
     - slow
     - 0.030 V
     - extracted core, tail and buffer
   * - detector load on the tank, resistance (det_load_r)
     - 45 kOhm min
     - 2349.6 kOhm
     - slow
     - 2304.6 kOhm
     - schematic
   * - detector load on the tank, capacitance (det_load_c)
     - 15 fF max
     - 2.618 fF
     - slow
     - 12.38 fF
     - schematic
   * - detector supply current (det_current)
     - 60 uA max
     - 48.22 uA
     - fast
     - 11.78 uA
     - schematic
   * - comparator supply current (cmp_current)
     - 30 uA max
     - 25.71 uA
     - fast
     - 4.287 uA
     - schematic
   * - wrong comparator decisions (cmp_decisions)
     - 0 max
     - 0
     - tt
     - 0
     - schematic
   * - clock fall to decision (cmp_delay)
     - 12 ns max
     - 6.403 ns
     - slow
     - 5.597 ns
     - schematic
   * - detector settling after a swing step (det_settle)
     - 10 ns max
     - 8.796 ns
     - slow
     - 1.204 ns
     - schematic
   * - high target against the weakest swing (th_high_below_weakest)
     - 334 mV max
     - 322.8 mV
     - slow
     - 11.25 mV
     - schematic
   * - low target against the weakest swing (th_low_below_weakest)
     - 245 mV max
     - 236.3 mV
     - slow
     - 8.736 mV
     - schematic
   * - low target's threshold error with mismatch, 10 samples at tt (th_error_low)
     - 0.25 max
     - not measured
     - 
     - missed
     - schematic
   * - high target's threshold error with mismatch, 10 samples at tt (th_error_high)
     - 0.25 max
     - not measured
     - 
     - missed
     - schematic
   * - level_up delay (shift_up)
     - 2 ns max
     - 1.275 ns
     - slow
     - 0.725 ns
     - schematic
   * - level_dn delay (shift_down)
     - 2 ns max
     - 1.185 ns
     - slow
     - 0.815 ns
     - schematic
   * - level_up static current (shift_static_up)
     - 1 uA max
     - 0.022 uA
     - fast
     - 0.978 uA
     - schematic
   * - level_dn static current (shift_static_down)
     - 1 uA max
     - 0.00022 uA
     - fast
     - 1.000 uA
     - schematic

The two unmet rows are the low and high targets' threshold error with mismatch; doc/failures.rst
gives the cause and three attempts. doc/crossings.rst gives the benches at the twelve crossings of
the ranges.

Phase noise
-----------

Phase noise is an estimate from .noise and the model. ngspice has no periodic noise analysis, and
its devices are silent in transient, so the model (model/equations.py) takes its parameters from
block simulations at each corner and evaluates a Leeson-form expression:

* The tank's differential R_p, loaded Q, f0 and tuning slope come from an AC run of the whole macro
  with the core off (en low), at the tuning point and 50 mV either side.
* The core current, the tap ratio n (tank swing over base swing at f0, with Cpi), and the pair's
  r_B, r_E, g_m and emission coefficient come from the operating point and an AC run with the core
  biased at the code.
* The tail's collector noise density at 2f0 comes from .noise of the RID tail on its DAC, with its
  collector held at the core's common-emitter voltage.
* The noise density at each varactor gate at 1 MHz comes from .noise of the whole macro.

The noise factor follows the adaptive phase-noise model of Tasic, Serdijn and Long (Design of
Multistandard Adaptive Voltage-Controlled Oscillators, section III, equations 14, 15, 17 and 30):
F = 1 + n/4 + n c k / 2 + F_tail, with c = 2 n r_B / R_p. The tail term is taken from .noise of the
tail after RID in place of that section's equation 21, as F_tail = (4/9) R_p S_tail(2f0) / 4kT, the
share of the tail's noise near 2f0 that the switching pair turns into phase noise. The swing A is found from
the tanh describing function of the pair, with emitter and base resistance and high injection as
series degeneration, and L = F k T R_p / A^2 (f0 / (Q df))^2. The FM term of the varactor gates is
K_g^2 (S_p + S_n) / (2 df^2), where K_g is half the local tuning slope. The pushing term of the
bias path is K_I^2 S_I / (2 df^2), with S_I from .noise of the bias path into the tail collector at
the offset, and K_I from a kicked transient of the whole macro whose tail current steps from 5 %
below to 5 % above its value at 20 ns, the carrier being timed from 8 to 20 ns and from 28 to 40 ns.
The model has no flicker
term. It is evaluated at band 0 and vtune 1.1 V, band 4 and 0.65 V, and band 7 and 0.2 V, and the
worst of the three is reported.

.. list-table:: Noise terms at the worst point, an estimate from .noise and the model (model bench, fast corner, .ci/run of 2026-12-25)
   :header-rows: 1

   * - Mode
     - Point
     - k
     - A (V)
     - c
     - F: tank, shot, base, tail
     - Leeson (dBc/Hz)
     - FM (dBc/Hz)
     - K_I (MHz/mA)
     - S_I (A^2/Hz)
     - Pushing (dBc/Hz)
     - Total (dBc/Hz)
   * - high
     - band 0, 1.1 V
     - 3.28
     - 0.423
     - 0.172
     - 1.00, 0.32, 0.36, 0.04
     - -118.4
     - -128.8
     - 6.72
     - 1.9e-20
     - -123.7
     - -117.0
   * - low
     - band 0, 1.1 V
     - 1.57
     - 0.153
     - 0.178
     - 1.00, 0.32, 0.18, 0.03
     - -110.1
     - -128.8
     - 29.9
     - 9.8e-21
     - -113.6
     - -108.5

.. figure:: pn_offset.png

   Phase noise against offset at the worst tuning point, high and low mode, three corners. Estimate
   from .noise and the model on the extracted core, from ``make pn-sweep`` (build/sweeps/pn_sweep_tt, _slow, _fast).

.. figure:: pn_code.png

   Phase noise at 1 MHz and core current against bias code. Estimate from .noise and the model on the
   extracted core, from ``make pn-sweep``. doc/pn_sweep_results.rst tables the codes with their
   figure of merit.

The model's swing is held to the transistors at band 4 and vtune 0.65 V at each code. Each
transient of the whole macro starts from its DC point with a current kick near the predicted swing
and runs 50 ns. A run whose envelope still moves by more than 1 % over its last 20 ns fails the
bench, and a code whose envelope decays counts as zero swing, which agrees only where the model's
loop gain is below 1.

.. list-table:: Swing against the transistors at band 4, vtune 0.65 V (model bench, .ci/run of 2026-12-24, differential peak, extracted core)
   :header-rows: 1

   * - Code
     - tt: k, model, transistors (V)
     - slow: k, model, transistors (V)
     - fast: k, model, transistors (V)
   * - 0
     - 0.82, 0, decays
     - 0.90, 0, decays
     - 0.73, 0, decays
   * - 1
     - 1.30, 0.091, 0.095
     - 1.40, 0.095, 0.098
     - 1.16, 0.077, 0.081
   * - 2
     - 1.72, 0.156, 0.163
     - 1.83, 0.153, 0.159
     - 1.56, 0.155, 0.161
   * - 7
     - 3.33, 0.418, 0.431
     - 3.37, 0.400, 0.413
     - 3.16, 0.430, 0.442

The model's swing lies 3 to 5.4 % below the transistors at every live code, the most at code 1 at
the fast corner, and no code sits between a loop gain of 0.90 and 1.16. The model's small-signal
loop gain agrees with an AC run of the running core at tt within 0.15 %. The rest of the difference is
large-signal: the transistors give about 1 % more than (2/pi) I R_p at the top codes.

Tuning
------

.. figure:: tuning.png

   Carrier against vtune for the eight bands at the three corners, high mode. Transient of the whole
   macro on the extracted core, from ``make tuning`` (build/sweeps/tuning_tt, _slow, _fast).

Start-up
--------

.. figure:: startup.png

   Differential tank envelope after the en edge, low mode, band 7, vtune 0.2 V, tt. The tank carries a
   seeded noise current at the thermal density of its R_p, because ngspice devices are silent in
   transient. Transient of the whole macro on the extracted core, from ``make startup-envelope``
   (build/sweeps/startup_sweep_tt).

Tail noise
----------

.. figure:: tail_noise.png

   Collector noise of the RID tail and of the same tail_rid cell with its emitter at vss, at equal
   current, over 4.5 to 5.3 GHz, band 0, high and low mode, three corners. .noise of the schematics of
   tail_rid and bias_dac, from ``make tail-sweep`` (build/sweeps/tail_sweep_tt, _slow, _fast).

Layout
------

The core, the tail and the buffer are drawn. Every whole-macro bench simulates the three from
their extracted netlists, the core from the project's own extraction (layout/extract.py, because
of the kit's varicap) and the tail and the buffer from signoff's. The other blocks are simulated
from their schematics, with estimated loads for the wiring between blocks.

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Capacitance added on its RF nodes
     - Own configuration and locked row
   * - vco_core
     - 277 x 183 um
     - cp 93.4 fF, cn 93.8 fF (budget 120 fF)
     - signoff/vco_core.toml, core_band_high
   * - tail_rid
     - 163 x 128 um
     - c (the core's e) 50.6 fF, le 71.1 fF, tb 59.9 fF
     - signoff/tail_rid.toml, tail_rid_noise_high
   * - cml_buf
     - 28.2 x 42.3 um
     - inp, inn 1.43 fF each, outp, outn 3.38 fF each
     - signoff/cml_buf.toml, cml_buf_drive

.. figure:: vco_core_layout.png

   The drawn core, 277 by 183 um, from ``make picture`` (the GDS that ``make layout`` builds from
   layout/vco_core.tcl).

The pair is drawn as dummy, Q1A, Q2A, Q2B, Q1B, dummy, and the two tank halves mirror about the
vertical centre line. The tank terminals cp and cn are labelled on TopMetal2, where the lumped
inductor lands. ``make rules`` (layout/rules.py) reports that the farthest point of an N+ area
outside a well lies 12.43 um from a substrate tie (LU.b allows 20 um), and that the least space
beside a wide line is 0.90 um on Metal2 (0.24 um required).

.. figure:: tail_rid_layout.png

   The drawn tail, 163 by 128 um, from ``make picture`` (layout/tail_rid.tcl).

The 12 working npn13G2 stand in the middle two rows of a four-row array of 32 between 20 dummies,
with the ballast, the 8 pF bypass, the pad and the 5 pF decoupling beside it, and the RID
inductor's terminals le and vss on TopMetal2. The drawn tail's capacitance at the emitter and the
base moves the RID resonance down. The tail bench (signoff/tail_rid.toml, .ci/run of 2026-12-25 for
the extracted tail) prints the frequency of the least tail noise, the mean of bands 0 and 7:

.. list-table::
   :header-rows: 1

   * - Corner
     - Null, schematic
     - Null, extracted
     - tail_rid_noise_high, extracted (12 dB min)
   * - tt
     - 5.480 GHz
     - 4.711 GHz
     - 14.44 dB
   * - slow
     - 5.293 GHz
     - 4.605 GHz
     - 15.31 dB
   * - fast
     - 5.715 GHz
     - 4.830 GHz
     - 13.66 dB

The schematic figures come from ``signoff sim signoff/tail_rid.toml tail --schematic``; with the
schematic the resonance lay above the band's 2f0 (4.70 to 5.06 GHz), and the drawing brings it
into the band.

.. figure:: cml_buf_layout.png

   The drawn buffer, 28.2 by 42.3 um, from ``make picture`` (layout/cml_buf.tcl).

The pair and its loads mirror about the vertical centre line, and each coupling cap sits beside
its transistor with its top plate on the base. The extracted buffer drives the prescaler input
with 499, 536 and
442 mVpp at tt, slow and fast from the low-mode swing at the band's
top carrier (cml_buf_drive, 300 mVpp min).

Schematics
----------

Each picture is exported by xschem from the block's sheet (``make schematics``).

.. figure:: schematics/vco_core.png

   vco_core: the cross-coupled pair with its taps and base bias, the varactors and the band bank.

.. figure:: schematics/tail_rid.png

   tail_rid: twelve npn13G2 of Nx 5 with the bypassed ballast, the pad and the base decoupling.

.. figure:: schematics/bias_dac.png

   bias_dac: the iref diode, the switched branches, the PMOS turnaround with its band fingers, the
   replica and the buffer bias.

.. figure:: schematics/cml_buf.png

   cml_buf: the AC-coupled npn pair with its rppd loads and tail.

Special cases
-------------

In transient benches the well diode of the
kit's varicap is held at its nominal junction potential (tlevc = 1), because its model stops the
simulator above about 45 C. The varicap's own Metal1 capacitance is kept in the extracted netlist
on top of the kit's varicap model, which may count it twice and errs towards a lower band.
