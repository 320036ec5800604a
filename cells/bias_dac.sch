v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vcc}
C {iopin.sym} -600 -340 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -280 0 0 {name=p3 lab=iref}
C {iopin.sym} -600 -220 0 0 {name=p4 lab=en}
C {iopin.sym} -600 -160 0 0 {name=p5 lab=bias0}
C {iopin.sym} -600 -100 0 0 {name=p6 lab=bias1}
C {iopin.sym} -600 -40 0 0 {name=p7 lab=bias2}
C {iopin.sym} -600 20 0 0 {name=p8 lab=band0}
C {iopin.sym} -600 80 0 0 {name=p9 lab=band1}
C {iopin.sym} -600 140 0 0 {name=p10 lab=band2}
C {iopin.sym} -600 200 0 0 {name=p11 lab=tbias}
C {iopin.sym} -600 260 0 0 {name=p12 lab=bbias}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QR1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=eref}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=QR2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=iref}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=iref}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=eref}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=QR3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=iref}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=iref}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=eref}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=QR4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=iref}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=iref}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=eref}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MR1 l=0.45u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l17 lab=eref}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=vcc}
C {lab_pin.sym} 20 230 0 0 {name=l19 lab=eref1}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MR2 l=0.45u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l21 lab=eref1}
C {lab_pin.sym} -20 400 0 0 {name=l22 lab=vcc}
C {lab_pin.sym} 20 430 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l24 lab=vss}
T {iref diode: 4 units share 25 uA, so a unit is 6.25 uA and the DAC stays under 0.4 mA} -60 460 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 0 0 0 {name=QU1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 -30 0 0 {name=l25 lab=sum}
C {lab_pin.sym} 980 0 0 0 {name=l26 lab=iref}
C {lab_pin.sym} 1020 30 0 0 {name=l27 lab=eu}
C {lab_pin.sym} 1020 0 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 200 0 0 {name=MU1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l29 lab=eu}
C {lab_pin.sym} 980 200 0 0 {name=l30 lab=en}
C {lab_pin.sym} 1020 230 0 0 {name=l31 lab=eu1}
C {lab_pin.sym} 1020 200 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 400 0 0 {name=MU2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l33 lab=eu1}
C {lab_pin.sym} 980 400 0 0 {name=l34 lab=vcc}
C {lab_pin.sym} 1020 430 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1020 400 0 0 {name=l36 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1400 0 0 0 {name=QA1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 -30 0 0 {name=l37 lab=sum}
C {lab_pin.sym} 1380 0 0 0 {name=l38 lab=iref}
C {lab_pin.sym} 1420 30 0 0 {name=l39 lab=ea}
C {lab_pin.sym} 1420 0 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 200 0 0 {name=MA1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l41 lab=ea}
C {lab_pin.sym} 1380 200 0 0 {name=l42 lab=en}
C {lab_pin.sym} 1420 230 0 0 {name=l43 lab=ea1}
C {lab_pin.sym} 1420 200 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 400 0 0 {name=MA2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 0 {name=l45 lab=ea1}
C {lab_pin.sym} 1380 400 0 0 {name=l46 lab=bias0}
C {lab_pin.sym} 1420 430 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1420 400 0 0 {name=l48 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1800 0 0 0 {name=QB1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 -30 0 0 {name=l49 lab=sum}
C {lab_pin.sym} 1780 0 0 0 {name=l50 lab=iref}
C {lab_pin.sym} 1820 30 0 0 {name=l51 lab=eb}
C {lab_pin.sym} 1820 0 0 0 {name=l52 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2000 0 0 0 {name=QB2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 -30 0 0 {name=l53 lab=sum}
C {lab_pin.sym} 1980 0 0 0 {name=l54 lab=iref}
C {lab_pin.sym} 2020 30 0 0 {name=l55 lab=eb}
C {lab_pin.sym} 2020 0 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 200 0 0 {name=MB1 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l57 lab=eb}
C {lab_pin.sym} 1780 200 0 0 {name=l58 lab=en}
C {lab_pin.sym} 1820 230 0 0 {name=l59 lab=eb1}
C {lab_pin.sym} 1820 200 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 400 0 0 {name=MB2 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 0 {name=l61 lab=eb1}
C {lab_pin.sym} 1780 400 0 0 {name=l62 lab=bias1}
C {lab_pin.sym} 1820 430 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1820 400 0 0 {name=l64 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2400 0 0 0 {name=QC1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 -30 0 0 {name=l65 lab=sum}
C {lab_pin.sym} 2380 0 0 0 {name=l66 lab=iref}
C {lab_pin.sym} 2420 30 0 0 {name=l67 lab=ec}
C {lab_pin.sym} 2420 0 0 0 {name=l68 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2600 0 0 0 {name=QC2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2620 -30 0 0 {name=l69 lab=sum}
C {lab_pin.sym} 2580 0 0 0 {name=l70 lab=iref}
C {lab_pin.sym} 2620 30 0 0 {name=l71 lab=ec}
C {lab_pin.sym} 2620 0 0 0 {name=l72 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2800 0 0 0 {name=QC3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2820 -30 0 0 {name=l73 lab=sum}
C {lab_pin.sym} 2780 0 0 0 {name=l74 lab=iref}
C {lab_pin.sym} 2820 30 0 0 {name=l75 lab=ec}
C {lab_pin.sym} 2820 0 0 0 {name=l76 lab=vss}
C {sg13g2_pr/npn13G2.sym} 3000 0 0 0 {name=QC4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3020 -30 0 0 {name=l77 lab=sum}
C {lab_pin.sym} 2980 0 0 0 {name=l78 lab=iref}
C {lab_pin.sym} 3020 30 0 0 {name=l79 lab=ec}
C {lab_pin.sym} 3020 0 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 200 0 0 {name=MC1 l=0.45u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 170 0 0 {name=l81 lab=ec}
C {lab_pin.sym} 2380 200 0 0 {name=l82 lab=en}
C {lab_pin.sym} 2420 230 0 0 {name=l83 lab=ec1}
C {lab_pin.sym} 2420 200 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 400 0 0 {name=MC2 l=0.45u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 370 0 0 {name=l85 lab=ec1}
C {lab_pin.sym} 2380 400 0 0 {name=l86 lab=bias2}
C {lab_pin.sym} 2420 430 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 2420 400 0 0 {name=l88 lab=vss}
T {units 1 + 1 + 2 + 4, switched in the emitter so an off unit draws no base current} 1000 460 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3400 0 0 0 {name=QF1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3420 -30 0 0 {name=l89 lab=pb}
C {lab_pin.sym} 3380 0 0 0 {name=l90 lab=iref}
C {lab_pin.sym} 3420 30 0 0 {name=l91 lab=ef}
C {lab_pin.sym} 3420 0 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 200 0 0 {name=MF1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 170 0 0 {name=l93 lab=ef}
C {lab_pin.sym} 3380 200 0 0 {name=l94 lab=en}
C {lab_pin.sym} 3420 230 0 0 {name=l95 lab=ef1}
C {lab_pin.sym} 3420 200 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 400 0 0 {name=MF2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 370 0 0 {name=l97 lab=ef1}
C {lab_pin.sym} 3380 400 0 0 {name=l98 lab=vcc}
C {lab_pin.sym} 3420 430 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 3420 400 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -400 0 0 {name=MP1 l=0.7u w=48.23u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -370 0 0 {name=l101 lab=sum}
C {lab_pin.sym} 980 -400 0 0 {name=l102 lab=sum}
C {lab_pin.sym} 1020 -430 0 0 {name=l103 lab=vcc}
C {lab_pin.sym} 1020 -400 0 0 {name=l104 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -400 0 0 {name=MP2 l=0.7u w=201.6u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -370 0 0 {name=l105 lab=tbias}
C {lab_pin.sym} 1180 -400 0 0 {name=l106 lab=sum}
C {lab_pin.sym} 1220 -430 0 0 {name=l107 lab=vcc}
C {lab_pin.sym} 1220 -400 0 0 {name=l108 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -400 0 0 {name=MPU l=0.7u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -370 0 0 {name=l109 lab=sum}
C {lab_pin.sym} 1380 -400 0 0 {name=l110 lab=en}
C {lab_pin.sym} 1420 -430 0 0 {name=l111 lab=vcc}
C {lab_pin.sym} 1420 -400 0 0 {name=l112 lab=vcc}
T {en low: mirror gates to vcc} 1400 -320 0 0 0.2 0.2 {}
T {12.6/0.7 um fingers: Vsg under 0.95 V at ss, -20 C keeps 0.4 V on the branches, and the short gate lets en reach 95 % of the tail current in under 100 ns. Diode 4.5 % narrower: returns the iref lost in the PMU 1 MOhm and the tail base current} 1000 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -400 0 0 {name=MB0 l=0.7u w=12.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -370 0 0 {name=l113 lab=tbias}
C {lab_pin.sym} 1580 -400 0 0 {name=l114 lab=fg0}
C {lab_pin.sym} 1620 -430 0 0 {name=l115 lab=vcc}
C {lab_pin.sym} 1620 -400 0 0 {name=l116 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -400 0 0 {name=MG0 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -430 0 0 {name=l117 lab=fg0}
C {lab_pin.sym} 1780 -400 0 0 {name=l118 lab=band0}
C {lab_pin.sym} 1820 -370 0 0 {name=l119 lab=sum}
C {lab_pin.sym} 1820 -400 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -200 0 0 {name=MK0 l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -170 0 0 {name=l121 lab=sum}
C {lab_pin.sym} 1780 -200 0 0 {name=l122 lab=band0_b}
C {lab_pin.sym} 1820 -230 0 0 {name=l123 lab=fg0}
C {lab_pin.sym} 1820 -200 0 0 {name=l124 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -600 0 0 {name=MH0 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -570 0 0 {name=l125 lab=fg0}
C {lab_pin.sym} 1780 -600 0 0 {name=l126 lab=band0}
C {lab_pin.sym} 1820 -630 0 0 {name=l127 lab=vcc}
C {lab_pin.sym} 1820 -600 0 0 {name=l128 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -600 0 0 {name=MI0P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -570 0 0 {name=l129 lab=band0_b}
C {lab_pin.sym} 1980 -600 0 0 {name=l130 lab=band0}
C {lab_pin.sym} 2020 -630 0 0 {name=l131 lab=vcc}
C {lab_pin.sym} 2020 -600 0 0 {name=l132 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -400 0 0 {name=MI0N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -430 0 0 {name=l133 lab=band0_b}
C {lab_pin.sym} 1980 -400 0 0 {name=l134 lab=band0}
C {lab_pin.sym} 2020 -370 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 2020 -400 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -400 0 0 {name=MB1 l=0.7u w=25.2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -370 0 0 {name=l137 lab=tbias}
C {lab_pin.sym} 2180 -400 0 0 {name=l138 lab=fg1}
C {lab_pin.sym} 2220 -430 0 0 {name=l139 lab=vcc}
C {lab_pin.sym} 2220 -400 0 0 {name=l140 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -400 0 0 {name=MG1 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -430 0 0 {name=l141 lab=fg1}
C {lab_pin.sym} 2380 -400 0 0 {name=l142 lab=band1}
C {lab_pin.sym} 2420 -370 0 0 {name=l143 lab=sum}
C {lab_pin.sym} 2420 -400 0 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -200 0 0 {name=MK1 l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -170 0 0 {name=l145 lab=sum}
C {lab_pin.sym} 2380 -200 0 0 {name=l146 lab=band1_b}
C {lab_pin.sym} 2420 -230 0 0 {name=l147 lab=fg1}
C {lab_pin.sym} 2420 -200 0 0 {name=l148 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -600 0 0 {name=MH1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -570 0 0 {name=l149 lab=fg1}
C {lab_pin.sym} 2380 -600 0 0 {name=l150 lab=band1}
C {lab_pin.sym} 2420 -630 0 0 {name=l151 lab=vcc}
C {lab_pin.sym} 2420 -600 0 0 {name=l152 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -600 0 0 {name=MI1P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -570 0 0 {name=l153 lab=band1_b}
C {lab_pin.sym} 2580 -600 0 0 {name=l154 lab=band1}
C {lab_pin.sym} 2620 -630 0 0 {name=l155 lab=vcc}
C {lab_pin.sym} 2620 -600 0 0 {name=l156 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 -400 0 0 {name=MI1N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -430 0 0 {name=l157 lab=band1_b}
C {lab_pin.sym} 2580 -400 0 0 {name=l158 lab=band1}
C {lab_pin.sym} 2620 -370 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 2620 -400 0 0 {name=l160 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 -400 0 0 {name=MB2 l=0.7u w=50.4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -370 0 0 {name=l161 lab=tbias}
C {lab_pin.sym} 2780 -400 0 0 {name=l162 lab=fg2}
C {lab_pin.sym} 2820 -430 0 0 {name=l163 lab=vcc}
C {lab_pin.sym} 2820 -400 0 0 {name=l164 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 -400 0 0 {name=MG2 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -430 0 0 {name=l165 lab=fg2}
C {lab_pin.sym} 2980 -400 0 0 {name=l166 lab=band2}
C {lab_pin.sym} 3020 -370 0 0 {name=l167 lab=sum}
C {lab_pin.sym} 3020 -400 0 0 {name=l168 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -200 0 0 {name=MK2 l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -170 0 0 {name=l169 lab=sum}
C {lab_pin.sym} 2980 -200 0 0 {name=l170 lab=band2_b}
C {lab_pin.sym} 3020 -230 0 0 {name=l171 lab=fg2}
C {lab_pin.sym} 3020 -200 0 0 {name=l172 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -600 0 0 {name=MH2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -570 0 0 {name=l173 lab=fg2}
C {lab_pin.sym} 2980 -600 0 0 {name=l174 lab=band2}
C {lab_pin.sym} 3020 -630 0 0 {name=l175 lab=vcc}
C {lab_pin.sym} 3020 -600 0 0 {name=l176 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 -600 0 0 {name=MI2P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -570 0 0 {name=l177 lab=band2_b}
C {lab_pin.sym} 3180 -600 0 0 {name=l178 lab=band2}
C {lab_pin.sym} 3220 -630 0 0 {name=l179 lab=vcc}
C {lab_pin.sym} 3220 -600 0 0 {name=l180 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 -400 0 0 {name=MI2N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -430 0 0 {name=l181 lab=band2_b}
C {lab_pin.sym} 3180 -400 0 0 {name=l182 lab=band2}
C {lab_pin.sym} 3220 -370 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 3220 -400 0 0 {name=l184 lab=vss}
T {band fingers 1/16, 1/8, 1/4 of the main output, switched at the gate so no switch drop enters the mirror. 6 um transmission gates: the gate must follow sum within the wake-up time} 1600 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 4000 -400 0 0 {name=QREP model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4020 -430 0 0 {name=l185 lab=tbias}
C {lab_pin.sym} 3980 -400 0 0 {name=l186 lab=brep}
C {lab_pin.sym} 4020 -370 0 0 {name=l187 lab=erep}
C {lab_pin.sym} 4020 -400 0 0 {name=l188 lab=vss}
C {sg13g2_pr/rppd.sym} 3800 -200 0 0 {name=RB w=1e-6 l=6.69e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3800 -230 0 0 {name=l189 lab=tbias}
C {lab_pin.sym} 3800 -170 0 0 {name=l190 lab=brep}
T {1.8 kOhm: 12 x the tail filter, same base current drop} 3600 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4000 -200 0 0 {name=RREP w=4e-6 l=1.32e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4000 -230 0 0 {name=l191 lab=erep}
C {lab_pin.sym} 4000 -170 0 0 {name=l192 lab=vss}
T {103 Ohm: 12 x the 8.6 Ohm of ind_rid} 4030 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4300 -400 0 0 {name=MDT l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4320 -430 0 0 {name=l193 lab=tbias}
C {lab_pin.sym} 4280 -400 0 0 {name=l194 lab=en_b}
C {lab_pin.sym} 4320 -370 0 0 {name=l195 lab=vss}
C {lab_pin.sym} 4320 -400 0 0 {name=l196 lab=vss}
T {en low: tbias to vss} 4330 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4600 -600 0 0 {name=MENP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4620 -570 0 0 {name=l197 lab=en_b}
C {lab_pin.sym} 4580 -600 0 0 {name=l198 lab=en}
C {lab_pin.sym} 4620 -630 0 0 {name=l199 lab=vcc}
C {lab_pin.sym} 4620 -600 0 0 {name=l200 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 4600 -400 0 0 {name=MENN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 -430 0 0 {name=l201 lab=en_b}
C {lab_pin.sym} 4580 -400 0 0 {name=l202 lab=en}
C {lab_pin.sym} 4620 -370 0 0 {name=l203 lab=vss}
C {lab_pin.sym} 4620 -400 0 0 {name=l204 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 300 0 0 {name=MPB1 l=0.7u w=12.23u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 330 0 0 {name=l205 lab=pb}
C {lab_pin.sym} 3980 300 0 0 {name=l206 lab=pb}
C {lab_pin.sym} 4020 270 0 0 {name=l207 lab=vcc}
C {lab_pin.sym} 4020 300 0 0 {name=l208 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 300 0 0 {name=MPB2 l=0.7u w=50.4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 330 0 0 {name=l209 lab=bbias}
C {lab_pin.sym} 4180 300 0 0 {name=l210 lab=pb}
C {lab_pin.sym} 4220 270 0 0 {name=l211 lab=vcc}
C {lab_pin.sym} 4220 300 0 0 {name=l212 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 4400 300 0 0 {name=MPUB l=0.7u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 330 0 0 {name=l213 lab=pb}
C {lab_pin.sym} 4380 300 0 0 {name=l214 lab=en}
C {lab_pin.sym} 4420 270 0 0 {name=l215 lab=vcc}
C {lab_pin.sym} 4420 300 0 0 {name=l216 lab=vcc}
C {sg13g2_pr/npn13G2.sym} 4600 300 0 0 {name=QBB model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4620 270 0 0 {name=l217 lab=bbias}
C {lab_pin.sym} 4580 300 0 0 {name=l218 lab=bbias}
C {lab_pin.sym} 4620 330 0 0 {name=l219 lab=vss}
C {lab_pin.sym} 4620 300 0 0 {name=l220 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4800 300 0 0 {name=MDB l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 270 0 0 {name=l221 lab=bbias}
C {lab_pin.sym} 4780 300 0 0 {name=l222 lab=en_b}
C {lab_pin.sym} 4820 330 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 4820 300 0 0 {name=l224 lab=vss}
T {25 uA into the buffer mirror diode, its PMOS diode 3 % narrower for the PMU 1 MOhm} 4000 380 0 0 0.2 0.2 {}
