# vco: 2.4 GHz adaptive LC VCO on IHP SG13G2

A differential LC VCO hard macro for the Bluetooth Low Energy radio of a wearable patch, on IHP
SG13G2 with one supply of 1.35 to 1.65 V. The core is a quasi-tapped npn13G2 cross-coupled pair on a
tank of a 2.0 nH lumped inductor, sg13_hv accumulation varactors and a 3-bit switched-MIM band bank.
A 3-bit bias DAC trades phase noise against current: high mode is code 7 (3.0 mA of core current in
the centre band) and low mode is code 2 (1.125 mA). The DAC current also tracks the band code, which
holds the swing nearly constant across the bands. The tail source uses resonant inductive
degeneration (RID): the tail's emitter inductor resonates at 2f0 with its padded base-emitter
capacitance, which keeps tail noise near 2f0 out of the tank. An AC-coupled CML buffer drives the
prescaler.

```
 vcc ─┬──────────────── ind_tank (2.0 nH diff, Q 10, centre tap) ───┐
      │                        cp ┌──────────────────┐ cn           │
      │            vtune ───────► │ vco_core         │ ─► cml_buf ──┼─► outp, outn
      │        band[2:0] ──┬────► │ pair, taps, var, │      ▲       │   (prescaler)
      │                    │      │ band bank        │      │       │
      │                    │      └────────┬─────────┘      │       │
      │                    ▼               │ e              │       │
 iref ─► bias_dac ── tbias ──────────► tail_rid ── le ── ind_rid ── vss
 en, bias[2:0] ─►  └── bbias ──────────────────────────────┘
```

## Results

Figures from `signoff run signoff/vco.toml` of 2026-12-23 (verdict SIGNOFF OPEN), every one from the
schematic netlists with estimated wire loads. No layout is drawn yet, so the rows that the
specification holds on the extracted core are met on the schematic only. Corners: tt (1.5 V, 27 C),
slow (ss, 1.35 V, -20 C, passives and HBT wcs) and fast (ff, 1.65 V, 85 C, passives and HBT bcs).

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| lowest carrier, each mode (band_low) | 2.35 GHz max | 2.224 | 2.141 | 2.320 | met, schematic |
| highest carrier, each mode (band_high) | 2.53 GHz min | 2.693 | 2.600 | 2.798 | met, schematic |
| least adjacent-band overlap (band_overlap) | 1 MHz min | 35.7 | 29.4 | 42.5 | met, schematic |
| start-up to within 10%, low mode (startup) | 300 ns max | 120.2 | 134.7 | 105.4 | met, schematic |
| tail noise at 2f0 below plain tail, high mode | 12 dB min | 15.7 | 16.8 | 14.5 | met, schematic |
| tail noise at 2f0 below plain tail, low mode | 8 dB min | 10.5 | 11.6 | 9.3 | met, schematic |
| peak core V_CE, high mode (vce_peak) | 1.45 V max | 0.918 | 0.971 | 0.855 | met, schematic |
| peak forward core V_BC, high mode (vbc_peak) | 0.5 V max | 0.449 | 0.437 | 0.474 | met, schematic |
| V_BC with mismatch, 10 samples at tt (vbc_mismatch) | 0.5 V max | 0.458 worst | | | met, schematic |
| supply current, high mode (idd_high) | 7.5 mA max | 4.26 | | | met, schematic |
| supply current, low mode (idd_low) | 3.2 mA max | 1.93 | | | met, schematic |
| prescaler drive, weaker mode (function_typ, function) | 300 mVpp min | 512 | 551 | 455 | met, schematic |
| phase noise at 1 MHz, high mode (pn_high) | -112 dBc/Hz max | | | | not built (model) |
| phase noise at 1 MHz, low mode (pn_low) | -102 dBc/Hz max | | | | not built (model) |
| model swing against transistors (model_swing) | 15% max | | | | not built (model) |
| stretch: phase noise, high mode | -116 dBc/Hz max | | | | not built (model) |

