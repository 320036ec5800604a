# vco: 2.4 GHz adaptive LC VCO on IHP SG13G2

A differential LC VCO hard macro for the Bluetooth Low Energy radio of a wearable patch, on IHP
SG13G2 with one supply of 1.35 to 1.65 V. The core is a quasi-tapped npn13G2 cross-coupled pair on a
tank of a 2.0 nH lumped inductor, sg13_hv accumulation varactors and a 3-bit switched-MIM band bank.
A 3-bit bias DAC trades phase noise against current: high mode is code 7 (2.7 mA of core current in
the centre band at tt) and low mode is code 2 (1.1 mA). The DAC current also tracks the band code,
which holds the swing nearly constant across the bands. The tail source uses resonant inductive
degeneration (RID): the tail's emitter inductor resonates near 2f0 with its padded base-emitter
capacitance, which keeps tail noise near 2f0 out of the tank. An AC-coupled CML buffer drives the
prescaler. The core, the tail and the buffer are drawn in Magic and simulated from their extracted
netlists. Phase noise is an
estimate from .noise and a Python model whose parameters come from block simulations at each
corner. doc/datasheet.rst is the reference manual, with the plots and the schematics.

```
 vcc ─┬──────────────── ind_tank (2.0 nH diff, Q 10, centre tap) ───┐
      │                        cp ┌──────────────────┐ cn           │
      │            vtune ───────► │ vco_core         │ ─► cml_buf ──┼─► outp, outn
      │        band[2:0] ──┬────► │ pair, taps, var, │      ▲       │   (prescaler)
      │                    │      │ band bank        │      │       │
      │                    │      └───┬──────────┬───┘      │       │
      │                    ▼          │ e        │ cp, cn   │       │
 iref ─► bias_dac ─ tbias ─────► tail_rid ─ le ─ ind_rid ─ vss      │
      │     ▲   └─ bbias ────────────────────────┼──────────┘
      │     │ code[2:0]                          ▼
      │  code_sel ◄── bias[2:0], reg          amp_det ─ vdet, three thresholds ─► amp_cmp
      │     ▲ rcode[2:0]                                          sel, clk ──►  │ dec
      │  level_up x 7 (code, sel, clk, reg)                                     ▼
 ─────┼─────────────────────────────────────── vcc domain ─────────────── level_dn x 5
 vdd_d│     ▲                                                  vdd_d domain     │ dec, en, band
      └─ amp_ctrl (SystemVerilog on the kit's 1.2 V stdcells) ◄─────────────────┘
            ▲ clk (32 MHz), reg, hi                 └──► ready
```

In the fixed mode (reg = 0) the bias pins set the code. In the regulated mode (reg = 1)
the controller starts each wake at code 7, checks the detector's alive floor, searches the window
that hi selects (codes 2 to 5 for the low target, 4 to 7 for the high target) for the least code
whose swing reaches the target, and holds it. ready rises only after a compare that passes on the
held code, at the target or at the alive floor.

## Results

Figures from the `.ci/run` of CIDATE on a fresh clone, which took CIWALL s on 8 cores and CICPU
CPU-minutes. `signoff run signoff/vco.toml` ended SIGNOFF OPEN: every failing item is in
signoff/pending, where the two rows of the targets' threshold error with mismatch stand unmet.
`signoff run` of vco_core.toml, tail_rid.toml and cml_buf.toml (DRC, LVS and each block's locked
row on its extracted netlist) each ended SIGNOFF PASS, and every planted fault was caught. Every
whole-macro bench simulates the drawn core, tail and buffer from their extracted netlists, with the
schematics of the other blocks and estimated loads for the wiring between blocks; the regulated
benches run the controller's RTL in d_cosim. The view column says which blocks are extracted in
each figure. The detector, comparator and level-shifter rows come from benches of those cells
alone, on their schematics. Phase noise is an estimate from .noise and the model, whose parameters
come from block simulations at the same corner (the core and the tail extracted), and the model's
swing is held to the transistors at every bias code. Corners: tt (1.5 V, 27 C), slow (ss, 1.35 V,
-20 C, passives and HBT wcs) and fast (ff, 1.65 V, 85 C, passives and HBT bcs), with vdd_d at 1.2,
1.08 and 1.32 V. iref is 25 uA at every corner, and 25 uA plus or minus 5 % where a row says so.
The flow rows time the controller's routed netlist against the kit's slow and fast Liberty with
one SPEF extracted at typical. The margin is that of the worst corner. doc/datasheet.rst gives the
phase-noise terms, the plots and the schematics, and doc/crossings.rst the benches at the twelve
crossings of the specification's ranges.

