Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who had only the
requirements and the plan. They worked concrete cases by hand and with small numeric models, and ran
no circuit simulation. A second reading of the plan added cases SR1 and SR2. The table keeps each
finding, the fix taken into the design, and the bench or test that covers it.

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
       printed by the startup bench. Open until the core is drawn and the rows run on the extracted
       core.
   * - DR2
     - With one current per code, V_BC at band 0 and a loop gain of 1.7 in low mode at band 7 (hot)
       cannot both hold, because R_p changes by 1.4 across the bands.
     - serious
     - The DAC current tracks the band code, x (1 + band/16), so I R_p stays within about 10%. Low-mode
       target k of 1.5 or more.
     - startup bench at bands 7 and 0, vtune 0.2 V, every corner; stress bench at bands 0 and 7.
       The slow-and-hot crossing run is not built yet (listed in signoff/pending).
   * - DR3
     - The thermal noise of the RID inductor's own loss passes to the collector of a common-base tail
       at 2f0, so low-mode suppression fell to 5.6 to 8.3 dB with a 0.99 nH inductor.
     - serious
     - ind_rid of 2.8 nH, so that Re(Z_E) is about 400 Ohm, with a pad of about 0.35 pF.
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
     - Comparison at band 4, vtune 0.65 V; tanh describing function with r_e, r_b and Cpi; a decaying
       code agrees only where the model's k is below 1; 200 ns runs from a kick, and an unsettled run
       fails.
     - Not built yet: comes with the model (row model_swing, listed in signoff/pending).
   * - DR6
     - Band overlap at the slow corner, bands 6 and 7, was 1.9 to 2.3 MHz against 1 MHz with a varicap
       ratio of 1.31, and a fixed capacitance below 0.12 pF pushed band 7 above 2.35 GHz at the fast
       corner.
     - serious
     - Varactor span at least 1.45 times the bank step at the worst pair, fixed capacitance held
       between 0.12 and 0.20 pF with a trim cap.
     - band bench, which prints the overlap of every adjacent pair in each mode at every corner (row
       band_overlap) and the band edges (rows band_low, band_high). Open until the rows run on the
       extracted core.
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
     - c from the kit's r_B at each corner, FM term from the local C-V slope, gate-bias resistors of
       5 kOhm or less, phase noise at three tuning points.
     - Not built yet: comes with the model (rows pn_high, pn_low, listed in signoff/pending).
   * - DR9
     - The CI time budget left out the mismatch runs and the fault reruns, and a whole-VCO transient
       from en is too costly for the band bench.
     - moderate
     - Only the startup bench starts from en; the others start from the DC point with a current kick
       across the tank. Mismatch runs at one stress point.
     - The CI log prints the wall and CPU time of the signoff run.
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

Status
------

In the signoff run recorded in the README, every bench named above for DR1 to DR4, DR6, DR7, SR1
and SR2 ran at the tt, slow and fast corners, and its rows were met on the schematic. The following
stay open, and each is listed in signoff/pending:

- DR1 and DR6: the rows vbc_peak, vce_peak, band_low, band_high and band_overlap are specified on the
  extracted core, and the core is not drawn yet.
- DR2: the crossing runs (slow and hot among them) have not been run.
- DR5 and DR8: the model, and with it the rows model_swing, pn_high and pn_low, is not built yet.
- DR9: the whole signoff run of .ci/run on a fresh clone took 700 to 840 s of wall time and 69 to
  83 minutes of CPU on 8 cores, without the model and its faults.

Two figures of the plan were changed in the design, and no limit depends on either. In core-only AC runs of
the schematic, the band bank's Q when on is 30 at tt (24 at the slow corner) instead of 40, because a switch large enough for a Q
of 40 raised R_p in band 7 and put the peak V_BC there at 0.499 V. The fixed tank capacitance in those runs is
about 0.27 pF instead of 0.12 to 0.20 pF, which keeps the fast corner's lowest carrier below
2.35 GHz with margin.
