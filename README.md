# vco: 2.4 GHz adaptive LC VCO on IHP SG13G2

A differential LC VCO hard macro for the Bluetooth Low Energy radio of a wearable patch, on IHP
SG13G2 with one supply of 1.35 to 1.65 V. The core is a quasi-tapped npn13G2 cross-coupled pair on a
tank of a 2.0 nH lumped inductor, sg13_hv accumulation varactors and a 3-bit switched-MIM band bank.
A 3-bit bias DAC trades phase noise against current: high mode is code 7 (2.7 mA of core current in
the centre band at tt) and low mode is code 2 (1.1 mA). The DAC current also tracks the band code,
which holds the swing nearly constant across the bands. The tail source uses resonant inductive
degeneration (RID): the tail's emitter inductor resonates near 2f0 with its padded base-emitter
capacitance, which keeps tail noise near 2f0 out of the tank. An AC-coupled CML buffer drives the
prescaler. The core is drawn in Magic and simulated from its extracted netlist. Phase noise is an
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

In the fixed mode (reg = 0) the bias pins set the code, as before. In the regulated mode (reg = 1)
the controller starts each wake at code 7, checks the detector's alive floor, searches the window
that hi selects (codes 2 to 5 for the low target, 4 to 7 for the high target) for the least code
whose swing reaches the target, holds it and raises ready.

## Results

Figures from the `.ci/run` of 2026-12-24 on a fresh clone, which took 1407 s on 8 cores:
`signoff run signoff/vco.toml` and `signoff run signoff/vco_core.toml` (DRC, LVS and the core row)
both ended SIGNOFF PASS, and every planted fault was caught. Every whole-macro bench simulates the
drawn core from its extracted netlist, with the schematics of tail_rid, bias_dac and cml_buf and
estimated loads for the wiring between blocks; the view column says which. Phase noise is an
estimate from .noise and the model, whose parameters come from block simulations at the same
corner, and the model's swing is held to the transistors at every bias code. Corners: tt (1.5 V,
27 C), slow (ss, 1.35 V, -20 C, passives and HBT wcs) and fast (ff, 1.65 V, 85 C, passives and HBT
bcs). iref is 25 uA at every corner, and 25 uA plus or minus 5 % where a row says so. The margin is
that of the worst corner. doc/datasheet.rst gives the phase-noise terms, the plots and the
schematics, and doc/crossings.rst the same benches at the twelve crossings of the specification's
ranges.

| Row | Limit | tt | slow | fast | Worst margin | View |
|---|---|---|---|---|---|---|
| lowest carrier, each mode (band_low) | 2.35 GHz max | 2.207 | 2.126 | 2.299 | 50.9 MHz | extracted core |
| highest carrier, each mode (band_high) | 2.53 GHz min | 2.677 | 2.593 | 2.772 | 62.7 MHz | extracted core |
| least adjacent-band overlap (band_overlap) | 1 MHz min | 26.5 | 21.1 | 32.3 | 20.1 MHz | extracted core |
| highest carrier of the core alone (core_band_high) | 2.53 GHz min | 2.682 | 2.597 | 2.777 | 67.0 MHz | extracted core |
| start-up to within 10 %, low mode (startup) | 300 ns max | 116.8 | 128.7 | 101.6 | 171.3 ns | extracted core |
| the same, ss, 1.35 V, 85 C, iref -5 % (startup_slow_hot_iref_low) | 300 ns max |  | 167.6 |  | 132.4 ns | extracted core |
| tail noise at 2f0 below the same tail undegenerated, high mode | 12 dB min | 14.79 | 15.72 | 13.90 | 1.9 dB | schematic |
| tail noise at 2f0 below the same tail undegenerated, low mode | 8 dB min | 10.90 | 11.56 | 10.21 | 2.2 dB | schematic |
| peak core V_CE, high mode (vce_peak) | 1.45 V max | 0.916 | 0.968 | 0.854 | 0.482 V | extracted core |
| peak forward core V_BC, high mode (vbc_peak) | 0.5 V max | 0.401 | 0.400 | 0.417 | 83 mV | extracted core |
| the same, ff, 1.65 V, -20 C, iref +5 % (vbc_fast_cold_iref_high) | 0.5 V max |  |  | 0.466 | 34 mV | extracted core |
| V_BC with mismatch, 10 samples at tt (vbc_mismatch) | 0.5 V max | 0.422 worst |  |  | 78 mV | extracted core |
| least tail V_CE over the cycle, high mode (tail_vce) | 0.3 V min | 0.539 | 0.330 | 0.762 | 30 mV | extracted core |
| supply current, high mode (idd_high) | 7.5 mA max | 3.93 |  |  | 3.57 mA | extracted core |
| supply current, low mode (idd_low) | 3.2 mA max | 1.93 |  |  | 1.27 mA | extracted core |
| prescaler drive, weaker mode (function_typ, function) | 300 mVpp min | 507 | 552 | 444 | 144 mVpp | extracted core |
| phase noise at 1 MHz, high mode (pn_high), estimate | -112 dBc/Hz max | -118.9 | -119.9 | -117.9 | 5.9 dB | model |
| phase noise at 1 MHz, low mode (pn_low), estimate | -102 dBc/Hz max | -111.2 | -112.4 | -109.7 | 7.7 dB | model |
| model swing against the transistors (model_swing) | 15 % max | 4.6 | 3.8 | 5.4 | 9.6 % | model against extracted core |
| stretch: phase noise, high mode (pn_high_stretch), estimate | -116 dBc/Hz max | -118.9 | -119.9 | -117.9 | 1.9 dB | model |