| Row | Limit | tt | slow | fast | Worst margin | View |
|---|---|---|---|---|---|---|
| lowest carrier, each mode (band_low) | 2.35 GHz max | 2.223 | 2.142 | 2.317 | 33.4 MHz | extracted core |
| highest carrier, each mode (band_high) | 2.53 GHz min | 2.713 | 2.627 | 2.810 | 97.1 MHz | extracted core |
| least adjacent-band overlap (band_overlap) | 1 MHz min | 32.5 | 26.3 | 39.4 | 25.3 MHz | extracted core |
| least adjacent-band overlap of the tank, core off (tank_overlap) | 1 MHz min | 32.2 | 26.1 | 38.9 | 25.1 MHz | extracted core |
| start-up to within 10 %, low mode (startup) | 300 ns max | 101.2 | 113.0 | 87.3 | 187.0 ns | extracted core |
| the same, ss, 1.35 V, 85 C, iref -5 % (startup_slow_hot_iref_low) | 300 ns max |  | 139.8 |  | 160.2 ns | extracted core |
| tail noise at 2f0 below the same tail undegenerated, high mode (tail_noise_high) | 12 dB min | 14.78 | 15.71 | 13.90 | 1.90 dB | schematic |
| the same, low mode (tail_noise_low) | 8 dB min | 10.90 | 11.56 | 10.21 | 2.21 dB | schematic |
| peak core V_CE, high mode (vce_peak) | 1.45 V max | 0.916 | 0.968 | 0.854 | 0.48 V | extracted core |
| peak forward core V_BC, high mode (vbc_peak) | 0.5 V max | 0.406 | 0.405 | 0.419 | 81.1 mV | extracted core |
| the same, ff, 1.65 V, -20 C, iref +5 % (vbc_fast_cold_iref_high) | 0.5 V max |  |  | 0.469 | 30.9 mV | extracted core |
| V_BC with mismatch, 10 samples at tt (vbc_mismatch) | 0.5 V max | 0.418 worst |  |  | 82.0 mV | extracted core |
| least tail V_CE over the cycle, high mode (tail_vce) | 0.3 V min | 0.540 | 0.330 | 0.762 | 30.2 mV | extracted core |
| supply current, high mode (idd_high) | 7.5 mA max | 4.03 |  |  | 3.47 mA | extracted core |
| supply current, low mode (idd_low) | 3.2 mA max | 2.01 |  |  | 1.19 mA | extracted core |
| prescaler drive, weaker mode (function_typ, function) | 300 mVpp min | 508 | 553 | 446 | 146 mVpp | extracted core |
| phase noise at 1 MHz, high mode (pn_high), estimate | -112 dBc/Hz max | -118.1 | -119.3 | -117.0 | 5.0 dB | model |
| phase noise at 1 MHz, low mode (pn_low), estimate | -102 dBc/Hz max | -109.9 | -111.2 | -108.5 | 6.5 dB | model |
| stretch: phase noise, high mode (pn_high_stretch), estimate | -116 dBc/Hz max | -118.1 | -119.3 | -117.0 | 1.0 dB | model |
| model swing against the transistors (model_swing) | 15 % max | 4.6 | 3.9 | 5.5 | 9.5 % | model against extracted core |
| detector load on the tank, resistance (det_load_r) | 45 kOhm min | 3107 | 2395 | 4612 | 2350 kOhm | schematic |
| detector load on the tank, capacitance (det_load_c) | 15 fF max | 2.32 | 2.62 | 2.02 | 12.4 fF | schematic |
| detector supply current (det_current) | 60 uA max | 47.0 | 44.6 | 48.2 | 11.8 uA | schematic |
| comparator supply current (cmp_current) | 30 uA max | 12.6 | 9.2 | 16.1 | 13.9 uA | schematic |
| wrong comparator decisions (cmp_decisions) | 0 max | 0 | 0 | 0 | 0 | schematic |
| clock fall to decision (cmp_delay) | 12 ns max | 6.2 | 13.7 | 4.2 | missed by 1.7 ns | schematic |
| detector settling after a swing step (det_settle) | 10 ns max | 8.6 | 8.8 | 8.5 | 1.2 ns | schematic |
| high target against the weakest swing (th_high_below_weakest) | 334 mV max | 328 | 360 | 320 | missed by 25.8 mV | schematic |
| low target against the weakest swing (th_low_below_weakest) | 245 mV max | 235 | 265 | 236 | missed by 19.9 mV | schematic |
| level_up delay (shift_up) | 2 ns max | 0.86 | 1.27 | 0.68 | 0.73 ns | schematic |
| level_dn delay (shift_down) | 2 ns max | 0.62 | 1.19 | 0.44 | 0.81 ns | schematic |
| level_up static current (shift_static_up) | 1 uA max | 0.00018 | 7.5e-07 | 0.022 | 0.98 uA | schematic |
| level_dn static current (shift_static_down) | 1 uA max | 2.1e-05 | 2e-06 | 0.00022 | 1.00 uA | schematic |
| regulated wake, en to ready and settled, low target (t_ready) | 400 ns max | 218.4 | 249.8 | 218.4 | 150.2 ns | extracted core, controller RTL |
| the same, ss, 1.35 V, 85 C, iref -5 % (t_ready_slow_hot_iref_low) | 400 ns max |  | 281.0 |  | 119.0 ns | extracted core, controller RTL |
| code changes after ready in the wake (wake_changes) | 0 max | 0 | 0 | 0 | 0 | extracted core, controller RTL |
| rises of ready in the wake (wake_ready_rises) | 1 max | 1 | 1 | 1 | 0 | extracted core, controller RTL |
| hi 0 to 1 to ready and settled (t_reswitch) | 400 ns max | 256.5 |  |  | 143.5 ns | extracted core, controller RTL |
| band 7 to 6 to ready and settled (t_reswitch_band) | 400 ns max | 256.5 |  |  | 143.5 ns | extracted core, controller RTL |
| code changes after ready, reg_switch (switch_changes) | 0 max | 0 |  |  | 0 | extracted core, controller RTL |
| code changes after ready, reg_band (band_switch_changes) | 0 max | 0 |  |  | 0 | extracted core, controller RTL |
| most rises of ready in a window, reg_switch (switch_ready_rises) | 1 max | 1 |  |  | 0 | extracted core, controller RTL |
| most rises of ready in a window, reg_band (band_ready_rises) | 1 max | 1 |  |  | 0 | extracted core, controller RTL |
| supply current, regulated high target (idd_reg_high) | 7.5 mA max | 3.22 |  |  | 4.28 mA | extracted core, controller RTL |
| supply current, regulated low target (idd_reg_low) | 3.2 mA max | 2.80 |  |  | 0.40 mA | extracted core, controller RTL |
| peak forward V_BC over a regulated wake, ff, 1.65 V, -20 C, iref +5 % (vbc_wake) | 0.5 V max |  |  | 0.425 | 75.5 mV | extracted core, controller RTL |
| the same in fixed high mode (vbc_wake_fixed) | 0.5 V max |  |  | 0.426 | 73.9 mV | extracted core |
| controller against its cycle model, RTL and netlist (logic_bench) | 0 max | 0 |  |  | 0 | RTL and netlist |
| unknown outputs in the reset test (logic_reset) | 0 max | 0 |  |  | 0 | RTL |
| routing violations (flow_routed) | 0 max | 0 |  |  | 0 | routed netlist |
| setup slack, slow Liberty (flow_setup_slow) | 0 ns min |  | 9.115 |  | 9.12 ns | routed netlist |
| hold slack, slow Liberty (flow_hold_slow) | 0 ns min |  | 0.262 |  | 0.26 ns | routed netlist |
| setup slack, fast Liberty (flow_setup_fast) | 0 ns min |  |  | 9.995 | 9.99 ns | routed netlist |
| hold slack, fast Liberty (flow_hold_fast) | 0 ns min |  |  | 0.111 | 0.11 ns | routed netlist |

