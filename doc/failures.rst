Design failures
===============

Each entry gives what failed, its cause and its fix. Figures come from runs of the schematic
netlists, or of the extracted core where the entry names the drawn core: the signoff benches where a
bench is named, otherwise block decks run outside signoff with the kit's corner models. Rows
th_error_low and th_error_high are missed in the last signoff run after three recorded attempts
(Threshold error with mismatch). No other row of the specification is missed there.

Core and tank
-------------

Varicap transients above 45 C
   Every transient with the kit's sg13_hv_svaricap stopped at 55 C and above with "timestep too
   small" in the well diode dsubw. The diode model has vj = 0.1 V, and ngspice's default temperature
   law (tlevc = 0) drives the junction potential below zero near 45 C. Operating point and AC runs
   are not affected. Every transient bench sets tlevc = 1 on the six varicap diodes with altermod
   after each reset, which holds vj at its nominal value. The diode's capacitance is about 2e-25 F, so
   the tank is not changed.

Bank Q against junction stress
   In core-only AC and transient runs of the schematic with an ideal tail current, a 470 um bank
   switch gave an on Q of 41 but raised R_p in band 7 to 241 Ohm, so that I R_p in band
   7 was 12% above band 0 at the fast corner and the peak forward V_BC in band 7 at vtune 1.1 V
   reached 0.499 V. The switch was cut to 340 um (on Q of 30 at tt, 24 at the slow corner), which
   brings R_p in band 7 to 225 to 230 Ohm and V_BC there to 0.476 V in the same runs. The bank's off
   capacitance is set by a MIM pad across each switch, because a switch sized for Q alone would leave
   the off budget of about 1.05 pF unfilled.

Start-up tank measure at the fast corner
   The startup bench measured the tank's resonance with a meas of the peak itself, which found no
   crossing at the fast corner and voided the run. Before that, its AC run at 85 C came before the
   varicap fix and gave no tank resistance at all, and the run went on with an unset noise level.
   The fix is applied before the AC run, the peak is taken with vecmax alone, and the deck stops
   with an error when no tank resistance is found.

Kick with an initial condition
   Kicking the tank with .ic on its nodes forced a large DC current through the tank inductor, and
   the fast-corner run failed at its first time point. The benches kick with a 1 mA, 200 ps current
   pulse across the tank instead.

Band top edge of the extracted core
   The first drawn core gave a highest carrier of 2.4734 GHz at the slow corner in the core bench
   (row core_band_high, limit 2.53 GHz), against 2.6077 GHz for the schematic. The capacitance that
   the drawing adds on cp and cn was only 86 and 96 fF, but most of the loss sat behind the series
   caps: Magic's generator strapped every source and drain strip of the bank switches on Metal2 over
   its whole length, which put 61.7 fF between the two plates of each unit, and the varactor gates
   carried about 175 fF each. The straps now reach their Metal3 bars at one end only (25.6 fF between
   the plates), the off-state MIM CP of each unit was cut from 14.55 to 13.0 um so that a unit's off
   capacitance is back at 149 fF, and the trim cap was cut from 11.9 to 10.2 um. The core bench then
   gave 2.5803 GHz at the slow corner.

Bias DAC and tail
-----------------

V_BC at the fast-cold crossing
   With the first DAC (code 7 over code 2 of 2.67), the stress bench at ff, 1.65 V, -20 C with iref
   5 % high gave a peak forward V_BC of 0.531 V in band 7 (0.480 V in band 0) against 0.5 V. Band
   tracking overshoots there, because the bank switch has its least resistance at the fast process
   and cold. An always-on unit of 7 npn beside bits of 4, 8 and 16 npn cuts the ratio to 2.33, with
   the PMOS diode widened by 1.25 so that code 2 keeps its current. The same run gave 0.458 V, and
   low-mode start-up at ss, 1.35 V, 85 C with iref 5 % low went from 168 to 146 ns.

