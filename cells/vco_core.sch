v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vcc}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=cp}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=cn}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=e}
C {ipin.sym} -400 0 0 0 {name=p6 lab=vtune}
C {ipin.sym} -400 40 0 0 {name=p7 lab=band0}
C {ipin.sym} -400 80 0 0 {name=p8 lab=band1}
C {ipin.sym} -400 120 0 0 {name=p9 lab=band2}

T {cross-coupled pair} -40 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1A model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=cp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=base1}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=e}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/npn13G2.sym} 100 0 0 0 {name=Q1B model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 120 -30 0 1 {name=l205 lab=cp}
C {lab_pin.sym} 80 0 0 0 {name=l206 lab=base1}
C {lab_pin.sym} 120 30 0 1 {name=l207 lab=e}
C {lab_pin.sym} 120 0 0 1 {name=l208 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Q2A model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=cn}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=base2}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=e}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Q2B model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 320 -30 0 1 {name=l209 lab=cn}
C {lab_pin.sym} 280 0 0 0 {name=l210 lab=base2}
C {lab_pin.sym} 320 30 0 1 {name=l211 lab=e}
C {lab_pin.sym} 320 0 0 1 {name=l212 lab=vss}
T {two Nx 2 halves a side, drawn A B B A: 1.2 to 1.7 mA a side in high mode, Cpi about 25 fF} -40 60 0 0 0.2 0.2 {}