The band and stress benches run bands 0 and 7, where the worst case can lie in either, and the
startup bench runs both as well, since band 0 starts last at the three corners and band 7 at the
slow-hot crossing. The band edges are taken per mode, so that each mode covers the band on its
own, and every band point must swing 0.1 Vpp or more, so that a dead tank can't pass for a
carrier. The model bench evaluates phase noise at band 0 and vtune 1.1 V, band 4 and 0.65 V, and
band 7 and 0.2 V; band 0 is the worst in both modes at every corner. The stress bench with 10
mismatch samples at the fast-cold crossing with iref 5 % high gave 0.483 V at worst
(doc/crossings.rst). At the crossings the thinnest margins are the low-mode prescaler drive at
ss, 1.35 V, 85 C with iref 5 % low (304 mVpp against 300) and the tail V_CE at ss, 1.35 V, -20 C
with iref 5 % high (0.321 V against 0.3); doc/crossings.rst is from a run before the detector was
attached to the tank.

## Ports

| Port | Domain | Direction | Range | Function |
|---|---|---|---|---|
| vcc, vss | vcc | supply | 1.35 to 1.65 V | supply of every analog block, the detector, comparator and shifters included |
| vdd_d | vdd_d | supply | 1.08 to 1.32 V | the radio's digital supply, for the controller and the shifters' thin-oxide side |
| en | vcc | in | CMOS to vcc | 1 runs the VCO, 0 stops the core, buffer and DAC branch current and resets the controller (code 7, ready low) at once; en is low while vdd_d comes up |
| bias[2:0] | vcc | in | CMOS to vcc | fixed mode: core current about (0.38 + 0.25 x code) mA x (1 + band/16) at tt |
| band[2:0] | vcc | in | CMOS to vcc | band code, 0 is the highest frequency |
| vtune | vcc | in | 0.2 to 1.1 V | fine tuning, frequency rises with vtune |
| iref | vcc | in | 25 uA plus or minus 5 %, into the pin | bias reference |
| reg | vdd_d | in | CMOS to vdd_d | 1 selects the regulated mode |
| hi | vdd_d | in | CMOS to vdd_d | regulated target: 1 high (codes 4 to 7), 0 low (codes 2 to 5) |
| clk | vdd_d | in | 32 MHz, CMOS to vdd_d | the radio's reference clock, for the controller and the comparator |
| ready | vdd_d | out | CMOS to vdd_d | regulated mode: the code is held and the tank passed the alive floor |
| outp, outn | vcc | out | CML, about vcc - 0.15 V | prescaler drive |