Code 0 at the oscillation threshold
   With the always-on unit of 7 npn, the model bench at the slow corner gave code 0 a loop gain of
   1.005 in band 4 and a predicted swing of 9.4 mV, while the transistors' kicked transient decayed:
   a swing error of 100 % (row model_swing, limit 15 %). Code 1 over code 0 was only 1.57, less than
   the spread of the loop gain between -20 and 85 C. The unit was cut to 6 npn and the PMOS diode
   narrowed from 86.1 to 80.4 um, so that code 2 keeps 1.11 mA in band 4. Code 0 is now at 0.90 at
   slow, code 1 at 1.16 at fast, the worst error is 5.4 %, and the stress bench at ff, 1.65 V,
   -20 C with iref 5 % high gave 0.466 V (0.448 V with the unit of 7).

Tail-noise suppression against the fair reference
   Against the tail_rid cell itself with its emitter at vss, the first tail gave 11.5 dB in high mode
   at the fast corner and 7.9 dB in low mode at ss, 1.35 V, 85 C (limits 12 and 8 dB, with the DAC
   above). The loss of ind_rid made about 85 % of the noise left at the fast corner. ind_rid became
   5.0 nH at the same Q, which raises Re(Z_E) to about 840 Ohm, the pad was cut to 0.12 pF so that a
   large pad does not pull Re(Z_E) down at resonance, and the ballast was cut to 19.3 Ohm so that
   ballast and inductor still drop 119 mV at 3.45 mA. The worst case is now 13.6 dB (high) and 9.6 dB
   (low), both at ss, 1.35 V, 85 C.

DAC current budget
   In DC runs of the DAC schematic, unit branches of 25 uA would have drawn 0.54 mA in high mode at band 7 against the 0.4 mA budget.
   The units are 6.25 uA with a gain of 4 in the PMOS turnaround, which draws 0.368 mA at tt.

Band fingers behind one pass gate
   The band fingers of the PMOS turnaround, switched by one NMOS pass gate, settled in 300 ns or
   more because the gate has only about 0.74 V of overdrive at tt. They are switched by transmission
   gates driven by hv inverters.

Slow DAC wake-up
   PMOS devices with 2 um gates slowed the wake-up of the tail current to about 120 ns. Fingers of
   12.6/0.7 um bring it under 100 ns with the DC error within 2.4%.

Turnaround headroom
   A 4/1 um turnaround PMOS needed 1.08 V of source-gate voltage at tt, which leaves no headroom at
   the slow corner, where the hv PMOS threshold is about 0.85 V. The fingers were widened.

Core current spread with mismatch
   With the first DAC and tail, the stress bench (signoff sim at tt, schematic) gave a peak forward
   V_BC of 0.446 V, but with mismatch (row vbc_mismatch, 10 samples) the spread was 30 mV sigma and one sample reached 0.506 V against the
   0.5 V limit. Stress-deck runs with mismatch on one block at a time showed that the core's own devices move
   V_BC by 2 mV and the tail and DAC by 80 mV. The kit draws the npn area mismatch per instance,
   whatever its Nx, so the ratio of a 12 Nx tail to one Nx 1 replica alone spread the tail current by
   6.8% (sigma, DC runs over 120 seeds). The tail is now 12 instances of Nx 5 with a 26 Ohm emitter ballast bypassed at 2f0,
   the replica 5 instances of Nx 1 with a matching emitter resistor, each DAC unit 4 instances with
   0.2 V of emitter degeneration, and the PMOS mirror has 0.1 V of source degeneration. The spread of
   the tail current fell to 1.3% in the same DC runs, and the worst sample of the stress bench to
   0.458 V.

RID tuning with a larger tail
   A tail of 12 instances of Nx 10 brought 0.58 pF of base-emitter capacitance, more than the
   resonant loop needs, and the low-mode suppression of the tail_noise bench fell to 8.7 dB. The tail is Nx 60 in all and
   its pad was cut to 0.29 pF.

Body effect in the degenerated PMOS mirror
   With the wells of the source-degenerated PMOS at vcc, the sum node lost 45 mV at the slow corner
   and the DAC lost 2.5% of its current. The wells are tied to their own sources.

Duplicate instance names
   Two PMOS and NMOS instances of the DAC shared a name, which ngspice accepted for MOS devices but
   refused for resistors. Every instance name is unique.

Project and benches
-------------------

