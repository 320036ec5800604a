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
C {sg13g2_pr/npn13G2.sym} 100 0 0 0 {name=QR2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 120 -30 0 0 {name=l5 lab=iref}
C {lab_pin.sym} 80 0 0 0 {name=l6 lab=iref}
C {lab_pin.sym} 120 30 0 0 {name=l7 lab=eref}
C {lab_pin.sym} 120 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=QR3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 -30 0 0 {name=l9 lab=iref}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=iref}
C {lab_pin.sym} 220 30 0 0 {name=l11 lab=eref}
C {lab_pin.sym} 220 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=QR4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 -30 0 0 {name=l13 lab=iref}
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=iref}
C {lab_pin.sym} 320 30 0 0 {name=l15 lab=eref}
C {lab_pin.sym} 320 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=QR5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 -30 0 0 {name=l17 lab=iref}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=iref}
C {lab_pin.sym} 420 30 0 0 {name=l19 lab=eref}
C {lab_pin.sym} 420 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/npn13G2.sym} 500 0 0 0 {name=QR6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 -30 0 0 {name=l21 lab=iref}
C {lab_pin.sym} 480 0 0 0 {name=l22 lab=iref}
C {lab_pin.sym} 520 30 0 0 {name=l23 lab=eref}
C {lab_pin.sym} 520 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=QR7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -30 0 0 {name=l25 lab=iref}
C {lab_pin.sym} 580 0 0 0 {name=l26 lab=iref}
C {lab_pin.sym} 620 30 0 0 {name=l27 lab=eref}
C {lab_pin.sym} 620 0 0 0 {name=l28 lab=vss}
C {sg13g2_pr/npn13G2.sym} 700 0 0 0 {name=QR8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 720 -30 0 0 {name=l29 lab=iref}
C {lab_pin.sym} 680 0 0 0 {name=l30 lab=iref}
C {lab_pin.sym} 720 30 0 0 {name=l31 lab=eref}
C {lab_pin.sym} 720 0 0 0 {name=l32 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 100 0 0 {name=QR9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 70 0 0 {name=l33 lab=iref}
C {lab_pin.sym} -20 100 0 0 {name=l34 lab=iref}
C {lab_pin.sym} 20 130 0 0 {name=l35 lab=eref}
C {lab_pin.sym} 20 100 0 0 {name=l36 lab=vss}
C {sg13g2_pr/npn13G2.sym} 100 100 0 0 {name=QR10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 120 70 0 0 {name=l37 lab=iref}
C {lab_pin.sym} 80 100 0 0 {name=l38 lab=iref}
C {lab_pin.sym} 120 130 0 0 {name=l39 lab=eref}
C {lab_pin.sym} 120 100 0 0 {name=l40 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 100 0 0 {name=QR11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 70 0 0 {name=l41 lab=iref}
C {lab_pin.sym} 180 100 0 0 {name=l42 lab=iref}
C {lab_pin.sym} 220 130 0 0 {name=l43 lab=eref}
C {lab_pin.sym} 220 100 0 0 {name=l44 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 100 0 0 {name=QR12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 70 0 0 {name=l45 lab=iref}
C {lab_pin.sym} 280 100 0 0 {name=l46 lab=iref}
C {lab_pin.sym} 320 130 0 0 {name=l47 lab=eref}
C {lab_pin.sym} 320 100 0 0 {name=l48 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 100 0 0 {name=QR13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 70 0 0 {name=l49 lab=iref}
C {lab_pin.sym} 380 100 0 0 {name=l50 lab=iref}
C {lab_pin.sym} 420 130 0 0 {name=l51 lab=eref}
C {lab_pin.sym} 420 100 0 0 {name=l52 lab=vss}
C {sg13g2_pr/npn13G2.sym} 500 100 0 0 {name=QR14 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 70 0 0 {name=l53 lab=iref}
C {lab_pin.sym} 480 100 0 0 {name=l54 lab=iref}
C {lab_pin.sym} 520 130 0 0 {name=l55 lab=eref}
C {lab_pin.sym} 520 100 0 0 {name=l56 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 100 0 0 {name=QR15 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 70 0 0 {name=l57 lab=iref}
C {lab_pin.sym} 580 100 0 0 {name=l58 lab=iref}
C {lab_pin.sym} 620 130 0 0 {name=l59 lab=eref}
C {lab_pin.sym} 620 100 0 0 {name=l60 lab=vss}
C {sg13g2_pr/npn13G2.sym} 700 100 0 0 {name=QR16 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 720 70 0 0 {name=l61 lab=iref}
C {lab_pin.sym} 680 100 0 0 {name=l62 lab=iref}
C {lab_pin.sym} 720 130 0 0 {name=l63 lab=eref}
C {lab_pin.sym} 720 100 0 0 {name=l64 lab=vss}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=RR w=4e-6 l=123.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 0 {name=l65 lab=eref}
C {lab_pin.sym} 0 330 0 0 {name=l66 lab=eref0}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 300 0 0 {name=MR1 l=0.45u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l67 lab=eref0}
C {lab_pin.sym} 180 300 0 0 {name=l68 lab=vcc}
C {lab_pin.sym} 220 330 0 0 {name=l69 lab=eref1}
C {lab_pin.sym} 220 300 0 0 {name=l70 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 500 0 0 {name=MR2 l=0.45u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 470 0 0 {name=l71 lab=eref1}
C {lab_pin.sym} 180 500 0 0 {name=l72 lab=vcc}
C {lab_pin.sym} 220 530 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 220 500 0 0 {name=l74 lab=vss}
T {iref diode: 16 x Nx 1 at 1.56 uA. The kit spreads npn area by 10 % per instance whatever its Nx, so every unit is four instances} -60 600 0 0 0.2 0.2 {}
T {emitter resistors drop 0.2 V (32 kOhm a unit): divides the npn spread by 8.7 and keeps the forward V_BC of the units under 0.7 V at ss, -20 C} -60 630 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 0 0 0 {name=QU1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 -30 0 0 {name=l75 lab=sum}
C {lab_pin.sym} 980 0 0 0 {name=l76 lab=iref}
C {lab_pin.sym} 1020 30 0 0 {name=l77 lab=eu}
C {lab_pin.sym} 1020 0 0 0 {name=l78 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1100 0 0 0 {name=QU2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1120 -30 0 0 {name=l79 lab=sum}
C {lab_pin.sym} 1080 0 0 0 {name=l80 lab=iref}
C {lab_pin.sym} 1120 30 0 0 {name=l81 lab=eu}
C {lab_pin.sym} 1120 0 0 0 {name=l82 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=QU3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 -30 0 0 {name=l83 lab=sum}
C {lab_pin.sym} 1180 0 0 0 {name=l84 lab=iref}
C {lab_pin.sym} 1220 30 0 0 {name=l85 lab=eu}
C {lab_pin.sym} 1220 0 0 0 {name=l86 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1300 0 0 0 {name=QU4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1320 -30 0 0 {name=l87 lab=sum}
C {lab_pin.sym} 1280 0 0 0 {name=l88 lab=iref}
C {lab_pin.sym} 1320 30 0 0 {name=l89 lab=eu}
C {lab_pin.sym} 1320 0 0 0 {name=l90 lab=vss}
C {sg13g2_pr/rppd.sym} 1000 400 0 0 {name=RDU w=1e-6 l=123.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 370 0 0 {name=l91 lab=eu}
C {lab_pin.sym} 1000 430 0 0 {name=l92 lab=eu0}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 400 0 0 {name=MSU1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l93 lab=eu0}
C {lab_pin.sym} 1180 400 0 0 {name=l94 lab=en}
C {lab_pin.sym} 1220 430 0 0 {name=l95 lab=eu1}
C {lab_pin.sym} 1220 400 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 600 0 0 {name=MSU2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l97 lab=eu1}
C {lab_pin.sym} 1180 600 0 0 {name=l98 lab=vcc}
C {lab_pin.sym} 1220 630 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l100 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 0 0 0 {name=QA1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 -30 0 0 {name=l101 lab=sum}
C {lab_pin.sym} 1580 0 0 0 {name=l102 lab=iref}
C {lab_pin.sym} 1620 30 0 0 {name=l103 lab=ea}
C {lab_pin.sym} 1620 0 0 0 {name=l104 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1700 0 0 0 {name=QA2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1720 -30 0 0 {name=l105 lab=sum}
C {lab_pin.sym} 1680 0 0 0 {name=l106 lab=iref}
C {lab_pin.sym} 1720 30 0 0 {name=l107 lab=ea}
C {lab_pin.sym} 1720 0 0 0 {name=l108 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1800 0 0 0 {name=QA3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 -30 0 0 {name=l109 lab=sum}
C {lab_pin.sym} 1780 0 0 0 {name=l110 lab=iref}
C {lab_pin.sym} 1820 30 0 0 {name=l111 lab=ea}
C {lab_pin.sym} 1820 0 0 0 {name=l112 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1900 0 0 0 {name=QA4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1920 -30 0 0 {name=l113 lab=sum}
C {lab_pin.sym} 1880 0 0 0 {name=l114 lab=iref}
C {lab_pin.sym} 1920 30 0 0 {name=l115 lab=ea}
C {lab_pin.sym} 1920 0 0 0 {name=l116 lab=vss}
C {sg13g2_pr/rppd.sym} 1600 400 0 0 {name=RDA w=1e-6 l=123.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 370 0 0 {name=l117 lab=ea}
C {lab_pin.sym} 1600 430 0 0 {name=l118 lab=ea0}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 400 0 0 {name=MSA1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 0 {name=l119 lab=ea0}
C {lab_pin.sym} 1780 400 0 0 {name=l120 lab=en}
C {lab_pin.sym} 1820 430 0 0 {name=l121 lab=ea1}
C {lab_pin.sym} 1820 400 0 0 {name=l122 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 600 0 0 {name=MSA2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l123 lab=ea1}
C {lab_pin.sym} 1780 600 0 0 {name=l124 lab=bias0}
C {lab_pin.sym} 1820 630 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 1820 600 0 0 {name=l126 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2200 0 0 0 {name=QB1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2220 -30 0 0 {name=l127 lab=sum}
C {lab_pin.sym} 2180 0 0 0 {name=l128 lab=iref}
C {lab_pin.sym} 2220 30 0 0 {name=l129 lab=eb}
C {lab_pin.sym} 2220 0 0 0 {name=l130 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2300 0 0 0 {name=QB2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2320 -30 0 0 {name=l131 lab=sum}
C {lab_pin.sym} 2280 0 0 0 {name=l132 lab=iref}
C {lab_pin.sym} 2320 30 0 0 {name=l133 lab=eb}
C {lab_pin.sym} 2320 0 0 0 {name=l134 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2400 0 0 0 {name=QB3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 -30 0 0 {name=l135 lab=sum}
C {lab_pin.sym} 2380 0 0 0 {name=l136 lab=iref}
C {lab_pin.sym} 2420 30 0 0 {name=l137 lab=eb}
C {lab_pin.sym} 2420 0 0 0 {name=l138 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2500 0 0 0 {name=QB4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2520 -30 0 0 {name=l139 lab=sum}
C {lab_pin.sym} 2480 0 0 0 {name=l140 lab=iref}
C {lab_pin.sym} 2520 30 0 0 {name=l141 lab=eb}
C {lab_pin.sym} 2520 0 0 0 {name=l142 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2600 0 0 0 {name=QB5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2620 -30 0 0 {name=l143 lab=sum}
C {lab_pin.sym} 2580 0 0 0 {name=l144 lab=iref}
C {lab_pin.sym} 2620 30 0 0 {name=l145 lab=eb}
C {lab_pin.sym} 2620 0 0 0 {name=l146 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2700 0 0 0 {name=QB6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2720 -30 0 0 {name=l147 lab=sum}
C {lab_pin.sym} 2680 0 0 0 {name=l148 lab=iref}
C {lab_pin.sym} 2720 30 0 0 {name=l149 lab=eb}
C {lab_pin.sym} 2720 0 0 0 {name=l150 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2800 0 0 0 {name=QB7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2820 -30 0 0 {name=l151 lab=sum}
C {lab_pin.sym} 2780 0 0 0 {name=l152 lab=iref}
C {lab_pin.sym} 2820 30 0 0 {name=l153 lab=eb}
C {lab_pin.sym} 2820 0 0 0 {name=l154 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2900 0 0 0 {name=QB8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2920 -30 0 0 {name=l155 lab=sum}
C {lab_pin.sym} 2880 0 0 0 {name=l156 lab=iref}
C {lab_pin.sym} 2920 30 0 0 {name=l157 lab=eb}
C {lab_pin.sym} 2920 0 0 0 {name=l158 lab=vss}
C {sg13g2_pr/rppd.sym} 2200 400 0 0 {name=RDB w=2e-6 l=123.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 370 0 0 {name=l159 lab=eb}
C {lab_pin.sym} 2200 430 0 0 {name=l160 lab=eb0}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 400 0 0 {name=MSB1 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 370 0 0 {name=l161 lab=eb0}
C {lab_pin.sym} 2380 400 0 0 {name=l162 lab=en}
C {lab_pin.sym} 2420 430 0 0 {name=l163 lab=eb1}
C {lab_pin.sym} 2420 400 0 0 {name=l164 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 600 0 0 {name=MSB2 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 570 0 0 {name=l165 lab=eb1}
C {lab_pin.sym} 2380 600 0 0 {name=l166 lab=bias1}
C {lab_pin.sym} 2420 630 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 2420 600 0 0 {name=l168 lab=vss}
C {sg13g2_pr/npn13G2.sym} 3200 0 0 0 {name=QC1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3220 -30 0 0 {name=l169 lab=sum}
C {lab_pin.sym} 3180 0 0 0 {name=l170 lab=iref}
C {lab_pin.sym} 3220 30 0 0 {name=l171 lab=ec}
C {lab_pin.sym} 3220 0 0 0 {name=l172 lab=vss}
C {sg13g2_pr/npn13G2.sym} 3300 0 0 0 {name=QC2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3320 -30 0 0 {name=l173 lab=sum}
C {lab_pin.sym} 3280 0 0 0 {name=l174 lab=iref}
C {lab_pin.sym} 3320 30 0 0 {name=l175 lab=ec}
C {lab_pin.sym} 3320 0 0 0 {name=l176 lab=vss}
C {sg13g2_pr/npn13G2.sym} 3400 0 0 0 {name=QC3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3420 -30 0 0 {name=l177 lab=sum}
C {lab_pin.sym} 3380 0 0 0 {name=l178 lab=iref}
C {lab_pin.sym} 3420 30 0 0 {name=l179 lab=ec}
C {lab_pin.sym} 3420 0 0 0 {name=l180 lab=vss}
C {sg13g2_pr/npn13G2.sym} 3500 0 0 0 {name=QC4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3520 -30 0 0 {name=l181 lab=sum}
C {lab_pin.sym} 3480 0 0 0 {name=l182 lab=iref}
C {lab_pin.sym} 3520 30 0 0 {name=l183 lab=ec}
C {lab_pin.sym} 3520 0 0 0 {name=l184 lab=vss}
C {sg13g2_pr/npn13G2.sym} 3600 0 0 0 {name=QC5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3620 -30 0 0 {name=l185 lab=sum}
C {lab_pin.sym} 3580 0 0 0 {name=l186 lab=iref}
C {lab_pin.sym} 3620 30 0 0 {name=l187 lab=ec}
C {lab_pin.sym} 3620 0 0 0 {name=l188 lab=vss}
C {sg13g2_pr/npn13G2.sym} 3700 0 0 0 {name=QC6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3720 -30 0 0 {name=l189 lab=sum}
C {lab_pin.sym} 3680 0 0 0 {name=l190 lab=iref}
C {lab_pin.sym} 3720 30 0 0 {name=l191 lab=ec}
C {lab_pin.sym} 3720 0 0 0 {name=l192 lab=vss}
C {sg13g2_pr/npn13G2.sym} 3800 0 0 0 {name=QC7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3820 -30 0 0 {name=l193 lab=sum}
C {lab_pin.sym} 3780 0 0 0 {name=l194 lab=iref}
C {lab_pin.sym} 3820 30 0 0 {name=l195 lab=ec}
C {lab_pin.sym} 3820 0 0 0 {name=l196 lab=vss}
C {sg13g2_pr/npn13G2.sym} 3900 0 0 0 {name=QC8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3920 -30 0 0 {name=l197 lab=sum}
C {lab_pin.sym} 3880 0 0 0 {name=l198 lab=iref}
C {lab_pin.sym} 3920 30 0 0 {name=l199 lab=ec}
C {lab_pin.sym} 3920 0 0 0 {name=l200 lab=vss}
C {sg13g2_pr/npn13G2.sym} 3200 100 0 0 {name=QC9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3220 70 0 0 {name=l201 lab=sum}
C {lab_pin.sym} 3180 100 0 0 {name=l202 lab=iref}
C {lab_pin.sym} 3220 130 0 0 {name=l203 lab=ec}
C {lab_pin.sym} 3220 100 0 0 {name=l204 lab=vss}
C {sg13g2_pr/npn13G2.sym} 3300 100 0 0 {name=QC10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3320 70 0 0 {name=l205 lab=sum}
C {lab_pin.sym} 3280 100 0 0 {name=l206 lab=iref}
C {lab_pin.sym} 3320 130 0 0 {name=l207 lab=ec}
C {lab_pin.sym} 3320 100 0 0 {name=l208 lab=vss}
C {sg13g2_pr/npn13G2.sym} 3400 100 0 0 {name=QC11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3420 70 0 0 {name=l209 lab=sum}
C {lab_pin.sym} 3380 100 0 0 {name=l210 lab=iref}
C {lab_pin.sym} 3420 130 0 0 {name=l211 lab=ec}
C {lab_pin.sym} 3420 100 0 0 {name=l212 lab=vss}
C {sg13g2_pr/npn13G2.sym} 3500 100 0 0 {name=QC12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3520 70 0 0 {name=l213 lab=sum}
C {lab_pin.sym} 3480 100 0 0 {name=l214 lab=iref}
C {lab_pin.sym} 3520 130 0 0 {name=l215 lab=ec}
C {lab_pin.sym} 3520 100 0 0 {name=l216 lab=vss}
C {sg13g2_pr/npn13G2.sym} 3600 100 0 0 {name=QC13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3620 70 0 0 {name=l217 lab=sum}
C {lab_pin.sym} 3580 100 0 0 {name=l218 lab=iref}
C {lab_pin.sym} 3620 130 0 0 {name=l219 lab=ec}
C {lab_pin.sym} 3620 100 0 0 {name=l220 lab=vss}
C {sg13g2_pr/npn13G2.sym} 3700 100 0 0 {name=QC14 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3720 70 0 0 {name=l221 lab=sum}
C {lab_pin.sym} 3680 100 0 0 {name=l222 lab=iref}
C {lab_pin.sym} 3720 130 0 0 {name=l223 lab=ec}
C {lab_pin.sym} 3720 100 0 0 {name=l224 lab=vss}
C {sg13g2_pr/npn13G2.sym} 3800 100 0 0 {name=QC15 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3820 70 0 0 {name=l225 lab=sum}
C {lab_pin.sym} 3780 100 0 0 {name=l226 lab=iref}
C {lab_pin.sym} 3820 130 0 0 {name=l227 lab=ec}
C {lab_pin.sym} 3820 100 0 0 {name=l228 lab=vss}
C {sg13g2_pr/npn13G2.sym} 3900 100 0 0 {name=QC16 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3920 70 0 0 {name=l229 lab=sum}
C {lab_pin.sym} 3880 100 0 0 {name=l230 lab=iref}
C {lab_pin.sym} 3920 130 0 0 {name=l231 lab=ec}
C {lab_pin.sym} 3920 100 0 0 {name=l232 lab=vss}
C {sg13g2_pr/rppd.sym} 3200 400 0 0 {name=RDC w=4e-6 l=123.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 370 0 0 {name=l233 lab=ec}
C {lab_pin.sym} 3200 430 0 0 {name=l234 lab=ec0}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 400 0 0 {name=MSC1 l=0.45u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 370 0 0 {name=l235 lab=ec0}
C {lab_pin.sym} 3380 400 0 0 {name=l236 lab=en}
C {lab_pin.sym} 3420 430 0 0 {name=l237 lab=ec1}
C {lab_pin.sym} 3420 400 0 0 {name=l238 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 600 0 0 {name=MSC2 l=0.45u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 570 0 0 {name=l239 lab=ec1}
C {lab_pin.sym} 3380 600 0 0 {name=l240 lab=bias2}
C {lab_pin.sym} 3420 630 0 0 {name=l241 lab=vss}
C {lab_pin.sym} 3420 600 0 0 {name=l242 lab=vss}
C {sg13g2_pr/npn13G2.sym} 4200 0 0 0 {name=QF1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4220 -30 0 0 {name=l243 lab=pb}
C {lab_pin.sym} 4180 0 0 0 {name=l244 lab=iref}
C {lab_pin.sym} 4220 30 0 0 {name=l245 lab=ef}
C {lab_pin.sym} 4220 0 0 0 {name=l246 lab=vss}
C {sg13g2_pr/npn13G2.sym} 4300 0 0 0 {name=QF2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4320 -30 0 0 {name=l247 lab=pb}
C {lab_pin.sym} 4280 0 0 0 {name=l248 lab=iref}
C {lab_pin.sym} 4320 30 0 0 {name=l249 lab=ef}
C {lab_pin.sym} 4320 0 0 0 {name=l250 lab=vss}
C {sg13g2_pr/npn13G2.sym} 4400 0 0 0 {name=QF3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4420 -30 0 0 {name=l251 lab=pb}
C {lab_pin.sym} 4380 0 0 0 {name=l252 lab=iref}
C {lab_pin.sym} 4420 30 0 0 {name=l253 lab=ef}
C {lab_pin.sym} 4420 0 0 0 {name=l254 lab=vss}
C {sg13g2_pr/npn13G2.sym} 4500 0 0 0 {name=QF4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4520 -30 0 0 {name=l255 lab=pb}
C {lab_pin.sym} 4480 0 0 0 {name=l256 lab=iref}
C {lab_pin.sym} 4520 30 0 0 {name=l257 lab=ef}
C {lab_pin.sym} 4520 0 0 0 {name=l258 lab=vss}
C {sg13g2_pr/rppd.sym} 4200 400 0 0 {name=RDF w=1e-6 l=123.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4200 370 0 0 {name=l259 lab=ef}
C {lab_pin.sym} 4200 430 0 0 {name=l260 lab=ef0}
C {sg13g2_pr/sg13_hv_nmos.sym} 4400 400 0 0 {name=MSF1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 370 0 0 {name=l261 lab=ef0}
C {lab_pin.sym} 4380 400 0 0 {name=l262 lab=en}
C {lab_pin.sym} 4420 430 0 0 {name=l263 lab=ef1}
C {lab_pin.sym} 4420 400 0 0 {name=l264 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4400 600 0 0 {name=MSF2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 570 0 0 {name=l265 lab=ef1}
C {lab_pin.sym} 4380 600 0 0 {name=l266 lab=vcc}
C {lab_pin.sym} 4420 630 0 0 {name=l267 lab=vss}
C {lab_pin.sym} 4420 600 0 0 {name=l268 lab=vss}
T {units 1 + 1 + 2 + 4 and the buffer unit, 4 npn each, switched below the emitter resistor so an off unit draws no base current} 1000 700 0 0 0.2 0.2 {}
T {resistor width follows the unit count at equal length, switches scaled so every branch drops the same} 1000 730 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 -600 0 0 {name=RS1 w=1.914e-6 l=14.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -630 0 0 {name=l269 lab=vcc}
C {lab_pin.sym} 1000 -570 0 0 {name=l270 lab=s1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -500 0 0 {name=MP1 l=1.0u w=68.9u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -470 0 0 {name=l271 lab=sum}
C {lab_pin.sym} 980 -500 0 0 {name=l272 lab=sum}
C {lab_pin.sym} 1020 -530 0 0 {name=l273 lab=s1}
C {lab_pin.sym} 1020 -500 0 0 {name=l274 lab=s1}
C {sg13g2_pr/rppd.sym} 1200 -600 0 0 {name=RS2 w=8e-6 l=14.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -630 0 0 {name=l275 lab=vcc}
C {lab_pin.sym} 1200 -570 0 0 {name=l276 lab=s2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -500 0 0 {name=MP2 l=1.0u w=288u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -470 0 0 {name=l277 lab=tbias}
C {lab_pin.sym} 1180 -500 0 0 {name=l278 lab=sum}
C {lab_pin.sym} 1220 -530 0 0 {name=l279 lab=s2}
C {lab_pin.sym} 1220 -500 0 0 {name=l280 lab=s2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -500 0 0 {name=MPU l=0.7u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -470 0 0 {name=l281 lab=sum}
C {lab_pin.sym} 1380 -500 0 0 {name=l282 lab=en}
C {lab_pin.sym} 1420 -530 0 0 {name=l283 lab=vcc}
C {lab_pin.sym} 1420 -500 0 0 {name=l284 lab=vcc}
T {en low: mirror gates to vcc} 1400 -420 0 0 0.2 0.2 {}
T {1 um gates and 0.1 V across the source resistors hold the mirror spread near 0.4 %. Wells tied to the sources, since body effect cost 45 mV of headroom at ss} 940 -730 0 0 0.2 0.2 {}
T {longer gates would push the wake-up past 150 ns at ss. Diode 4.3 % narrower: returns the iref lost in the PMU 1 MOhm and the tail base current} 940 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 -600 0 0 {name=RSF0 w=0.5e-6 l=14.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -630 0 0 {name=l285 lab=vcc}
C {lab_pin.sym} 1600 -570 0 0 {name=l286 lab=sf0}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -500 0 0 {name=MB0 l=1.0u w=18u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -470 0 0 {name=l287 lab=tbias}
C {lab_pin.sym} 1580 -500 0 0 {name=l288 lab=fg0}
C {lab_pin.sym} 1620 -530 0 0 {name=l289 lab=sf0}
C {lab_pin.sym} 1620 -500 0 0 {name=l290 lab=sf0}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -500 0 0 {name=MG0 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -530 0 0 {name=l291 lab=fg0}
C {lab_pin.sym} 1780 -500 0 0 {name=l292 lab=band0}
C {lab_pin.sym} 1820 -470 0 0 {name=l293 lab=sum}
C {lab_pin.sym} 1820 -500 0 0 {name=l294 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -300 0 0 {name=MK0 l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -270 0 0 {name=l295 lab=sum}
C {lab_pin.sym} 1780 -300 0 0 {name=l296 lab=band0_b}
C {lab_pin.sym} 1820 -330 0 0 {name=l297 lab=fg0}
C {lab_pin.sym} 1820 -300 0 0 {name=l298 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -700 0 0 {name=MH0 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -670 0 0 {name=l299 lab=fg0}
C {lab_pin.sym} 1780 -700 0 0 {name=l300 lab=band0}
C {lab_pin.sym} 1820 -730 0 0 {name=l301 lab=vcc}
C {lab_pin.sym} 1820 -700 0 0 {name=l302 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -700 0 0 {name=MI0P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -670 0 0 {name=l303 lab=band0_b}
C {lab_pin.sym} 1980 -700 0 0 {name=l304 lab=band0}
C {lab_pin.sym} 2020 -730 0 0 {name=l305 lab=vcc}
C {lab_pin.sym} 2020 -700 0 0 {name=l306 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -500 0 0 {name=MI0N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -530 0 0 {name=l307 lab=band0_b}
C {lab_pin.sym} 1980 -500 0 0 {name=l308 lab=band0}
C {lab_pin.sym} 2020 -470 0 0 {name=l309 lab=vss}
C {lab_pin.sym} 2020 -500 0 0 {name=l310 lab=vss}
C {sg13g2_pr/rppd.sym} 2200 -600 0 0 {name=RSF1 w=1e-6 l=14.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 -630 0 0 {name=l311 lab=vcc}
C {lab_pin.sym} 2200 -570 0 0 {name=l312 lab=sf1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -500 0 0 {name=MB1 l=1.0u w=36u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -470 0 0 {name=l313 lab=tbias}
C {lab_pin.sym} 2180 -500 0 0 {name=l314 lab=fg1}
C {lab_pin.sym} 2220 -530 0 0 {name=l315 lab=sf1}
C {lab_pin.sym} 2220 -500 0 0 {name=l316 lab=sf1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -500 0 0 {name=MG1 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -530 0 0 {name=l317 lab=fg1}
C {lab_pin.sym} 2380 -500 0 0 {name=l318 lab=band1}
C {lab_pin.sym} 2420 -470 0 0 {name=l319 lab=sum}
C {lab_pin.sym} 2420 -500 0 0 {name=l320 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -300 0 0 {name=MK1 l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -270 0 0 {name=l321 lab=sum}
C {lab_pin.sym} 2380 -300 0 0 {name=l322 lab=band1_b}
C {lab_pin.sym} 2420 -330 0 0 {name=l323 lab=fg1}
C {lab_pin.sym} 2420 -300 0 0 {name=l324 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -700 0 0 {name=MH1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -670 0 0 {name=l325 lab=fg1}
C {lab_pin.sym} 2380 -700 0 0 {name=l326 lab=band1}
C {lab_pin.sym} 2420 -730 0 0 {name=l327 lab=vcc}
C {lab_pin.sym} 2420 -700 0 0 {name=l328 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -700 0 0 {name=MI1P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -670 0 0 {name=l329 lab=band1_b}
C {lab_pin.sym} 2580 -700 0 0 {name=l330 lab=band1}
C {lab_pin.sym} 2620 -730 0 0 {name=l331 lab=vcc}
C {lab_pin.sym} 2620 -700 0 0 {name=l332 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 -500 0 0 {name=MI1N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -530 0 0 {name=l333 lab=band1_b}
C {lab_pin.sym} 2580 -500 0 0 {name=l334 lab=band1}
C {lab_pin.sym} 2620 -470 0 0 {name=l335 lab=vss}
C {lab_pin.sym} 2620 -500 0 0 {name=l336 lab=vss}
C {sg13g2_pr/rppd.sym} 2800 -600 0 0 {name=RSF2 w=2e-6 l=14.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 -630 0 0 {name=l337 lab=vcc}
C {lab_pin.sym} 2800 -570 0 0 {name=l338 lab=sf2}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 -500 0 0 {name=MB2 l=1.0u w=72u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -470 0 0 {name=l339 lab=tbias}
C {lab_pin.sym} 2780 -500 0 0 {name=l340 lab=fg2}
C {lab_pin.sym} 2820 -530 0 0 {name=l341 lab=sf2}
C {lab_pin.sym} 2820 -500 0 0 {name=l342 lab=sf2}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 -500 0 0 {name=MG2 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -530 0 0 {name=l343 lab=fg2}
C {lab_pin.sym} 2980 -500 0 0 {name=l344 lab=band2}
C {lab_pin.sym} 3020 -470 0 0 {name=l345 lab=sum}
C {lab_pin.sym} 3020 -500 0 0 {name=l346 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -300 0 0 {name=MK2 l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -270 0 0 {name=l347 lab=sum}
C {lab_pin.sym} 2980 -300 0 0 {name=l348 lab=band2_b}
C {lab_pin.sym} 3020 -330 0 0 {name=l349 lab=fg2}
C {lab_pin.sym} 3020 -300 0 0 {name=l350 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -700 0 0 {name=MH2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -670 0 0 {name=l351 lab=fg2}
C {lab_pin.sym} 2980 -700 0 0 {name=l352 lab=band2}
C {lab_pin.sym} 3020 -730 0 0 {name=l353 lab=vcc}
C {lab_pin.sym} 3020 -700 0 0 {name=l354 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 -700 0 0 {name=MI2P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -670 0 0 {name=l355 lab=band2_b}
C {lab_pin.sym} 3180 -700 0 0 {name=l356 lab=band2}
C {lab_pin.sym} 3220 -730 0 0 {name=l357 lab=vcc}
C {lab_pin.sym} 3220 -700 0 0 {name=l358 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 -500 0 0 {name=MI2N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -530 0 0 {name=l359 lab=band2_b}
C {lab_pin.sym} 3180 -500 0 0 {name=l360 lab=band2}
C {lab_pin.sym} 3220 -470 0 0 {name=l361 lab=vss}
C {lab_pin.sym} 3220 -500 0 0 {name=l362 lab=vss}
T {band fingers 1/16, 1/8, 1/4 of the main output with their own source resistors, switched at the gate so no switch drop enters the mirror} 1600 -830 0 0 0.2 0.2 {}
T {6 um transmission gates: the gate must follow sum within the wake-up time} 1600 -800 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3600 -500 0 0 {name=QREP1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3620 -530 0 0 {name=l363 lab=tbias}
C {lab_pin.sym} 3580 -500 0 0 {name=l364 lab=brep}
C {lab_pin.sym} 3620 -470 0 0 {name=l365 lab=erep}
C {lab_pin.sym} 3620 -500 0 0 {name=l366 lab=vss}
C {sg13g2_pr/npn13G2.sym} 3700 -500 0 0 {name=QREP2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3720 -530 0 0 {name=l367 lab=tbias}
C {lab_pin.sym} 3680 -500 0 0 {name=l368 lab=brep}
C {lab_pin.sym} 3720 -470 0 0 {name=l369 lab=erep}
C {lab_pin.sym} 3720 -500 0 0 {name=l370 lab=vss}
C {sg13g2_pr/npn13G2.sym} 3800 -500 0 0 {name=QREP3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3820 -530 0 0 {name=l371 lab=tbias}
C {lab_pin.sym} 3780 -500 0 0 {name=l372 lab=brep}
C {lab_pin.sym} 3820 -470 0 0 {name=l373 lab=erep}
C {lab_pin.sym} 3820 -500 0 0 {name=l374 lab=vss}
C {sg13g2_pr/npn13G2.sym} 3900 -500 0 0 {name=QREP4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3920 -530 0 0 {name=l375 lab=tbias}
C {lab_pin.sym} 3880 -500 0 0 {name=l376 lab=brep}
C {lab_pin.sym} 3920 -470 0 0 {name=l377 lab=erep}
C {lab_pin.sym} 3920 -500 0 0 {name=l378 lab=vss}
C {sg13g2_pr/npn13G2.sym} 4000 -500 0 0 {name=QREP5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4020 -530 0 0 {name=l379 lab=tbias}
C {lab_pin.sym} 3980 -500 0 0 {name=l380 lab=brep}
C {lab_pin.sym} 4020 -470 0 0 {name=l381 lab=erep}
C {lab_pin.sym} 4020 -500 0 0 {name=l382 lab=vss}
C {sg13g2_pr/rppd.sym} 3600 -300 0 0 {name=RB w=1e-6 l=6.69e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 -330 0 0 {name=l383 lab=tbias}
C {lab_pin.sym} 3600 -270 0 0 {name=l384 lab=brep}
T {1.8 kOhm: 12 x the tail filter, same base current drop} 3540 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3900 -300 0 0 {name=RREP w=8e-6 l=12.51e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3900 -330 0 0 {name=l385 lab=erep}
C {lab_pin.sym} 3900 -270 0 0 {name=l386 lab=vss}
T {415 Ohm: 12 x (26 Ohm tail ballast + 8.6 Ohm of ind_rid)} 3840 -210 0 0 0.2 0.2 {}
T {replica 5 x Nx 1 against the 12 x Nx 5 tail: five instances average the per-instance spread} 3540 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4300 -500 0 0 {name=MDT l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4320 -530 0 0 {name=l387 lab=tbias}
C {lab_pin.sym} 4280 -500 0 0 {name=l388 lab=en_b}
C {lab_pin.sym} 4320 -470 0 0 {name=l389 lab=vss}
C {lab_pin.sym} 4320 -500 0 0 {name=l390 lab=vss}
T {en low: tbias to vss} 4300 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4500 -700 0 0 {name=MENP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 -670 0 0 {name=l391 lab=en_b}
C {lab_pin.sym} 4480 -700 0 0 {name=l392 lab=en}
C {lab_pin.sym} 4520 -730 0 0 {name=l393 lab=vcc}
C {lab_pin.sym} 4520 -700 0 0 {name=l394 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 4500 -500 0 0 {name=MENN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 -530 0 0 {name=l395 lab=en_b}
C {lab_pin.sym} 4480 -500 0 0 {name=l396 lab=en}
C {lab_pin.sym} 4520 -470 0 0 {name=l397 lab=vss}
C {lab_pin.sym} 4520 -500 0 0 {name=l398 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 1000 0 0 {name=MPB1 l=0.7u w=12.23u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 1030 0 0 {name=l399 lab=pb}
C {lab_pin.sym} 3580 1000 0 0 {name=l400 lab=pb}
C {lab_pin.sym} 3620 970 0 0 {name=l401 lab=vcc}
C {lab_pin.sym} 3620 1000 0 0 {name=l402 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 1000 0 0 {name=MPB2 l=0.7u w=50.4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 1030 0 0 {name=l403 lab=bbias}
C {lab_pin.sym} 3780 1000 0 0 {name=l404 lab=pb}
C {lab_pin.sym} 3820 970 0 0 {name=l405 lab=vcc}
C {lab_pin.sym} 3820 1000 0 0 {name=l406 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 1000 0 0 {name=MPUB l=0.7u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 1030 0 0 {name=l407 lab=pb}
C {lab_pin.sym} 3980 1000 0 0 {name=l408 lab=en}
C {lab_pin.sym} 4020 970 0 0 {name=l409 lab=vcc}
C {lab_pin.sym} 4020 1000 0 0 {name=l410 lab=vcc}
C {sg13g2_pr/npn13G2.sym} 4200 1000 0 0 {name=QBB model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4220 970 0 0 {name=l411 lab=bbias}
C {lab_pin.sym} 4180 1000 0 0 {name=l412 lab=bbias}
C {lab_pin.sym} 4220 1030 0 0 {name=l413 lab=vss}
C {lab_pin.sym} 4220 1000 0 0 {name=l414 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4400 1000 0 0 {name=MDB l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 970 0 0 {name=l415 lab=bbias}
C {lab_pin.sym} 4380 1000 0 0 {name=l416 lab=en_b}
C {lab_pin.sym} 4420 1030 0 0 {name=l417 lab=vss}
C {lab_pin.sym} 4420 1000 0 0 {name=l418 lab=vss}
T {25 uA into the buffer mirror diode, its PMOS diode 3 % narrower for the PMU 1 MOhm} 3600 1080 0 0 0.2 0.2 {}