## Blocks

| Block | Contents |
|---|---|
| vco_core | npn13G2 pair as two Nx 2 halves a side, drawn A B B A between dummies; MIM taps of 400 fF and 55 fF (n about 1.2); 4 kOhm rppd base bias from vcc; six sg13_hv_svaricap devices coupled through 4 pF per side with 5 kOhm gate bias; 0.16 pF trim cap; 3-bit bank of seven MIM units (18 um coupling caps, 13 um off-state cap across the switch, 0.096 pF step) with 340 um sg13_hv_nmos switches and hv inverter drivers |
| tail_rid | 12 npn13G2 of Nx 5 with a 19.3 Ohm ballast bypassed by 8 pF, 0.12 pF pad from base to emitter, 5 pF base decoupling behind 17 Ohm |
| bias_dac | iref diode of 16 npn; an always-on unit of 6 npn beside binary bits of 4, 8 and 16 npn, each with 0.2 V of emitter degeneration; source-degenerated hv PMOS turnaround with band fingers of 1/16, 1/8 and 1/4; replica of 5 npn with 415 Ohm; 25 uA buffer branch; en gating |
| cml_buf | 15 fF coupling caps, 20 kOhm base bias, npn13G2 pair (Nx 1), 0.5 mA tail of two Nx 10, 600 Ohm rppd loads |
| ind_tank, ind_rid | lumped models: 2.0 nH, Q 10 at 2.44 GHz, centre tap; 5.0 nH, Q 5 at 4.88 GHz |
| amp_det | two npn13G2 emitter followers (Nx 1) on cp and cn into 0.2 pF, a 0.4 V rppd level shift to vdet with 18.75 uA sinks, and a zero-swing replica whose rppd string gives the alive, low and high thresholds; bias from four units of the bias_dac diode |
| amp_cmp | clocked comparator on vcc: one PMOS pair a threshold behind its own select switch into a resistively loaded preamplifier, a latch whose PMOS inputs drive an NMOS cross pair, and a NOR latch that holds dec through reset |
| level_up, level_dn | vdd_d to vcc: thin-oxide input inverter on vdd_d and an hv cross-coupled pair with direct pull-ups; vcc to vdd_d: two hv inverters on vdd_d |
| code_sel | hv NAND selector on vcc: the controller's code with reg high, the bias pins with reg low |
| amp_ctrl | rtl/amp_ctrl.sv, the kit's 1.2 V stdcells: synchronisers for en, reg, hi and band, the alive check, the two-trial search and the hold, with the code stored inverted so that reset gives code 7 |

