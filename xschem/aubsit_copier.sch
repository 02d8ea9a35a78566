v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Regulated-cascode current copier} 0 -400 0 0 0.5 0.5 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 30 0 0 {name=p2 lab=VSS}
C {iopin.sym} 0 60 0 0 {name=p3 lab=NODE}
C {iopin.sym} 0 90 0 0 {name=p4 lab=GATE}
C {ipin.sym} 0 120 0 0 {name=p5 lab=SAMPLE}
C {ipin.sym} 0 150 0 0 {name=p6 lab=SAMPLE_N}
C {ipin.sym} 0 180 0 0 {name=p7 lab=VBPJ}
C {opin.sym} 0 210 0 0 {name=p8 lab=RGC_OUT}
C {ipin.sym} 0 240 0 0 {name=p9 lab=RGC_IN}
C {ipin.sym} 0 270 0 0 {name=p10 lab=VBPC}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M1 w=4u l=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l1 lab=DRAIN}
C {lab_pin.sym} 380 0 0 0 {name=l2 lab=GATE}
C {lab_pin.sym} 420 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l4 lab=VSS}
T {memory: W/L 2 keeps VGS under 0.61 V at 34 uA, ss 0 C, and gm near 180 uS for the noise budget} 470 -45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 0 0 0 {name=M2 w=8u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 -30 0 1 {name=l5 lab=NODE}
C {lab_pin.sym} 800 0 0 0 {name=l6 lab=RGC_IN}
C {lab_pin.sym} 840 30 0 1 {name=l7 lab=DRAIN}
C {lab_pin.sym} 840 0 0 1 {name=l8 lab=VSS}
T {cascode: wide so its VGS fits under 0.86 V at the amplifier output, slow corner} 890 -45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 0 0 0 {name=M3 w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 1 {name=l9 lab=RGC_OUT}
C {lab_pin.sym} 1220 0 0 0 {name=l10 lab=DRAIN}
C {lab_pin.sym} 1260 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 1260 0 0 1 {name=l12 lab=VSS}
T {regulating amplifier: holds the memory drain at 0.23 to 0.37 V over the corners} 1310 -45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 0 0 0 {name=M4 w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 -30 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 1640 0 0 0 {name=l14 lab=VBPJ}
C {lab_pin.sym} 1680 30 0 1 {name=l15 lab=rgc_load}
C {lab_pin.sym} 1680 0 0 1 {name=l16 lab=VDD}
T {amplifier load: a quarter of the J unit, about 1.1 uA} 1730 -45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 0 0 0 {name=M5 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 1 {name=l17 lab=NODE}
C {lab_pin.sym} 2060 0 0 0 {name=l18 lab=SAMPLE}
C {lab_pin.sym} 2100 30 0 1 {name=l19 lab=GATE}
C {lab_pin.sym} 2100 0 0 1 {name=l20 lab=VSS}
T {sampling switch: about 1 kOhm at 1.14 V, so its pole with the storage sits far above gm/C} 2150 -45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 0 0 0 {name=M6 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 1 {name=l21 lab=GATE}
C {lab_pin.sym} 2480 0 0 0 {name=l22 lab=SAMPLE_N}
C {lab_pin.sym} 2520 30 0 1 {name=l23 lab=GATE}
C {lab_pin.sym} 2520 0 0 1 {name=l24 lab=VSS}
T {half-size dummy: takes back the channel charge that the switch gives the gate} 2570 -45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2920 0 0 0 {name=M7 w=4u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2940 -30 0 1 {name=l25 lab=rgc_load}
C {lab_pin.sym} 2900 0 0 0 {name=l26 lab=VBPC}
C {lab_pin.sym} 2940 30 0 1 {name=l27 lab=RGC_OUT}
C {lab_pin.sym} 2940 0 0 1 {name=l28 lab=VDD}
T {load cascode: a quarter of the J cascode, so the swinging amplifier output stays off VBPJ} 2990 -45 0 0 0.18 0.18 {}
