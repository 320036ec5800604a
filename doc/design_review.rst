Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who had only the
requirements and the plan. They worked concrete cases by hand and with small numeric models, and ran
no circuit simulation. A second reading of the plan added cases SR1 and SR2, and a review of the
first cut, with single benches run on the schematic, added DR10 to DR15. The reviews of the plan's
regulated mode and of the model added DR16 to DR24, and a review of the controller's first cut
added DR25 to DR28. The table keeps each finding, the fix taken into the design, and the bench or
test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 26 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Peak forward V_BC at code 7, band 0, vtune 1.1 V, fast corner reached 0.50 to 0.57 V once the
       describing function (eta 0.99), the open-bank R_p and the bootstrapped tap (V_BC = 0.93 A) were
       counted.
     - serious
     - eta from the tanh describing function, V_BC = 0.93 A, R_p budgeted per band, 2.0 nH tank,
       design target 0.46 V.
     - stress bench at code 7, vtune 1.1 V, bands 0 and 7, every corner (rows vbc_peak, vce_peak);
       the same bench with 10 mismatch samples (row vbc_mismatch). The tank R_p at bands 0 and 7 is
       printed by the startup bench. The rows run on the extracted core.
   * - DR2
     - With one current per code, V_BC at band 0 and a loop gain of 1.7 in low mode at band 7 (hot)
       cannot both hold, because R_p changes by 1.4 across the bands.
     - serious
     - The DAC current tracks the band code, x (1 + band/16), so I R_p stays within about 10%. Low-mode
       target k of 1.5 or more.
     - startup bench at bands 7 and 0, vtune 0.2 V, every corner; stress bench at bands 0 and 7.
       The slow-and-hot crossing is a row (startup_slow_hot_iref_low).
   * - DR3
     - The thermal noise of the RID inductor's own loss passes to the collector of a common-base tail
       at 2f0, so low-mode suppression fell to 5.6 to 8.3 dB with a 0.99 nH inductor.
     - serious
     - ind_rid of 2.8 nH, so that Re(Z_E) is about 400 Ohm, with a pad of about 0.35 pF. After the
       fair reference of DR10 the inductor became 5.0 nH (Re(Z_E) about 840 Ohm) with a 0.12 pF pad.
     - tail_noise bench at 4.70, 4.88 and 5.06 GHz, bands 0 and 7, every corner, with each element's
       noise contribution in its log (rows tail_noise_high, tail_noise_low).
   * - DR4
     - The 5 pF base decoupling cap sits in series with the pad inside the emitter loop, which moved
       the resonance to 5.4 to 5.7 GHz, outside 4.70 to 5.06 GHz.
     - serious
     - The pad is tuned with the decoupling cap in the loop. The decoupling cap stays near 5 pF so that
       the replica current charges it within about 40 ns at wake-up.
     - tail_noise bench at the three 2f0 points with cap wcs and bcs (slow and fast corners); startup
       bench.
   * - DR5
     - Swing comparison at code 0, slow corner: k near 1 makes the model's swing error exceed 20% for a
       2% error in k.
     - serious
     - Comparison at band 4, vtune 0.65 V; tanh describing function with r_e, r_b, the device's own
       g_m and the measured tap ratio (Cpi included); a decaying code agrees only where the model's k
       is below 1; 50 ns runs from a kick near the predicted swing, and a run whose envelope moves by
       more than 1 % over its last 20 ns fails. The always-on unit of DR11 had put code 0 at k 1.005
       at the slow corner; it was cut from 7 to 6 npn, which puts code 0 at k 0.90 at slow and code 1
       at 1.16 at fast.
     - model bench at every corner (row model_swing); tests/test_model.py for the error measure (zero
       against zero, zero against 10 mV in both orders, unequal swings in both orders), the envelope
       (settled, still moving, decayed, decayed into the simulator's floor) and garbled or missing
       simulation output.
   * - DR6
     - Band overlap at the slow corner, bands 6 and 7, was 1.9 to 2.3 MHz against 1 MHz with a varicap
       ratio of 1.31, and a fixed capacitance below 0.12 pF pushed band 7 above 2.35 GHz at the fast
       corner.
     - serious
     - Varactor span at least 1.45 times the bank step at the worst pair, fixed capacitance held
       between 0.12 and 0.20 pF with a trim cap.
     - band bench, which prints the overlap of every adjacent pair in each mode at every corner (row
       band_overlap) and the band edges (rows band_low, band_high), on the extracted core.
   * - DR7
     - Start-up read at the first crossing of 10% of the final swing reads early.
     - moderate
     - t_settle is the last entry of the envelope into +-10% of the final swing (mean envelope of the
       last 20 ns).
     - benches/startup_post.py and its tests in tests/test_measure.py, which include a synthetic
       envelope with a known settling time that fails if the 10% and 90% points are swapped.
   * - DR8
     - The phase-noise budget under-counted the base-resistance term (c about 0.3) and the FM term at
       vtune 0.2 V.
     - moderate
     - c from the kit's r_B at each corner (r_BX with its temperature law plus the operating point's
       r_BI), FM term from the local tuning slope and the noise density that .noise finds at each
       varactor gate, gate-bias resistors of 4.97 kOhm, phase noise at band 0 and vtune 1.1 V, band 4
       and 0.65 V, band 7 and 0.2 V.
     - model bench at every corner (rows pn_high, pn_low, stretch pn_high_stretch), which prints every
       noise term at each tuning point; tests/test_model_kit.py, which checks the r_B that the model
       uses against the base-resistance contributions of .noise on a kit device at -20, 27 and 85 C;
       tests/test_model.py for each noise term against a known answer; the fault dac_unit_on_bit0,
       which pn_low caught while it was the fault's row, and which function_typ catches now, in a
       shorter run (low mode's drive falls to 155 mVpp at tt).
   * - DR9
     - The CI time budget left out the mismatch runs and the fault reruns, and a whole-VCO transient
       from en is too costly for the band bench.
     - moderate
     - Only the startup bench starts from en; the others start from the DC point with a current kick
       across the tank. Mismatch runs at one stress point. Each fault is aimed at a short run: the
       band-weight fault at tank_overlap (AC runs), the DAC fault at function_typ (tt alone).
     - The CI log prints the wall and CPU time of each signoff run.
   * - SR1
     - Band tracking puts the largest swing in band 7 (code 7 is 3.45 mA there against 2.4 mA in band
       0), so a stress bench that runs band 0 alone can pass while band 7 exceeds 0.5 V. Start-up in
       band 0 has 1.44 times less replica current to charge the tail's base decoupling cap.
     - serious
     - The stress bench (and its mismatch samples) and the startup bench run bands 0 and 7 and report
       the worst.
     - stress and startup benches.
   * - SR2
     - The band-edge figures taken over both modes together can hide a mode that misses an edge,
       because Cpi moves the carrier with current.
     - serious
     - f_low_ghz is the higher of the two modes' lowest carriers, f_high_ghz the lower of their highest
       carriers.
     - benches/band_post.py and its tests, with unequal modes in both orders.
   * - DR10
     - The tail-noise bench compared the RID tail with a smaller undegenerated tail (3 x Nx 4), whose
       larger base resistance made the reference noisier, so the suppression read 1.2 to 2.5 dB too
       good. Against the same tail_rid cell with its emitter at vss the fast corner gave 12.3 dB
       (high) and 8.1 dB (low).
     - serious
     - The reference is a second tail_rid with its emitter at vss, on its own bias_dac at the same
       codes and band, its iref trimmed until the two collector currents agree within 1 %. The
       suppression was won back by raising Re(Z_E): ind_rid of 5.0 nH at the same Q of 5, the pad cut
       to 0.12 pF, the ballast cut to 19.3 Ohm so that the DC drop of ballast and inductor stays at
       34.6 Ohm.
     - tail_noise at every corner (rows tail_noise_high, tail_noise_low) and at the crossings
       (doc/crossings.rst); the fault rid_shorted, which tail_noise_high catches.
   * - DR11
     - Peak forward V_BC at ff, 1.65 V, -20 C, code 7, band 7 reached 0.505 V, because band tracking
       overshoots where the bank switch has its least resistance.
     - serious
     - The DAC's code 7 over code 2 ratio is cut from 2.67 by an always-on unit beside binary bits of
       4, 8 and 16 npn. The unit was first 7 npn (ratio 2.33) and is now 6 npn (ratio 2.42, 2.69 mA at
       code 7 and 1.11 mA at code 2 in band 4 at tt), so that code 0 stays below oscillation (DR5).
       The bits stay binary.
     - row vbc_fast_cold_iref_high of signoff/vco.toml (stress bench at ff, 1.65 V, -20 C, iref +5 %).
   * - DR12
     - iref had no tolerance. At +20 % V_BC reached 0.571 V, and at ss, 1.35 V, 85 C the low-mode
       loop gain was about 1.3, with start-up of 179 ns at -10 %.
     - serious
     - iref is specified as 25 uA plus or minus 5 %. The code ratio of DR11 gives V_BC its room at
       +5 %, while code 2 keeps its current, so start-up at -5 % holds.
     - rows vbc_fast_cold_iref_high and startup_slow_hot_iref_low of signoff/vco.toml; the crossing
       runs at +5 % (stress) and -5 % (startup, osc).
   * - DR13
     - The band bench timed zero crossings without checking the swing, so a ring-down of 0.18 mVpp
       read as a 2.652 GHz carrier.
     - moderate
     - Every band point prints its differential peak-to-peak swing from 4 to 8.5 ns, and
       benches/band_post.py fails the run when any point swings below 0.1 Vpp.
     - band bench at every corner; tests of the post script with a decaying point in either mode,
       a point at the floor, and a dead point that stops the post script.
   * - DR14
     - The band top edge at the slow corner falls below 2.53 GHz once about 205 fF per tank side is
       added, and the drawn core adds wiring and plate capacitance.
     - moderate
     - A budget of 120 fF per tank side. The drawn core adds 85 fF on cp and 96 fF on cn. Most of
       the loss sits behind series caps (bank plates and varactor gates), so the switch straps were
       shortened, the bank's off-state MIM CP was cut from 14.55 to 13.0 um to give back the switch's
       drawn plate-to-plate capacitance, and the trim cap was cut from 11.9 to 10.2 um.
     - row core_band_high of signoff/vco_core.toml on the extracted core; band_high and band_low of
       signoff/vco.toml on the extracted core; layout/extract.py prints the added capacitance of
       each side.
   * - DR15
     - Nothing watched the tail's headroom: at the slow corner, code 7, band 7, its V_CE dipped to
       0.311 V.
     - moderate
     - The stress bench prints the least tail V_CE over the cycle. The lower code-7 current of DR11
       raised it.
     - row tail_vce of signoff/vco.toml at every corner; the stress bench at the crossings.

   * - DR16
     - The model counted tail noise near 2f0 only. White noise of the bias path at the 1 MHz offset
       moves the carrier through current pushing and costs about 1.5 dB in high mode.
     - serious
     - The model adds the pushing term K_I^2 S_I / (2 df^2), with S_I from a .noise of the bias path
       into the tail collector and K_I from a two-point current step, both at the corner of the
       point. More filtering at the tail base, with a fast charge at wake-up, won back most of the
       cost. The model bench at fast gave -117.00 dBc/Hz in high mode with the term (-118.05
       without it), 1.0 dB over the stretch row.
     - the model bench prints K_I, S_I and the term at every point (rows pn_high, pn_low,
       pn_high_stretch at every corner); tests/test_model.py checks the term by hand.
   * - DR17
     - The extraction kept the metal inside each varicap footprint, which the kit's varicap model
       already holds (198 fF in all).
     - moderate
     - layout/extract.py takes the capacitance of a lone varicap cell off the core, once a varicap.
     - tests/test_extract.py (known footprint, and a footprint larger than the core, which must fail);
       the band bench at fast gave a lowest carrier of 2.3177 GHz, and at fast with -20 C a highest
       carrier of 2.823 GHz with 42.7 MHz of least overlap (signoff sim, extracted core).
   * - DR18
     - The tank sides were unequal (85.1 against 96.3 fF). Most of the difference was cn's route
       to its right-hand varactor caps, which ran round the end of the cp bus on TopMetal2 over bare
       substrate; cn's coupling to the cp-side bank plates was the smaller part.
     - minor
     - cn now passes under the cp bus on TopMetal1 in a gap between two bank units, a cp track of
       the same shape fills the mirror-image gap, the bus extensions kept only for balance are gone,
       and a narrow bar replaces the wide TopMetal2 plate from each plate_p track to its MIM vias.
       `make layout` prints 93.44 fF added on cp and 93.78 fF on cn.
     - `make layout` (layout/extract.py prints both sides); signoff/vco_core.toml (core_band_high,
       DRC, LVS).
   * - DR19
     - The model's tail factor (4/9) is not the one that the adaptive-VCO reference's analysis gives
       near 2f0.
     - minor
     - model/equations.py derives F_tail from the pair's square-wave switching into the half-current
       load: (1 - d) (``|a_1|^2 + |a_3|^2``) / 4 R_p S_tail / 4kT, with ``|a_m| = 2 / (pi m)`` and the duty
       factor d of the reference's section III, in which both devices conduct and the tail noise
       does not reach the tank.
     - tests/test_model.py (the factor by hand, the square-wave weights, the duty factor by hand,
       with degeneration and its limit 1 / 2k); the model bench prints d at every point.
   * - DR20
     - Time to ready missed 300 ns with a search over all codes at the weakest crossing.
     - serious
     - Codes 0 and 1 are never tried, and hi selects a window of four codes searched in two trials
       (rtl/amp_ctrl.sv).
     - logic/amp_ctrl_tb.sv bounds the time to ready in clock cycles; reg_switch's wake window
       (row t_ready at every corner) and reg_wake (t_ready_slow_hot_iref_low at ss, 1.35 V, 85 C,
       iref -5 %).
   * - DR21
     - A ready that waits for the target stays low on a healthy but weak tank.
     - serious
     - ready rests on the alive floor; a weak tank holds the window's top code with ready high.
       Each target lies below the swing that its window's top code gives at the weakest case, at
       every corner.
     - logic/amp_ctrl_tb.sv cases of a weak and a dead tank; rows th_low_below_weakest and
       th_high_below_weakest (detector bench, every corner); th_error_low and th_error_high
       (det_match, 10 mismatch samples at tt), which are unmet and listed in signoff/pending.
   * - DR22
     - ready could stay high after a hi or band change, or at the next en with the clock stopped.
     - serious
     - en low resets the code to 7 and ready to 0 asynchronously; ready is gated at once by en, reg,
       hi and band.
     - logic/amp_ctrl_reset_tb.sv with the clock stopped; logic/amp_ctrl_tb.sv cases of en pulses
       without a clock and of changes during a search.
   * - DR23
     - No bench measured the wake's peak V_BC, and one long regulated bench would not fit CI.
     - moderate
     - Two regulated benches (reg_switch at the three corners: a wake in the low target, hi from 0
       to 1 and a band change in the high target; reg_wake at the weakest crossing) and two wake
       benches at the fast-cold crossing with iref +5 %: wake_fixed in fixed high mode on the
       fixed-mode view, and wake_stress in the regulated high target on the whole macro with the
       controller's RTL.
     - rows vbc_wake and vbc_wake_fixed; t_ready, wake_changes, t_reswitch, t_reswitch_band,
       switch_changes and band_switch_changes, every one at the three corners.
   * - DR24
     - The detector's load on the tank had no budget.
     - moderate
     - 45 kOhm or more and 15 fF or less differential. Emitter followers of Nx 1 on the tank keep it
       near 2 to 4 MOhm and 2.6 fF at every corner, with en high and low. The detector stays on the
       tank in the fixed mode, so every fixed-mode bench carries it.
     - rows det_load_r and det_load_c (detector bench, at 0.2 and 0.35 V and with en low, every
       corner); the fixed-mode rows run with the detector attached. doc/crossings.rst gives the
       low-mode prescaler drive at ss, 1.35 V, 85 C, iref -5 % with it: 292.7 mVpp against 300,
       unmet and listed in signoff/pending.
   * - DR25
     - Time to ready was one period over the budget at the weakest case: each trial takes two
       periods, and the settle step took two more, so en 21.9 ns after a rising edge with 150 ns of
       growth gave ready about 384 ns after en, and 10 ns of detector lag one period more.
     - serious
     - The final step raises ready one period after its code change (rtl/amp_ctrl.sv, FINAL_READ),
       about 353 ns in all at the weakest case.
     - logic/amp_ctrl_tb.sv sweeps en over one period in eight phases at the slow growth, with the
       swing model 20 ns behind each code change (the detector settles in 8.5 to 8.8 ns); every case
       ends within 352 ns. reg_wake at ss, 1.35 V, 85 C, iref -5 % (row
       t_ready_slow_hot_iref_low).
   * - DR26
     - One false pass at the first alive compare gave ready on a dead tank, because both trials
       failed and the settle step raised ready without a compare.
     - serious
     - The final step compares at the alive floor and raises ready only on a pass; otherwise the
       search returns to the check at code 7.
     - logic/amp_ctrl_tb.sv, a dead tank with one forced pass at the first alive compare, in both
       windows: ready stays low and the code returns to 7.
   * - DR27
     - The measurement took the last rise of ready, so a ready that rose, dropped while the code
       moved and rose again read as a clean wake.
     - serious
     - benches/reg_post.py counts code changes from the first rise of ready and prints
       ready_rises.
     - tests/test_regulated.py (a ready that rises, drops while the code moves and rises again
       reports one change and two rises); rows wake_ready_rises and switch_ready_rises.
   * - DR28
     - The bridges' delays were left to ngspice's defaults, so the stated clock-to-code was wrong,
       and a deck that starts with en high leaves the controller unknown.
     - moderate
     - The adc_bridge delays are 10 ps, the d_cosim delay 0.5 ns (the routed netlist's clock to
       code at typical) and the dac_bridge edges 100 ps. Every regulated deck holds en low for its
       first 2 to 5 ns, and the datasheet's pin table states that en is low while vdd_d comes up.
     - logic/amp_ctrl_reset_tb.sv; reg_wake and reg_switch print clock_to_code_ns, the pin's
       clock edge to the code at the controller's output buffer.
   * - DR29
     - iref sourced before vcc, or en rising with vcc, overcharges the iref filter, so start-up
       and V_BC miss.
     - moderate
     - The datasheet's en and iref rows give the power-up order.
     - No bench ramps vcc. Every bench starts from the DC point.

Status
------

In the signoff run recorded in the README, every bench named above ran at the tt, slow and fast
corners, with the core, the tail and the buffer extracted where the row asks for it, and its rows
were met, except th_error_low and th_error_high (DR21), which stand in signoff/pending with three
recorded attempts. DR5 and DR8 are closed by the model bench and its tests. doc/crossings.rst
records the crossing runs of ``make crossings``.

For DR9, the whole .ci/run on a fresh clone is held to 30 minutes on 8 cores and 180 CPU-minutes;
the README gives the times of the recorded run, and doc/failures.rst how the benches were cut to
fit them.

Two figures of the plan were changed in the design, and no limit depends on either. In core-only
AC runs of the schematic, the band bank's Q when on is 30 at tt (24 at the slow corner) instead of
40, because a switch large enough for a Q of 40 raised R_p in band 7 and put the peak V_BC there at
0.499 V. The tail's inductor is 5.0 nH with a 0.12 pF pad instead of 2.8 nH and about 0.35 pF
(DR10).
