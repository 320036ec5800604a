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

Figures from the `.ci/run` of 2026-12-25 on a fresh clone, which took 1610 s on 8 cores and 158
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
| lowest carrier, each mode (band_low) | 2.35 GHz max | 2.225 | 2.143 | 2.318 | 32.01 MHz | extracted core, tail and buffer |
| highest carrier, each mode (band_high) | 2.53 GHz min | 2.713 | 2.627 | 2.809 | 97.24 MHz | extracted core, tail and buffer |
| least adjacent-band overlap (band_overlap) | 1 MHz min | 32.60 | 26.37 | 39.45 | 25.37 MHz | extracted core, tail and buffer |
| start-up to within 10 %, low mode (startup) | 300 ns max | 101.9 | 114.0 | 87.79 | 186.0 ns | extracted core, tail and buffer |
| phase noise at 1 MHz, high mode, estimate (pn_high) | -112 dBc/Hz max | -117.9 | -119.2 | -116.8 | 4.771 dB | model on the extracted core and tail |
| phase noise at 1 MHz, low mode, estimate (pn_low) | -102 dBc/Hz max | -109.7 | -111.1 | -108.2 | 6.219 dB | model on the extracted core and tail |
| stretch: phase noise, high mode, estimate (pn_high_stretch) | -116 dBc/Hz max | -117.9 | -119.2 | -116.8 | 0.771 dB | model on the extracted core and tail |
| tail noise at 2f0 below the same tail undegenerated, high mode (tail_noise_high) | 12 dB min | 14.44 | 15.31 | 13.66 | 1.662 dB | extracted tail |
| the same, low mode (tail_noise_low) | 8 dB min | 9.853 | 10.48 | 9.336 | 1.336 dB | extracted tail |
| peak core V_CE, high mode (vce_peak) | 1.45 V max | 0.918 | 0.970 | 0.855 | 0.480 V | extracted core, tail and buffer |
| peak forward core V_BC, high mode (vbc_peak) | 0.5 V max | 0.410 | 0.409 | 0.421 | 0.079 V | extracted core, tail and buffer |
| V_BC with mismatch, 10 samples at tt (vbc_mismatch) | 0.5 V max | 0.417 worst |  |  | 0.083 V | extracted core, tail and buffer |
| supply current, high mode (idd_high) | 7.5 mA max | 4.040 |  |  | 3.460 mA | extracted core, tail and buffer |
| supply current, low mode (idd_low) | 3.2 mA max | 2.024 |  |  | 1.176 mA | extracted core, tail and buffer |
| model swing against the transistors (model_swing) | 15 % max | 5.530 | 4.740 | 6.428 | 8.572 % | model on the extracted core and tail |
| prescaler drive, weaker mode, tt (function_typ) | 300 mVpp min | 494.1 |  |  | 194.1 mVpp | extracted core, tail and buffer |
| prescaler drive, weaker mode (function) | 300 mVpp min | 494.1 | 539.9 | 429.7 | 129.7 mVpp | extracted core, tail and buffer |
| controller against its cycle model, RTL and netlist (logic_bench) | 0 max | 0 |  |  | 0 | RTL and netlist |
| unknown outputs in the reset test (logic_reset) | 0 max | 0 |  |  | 0 | RTL and netlist |
| routing violations (flow_routed) | 0 max | 0 |  |  | 0 | routed netlist |
| setup slack, slow Liberty (flow_setup_slow) | 0 ns min | 9.115 |  |  | 9.115 ns | routed netlist |
| hold slack, slow Liberty (flow_hold_slow) | 0 ns min | 0.262 |  |  | 0.262 ns | routed netlist |
| setup slack, fast Liberty (flow_setup_fast) | 0 ns min | 9.995 |  |  | 9.995 ns | routed netlist |
| hold slack, fast Liberty (flow_hold_fast) | 0 ns min | 0.111 |  |  | 0.111 ns | routed netlist |
| hi 0 to 1 to ready and settled (t_reswitch) | 400 ns max | 253.5 | 222.3 | 253.4 | 146.5 ns | extracted core, tail and buffer, controller RTL |
| band 7 to 6 to ready and settled (t_reswitch_band) | 400 ns max | 266.0 | 234.8 | 265.9 | 134.0 ns | extracted core, tail and buffer, controller RTL |
| code changes after ready in the wake and after the hi change (switch_changes) | 0 max | 0 | 0 | 0 | 0 | extracted core, tail and buffer, controller RTL |
| code changes after ready after the band change (band_switch_changes) | 0 max | 0 | 0 | 0 | 0 | extracted core, tail and buffer, controller RTL |
| supply current, regulated high target (idd_reg_high) | 7.5 mA max | 3.223 |  |  | 4.277 mA | extracted core, tail and buffer, controller RTL |
| supply current, regulated low target (idd_reg_low) | 3.2 mA max | 2.410 |  |  | 0.790 mA | extracted core, tail and buffer, controller RTL |
| the same, ss, 1.35 V, 85 C, iref -5 % (t_ready_slow_hot_iref_low) | 400 ns max |  | 312.3 |  | 87.75 ns | extracted core, tail and buffer, controller RTL |
| code changes after ready, ss, 1.35 V, 85 C, iref -5 % (wake_changes_slow_hot_iref_low) | 0 max |  | 0 |  | 0 | extracted core, tail and buffer, controller RTL |
| rises of ready in the wake, ss, 1.35 V, 85 C, iref -5 % (wake_ready_rises_slow_hot_iref_low) | 1 max |  | 1 |  | 0 | extracted core, tail and buffer, controller RTL |
| regulated wake, en to ready and settled, low target (t_ready) | 400 ns max | 280.9 | 249.8 | 249.7 | 119.1 ns | extracted core, tail and buffer, controller RTL |
| code changes after ready in the wake (wake_changes) | 0 max | 0 | 0 | 0 | 0 | extracted core, tail and buffer, controller RTL |
| rises of ready in the wake (wake_ready_rises) | 1 max | 1 | 1 | 1 | 0 | extracted core, tail and buffer, controller RTL |
| most rises of ready in the wake and after the hi change (switch_ready_rises) | 1 max | 1 | 1 | 1 | 0 | extracted core, tail and buffer, controller RTL |
| rises of ready after the band change (band_ready_rises) | 1 max | 1 | 1 | 1 | 0 | extracted core, tail and buffer, controller RTL |
| peak forward V_BC over a regulated wake, ff, 1.65 V, -20 C, iref +5 % (vbc_wake) | 0.5 V max |  |  | 0.429 | 0.071 V | extracted core, tail and buffer, controller RTL |
| the same in fixed high mode (vbc_wake_fixed) | 0.5 V max |  |  | 0.430 | 0.070 V | extracted core, tail and buffer |
| least adjacent-band overlap of the tank, core off (tank_overlap) | 1 MHz min | 32.21 | 26.05 | 38.91 | 25.05 MHz | extracted core, tail and buffer |
| the same, ff, 1.65 V, -20 C, iref +5 % (vbc_fast_cold_iref_high) | 0.5 V max |  |  | 0.472 | 0.028 V | extracted core, tail and buffer |
| the same, ss, 1.35 V, 85 C, iref -5 % (startup_slow_hot_iref_low) | 300 ns max |  | 139.7 |  | 160.3 ns | extracted core, tail and buffer |
| least tail V_CE over the cycle, high mode (tail_vce) | 0.3 V min | 0.540 | 0.330 | 0.762 | 0.030 V | extracted core, tail and buffer |
| detector load on the tank, resistance (det_load_r) | 45 kOhm min | 3242.6 | 2349.6 | 4329.5 | 2304.6 kOhm | schematic |
| detector load on the tank, capacitance (det_load_c) | 15 fF max | 2.318 | 2.618 | 2.022 | 12.38 fF | schematic |
| detector supply current (det_current) | 60 uA max | 47.01 | 44.57 | 48.22 | 11.78 uA | schematic |
| comparator supply current (cmp_current) | 30 uA max | 18.14 | 11.61 | 25.71 | 4.287 uA | schematic |
| wrong comparator decisions (cmp_decisions) | 0 max | 0 | 0 | 0 | 0 | schematic |
| clock fall to decision (cmp_delay) | 12 ns max | 4.215 | 6.403 | 3.599 | 5.597 ns | schematic |
| detector settling after a swing step (det_settle) | 10 ns max | 8.505 | 8.796 | 8.120 | 1.204 ns | schematic |
| high target against the weakest swing (th_high_below_weakest) | 334 mV max | 290.6 | 322.8 | 291.1 | 11.25 mV | schematic |
| low target against the weakest swing (th_low_below_weakest) | 245 mV max | 211.6 | 236.3 | 211.9 | 8.736 mV | schematic |
| low target's threshold error with mismatch, 10 samples at tt (th_error_low) | 0.25 max | 4 of 10 beyond 0.25 |  |  | missed | schematic |
| high target's threshold error with mismatch, 10 samples at tt (th_error_high) | 0.25 max | 3 of 10 beyond 0.25 |  |  | missed | schematic |
| level_up delay (shift_up) | 2 ns max | 0.862 | 1.275 | 0.681 | 0.725 ns | schematic |
| level_dn delay (shift_down) | 2 ns max | 0.623 | 1.185 | 0.437 | 0.815 ns | schematic |
| level_up static current (shift_static_up) | 1 uA max | 0.00018 | 7.5e-07 | 0.022 | 0.978 uA | schematic |
| level_dn static current (shift_static_down) | 1 uA max | 2.1e-05 | 2e-06 | 0.00022 | 1.000 uA | schematic |

