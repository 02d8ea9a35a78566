v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {aubsit_ptat: PTAT current I_P = dVBE/R1} 0 -200 0 0 0.5 0.5 {}
T {Q1 (8 units) and Q2 (64 units) run at equal currents from the cascoded mirror MA, MB. The op-amp forces b to a.} 0 -120 0 0 0.25 0.25 {}
T {VPB and VPBC are the gate biases of every PMOS copy of I_P. A unit copy is w=8u l=2u at VPB with a w=8u l=1u cascode at VPBC.} 0 -95 0 0 0.25 0.25 {}
T {While I_P is below about a quarter of its value, startb is held low and MSI feeds Q1, which pulls VPB down through the op-amp.} 0 -70 0 0 0.25 0.25 {}
T {Once MSU lifts startb, the inverter opens MSW, so that the start-up circuit carries only leakage.} 0 -45 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/lab_pin.sym} -400 0 0 1 {name=l1 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/lab_pin.sym} -400 40 0 1 {name=l2 lab=VSS}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=VPB}
C {devices/lab_pin.sym} -400 80 0 1 {name=l3 lab=VPB}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=VPBC}
C {devices/lab_pin.sym} -400 120 0 1 {name=l4 lab=VPBC}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 150 0 0 {name=MA
w=8u
l=2u
ng=1
m=1}
C {devices/lab_pin.sym} 220 180 0 0 {name=l5 lab=ca}
C {devices/lab_pin.sym} 180 150 0 1 {name=l6 lab=VPB}
C {devices/lab_pin.sym} 220 120 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 220 150 0 0 {name=l8 lab=VDD}
T {core mirror and the unit PMOS copy of I_P, W/L 4, 0.12 V of saturation voltage at 2 uA} 270 105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 150 0 0 {name=MAC
w=8u
l=1u
ng=1
m=1}
C {devices/lab_pin.sym} 1720 180 0 0 {name=l9 lab=a}
C {devices/lab_pin.sym} 1680 150 0 1 {name=l10 lab=VPBC}
C {devices/lab_pin.sym} 1720 120 0 0 {name=l11 lab=ca}
C {devices/lab_pin.sym} 1720 150 0 0 {name=l12 lab=VDD}
T {cascode of MA} 1770 105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 150 0 0 {name=MB
w=8u
l=2u
ng=1
m=1}
C {devices/lab_pin.sym} 3220 180 0 0 {name=l13 lab=cb}
C {devices/lab_pin.sym} 3180 150 0 1 {name=l14 lab=VPB}
C {devices/lab_pin.sym} 3220 120 0 0 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 3220 150 0 0 {name=l16 lab=VDD}
T {core mirror, matched to MA} 3270 105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 150 0 0 {name=MBC
w=8u
l=1u
ng=1
m=1}
C {devices/lab_pin.sym} 4720 180 0 0 {name=l17 lab=b}
C {devices/lab_pin.sym} 4680 150 0 1 {name=l18 lab=VPBC}
C {devices/lab_pin.sym} 4720 120 0 0 {name=l19 lab=cb}
C {devices/lab_pin.sym} 4720 150 0 0 {name=l20 lab=VDD}
T {cascode of MB} 4770 105 0 0 0.2 0.2 {}
C {npn13G2_unit.sym} 200 370 0 0 {name=Q1_0}
C {devices/lab_pin.sym} 220 340 0 0 {name=l21 lab=a}
C {devices/lab_pin.sym} 180 370 0 1 {name=l22 lab=a}
C {devices/lab_pin.sym} 220 400 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 220 370 0 0 {name=l24 lab=VSS}
T {Q1 unit 1 of 8, separate instances so that each draws its own area} 270 325 0 0 0.2 0.2 {}
C {npn13G2_unit.sym} 1700 370 0 0 {name=Q1_1}
C {devices/lab_pin.sym} 1720 340 0 0 {name=l25 lab=a}
C {devices/lab_pin.sym} 1680 370 0 1 {name=l26 lab=a}
C {devices/lab_pin.sym} 1720 400 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 1720 370 0 0 {name=l28 lab=VSS}
T {Q1 unit 2 of 8, separate instances so that each draws its own area} 1770 325 0 0 0.2 0.2 {}
C {npn13G2_unit.sym} 3200 370 0 0 {name=Q1_2}
C {devices/lab_pin.sym} 3220 340 0 0 {name=l29 lab=a}
C {devices/lab_pin.sym} 3180 370 0 1 {name=l30 lab=a}
C {devices/lab_pin.sym} 3220 400 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 3220 370 0 0 {name=l32 lab=VSS}
T {Q1 unit 3 of 8, separate instances so that each draws its own area} 3270 325 0 0 0.2 0.2 {}
C {npn13G2_unit.sym} 4700 370 0 0 {name=Q1_3}
C {devices/lab_pin.sym} 4720 340 0 0 {name=l33 lab=a}
C {devices/lab_pin.sym} 4680 370 0 1 {name=l34 lab=a}
C {devices/lab_pin.sym} 4720 400 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 4720 370 0 0 {name=l36 lab=VSS}
T {Q1 unit 4 of 8, separate instances so that each draws its own area} 4770 325 0 0 0.2 0.2 {}
C {npn13G2_unit.sym} 200 590 0 0 {name=Q1_4}
C {devices/lab_pin.sym} 220 560 0 0 {name=l37 lab=a}
C {devices/lab_pin.sym} 180 590 0 1 {name=l38 lab=a}
C {devices/lab_pin.sym} 220 620 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 220 590 0 0 {name=l40 lab=VSS}
T {Q1 unit 5 of 8, separate instances so that each draws its own area} 270 545 0 0 0.2 0.2 {}
C {npn13G2_unit.sym} 1700 590 0 0 {name=Q1_5}
C {devices/lab_pin.sym} 1720 560 0 0 {name=l41 lab=a}
C {devices/lab_pin.sym} 1680 590 0 1 {name=l42 lab=a}
C {devices/lab_pin.sym} 1720 620 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1720 590 0 0 {name=l44 lab=VSS}
T {Q1 unit 6 of 8, separate instances so that each draws its own area} 1770 545 0 0 0.2 0.2 {}
C {npn13G2_unit.sym} 3200 590 0 0 {name=Q1_6}
C {devices/lab_pin.sym} 3220 560 0 0 {name=l45 lab=a}
C {devices/lab_pin.sym} 3180 590 0 1 {name=l46 lab=a}
C {devices/lab_pin.sym} 3220 620 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 3220 590 0 0 {name=l48 lab=VSS}
T {Q1 unit 7 of 8, separate instances so that each draws its own area} 3270 545 0 0 0.2 0.2 {}
C {npn13G2_unit.sym} 4700 590 0 0 {name=Q1_7}
C {devices/lab_pin.sym} 4720 560 0 0 {name=l49 lab=a}
C {devices/lab_pin.sym} 4680 590 0 1 {name=l50 lab=a}
C {devices/lab_pin.sym} 4720 620 0 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 4720 590 0 0 {name=l52 lab=VSS}
T {Q1 unit 8 of 8, separate instances so that each draws its own area} 4770 545 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 810 0 0 {name=R1
w=1u
l=107u
m=1
b=0
body=VSS}
C {devices/lab_pin.sym} 200 780 0 0 {name=l53 lab=b}
C {devices/lab_pin.sym} 200 840 0 0 {name=l54 lab=e2}
T {R1, 27.7 kOhm, the unit resistor of R2 too, I_P = dVBE/R1 = 2 uA at 30 C} 270 765 0 0 0.2 0.2 {}
C {npn13G2_unit.sym} 1700 810 0 0 {name=Q2_0}
C {devices/lab_pin.sym} 1720 780 0 0 {name=l55 lab=e2}
C {devices/lab_pin.sym} 1680 810 0 1 {name=l56 lab=e2}
C {devices/lab_pin.sym} 1720 840 0 0 {name=l57 lab=VSS}
C {devices/lab_pin.sym} 1720 810 0 0 {name=l58 lab=VSS}
T {Q2 unit 1 of 64} 1770 765 0 0 0.2 0.2 {}
C {npn13G2_unit.sym} 3200 810 0 0 {name=Q2_1}
C {devices/lab_pin.sym} 3220 780 0 0 {name=l59 lab=e2}
C {devices/lab_pin.sym} 3180 810 0 1 {name=l60 lab=e2}
C {devices/lab_pin.sym} 3220 840 0 0 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 3220 810 0 0 {name=l62 lab=VSS}
T {Q2 unit 2 of 64} 3270 765 0 0 0.2 0.2 {}
C {npn13G2_unit.sym} 4700 810 0 0 {name=Q2_2}
C {devices/lab_pin.sym} 4720 780 0 0 {name=l63 lab=e2}
C {devices/lab_pin.sym} 4680 810 0 1 {name=l64 lab=e2}
C {devices/lab_pin.sym} 4720 840 0 0 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 4720 810 0 0 {name=l66 lab=VSS}
T {Q2 unit 3 of 64} 4770 765 0 0 0.2 0.2 {}
C {npn13G2_unit.sym} 200 1030 0 0 {name=Q2_3}
C {devices/lab_pin.sym} 220 1000 0 0 {name=l67 lab=e2}
C {devices/lab_pin.sym} 180 1030 0 1 {name=l68 lab=e2}
C {devices/lab_pin.sym} 220 1060 0 0 {name=l69 lab=VSS}
C {devices/lab_pin.sym} 220 1030 0 0 {name=l70 lab=VSS}
T {Q2 unit 4 of 64} 270 985 0 0 0.2 0.2 {}
C {npn13G2_unit.sym} 1700 1030 0 0 {name=Q2_4}
C {devices/lab_pin.sym} 1720 1000 0 0 {name=l71 lab=e2}
C {devices/lab_pin.sym} 1680 1030 0 1 {name=l72 lab=e2}
C {devices/lab_pin.sym} 1720 1060 0 0 {name=l73 lab=VSS}
C {devices/lab_pin.sym} 1720 1030 0 0 {name=l74 lab=VSS}
T {Q2 unit 5 of 64} 1770 985 0 0 0.2 0.2 {}
C {npn13G2_unit.sym} 3200 1030 0 0 {name=Q2_5}
C {devices/lab_pin.sym} 3220 1000 0 0 {name=l75 lab=e2}
C {devices/lab_pin.sym} 3180 1030 0 1 {name=l76 lab=e2}
C {devices/lab_pin.sym} 3220 1060 0 0 {name=l77 lab=VSS}
C {devices/lab_pin.sym} 3220 1030 0 0 {name=l78 lab=VSS}
T {Q2 unit 6 of 64} 3270 985 0 0 0.2 0.2 {}
C {npn13G2_unit.sym} 4700 1030 0 0 {name=Q2_6}
C {devices/lab_pin.sym} 4720 1000 0 0 {name=l79 lab=e2}
C {devices/lab_pin.sym} 4680 1030 0 1 {name=l80 lab=e2}
C {devices/lab_pin.sym} 4720 1060 0 0 {name=l81 lab=VSS}
C {devices/lab_pin.sym} 4720 1030 0 0 {name=l82 lab=VSS}
T {Q2 unit 7 of 64} 4770 985 0 0 0.2 0.2 {}
C {npn13G2_unit.sym} 200 1250 0 0 {name=Q2_7}
C {devices/lab_pin.sym} 220 1220 0 0 {name=l83 lab=e2}
C {devices/lab_pin.sym} 180 1250 0 1 {name=l84 lab=e2}
C {devices/lab_pin.sym} 220 1280 0 0 {name=l85 lab=VSS}
C {devices/lab_pin.sym} 220 1250 0 0 {name=l86 lab=VSS}
T {Q2 unit 8 of 64} 270 1205 0 0 0.2 0.2 {}
C {npn13G2_unit.sym} 1700 1250 0 0 {name=Q2_8}
C {devices/lab_pin.sym} 1720 1220 0 0 {name=l87 lab=e2}
C {devices/lab_pin.sym} 1680 1250 0 1 {name=l88 lab=e2}
C {devices/lab_pin.sym} 1720 1280 0 0 {name=l89 lab=VSS}
C {devices/lab_pin.sym} 1720 1250 0 0 {name=l90 lab=VSS}
T {Q2 unit 9 of 64} 1770 1205 0 0 0.2 0.2 {}
C {npn13G2_unit.sym} 3200 1250 0 0 {name=Q2_9}
C {devices/lab_pin.sym} 3220 1220 0 0 {name=l91 lab=e2}
C {devices/lab_pin.sym} 3180 1250 0 1 {name=l92 lab=e2}
C {devices/lab_pin.sym} 3220 1280 0 0 {name=l93 lab=VSS}
C {devices/lab_pin.sym} 3220 1250 0 0 {name=l94 lab=VSS}
T {Q2 unit 10 of 64} 3270 1205 0 0 0.2 0.2 {}
C {npn13G2_unit.sym} 4700 1250 0 0 {name=Q2_10}
C {devices/lab_pin.sym} 4720 1220 0 0 {name=l95 lab=e2}
C {devices/lab_pin.sym} 4680 1250 0 1 {name=l96 lab=e2}
C {devices/lab_pin.sym} 4720 1280 0 0 {name=l97 lab=VSS}
C {devices/lab_pin.sym} 4720 1250 0 0 {name=l98 lab=VSS}
T {Q2 unit 11 of 64} 4770 1205 0 0 0.2 0.2 {}
C {npn13G2_unit.sym} 200 1470 0 0 {name=Q2_11}
C {devices/lab_pin.sym} 220 1440 0 0 {name=l99 lab=e2}
C {devices/lab_pin.sym} 180 1470 0 1 {name=l100 lab=e2}
C {devices/lab_pin.sym} 220 1500 0 0 {name=l101 lab=VSS}
C {devices/lab_pin.sym} 220 1470 0 0 {name=l102 lab=VSS}
T {Q2 unit 12 of 64} 270 1425 0 0 0.2 0.2 {}
C {npn13G2_unit.sym} 1700 1470 0 0 {name=Q2_12}
C {devices/lab_pin.sym} 1720 1440 0 0 {name=l103 lab=e2}
C {devices/lab_pin.sym} 1680 1470 0 1 {name=l104 lab=e2}
C {devices/lab_pin.sym} 1720 1500 0 0 {name=l105 lab=VSS}
C {devices/lab_pin.sym} 1720 1470 0 0 {name=l106 lab=VSS}
T {Q2 unit 13 of 64} 1770 1425 0 0 0.2 0.2 {}
C {npn13G2_unit.sym} 3200 1470 0 0 {name=Q2_13}
C {devices/lab_pin.sym} 3220 1440 0 0 {name=l107 lab=e2}
C {devices/lab_pin.sym} 3180 1470 0 1 {name=l108 lab=e2}
C {devices/lab_pin.sym} 3220 1500 0 0 {name=l109 lab=VSS}
C {devices/lab_pin.sym} 3220 1470 0 0 {name=l110 lab=VSS}
T {Q2 unit 14 of 64} 3270 1425 0 0 0.2 0.2 {}
C {npn13G2_unit.sym} 4700 1470 0 0 {name=Q2_14}
C {devices/lab_pin.sym} 4720 1440 0 0 {name=l111 lab=e2}
C {devices/lab_pin.sym} 4680 1470 0 1 {name=l112 lab=e2}
C {devices/lab_pin.sym} 4720 1500 0 0 {name=l113 lab=VSS}
C {devices/lab_pin.sym} 4720 1470 0 0 {name=l114 lab=VSS}
T {Q2 unit 15 of 64} 4770 1425 0 0 0.2 0.2 {}
C {npn13G2_unit.sym} 200 1690 0 0 {name=Q2_15}
C {devices/lab_pin.sym} 220 1660 0 0 {name=l115 lab=e2}
C {devices/lab_pin.sym} 180 1690 0 1 {name=l116 lab=e2}
C {devices/lab_pin.sym} 220 1720 0 0 {name=l117 lab=VSS}
C {devices/lab_pin.sym} 220 1690 0 0 {name=l118 lab=VSS}
T {Q2 unit 16 of 64} 270 1645 0 0 0.2 0.2 {}
C {npn13G2_unit.sym} 1700 1690 0 0 {name=Q2_16}
C {devices/lab_pin.sym} 1720 1660 0 0 {name=l119 lab=e2}
C {devices/lab_pin.sym} 1680 1690 0 1 {name=l120 lab=e2}
C {devices/lab_pin.sym} 1720 1720 0 0 {name=l121 lab=VSS}
C {devices/lab_pin.sym} 1720 1690 0 0 {name=l122 lab=VSS}
T {Q2 unit 17 of 64} 1770 1645 0 0 0.2 0.2 {}
C {npn13G2_unit.sym} 3200 1690 0 0 {name=Q2_17}
C {devices/lab_pin.sym} 3220 1660 0 0 {name=l123 lab=e2}
C {devices/lab_pin.sym} 3180 1690 0 1 {name=l124 lab=e2}
C {devices/lab_pin.sym} 3220 1720 0 0 {name=l125 lab=VSS}
C {devices/lab_pin.sym} 3220 1690 0 0 {name=l126 lab=VSS}
T {Q2 unit 18 of 64} 3270 1645 0 0 0.2 0.2 {}
C {npn13G2_unit.sym} 4700 1690 0 0 {name=Q2_18}
C {devices/lab_pin.sym} 4720 1660 0 0 {name=l127 lab=e2}
C {devices/lab_pin.sym} 4680 1690 0 1 {name=l128 lab=e2}
C {devices/lab_pin.sym} 4720 1720 0 0 {name=l129 lab=VSS}
C {devices/lab_pin.sym} 4720 1690 0 0 {name=l130 lab=VSS}
T {Q2 unit 19 of 64} 4770 1645 0 0 0.2 0.2 {}
C {npn13G2_unit.sym} 200 1910 0 0 {name=Q2_19}
C {devices/lab_pin.sym} 220 1880 0 0 {name=l131 lab=e2}
C {devices/lab_pin.sym} 180 1910 0 1 {name=l132 lab=e2}
C {devices/lab_pin.sym} 220 1940 0 0 {name=l133 lab=VSS}
C {devices/lab_pin.sym} 220 1910 0 0 {name=l134 lab=VSS}
T {Q2 unit 20 of 64} 270 1865 0 0 0.2 0.2 {}
C {npn13G2_unit.sym} 1700 1910 0 0 {name=Q2_20}
C {devices/lab_pin.sym} 1720 1880 0 0 {name=l135 lab=e2}
C {devices/lab_pin.sym} 1680 1910 0 1 {name=l136 lab=e2}
C {devices/lab_pin.sym} 1720 1940 0 0 {name=l137 lab=VSS}
C {devices/lab_pin.sym} 1720 1910 0 0 {name=l138 lab=VSS}
T {Q2 unit 21 of 64} 1770 1865 0 0 0.2 0.2 {}
C {npn13G2_unit.sym} 3200 1910 0 0 {name=Q2_21}
C {devices/lab_pin.sym} 3220 1880 0 0 {name=l139 lab=e2}
C {devices/lab_pin.sym} 3180 1910 0 1 {name=l140 lab=e2}
C {devices/lab_pin.sym} 3220 1940 0 0 {name=l141 lab=VSS}
C {devices/lab_pin.sym} 3220 1910 0 0 {name=l142 lab=VSS}
T {Q2 unit 22 of 64} 3270 1865 0 0 0.2 0.2 {}
C {npn13G2_unit.sym} 4700 1910 0 0 {name=Q2_22}
C {devices/lab_pin.sym} 4720 1880 0 0 {name=l143 lab=e2}
C {devices/lab_pin.sym} 4680 1910 0 1 {name=l144 lab=e2}
C {devices/lab_pin.sym} 4720 1940 0 0 {name=l145 lab=VSS}
C {devices/lab_pin.sym} 4720 1910 0 0 {name=l146 lab=VSS}
T {Q2 unit 23 of 64} 4770 1865 0 0 0.2 0.2 {}
C {npn13G2_unit.sym} 200 2130 0 0 {name=Q2_23}
C {devices/lab_pin.sym} 220 2100 0 0 {name=l147 lab=e2}
C {devices/lab_pin.sym} 180 2130 0 1 {name=l148 lab=e2}
C {devices/lab_pin.sym} 220 2160 0 0 {name=l149 lab=VSS}
C {devices/lab_pin.sym} 220 2130 0 0 {name=l150 lab=VSS}
T {Q2 unit 24 of 64} 270 2085 0 0 0.2 0.2 {}
C {npn13G2_unit.sym} 1700 2130 0 0 {name=Q2_24}
C {devices/lab_pin.sym} 1720 2100 0 0 {name=l151 lab=e2}
C {devices/lab_pin.sym} 1680 2130 0 1 {name=l152 lab=e2}
C {devices/lab_pin.sym} 1720 2160 0 0 {name=l153 lab=VSS}
C {devices/lab_pin.sym} 1720 2130 0 0 {name=l154 lab=VSS}
T {Q2 unit 25 of 64} 1770 2085 0 0 0.2 0.2 {}
C {npn13G2_unit.sym} 3200 2130 0 0 {name=Q2_25}
C {devices/lab_pin.sym} 3220 2100 0 0 {name=l155 lab=e2}
C {devices/lab_pin.sym} 3180 2130 0 1 {name=l156 lab=e2}
C {devices/lab_pin.sym} 3220 2160 0 0 {name=l157 lab=VSS}
C {devices/lab_pin.sym} 3220 2130 0 0 {name=l158 lab=VSS}
T {Q2 unit 26 of 64} 3270 2085 0 0 0.2 0.2 {}
C {npn13G2_unit.sym} 4700 2130 0 0 {name=Q2_26}
C {devices/lab_pin.sym} 4720 2100 0 0 {name=l159 lab=e2}
C {devices/lab_pin.sym} 4680 2130 0 1 {name=l160 lab=e2}
C {devices/lab_pin.sym} 4720 2160 0 0 {name=l161 lab=VSS}
C {devices/lab_pin.sym} 4720 2130 0 0 {name=l162 lab=VSS}
T {Q2 unit 27 of 64} 4770 2085 0 0 0.2 0.2 {}
C {npn13G2_unit.sym} 200 2350 0 0 {name=Q2_27}
C {devices/lab_pin.sym} 220 2320 0 0 {name=l163 lab=e2}
C {devices/lab_pin.sym} 180 2350 0 1 {name=l164 lab=e2}
C {devices/lab_pin.sym} 220 2380 0 0 {name=l165 lab=VSS}
C {devices/lab_pin.sym} 220 2350 0 0 {name=l166 lab=VSS}
T {Q2 unit 28 of 64} 270 2305 0 0 0.2 0.2 {}
C {npn13G2_unit.sym} 1700 2350 0 0 {name=Q2_28}
C {devices/lab_pin.sym} 1720 2320 0 0 {name=l167 lab=e2}
C {devices/lab_pin.sym} 1680 2350 0 1 {name=l168 lab=e2}
C {devices/lab_pin.sym} 1720 2380 0 0 {name=l169 lab=VSS}
C {devices/lab_pin.sym} 1720 2350 0 0 {name=l170 lab=VSS}
T {Q2 unit 29 of 64} 1770 2305 0 0 0.2 0.2 {}
C {npn13G2_unit.sym} 3200 2350 0 0 {name=Q2_29}
C {devices/lab_pin.sym} 3220 2320 0 0 {name=l171 lab=e2}
C {devices/lab_pin.sym} 3180 2350 0 1 {name=l172 lab=e2}
C {devices/lab_pin.sym} 3220 2380 0 0 {name=l173 lab=VSS}
C {devices/lab_pin.sym} 3220 2350 0 0 {name=l174 lab=VSS}
T {Q2 unit 30 of 64} 3270 2305 0 0 0.2 0.2 {}
C {npn13G2_unit.sym} 4700 2350 0 0 {name=Q2_30}
C {devices/lab_pin.sym} 4720 2320 0 0 {name=l175 lab=e2}
C {devices/lab_pin.sym} 4680 2350 0 1 {name=l176 lab=e2}
C {devices/lab_pin.sym} 4720 2380 0 0 {name=l177 lab=VSS}
C {devices/lab_pin.sym} 4720 2350 0 0 {name=l178 lab=VSS}
T {Q2 unit 31 of 64} 4770 2305 0 0 0.2 0.2 {}
C {npn13G2_unit.sym} 200 2570 0 0 {name=Q2_31}
C {devices/lab_pin.sym} 220 2540 0 0 {name=l179 lab=e2}
C {devices/lab_pin.sym} 180 2570 0 1 {name=l180 lab=e2}
C {devices/lab_pin.sym} 220 2600 0 0 {name=l181 lab=VSS}
C {devices/lab_pin.sym} 220 2570 0 0 {name=l182 lab=VSS}
T {Q2 unit 32 of 64} 270 2525 0 0 0.2 0.2 {}
C {npn13G2_unit.sym} 1700 2570 0 0 {name=Q2_32}
C {devices/lab_pin.sym} 1720 2540 0 0 {name=l183 lab=e2}
C {devices/lab_pin.sym} 1680 2570 0 1 {name=l184 lab=e2}
C {devices/lab_pin.sym} 1720 2600 0 0 {name=l185 lab=VSS}
C {devices/lab_pin.sym} 1720 2570 0 0 {name=l186 lab=VSS}
T {Q2 unit 33 of 64} 1770 2525 0 0 0.2 0.2 {}
C {npn13G2_unit.sym} 3200 2570 0 0 {name=Q2_33}
C {devices/lab_pin.sym} 3220 2540 0 0 {name=l187 lab=e2}
C {devices/lab_pin.sym} 3180 2570 0 1 {name=l188 lab=e2}
C {devices/lab_pin.sym} 3220 2600 0 0 {name=l189 lab=VSS}
C {devices/lab_pin.sym} 3220 2570 0 0 {name=l190 lab=VSS}
T {Q2 unit 34 of 64} 3270 2525 0 0 0.2 0.2 {}
C {npn13G2_unit.sym} 4700 2570 0 0 {name=Q2_34}
C {devices/lab_pin.sym} 4720 2540 0 0 {name=l191 lab=e2}
C {devices/lab_pin.sym} 4680 2570 0 1 {name=l192 lab=e2}
C {devices/lab_pin.sym} 4720 2600 0 0 {name=l193 lab=VSS}
C {devices/lab_pin.sym} 4720 2570 0 0 {name=l194 lab=VSS}
T {Q2 unit 35 of 64} 4770 2525 0 0 0.2 0.2 {}
C {npn13G2_unit.sym} 200 2790 0 0 {name=Q2_35}
C {devices/lab_pin.sym} 220 2760 0 0 {name=l195 lab=e2}
C {devices/lab_pin.sym} 180 2790 0 1 {name=l196 lab=e2}
C {devices/lab_pin.sym} 220 2820 0 0 {name=l197 lab=VSS}
C {devices/lab_pin.sym} 220 2790 0 0 {name=l198 lab=VSS}
T {Q2 unit 36 of 64} 270 2745 0 0 0.2 0.2 {}
C {npn13G2_unit.sym} 1700 2790 0 0 {name=Q2_36}
C {devices/lab_pin.sym} 1720 2760 0 0 {name=l199 lab=e2}
C {devices/lab_pin.sym} 1680 2790 0 1 {name=l200 lab=e2}
C {devices/lab_pin.sym} 1720 2820 0 0 {name=l201 lab=VSS}
C {devices/lab_pin.sym} 1720 2790 0 0 {name=l202 lab=VSS}
T {Q2 unit 37 of 64} 1770 2745 0 0 0.2 0.2 {}
C {npn13G2_unit.sym} 3200 2790 0 0 {name=Q2_37}
C {devices/lab_pin.sym} 3220 2760 0 0 {name=l203 lab=e2}
C {devices/lab_pin.sym} 3180 2790 0 1 {name=l204 lab=e2}
C {devices/lab_pin.sym} 3220 2820 0 0 {name=l205 lab=VSS}
C {devices/lab_pin.sym} 3220 2790 0 0 {name=l206 lab=VSS}
T {Q2 unit 38 of 64} 3270 2745 0 0 0.2 0.2 {}
C {npn13G2_unit.sym} 4700 2790 0 0 {name=Q2_38}
C {devices/lab_pin.sym} 4720 2760 0 0 {name=l207 lab=e2}
C {devices/lab_pin.sym} 4680 2790 0 1 {name=l208 lab=e2}
C {devices/lab_pin.sym} 4720 2820 0 0 {name=l209 lab=VSS}
C {devices/lab_pin.sym} 4720 2790 0 0 {name=l210 lab=VSS}
T {Q2 unit 39 of 64} 4770 2745 0 0 0.2 0.2 {}
C {npn13G2_unit.sym} 200 3010 0 0 {name=Q2_39}
C {devices/lab_pin.sym} 220 2980 0 0 {name=l211 lab=e2}
C {devices/lab_pin.sym} 180 3010 0 1 {name=l212 lab=e2}
C {devices/lab_pin.sym} 220 3040 0 0 {name=l213 lab=VSS}
C {devices/lab_pin.sym} 220 3010 0 0 {name=l214 lab=VSS}
T {Q2 unit 40 of 64} 270 2965 0 0 0.2 0.2 {}
C {npn13G2_unit.sym} 1700 3010 0 0 {name=Q2_40}
C {devices/lab_pin.sym} 1720 2980 0 0 {name=l215 lab=e2}
C {devices/lab_pin.sym} 1680 3010 0 1 {name=l216 lab=e2}
C {devices/lab_pin.sym} 1720 3040 0 0 {name=l217 lab=VSS}
C {devices/lab_pin.sym} 1720 3010 0 0 {name=l218 lab=VSS}
T {Q2 unit 41 of 64} 1770 2965 0 0 0.2 0.2 {}
C {npn13G2_unit.sym} 3200 3010 0 0 {name=Q2_41}
C {devices/lab_pin.sym} 3220 2980 0 0 {name=l219 lab=e2}
C {devices/lab_pin.sym} 3180 3010 0 1 {name=l220 lab=e2}
C {devices/lab_pin.sym} 3220 3040 0 0 {name=l221 lab=VSS}
C {devices/lab_pin.sym} 3220 3010 0 0 {name=l222 lab=VSS}
T {Q2 unit 42 of 64} 3270 2965 0 0 0.2 0.2 {}
C {npn13G2_unit.sym} 4700 3010 0 0 {name=Q2_42}
C {devices/lab_pin.sym} 4720 2980 0 0 {name=l223 lab=e2}
C {devices/lab_pin.sym} 4680 3010 0 1 {name=l224 lab=e2}
C {devices/lab_pin.sym} 4720 3040 0 0 {name=l225 lab=VSS}
C {devices/lab_pin.sym} 4720 3010 0 0 {name=l226 lab=VSS}
T {Q2 unit 43 of 64} 4770 2965 0 0 0.2 0.2 {}
C {npn13G2_unit.sym} 200 3230 0 0 {name=Q2_43}
C {devices/lab_pin.sym} 220 3200 0 0 {name=l227 lab=e2}
C {devices/lab_pin.sym} 180 3230 0 1 {name=l228 lab=e2}
C {devices/lab_pin.sym} 220 3260 0 0 {name=l229 lab=VSS}
C {devices/lab_pin.sym} 220 3230 0 0 {name=l230 lab=VSS}
T {Q2 unit 44 of 64} 270 3185 0 0 0.2 0.2 {}
C {npn13G2_unit.sym} 1700 3230 0 0 {name=Q2_44}
C {devices/lab_pin.sym} 1720 3200 0 0 {name=l231 lab=e2}
C {devices/lab_pin.sym} 1680 3230 0 1 {name=l232 lab=e2}
C {devices/lab_pin.sym} 1720 3260 0 0 {name=l233 lab=VSS}
C {devices/lab_pin.sym} 1720 3230 0 0 {name=l234 lab=VSS}
T {Q2 unit 45 of 64} 1770 3185 0 0 0.2 0.2 {}
C {npn13G2_unit.sym} 3200 3230 0 0 {name=Q2_45}
C {devices/lab_pin.sym} 3220 3200 0 0 {name=l235 lab=e2}
C {devices/lab_pin.sym} 3180 3230 0 1 {name=l236 lab=e2}
C {devices/lab_pin.sym} 3220 3260 0 0 {name=l237 lab=VSS}
C {devices/lab_pin.sym} 3220 3230 0 0 {name=l238 lab=VSS}
T {Q2 unit 46 of 64} 3270 3185 0 0 0.2 0.2 {}
C {npn13G2_unit.sym} 4700 3230 0 0 {name=Q2_46}
C {devices/lab_pin.sym} 4720 3200 0 0 {name=l239 lab=e2}
C {devices/lab_pin.sym} 4680 3230 0 1 {name=l240 lab=e2}
C {devices/lab_pin.sym} 4720 3260 0 0 {name=l241 lab=VSS}
C {devices/lab_pin.sym} 4720 3230 0 0 {name=l242 lab=VSS}
T {Q2 unit 47 of 64} 4770 3185 0 0 0.2 0.2 {}
C {npn13G2_unit.sym} 200 3450 0 0 {name=Q2_47}
C {devices/lab_pin.sym} 220 3420 0 0 {name=l243 lab=e2}
C {devices/lab_pin.sym} 180 3450 0 1 {name=l244 lab=e2}
C {devices/lab_pin.sym} 220 3480 0 0 {name=l245 lab=VSS}
C {devices/lab_pin.sym} 220 3450 0 0 {name=l246 lab=VSS}
T {Q2 unit 48 of 64} 270 3405 0 0 0.2 0.2 {}
C {npn13G2_unit.sym} 1700 3450 0 0 {name=Q2_48}
C {devices/lab_pin.sym} 1720 3420 0 0 {name=l247 lab=e2}
C {devices/lab_pin.sym} 1680 3450 0 1 {name=l248 lab=e2}
C {devices/lab_pin.sym} 1720 3480 0 0 {name=l249 lab=VSS}
C {devices/lab_pin.sym} 1720 3450 0 0 {name=l250 lab=VSS}
T {Q2 unit 49 of 64} 1770 3405 0 0 0.2 0.2 {}
C {npn13G2_unit.sym} 3200 3450 0 0 {name=Q2_49}
C {devices/lab_pin.sym} 3220 3420 0 0 {name=l251 lab=e2}
C {devices/lab_pin.sym} 3180 3450 0 1 {name=l252 lab=e2}
C {devices/lab_pin.sym} 3220 3480 0 0 {name=l253 lab=VSS}
C {devices/lab_pin.sym} 3220 3450 0 0 {name=l254 lab=VSS}
T {Q2 unit 50 of 64} 3270 3405 0 0 0.2 0.2 {}
C {npn13G2_unit.sym} 4700 3450 0 0 {name=Q2_50}
C {devices/lab_pin.sym} 4720 3420 0 0 {name=l255 lab=e2}
C {devices/lab_pin.sym} 4680 3450 0 1 {name=l256 lab=e2}
C {devices/lab_pin.sym} 4720 3480 0 0 {name=l257 lab=VSS}
C {devices/lab_pin.sym} 4720 3450 0 0 {name=l258 lab=VSS}
T {Q2 unit 51 of 64} 4770 3405 0 0 0.2 0.2 {}
C {npn13G2_unit.sym} 200 3670 0 0 {name=Q2_51}
C {devices/lab_pin.sym} 220 3640 0 0 {name=l259 lab=e2}
C {devices/lab_pin.sym} 180 3670 0 1 {name=l260 lab=e2}
C {devices/lab_pin.sym} 220 3700 0 0 {name=l261 lab=VSS}
C {devices/lab_pin.sym} 220 3670 0 0 {name=l262 lab=VSS}
T {Q2 unit 52 of 64} 270 3625 0 0 0.2 0.2 {}
C {npn13G2_unit.sym} 1700 3670 0 0 {name=Q2_52}
C {devices/lab_pin.sym} 1720 3640 0 0 {name=l263 lab=e2}
C {devices/lab_pin.sym} 1680 3670 0 1 {name=l264 lab=e2}
C {devices/lab_pin.sym} 1720 3700 0 0 {name=l265 lab=VSS}
C {devices/lab_pin.sym} 1720 3670 0 0 {name=l266 lab=VSS}
T {Q2 unit 53 of 64} 1770 3625 0 0 0.2 0.2 {}
C {npn13G2_unit.sym} 3200 3670 0 0 {name=Q2_53}
C {devices/lab_pin.sym} 3220 3640 0 0 {name=l267 lab=e2}
C {devices/lab_pin.sym} 3180 3670 0 1 {name=l268 lab=e2}
C {devices/lab_pin.sym} 3220 3700 0 0 {name=l269 lab=VSS}
C {devices/lab_pin.sym} 3220 3670 0 0 {name=l270 lab=VSS}
T {Q2 unit 54 of 64} 3270 3625 0 0 0.2 0.2 {}
C {npn13G2_unit.sym} 4700 3670 0 0 {name=Q2_54}
C {devices/lab_pin.sym} 4720 3640 0 0 {name=l271 lab=e2}
C {devices/lab_pin.sym} 4680 3670 0 1 {name=l272 lab=e2}
C {devices/lab_pin.sym} 4720 3700 0 0 {name=l273 lab=VSS}
C {devices/lab_pin.sym} 4720 3670 0 0 {name=l274 lab=VSS}
T {Q2 unit 55 of 64} 4770 3625 0 0 0.2 0.2 {}
C {npn13G2_unit.sym} 200 3890 0 0 {name=Q2_55}
C {devices/lab_pin.sym} 220 3860 0 0 {name=l275 lab=e2}
C {devices/lab_pin.sym} 180 3890 0 1 {name=l276 lab=e2}
C {devices/lab_pin.sym} 220 3920 0 0 {name=l277 lab=VSS}
C {devices/lab_pin.sym} 220 3890 0 0 {name=l278 lab=VSS}
T {Q2 unit 56 of 64} 270 3845 0 0 0.2 0.2 {}
C {npn13G2_unit.sym} 1700 3890 0 0 {name=Q2_56}
C {devices/lab_pin.sym} 1720 3860 0 0 {name=l279 lab=e2}
C {devices/lab_pin.sym} 1680 3890 0 1 {name=l280 lab=e2}
C {devices/lab_pin.sym} 1720 3920 0 0 {name=l281 lab=VSS}
C {devices/lab_pin.sym} 1720 3890 0 0 {name=l282 lab=VSS}
T {Q2 unit 57 of 64} 1770 3845 0 0 0.2 0.2 {}
C {npn13G2_unit.sym} 3200 3890 0 0 {name=Q2_57}
C {devices/lab_pin.sym} 3220 3860 0 0 {name=l283 lab=e2}
C {devices/lab_pin.sym} 3180 3890 0 1 {name=l284 lab=e2}
C {devices/lab_pin.sym} 3220 3920 0 0 {name=l285 lab=VSS}
C {devices/lab_pin.sym} 3220 3890 0 0 {name=l286 lab=VSS}
T {Q2 unit 58 of 64} 3270 3845 0 0 0.2 0.2 {}
C {npn13G2_unit.sym} 4700 3890 0 0 {name=Q2_58}
C {devices/lab_pin.sym} 4720 3860 0 0 {name=l287 lab=e2}
C {devices/lab_pin.sym} 4680 3890 0 1 {name=l288 lab=e2}
C {devices/lab_pin.sym} 4720 3920 0 0 {name=l289 lab=VSS}
C {devices/lab_pin.sym} 4720 3890 0 0 {name=l290 lab=VSS}
T {Q2 unit 59 of 64} 4770 3845 0 0 0.2 0.2 {}
C {npn13G2_unit.sym} 200 4110 0 0 {name=Q2_59}
C {devices/lab_pin.sym} 220 4080 0 0 {name=l291 lab=e2}
C {devices/lab_pin.sym} 180 4110 0 1 {name=l292 lab=e2}
C {devices/lab_pin.sym} 220 4140 0 0 {name=l293 lab=VSS}
C {devices/lab_pin.sym} 220 4110 0 0 {name=l294 lab=VSS}
T {Q2 unit 60 of 64} 270 4065 0 0 0.2 0.2 {}
C {npn13G2_unit.sym} 1700 4110 0 0 {name=Q2_60}
C {devices/lab_pin.sym} 1720 4080 0 0 {name=l295 lab=e2}
C {devices/lab_pin.sym} 1680 4110 0 1 {name=l296 lab=e2}
C {devices/lab_pin.sym} 1720 4140 0 0 {name=l297 lab=VSS}
C {devices/lab_pin.sym} 1720 4110 0 0 {name=l298 lab=VSS}
T {Q2 unit 61 of 64} 1770 4065 0 0 0.2 0.2 {}
C {npn13G2_unit.sym} 3200 4110 0 0 {name=Q2_61}
C {devices/lab_pin.sym} 3220 4080 0 0 {name=l299 lab=e2}
C {devices/lab_pin.sym} 3180 4110 0 1 {name=l300 lab=e2}
C {devices/lab_pin.sym} 3220 4140 0 0 {name=l301 lab=VSS}
C {devices/lab_pin.sym} 3220 4110 0 0 {name=l302 lab=VSS}
T {Q2 unit 62 of 64} 3270 4065 0 0 0.2 0.2 {}
C {npn13G2_unit.sym} 4700 4110 0 0 {name=Q2_62}
C {devices/lab_pin.sym} 4720 4080 0 0 {name=l303 lab=e2}
C {devices/lab_pin.sym} 4680 4110 0 1 {name=l304 lab=e2}
C {devices/lab_pin.sym} 4720 4140 0 0 {name=l305 lab=VSS}
C {devices/lab_pin.sym} 4720 4110 0 0 {name=l306 lab=VSS}
T {Q2 unit 63 of 64} 4770 4065 0 0 0.2 0.2 {}
C {npn13G2_unit.sym} 200 4330 0 0 {name=Q2_63}
C {devices/lab_pin.sym} 220 4300 0 0 {name=l307 lab=e2}
C {devices/lab_pin.sym} 180 4330 0 1 {name=l308 lab=e2}
C {devices/lab_pin.sym} 220 4360 0 0 {name=l309 lab=VSS}
C {devices/lab_pin.sym} 220 4330 0 0 {name=l310 lab=VSS}
T {Q2 unit 64 of 64} 270 4285 0 0 0.2 0.2 {}
C {aubsit_opamp.sym} 1700 4330 0 0 {name=x1}
C {devices/lab_pin.sym} 1620 4330 0 1 {name=l311 lab=VDD}
C {devices/lab_pin.sym} 1620 4350 0 1 {name=l312 lab=VSS}
C {devices/lab_pin.sym} 1620 4370 0 1 {name=l313 lab=b}
C {devices/lab_pin.sym} 1620 4390 0 1 {name=l314 lab=a}
C {devices/lab_pin.sym} 1620 4410 0 1 {name=l315 lab=amp}
C {devices/lab_pin.sym} 1620 4430 0 1 {name=l316 lab=ibn}
T {forces b to a, so that dVBE falls across R1} 1770 4285 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3200 4330 0 0 {name=RO
w=1u
l=7.5u
m=1
b=0
body=VSS}
C {devices/lab_pin.sym} 3200 4300 0 0 {name=l317 lab=amp}
C {devices/lab_pin.sym} 3200 4360 0 0 {name=l318 lab=VPB}
T {loop probe, 2 kOhm, the loops bench injects across it, its zero with the VPB load lies above 20 MHz} 3270 4285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 4330 0 0 {name=MLK
w=0.15u
l=20u
ng=1
m=1}
C {devices/lab_pin.sym} 4720 4360 0 0 {name=l319 lab=ibn}
C {devices/lab_pin.sym} 4680 4330 0 1 {name=l320 lab=VSS}
C {devices/lab_pin.sym} 4720 4300 0 0 {name=l321 lab=VDD}
C {devices/lab_pin.sym} 4720 4330 0 0 {name=l322 lab=VDD}
T {op-amp bias, 0.18 to 0.41 uA from a long PMOS, kept off VPB so that the bias closes no second loop through it} 4770 4285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 4550 0 0 {name=MCB
w=0.5u
l=10u
ng=1
m=1}
C {devices/lab_pin.sym} 220 4580 0 0 {name=l323 lab=VPBC}
C {devices/lab_pin.sym} 180 4550 0 1 {name=l324 lab=VPBC}
C {devices/lab_pin.sym} 220 4520 0 0 {name=l325 lab=VDD}
C {devices/lab_pin.sym} 220 4550 0 0 {name=l326 lab=VDD}
T {cascode bias diode, narrow and long so that the core mirror keeps 0.2 to 0.27 V} 270 4505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 4550 0 0 {name=MCBN
w=2u
l=16u
ng=1
m=1}
C {devices/lab_pin.sym} 1720 4520 0 0 {name=l327 lab=VPBC}
C {devices/lab_pin.sym} 1680 4550 0 1 {name=l328 lab=ibn}
C {devices/lab_pin.sym} 1720 4580 0 0 {name=l329 lab=VSS}
C {devices/lab_pin.sym} 1720 4550 0 0 {name=l330 lab=VSS}
T {cascode bias sink, 1:1 copy of the op-amp bias} 1770 4505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 4550 0 0 {name=MSU
w=1u
l=2u
ng=1
m=1}
C {devices/lab_pin.sym} 3220 4580 0 0 {name=l331 lab=startb}
C {devices/lab_pin.sym} 3180 4550 0 1 {name=l332 lab=VPB}
C {devices/lab_pin.sym} 3220 4520 0 0 {name=l333 lab=VDD}
C {devices/lab_pin.sym} 3220 4550 0 0 {name=l334 lab=VDD}
T {start-up sense, 1/8 copy of I_P, lifts startb once I_P exceeds about a quarter of its value} 3270 4505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 4550 0 0 {name=MSR
w=0.5u
l=16u
ng=1
m=1}
C {devices/lab_pin.sym} 4720 4520 0 0 {name=l335 lab=sref}
C {devices/lab_pin.sym} 4680 4550 0 1 {name=l336 lab=ibn}
C {devices/lab_pin.sym} 4720 4580 0 0 {name=l337 lab=VSS}
C {devices/lab_pin.sym} 4720 4550 0 0 {name=l338 lab=VSS}
T {start-up reference, 1/4 of the op-amp bias, about 70 nA} 4770 4505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 4770 0 0 {name=MSW
w=0.3u
l=8u
ng=1
m=1}
C {devices/lab_pin.sym} 220 4740 0 0 {name=l339 lab=startb}
C {devices/lab_pin.sym} 180 4770 0 1 {name=l340 lab=start}
C {devices/lab_pin.sym} 220 4800 0 0 {name=l341 lab=sref}
C {devices/lab_pin.sym} 220 4770 0 0 {name=l342 lab=VSS}
T {start-up latch switch, long for low leakage, opens once started so that the reference draws nothing} 270 4725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 4770 0 0 {name=MNI
w=0.3u
l=0.5u
ng=1
m=1}
C {devices/lab_pin.sym} 1720 4740 0 0 {name=l343 lab=start}
C {devices/lab_pin.sym} 1680 4770 0 1 {name=l344 lab=startb}
C {devices/lab_pin.sym} 1720 4800 0 0 {name=l345 lab=VSS}
C {devices/lab_pin.sym} 1720 4770 0 0 {name=l346 lab=VSS}
T {start-up inverter} 1770 4725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 4770 0 0 {name=MPI
w=0.3u
l=0.5u
ng=1
m=1}
C {devices/lab_pin.sym} 3220 4800 0 0 {name=l347 lab=start}
C {devices/lab_pin.sym} 3180 4770 0 1 {name=l348 lab=startb}
C {devices/lab_pin.sym} 3220 4740 0 0 {name=l349 lab=VDD}
C {devices/lab_pin.sym} 3220 4770 0 0 {name=l350 lab=VDD}
T {start-up inverter} 3270 4725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 4770 0 0 {name=MSI
w=0.3u
l=4u
ng=1
m=1}
C {devices/lab_pin.sym} 4720 4800 0 0 {name=l351 lab=a}
C {devices/lab_pin.sym} 4680 4770 0 1 {name=l352 lab=startb}
C {devices/lab_pin.sym} 4720 4740 0 0 {name=l353 lab=VDD}
C {devices/lab_pin.sym} 4720 4770 0 0 {name=l354 lab=VDD}
T {start-up injector into Q1, about 1 uA while startb is low, long for low leakage once off} 4770 4725 0 0 0.2 0.2 {}
