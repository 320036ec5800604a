v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cc 3.1 x 3.1 um, about 15 fF: the tank sees 6 to 7 fF,
the base gets about 0.6 of the tank swing, enough to switch in low mode} 20 170 0 0 0.2 0.2 {}
T {bottom plate on the tank, top plate on the base node} 20 210 0 0 0.2 0.2 {}
T {Rb 20 kOhm from vcc: bases at vcc leave the tail
about 0.47 V of V_CE at 1.35 V and -20 C, high-pass corner near 0.3 GHz} 20 -190 0 0 0.2 0.2 {}
T {Nx 1: the on side carries 0.5 mA, input cap kept low} 440 -220 0 0 0.2 0.2 {}
T {RL 600 Ohm, w 2 um for 0.5 mA: outputs near vcc - 0.15 V, 0.6 Vpp diff at full switching} 440 -250 0 0 0.2 0.2 {}
T {2 x Nx 10 on bbias: 20 x the 25 uA diode, 0.5 mA} 720 200 0 0 0.2 0.2 {}
C {iopin.sym} 40 -280 0 1 {name=p1 lab=vcc}
C {iopin.sym} 40 -250 0 1 {name=p2 lab=vss}
C {ipin.sym} 140 120 0 0 {name=p3 lab=inp}
C {ipin.sym} 960 120 0 1 {name=p4 lab=inn}
C {opin.sym} 620 -55 0 1 {name=p5 lab=outp}
C {opin.sym} 480 -55 0 0 {name=p6 lab=outn}
C {ipin.sym} 140 300 0 0 {name=p7 lab=bbias}
C {sg13g2_pr/cap_cmim.sym} 260 60 0 0 {name=C1 model=cap_cmim w=3.1e-6 l=3.1e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 840 60 0 1 {name=C2 model=cap_cmim w=3.1e-6 l=3.1e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 260 -60 0 1 {name=R1 w=0.5e-6 l=38.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 840 -60 0 0 {name=R2 w=0.5e-6 l=38.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 420 -110 0 1 {name=R3 w=2e-6 l=4.36e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 680 -110 0 0 {name=R4 w=2e-6 l=4.36e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 700 0 0 1 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 460 200 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=10}
C {sg13g2_pr/npn13G2.sym} 640 200 0 1 {name=Q4 model=npn13G2 spiceprefix=X Nx=10}
C {vdd.sym} 260 -90 0 0 {name=l1 lab=vcc global=false}
C {vdd.sym} 840 -90 0 0 {name=l2 lab=vcc global=false}
C {vdd.sym} 420 -140 0 0 {name=l3 lab=vcc global=false}
C {vdd.sym} 680 -140 0 0 {name=l4 lab=vcc global=false}
C {gnd.sym} 550 0 0 0 {name=l5 lab=vss global=false}
C {gnd.sym} 550 200 0 0 {name=l6 lab=vss global=false}
C {gnd.sym} 480 250 0 0 {name=l7 lab=vss global=false}
C {gnd.sym} 620 250 0 0 {name=l8 lab=vss global=false}
C {lab_wire.sym} 330 0 0 0 {name=l9 lab=basep}
C {lab_wire.sym} 770 0 0 1 {name=l10 lab=basen}
C {lab_wire.sym} 550 70 0 0 {name=l11 lab=tail}
N 140 120 260 120 {lab=inp}
N 260 90 260 120 {lab=inp}
N 260 0 260 30 {lab=basep}
N 260 -30 260 0 {lab=basep}
N 260 0 380 0 {lab=basep}
N 960 120 840 120 {lab=inn}
N 840 90 840 120 {lab=inn}
N 840 0 840 30 {lab=basen}
N 840 -30 840 0 {lab=basen}
N 720 0 840 0 {lab=basen}
N 420 -80 420 -55 {lab=outn}
N 420 -55 420 -30 {lab=outn}
N 420 -55 480 -55 {lab=outn}
N 680 -80 680 -55 {lab=outp}
N 680 -55 680 -30 {lab=outp}
N 620 -55 680 -55 {lab=outp}
N 420 0 550 0 {lab=vss}
N 550 0 680 0 {lab=vss}
N 420 30 420 70 {lab=tail}
N 680 30 680 70 {lab=tail}
N 420 70 480 70 {lab=tail}
N 480 70 620 70 {lab=tail}
N 620 70 680 70 {lab=tail}
N 480 70 480 170 {lab=tail}
N 620 70 620 170 {lab=tail}
N 480 200 550 200 {lab=vss}
N 550 200 620 200 {lab=vss}
N 480 230 480 250 {lab=vss}
N 620 230 620 250 {lab=vss}
N 440 200 400 200 {lab=bbias}
N 400 200 400 300 {lab=bbias}
N 660 200 700 200 {lab=bbias}
N 700 200 700 300 {lab=bbias}
N 140 300 400 300 {lab=bbias}
N 400 300 700 300 {lab=bbias}
