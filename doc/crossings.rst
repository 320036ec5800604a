Corners and crossings
=====================

The three corners of the signoff run (tt; ss at 1.35 V and -20 C with the passives and HBT at wcs;
ff at 1.65 V and 85 C with bcs) are run in CI. Each block's shortest bench is also run once, outside
CI, at every crossing of the specification's ranges by ``make crossings`` (crossings/run.py). The
crossing configurations are the signed-off ones (signoff/vco.toml, signoff/vco_core.toml) with the
crossings added as corners, so every row of the bench is printed with its verdict at each crossing.

Benches
-------

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Rows it carries
     - iref
   * - vco_core
     - core (signoff/vco_core.toml, extracted core)
     - core_band_high
     - 25 uA
   * - vco_core
     - stress
     - vce_peak, vbc_peak, tail_vce
     - 26.25 uA (+5 %, where V_BC binds)
   * - tail_rid, bias_dac
     - tail_noise (the DAC and the tail in DC and .noise, with both currents printed)
     - tail_noise_high, tail_noise_low
     - 25 uA
   * - bias_dac
     - startup (wake-up of the tail current and low-mode start-up), at the four hot crossings
     - startup, startup_slow_hot_iref_low
     - 23.75 uA (-5 %, where the loop gain binds)
   * - cml_buf
     - osc
     - function, function_typ (drive into the prescaler input), with the detector on the tank
     - 23.75 uA (-5 %)
   * - amp_det, amp_cmp
     - detector
     - det_load_r, det_load_c, det_current, cmp_current, cmp_decisions, cmp_delay, det_settle,
       th_low_below_weakest, th_high_below_weakest
     - 25 uA
   * - level_up, level_dn
     - levels
     - shift_up, shift_down, shift_static_up, shift_static_down
     - 25 uA
   * - regulated mode
     - reg_wake (the wake in the low target, band 7, vtune 0.2 V)
     - t_ready_slow_hot_iref_low and its changes and ready rises
     - 23.75 uA (-5 %, where the wake and the search are slowest)
   * - regulated mode
     - reg_switch (the wake, hi from 0 to 1, and a band change in the high target)
     - t_ready, wake_changes, wake_ready_rises, t_reswitch, t_reswitch_band, switch_changes,
       band_switch_changes, switch_ready_rises, band_ready_rises
     - 23.75 uA (-5 %)

The band bench is the longest of all (32 transients a corner) and is not run at the crossings. Its
top edge is carried by the core bench, and its bottom edge and overlaps by the three corners of CI.
The startup bench takes about 5 CPU-minutes a run on the extracted core, so it runs at the four
hot crossings, where the low-mode loop gain is least, and at the three corners of CI. A bench whose
rows carry an ``at`` of their own (vbc_fast_cold_iref_high, startup_slow_hot_iref_low) also runs
that row at each crossing with its own temperature, and the table gives where each figure was
taken.

Crossings
---------

.. list-table::
   :header-rows: 1

   * - Name
     - Process
     - Supply
     - Temperature
     - Passives and HBT
   * - ss_1v35_cold, ss_1v35_hot, ss_1v65_cold, ss_1v65_hot
     - ss
     - 1.35 and 1.65 V
     - -20 and 85 C
     - wcs
   * - ff_1v35_cold, ff_1v35_hot, ff_1v65_cold, ff_1v65_hot
     - ff
     - 1.35 and 1.65 V
     - -20 and 85 C
     - bcs
   * - tt_passives_wcs, tt_passives_bcs
     - tt
     - 1.5 V
     - 27 C
     - wcs, bcs
   * - ss_passives_bcs
     - ss
     - 1.35 V
     - -20 C
     - bcs
   * - ff_passives_wcs
     - ff
     - 1.65 V
     - 85 C
     - wcs

Cases kept as rows
------------------

Two crossings bind rows of the first cut and are kept as rows of signoff/vco.toml, which CI runs:

.. list-table::
   :header-rows: 1

   * - Row
     - Crossing
     - Why
   * - vbc_fast_cold_iref_high
     - ff, 1.65 V, -20 C, iref +5 %
     - the largest swing, code 7, band 7 (design review DR11, DR12)
   * - startup_slow_hot_iref_low
     - ss, 1.35 V, 85 C, iref -5 %
     - the least low-mode loop gain, band 7, vtune 0.2 V (DR12)

Results
-------