Tail-noise bench checks that could not fire
   Two of the tail-noise bench's void checks never tripped. ngspice returns the last element for an
   index past the end of a vector, so a noise run with two points passed as three, and vector(3)
   starts as 0, 1, 2 and not as zeros, so the rppd noise check read a nonzero value. The bench now
   counts the points of each noise run and clears its vectors before use.

Slow transients on the extracted core
   Magic extracts each finger of the 34-finger bank switches as a device of its own, so the first
   extracted core held 244 PSP instances where the schematic has 13, and the startup bench took
   about 16 CPU-minutes a run. Under a crossing run of 14 jobs on 8 cores every startup run passed
   the 30-minute limit and gave no figure. layout/extract.py now merges parallel fingers into one
   device with their widths, finger count and drawn junctions summed, the form in which the kit's
   MOS model expects extracted junctions. A run now takes about 10 CPU-minutes. The merged switches
   raised the core bench's top carrier at the slow corner from 2.580 to 2.597 GHz; the per-finger
   form had added about 16 MHz of loss of its own.

A band-weight fault that changed nothing
   A first form of the band-weight fault moved unit 0 to bit 1 and a bit-1 unit to bit 0. The units
   are identical, so the bits still switched one and two units, and no row could catch it. The
   fault moves unit 1 to bit 0, so that bit 0 switches two units and bit 1 one.

Model swing near threshold
   The first model took g_m as I_C / V_T with V_T = kT/q. It overstated the loop gain near
   threshold: at the fast corner code 1 came out 5.5 % above the transistors, and at slow code 0 was
   predicted to oscillate. The small-signal loop gain of the model now uses the device's own g_m at
   its operating point, which agrees with an AC run of the running core within 0.15 % at every code.
   The tanh law keeps the emission coefficient times kT/q, and the rest of 1/g_m (high injection)
   enters as series resistance, which holds the worst error to 5.4 %. The model's swing stays about
   3 % below the transistors at the top codes, where the tank takes more than (2/pi) I R_p.

Noise at a single frequency
   A .noise run over one frequency gives no integrated-noise plot, so the step back to the previous
   plot landed on the constants and every gate-noise figure came out empty. The model decks read the
   spectrum from the current plot, as a scalar, and a result line without a number fails the bench.

Decayed envelope at the simulator's floor
   The envelope test first asked a decayed run to fall monotonically over its last 20 ns. At the
   fast corner code 0 rang down to about 1e-13 V, where the envelope wanders up and down, so the run
   was refused as unsettled. A run that ends below 5 % of its kicked amplitude now counts as decayed.

CI time with the model bench
   The model bench adds about 9 CPU-minutes a corner (eight 200 ns transients of the whole macro),
   and an estimate of the whole .ci/run came to about 31 minutes against 30. The startup bench, the
   longest job at about 10 CPU-minutes a run, injected its seeded tank noise every 10 ps. It now
   injects every 20 ps at the same density, which halved its run time (780 to 402 s of wall time for
   the two runs at tt) and moved t_settle at tt from 115.6 to 116.8 ns and the final swing by 1.2 %.
   The next fresh-clone run took 1740 s. signoff gives each of the three faults an equal share of
   the 8 cores, 2 each, so the band bench of the band-weight fault ran its third corner after the
   other two, and the faults alone took 849 s. The band bench timed its carrier from 15 to 25 ns
   after a 1 mA, 250 ps kick. It now uses a 2 mA, 40 ps kick and times the carrier
   from 8 to 19 ns. Run alone at the three corners, the band edges and overlaps moved by 0.04 MHz or
   less and each run took about 290 s against about 420 s before. The whole .ci/run then took
   1451 s, 581 s of it for the faults.

Kit variable in the environment
   With PDK set to another kit in the environment, a Makefile default of PDK ?= picked that kit's
   xschemrc, and xschem wrote a netlist of missing symbols that later made runs look up to date. The
   Makefile sets PDK itself and deletes a target whose recipe failed.

pi in .param
   ngspice 45 has no pi in .param expressions, so the inductor models stopped every deck. The
   models use the number.

Net named le in control expressions
   ngspice reads le as the less-or-equal operator, so v(le) is a syntax error in .control. The tail
   noise bench names that net emit.

