* tail_rid, extracted by Magic
.subckt tail_rid c le tbias vss
X0 tbias tb vss rppd l=0.5u w=11.5u b=0
X5 vss vss vss vss npn13g2 nx=5
X6 vss vss vss vss npn13g2 nx=5
X25 c tb te vss npn13g2 nx=5
X26 c tb te
+ vss npn13g2 nx=5
X27 vss vss te vss npn13g2 nx=5
Cw0 c tb 3.34402e-15
.ends
