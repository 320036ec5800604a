** small vco_core schematic for the tests of layout/extract.py
.subckt vco_core vcc vss cp cn e vtune band0 band1 band2
XQ1A cp base1 e vss npn13G2 Nx=2
XQ2A cn base2 e vss npn13G2 Nx=2
XCC1 cn base1 cap_cmim w=16.3e-6 l=16.3e-6 m=1
XCVAR1 gate_p vtune gate_n vss sg13_hv_svaricap w=9.74e-6 l=0.8e-6 Nx=10
XMS0 plate_p0 bank_gate0 plate_n0 vss sg13_hv_nmos w=340u l=0.45u ng=34 m=1
XRB1 vcc base1 vss rppd w=0.5e-6 l=7.5e-6 m=1 b=0
.ends
