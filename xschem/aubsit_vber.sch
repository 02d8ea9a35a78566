v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {aubsit_vber: trimmed VBE/R current w*I_C} 0 -200 0 0 0.5 0.5 {}
T {Q3 (4 units) runs at I_P. The op-amp forces the tap of R2 that TRIM[5:2] select to VBE3, so the R2 current is VBE3/R_selected.} 0 -120 0 0 0.25 0.25 {}
T {The tree of 30 PMOS switches sits in the sense path and carries no resistor current. Coarse code 0 selects t0 (all of R2), coarse code 15 selects t15 (the base alone).} 0 -95 0 0 0.25 0.25 {}
T {MPC copies an eighth of the R2 current into MNR, and MNX feeds five times that into the fine reference MPF. MPO copies it to VNC, and TRIM1, TRIM0 steer legs of 2 and 1 fine steps to VNC or to VSS.} 0 -70 0 0 0.25 0.25 {}
T {A coarse tap is four fine steps. MPF, MPO and the legs are fingers of w=0.15u l=24u at one current density. A unit copy of w*I_C is w=8u l=8u at VNC with a w=8u l=4u cascode at VNCC.} 0 -45 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/lab_pin.sym} -400 0 0 1 {name=l1 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/lab_pin.sym} -400 40 0 1 {name=l2 lab=VSS}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=VPB}
C {devices/lab_pin.sym} -400 80 0 1 {name=l3 lab=VPB}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=VPBC}
C {devices/lab_pin.sym} -400 120 0 1 {name=l4 lab=VPBC}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=TRIM0}
C {devices/lab_pin.sym} -400 160 0 1 {name=l5 lab=TRIM0}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=TRIM1}
C {devices/lab_pin.sym} -400 200 0 1 {name=l6 lab=TRIM1}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=TRIM2}
C {devices/lab_pin.sym} -400 240 0 1 {name=l7 lab=TRIM2}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=TRIM3}
C {devices/lab_pin.sym} -400 280 0 1 {name=l8 lab=TRIM3}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=TRIM4}
C {devices/lab_pin.sym} -400 320 0 1 {name=l9 lab=TRIM4}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=TRIM5}
C {devices/lab_pin.sym} -400 360 0 1 {name=l10 lab=TRIM5}
C {devices/opin.sym} -400 400 0 0 {name=p11 lab=VNC}
C {devices/lab_pin.sym} -400 400 0 1 {name=l11 lab=VNC}
C {devices/opin.sym} -400 440 0 0 {name=p12 lab=VNCC}
C {devices/lab_pin.sym} -400 440 0 1 {name=l12 lab=VNCC}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 150 0 0 {name=MQ
w=8u
l=2u
ng=1
m=1}
C {devices/lab_pin.sym} 220 180 0 0 {name=l13 lab=cq}
C {devices/lab_pin.sym} 180 150 0 1 {name=l14 lab=VPB}
C {devices/lab_pin.sym} 220 120 0 0 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 220 150 0 0 {name=l16 lab=VDD}
T {unit copy of I_P biasing Q3} 270 105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 150 0 0 {name=MQC
w=8u
l=1u
ng=1
m=1}
C {devices/lab_pin.sym} 1720 180 0 0 {name=l17 lab=e3}
C {devices/lab_pin.sym} 1680 150 0 1 {name=l18 lab=VPBC}
C {devices/lab_pin.sym} 1720 120 0 0 {name=l19 lab=cq}
C {devices/lab_pin.sym} 1720 150 0 0 {name=l20 lab=VDD}
T {cascode of MQ} 1770 105 0 0 0.2 0.2 {}
C {npn13G2_unit.sym} 3200 150 0 0 {name=Q3_0}
C {devices/lab_pin.sym} 3220 120 0 0 {name=l21 lab=e3}
C {devices/lab_pin.sym} 3180 150 0 1 {name=l22 lab=e3}
C {devices/lab_pin.sym} 3220 180 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 3220 150 0 0 {name=l24 lab=VSS}
T {Q3 unit 1 of 4, separate instances, four draws halve the VBE spread of one} 3270 105 0 0 0.2 0.2 {}
C {npn13G2_unit.sym} 4700 150 0 0 {name=Q3_1}
C {devices/lab_pin.sym} 4720 120 0 0 {name=l25 lab=e3}
C {devices/lab_pin.sym} 4680 150 0 1 {name=l26 lab=e3}
C {devices/lab_pin.sym} 4720 180 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 4720 150 0 0 {name=l28 lab=VSS}
T {Q3 unit 2 of 4, separate instances, four draws halve the VBE spread of one} 4770 105 0 0 0.2 0.2 {}
C {npn13G2_unit.sym} 200 370 0 0 {name=Q3_2}
C {devices/lab_pin.sym} 220 340 0 0 {name=l29 lab=e3}
C {devices/lab_pin.sym} 180 370 0 1 {name=l30 lab=e3}
C {devices/lab_pin.sym} 220 400 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 220 370 0 0 {name=l32 lab=VSS}
T {Q3 unit 3 of 4, separate instances, four draws halve the VBE spread of one} 270 325 0 0 0.2 0.2 {}
C {npn13G2_unit.sym} 1700 370 0 0 {name=Q3_3}
C {devices/lab_pin.sym} 1720 340 0 0 {name=l33 lab=e3}
C {devices/lab_pin.sym} 1680 370 0 1 {name=l34 lab=e3}
C {devices/lab_pin.sym} 1720 400 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 1720 370 0 0 {name=l36 lab=VSS}
T {Q3 unit 4 of 4, separate instances, four draws halve the VBE spread of one} 1770 325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 370 0 0 {name=MIB
w=1u
l=2u
ng=1
m=1}
C {devices/lab_pin.sym} 3220 400 0 0 {name=l37 lab=cib}
C {devices/lab_pin.sym} 3180 370 0 1 {name=l38 lab=VPB}
C {devices/lab_pin.sym} 3220 340 0 0 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 3220 370 0 0 {name=l40 lab=VDD}
T {op-amp bias, 1/8 of the unit, 0.25 uA} 3270 325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 370 0 0 {name=MIBC
w=1u
l=1u
ng=1
m=1}
C {devices/lab_pin.sym} 4720 400 0 0 {name=l41 lab=ibn}
C {devices/lab_pin.sym} 4680 370 0 1 {name=l42 lab=VPBC}
C {devices/lab_pin.sym} 4720 340 0 0 {name=l43 lab=cib}
C {devices/lab_pin.sym} 4720 370 0 0 {name=l44 lab=VDD}
T {cascode of MIB} 4770 325 0 0 0.2 0.2 {}
C {aubsit_opamp.sym} 200 590 0 0 {name=x1}
C {devices/lab_pin.sym} 120 590 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 120 610 0 1 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 120 630 0 1 {name=l47 lab=e3}
C {devices/lab_pin.sym} 120 650 0 1 {name=l48 lab=sense}
C {devices/lab_pin.sym} 120 670 0 1 {name=l49 lab=amp}
C {devices/lab_pin.sym} 120 690 0 1 {name=l50 lab=ibn}
T {forces the selected tap to VBE3, the tap enters through the tree} 270 545 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 590 0 0 {name=RO
w=1u
l=7.5u
m=1
b=0
body=VSS}
C {devices/lab_pin.sym} 1700 560 0 0 {name=l51 lab=amp}
C {devices/lab_pin.sym} 1700 620 0 0 {name=l52 lab=drive}
T {loop probe, 2 kOhm, the loops bench injects across it} 1770 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 590 0 0 {name=MD
w=2u
l=2u
ng=1
m=1}
C {devices/lab_pin.sym} 3220 560 0 0 {name=l53 lab=pd}
C {devices/lab_pin.sym} 3180 590 0 1 {name=l54 lab=drive}
C {devices/lab_pin.sym} 3220 620 0 0 {name=l55 lab=sd}
C {devices/lab_pin.sym} 3220 590 0 0 {name=l56 lab=VSS}
T {driver, degenerated by RS so that this loop gain is near that of the PTAT loop} 3270 545 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4700 590 0 0 {name=RS0
w=1u
l=107u
m=1
b=0
body=VSS}
C {devices/lab_pin.sym} 4700 560 0 0 {name=l57 lab=sd}
C {devices/lab_pin.sym} 4700 620 0 0 {name=l58 lab=rs1}
T {degeneration unit 1 of 5, 0.45 V in all at code 63, slow corner} 4770 545 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 810 0 0 {name=RS1
w=1u
l=107u
m=1
b=0
body=VSS}
C {devices/lab_pin.sym} 200 780 0 0 {name=l59 lab=rs1}
C {devices/lab_pin.sym} 200 840 0 0 {name=l60 lab=rs2}
T {degeneration unit 2 of 5, 0.45 V in all at code 63, slow corner} 270 765 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 810 0 0 {name=RS2
w=1u
l=107u
m=1
b=0
body=VSS}
C {devices/lab_pin.sym} 1700 780 0 0 {name=l61 lab=rs2}
C {devices/lab_pin.sym} 1700 840 0 0 {name=l62 lab=rs3}
T {degeneration unit 3 of 5, 0.45 V in all at code 63, slow corner} 1770 765 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3200 810 0 0 {name=RS3
w=1u
l=107u
m=1
b=0
body=VSS}
C {devices/lab_pin.sym} 3200 780 0 0 {name=l63 lab=rs3}
C {devices/lab_pin.sym} 3200 840 0 0 {name=l64 lab=rs4}
T {degeneration unit 4 of 5, 0.45 V in all at code 63, slow corner} 3270 765 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4700 810 0 0 {name=RS4
w=1u
l=107u
m=1
b=0
body=VSS}
C {devices/lab_pin.sym} 4700 780 0 0 {name=l65 lab=rs4}
C {devices/lab_pin.sym} 4700 840 0 0 {name=l66 lab=VSS}
T {degeneration unit 5 of 5, 0.45 V in all at code 63, slow corner} 4770 765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1030 0 0 {name=MPD
w=8u
l=2u
ng=1
m=1}
C {devices/lab_pin.sym} 220 1060 0 0 {name=l67 lab=pd}
C {devices/lab_pin.sym} 180 1030 0 1 {name=l68 lab=pd}
C {devices/lab_pin.sym} 220 1000 0 0 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 220 1030 0 0 {name=l70 lab=VDD}
T {diode of the R2 current mirror, its ratio to MPM lies inside the loop} 270 985 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1030 0 0 {name=MPM
w=8u
l=2u
ng=1
m=1}
C {devices/lab_pin.sym} 1720 1060 0 0 {name=l71 lab=cpm}
C {devices/lab_pin.sym} 1680 1030 0 1 {name=l72 lab=pd}
C {devices/lab_pin.sym} 1720 1000 0 0 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 1720 1030 0 0 {name=l74 lab=VDD}
T {mirror into the R2 string} 1770 985 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 1030 0 0 {name=MPMC
w=8u
l=1u
ng=1
m=1}
C {devices/lab_pin.sym} 3220 1060 0 0 {name=l75 lab=t0}
C {devices/lab_pin.sym} 3180 1030 0 1 {name=l76 lab=VPBC}
C {devices/lab_pin.sym} 3220 1000 0 0 {name=l77 lab=cpm}
C {devices/lab_pin.sym} 3220 1030 0 0 {name=l78 lab=VDD}
T {cascode of MPM} 3270 985 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4700 1030 0 0 {name=RT0
w=3u
l=30.64u
m=1
b=0
body=VSS}
C {devices/lab_pin.sym} 4700 1000 0 0 {name=l79 lab=t0}
C {devices/lab_pin.sym} 4700 1060 0 0 {name=l80 lab=t1}
T {coarse segment 0, four fine steps, 3u wide for 0.2 percent matching} 4770 985 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 1250 0 0 {name=RT1
w=3u
l=30.36u
m=1
b=0
body=VSS}
C {devices/lab_pin.sym} 200 1220 0 0 {name=l81 lab=t1}
C {devices/lab_pin.sym} 200 1280 0 0 {name=l82 lab=t2}
T {coarse segment 1, four fine steps, 3u wide for 0.2 percent matching} 270 1205 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 1250 0 0 {name=RT2
w=3u
l=30.09u
m=1
b=0
body=VSS}
C {devices/lab_pin.sym} 1700 1220 0 0 {name=l83 lab=t2}
C {devices/lab_pin.sym} 1700 1280 0 0 {name=l84 lab=t3}
T {coarse segment 2, four fine steps, 3u wide for 0.2 percent matching} 1770 1205 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3200 1250 0 0 {name=RT3
w=3u
l=29.81u
m=1
b=0
body=VSS}
C {devices/lab_pin.sym} 3200 1220 0 0 {name=l85 lab=t3}
C {devices/lab_pin.sym} 3200 1280 0 0 {name=l86 lab=t4}
T {coarse segment 3, four fine steps, 3u wide for 0.2 percent matching} 3270 1205 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4700 1250 0 0 {name=RT4
w=3u
l=29.54u
m=1
b=0
body=VSS}
C {devices/lab_pin.sym} 4700 1220 0 0 {name=l87 lab=t4}
C {devices/lab_pin.sym} 4700 1280 0 0 {name=l88 lab=t5}
T {coarse segment 4, four fine steps, 3u wide for 0.2 percent matching} 4770 1205 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 1470 0 0 {name=RT5
w=3u
l=29.27u
m=1
b=0
body=VSS}
C {devices/lab_pin.sym} 200 1440 0 0 {name=l89 lab=t5}
C {devices/lab_pin.sym} 200 1500 0 0 {name=l90 lab=t6}
T {coarse segment 5, four fine steps, 3u wide for 0.2 percent matching} 270 1425 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 1470 0 0 {name=RT6
w=3u
l=29.01u
m=1
b=0
body=VSS}
C {devices/lab_pin.sym} 1700 1440 0 0 {name=l91 lab=t6}
C {devices/lab_pin.sym} 1700 1500 0 0 {name=l92 lab=t7}
T {coarse segment 6, four fine steps, 3u wide for 0.2 percent matching} 1770 1425 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3200 1470 0 0 {name=RT7
w=3u
l=28.75u
m=1
b=0
body=VSS}
C {devices/lab_pin.sym} 3200 1440 0 0 {name=l93 lab=t7}
C {devices/lab_pin.sym} 3200 1500 0 0 {name=l94 lab=t8}
T {coarse segment 7, four fine steps, 3u wide for 0.2 percent matching} 3270 1425 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4700 1470 0 0 {name=RT8
w=3u
l=28.49u
m=1
b=0
body=VSS}
C {devices/lab_pin.sym} 4700 1440 0 0 {name=l95 lab=t8}
C {devices/lab_pin.sym} 4700 1500 0 0 {name=l96 lab=t9}
T {coarse segment 8, four fine steps, 3u wide for 0.2 percent matching} 4770 1425 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 1690 0 0 {name=RT9
w=3u
l=28.23u
m=1
b=0
body=VSS}
C {devices/lab_pin.sym} 200 1660 0 0 {name=l97 lab=t9}
C {devices/lab_pin.sym} 200 1720 0 0 {name=l98 lab=t10}
T {coarse segment 9, four fine steps, 3u wide for 0.2 percent matching} 270 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 1690 0 0 {name=RT10
w=3u
l=27.97u
m=1
b=0
body=VSS}
C {devices/lab_pin.sym} 1700 1660 0 0 {name=l99 lab=t10}
C {devices/lab_pin.sym} 1700 1720 0 0 {name=l100 lab=t11}
T {coarse segment 10, four fine steps, 3u wide for 0.2 percent matching} 1770 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3200 1690 0 0 {name=RT11
w=3u
l=27.72u
m=1
b=0
body=VSS}
C {devices/lab_pin.sym} 3200 1660 0 0 {name=l101 lab=t11}
C {devices/lab_pin.sym} 3200 1720 0 0 {name=l102 lab=t12}
T {coarse segment 11, four fine steps, 3u wide for 0.2 percent matching} 3270 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4700 1690 0 0 {name=RT12
w=3u
l=27.47u
m=1
b=0
body=VSS}
C {devices/lab_pin.sym} 4700 1660 0 0 {name=l103 lab=t12}
C {devices/lab_pin.sym} 4700 1720 0 0 {name=l104 lab=t13}
T {coarse segment 12, four fine steps, 3u wide for 0.2 percent matching} 4770 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 1910 0 0 {name=RT13
w=3u
l=27.22u
m=1
b=0
body=VSS}
C {devices/lab_pin.sym} 200 1880 0 0 {name=l105 lab=t13}
C {devices/lab_pin.sym} 200 1940 0 0 {name=l106 lab=t14}
T {coarse segment 13, four fine steps, 3u wide for 0.2 percent matching} 270 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 1910 0 0 {name=RT14
w=3u
l=26.97u
m=1
b=0
body=VSS}
C {devices/lab_pin.sym} 1700 1880 0 0 {name=l107 lab=t14}
C {devices/lab_pin.sym} 1700 1940 0 0 {name=l108 lab=t15}
T {coarse segment 14, four fine steps, 3u wide for 0.2 percent matching} 1770 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3200 1910 0 0 {name=RB
w=1u
l=1009.06u
m=1
b=0
body=VSS}
C {devices/lab_pin.sym} 3200 1880 0 0 {name=l109 lab=t15}
C {devices/lab_pin.sym} 3200 1940 0 0 {name=l110 lab=VSS}
T {base of R2, 1u wide as R1, coarse tap 15 senses it alone} 3270 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 1910 0 0 {name=MIN0
w=0.5u
l=0.13u
ng=1
m=1}
C {devices/lab_pin.sym} 4720 1880 0 0 {name=l111 lab=bn0}
C {devices/lab_pin.sym} 4680 1910 0 1 {name=l112 lab=TRIM0}
C {devices/lab_pin.sym} 4720 1940 0 0 {name=l113 lab=VSS}
C {devices/lab_pin.sym} 4720 1910 0 0 {name=l114 lab=VSS}
T {complement of TRIM0, minimum size for a static level} 4770 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2130 0 0 {name=MIP0
w=1u
l=0.13u
ng=1
m=1}
C {devices/lab_pin.sym} 220 2160 0 0 {name=l115 lab=bn0}
C {devices/lab_pin.sym} 180 2130 0 1 {name=l116 lab=TRIM0}
C {devices/lab_pin.sym} 220 2100 0 0 {name=l117 lab=VDD}
C {devices/lab_pin.sym} 220 2130 0 0 {name=l118 lab=VDD}
T {complement of TRIM0, minimum size for a static level} 270 2085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 2130 0 0 {name=MIN1
w=0.5u
l=0.13u
ng=1
m=1}
C {devices/lab_pin.sym} 1720 2100 0 0 {name=l119 lab=bn1}
C {devices/lab_pin.sym} 1680 2130 0 1 {name=l120 lab=TRIM1}
C {devices/lab_pin.sym} 1720 2160 0 0 {name=l121 lab=VSS}
C {devices/lab_pin.sym} 1720 2130 0 0 {name=l122 lab=VSS}
T {complement of TRIM1, minimum size for a static level} 1770 2085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 2130 0 0 {name=MIP1
w=1u
l=0.13u
ng=1
m=1}
C {devices/lab_pin.sym} 3220 2160 0 0 {name=l123 lab=bn1}
C {devices/lab_pin.sym} 3180 2130 0 1 {name=l124 lab=TRIM1}
C {devices/lab_pin.sym} 3220 2100 0 0 {name=l125 lab=VDD}
C {devices/lab_pin.sym} 3220 2130 0 0 {name=l126 lab=VDD}
T {complement of TRIM1, minimum size for a static level} 3270 2085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 2130 0 0 {name=MIN2
w=0.5u
l=0.13u
ng=1
m=1}
C {devices/lab_pin.sym} 4720 2100 0 0 {name=l127 lab=bn2}
C {devices/lab_pin.sym} 4680 2130 0 1 {name=l128 lab=TRIM2}
C {devices/lab_pin.sym} 4720 2160 0 0 {name=l129 lab=VSS}
C {devices/lab_pin.sym} 4720 2130 0 0 {name=l130 lab=VSS}
T {complement of TRIM2, minimum size for a static level} 4770 2085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2350 0 0 {name=MIP2
w=1u
l=0.13u
ng=1
m=1}
C {devices/lab_pin.sym} 220 2380 0 0 {name=l131 lab=bn2}
C {devices/lab_pin.sym} 180 2350 0 1 {name=l132 lab=TRIM2}
C {devices/lab_pin.sym} 220 2320 0 0 {name=l133 lab=VDD}
C {devices/lab_pin.sym} 220 2350 0 0 {name=l134 lab=VDD}
T {complement of TRIM2, minimum size for a static level} 270 2305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 2350 0 0 {name=MIN3
w=0.5u
l=0.13u
ng=1
m=1}
C {devices/lab_pin.sym} 1720 2320 0 0 {name=l135 lab=bn3}
C {devices/lab_pin.sym} 1680 2350 0 1 {name=l136 lab=TRIM3}
C {devices/lab_pin.sym} 1720 2380 0 0 {name=l137 lab=VSS}
C {devices/lab_pin.sym} 1720 2350 0 0 {name=l138 lab=VSS}
T {complement of TRIM3, minimum size for a static level} 1770 2305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 2350 0 0 {name=MIP3
w=1u
l=0.13u
ng=1
m=1}
C {devices/lab_pin.sym} 3220 2380 0 0 {name=l139 lab=bn3}
C {devices/lab_pin.sym} 3180 2350 0 1 {name=l140 lab=TRIM3}
C {devices/lab_pin.sym} 3220 2320 0 0 {name=l141 lab=VDD}
C {devices/lab_pin.sym} 3220 2350 0 0 {name=l142 lab=VDD}
T {complement of TRIM3, minimum size for a static level} 3270 2305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 2350 0 0 {name=MIN4
w=0.5u
l=0.13u
ng=1
m=1}
C {devices/lab_pin.sym} 4720 2320 0 0 {name=l143 lab=bn4}
C {devices/lab_pin.sym} 4680 2350 0 1 {name=l144 lab=TRIM4}
C {devices/lab_pin.sym} 4720 2380 0 0 {name=l145 lab=VSS}
C {devices/lab_pin.sym} 4720 2350 0 0 {name=l146 lab=VSS}
T {complement of TRIM4, minimum size for a static level} 4770 2305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2570 0 0 {name=MIP4
w=1u
l=0.13u
ng=1
m=1}
C {devices/lab_pin.sym} 220 2600 0 0 {name=l147 lab=bn4}
C {devices/lab_pin.sym} 180 2570 0 1 {name=l148 lab=TRIM4}
C {devices/lab_pin.sym} 220 2540 0 0 {name=l149 lab=VDD}
C {devices/lab_pin.sym} 220 2570 0 0 {name=l150 lab=VDD}
T {complement of TRIM4, minimum size for a static level} 270 2525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 2570 0 0 {name=MIN5
w=0.5u
l=0.13u
ng=1
m=1}
C {devices/lab_pin.sym} 1720 2540 0 0 {name=l151 lab=bn5}
C {devices/lab_pin.sym} 1680 2570 0 1 {name=l152 lab=TRIM5}
C {devices/lab_pin.sym} 1720 2600 0 0 {name=l153 lab=VSS}
C {devices/lab_pin.sym} 1720 2570 0 0 {name=l154 lab=VSS}
T {complement of TRIM5, minimum size for a static level} 1770 2525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 2570 0 0 {name=MIP5
w=1u
l=0.13u
ng=1
m=1}
C {devices/lab_pin.sym} 3220 2600 0 0 {name=l155 lab=bn5}
C {devices/lab_pin.sym} 3180 2570 0 1 {name=l156 lab=TRIM5}
C {devices/lab_pin.sym} 3220 2540 0 0 {name=l157 lab=VDD}
C {devices/lab_pin.sym} 3220 2570 0 0 {name=l158 lab=VDD}
T {complement of TRIM5, minimum size for a static level} 3270 2525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 2570 0 0 {name=MS1_0
w=1u
l=0.13u
ng=1
m=1}
C {devices/lab_pin.sym} 4720 2600 0 0 {name=l159 lab=s1_0}
C {devices/lab_pin.sym} 4680 2570 0 1 {name=l160 lab=TRIM2}
C {devices/lab_pin.sym} 4720 2540 0 0 {name=l161 lab=t0}
C {devices/lab_pin.sym} 4720 2570 0 0 {name=l162 lab=VDD}
T {tree switch, on for TRIM2 = 0, minimum length since it carries no current} 4770 2525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2790 0 0 {name=MS1_1
w=1u
l=0.13u
ng=1
m=1}
C {devices/lab_pin.sym} 220 2820 0 0 {name=l163 lab=s1_0}
C {devices/lab_pin.sym} 180 2790 0 1 {name=l164 lab=bn2}
C {devices/lab_pin.sym} 220 2760 0 0 {name=l165 lab=t1}
C {devices/lab_pin.sym} 220 2790 0 0 {name=l166 lab=VDD}
T {tree switch, on for TRIM2 = 1, minimum length since it carries no current} 270 2745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 2790 0 0 {name=MS1_2
w=1u
l=0.13u
ng=1
m=1}
C {devices/lab_pin.sym} 1720 2820 0 0 {name=l167 lab=s1_1}
C {devices/lab_pin.sym} 1680 2790 0 1 {name=l168 lab=TRIM2}
C {devices/lab_pin.sym} 1720 2760 0 0 {name=l169 lab=t2}
C {devices/lab_pin.sym} 1720 2790 0 0 {name=l170 lab=VDD}
T {tree switch, on for TRIM2 = 0, minimum length since it carries no current} 1770 2745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 2790 0 0 {name=MS1_3
w=1u
l=0.13u
ng=1
m=1}
C {devices/lab_pin.sym} 3220 2820 0 0 {name=l171 lab=s1_1}
C {devices/lab_pin.sym} 3180 2790 0 1 {name=l172 lab=bn2}
C {devices/lab_pin.sym} 3220 2760 0 0 {name=l173 lab=t3}
C {devices/lab_pin.sym} 3220 2790 0 0 {name=l174 lab=VDD}
T {tree switch, on for TRIM2 = 1, minimum length since it carries no current} 3270 2745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 2790 0 0 {name=MS1_4
w=1u
l=0.13u
ng=1
m=1}
C {devices/lab_pin.sym} 4720 2820 0 0 {name=l175 lab=s1_2}
C {devices/lab_pin.sym} 4680 2790 0 1 {name=l176 lab=TRIM2}
C {devices/lab_pin.sym} 4720 2760 0 0 {name=l177 lab=t4}
C {devices/lab_pin.sym} 4720 2790 0 0 {name=l178 lab=VDD}
T {tree switch, on for TRIM2 = 0, minimum length since it carries no current} 4770 2745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3010 0 0 {name=MS1_5
w=1u
l=0.13u
ng=1
m=1}
C {devices/lab_pin.sym} 220 3040 0 0 {name=l179 lab=s1_2}
C {devices/lab_pin.sym} 180 3010 0 1 {name=l180 lab=bn2}
C {devices/lab_pin.sym} 220 2980 0 0 {name=l181 lab=t5}
C {devices/lab_pin.sym} 220 3010 0 0 {name=l182 lab=VDD}
T {tree switch, on for TRIM2 = 1, minimum length since it carries no current} 270 2965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 3010 0 0 {name=MS1_6
w=1u
l=0.13u
ng=1
m=1}
C {devices/lab_pin.sym} 1720 3040 0 0 {name=l183 lab=s1_3}
C {devices/lab_pin.sym} 1680 3010 0 1 {name=l184 lab=TRIM2}
C {devices/lab_pin.sym} 1720 2980 0 0 {name=l185 lab=t6}
C {devices/lab_pin.sym} 1720 3010 0 0 {name=l186 lab=VDD}
T {tree switch, on for TRIM2 = 0, minimum length since it carries no current} 1770 2965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 3010 0 0 {name=MS1_7
w=1u
l=0.13u
ng=1
m=1}
C {devices/lab_pin.sym} 3220 3040 0 0 {name=l187 lab=s1_3}
C {devices/lab_pin.sym} 3180 3010 0 1 {name=l188 lab=bn2}
C {devices/lab_pin.sym} 3220 2980 0 0 {name=l189 lab=t7}
C {devices/lab_pin.sym} 3220 3010 0 0 {name=l190 lab=VDD}
T {tree switch, on for TRIM2 = 1, minimum length since it carries no current} 3270 2965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 3010 0 0 {name=MS1_8
w=1u
l=0.13u
ng=1
m=1}
C {devices/lab_pin.sym} 4720 3040 0 0 {name=l191 lab=s1_4}
C {devices/lab_pin.sym} 4680 3010 0 1 {name=l192 lab=TRIM2}
C {devices/lab_pin.sym} 4720 2980 0 0 {name=l193 lab=t8}
C {devices/lab_pin.sym} 4720 3010 0 0 {name=l194 lab=VDD}
T {tree switch, on for TRIM2 = 0, minimum length since it carries no current} 4770 2965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3230 0 0 {name=MS1_9
w=1u
l=0.13u
ng=1
m=1}
C {devices/lab_pin.sym} 220 3260 0 0 {name=l195 lab=s1_4}
C {devices/lab_pin.sym} 180 3230 0 1 {name=l196 lab=bn2}
C {devices/lab_pin.sym} 220 3200 0 0 {name=l197 lab=t9}
C {devices/lab_pin.sym} 220 3230 0 0 {name=l198 lab=VDD}
T {tree switch, on for TRIM2 = 1, minimum length since it carries no current} 270 3185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 3230 0 0 {name=MS1_10
w=1u
l=0.13u
ng=1
m=1}
C {devices/lab_pin.sym} 1720 3260 0 0 {name=l199 lab=s1_5}
C {devices/lab_pin.sym} 1680 3230 0 1 {name=l200 lab=TRIM2}
C {devices/lab_pin.sym} 1720 3200 0 0 {name=l201 lab=t10}
C {devices/lab_pin.sym} 1720 3230 0 0 {name=l202 lab=VDD}
T {tree switch, on for TRIM2 = 0, minimum length since it carries no current} 1770 3185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 3230 0 0 {name=MS1_11
w=1u
l=0.13u
ng=1
m=1}
C {devices/lab_pin.sym} 3220 3260 0 0 {name=l203 lab=s1_5}
C {devices/lab_pin.sym} 3180 3230 0 1 {name=l204 lab=bn2}
C {devices/lab_pin.sym} 3220 3200 0 0 {name=l205 lab=t11}
C {devices/lab_pin.sym} 3220 3230 0 0 {name=l206 lab=VDD}
T {tree switch, on for TRIM2 = 1, minimum length since it carries no current} 3270 3185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 3230 0 0 {name=MS1_12
w=1u
l=0.13u
ng=1
m=1}
C {devices/lab_pin.sym} 4720 3260 0 0 {name=l207 lab=s1_6}
C {devices/lab_pin.sym} 4680 3230 0 1 {name=l208 lab=TRIM2}
C {devices/lab_pin.sym} 4720 3200 0 0 {name=l209 lab=t12}
C {devices/lab_pin.sym} 4720 3230 0 0 {name=l210 lab=VDD}
T {tree switch, on for TRIM2 = 0, minimum length since it carries no current} 4770 3185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3450 0 0 {name=MS1_13
w=1u
l=0.13u
ng=1
m=1}
C {devices/lab_pin.sym} 220 3480 0 0 {name=l211 lab=s1_6}
C {devices/lab_pin.sym} 180 3450 0 1 {name=l212 lab=bn2}
C {devices/lab_pin.sym} 220 3420 0 0 {name=l213 lab=t13}
C {devices/lab_pin.sym} 220 3450 0 0 {name=l214 lab=VDD}
T {tree switch, on for TRIM2 = 1, minimum length since it carries no current} 270 3405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 3450 0 0 {name=MS1_14
w=1u
l=0.13u
ng=1
m=1}
C {devices/lab_pin.sym} 1720 3480 0 0 {name=l215 lab=s1_7}
C {devices/lab_pin.sym} 1680 3450 0 1 {name=l216 lab=TRIM2}
C {devices/lab_pin.sym} 1720 3420 0 0 {name=l217 lab=t14}
C {devices/lab_pin.sym} 1720 3450 0 0 {name=l218 lab=VDD}
T {tree switch, on for TRIM2 = 0, minimum length since it carries no current} 1770 3405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 3450 0 0 {name=MS1_15
w=1u
l=0.13u
ng=1
m=1}
C {devices/lab_pin.sym} 3220 3480 0 0 {name=l219 lab=s1_7}
C {devices/lab_pin.sym} 3180 3450 0 1 {name=l220 lab=bn2}
C {devices/lab_pin.sym} 3220 3420 0 0 {name=l221 lab=t15}
C {devices/lab_pin.sym} 3220 3450 0 0 {name=l222 lab=VDD}
T {tree switch, on for TRIM2 = 1, minimum length since it carries no current} 3270 3405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 3450 0 0 {name=MS2_0
w=1u
l=0.13u
ng=1
m=1}
C {devices/lab_pin.sym} 4720 3480 0 0 {name=l223 lab=s2_0}
C {devices/lab_pin.sym} 4680 3450 0 1 {name=l224 lab=TRIM3}
C {devices/lab_pin.sym} 4720 3420 0 0 {name=l225 lab=s1_0}
C {devices/lab_pin.sym} 4720 3450 0 0 {name=l226 lab=VDD}
T {tree switch, on for TRIM3 = 0, minimum length since it carries no current} 4770 3405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3670 0 0 {name=MS2_1
w=1u
l=0.13u
ng=1
m=1}
C {devices/lab_pin.sym} 220 3700 0 0 {name=l227 lab=s2_0}
C {devices/lab_pin.sym} 180 3670 0 1 {name=l228 lab=bn3}
C {devices/lab_pin.sym} 220 3640 0 0 {name=l229 lab=s1_1}
C {devices/lab_pin.sym} 220 3670 0 0 {name=l230 lab=VDD}
T {tree switch, on for TRIM3 = 1, minimum length since it carries no current} 270 3625 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 3670 0 0 {name=MS2_2
w=1u
l=0.13u
ng=1
m=1}
C {devices/lab_pin.sym} 1720 3700 0 0 {name=l231 lab=s2_1}
C {devices/lab_pin.sym} 1680 3670 0 1 {name=l232 lab=TRIM3}
C {devices/lab_pin.sym} 1720 3640 0 0 {name=l233 lab=s1_2}
C {devices/lab_pin.sym} 1720 3670 0 0 {name=l234 lab=VDD}
T {tree switch, on for TRIM3 = 0, minimum length since it carries no current} 1770 3625 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 3670 0 0 {name=MS2_3
w=1u
l=0.13u
ng=1
m=1}
C {devices/lab_pin.sym} 3220 3700 0 0 {name=l235 lab=s2_1}
C {devices/lab_pin.sym} 3180 3670 0 1 {name=l236 lab=bn3}
C {devices/lab_pin.sym} 3220 3640 0 0 {name=l237 lab=s1_3}
C {devices/lab_pin.sym} 3220 3670 0 0 {name=l238 lab=VDD}
T {tree switch, on for TRIM3 = 1, minimum length since it carries no current} 3270 3625 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 3670 0 0 {name=MS2_4
w=1u
l=0.13u
ng=1
m=1}
C {devices/lab_pin.sym} 4720 3700 0 0 {name=l239 lab=s2_2}
C {devices/lab_pin.sym} 4680 3670 0 1 {name=l240 lab=TRIM3}
C {devices/lab_pin.sym} 4720 3640 0 0 {name=l241 lab=s1_4}
C {devices/lab_pin.sym} 4720 3670 0 0 {name=l242 lab=VDD}
T {tree switch, on for TRIM3 = 0, minimum length since it carries no current} 4770 3625 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3890 0 0 {name=MS2_5
w=1u
l=0.13u
ng=1
m=1}
C {devices/lab_pin.sym} 220 3920 0 0 {name=l243 lab=s2_2}
C {devices/lab_pin.sym} 180 3890 0 1 {name=l244 lab=bn3}
C {devices/lab_pin.sym} 220 3860 0 0 {name=l245 lab=s1_5}
C {devices/lab_pin.sym} 220 3890 0 0 {name=l246 lab=VDD}
T {tree switch, on for TRIM3 = 1, minimum length since it carries no current} 270 3845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 3890 0 0 {name=MS2_6
w=1u
l=0.13u
ng=1
m=1}
C {devices/lab_pin.sym} 1720 3920 0 0 {name=l247 lab=s2_3}
C {devices/lab_pin.sym} 1680 3890 0 1 {name=l248 lab=TRIM3}
C {devices/lab_pin.sym} 1720 3860 0 0 {name=l249 lab=s1_6}
C {devices/lab_pin.sym} 1720 3890 0 0 {name=l250 lab=VDD}
T {tree switch, on for TRIM3 = 0, minimum length since it carries no current} 1770 3845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 3890 0 0 {name=MS2_7
w=1u
l=0.13u
ng=1
m=1}
C {devices/lab_pin.sym} 3220 3920 0 0 {name=l251 lab=s2_3}
C {devices/lab_pin.sym} 3180 3890 0 1 {name=l252 lab=bn3}
C {devices/lab_pin.sym} 3220 3860 0 0 {name=l253 lab=s1_7}
C {devices/lab_pin.sym} 3220 3890 0 0 {name=l254 lab=VDD}
T {tree switch, on for TRIM3 = 1, minimum length since it carries no current} 3270 3845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 3890 0 0 {name=MS3_0
w=1u
l=0.13u
ng=1
m=1}
C {devices/lab_pin.sym} 4720 3920 0 0 {name=l255 lab=s3_0}
C {devices/lab_pin.sym} 4680 3890 0 1 {name=l256 lab=TRIM4}
C {devices/lab_pin.sym} 4720 3860 0 0 {name=l257 lab=s2_0}
C {devices/lab_pin.sym} 4720 3890 0 0 {name=l258 lab=VDD}
T {tree switch, on for TRIM4 = 0, minimum length since it carries no current} 4770 3845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 4110 0 0 {name=MS3_1
w=1u
l=0.13u
ng=1
m=1}
C {devices/lab_pin.sym} 220 4140 0 0 {name=l259 lab=s3_0}
C {devices/lab_pin.sym} 180 4110 0 1 {name=l260 lab=bn4}
C {devices/lab_pin.sym} 220 4080 0 0 {name=l261 lab=s2_1}
C {devices/lab_pin.sym} 220 4110 0 0 {name=l262 lab=VDD}
T {tree switch, on for TRIM4 = 1, minimum length since it carries no current} 270 4065 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 4110 0 0 {name=MS3_2
w=1u
l=0.13u
ng=1
m=1}
C {devices/lab_pin.sym} 1720 4140 0 0 {name=l263 lab=s3_1}
C {devices/lab_pin.sym} 1680 4110 0 1 {name=l264 lab=TRIM4}
C {devices/lab_pin.sym} 1720 4080 0 0 {name=l265 lab=s2_2}
C {devices/lab_pin.sym} 1720 4110 0 0 {name=l266 lab=VDD}
T {tree switch, on for TRIM4 = 0, minimum length since it carries no current} 1770 4065 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 4110 0 0 {name=MS3_3
w=1u
l=0.13u
ng=1
m=1}
C {devices/lab_pin.sym} 3220 4140 0 0 {name=l267 lab=s3_1}
C {devices/lab_pin.sym} 3180 4110 0 1 {name=l268 lab=bn4}
C {devices/lab_pin.sym} 3220 4080 0 0 {name=l269 lab=s2_3}
C {devices/lab_pin.sym} 3220 4110 0 0 {name=l270 lab=VDD}
T {tree switch, on for TRIM4 = 1, minimum length since it carries no current} 3270 4065 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 4110 0 0 {name=MS4_0
w=1u
l=0.13u
ng=1
m=1}
C {devices/lab_pin.sym} 4720 4140 0 0 {name=l271 lab=sense}
C {devices/lab_pin.sym} 4680 4110 0 1 {name=l272 lab=TRIM5}
C {devices/lab_pin.sym} 4720 4080 0 0 {name=l273 lab=s3_0}
C {devices/lab_pin.sym} 4720 4110 0 0 {name=l274 lab=VDD}
T {tree switch, on for TRIM5 = 0, minimum length since it carries no current} 4770 4065 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 4330 0 0 {name=MS4_1
w=1u
l=0.13u
ng=1
m=1}
C {devices/lab_pin.sym} 220 4360 0 0 {name=l275 lab=sense}
C {devices/lab_pin.sym} 180 4330 0 1 {name=l276 lab=bn5}
C {devices/lab_pin.sym} 220 4300 0 0 {name=l277 lab=s3_1}
C {devices/lab_pin.sym} 220 4330 0 0 {name=l278 lab=VDD}
T {tree switch, on for TRIM5 = 1, minimum length since it carries no current} 270 4285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 4330 0 0 {name=MPC
w=1u
l=2u
ng=1
m=1}
C {devices/lab_pin.sym} 1720 4360 0 0 {name=l279 lab=cpc}
C {devices/lab_pin.sym} 1680 4330 0 1 {name=l280 lab=pd}
C {devices/lab_pin.sym} 1720 4300 0 0 {name=l281 lab=VDD}
C {devices/lab_pin.sym} 1720 4330 0 0 {name=l282 lab=VDD}
T {eighth copy of the R2 current at the density of MPM} 1770 4285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 4330 0 0 {name=MPCC
w=1u
l=1u
ng=1
m=1}
C {devices/lab_pin.sym} 3220 4360 0 0 {name=l283 lab=nrc}
C {devices/lab_pin.sym} 3180 4330 0 1 {name=l284 lab=VPBC}
C {devices/lab_pin.sym} 3220 4300 0 0 {name=l285 lab=cpc}
C {devices/lab_pin.sym} 3220 4330 0 0 {name=l286 lab=VDD}
T {cascode of MPC at the density of MPMC, so that MPC follows MPM over the supply} 3270 4285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 4330 0 0 {name=MNR
w=2u
l=16u
ng=1
m=1}
C {devices/lab_pin.sym} 4720 4300 0 0 {name=l287 lab=nr}
C {devices/lab_pin.sym} 4680 4330 0 1 {name=l288 lab=nr}
C {devices/lab_pin.sym} 4720 4360 0 0 {name=l289 lab=VSS}
C {devices/lab_pin.sym} 4720 4330 0 0 {name=l290 lab=VSS}
T {diode, long for output resistance} 4770 4285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 4550 0 0 {name=MNRC
w=2u
l=4u
ng=1
m=1}
C {devices/lab_pin.sym} 220 4520 0 0 {name=l291 lab=nrc}
C {devices/lab_pin.sym} 180 4550 0 1 {name=l292 lab=nrc}
C {devices/lab_pin.sym} 220 4580 0 0 {name=l293 lab=nr}
C {devices/lab_pin.sym} 220 4550 0 0 {name=l294 lab=VSS}
T {stacked diode, sets the gate of MNXC one VGS above nr, short so that nrc charges fast} 270 4505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 4550 0 0 {name=MNX
w=10u
l=16u
ng=5
m=1}
C {devices/lab_pin.sym} 1720 4520 0 0 {name=l295 lab=nxm}
C {devices/lab_pin.sym} 1680 4550 0 1 {name=l296 lab=nr}
C {devices/lab_pin.sym} 1720 4580 0 0 {name=l297 lab=VSS}
C {devices/lab_pin.sym} 1720 4550 0 0 {name=l298 lab=VSS}
T {five fingers of MNR into the fine reference, so that pf settles within about 1 us} 1770 4505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 4550 0 0 {name=MNXC
w=10u
l=4u
ng=5
m=1}
C {devices/lab_pin.sym} 3220 4520 0 0 {name=l299 lab=pf}
C {devices/lab_pin.sym} 3180 4550 0 1 {name=l300 lab=nrc}
C {devices/lab_pin.sym} 3220 4580 0 0 {name=l301 lab=nxm}
C {devices/lab_pin.sym} 3220 4550 0 0 {name=l302 lab=VSS}
T {five fingers of MNRC, so that MNX keeps the drain voltage of MNR at every temperature} 3270 4505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 4550 0 0 {name=MPF
w=42u
l=24u
ng=280
m=1}
C {devices/lab_pin.sym} 4720 4580 0 0 {name=l303 lab=cpf}
C {devices/lab_pin.sym} 4680 4550 0 1 {name=l304 lab=pf}
C {devices/lab_pin.sym} 4720 4520 0 0 {name=l305 lab=VDD}
C {devices/lab_pin.sym} 4720 4550 0 0 {name=l306 lab=VDD}
T {fine reference diode, 280 fingers at the density of MPO, its gm sets the settling of pf} 4770 4505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 4770 0 0 {name=MPFC
w=5u
l=1u
ng=1
m=1}
C {devices/lab_pin.sym} 220 4800 0 0 {name=l307 lab=pf}
C {devices/lab_pin.sym} 180 4770 0 1 {name=l308 lab=VPBC}
C {devices/lab_pin.sym} 220 4740 0 0 {name=l309 lab=cpf}
C {devices/lab_pin.sym} 220 4770 0 0 {name=l310 lab=VDD}
T {cascode of the diode at the density of MPOC, so that MPF keeps the drain of MPO over the supply} 270 4725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 4770 0 0 {name=MPO
w=67.2u
l=24u
ng=448
m=1}
C {devices/lab_pin.sym} 1720 4800 0 0 {name=l311 lab=cpo}
C {devices/lab_pin.sym} 1680 4770 0 1 {name=l312 lab=pf}
C {devices/lab_pin.sym} 1720 4740 0 0 {name=l313 lab=VDD}
C {devices/lab_pin.sym} 1720 4770 0 0 {name=l314 lab=VDD}
T {main output, 448 fingers, one finger is one fine step} 1770 4725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 4770 0 0 {name=MPOC
w=8u
l=1u
ng=1
m=1}
C {devices/lab_pin.sym} 3220 4800 0 0 {name=l315 lab=VNC}
C {devices/lab_pin.sym} 3180 4770 0 1 {name=l316 lab=VPBC}
C {devices/lab_pin.sym} 3220 4740 0 0 {name=l317 lab=cpo}
C {devices/lab_pin.sym} 3220 4770 0 0 {name=l318 lab=VDD}
T {cascode of MPO} 3270 4725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 4770 0 0 {name=MPL0
w=0.15u
l=24u
ng=1
m=1}
C {devices/lab_pin.sym} 4720 4800 0 0 {name=l319 lab=cl0}
C {devices/lab_pin.sym} 4680 4770 0 1 {name=l320 lab=pf}
C {devices/lab_pin.sym} 4720 4740 0 0 {name=l321 lab=VDD}
C {devices/lab_pin.sym} 4720 4770 0 0 {name=l322 lab=VDD}
T {fine leg of 1 step, 1 finger of the reference} 4770 4725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 4990 0 0 {name=MPL0C
w=0.15u
l=8.4u
ng=1
m=1}
C {devices/lab_pin.sym} 220 5020 0 0 {name=l323 lab=ls0}
C {devices/lab_pin.sym} 180 4990 0 1 {name=l324 lab=VPBC}
C {devices/lab_pin.sym} 220 4960 0 0 {name=l325 lab=cl0}
C {devices/lab_pin.sym} 220 4990 0 0 {name=l326 lab=VDD}
T {cascode of MPL0, at the density of MPOC} 270 4945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 4990 0 0 {name=MSL0
w=0.3u
l=0.5u
ng=1
m=1}
C {devices/lab_pin.sym} 1720 5020 0 0 {name=l327 lab=VNC}
C {devices/lab_pin.sym} 1680 4990 0 1 {name=l328 lab=bn0}
C {devices/lab_pin.sym} 1720 4960 0 0 {name=l329 lab=ls0}
C {devices/lab_pin.sym} 1720 4990 0 0 {name=l330 lab=VDD}
T {steers leg 0 to VNC for TRIM0 = 1, small since it passes nA} 1770 4945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 4990 0 0 {name=MSD0
w=0.3u
l=0.5u
ng=1
m=1}
C {devices/lab_pin.sym} 3220 5020 0 0 {name=l331 lab=VSS}
C {devices/lab_pin.sym} 3180 4990 0 1 {name=l332 lab=TRIM0}
C {devices/lab_pin.sym} 3220 4960 0 0 {name=l333 lab=ls0}
C {devices/lab_pin.sym} 3220 4990 0 0 {name=l334 lab=VDD}
T {dumps leg 0 to ground for TRIM0 = 0, small since it passes nA} 3270 4945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 4990 0 0 {name=MPL1
w=0.3u
l=24u
ng=2
m=1}
C {devices/lab_pin.sym} 4720 5020 0 0 {name=l335 lab=cl1}
C {devices/lab_pin.sym} 4680 4990 0 1 {name=l336 lab=pf}
C {devices/lab_pin.sym} 4720 4960 0 0 {name=l337 lab=VDD}
C {devices/lab_pin.sym} 4720 4990 0 0 {name=l338 lab=VDD}
T {fine leg of 2 steps, 2 fingers of the reference} 4770 4945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 5210 0 0 {name=MPL1C
w=0.3u
l=8.4u
ng=2
m=1}
C {devices/lab_pin.sym} 220 5240 0 0 {name=l339 lab=ls1}
C {devices/lab_pin.sym} 180 5210 0 1 {name=l340 lab=VPBC}
C {devices/lab_pin.sym} 220 5180 0 0 {name=l341 lab=cl1}
C {devices/lab_pin.sym} 220 5210 0 0 {name=l342 lab=VDD}
T {cascode of MPL1, at the density of MPOC} 270 5165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 5210 0 0 {name=MSL1
w=0.3u
l=0.5u
ng=1
m=1}
C {devices/lab_pin.sym} 1720 5240 0 0 {name=l343 lab=VNC}
C {devices/lab_pin.sym} 1680 5210 0 1 {name=l344 lab=bn1}
C {devices/lab_pin.sym} 1720 5180 0 0 {name=l345 lab=ls1}
C {devices/lab_pin.sym} 1720 5210 0 0 {name=l346 lab=VDD}
T {steers leg 1 to VNC for TRIM1 = 1, small since it passes nA} 1770 5165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 5210 0 0 {name=MSD1
w=0.3u
l=0.5u
ng=1
m=1}
C {devices/lab_pin.sym} 3220 5240 0 0 {name=l347 lab=VSS}
C {devices/lab_pin.sym} 3180 5210 0 1 {name=l348 lab=TRIM1}
C {devices/lab_pin.sym} 3220 5180 0 0 {name=l349 lab=ls1}
C {devices/lab_pin.sym} 3220 5210 0 0 {name=l350 lab=VDD}
T {dumps leg 1 to ground for TRIM1 = 0, small since it passes nA} 3270 5165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 5210 0 0 {name=MNC
w=8u
l=8u
ng=1
m=1}
C {devices/lab_pin.sym} 4720 5180 0 0 {name=l351 lab=ncm}
C {devices/lab_pin.sym} 4680 5210 0 1 {name=l352 lab=VNC}
C {devices/lab_pin.sym} 4720 5240 0 0 {name=l353 lab=VSS}
C {devices/lab_pin.sym} 4720 5210 0 0 {name=l354 lab=VSS}
T {output diode and the unit NMOS copy of w*I_C, 64 um2, long for output resistance} 4770 5165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 5430 0 0 {name=MNCC
w=8u
l=4u
ng=1
m=1}
C {devices/lab_pin.sym} 220 5400 0 0 {name=l355 lab=VNC}
C {devices/lab_pin.sym} 180 5430 0 1 {name=l356 lab=VNCC}
C {devices/lab_pin.sym} 220 5460 0 0 {name=l357 lab=ncm}
C {devices/lab_pin.sym} 220 5430 0 0 {name=l358 lab=VSS}
T {cascode of MNC, long, its drain is the diode gate} 270 5385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 5430 0 0 {name=MPB
w=1u
l=2u
ng=1
m=1}
C {devices/lab_pin.sym} 1720 5460 0 0 {name=l359 lab=cpb}
C {devices/lab_pin.sym} 1680 5430 0 1 {name=l360 lab=pd}
C {devices/lab_pin.sym} 1720 5400 0 0 {name=l361 lab=VDD}
C {devices/lab_pin.sym} 1720 5430 0 0 {name=l362 lab=VDD}
T {NMOS cascode bias current, 1/8 of the R2 current} 1770 5385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 5430 0 0 {name=MPBC
w=1u
l=1u
ng=1
m=1}
C {devices/lab_pin.sym} 3220 5460 0 0 {name=l363 lab=VNCC}
C {devices/lab_pin.sym} 3180 5430 0 1 {name=l364 lab=VPBC}
C {devices/lab_pin.sym} 3220 5400 0 0 {name=l365 lab=cpb}
C {devices/lab_pin.sym} 3220 5430 0 0 {name=l366 lab=VDD}
T {cascode of MPB} 3270 5385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 5430 0 0 {name=MNB
w=0.5u
l=20u
ng=1
m=1}
C {devices/lab_pin.sym} 4720 5400 0 0 {name=l367 lab=VNCC}
C {devices/lab_pin.sym} 4680 5430 0 1 {name=l368 lab=VNCC}
C {devices/lab_pin.sym} 4720 5460 0 0 {name=l369 lab=VSS}
C {devices/lab_pin.sym} 4720 5430 0 0 {name=l370 lab=VSS}
T {NMOS cascode bias diode, narrow and long so that MNC keeps about 0.2 V} 4770 5385 0 0 0.2 0.2 {}
