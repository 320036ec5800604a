v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cc 3.1 x 3.1 um, about 15 fF: the tank sees 6 to 7 fF,
the base gets about 0.6 of the tank swing, enough to switch in low mode} 60 -250 0 0 0.2 0.2 {}
T {bottom plate on the tank, top plate on the base node} 60 -200 0 0 0.2 0.2 {}
T {Rb 20 kOhm from vcc: bases at vcc leave the tail
about 0.47 V of V_CE at 1.35 V and -20 C, high-pass corner near 0.3 GHz} 60 280 0 0 0.2 0.2 {}
T {Nx 1: the on side carries 0.5 mA, input cap kept low} 720 -20 0 0 0.2 0.2 {}
T {RL 600 Ohm, w 2 um for 0.5 mA: outputs near vcc - 0.15 V, 0.6 Vpp diff at full switching} 720 -200 0 0 0.2 0.2 {}
T {2 x Nx 10 on bbias: 20 x the 25 uA diode, 0.5 mA} 720 200 0 0 0.2 0.2 {}
C {iopin.sym} 40 -400 0 0 {name=p1 lab=vcc}
C {iopin.sym} 40 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} 40 -340 0 0 {name=p3 lab=inp}
C {ipin.sym} 40 -310 0 0 {name=p4 lab=inn}
C {opin.sym} 140 -400 0 0 {name=p5 lab=outp}
C {opin.sym} 140 -370 0 0 {name=p6 lab=outn}
C {ipin.sym} 140 -340 0 0 {name=p7 lab=bbias}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C1 model=cap_cmim w=3.1e-6 l=3.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l1 lab=basep}
C {lab_pin.sym} 200 30 0 0 {name=l2 lab=inp}
C {sg13g2_pr/cap_cmim.sym} 260 0 0 0 {name=C2 model=cap_cmim w=3.1e-6 l=3.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=l3 lab=basen}
C {lab_pin.sym} 260 30 0 0 {name=l4 lab=inn}
C {sg13g2_pr/rppd.sym} 200 100 0 0 {name=R1 w=0.5e-6 l=38.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 70 0 0 {name=l5 lab=vcc}
C {lab_pin.sym} 200 130 0 0 {name=l6 lab=basep}
C {sg13g2_pr/rppd.sym} 260 100 0 0 {name=R2 w=0.5e-6 l=38.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 70 0 0 {name=l7 lab=vcc}
C {lab_pin.sym} 260 130 0 0 {name=l8 lab=basen}
C {sg13g2_pr/rppd.sym} 420 -120 0 0 {name=R3 w=2e-6 l=4.36e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 -150 0 0 {name=l9 lab=vcc}
C {lab_pin.sym} 420 -90 0 0 {name=l10 lab=outn}
C {sg13g2_pr/rppd.sym} 620 -120 0 0 {name=R4 w=2e-6 l=4.36e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 -150 0 0 {name=l11 lab=vcc}
C {lab_pin.sym} 620 -90 0 0 {name=l12 lab=outp}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 -30 0 0 {name=l13 lab=outn}
C {lab_pin.sym} 380 0 0 0 {name=l14 lab=basep}
C {lab_pin.sym} 420 30 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 420 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -30 0 0 {name=l17 lab=outp}
C {lab_pin.sym} 580 0 0 0 {name=l18 lab=basen}
C {lab_pin.sym} 620 30 0 0 {name=l19 lab=tail}
C {lab_pin.sym} 620 0 0 1 {name=l20 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 200 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 420 170 0 0 {name=l21 lab=tail}
C {lab_pin.sym} 380 200 0 0 {name=l22 lab=bbias}
C {lab_pin.sym} 420 230 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 420 200 0 1 {name=l24 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 200 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 620 170 0 0 {name=l25 lab=tail}
C {lab_pin.sym} 580 200 0 0 {name=l26 lab=bbias}
C {lab_pin.sym} 620 230 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 620 200 0 1 {name=l28 lab=vss}