The band, stress and startup benches run bands 0 and 7 where the worst case can lie in either,
and the band edges are taken per mode, so that each mode covers the band on its own. What is not
yet built is listed in signoff/pending, which CI prints.

## Ports

| Port | Direction | Range | Function |
|---|---|---|---|
| vcc, vss | supply | 1.35 to 1.65 V | one supply for every block |
| en | in | CMOS to vcc | 1 runs the VCO, 0 stops the core, buffer and DAC branch current |
| bias[2:0] | in | CMOS to vcc | core current 0.3 mA x (1 + code) x (1 + band/16) |
| band[2:0] | in | CMOS to vcc | band code, 0 is the highest frequency |
| vtune | in | 0.2 to 1.1 V | fine tuning, frequency rises with vtune |
| iref | in | 25 uA into the pin | bias reference |
| outp, outn | out | CML, about vcc - 0.15 V | prescaler drive |

## Blocks

| Block | Contents |
|---|---|
| vco_core | npn13G2 pair (Nx 4 each), MIM taps of 400 fF and 55 fF (n about 1.2), 4 kOhm rppd base bias from vcc, six sg13_hv_svaricap devices coupled through 4 pF per side with 5 kOhm gate bias, 0.21 pF trim cap, 3-bit bank of seven MIM units (0.095 pF step each) with 340 um sg13_hv_nmos switches and hv inverter drivers |
| tail_rid | 12 npn13G2 of Nx 5 with a 26 Ohm ballast bypassed by 8 pF, 0.29 pF pad from base to emitter, 5 pF base decoupling behind 150 Ohm |
| bias_dac | iref diode of 16 npn, unit branches of 4 npn with 0.2 V of emitter degeneration (1 + 1 + 2 + 4 units), source-degenerated hv PMOS turnaround with band fingers of 1/16, 1/8 and 1/4, replica of 5 npn, 25 uA buffer branch, en gating |
| cml_buf | 15 fF coupling caps, 20 kOhm base bias, npn13G2 pair (Nx 1), 0.5 mA tail of two Nx 10, 600 Ohm rppd loads |
| ind_tank, ind_rid | lumped models: 2.0 nH, Q 10 at 2.44 GHz, centre tap; 2.8 nH, Q 5 at 4.88 GHz |

The bank's Q when on is 30 at tt in a core-only AC run of the schematic, below the 40 of the plan, because a larger switch raised R_p in
band 7 and with it the peak V_BC. In transient benches the well diode of the kit's varicap is held
at constant junction potential (tlevc = 1), because its model stops the simulator above about 45 C.

## Running it

The project needs `signoff` (the sign-off command, which judges every row of the specification),
ngspice 45, xschem, GNU make, Python 3 and the IHP SG13G2 kit under `$PDK_ROOT`. The two commands
below do all set-up (Python packages from requirements.txt, netlists from the xschem schematics)
on a fresh machine.

| Command | What it does |
|---|---|
| `make osc` | the main job: the whole VCO into the prescaler input at the typical corner |
| `make test` | the project's tests (the measurement code of the benches) |

`.ci/run` runs `make test` and then `signoff run signoff/vco.toml`, which simulates every bench at
the typical, slow and fast corners and holds each figure to the specification. Only a last line of
`SIGNOFF PASS` is a sign-off. `SIGNOFF OPEN` means that every failing item is listed in
signoff/pending with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | leaf schematics (xschem): vco_core and cml_buf are hand-written, bias_dac and tail_rid are written by cells/gen_sch.py |
| spice/ | the top level (vco.spice) and the lumped inductor models (inductors.lib) |
| benches/ | ngspice decks, bench fixtures and the measurement scripts run after the decks |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review table and design failure notes |
| tests/ | tests of the measurement code, test inputs and planted faults |

The phase-noise model (model/) and the drawn core (layout/) are not built yet.