The band, stress and startup benches run bands 0 and 7 where the worst case can lie in either,
and the band edges are taken per mode, so that each mode covers the band on its own. Every band
point must also swing 0.1 Vpp or more, so that a dead tank can't pass for a carrier. The model
bench evaluates phase noise at band 0 and vtune 1.1 V, band 4 and 0.65 V, and band 7 and 0.2 V;
band 0 is the worst in both modes at every corner. The stress bench with 10 mismatch samples at
the fast-cold crossing with iref 5 % high gave 0.483 V at worst (doc/crossings.rst). At the
crossings the thinnest margins are the low-mode prescaler drive at ss, 1.35 V, 85 C with iref 5 %
low (304 mVpp against 300) and the tail V_CE at ss, 1.35 V, -20 C with iref 5 % high (0.321 V
against 0.3).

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
| tail_rid | 12 npn13G2 of Nx 5 with a 19.3 Ohm ballast bypassed by 8 pF, 0.12 pF pad from base to emitter, 5 pF base decoupling behind 150 Ohm |
| bias_dac | iref diode of 16 npn; an always-on unit of 6 npn beside binary bits of 4, 8 and 16 npn, each with 0.2 V of emitter degeneration; source-degenerated hv PMOS turnaround with band fingers of 1/16, 1/8 and 1/4; replica of 5 npn with 415 Ohm; 25 uA buffer branch; en gating |
| cml_buf | 15 fF coupling caps, 20 kOhm base bias, npn13G2 pair (Nx 1), 0.5 mA tail of two Nx 10, 600 Ohm rppd loads |
| ind_tank, ind_rid | lumped models: 2.0 nH, Q 10 at 2.44 GHz, centre tap; 5.0 nH, Q 5 at 4.88 GHz |
| amp_det | two npn13G2 emitter followers (Nx 1) on cp and cn into 0.2 pF, a 0.4 V rppd level shift to vdet with 18.75 uA sinks, and a zero-swing replica whose rppd string gives the alive, low and high thresholds; bias from four units of the bias_dac diode |
| amp_cmp | clocked comparator on vcc: one PMOS pair a threshold behind its own select switch into a resistively loaded preamplifier, a PMOS-input latch, and a NOR latch that holds dec through reset |
| level_up, level_dn | vdd_d to vcc: thin-oxide input inverter on vdd_d and an hv cross-coupled pair with direct pull-ups; vcc to vdd_d: two hv inverters on vdd_d |
| code_sel | hv NAND selector on vcc: the controller's code with reg high, the bias pins with reg low |
| amp_ctrl | rtl/amp_ctrl.sv, the kit's 1.2 V stdcells: synchronisers for en, reg, hi and band, the alive check, the two-trial search and the hold, with the code stored inverted so that reset gives code 7 |

The always-on unit sets the ratio of code 7 to code 2 at 2.42, so that V_BC at the fast-cold
crossing with iref 5 % high and low-mode start-up at the slow-hot crossing with iref 5 % low both
hold. Code 0 gives 0.48 mA in band 4, below the oscillation threshold at every corner, where the
model's swing is held to the transistors. In transient benches the well diode of the kit's varicap is held at constant junction potential (tlevc = 1),
because its model stops the simulator above about 45 C.

## The drawn core

