v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=c}
C {iopin.sym} -400 -140 0 0 {name=p2 lab=le}
C {iopin.sym} -400 -80 0 0 {name=p3 lab=tbias}
C {iopin.sym} -400 -20 0 0 {name=p4 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QT1 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=c}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=tb}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=le}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=QT2 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=c}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=tb}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=le}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=QT3 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=c}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=tb}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=le}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {3 x Nx 4: 3.45 mA peak, 0.29 mA per Nx unit} -40 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=CPAD model=cap_cmim w=16.0e-6 l=16.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l13 lab=tb}
C {lab_pin.sym} 0 330 0 0 {name=l14 lab=le}
T {pad 0.39 pF: with Cbe and 5 pF in series it tunes ind_rid to 2f0} 30 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 300 0 0 {name=CDEC model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 270 0 0 {name=l15 lab=tb}
C {lab_pin.sym} 300 330 0 0 {name=l16 lab=vss}
T {5 pF: base ac ground at 2f0, charged by the replica at wake-up} 330 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 300 0 0 {name=RF w=2e-6 l=0.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 270 0 0 {name=l17 lab=tbias}
C {lab_pin.sym} 600 330 0 0 {name=l18 lab=tb}
T {150 Ohm: base current drop under 1 mV} 630 340 0 0 0.2 0.2 {}
