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
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QT1 model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=c}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=tb}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=te}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/npn13G2.sym} 150 0 0 0 {name=QT2 model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 170 -30 0 0 {name=l5 lab=c}
C {lab_pin.sym} 130 0 0 0 {name=l6 lab=tb}
C {lab_pin.sym} 170 30 0 0 {name=l7 lab=te}
C {lab_pin.sym} 170 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=QT3 model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 320 -30 0 0 {name=l9 lab=c}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=tb}
C {lab_pin.sym} 320 30 0 0 {name=l11 lab=te}
C {lab_pin.sym} 320 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/npn13G2.sym} 450 0 0 0 {name=QT4 model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 470 -30 0 0 {name=l13 lab=c}
C {lab_pin.sym} 430 0 0 0 {name=l14 lab=tb}
C {lab_pin.sym} 470 30 0 0 {name=l15 lab=te}
C {lab_pin.sym} 470 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=QT5 model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 620 -30 0 0 {name=l17 lab=c}
C {lab_pin.sym} 580 0 0 0 {name=l18 lab=tb}
C {lab_pin.sym} 620 30 0 0 {name=l19 lab=te}
C {lab_pin.sym} 620 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/npn13G2.sym} 750 0 0 0 {name=QT6 model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 770 -30 0 0 {name=l21 lab=c}
C {lab_pin.sym} 730 0 0 0 {name=l22 lab=tb}
C {lab_pin.sym} 770 30 0 0 {name=l23 lab=te}
C {lab_pin.sym} 770 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 150 0 0 {name=QT7 model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 20 120 0 0 {name=l25 lab=c}
C {lab_pin.sym} -20 150 0 0 {name=l26 lab=tb}
C {lab_pin.sym} 20 180 0 0 {name=l27 lab=te}
C {lab_pin.sym} 20 150 0 0 {name=l28 lab=vss}
C {sg13g2_pr/npn13G2.sym} 150 150 0 0 {name=QT8 model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 170 120 0 0 {name=l29 lab=c}
C {lab_pin.sym} 130 150 0 0 {name=l30 lab=tb}
C {lab_pin.sym} 170 180 0 0 {name=l31 lab=te}
C {lab_pin.sym} 170 150 0 0 {name=l32 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 150 0 0 {name=QT9 model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 320 120 0 0 {name=l33 lab=c}
C {lab_pin.sym} 280 150 0 0 {name=l34 lab=tb}
C {lab_pin.sym} 320 180 0 0 {name=l35 lab=te}
C {lab_pin.sym} 320 150 0 0 {name=l36 lab=vss}
C {sg13g2_pr/npn13G2.sym} 450 150 0 0 {name=QT10 model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 470 120 0 0 {name=l37 lab=c}
C {lab_pin.sym} 430 150 0 0 {name=l38 lab=tb}
C {lab_pin.sym} 470 180 0 0 {name=l39 lab=te}
C {lab_pin.sym} 470 150 0 0 {name=l40 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 150 0 0 {name=QT11 model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 620 120 0 0 {name=l41 lab=c}
C {lab_pin.sym} 580 150 0 0 {name=l42 lab=tb}
C {lab_pin.sym} 620 180 0 0 {name=l43 lab=te}
C {lab_pin.sym} 620 150 0 0 {name=l44 lab=vss}
C {sg13g2_pr/npn13G2.sym} 750 150 0 0 {name=QT12 model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 770 120 0 0 {name=l45 lab=c}
C {lab_pin.sym} 730 150 0 0 {name=l46 lab=tb}
C {lab_pin.sym} 770 180 0 0 {name=l47 lab=te}
C {lab_pin.sym} 770 150 0 0 {name=l48 lab=vss}
T {12 x Nx 5: 0.29 mA per instance at 3.45 mA. Twelve instances against five in the replica keep the tail-to-replica spread near 1.3 %} -40 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 500 0 0 {name=RE w=40e-6 l=3.73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 470 0 0 {name=l49 lab=te}
C {lab_pin.sym} 0 530 0 0 {name=l50 lab=le}
T {26 Ohm ballast, 90 mV at 3.45 mA: with ind_rid it divides the npn area spread by 4 to 5.5. V_CE stays above 0.3 V at ss, -20 C} 30 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 500 0 0 {name=CBYP model=cap_cmim w=73e-6 l=73e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 470 0 0 {name=l51 lab=te}
C {lab_pin.sym} 300 530 0 0 {name=l52 lab=le}
T {8 pF: shorts the ballast at 2f0, so Cbe adds to the pad and the ballast adds no noise} 330 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=CPAD model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l53 lab=tb}
C {lab_pin.sym} 0 830 0 0 {name=l54 lab=le}
T {pad 0.29 pF: with the larger Cbe and 5 pF in series it tunes ind_rid to 2f0} 30 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 800 0 0 {name=CDEC model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 770 0 0 {name=l55 lab=tb}
C {lab_pin.sym} 300 830 0 0 {name=l56 lab=vss}
T {5 pF: base ac ground at 2f0, charged by the replica at wake-up} 330 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 800 0 0 {name=RF w=2e-6 l=0.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 770 0 0 {name=l57 lab=tbias}
C {lab_pin.sym} 600 830 0 0 {name=l58 lab=tb}
T {150 Ohm: base current drop under 1 mV} 630 840 0 0 0.2 0.2 {}