![vco_core layout](doc/vco_core_layout.png)

The picture is made by `make picture` (layout/picture.py) from the GDS that `make layout` builds
from layout/vco_core.tcl. The core is 277 by 183 um.

The pair is drawn as dummy, Q1A, Q2A, Q2B, Q1B, dummy. The taps, base resistors, varactor coupling
caps and varicaps of the cp side mirror those of the cn side about the vertical centre line, and
the seven bank units stand in one row, ordered by bit 2 1 2 0 2 1 2. The tank terminals cp and cn
are labelled on TopMetal2, where the lumped inductor lands. Magic can't extract the kit's varicap,
so layout/extract.py builds the netlist that is simulated from Magic's flat extraction, with the
schematic's varicap and npn instances in place of what Magic sees there.

| Figure of the drawn core | Value | Budget or rule | From |
|---|---|---|---|
| capacitance added on cp beyond the schematic | 93.4 fF | 120 fF (design review DR14) | `make layout` (layout/extract.py) |
| capacitance added on cn beyond the schematic | 93.8 fF | 120 fF | `make layout` |
| farthest point of an N+ area outside a well from a substrate tie | 12.43 um | 20 um (LU.b) | `make rules` |
| least space beside a wide Metal1 line | 1.15 um | 0.22 um (M1.e) | `make rules` |
| least space beside a wide Metal2, Metal3, Metal5 line | 0.90, 1.40, 1.00 um | 0.24 um (Mn.e) | `make rules` |
| least space beside a Metal5 line wider than 10 um | 1.40 um | 0.6 um (M5.f) | `make rules` |
| least space beside a wide Metal4 or TopMetal2 line | none within 2.4 and 50 um | 0.24, 5 um | `make rules` |

Most of what the drawing costs in frequency sits behind the series caps, where the per-side figure
does not show it: on the bank plates inside each switch and on the varactor gates. The bank's
off-state cap and the trim cap were cut to give it back (doc/failures.rst). The varicap's own
interdigitated Metal1 (about 10 fF between its gates and 10 fF from each gate to the well, per
device) is already in the kit's varicap model, so layout/extract.py takes the capacitance that
Magic finds on a lone varicap cell off the core, once a varicap (198 fF in all).

## Running it

The project needs `signoff` (the sign-off command, which judges every row of the specification),
ngspice 45 with d_cosim, xschem, Magic, Icarus Verilog, Yosys, OpenROAD with the stock flow in
`$FLOW_HOME`, GNU make, Python 3, a Python with the klayout module in `$PYTHON_EXE`, and the IHP
SG13G2 kit under `$PDK_ROOT`. The two commands below do all set-up (Python packages from
requirements.txt, netlists from the xschem schematics, the core's GDS and extracted netlist, and
the controller's co-simulation model) on a fresh machine.

| Command | What it does |
|---|---|
| `make osc` | the main job: the whole VCO into the prescaler input at the typical corner |
| `make test` | the project's tests (bench measurement code, the phase-noise model, the core's extraction and rule scripts, the logic and flow report readers, the noise tones) |

`.ci/run` runs `make osc` and `make test` on the clean checkout, and then runs `signoff run` whole on
every configuration in signoff/, side by side: vco.toml (the macro, kind models, with the extracted
core) and vco_core.toml (the drawn core alone, kind analog, with DRC, LVS and core_band_high). It
prints the wall and CPU time of each configuration. Only a last
line of `SIGNOFF PASS` is a sign-off. `SIGNOFF OPEN` means that every failing item is listed in
signoff/pending with its reason.

Longer records run outside CI and write their results into doc/:

| Command | What it does |
|---|---|
| `make pn-sweep` | the phase-noise model at all eight bias codes and every corner: doc/pn_sweep_results.rst, doc/pn_offset.png, doc/pn_code.png (about a minute) |
| `make tuning` | carrier against vtune, eight bands, three corners: doc/tuning.png (about 12 minutes a corner) |
| `make tail-sweep` | tail noise with and without RID over 4.5 to 5.3 GHz: doc/tail_noise.png |
| `make startup-envelope` | the start-up envelope at tt: doc/startup.png |
| `make crossings` | every block's shortest bench at every crossing: doc/crossings_results.rst |
| `make schematics` | each sheet exported by xschem, then rsvg-convert (Debian librsvg2-bin) and ImageMagick: doc/schematics/ |
| `make rules`, `make picture` | the drawn core's rule figures and its picture |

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
