v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {band bank, unit 0 is bit 0, units 1 and 2 bit 1, units 3 to 6 bit 2} 200 -100 0 0 0.3 0.3 {}
T {unit as drawn: 0.245 pF on and 0.149 pF off across the tank, step 0.096 pF} 1520 460 0 0 0.25 0.25 {}
T {340/0.45 switch: Q 30 when on. Its loss pulls R_p in band 7 down to about 225 Ohm,
so that I R_p and V_BC stay level with band 0.} 1520 510 0 0 0.25 0.25 {}
T {0.26 pF across the switch sets the off capacitance, on/off ratio 1.64. It is sized with the
drawn switch, which adds about 26 fF between the plates (the schematic alone gives 0.138 pF off).} 1520 580 0 0 0.25 0.25 {}
T {20 kOhm: plates at 0 V when on, at vcc when off, which reverse biases the junctions} 1520 650 0 0 0.25 0.25 {}
T {trim} 1150 530 0 0 0.3 0.3 {}
T {0.16 pF: lands band 0 of the drawn core
at 2.66 GHz (2.58 GHz at slow), with its own
wiring of about 90 fF on each tank node} 1150 570 0 0 0.25 0.25 {}
T {varactor} 60 860 0 0 0.3 0.3 {}
T {4 pF per side: the series cap keeps most of the varicap span} 600 862 0 0 0.25 0.25 {}
T {six varicaps: span about 1.8 bank steps at bands 6 and 7} 600 885 0 0 0.25 0.25 {}
T {The symbol lists G2 bn G1 NW but the model is G1 W G2 bn, so the top pin
is the well (vtune) and the bottom pin is the substrate.} 600 908 0 0 0.25 0.25 {}
T {5 kOhm: gates at 0 V,
FM noise of the bias kept low} 1440 1110 0 0 0.25 0.25 {}
T {cross-coupled pair, taps and base bias} 1660 1305 0 0 0.3 0.3 {}
T {two Nx 2 halves a side, drawn A B B A: 1.2 to 1.7 mA a side in high mode, Cpi about 25 fF} 1660 1345 0 0 0.25 0.25 {}
T {couple 400 fF, shunt 55 fF: n = 1.2 with Cpi} 1660 1370 0 0 0.25 0.25 {}
T {4 kOhm: bases level with the collectors, 11.5 kOhm across the tank} 1660 1395 0 0 0.25 0.25 {}
T {bank drivers, band_k = 1 turns bit k on} 100 1310 0 0 0.3 0.3 {}
T {small inverters: the bank is set between packets, so edges may be slow} 100 1650 0 0 0.25 0.25 {}
C {iopin.sym} 2300 -130 0 0 {name=p1 lab=vcc}
C {iopin.sym} 2300 -100 0 0 {name=p2 lab=vss}
C {iopin.sym} 0 -100 0 0 {name=p3 lab=cp}
C {iopin.sym} 2560 -100 0 1 {name=p4 lab=cn}
C {iopin.sym} 2460 1240 0 0 {name=p5 lab=e}
C {ipin.sym} 120 990 0 0 {name=p6 lab=vtune}
C {ipin.sym} 150 1500 0 0 {name=p7 lab=band0}
C {ipin.sym} 670 1500 0 0 {name=p8 lab=band1}
C {ipin.sym} 1190 1500 0 0 {name=p9 lab=band2}
C {sg13g2_pr/npn13G2.sym} 1860 1150 0 1 {name=Q1A model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/npn13G2.sym} 1720 1150 0 1 {name=Q1B model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/npn13G2.sym} 2220 1150 0 0 {name=Q2A model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/npn13G2.sym} 2360 1150 0 0 {name=Q2B model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/cap_cmim.sym} 1880 940 0 1 {name=CC1 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2200 940 0 0 {name=CC2 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1930 1210 0 0 {name=CS1 model=cap_cmim w=6.0e-6 l=6.0e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2150 1210 0 1 {name=CS2 model=cap_cmim w=6.0e-6 l=6.0e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1800 1030 0 1 {name=RB1 w=0.5e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2280 1030 0 0 {name=RB2 w=0.5e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 230 910 0 0 {name=CV1 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 440 910 0 0 {name=CV2 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 840 1210 2 1 {name=CV3 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1040 1210 2 1 {name=CV4 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1420 990 0 0 {name=RG1 w=0.5e-6 l=9.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 540 1180 0 0 {name=RG2 w=0.5e-6 l=9.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_svaricap.sym} 340 1040 0 0 {name=CVAR1 model=sg13_hv_svaricap w=9.74e-6 l=0.8e-6 Nx=10 spiceprefix=X}
C {sg13g2_pr/sg13_svaricap.sym} 580 1040 0 1 {name=CVAR2 model=sg13_hv_svaricap w=9.74e-6 l=0.8e-6 Nx=10 spiceprefix=X}
C {sg13g2_pr/sg13_svaricap.sym} 700 1040 0 0 {name=CVAR3 model=sg13_hv_svaricap w=9.74e-6 l=0.8e-6 Nx=10 spiceprefix=X}
C {sg13g2_pr/sg13_svaricap.sym} 940 1040 0 1 {name=CVAR4 model=sg13_hv_svaricap w=9.74e-6 l=0.8e-6 Nx=10 spiceprefix=X}
C {sg13g2_pr/sg13_svaricap.sym} 1060 1040 0 0 {name=CVAR5 model=sg13_hv_svaricap w=9.74e-6 l=0.8e-6 Nx=10 spiceprefix=X}
C {sg13g2_pr/sg13_svaricap.sym} 1300 1040 0 1 {name=CVAR6 model=sg13_hv_svaricap w=9.74e-6 l=0.8e-6 Nx=10 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1020 610 0 0 {name=CTRIM model=cap_cmim w=10.2e-6 l=10.2e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 200 70 0 0 {name=CA0 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 200 300 2 1 {name=CB0 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 400 180 0 0 {name=CP0 model=cap_cmim w=13.0e-6 l=13.0e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 170 0 0 {name=MS0 l=0.45u w=340u ng=34 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 400 80 2 1 {name=RA0 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 400 300 0 0 {name=RN0 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 610 70 0 0 {name=CA1 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 610 300 2 1 {name=CB1 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 810 180 0 0 {name=CP1 model=cap_cmim w=13.0e-6 l=13.0e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 590 170 0 0 {name=MS1 l=0.45u w=340u ng=34 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 810 80 2 1 {name=RA1 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 810 300 0 0 {name=RN1 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1020 70 0 0 {name=CA2 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1020 300 2 1 {name=CB2 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1220 180 0 0 {name=CP2 model=cap_cmim w=13.0e-6 l=13.0e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 170 0 0 {name=MS2 l=0.45u w=340u ng=34 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1220 80 2 1 {name=RA2 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1220 300 0 0 {name=RN2 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1430 70 0 0 {name=CA3 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1430 300 2 1 {name=CB3 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1630 180 0 0 {name=CP3 model=cap_cmim w=13.0e-6 l=13.0e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1410 170 0 0 {name=MS3 l=0.45u w=340u ng=34 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1630 80 2 1 {name=RA3 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1630 300 0 0 {name=RN3 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1840 70 0 0 {name=CA4 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1840 300 2 1 {name=CB4 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2040 180 0 0 {name=CP4 model=cap_cmim w=13.0e-6 l=13.0e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 170 0 0 {name=MS4 l=0.45u w=340u ng=34 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2040 80 2 1 {name=RA4 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2040 300 0 0 {name=RN4 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 200 490 0 0 {name=CA5 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 200 720 2 1 {name=CB5 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 400 600 0 0 {name=CP5 model=cap_cmim w=13.0e-6 l=13.0e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 590 0 0 {name=MS5 l=0.45u w=340u ng=34 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 400 500 2 1 {name=RA5 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 400 720 0 0 {name=RN5 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 610 490 0 0 {name=CA6 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 610 720 2 1 {name=CB6 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 810 600 0 0 {name=CP6 model=cap_cmim w=13.0e-6 l=13.0e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 590 590 0 0 {name=MS6 l=0.45u w=340u ng=34 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 810 500 2 1 {name=RA6 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 810 720 0 0 {name=RN6 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 1440 0 0 {name=MP0 l=0.45u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 1560 0 0 {name=MN0 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 410 1440 0 0 {name=MPG0 l=0.45u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 410 1560 0 0 {name=MNG0 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 770 1440 0 0 {name=MP1 l=0.45u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 770 1560 0 0 {name=MN1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 930 1440 0 0 {name=MPG1 l=0.45u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 930 1560 0 0 {name=MNG1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1290 1440 0 0 {name=MP2 l=0.45u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1290 1560 0 0 {name=MN2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1450 1440 0 0 {name=MPG2 l=0.45u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1450 1560 0 0 {name=MNG2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {vdd.sym} 1800 1000 0 0 {name=l1 lab=vcc global=false}
C {vdd.sym} 2280 1000 0 0 {name=l2 lab=vcc global=false}
C {vdd.sym} 270 1390 0 0 {name=l3 lab=vcc global=false}
C {vdd.sym} 430 1390 0 0 {name=l4 lab=vcc global=false}
C {vdd.sym} 790 1390 0 0 {name=l5 lab=vcc global=false}
C {vdd.sym} 950 1390 0 0 {name=l6 lab=vcc global=false}
C {vdd.sym} 1310 1390 0 0 {name=l7 lab=vcc global=false}
C {vdd.sym} 1470 1390 0 0 {name=l8 lab=vcc global=false}
C {gnd.sym} 1660 1150 0 1 {name=l9 lab=vss global=false}
C {gnd.sym} 1800 1150 0 1 {name=l10 lab=vss global=false}
C {gnd.sym} 2280 1150 0 0 {name=l11 lab=vss global=false}
C {gnd.sym} 2420 1150 0 0 {name=l12 lab=vss global=false}
C {gnd.sym} 340 1080 0 0 {name=l13 lab=vss global=false}
C {gnd.sym} 580 1080 0 1 {name=l14 lab=vss global=false}
C {gnd.sym} 700 1080 0 0 {name=l15 lab=vss global=false}
C {gnd.sym} 940 1080 0 1 {name=l16 lab=vss global=false}
C {gnd.sym} 1060 1080 0 0 {name=l17 lab=vss global=false}
C {gnd.sym} 1300 1080 0 1 {name=l18 lab=vss global=false}
C {gnd.sym} 1420 1040 0 0 {name=l19 lab=vss global=false}
C {gnd.sym} 540 1230 0 0 {name=l20 lab=vss global=false}
C {gnd.sym} 250 215 0 0 {name=l21 lab=vss global=false}
C {gnd.sym} 660 215 0 0 {name=l22 lab=vss global=false}
C {gnd.sym} 1070 215 0 0 {name=l23 lab=vss global=false}
C {gnd.sym} 1480 215 0 0 {name=l24 lab=vss global=false}
C {gnd.sym} 1890 215 0 0 {name=l25 lab=vss global=false}
C {gnd.sym} 250 635 0 0 {name=l26 lab=vss global=false}
C {gnd.sym} 660 635 0 0 {name=l27 lab=vss global=false}
C {gnd.sym} 270 1610 0 0 {name=l28 lab=vss global=false}
C {gnd.sym} 430 1610 0 0 {name=l29 lab=vss global=false}
C {gnd.sym} 790 1610 0 0 {name=l30 lab=vss global=false}
C {gnd.sym} 950 1610 0 0 {name=l31 lab=vss global=false}
C {gnd.sym} 1310 1610 0 0 {name=l32 lab=vss global=false}
C {gnd.sym} 1470 1610 0 0 {name=l33 lab=vss global=false}
C {lab_wire.sym} 1930 1150 0 0 {name=l34 lab=base1}
C {lab_wire.sym} 2150 1150 0 1 {name=l35 lab=base2}
C {lab_wire.sym} 460 960 0 1 {name=l36 lab=gate_p}
C {lab_wire.sym} 600 1120 0 1 {name=l37 lab=gate_n}
C {lab_wire.sym} 310 120 0 1 {name=l38 lab=plate_p0}
C {lab_wire.sym} 310 240 0 1 {name=l39 lab=plate_n0}
C {lab_wire.sym} 720 120 0 1 {name=l40 lab=plate_p1}
C {lab_wire.sym} 720 240 0 1 {name=l41 lab=plate_n1}
C {lab_wire.sym} 1130 120 0 1 {name=l42 lab=plate_p2}
C {lab_wire.sym} 1130 240 0 1 {name=l43 lab=plate_n2}
C {lab_wire.sym} 1540 120 0 1 {name=l44 lab=plate_p3}
C {lab_wire.sym} 1540 240 0 1 {name=l45 lab=plate_n3}
C {lab_wire.sym} 1950 120 0 1 {name=l46 lab=plate_p4}
C {lab_wire.sym} 1950 240 0 1 {name=l47 lab=plate_n4}
C {lab_wire.sym} 310 540 0 1 {name=l48 lab=plate_p5}
C {lab_wire.sym} 310 660 0 1 {name=l49 lab=plate_n5}
C {lab_wire.sym} 720 540 0 1 {name=l50 lab=plate_p6}
C {lab_wire.sym} 720 660 0 1 {name=l51 lab=plate_n6}
C {lab_pin.sym} 160 225 0 0 {name=l52 lab=bank_gate0}
C {lab_pin.sym} 570 225 0 0 {name=l53 lab=bank_gate1}
C {lab_pin.sym} 980 225 0 0 {name=l54 lab=bank_gate1}
C {lab_pin.sym} 1390 225 0 0 {name=l55 lab=bank_gate2}
C {lab_pin.sym} 1800 225 0 0 {name=l56 lab=bank_gate2}
C {lab_pin.sym} 160 645 0 0 {name=l57 lab=bank_gate2}
C {lab_pin.sym} 570 645 0 0 {name=l58 lab=bank_gate2}
C {lab_pin.sym} 400 20 0 1 {name=l59 lab=bank_bias0}
C {lab_pin.sym} 400 360 0 1 {name=l60 lab=bank_bias0}
C {lab_pin.sym} 810 20 0 1 {name=l61 lab=bank_bias1}
C {lab_pin.sym} 810 360 0 1 {name=l62 lab=bank_bias1}
C {lab_pin.sym} 1220 20 0 1 {name=l63 lab=bank_bias1}
C {lab_pin.sym} 1220 360 0 1 {name=l64 lab=bank_bias1}
C {lab_pin.sym} 1630 20 0 1 {name=l65 lab=bank_bias2}
C {lab_pin.sym} 1630 360 0 1 {name=l66 lab=bank_bias2}
C {lab_pin.sym} 2040 20 0 1 {name=l67 lab=bank_bias2}
C {lab_pin.sym} 2040 360 0 1 {name=l68 lab=bank_bias2}
C {lab_pin.sym} 400 440 0 1 {name=l69 lab=bank_bias2}
C {lab_pin.sym} 400 780 0 1 {name=l70 lab=bank_bias2}
C {lab_pin.sym} 810 440 0 1 {name=l71 lab=bank_bias2}
C {lab_pin.sym} 810 780 0 1 {name=l72 lab=bank_bias2}
C {lab_wire.sym} 280 1500 0 1 {name=l73 lab=bank_bias0}
C {lab_wire.sym} 800 1500 0 1 {name=l74 lab=bank_bias1}
C {lab_wire.sym} 1320 1500 0 1 {name=l75 lab=bank_bias2}
C {lab_pin.sym} 470 1500 0 1 {name=l76 lab=bank_gate0}
C {lab_pin.sym} 990 1500 0 1 {name=l77 lab=bank_gate1}
C {lab_pin.sym} 1510 1500 0 1 {name=l78 lab=bank_gate2}
N 0 -100 0 0 {lab=cp}
N 0 0 0 420 {lab=cp}
N 0 420 0 840 {lab=cp}
N 2560 -100 2560 380 {lab=cn}
N 2560 380 2560 800 {lab=cn}
N 2560 800 2560 870 {lab=cn}
N 2560 870 2560 1100 {lab=cn}
N 2560 1100 2560 1280 {lab=cn}
N 0 0 200 0 {lab=cp}
N 200 0 610 0 {lab=cp}
N 610 0 1020 0 {lab=cp}
N 1020 0 1430 0 {lab=cp}
N 1430 0 1840 0 {lab=cp}
N 200 380 610 380 {lab=cn}
N 610 380 1020 380 {lab=cn}
N 1020 380 1430 380 {lab=cn}
N 1430 380 1840 380 {lab=cn}
N 1840 380 2560 380 {lab=cn}
N 0 420 200 420 {lab=cp}
N 200 420 610 420 {lab=cp}
N 610 420 1020 420 {lab=cp}
N 200 800 610 800 {lab=cn}
N 610 800 1020 800 {lab=cn}
N 1020 800 2560 800 {lab=cn}
N 1020 420 1020 580 {lab=cp}
N 1020 640 1020 800 {lab=cn}
N 200 0 200 40 {lab=cp}
N 200 100 200 120 {lab=plate_p0}
N 200 120 200 140 {lab=plate_p0}
N 200 120 400 120 {lab=plate_p0}
N 400 110 400 120 {lab=plate_p0}
N 400 120 400 150 {lab=plate_p0}
N 400 50 400 20 {lab=bank_bias0}
N 200 200 200 240 {lab=plate_n0}
N 200 240 200 270 {lab=plate_n0}
N 200 240 400 240 {lab=plate_n0}
N 400 210 400 240 {lab=plate_n0}
N 400 240 400 270 {lab=plate_n0}
N 400 330 400 360 {lab=bank_bias0}
N 200 330 200 380 {lab=cn}
N 160 170 160 225 {lab=bank_gate0}
N 200 170 207 170 {lab=vss}
N 207 170 207 215 {lab=vss}
N 207 215 250 215 {lab=vss}
N 610 0 610 40 {lab=cp}
N 610 100 610 120 {lab=plate_p1}
N 610 120 610 140 {lab=plate_p1}
N 610 120 810 120 {lab=plate_p1}
N 810 110 810 120 {lab=plate_p1}
N 810 120 810 150 {lab=plate_p1}
N 810 50 810 20 {lab=bank_bias1}
N 610 200 610 240 {lab=plate_n1}
N 610 240 610 270 {lab=plate_n1}
N 610 240 810 240 {lab=plate_n1}
N 810 210 810 240 {lab=plate_n1}
N 810 240 810 270 {lab=plate_n1}
N 810 330 810 360 {lab=bank_bias1}
N 610 330 610 380 {lab=cn}
N 570 170 570 225 {lab=bank_gate1}
N 610 170 617 170 {lab=vss}
N 617 170 617 215 {lab=vss}
N 617 215 660 215 {lab=vss}
N 1020 0 1020 40 {lab=cp}
N 1020 100 1020 120 {lab=plate_p2}
N 1020 120 1020 140 {lab=plate_p2}
N 1020 120 1220 120 {lab=plate_p2}
N 1220 110 1220 120 {lab=plate_p2}
N 1220 120 1220 150 {lab=plate_p2}
N 1220 50 1220 20 {lab=bank_bias1}
N 1020 200 1020 240 {lab=plate_n2}
N 1020 240 1020 270 {lab=plate_n2}
N 1020 240 1220 240 {lab=plate_n2}
N 1220 210 1220 240 {lab=plate_n2}
N 1220 240 1220 270 {lab=plate_n2}
N 1220 330 1220 360 {lab=bank_bias1}
N 1020 330 1020 380 {lab=cn}
N 980 170 980 225 {lab=bank_gate1}
N 1020 170 1027 170 {lab=vss}
N 1027 170 1027 215 {lab=vss}
N 1027 215 1070 215 {lab=vss}
N 1430 0 1430 40 {lab=cp}
N 1430 100 1430 120 {lab=plate_p3}
N 1430 120 1430 140 {lab=plate_p3}
N 1430 120 1630 120 {lab=plate_p3}
N 1630 110 1630 120 {lab=plate_p3}
N 1630 120 1630 150 {lab=plate_p3}
N 1630 50 1630 20 {lab=bank_bias2}
N 1430 200 1430 240 {lab=plate_n3}
N 1430 240 1430 270 {lab=plate_n3}
N 1430 240 1630 240 {lab=plate_n3}
N 1630 210 1630 240 {lab=plate_n3}
N 1630 240 1630 270 {lab=plate_n3}
N 1630 330 1630 360 {lab=bank_bias2}
N 1430 330 1430 380 {lab=cn}
N 1390 170 1390 225 {lab=bank_gate2}
N 1430 170 1437 170 {lab=vss}
N 1437 170 1437 215 {lab=vss}
N 1437 215 1480 215 {lab=vss}
N 1840 0 1840 40 {lab=cp}
N 1840 100 1840 120 {lab=plate_p4}
N 1840 120 1840 140 {lab=plate_p4}
N 1840 120 2040 120 {lab=plate_p4}
N 2040 110 2040 120 {lab=plate_p4}
N 2040 120 2040 150 {lab=plate_p4}
N 2040 50 2040 20 {lab=bank_bias2}
N 1840 200 1840 240 {lab=plate_n4}
N 1840 240 1840 270 {lab=plate_n4}
N 1840 240 2040 240 {lab=plate_n4}
N 2040 210 2040 240 {lab=plate_n4}
N 2040 240 2040 270 {lab=plate_n4}
N 2040 330 2040 360 {lab=bank_bias2}
N 1840 330 1840 380 {lab=cn}
N 1800 170 1800 225 {lab=bank_gate2}
N 1840 170 1847 170 {lab=vss}
N 1847 170 1847 215 {lab=vss}
N 1847 215 1890 215 {lab=vss}
N 200 420 200 460 {lab=cp}
N 200 520 200 540 {lab=plate_p5}
N 200 540 200 560 {lab=plate_p5}
N 200 540 400 540 {lab=plate_p5}
N 400 530 400 540 {lab=plate_p5}
N 400 540 400 570 {lab=plate_p5}
N 400 470 400 440 {lab=bank_bias2}
N 200 620 200 660 {lab=plate_n5}
N 200 660 200 690 {lab=plate_n5}
N 200 660 400 660 {lab=plate_n5}
N 400 630 400 660 {lab=plate_n5}
N 400 660 400 690 {lab=plate_n5}
N 400 750 400 780 {lab=bank_bias2}
N 200 750 200 800 {lab=cn}
N 160 590 160 645 {lab=bank_gate2}
N 200 590 207 590 {lab=vss}
N 207 590 207 635 {lab=vss}
N 207 635 250 635 {lab=vss}
N 610 420 610 460 {lab=cp}
N 610 520 610 540 {lab=plate_p6}
N 610 540 610 560 {lab=plate_p6}
N 610 540 810 540 {lab=plate_p6}
N 810 530 810 540 {lab=plate_p6}
N 810 540 810 570 {lab=plate_p6}
N 810 470 810 440 {lab=bank_bias2}
N 610 620 610 660 {lab=plate_n6}
N 610 660 610 690 {lab=plate_n6}
N 610 660 810 660 {lab=plate_n6}
N 810 630 810 660 {lab=plate_n6}
N 810 660 810 690 {lab=plate_n6}
N 810 750 810 780 {lab=bank_bias2}
N 610 750 610 800 {lab=cn}
N 570 590 570 645 {lab=bank_gate2}
N 610 590 617 590 {lab=vss}
N 617 590 617 635 {lab=vss}
N 617 635 660 635 {lab=vss}
N 0 840 230 840 {lab=cp}
N 230 840 440 840 {lab=cp}
N 440 840 1640 840 {lab=cp}
N 1640 840 2200 840 {lab=cp}
N 230 840 230 880 {lab=cp}
N 440 840 440 880 {lab=cp}
N 230 940 230 960 {lab=gate_p}
N 440 940 440 960 {lab=gate_p}
N 230 960 280 960 {lab=gate_p}
N 280 960 440 960 {lab=gate_p}
N 440 960 640 960 {lab=gate_p}
N 640 960 1000 960 {lab=gate_p}
N 1000 960 1360 960 {lab=gate_p}
N 1360 960 1420 960 {lab=gate_p}
N 300 1040 280 1040 {lab=gate_p}
N 280 1040 280 960 {lab=gate_p}
N 620 1040 640 1040 {lab=gate_p}
N 640 1040 660 1040 {lab=gate_p}
N 640 1040 640 960 {lab=gate_p}
N 980 1040 1000 1040 {lab=gate_p}
N 1000 1040 1020 1040 {lab=gate_p}
N 1000 1040 1000 960 {lab=gate_p}
N 1340 1040 1360 1040 {lab=gate_p}
N 1360 1040 1360 960 {lab=gate_p}
N 120 990 340 990 {lab=vtune}
N 340 990 580 990 {lab=vtune}
N 580 990 700 990 {lab=vtune}
N 700 990 940 990 {lab=vtune}
N 940 990 1060 990 {lab=vtune}
N 1060 990 1300 990 {lab=vtune}
N 340 1010 340 990 {lab=vtune}
N 580 1010 580 990 {lab=vtune}
N 700 1010 700 990 {lab=vtune}
N 940 1010 940 990 {lab=vtune}
N 1060 1010 1060 990 {lab=vtune}
N 1300 1010 1300 990 {lab=vtune}
N 340 1070 340 1080 {lab=vss}
N 580 1070 580 1080 {lab=vss}
N 700 1070 700 1080 {lab=vss}
N 940 1070 940 1080 {lab=vss}
N 1060 1070 1060 1080 {lab=vss}
N 1300 1070 1300 1080 {lab=vss}
N 380 1040 460 1040 {lab=gate_n}
N 460 1040 540 1040 {lab=gate_n}
N 460 1040 460 1120 {lab=gate_n}
N 740 1040 820 1040 {lab=gate_n}
N 820 1040 900 1040 {lab=gate_n}
N 820 1040 820 1120 {lab=gate_n}
N 1100 1040 1180 1040 {lab=gate_n}
N 1180 1040 1260 1040 {lab=gate_n}
N 1180 1040 1180 1120 {lab=gate_n}
N 460 1120 540 1120 {lab=gate_n}
N 540 1120 820 1120 {lab=gate_n}
N 820 1120 840 1120 {lab=gate_n}
N 840 1120 1040 1120 {lab=gate_n}
N 1040 1120 1180 1120 {lab=gate_n}
N 1420 1020 1420 1040 {lab=vss}
N 540 1120 540 1150 {lab=gate_n}
N 540 1210 540 1230 {lab=vss}
N 840 1120 840 1180 {lab=gate_n}
N 840 1240 840 1280 {lab=cn}
N 1040 1120 1040 1180 {lab=gate_n}
N 1040 1240 1040 1280 {lab=cn}
N 840 1280 1040 1280 {lab=cn}
N 1040 1280 2560 1280 {lab=cn}
N 1700 1150 1660 1150 {lab=vss}
N 1840 1150 1800 1150 {lab=vss}
N 2240 1150 2280 1150 {lab=vss}
N 2380 1150 2420 1150 {lab=vss}
N 1700 1120 1700 1100 {lab=cp}
N 1840 1120 1840 1100 {lab=cp}
N 1640 1100 1700 1100 {lab=cp}
N 1700 1100 1840 1100 {lab=cp}
N 1640 840 1640 1100 {lab=cp}
N 2240 1120 2240 1100 {lab=cn}
N 2380 1120 2380 1100 {lab=cn}
N 2240 1100 2380 1100 {lab=cn}
N 2380 1100 2560 1100 {lab=cn}
N 1740 1150 1740 1080 {lab=base1}
N 1740 1080 1880 1080 {lab=base1}
N 2340 1150 2340 1080 {lab=base2}
N 2340 1080 2200 1080 {lab=base2}
N 1880 970 1880 1060 {lab=base1}
N 1880 1060 1880 1080 {lab=base1}
N 1880 1080 1880 1150 {lab=base1}
N 1880 910 1880 870 {lab=cn}
N 1880 870 2560 870 {lab=cn}
N 1800 1060 1880 1060 {lab=base1}
N 2200 970 2200 1060 {lab=base2}
N 2200 1060 2200 1080 {lab=base2}
N 2200 1080 2200 1150 {lab=base2}
N 2200 910 2200 840 {lab=cp}
N 2280 1060 2200 1060 {lab=base2}
N 1880 1150 1930 1150 {lab=base1}
N 1930 1150 1930 1180 {lab=base1}
N 2200 1150 2150 1150 {lab=base2}
N 2150 1150 2150 1180 {lab=base2}
N 1700 1180 1700 1240 {lab=e}
N 1840 1180 1840 1240 {lab=e}
N 2240 1180 2240 1240 {lab=e}
N 2380 1180 2380 1240 {lab=e}
N 1700 1240 1840 1240 {lab=e}
N 1840 1240 1930 1240 {lab=e}
N 1930 1240 2150 1240 {lab=e}
N 2150 1240 2240 1240 {lab=e}
N 2240 1240 2380 1240 {lab=e}
N 2380 1240 2460 1240 {lab=e}
N 150 1500 210 1500 {lab=band0}
N 230 1440 210 1440 {lab=band0}
N 210 1440 210 1500 {lab=band0}
N 210 1500 210 1560 {lab=band0}
N 210 1560 230 1560 {lab=band0}
N 270 1470 270 1500 {lab=bank_bias0}
N 270 1500 270 1530 {lab=bank_bias0}
N 270 1500 370 1500 {lab=bank_bias0}
N 270 1410 270 1390 {lab=vcc}
N 270 1440 277 1440 {lab=vcc}
N 277 1440 277 1390 {lab=vcc}
N 277 1390 270 1390 {lab=vcc}
N 270 1590 270 1610 {lab=vss}
N 270 1560 277 1560 {lab=vss}
N 277 1560 277 1610 {lab=vss}
N 277 1610 270 1610 {lab=vss}
N 390 1440 370 1440 {lab=bank_bias0}
N 370 1440 370 1500 {lab=bank_bias0}
N 370 1500 370 1560 {lab=bank_bias0}
N 370 1560 390 1560 {lab=bank_bias0}
N 430 1470 430 1500 {lab=bank_gate0}
N 430 1500 430 1530 {lab=bank_gate0}
N 430 1500 470 1500 {lab=bank_gate0}
N 430 1410 430 1390 {lab=vcc}
N 430 1440 437 1440 {lab=vcc}
N 437 1440 437 1390 {lab=vcc}
N 437 1390 430 1390 {lab=vcc}
N 430 1590 430 1610 {lab=vss}
N 430 1560 437 1560 {lab=vss}
N 437 1560 437 1610 {lab=vss}
N 437 1610 430 1610 {lab=vss}
N 670 1500 730 1500 {lab=band1}
N 750 1440 730 1440 {lab=band1}
N 730 1440 730 1500 {lab=band1}
N 730 1500 730 1560 {lab=band1}
N 730 1560 750 1560 {lab=band1}
N 790 1470 790 1500 {lab=bank_bias1}
N 790 1500 790 1530 {lab=bank_bias1}
N 790 1500 890 1500 {lab=bank_bias1}
N 790 1410 790 1390 {lab=vcc}
N 790 1440 797 1440 {lab=vcc}
N 797 1440 797 1390 {lab=vcc}
N 797 1390 790 1390 {lab=vcc}
N 790 1590 790 1610 {lab=vss}
N 790 1560 797 1560 {lab=vss}
N 797 1560 797 1610 {lab=vss}
N 797 1610 790 1610 {lab=vss}
N 910 1440 890 1440 {lab=bank_bias1}
N 890 1440 890 1500 {lab=bank_bias1}
N 890 1500 890 1560 {lab=bank_bias1}
N 890 1560 910 1560 {lab=bank_bias1}
N 950 1470 950 1500 {lab=bank_gate1}
N 950 1500 950 1530 {lab=bank_gate1}
N 950 1500 990 1500 {lab=bank_gate1}
N 950 1410 950 1390 {lab=vcc}
N 950 1440 957 1440 {lab=vcc}
N 957 1440 957 1390 {lab=vcc}
N 957 1390 950 1390 {lab=vcc}
N 950 1590 950 1610 {lab=vss}
N 950 1560 957 1560 {lab=vss}
N 957 1560 957 1610 {lab=vss}
N 957 1610 950 1610 {lab=vss}
N 1190 1500 1250 1500 {lab=band2}
N 1270 1440 1250 1440 {lab=band2}
N 1250 1440 1250 1500 {lab=band2}
N 1250 1500 1250 1560 {lab=band2}
N 1250 1560 1270 1560 {lab=band2}
N 1310 1470 1310 1500 {lab=bank_bias2}
N 1310 1500 1310 1530 {lab=bank_bias2}
N 1310 1500 1410 1500 {lab=bank_bias2}
N 1310 1410 1310 1390 {lab=vcc}
N 1310 1440 1317 1440 {lab=vcc}
N 1317 1440 1317 1390 {lab=vcc}
N 1317 1390 1310 1390 {lab=vcc}
N 1310 1590 1310 1610 {lab=vss}
N 1310 1560 1317 1560 {lab=vss}
N 1317 1560 1317 1610 {lab=vss}
N 1317 1610 1310 1610 {lab=vss}
N 1430 1440 1410 1440 {lab=bank_bias2}
N 1410 1440 1410 1500 {lab=bank_bias2}
N 1410 1500 1410 1560 {lab=bank_bias2}
N 1410 1560 1430 1560 {lab=bank_bias2}
N 1470 1470 1470 1500 {lab=bank_gate2}
N 1470 1500 1470 1530 {lab=bank_gate2}
N 1470 1500 1510 1500 {lab=bank_gate2}
N 1470 1410 1470 1390 {lab=vcc}
N 1470 1440 1477 1440 {lab=vcc}
N 1477 1440 1477 1390 {lab=vcc}
N 1477 1390 1470 1390 {lab=vcc}
N 1470 1590 1470 1610 {lab=vss}
N 1470 1560 1477 1560 {lab=vss}
N 1477 1560 1477 1610 {lab=vss}
N 1477 1610 1470 1610 {lab=vss}