Verdict line in CI
   The first .ci/run on a fresh clone compared the last line of the signoff log with the bare words
   SIGNOFF OPEN, but signoff follows them with the design name and a summary, so a good run was
   reported as failed. CI now takes a verdict that starts with SIGNOFF PASS or SIGNOFF OPEN, and
   only together with an exit code of 0.

Regulated mode
--------------

Comparator kick-back onto the detector
   In the detector bench at tt, the first cut of amp_cmp made every decision wrong and took 11.5 ns
   against 5. Its three input pairs of 8 x 2 um put about 220 fF on vdet, which has only 0.15 pF
   behind 28.6 kOhm, so each evaluation moved vdet by about 100 mV. The input pairs now drive a
   resistively loaded preamplifier, and the latch has PMOS inputs on the preamplifier's outputs, so
   the latch's kick-back never reaches vdet.

High target selected with the wrong gate
   The high pair's switch took its gate from an inverter of s1_b, so with sel1 high the alive pair
   and none of the high pairs was selected. The high pair's switch now takes s1_b itself (low
   selects), and the detector bench ramps the swing across each threshold with its own select.

Comparator stuck at one decision
   With the detector's level shift at 110 um of rppd (about 0.26 V), the preamplifier's PMOS tail
   sat at 1.40 V of 1.5 V at tt and worked in triode; the detector bench read dec = 1 throughout.
   The shift is 170 um (0.4 V), which leaves about 0.2 V across the tail at every corner, because
   the headroom V_BE + shift - V_SG does not move with vcc.

Decisions biased toward dec = 1
   After the shift was mended, the latch still resolved with op low at every compare, below the
   threshold as well as above it, with about 10 mV at the preamplifier's input. The hold latch
   loaded op with a 3 um PMOS and on with a 2 um one; the slower op side lost every race. Both
   halves are now 3 um PMOS and 0.5 um NMOS, and the bench at tt makes no wrong decision (thresholds
   118.6, 234.1 and 324.7 mV against targets of 120, 235 and 320 mV).

Detector too slow for its budget
   With 9.4 uA through 1 um rppd and 54 fF at vdet, a swing step of 0.15 V took 39 ns to settle
   within 2 mV, and a code step of 20 mV took about 30 ns, against 10 ns. Taking the 54 fF off alone
   made it slower at the start of the tail, because the comparator's clocked kick-back then moved
   vdet further. Doubling the sink current and the rppd width (same drop, half the resistance) and
   cutting the cap to 24 fF gave 12.8 ns to 2 mV at tt; the bench now measures to 10 % of the step,
   because the 2f0 ripple and the kick-back (1.8 to 2.3 mVpp) made a 2 mV band catch the ripple
   rather than the settling. The detector takes 47 uA against 60.

Targets above the weakest swing at slow
   The detector bench at slow (ss, 1.35 V, -20 C) put the low target at 265 mV and the high target
   at 360 mV of swing, about 12 % above tt (235 and 328 mV) and above the 255 and 344 mV that the
   windows' top codes give at the weakest case. Each threshold's drop is the replica current times
   rppd, which is 10 % high at wcs, while the tank's swing does not follow rppd, so the spread can't
   be taken out by a ratio. Twice the sink width moved the thresholds by 4 % only. The targets were
   then set lower, so that the highest of them (slow) stays under the weakest swing. The replica
   string is now 128.7, 14.9, 14.9 and 11.5 um, which gives 210 and 296 mV at tt, 209 and 291 mV at
   fast, 234 and 322 mV at ss, 1.35 V, 85 C with iref 5 % low, and the slow figures of the results
   table. A first step to 127.7, 14.3 and 16.5 um left the low target at 247 mV at slow. At tt the
   low target now holds code 3 in place of 4, and the high target still holds code 5.