The band and stress benches run bands 0 and 7, where the worst case can lie in either, and the
startup bench runs both as well, since band 0 starts last at the three corners and band 7 at the
slow-hot crossing. The band edges are taken per mode, so that each mode covers the band on its
own, and every band point must swing 0.1 Vpp or more, so that a dead tank can't pass for a
carrier. The model bench evaluates phase noise at band 0 and vtune 1.1 V, band 4 and 0.65 V, and
band 7 and 0.2 V; band 0 is the worst in both modes at every corner. At the crossings
(doc/crossings.rst) the low-mode prescaler drive at ss, 1.35 V, 85 C with iref 5 % low is 292.7 mVpp
against 300 with the detector on the tank and the drawn tail and buffer, which is listed in
signoff/pending. The targets spread wider over the crossings than over the corners, so the low
target at ss, 1.35 V, 85 C and the high target at two other crossings lie up to 3 mV above their
rows' bounds, also listed there. The regulated benches have run at every crossing except
reg_switch, which has run at the four hot ones.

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
tail noise's least value (high_f_null_ghz, the mean of bands 0 and 7), here from the .ci/run of
2026-12-25 for the extracted tail:

| Corner | Null, schematic | Null, extracted | Shift | tail_rid_noise_high, extracted (12 dB min) |
|---|---|---|---|---|
| tt | 5.480 GHz | 4.711 GHz | -0.769 GHz | 14.44 dB |
| slow | 5.293 GHz | 4.605 GHz | -0.688 GHz | 15.31 dB |
| fast | 5.715 GHz | 4.830 GHz | -0.885 GHz | 13.66 dB |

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
| farthest point of an N+ area outside a well from a substrate tie | 12.43 um | 2.10 um | 2.10 um | 20 um (LU.b) |
| least space beside a wide Metal1 line | 1.15 um | 0.76 um | 1.00 um | 0.22 um (M1.e) |
| least space beside a wide Metal2, Metal3, Metal5 line | 0.90, 1.40, 1.00 um | 1.22, 1.60, 1.30 um | 1.22 um, none within 2.4 um, 0.40 um | 0.24 um (Mn.e) |
| least space beside a Metal5 line wider than 10 um | 1.40 um | 3.00 um | no such line | 0.6 um (M5.f) |
| least space beside a wide Metal4 or TopMetal2 line | none within 2.4 and 50 um | none within 2.4 and 50 um | none within 2.4 um, no TopMetal2 | 0.24, 5 um |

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
| layout/ | the blocks' Magic scripts with their shared drawing helpers (draw.tcl), the PCell writer, the core's own extraction, the capacitance and rule measurements and the picture script |
| benches/ | ngspice decks, bench fixtures and the measurement scripts run after the decks |
| model/ | the phase-noise model (equations.py), its block decks, the command bench `model` and the code sweep |
| sweeps/, plots/ | the decks and runner of the datasheet sweeps, and one plot script a figure |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| crossings/ | the runner of the crossing benches |
| doc/ | datasheet, design review, design failures, corners and crossings, plots and schematics |
| tests/ | tests of the measurement, model and layout scripts, test inputs and planted faults |
