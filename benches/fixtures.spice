* testbench fixtures of the vco macro

* prescaler input, the load of cml_buf
* an npn13G2 pair of Nx 2 on a 0.4 mA tail (at 1.5 V), with 15 fF of input wiring per side
.subckt prescaler inp inn vcc vss

* input pair and loads
xq1 outn inp tail vss npn13G2 Nx=2
xq2 outp inn tail vss npn13G2 Nx=2
xr1 vcc outn vss rppd w=2e-6 l=3.59e-6 m=1 b=0
xr2 vcc outp vss rppd w=2e-6 l=3.59e-6 m=1 b=0

* input wiring
cin_p inp vss 15f
cin_n inn vss 15f

* tail, 8 x a 50 uA diode fed from vcc
xr3 vcc ref vss rppd w=0.5e-6 l=28.2e-6 m=1 b=0
xq3 ref ref vss vss npn13G2 Nx=1
xq4 tail ref vss vss npn13G2 Nx=8
.ends prescaler
