* a small extracted block with known wiring capacitance
.subckt blk inp inn outp outn vss
X0 outp inp vss vss npn13G2 Nx=1
X1 outn inn vss vss npn13G2 Nx=1
C0 inp vss 2f
C1 inp outp 0.5f
C2 outp inp 1.5e-15
C3 inn vss 4f
C4 outn vss 1f
+
C5 net_a outn 0.25f
.ends