The always-on unit sets the ratio of code 7 to code 2 at 2.42, so that V_BC at the fast-cold
crossing with iref 5 % high and low-mode start-up at the slow-hot crossing with iref 5 % low both
hold. Code 0 gives 0.48 mA in band 4, below the oscillation threshold at every corner, where the
model's swing is held to the transistors. In transient benches the well diode of the kit's varicap is held at constant junction potential (tlevc = 1),
because its model stops the simulator above about 45 C.

## The drawn blocks

The core, the tail and the buffer are drawn by short batch Magic scripts (layout/vco_core.tcl,
layout/tail_rid.tcl, layout/cml_buf.tcl), which `make layout` runs from a clean folder, with the
kit's KLayout PCells for the npn13G2, MIM and rppd devices. Each block has a configuration of its
own of kind analog (signoff/vco_core.toml, tail_rid.toml, cml_buf.toml) with DRC, LVS and one
locked row on that block alone, and signoff/vco.toml simulates every whole-macro bench on the three
extracted netlists. The core holds the kit's varicap, which Magic can't extract, so it is simulated
from the project's own extraction (layout/extract.py); the tail and the buffer are simulated from
signoff's own extraction, which mends the npn13G2 that Magic finds. The estimated wire loads of
the nets that these extractions now cover (e, le, outp, outn) were removed from spice/vco_blocks.spice.

| Block | Size | Extraction | Capacitance added on its RF nodes | Locked row |
|---|---|---|---|---|
| vco_core | 277 x 183 um | layout/extract.py | cp 93.4 fF, cn 93.8 fF | core_band_high |
| tail_rid | 163 x 128 um | signoff's | c (the core's e) 50.6 fF, le 71.1 fF, tb (base) 59.9 fF | tail_rid_noise_high |
| cml_buf | 28.2 x 42.3 um | signoff's | inp, inn 1.43 fF each (on the tank), outp, outn 3.38 fF each | cml_buf_drive |