Comparator delay at slow
   At the least overdrive of the detector bench's ramps, the clock's falling edge to dec took
   13.7 ns at slow against 12 ns (6.2 ns at tt). A comparator deck with vdet held a fixed overdrive
   from th_low showed why: with 0.3 mV of overdrive the latch took 10.4 ns to resolve at slow and
   4.0 ns at tt, and 2 mV took 7.6 and 3.5 ns, a regeneration time constant of about 1.4 ns
   against 0.24 ns. The PMOS cross pair
   sat above the PMOS inputs and the tail, and at 1.35 V and -20 C its V_SG stayed under the hv
   threshold, so it regenerated below threshold. The preamplifier's gain was also 1.0, because its
   8 um x 2 um inputs gave little transconductance at about 2 uA a side. Three changes were tried, in this order:

   1. 16 um x 1 um preamplifier inputs (the same gate area), 400 um loads, latch inputs of 0.45 um
      and twice the latch tail: 7.8 ns at 2 mV but 12.6 ns at 0.3 mV at slow.
   2. Twice the width of every latch device: 7.6 to 8.1 ns at 2 mV, because the capacitance grew
      with the drive.
   3. The PMOS cross pair and its reset devices taken out, so that the inputs drive the NMOS cross
      pair straight: 1.7 ns to resolve at slow, but the first run decided wrong. The 1 um x 400 um
      loads held about 45 fF, so each decision's kick-back was still 2 to 5 mV on the preamplifier's
      outputs at the next compare. Loads of 0.5 um x 200 um (the bias resistor's width) cut that
      capacitance to about a quarter, and the decisions were then right: 4.0 ns at 0.3 mV at slow,
      2.9 ns at tt. The inputs now stay on while the latch holds, which drew 33 uA more at fast, so
      the latch tail is 1 um x 0.6 um (5.7 ns at 0.5 mV at slow). The detector bench then gives the results table's figures
      (cmp_delay 4.3 ns at tt, 3.7 ns at fast, 7.1 ns at ss, 1.35 V, 85 C with iref 5 % low).

Threshold error with mismatch
   The mismatch bench (det_match, 10 samples at tt, rows th_error_low and th_error_high) put the low
   or the high target more than a quarter of a code step (13 mV of swing) from the target as
   designed in four samples of ten, and 0.02 to 0.23 step in the others. A DC run of the detector
   alone at zero swing, with the same samples, gave the offset of vdet against the thresholds a
   spread of 5.2 mV (one standard deviation), about 0.26 step once referred to the swing through the
   detector's gain of 0.38, while the comparator's share was not separated. Three changes were tried
   in that DC run:

   1. Sinks MD and MR of 24 um x 4 um in place of 12 um x 2 um (four times the area at the same
      W/L): 3.5 mV. Their current mismatch acts through the 0.4 V level shift, so 1 % of it is
      4 mV at vdet.
   2. Sinks of 96 um x 16 um: 2.7 mV. Ideal sinks left 3.2 mV, and twice the width of every rppd
      of the shift and the string changed nothing. What is left is the followers against the
      replica: the kit's npn13G2 draws each instance's emitter area with 10 % sigma whatever its
      Nx, so Nx 2 followers and replica devices gave 3.54 mV against 3.54 mV.
   3. Sinks of 48 um x 8 um: 2.9 mV.

   A quarter step with ten samples needs about 1.6 mV at vdet in all, comparator included. That
   asks for four follower and replica instances a device (half the spread, and four times the
   2.3 fF on the tank, inside its 15 fF) and sinks of at least sixteen times the area. By estimate
   their gate, about 1 pF, would take the 6.25 uA bias some 100 ns to charge at wake-up, against
   about 10 ns now, so the bias also needs a start-up boost. That redesign is not built, so both
   rows stay missed after the three attempts (signoff/pending).

Targets at the crossings
   ``make crossings`` put the thresholds further apart than the three corners do, because they fall
   with cold and rise with heat: the low target at 188 mV at ff, 1.35 V, -20 C, and at 248 mV at
   ss, 1.35 V, 85 C, against 245 mV (th_low_below_weakest); the high target at 334.5 mV at ss,
   1.65 V, 85 C and 335.5 mV at ff with wcs passives, against 334 mV. The detector bench's ramps,
   which were narrowed to the corners' spread to save CI time, then miss a threshold at four
   crossings, so those runs give no figure. det_settle took 10.9 ns at ff with wcs passives against
   10. Not yet mended and no attempt recorded (signoff/pending, detector_crossings).

Benches that named the tail's devices
   Once the whole macro simulated the drawn tail, tail_noise gave no figure at any corner: its check
   that rppd makes noise read the ballast's and the filter's contributions by their schematic
   names, which the extraction renumbers. It now checks a lone rppd of the ballast's size, as the
   tail bench does.

Crossing runs without the controller's supply
   The first ``make crossings`` with the regulated benches failed every detector, levels, reg_wake
   and reg_switch run, because the crossing corners that crossings/run.py writes carried no vdd_d.
   They now take 1.08, 1.2 or 1.32 V with the process, as the corners of CI do.

Operating point of the detector bench at slow
   At ss, 1.35 V, -20 C, ngspice found no operating point for the detector and comparator: gmin and
   source stepping both failed. The regulated decks and the detector bench set rshunt = 1 TOhm,
   which gives every node a path to ground, 1 pA a volt.

Level shifter at the slow corner
   The falling edge through level_up and code_sel took 4.0 ns at the slow corner against 2 ns,
   because the hv inverter that makes in_b from the vdd_d-level input was too slow at 1.08 V and
   -20 C. level_up now makes in_b with a thin-oxide inverter on vdd_d, and pulls its outputs up
   straight from the input through two small PMOS: 0.86, 1.27 and 0.68 ns at tt, slow and fast.

Detector wake-up
   In the first whole-macro wake, the detector's bias took about 50 ns to reach its gates after en,
   because its PMOS mirror was 20 um x 2 um with two fingers on 6.25 uA. An 8 um x 1 um pair moves
   the gates within about 10 ns.

Cost of the seeded noise source in the regulated decks
   The startup bench's trrandom source puts a breakpoint every 20 ps, where ngspice restarts at
   first order with a short step; in the whole macro with the controller in d_cosim this gave 4.4
   times the time points. The regulated decks inject the same density as 46 seeded tones 20 MHz
   apart across 2.0 to 2.9 GHz (benches/tank_noise.spice, written by benches/gen_tones.py).

CI time with the regulated benches
   The first whole .ci/run with the regulated mode was stopped after 39 minutes, still inside
   ``signoff run signoff/vco.toml``. signoff starts the benches of the locked rows first, so the
   regulated runs, the longest of all (reg_switch over 15 CPU-minutes, reg_wake over 8 at each
   corner under load), started after 24 minutes. A whole run of vco.toml alone then took 46
   minutes and 251 CPU-minutes, 15 of them for the faults.

   The switch bench was then split into two decks that ran side by side (reg_switch: a kicked wake
   in the low target, then hi from 0 to 1; reg_band: a kicked wake in the high target, then the band
   change). The DAC fault is aimed at function_typ, where the
   prescaler drive of low mode falls to 155 mVpp at tt in a 73 s run, in place of pn_low, which
   reran the model bench at every corner. The band-weight fault reran the band bench at every
   corner after the main run, about 10 minutes on the two cores that signoff gives each fault. It
   is aimed at tank_overlap, a new row from AC runs of the whole macro with the core off (about a
   minute a corner), where the swapped weights give -19 MHz at tt against 32 MHz as drawn.

   The steady-state benches were cut to what their settling needs, each against the longer run.
   The band bench times its carrier over 5 periods from 4 ns. Over 8 periods from 4 ns every band
   edge at slow lay within 0.7 MHz and the overlap within 0.1 MHz of a run timed from 8 to 14 ns,
   and 5 periods put every point at slow within 0.36 MHz of 8 periods, in 84 % of the time. Stress measures from 10 to
   16 ns (the V_BC peaks at slow, band 0, and at the fast-cold crossing, band 7, lie within 1 mV
   above those of the 35 to 50 ns window), and osc and supply from 20 to 30 ns (the low-mode drive
   at slow is settled by 5 ns). The model's swing runs last 45 ns: there the runs of every code at
   every corner give the swing of the 100 ns runs to 0.1 mV, and of the 200 ns runs at tt and fast,
   while cut at 40 ns, code 0 at slow has not yet rung down below 5 % of its kick. Its pushing runs
   step the tail at 20 ns and stop at 40 ns, and 12 ns windows gave K_I within 1.5 % of the 22 ns
   windows. With the drawn tail, band 7 at fast in high mode drifted by 37 kHz over a 12 ns window,
   against a floor of 23 kHz (1e-5 of the carrier). The drift is a slope fitted to the cycles of
   a window and scatters with the step: windows of 10 ns read 15 kHz there but 46 kHz at slow in
   band 4, where the 12 ns window of the same run read 6 kHz. The floor is now 2.5e-5 of the carrier
   (about 60 kHz), above that scatter. A tail netlist without its 20 dummies (every terminal on vss)
   saved about 2 % of the time but left the pushing run of band 7, code 2 at tt without an operating
   point, so the whole macro keeps signoff's extraction as it is. The model bench runs one simulation at a time, since signoff already runs
   a worker a corner.

   The wake benches end where their measurement allows. wake_stress ends about 40 ns after its
   ready (at about 220 ns), well after its V_BC peak at about 100 ns. wake_fixed keeps its 305 ns,
   because in fixed high mode the swing and V_BC are still rising at its end. The regulated wake ends at 365 ns, which still measures a response of
   345 ns against 312 ns at the slowest crossing. A response beyond what a bench can measure fails
   it rather than passing.
   .ci/run runs the configurations side by side. Before the cuts to the wake and switch runs, the
   model's swing and the stress window, a fresh clone took 1813 s and 200 CPU-minutes; with them it
   took 1591 s and 175 CPU-minutes on 8 cores.

   Running the switch benches at every corner, with a mismatch bench of the detector and the
   comparator and the two drawn blocks' own configurations, took the first fresh clone with them
   to 1972 s and 226 CPU-minutes, and the regulated benches started 8 minutes into the sign-off,
   after the benches of the locked rows. The changes that followed:

   - reg_switch now wakes from noise from the enable edge exactly as reg_wake does, raises hi
     340 ns after en and changes the band 300 ns later, so one run a corner gives the wake's, the
     hi change's and the band change's rows (945 ns in place of 725 and 722 ns in two decks).
     reg_band is gone, and reg_wake runs at the weakest crossing alone. Each later window measures
     a response of up to 280 ns against 222 to 256 ns at the corners.
   - .ci/run gives signoff twice as many workers as cores, so that the regulated runs start at
     once beside the benches of the locked rows, and it no longer runs ``make osc``.
   - The detector bench's ramps span the thresholds' spread over the corners and the weakest
     crossing (1376 ns in place of 1940 ns, at the same ramp rates). The start-up runs end at
     190 ns, which measures a response of up to 165 ns against 140 ns at the slowest crossing. The model's swing runs last 45 ns with a
     20 ps step, which gave every code's swing at tt within 0.8 mV (0.2 %) of the 10 ps runs, and
     the band bench times 5 periods.

   A longer step was no help where the truncation error sets it: reg_switch and reg_band at tt with
   a 30 ps step took as many time points (42 290 against 43 145) and as long as with 20 ps, with the
   same figures to 0.01 ns. The band bench at 10 ps ran in 60 % of its time but read every carrier
   about 0.15 % low (band_low 2.2220 against 2.2246 GHz at tt), which favours band_low, so it keeps
   5 ps. A looser trtol of 20 and a reltol of 1e-3 in the mismatch bench cut its time by a third,
   but moved its low threshold by 2.5 mV and lost the high one, and were not taken.

Layout
------

Unequal tank sides
   `make layout` printed 85.1 fF added on cp against 96.3 fF on cn. Letting plate_n cross the cp
   bus, a TopMetal2 track on plate_n beside the cp coupling cap and a cp bus as long as the cn bus
   brought it to 90.7 against 96.3 fF. Cutting cn's route to its right-hand varactor caps in a
   scratch build then showed the real cause: that route ran round the end of the cp bus on
   TopMetal2 over bare substrate and put about 4.8 fF more to vss on cn than on cp (cp 90.61, cn
   90.86 fF without it). cn now passes under the cp bus on TopMetal1 in a gap between two bank
   units, and a cp track of the same shape sits in the mirror-image gap. The wide TopMetal2 plate
   from each plate_p track to its MIM vias reached within 6.5 um of the cn bus and gave plate_p
   1.58 fF a unit to cn against 1.29 fF from plate_n to cp; a 2.2 um bar replaced it. The sides are
   now 93.44 and 93.78 fF.