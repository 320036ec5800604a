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

RESULTS_TABLE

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
| cells/ | leaf schematics (xschem): vco_core, tail_rid, bias_dac, cml_buf |
| spice/ | the top level (vco.spice) and the lumped inductor models (inductors.lib) |
| benches/ | ngspice decks, bench fixtures and the measurement scripts run after the decks |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| model/ | the phase-noise model (not built yet) |
| layout/ | the drawn core (not built yet) |
| doc/ | design review table and design failure notes |
| tests/ | tests of the measurement code, test inputs and planted faults |