The table below is written by crossings/run.py from its last run (``make crossings`` with
CROSSING_JOBS=5 to 8, on the extracted core, tail and buffer and the schematics of the other
blocks, with the detector on the tank and vdd_d at 1.08 V for ss, 1.2 V for tt and 1.32 V for ff),
with the command of each run. reg_switch, about 20 CPU-minutes a run, ran at the four hot
crossings only (signoff/pending, regulated_corners). The least figure of each row over the
crossings:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Least favourable figure
     - Where
   * - startup
     - 300 ns max
     - 139.7 ns
     - ss_1v35_hot iref -5 %
   * - tail_noise_high
     - 12 dB min
     - 13.11 dB
     - ss_1v35_hot
   * - tail_noise_low
     - 8 dB min
     - 8.319 dB
     - ss_1v35_hot
   * - vce_peak
     - 1.45 V max
     - 0.9785 V
     - ss_1v65_cold iref +5 %
   * - vbc_peak
     - 0.5 V max
     - 0.4718 V
     - ff_1v65_cold iref +5 %
   * - function_typ
     - 300 mVpp min
     - 292.7 mVpp
     - ss_1v35_hot iref -5 %
   * - function
     - 300 mVpp min
     - 292.7 mVpp
     - ss_1v35_hot iref -5 %
   * - t_reswitch
     - 400 ns max
     - 253.5 ns
     - ss_1v35_hot iref -5 %
   * - t_reswitch_band
     - 400 ns max
     - 266 ns
     - ss_1v35_hot iref -5 %
   * - switch_changes
     - 0  max
     - 0
     - ss_1v65_hot iref -5 %
   * - band_switch_changes
     - 0  max
     - 0
     - ss_1v65_hot iref -5 %
   * - idd_reg_high
     - 7.5 mA max
     - 3.794 mA
     - ss_1v35_hot iref -5 %
   * - idd_reg_low
     - 3.2 mA max
     - 3.025 mA
     - ss_1v35_hot iref -5 %
   * - t_ready_slow_hot_iref_low
     - 400 ns max
     - 312.3 ns
     - ss_1v35_cold iref -5 % temp=85
   * - wake_changes_slow_hot_iref_low
     - 0  max
     - 0
     - ff_passives_wcs iref -5 % temp=85
   * - wake_ready_rises_slow_hot_iref_low
     - 1  max
     - 1
     - ff_passives_wcs iref -5 % temp=85
   * - t_ready
     - 400 ns max
     - 312.3 ns
     - ss_1v35_hot iref -5 %
   * - wake_changes
     - 0  max
     - 0
     - ss_1v65_hot iref -5 %
   * - wake_ready_rises
     - 1  max
     - 1
     - ss_1v65_hot iref -5 %
   * - switch_ready_rises
     - 1  max
     - 1
     - ss_1v65_hot iref -5 %
   * - band_ready_rises
     - 1  max
     - 1
     - ss_1v65_hot iref -5 %
   * - vbc_fast_cold_iref_high
     - 0.5 V max
     - 0.4718 V
     - ff_1v65_cold iref +5 % temp=-20
   * - startup_slow_hot_iref_low
     - 300 ns max
     - 139.7 ns
     - ss_1v35_hot iref -5 % temp=85
   * - tail_vce
     - 0.3 V min
     - 0.3217 V
     - ss_1v35_cold iref +5 %
   * - det_load_r
     - 45 kOhm min
     - 1748 kOhm
     - ss_1v65_hot
   * - det_load_c
     - 15 fF max
     - 2.633 fF
     - ff_passives_wcs
   * - det_current
     - 60 uA max
     - 48.22 uA
     - ff_1v65_hot
   * - cmp_current
     - 30 uA max
     - 25.71 uA
     - ff_1v65_hot
   * - cmp_decisions
     - 0  max
     - 0
     - ff_passives_wcs
   * - cmp_delay
     - 12 ns max
     - 6.403 ns
     - ss_1v35_cold
   * - det_settle
     - 10 ns max
     - 10.9 ns
     - ff_passives_wcs
   * - th_high_below_weakest
     - 334 mV max
     - 335.5 mV
     - ff_passives_wcs
   * - th_low_below_weakest
     - 245 mV max
     - 241.8 mV
     - ff_passives_wcs
   * - shift_up
     - 2 ns max
     - 1.417 ns
     - ss_1v35_hot
   * - shift_down
     - 2 ns max
     - 1.207 ns
     - ss_1v65_cold
   * - shift_static_up
     - 1 uA max
     - 0.1911 uA
     - ss_1v65_hot
   * - shift_static_down
     - 1 uA max
     - 0.000231 uA
     - ff_1v35_hot
   * - core_band_high
     - 2.53 GHz min
     - 2.623 GHz
     - ss_1v35_hot

Three cases miss, and signoff/pending lists them. The low-mode prescaler drive at ss, 1.35 V,
85 C with iref 5 % low is 292.7 mVpp against 300; it was 304 mVpp before the detector was attached
to the tank and the tail and the buffer were drawn (DR24). The regulated targets lie further apart
over the crossings than over the corners (doc/failures.rst, Targets at the crossings): the low
target reaches 247.9 mV at ss, 1.35 V, 85 C against 245 mV (from the log of a run that gave no
figure, because its high threshold lay beyond the ramp), and the high target 334.5 mV at ss,
1.65 V, 85 C and 335.5 mV at ff with wcs passives against 334 mV, where det_settle is 10.9 ns
against 10 ns. At four crossings a threshold lies outside the detector bench's ramps and the run
gave no figure. The regulated wake and switch rows were met wherever they ran.

The stress bench also ran once with 10 mismatch samples at the fast-cold crossing with iref 5 %
high (``signoff sim signoff/vco.toml stress --corner fast --at temp=-20 --at iref_scale=1.05
--samples 10 -j 3 --out build/mismatch_fast_cold``, 2026-12-24, extracted core, DAC unit of 6 npn,
before the tail and the buffer were drawn). The worst sample (sample 9) gave a peak forward V_BC of
0.483 V against 0.5 V, and the samples spread from 0.459 to 0.483 V (sigma 7 mV).

.. include:: crossings_results.rst