T {taps and base bias} -40 110 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=CC1 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 1 {name=l9 lab=cn}
C {lab_pin.sym} 0 230 0 1 {name=l10 lab=base1}
C {sg13g2_pr/cap_cmim.sym} 100 200 0 0 {name=CC2 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 170 0 1 {name=l11 lab=cp}
C {lab_pin.sym} 100 230 0 1 {name=l12 lab=base2}
C {sg13g2_pr/cap_cmim.sym} 200 200 0 0 {name=CS1 model=cap_cmim w=6.0e-6 l=6.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 170 0 1 {name=l13 lab=base1}
C {lab_pin.sym} 200 230 0 1 {name=l14 lab=e}
C {sg13g2_pr/cap_cmim.sym} 300 200 0 0 {name=CS2 model=cap_cmim w=6.0e-6 l=6.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 170 0 1 {name=l15 lab=base2}
C {lab_pin.sym} 300 230 0 1 {name=l16 lab=e}
C {sg13g2_pr/rppd.sym} 400 200 0 0 {name=RB1 w=0.5e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 170 0 1 {name=l17 lab=vcc}
C {lab_pin.sym} 400 230 0 1 {name=l18 lab=base1}
C {sg13g2_pr/rppd.sym} 500 200 0 0 {name=RB2 w=0.5e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 170 0 1 {name=l19 lab=vcc}
C {lab_pin.sym} 500 230 0 1 {name=l20 lab=base2}
T {couple 400 fF, shunt 55 fF: n = 1.2 with Cpi} -40 260 0 0 0.2 0.2 {}
T {4 kOhm: bases level with the collectors, 11.5 kOhm across the tank} 360 260 0 0 0.2 0.2 {}

T {varactor} -40 310 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=CV1 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 1 {name=l21 lab=cp}
C {lab_pin.sym} 0 430 0 1 {name=l22 lab=gate_p}
C {sg13g2_pr/cap_cmim.sym} 100 400 0 0 {name=CV2 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 370 0 1 {name=l23 lab=cp}
C {lab_pin.sym} 100 430 0 1 {name=l24 lab=gate_p}
C {sg13g2_pr/cap_cmim.sym} 200 400 0 0 {name=CV3 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 370 0 1 {name=l25 lab=cn}
C {lab_pin.sym} 200 430 0 1 {name=l26 lab=gate_n}
C {sg13g2_pr/cap_cmim.sym} 300 400 0 0 {name=CV4 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 370 0 1 {name=l27 lab=cn}
C {lab_pin.sym} 300 430 0 1 {name=l28 lab=gate_n}
C {sg13g2_pr/rppd.sym} 400 400 0 0 {name=RG1 w=0.5e-6 l=9.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 370 0 1 {name=l29 lab=gate_p}
C {lab_pin.sym} 400 430 0 1 {name=l30 lab=vss}
C {sg13g2_pr/rppd.sym} 500 400 0 0 {name=RG2 w=0.5e-6 l=9.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 370 0 1 {name=l31 lab=gate_n}
C {lab_pin.sym} 500 430 0 1 {name=l32 lab=vss}
T {4 pF per side: the series cap keeps most of the varicap span} -40 460 0 0 0.2 0.2 {}
T {5 kOhm: gates at 0 V, FM noise of the bias kept low} 360 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_svaricap.sym} 0 600 0 0 {name=CVAR1 model=sg13_hv_svaricap w=9.74e-6 l=0.8e-6 Nx=10 spiceprefix=X}
C {lab_pin.sym} -40 600 0 0 {name=l33 lab=gate_p}
C {lab_pin.sym} 0 570 0 1 {name=l34 lab=vtune}
C {lab_pin.sym} 40 600 0 1 {name=l35 lab=gate_n}
C {lab_pin.sym} 0 630 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_svaricap.sym} 150 600 0 0 {name=CVAR2 model=sg13_hv_svaricap w=9.74e-6 l=0.8e-6 Nx=10 spiceprefix=X}
C {lab_pin.sym} 110 600 0 0 {name=l37 lab=gate_p}
C {lab_pin.sym} 150 570 0 1 {name=l38 lab=vtune}
C {lab_pin.sym} 190 600 0 1 {name=l39 lab=gate_n}
C {lab_pin.sym} 150 630 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_svaricap.sym} 300 600 0 0 {name=CVAR3 model=sg13_hv_svaricap w=9.74e-6 l=0.8e-6 Nx=10 spiceprefix=X}
C {lab_pin.sym} 260 600 0 0 {name=l41 lab=gate_p}
C {lab_pin.sym} 300 570 0 1 {name=l42 lab=vtune}
C {lab_pin.sym} 340 600 0 1 {name=l43 lab=gate_n}
C {lab_pin.sym} 300 630 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_svaricap.sym} 450 600 0 0 {name=CVAR4 model=sg13_hv_svaricap w=9.74e-6 l=0.8e-6 Nx=10 spiceprefix=X}
C {lab_pin.sym} 410 600 0 0 {name=l45 lab=gate_p}
C {lab_pin.sym} 450 570 0 1 {name=l46 lab=vtune}
C {lab_pin.sym} 490 600 0 1 {name=l47 lab=gate_n}
C {lab_pin.sym} 450 630 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_svaricap.sym} 600 600 0 0 {name=CVAR5 model=sg13_hv_svaricap w=9.74e-6 l=0.8e-6 Nx=10 spiceprefix=X}
C {lab_pin.sym} 560 600 0 0 {name=l49 lab=gate_p}
C {lab_pin.sym} 600 570 0 1 {name=l50 lab=vtune}
C {lab_pin.sym} 640 600 0 1 {name=l51 lab=gate_n}
C {lab_pin.sym} 600 630 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_svaricap.sym} 750 600 0 0 {name=CVAR6 model=sg13_hv_svaricap w=9.74e-6 l=0.8e-6 Nx=10 spiceprefix=X}
C {lab_pin.sym} 710 600 0 0 {name=l53 lab=gate_p}
C {lab_pin.sym} 750 570 0 1 {name=l54 lab=vtune}
C {lab_pin.sym} 790 600 0 1 {name=l55 lab=gate_n}
C {lab_pin.sym} 750 630 0 1 {name=l56 lab=vss}
T {six varicaps: span about 1.8 bank steps at bands 6 and 7} -40 650 0 0 0.2 0.2 {}
T {The symbol lists G2 bn G1 NW but the model is G1 W G2 bn, so the top pin is the well (vtune) and the bottom pin is the substrate.} -40 680 0 0 0.2 0.2 {}

T {trim} 600 310 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 600 400 0 0 {name=CTRIM model=cap_cmim w=10.2e-6 l=10.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 370 0 1 {name=l57 lab=cp}
C {lab_pin.sym} 600 430 0 1 {name=l58 lab=cn}
T {0.16 pF: lands band 0 of the drawn core at 2.66 GHz (2.58 GHz at slow), with its own wiring of about 90 fF on each tank node} 640 400 0 0 0.2 0.2 {}

T {band bank, unit 0 is bit 0, units 1 and 2 bit 1, units 3 to 6 bit 2} -40 720 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=CA0 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 1 {name=l59 lab=cp}
C {lab_pin.sym} 0 830 0 1 {name=l60 lab=plate_p0}
C {sg13g2_pr/cap_cmim.sym} 100 800 0 0 {name=CB0 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 770 0 1 {name=l61 lab=cn}
C {lab_pin.sym} 100 830 0 1 {name=l62 lab=plate_n0}
C {sg13g2_pr/cap_cmim.sym} 200 800 0 0 {name=CP0 model=cap_cmim w=13.0e-6 l=13.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 770 0 1 {name=l63 lab=plate_p0}
C {lab_pin.sym} 200 830 0 1 {name=l64 lab=plate_n0}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=MS0 l=0.45u w=340u ng=34 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l65 lab=plate_p0}
C {lab_pin.sym} -20 1000 0 0 {name=l66 lab=bank_gate0}
C {lab_pin.sym} 20 1030 0 1 {name=l67 lab=plate_n0}
C {lab_pin.sym} 20 1000 0 1 {name=l68 lab=vss}
C {sg13g2_pr/rppd.sym} 100 1000 0 0 {name=RA0 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 970 0 1 {name=l69 lab=plate_p0}
C {lab_pin.sym} 100 1030 0 1 {name=l70 lab=bank_bias0}
C {sg13g2_pr/rppd.sym} 200 1000 0 0 {name=RN0 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 970 0 1 {name=l71 lab=plate_n0}
C {lab_pin.sym} 200 1030 0 1 {name=l72 lab=bank_bias0}

C {sg13g2_pr/cap_cmim.sym} 300 800 0 0 {name=CA1 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 770 0 1 {name=l73 lab=cp}
C {lab_pin.sym} 300 830 0 1 {name=l74 lab=plate_p1}
C {sg13g2_pr/cap_cmim.sym} 400 800 0 0 {name=CB1 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 770 0 1 {name=l75 lab=cn}
C {lab_pin.sym} 400 830 0 1 {name=l76 lab=plate_n1}
C {sg13g2_pr/cap_cmim.sym} 500 800 0 0 {name=CP1 model=cap_cmim w=13.0e-6 l=13.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 770 0 1 {name=l77 lab=plate_p1}
C {lab_pin.sym} 500 830 0 1 {name=l78 lab=plate_n1}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1000 0 0 {name=MS1 l=0.45u w=340u ng=34 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 1 {name=l79 lab=plate_p1}
C {lab_pin.sym} 280 1000 0 0 {name=l80 lab=bank_gate1}
C {lab_pin.sym} 320 1030 0 1 {name=l81 lab=plate_n1}
C {lab_pin.sym} 320 1000 0 1 {name=l82 lab=vss}
C {sg13g2_pr/rppd.sym} 400 1000 0 0 {name=RA1 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 970 0 1 {name=l83 lab=plate_p1}
C {lab_pin.sym} 400 1030 0 1 {name=l84 lab=bank_bias1}
C {sg13g2_pr/rppd.sym} 500 1000 0 0 {name=RN1 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 970 0 1 {name=l85 lab=plate_n1}
C {lab_pin.sym} 500 1030 0 1 {name=l86 lab=bank_bias1}

C {sg13g2_pr/cap_cmim.sym} 600 800 0 0 {name=CA2 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 770 0 1 {name=l87 lab=cp}
C {lab_pin.sym} 600 830 0 1 {name=l88 lab=plate_p2}
C {sg13g2_pr/cap_cmim.sym} 700 800 0 0 {name=CB2 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 770 0 1 {name=l89 lab=cn}
C {lab_pin.sym} 700 830 0 1 {name=l90 lab=plate_n2}
C {sg13g2_pr/cap_cmim.sym} 800 800 0 0 {name=CP2 model=cap_cmim w=13.0e-6 l=13.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 770 0 1 {name=l91 lab=plate_p2}
C {lab_pin.sym} 800 830 0 1 {name=l92 lab=plate_n2}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1000 0 0 {name=MS2 l=0.45u w=340u ng=34 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l93 lab=plate_p2}
C {lab_pin.sym} 580 1000 0 0 {name=l94 lab=bank_gate1}
C {lab_pin.sym} 620 1030 0 1 {name=l95 lab=plate_n2}
C {lab_pin.sym} 620 1000 0 1 {name=l96 lab=vss}
C {sg13g2_pr/rppd.sym} 700 1000 0 0 {name=RA2 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 970 0 1 {name=l97 lab=plate_p2}
C {lab_pin.sym} 700 1030 0 1 {name=l98 lab=bank_bias1}
C {sg13g2_pr/rppd.sym} 800 1000 0 0 {name=RN2 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 970 0 1 {name=l99 lab=plate_n2}
C {lab_pin.sym} 800 1030 0 1 {name=l100 lab=bank_bias1}

C {sg13g2_pr/cap_cmim.sym} 900 800 0 0 {name=CA3 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 770 0 1 {name=l101 lab=cp}
C {lab_pin.sym} 900 830 0 1 {name=l102 lab=plate_p3}
C {sg13g2_pr/cap_cmim.sym} 1000 800 0 0 {name=CB3 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 770 0 1 {name=l103 lab=cn}
C {lab_pin.sym} 1000 830 0 1 {name=l104 lab=plate_n3}
C {sg13g2_pr/cap_cmim.sym} 1100 800 0 0 {name=CP3 model=cap_cmim w=13.0e-6 l=13.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 770 0 1 {name=l105 lab=plate_p3}
C {lab_pin.sym} 1100 830 0 1 {name=l106 lab=plate_n3}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1000 0 0 {name=MS3 l=0.45u w=340u ng=34 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 970 0 1 {name=l107 lab=plate_p3}
C {lab_pin.sym} 880 1000 0 0 {name=l108 lab=bank_gate2}
C {lab_pin.sym} 920 1030 0 1 {name=l109 lab=plate_n3}
C {lab_pin.sym} 920 1000 0 1 {name=l110 lab=vss}
C {sg13g2_pr/rppd.sym} 1000 1000 0 0 {name=RA3 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 970 0 1 {name=l111 lab=plate_p3}
C {lab_pin.sym} 1000 1030 0 1 {name=l112 lab=bank_bias2}
C {sg13g2_pr/rppd.sym} 1100 1000 0 0 {name=RN3 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 970 0 1 {name=l113 lab=plate_n3}
C {lab_pin.sym} 1100 1030 0 1 {name=l114 lab=bank_bias2}

C {sg13g2_pr/cap_cmim.sym} 1200 800 0 0 {name=CA4 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 770 0 1 {name=l115 lab=cp}
C {lab_pin.sym} 1200 830 0 1 {name=l116 lab=plate_p4}
C {sg13g2_pr/cap_cmim.sym} 1300 800 0 0 {name=CB4 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 770 0 1 {name=l117 lab=cn}
C {lab_pin.sym} 1300 830 0 1 {name=l118 lab=plate_n4}
C {sg13g2_pr/cap_cmim.sym} 1400 800 0 0 {name=CP4 model=cap_cmim w=13.0e-6 l=13.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 770 0 1 {name=l119 lab=plate_p4}
C {lab_pin.sym} 1400 830 0 1 {name=l120 lab=plate_n4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1000 0 0 {name=MS4 l=0.45u w=340u ng=34 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l121 lab=plate_p4}
C {lab_pin.sym} 1180 1000 0 0 {name=l122 lab=bank_gate2}
C {lab_pin.sym} 1220 1030 0 1 {name=l123 lab=plate_n4}
C {lab_pin.sym} 1220 1000 0 1 {name=l124 lab=vss}
C {sg13g2_pr/rppd.sym} 1300 1000 0 0 {name=RA4 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 970 0 1 {name=l125 lab=plate_p4}
C {lab_pin.sym} 1300 1030 0 1 {name=l126 lab=bank_bias2}
C {sg13g2_pr/rppd.sym} 1400 1000 0 0 {name=RN4 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 970 0 1 {name=l127 lab=plate_n4}
C {lab_pin.sym} 1400 1030 0 1 {name=l128 lab=bank_bias2}

C {sg13g2_pr/cap_cmim.sym} 1500 800 0 0 {name=CA5 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 770 0 1 {name=l129 lab=cp}
C {lab_pin.sym} 1500 830 0 1 {name=l130 lab=plate_p5}
C {sg13g2_pr/cap_cmim.sym} 1600 800 0 0 {name=CB5 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 770 0 1 {name=l131 lab=cn}
C {lab_pin.sym} 1600 830 0 1 {name=l132 lab=plate_n5}
C {sg13g2_pr/cap_cmim.sym} 1700 800 0 0 {name=CP5 model=cap_cmim w=13.0e-6 l=13.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 770 0 1 {name=l133 lab=plate_p5}
C {lab_pin.sym} 1700 830 0 1 {name=l134 lab=plate_n5}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1000 0 0 {name=MS5 l=0.45u w=340u ng=34 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 970 0 1 {name=l135 lab=plate_p5}
C {lab_pin.sym} 1480 1000 0 0 {name=l136 lab=bank_gate2}
C {lab_pin.sym} 1520 1030 0 1 {name=l137 lab=plate_n5}
C {lab_pin.sym} 1520 1000 0 1 {name=l138 lab=vss}
C {sg13g2_pr/rppd.sym} 1600 1000 0 0 {name=RA5 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 970 0 1 {name=l139 lab=plate_p5}
C {lab_pin.sym} 1600 1030 0 1 {name=l140 lab=bank_bias2}
C {sg13g2_pr/rppd.sym} 1700 1000 0 0 {name=RN5 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 970 0 1 {name=l141 lab=plate_n5}
C {lab_pin.sym} 1700 1030 0 1 {name=l142 lab=bank_bias2}

C {sg13g2_pr/cap_cmim.sym} 1800 800 0 0 {name=CA6 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 770 0 1 {name=l143 lab=cp}
C {lab_pin.sym} 1800 830 0 1 {name=l144 lab=plate_p6}
C {sg13g2_pr/cap_cmim.sym} 1900 800 0 0 {name=CB6 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 770 0 1 {name=l145 lab=cn}
C {lab_pin.sym} 1900 830 0 1 {name=l146 lab=plate_n6}
C {sg13g2_pr/cap_cmim.sym} 2000 800 0 0 {name=CP6 model=cap_cmim w=13.0e-6 l=13.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 770 0 1 {name=l147 lab=plate_p6}
C {lab_pin.sym} 2000 830 0 1 {name=l148 lab=plate_n6}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1000 0 0 {name=MS6 l=0.45u w=340u ng=34 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 970 0 1 {name=l149 lab=plate_p6}
C {lab_pin.sym} 1780 1000 0 0 {name=l150 lab=bank_gate2}
C {lab_pin.sym} 1820 1030 0 1 {name=l151 lab=plate_n6}
C {lab_pin.sym} 1820 1000 0 1 {name=l152 lab=vss}
C {sg13g2_pr/rppd.sym} 1900 1000 0 0 {name=RA6 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 970 0 1 {name=l153 lab=plate_p6}
C {lab_pin.sym} 1900 1030 0 1 {name=l154 lab=bank_bias2}
C {sg13g2_pr/rppd.sym} 2000 1000 0 0 {name=RN6 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 970 0 1 {name=l155 lab=plate_n6}
C {lab_pin.sym} 2000 1030 0 1 {name=l156 lab=bank_bias2}

T {unit as drawn: 0.245 pF on and 0.149 pF off across the tank, step 0.096 pF} -40 1080 0 0 0.2 0.2 {}
T {340/0.45 switch: Q 30 when on. Its loss pulls R_p in band 7 down to about 225 Ohm, so that I R_p and V_BC stay level with band 0.} -40 1105 0 0 0.2 0.2 {}
T {0.26 pF across the switch sets the off capacitance, on/off ratio 1.64. It is sized with the drawn switch, which adds about 26 fF between the plates (the schematic alone gives 0.138 pF off).} -40 1130 0 0 0.2 0.2 {}
T {20 kOhm: plates at 0 V when on, at vcc when off, which reverse biases the junctions} -40 1155 0 0 0.2 0.2 {}

T {bank drivers, band_k = 1 turns bit k on} -40 1210 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1300 0 0 {name=MP0 l=0.45u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l157 lab=vcc}
C {lab_pin.sym} -20 1300 0 0 {name=l158 lab=band0}
C {lab_pin.sym} 20 1330 0 1 {name=l159 lab=bank_bias0}
C {lab_pin.sym} 20 1300 0 1 {name=l160 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1450 0 0 {name=MN0 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1420 0 1 {name=l161 lab=bank_bias0}
C {lab_pin.sym} -20 1450 0 0 {name=l162 lab=band0}
C {lab_pin.sym} 20 1480 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 20 1450 0 1 {name=l164 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1300 0 0 {name=MPG0 l=0.45u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1270 0 1 {name=l165 lab=vcc}
C {lab_pin.sym} 180 1300 0 0 {name=l166 lab=bank_bias0}
C {lab_pin.sym} 220 1330 0 1 {name=l167 lab=bank_gate0}
C {lab_pin.sym} 220 1300 0 1 {name=l168 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1450 0 0 {name=MNG0 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1420 0 1 {name=l169 lab=bank_gate0}
C {lab_pin.sym} 180 1450 0 0 {name=l170 lab=bank_bias0}
C {lab_pin.sym} 220 1480 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 220 1450 0 1 {name=l172 lab=vss}

C {sg13g2_pr/sg13_hv_pmos.sym} 400 1300 0 0 {name=MP1 l=0.45u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1270 0 1 {name=l173 lab=vcc}
C {lab_pin.sym} 380 1300 0 0 {name=l174 lab=band1}
C {lab_pin.sym} 420 1330 0 1 {name=l175 lab=bank_bias1}
C {lab_pin.sym} 420 1300 0 1 {name=l176 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1450 0 0 {name=MN1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1420 0 1 {name=l177 lab=bank_bias1}
C {lab_pin.sym} 380 1450 0 0 {name=l178 lab=band1}
C {lab_pin.sym} 420 1480 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 420 1450 0 1 {name=l180 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1300 0 0 {name=MPG1 l=0.45u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1270 0 1 {name=l181 lab=vcc}
C {lab_pin.sym} 580 1300 0 0 {name=l182 lab=bank_bias1}
C {lab_pin.sym} 620 1330 0 1 {name=l183 lab=bank_gate1}
C {lab_pin.sym} 620 1300 0 1 {name=l184 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1450 0 0 {name=MNG1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1420 0 1 {name=l185 lab=bank_gate1}
C {lab_pin.sym} 580 1450 0 0 {name=l186 lab=bank_bias1}
C {lab_pin.sym} 620 1480 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 620 1450 0 1 {name=l188 lab=vss}

C {sg13g2_pr/sg13_hv_pmos.sym} 800 1300 0 0 {name=MP2 l=0.45u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1270 0 1 {name=l189 lab=vcc}
C {lab_pin.sym} 780 1300 0 0 {name=l190 lab=band2}
C {lab_pin.sym} 820 1330 0 1 {name=l191 lab=bank_bias2}
C {lab_pin.sym} 820 1300 0 1 {name=l192 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1450 0 0 {name=MN2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1420 0 1 {name=l193 lab=bank_bias2}
C {lab_pin.sym} 780 1450 0 0 {name=l194 lab=band2}
C {lab_pin.sym} 820 1480 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 820 1450 0 1 {name=l196 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1300 0 0 {name=MPG2 l=0.45u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1270 0 1 {name=l197 lab=vcc}
C {lab_pin.sym} 980 1300 0 0 {name=l198 lab=bank_bias2}
C {lab_pin.sym} 1020 1330 0 1 {name=l199 lab=bank_gate2}
C {lab_pin.sym} 1020 1300 0 1 {name=l200 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1450 0 0 {name=MNG2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1420 0 1 {name=l201 lab=bank_gate2}
C {lab_pin.sym} 980 1450 0 0 {name=l202 lab=bank_bias2}
C {lab_pin.sym} 1020 1480 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 1020 1450 0 1 {name=l204 lab=vss}
T {small inverters: the bank is set between packets, so edges may be slow} -40 1520 0 0 0.2 0.2 {}