The capacitance is the total to every other net in the extracted netlist, from `make layout`
(core) and `make rules` (layout/added_cap.py on signoff's extraction of the tail and the buffer).

![vco_core layout](doc/vco_core_layout.png)

The pictures are made by `make picture` (layout/picture.py) from the GDS that `make layout` builds.

The pair is drawn as dummy, Q1A, Q2A, Q2B, Q1B, dummy. The taps, base resistors, varactor coupling
caps and varicaps of the cp side mirror those of the cn side about the vertical centre line, and
the seven bank units stand in one row, ordered by bit 2 1 2 0 2 1 2. The tank terminals cp and cn
are labelled on TopMetal2, where the lumped inductor lands. Magic can't extract the kit's varicap,
so layout/extract.py builds the netlist that is simulated from Magic's flat extraction, with the
schematic's varicap and npn instances in place of what Magic sees there.

The core's 93.4 and 93.8 fF stay under the 120 fF budget of design review DR14.

Most of what the drawing costs in frequency sits behind the series caps, where the per-side figure
does not show it: on the bank plates inside each switch and on the varactor gates. The bank's
off-state cap and the trim cap were cut to give it back (doc/failures.rst). The varicap's own
interdigitated Metal1 (about 10 fF between its gates and 10 fF from each gate to the well, per
device) is already in the kit's varicap model, so layout/extract.py takes the capacitance that
Magic finds on a lone varicap cell off the core, once a varicap (198 fF in all).

![tail_rid layout](doc/tail_rid_layout.png)

The tail's 12 npn13G2 of Nx 5 stand in the middle two rows of a four-row array of 32, with the
other 20 as dummies with every terminal on vss, and a substrate-tie strip above and below each row.
The ballast lies under the array and the 73 um bypass cap under it, both on the centre line, with
the pad on the bypass cap's right and the 5 pF decoupling cap on its left. The RID inductor lands
on the le and vss pads on TopMetal2 at the bottom edge. The drawn tail's own capacitance at the
emitter and the base moves the 2f0 resonance down; the tail bench prints the frequency of the
tail noise's least value (high_f_null_ghz, the mean of bands 0 and 7):

| Corner | Null, schematic | Null, extracted | Shift | tail_rid_noise_high, extracted (12 dB min) |
|---|---|---|---|---|
| tt | 5.480 GHz | TAILTT | TAILSHIFTTT | TAILDBTT |
| slow | 5.293 GHz | TAILSLOW | TAILSHIFTSLOW | TAILDBSLOW |
| fast | 5.715 GHz | TAILFAST | TAILSHIFTFAST | TAILDBFAST |

The schematic figures come from `signoff sim signoff/tail_rid.toml tail --schematic` at each
corner. The schematic's resonance lay above the band's 2f0 (4.70 to 5.06 GHz), and the drawing
brings it into the band, so the suppression at band 0 and band 7 hardly moves.

![cml_buf layout](doc/cml_buf_layout.png)

The buffer's pair sits at the bottom with a coupling cap beside each transistor, whose top plate
drops straight onto the base, the two Nx 10 tail devices stand on the centre line above it and the
loads above them, and the base-bias resistors run up the outer edges. Every pair of devices
mirrors about the vertical centre line.

| Figure of a drawn block | vco_core | tail_rid | cml_buf | Rule |
|---|---|---|---|---|
| farthest point of an N+ area outside a well from a substrate tie | 12.43 um | RULETAILLU | RULEBUFLU | 20 um (LU.b) |
| least space beside a wide Metal1 line | 1.15 um | RULETAILM1 | RULEBUFM1 | 0.22 um (M1.e) |
| least space beside a wide Metal2, Metal3, Metal5 line | 0.90, 1.40, 1.00 um | RULETAILMN | RULEBUFMN | 0.24 um (Mn.e) |
| least space beside a Metal5 line wider than 10 um | 1.40 um | RULETAILM5F | RULEBUFM5F | 0.6 um (M5.f) |
| least space beside a wide Metal4 or TopMetal2 line | none within 2.4 and 50 um | RULETAILTOP | RULEBUFTOP | 0.24, 5 um |

The rule figures come from `make rules` (layout/rules.py), which CI runs, because the kit's deck
misses these two checks (signoff/pending, rows with reason tool:).

## Running it

The project needs `signoff` (the sign-off command, which judges every row of the specification),
ngspice 45 with d_cosim, xschem, Magic, Icarus Verilog, Yosys, OpenROAD with the stock flow in
`$FLOW_HOME`, GNU make, Python 3, a Python with the klayout module in `$PYTHON_EXE`, and the IHP
SG13G2 kit under `$PDK_ROOT`. The two commands below do all set-up (Python packages from
requirements.txt, netlists from the xschem schematics, the drawn blocks' GDS and the core's
extracted netlist, and the controller's co-simulation model) on a fresh machine.

| Command | What it does |
|---|---|
| `make osc` | the main job: the whole VCO into the prescaler input at the typical corner |
| `make test` | the project's tests (bench measurement code, the phase-noise model, the extraction, capacitance and rule scripts, the logic and flow report readers, the noise tones) |

`.ci/run` runs `make osc`, `make test` and `make rules` on the clean checkout, and then runs
`signoff run` whole on every configuration in signoff/, side by side: vco.toml (the macro, kind
models, with the extracted core, tail and buffer), and one configuration of kind analog for each
drawn block alone, with its DRC, LVS and locked row: vco_core.toml (core_band_high), tail_rid.toml
(tail_rid_noise_high) and cml_buf.toml (cml_buf_drive). It prints the wall and CPU time of each
configuration. Only a last
line of `SIGNOFF PASS` is a sign-off. `SIGNOFF OPEN` means that every failing item is listed in
signoff/pending with its reason.

Longer records run outside CI and write their results into doc/:

| Command | What it does |
|---|---|
| `make pn-sweep` | the phase-noise model at all eight bias codes and every corner: doc/pn_sweep_results.rst, doc/pn_offset.png, doc/pn_code.png (about 25 CPU-minutes) |
| `make tuning` | carrier against vtune, eight bands, three corners: doc/tuning.png (about 12 minutes a corner) |
| `make tail-sweep` | tail noise with and without RID over 4.5 to 5.3 GHz: doc/tail_noise.png |
| `make startup-envelope` | the start-up envelope at tt: doc/startup.png |
| `make crossings` | every block's shortest bench at every crossing: doc/crossings_results.rst |
| `make schematics` | each sheet exported by xschem, then rsvg-convert (Debian librsvg2-bin) and ImageMagick: doc/schematics/ |
| `make rules`, `make picture` | each drawn block's rule figures and added capacitance, and its picture |

The plots need matplotlib, which requirements.txt installs.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | leaf schematics (xschem): vco_core and cml_buf are hand-written, bias_dac and tail_rid are written by cells/gen_sch.py, and the regulated-mode cells (amp_det, amp_cmp, level_up, level_dn, code_sel) by cells/gen_reg.py |
| spice/ | the top level (vco.spice with its two views), the blocks and wiring (vco_blocks.spice), the controller's co-simulation wrapper (amp_ctrl.spice) and the lumped inductor models (inductors.lib) |
| rtl/ | the controller (amp_ctrl.sv) and its co-simulation shell |
| logic/, flow/ | the controller's self-checking bench and reset test, and the stock OpenROAD flow script |
| layout/ | the core's Magic script, the PCell writer, the own extraction, the rule measurement and the picture script |
| benches/ | ngspice decks, bench fixtures and the measurement scripts run after the decks |
| model/ | the phase-noise model (equations.py), its block decks, the command bench `model` and the code sweep |
| sweeps/, plots/ | the decks and runner of the datasheet sweeps, and one plot script a figure |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| crossings/ | the runner of the crossing benches |
| doc/ | datasheet, design review, design failures, corners and crossings, plots and schematics |
| tests/ | tests of the measurement, model and layout scripts, test inputs and planted faults |
