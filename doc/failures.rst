Design failures
===============

Each entry gives what failed, its cause and its fix. Rows of the specification that are missed are
listed with their attempts.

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
   A 470 um bank switch gave an on Q of 41 but raised R_p in band 7 to 241 Ohm, so that I R_p in band
   7 was 12% above band 0 at the fast corner and the peak forward V_BC in band 7 at vtune 1.1 V
   reached 0.499 V. The switch was cut to 340 um (on Q of 30 at tt, 24 at the slow corner), which
   brings R_p in band 7 to 225 to 230 Ohm and V_BC there to 0.476 V in a core-only run. The bank's off
   capacitance is set by a MIM pad across each switch, because a switch sized for Q alone would leave
   the off budget of about 1.05 pF unfilled.

Kick with an initial condition
   Kicking the tank with .ic on its nodes forced a large DC current through the tank inductor, and
   the fast-corner run failed at its first time point. The benches kick with a 1 mA, 200 ps current
   pulse across the tank instead.

Bias DAC and tail
-----------------

DAC current budget
   Unit branches of 25 uA would have drawn 0.54 mA in high mode at band 7 against the 0.4 mA budget.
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

Project and benches
-------------------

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
