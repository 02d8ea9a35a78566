v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {aubsit_bias: copier bias J = I_P + w*I_C} 0 -200 0 0 0.5 0.5 {}
T {A copy of I_P turned around in MT1, MT2 and a copy of w*I_C from MC both sink from the cascoded PMOS diode MJ, MJC. No device of the block hangs on VPBC or VNCC.} 0 -120 0 0 0.25 0.25 {}
T {A unit J source is w=16u l=2u ng=2 at VBPJ with a w=16u l=0.5u ng=2 cascode at VBPC.} 0 -95 0 0 0.25 0.25 {}
T {VBNC is the replica MR (w=1u l=0.5u) at J/4 on a source level of 0.38 V from RV, so a w=4u l=0.5u cascode at J sits at 0.38 V.} 0 -70 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/lab_pin.sym} -400 0 0 1 {name=l1 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/lab_pin.sym} -400 40 0 1 {name=l2 lab=VSS}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=VPB}
C {devices/lab_pin.sym} -400 80 0 1 {name=l3 lab=VPB}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=VPBC}
C {devices/lab_pin.sym} -400 120 0 1 {name=l4 lab=VPBC}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=VNC}
C {devices/lab_pin.sym} -400 160 0 1 {name=l5 lab=VNC}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=VNCC}
C {devices/lab_pin.sym} -400 200 0 1 {name=l6 lab=VNCC}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=VBPJ}
C {devices/lab_pin.sym} -400 240 0 1 {name=l7 lab=VBPJ}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=VBPC}
C {devices/lab_pin.sym} -400 280 0 1 {name=l8 lab=VBPC}
C {devices/opin.sym} -400 320 0 0 {name=p9 lab=VBNC}
C {devices/lab_pin.sym} -400 320 0 1 {name=l9 lab=VBNC}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 150 0 0 {name=MP
w=8u
l=2u
ng=1
m=1}
C {devices/lab_pin.sym} 220 180 0 0 {name=l10 lab=cp}
C {devices/lab_pin.sym} 180 150 0 1 {name=l11 lab=VPB}
C {devices/lab_pin.sym} 220 120 0 0 {name=l12 lab=VDD}
C {devices/lab_pin.sym} 220 150 0 0 {name=l13 lab=VDD}
T {unit copy of I_P into the NMOS turn-around} 270 105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 150 0 0 {name=MPC
w=8u
l=1u
ng=1
m=1}
C {devices/lab_pin.sym} 1720 180 0 0 {name=l14 lab=nt}
C {devices/lab_pin.sym} 1680 150 0 1 {name=l15 lab=nt}
C {devices/lab_pin.sym} 1720 120 0 0 {name=l16 lab=cp}
C {devices/lab_pin.sym} 1720 150 0 0 {name=l17 lab=VDD}
T {cascode of MP, its gate on the diode nt, so it leaves 0.45 V across MP and takes no kick from VPBC} 1770 105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 150 0 0 {name=MT1
w=8u
l=8u
ng=1
m=1}
C {devices/lab_pin.sym} 3220 120 0 0 {name=l18 lab=ntm}
C {devices/lab_pin.sym} 3180 150 0 1 {name=l19 lab=nt}
C {devices/lab_pin.sym} 3220 180 0 0 {name=l20 lab=VSS}
C {devices/lab_pin.sym} 3220 150 0 0 {name=l21 lab=VSS}
T {turn-around diode for I_P, NMOS unit} 3270 105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 150 0 0 {name=MT1C
w=8u
l=4u
ng=1
m=1}
C {devices/lab_pin.sym} 4720 120 0 0 {name=l22 lab=nt}
C {devices/lab_pin.sym} 4680 150 0 1 {name=l23 lab=VBPJ}
C {devices/lab_pin.sym} 4720 180 0 0 {name=l24 lab=ntm}
C {devices/lab_pin.sym} 4720 150 0 0 {name=l25 lab=VSS}
T {cascode of MT1 on VBPJ, in triode, so nt takes no kick from VNCC} 4770 105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 370 0 0 {name=MT2
w=7.5u
l=8u
ng=1
m=1}
C {devices/lab_pin.sym} 220 340 0 0 {name=l26 lab=ntm2}
C {devices/lab_pin.sym} 180 370 0 1 {name=l27 lab=nt}
C {devices/lab_pin.sym} 220 400 0 0 {name=l28 lab=VSS}
C {devices/lab_pin.sym} 220 370 0 0 {name=l29 lab=VSS}
T {copy of I_P into the J diode, 7.5 um: at the 0.45 V that its cascode on VBPJ leaves, a unit would carry 7% more} 270 325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 370 0 0 {name=MT2C
w=8u
l=4u
ng=1
m=1}
C {devices/lab_pin.sym} 1720 340 0 0 {name=l30 lab=VBPJ}
C {devices/lab_pin.sym} 1680 370 0 1 {name=l31 lab=VBPJ}
C {devices/lab_pin.sym} 1720 400 0 0 {name=l32 lab=ntm2}
C {devices/lab_pin.sym} 1720 370 0 0 {name=l33 lab=VSS}
T {cascode of MT2 on its own drain VBPJ, off VNCC, whose kicks moved J through the copies' drains} 1770 325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 370 0 0 {name=MC
w=7.5u
l=8u
ng=1
m=1}
C {devices/lab_pin.sym} 3220 340 0 0 {name=l34 lab=ncm}
C {devices/lab_pin.sym} 3180 370 0 1 {name=l35 lab=VNC}
C {devices/lab_pin.sym} 3220 400 0 0 {name=l36 lab=VSS}
C {devices/lab_pin.sym} 3220 370 0 0 {name=l37 lab=VSS}
T {copy of w*I_C into the J diode, 7.5 um as MT2} 3270 325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 370 0 0 {name=MCC
w=8u
l=4u
ng=1
m=1}
C {devices/lab_pin.sym} 4720 340 0 0 {name=l38 lab=VBPJ}
C {devices/lab_pin.sym} 4680 370 0 1 {name=l39 lab=VBPJ}
C {devices/lab_pin.sym} 4720 400 0 0 {name=l40 lab=ncm}
C {devices/lab_pin.sym} 4720 370 0 0 {name=l41 lab=VSS}
T {cascode of MC on its own drain VBPJ, as MT2C} 4770 325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 590 0 0 {name=MJ
w=16u
l=2u
ng=2
m=1}
C {devices/lab_pin.sym} 220 620 0 0 {name=l42 lab=jm}
C {devices/lab_pin.sym} 180 590 0 1 {name=l43 lab=VBPJ}
C {devices/lab_pin.sym} 220 560 0 0 {name=l44 lab=VDD}
C {devices/lab_pin.sym} 220 590 0 0 {name=l45 lab=VDD}
T {J diode and the unit J source, W/L 8, 0.1 V of saturation voltage at 4.5 uA} 270 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 590 0 0 {name=MJC
w=16u
l=0.5u
ng=2
m=1}
C {devices/lab_pin.sym} 1720 620 0 0 {name=l46 lab=VBPJ}
C {devices/lab_pin.sym} 1680 590 0 1 {name=l47 lab=VBPC}
C {devices/lab_pin.sym} 1720 560 0 0 {name=l48 lab=jm}
C {devices/lab_pin.sym} 1720 590 0 0 {name=l49 lab=VDD}
T {cascode of MJ, its drain is the diode gate} 1770 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 590 0 0 {name=MBN
w=4u
l=8u
ng=1
m=1}
C {devices/lab_pin.sym} 3220 560 0 0 {name=l50 lab=VBPC}
C {devices/lab_pin.sym} 3180 590 0 1 {name=l51 lab=VNC}
C {devices/lab_pin.sym} 3220 620 0 0 {name=l52 lab=VSS}
C {devices/lab_pin.sym} 3220 590 0 0 {name=l53 lab=VSS}
T {PMOS cascode bias current, half of w*I_C; its drain sits on the diode VBPC at 0.57 V, which moves by millivolts, so it needs no cascode and takes no kick from VNCC} 3270 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 810 0 0 {name=MBP
w=2u
l=6u
ng=1
m=1}
C {devices/lab_pin.sym} 220 840 0 0 {name=l58 lab=VBPC}
C {devices/lab_pin.sym} 180 810 0 1 {name=l59 lab=VBPC}
C {devices/lab_pin.sym} 220 780 0 0 {name=l60 lab=VDD}
C {devices/lab_pin.sym} 220 810 0 0 {name=l61 lab=VDD}
T {PMOS cascode bias diode, sized so that the J mirror keeps 0.12 to 0.17 V} 270 765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 810 0 0 {name=MJ2
w=4u
l=2u
ng=1
m=1}
C {devices/lab_pin.sym} 1720 840 0 0 {name=l62 lab=jm2}
C {devices/lab_pin.sym} 1680 810 0 1 {name=l63 lab=VBPJ}
C {devices/lab_pin.sym} 1720 780 0 0 {name=l64 lab=VDD}
C {devices/lab_pin.sym} 1720 810 0 0 {name=l65 lab=VDD}
T {quarter J copy for the NMOS cascode bias, at the unit's density} 1770 765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 810 0 0 {name=MJ2C
w=4u
l=0.5u
ng=1
m=1}
C {devices/lab_pin.sym} 3220 840 0 0 {name=l66 lab=VBNC}
C {devices/lab_pin.sym} 3180 810 0 1 {name=l67 lab=VBPC}
C {devices/lab_pin.sym} 3220 780 0 0 {name=l68 lab=jm2}
C {devices/lab_pin.sym} 3220 810 0 0 {name=l69 lab=VDD}
T {cascode of MJ2, a quarter of the unit cascode} 3270 765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 810 0 0 {name=MR
w=1u
l=0.5u
ng=1
m=1}
C {devices/lab_pin.sym} 4720 780 0 0 {name=l70 lab=VBNC}
C {devices/lab_pin.sym} 4680 810 0 1 {name=l71 lab=VBNC}
C {devices/lab_pin.sym} 4720 840 0 0 {name=l72 lab=vs}
C {devices/lab_pin.sym} 4720 810 0 0 {name=l73 lab=VSS}
T {replica at a quarter of the cascode width and J/4, the density of a 4 um cascode at J; its source sits at 0.38 V} 4770 765 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 1030 0 0 {name=RV0
w=0.5u
l=206u
m=1
b=0
body=VSS}
C {devices/lab_pin.sym} 200 1000 0 0 {name=l74 lab=vs}
C {devices/lab_pin.sym} 200 1060 0 0 {name=l75 lab=rv1}
T {replica source level, unit 1 of 3, J/4 times 320 kOhm puts the replica source at 0.38 V} 270 985 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 1030 0 0 {name=RV1
w=0.5u
l=206u
m=1
b=0
body=VSS}
C {devices/lab_pin.sym} 1700 1000 0 0 {name=l76 lab=rv1}
C {devices/lab_pin.sym} 1700 1060 0 0 {name=l77 lab=rv2}
T {replica source level, unit 2 of 3, J/4 times 320 kOhm puts the replica source at 0.38 V} 1770 985 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3200 1030 0 0 {name=RV2
w=0.5u
l=206u
m=1
b=0
body=VSS}
C {devices/lab_pin.sym} 3200 1000 0 0 {name=l78 lab=rv2}
C {devices/lab_pin.sym} 3200 1060 0 0 {name=l79 lab=VSS}
T {replica source level, unit 3 of 3, J/4 times 320 kOhm puts the replica source at 0.38 V} 3270 985 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4700 1030 0 0 {name=CJ
w=30u
l=30u
m=1}
C {devices/lab_pin.sym} 4700 1000 0 0 {name=l80 lab=VBPJ}
C {devices/lab_pin.sym} 4700 1060 0 0 {name=l81 lab=VDD}
T {VBPJ decoupling, 1.4 pF} 4770 985 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 1250 0 0 {name=CC
w=58u
l=58u
m=1}
C {devices/lab_pin.sym} 200 1220 0 0 {name=l82 lab=VBPC}
C {devices/lab_pin.sym} 200 1280 0 0 {name=l83 lab=VDD}
T {VBPC decoupling, 5 pF, holds the kick of twelve switching J cascodes to 4 mV} 270 1205 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 1250 0 0 {name=CN
w=50u
l=50u
m=1}
C {devices/lab_pin.sym} 1700 1220 0 0 {name=l84 lab=VBNC}
C {devices/lab_pin.sym} 1700 1280 0 0 {name=l85 lab=VSS}
T {VBNC decoupling, 3.8 pF, against the 320 kOhm of RV behind the replica} 1770 1205 0 0 0.2 0.2 {}
