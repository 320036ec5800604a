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
CROSSING_JOBS=5, on the extracted core and the schematics of the other blocks, with the always-on
DAC unit of 6 npn and the startup bench's 20 ps noise step), with the command of each run. Every row was met at every crossing. The thinnest margins were the prescaler drive in low
mode at ss, 1.35 V, 85 C with iref 5 % low, and the low-mode tail-noise suppression at the slow and
hot crossings. The least figure of each row over the crossings:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Least favourable figure
     - Where
   * - core_band_high
     - 2.53 GHz min
     - 2.587 GHz
     - ss_1v35_hot
   * - vce_peak
     - 1.45 V max
     - 0.977 V
     - ss_1v65_cold, iref +5 %
   * - vbc_peak
     - 0.5 V max
     - 0.466 V
     - ff_1v65_cold, iref +5 %
   * - tail_vce
     - 0.3 V min
     - 0.321 V
     - ss_1v35_cold, iref +5 %
   * - tail_noise_high
     - 12 dB min
     - 13.80 dB
     - ss_1v35_hot
   * - tail_noise_low
     - 8 dB min
     - 9.62 dB
     - ss_1v35_hot
   * - startup
     - 300 ns max
     - 167.6 ns
     - ss_1v35_hot, iref -5 %
   * - function
     - 300 mVpp min
     - 304.2 mVpp
     - ss_1v35_hot, iref -5 %

The low-mode drive into the prescaler input at ss, 1.35 V, 85 C with iref 5 % low is met by 4 mV
only, and the least tail V_CE at ss, 1.35 V, -20 C with iref 5 % high by 21 mV. At nominal iref
the three corners of CI give more (README), but these crossings have little room left.

The stress bench also ran once with 10 mismatch samples at the fast-cold crossing with iref 5 %
high (``signoff sim signoff/vco.toml stress --corner fast --at temp=-20 --at iref_scale=1.05
--samples 10 -j 3 --out build/mismatch_fast_cold``, 2026-12-24, extracted core, DAC unit of 6 npn).
The worst sample (sample 9) gave a peak forward V_BC of 0.483 V against 0.5 V, and the samples
spread from 0.459 to 0.483 V (sigma 7 mV). Without mismatch the same point gave 0.466 V. With the
earlier unit of 7 npn the same run gave 0.458 V at worst.

.. include:: crossings_results.rst
