v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Second integrator with DAC2} 0 -400 0 0 0.5 0.5 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 30 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 60 0 0 {name=p3 lab=VPB}
C {ipin.sym} 0 90 0 0 {name=p4 lab=VPBC}
C {ipin.sym} 0 120 0 0 {name=p5 lab=VNC}
C {ipin.sym} 0 150 0 0 {name=p6 lab=VNCC}
C {ipin.sym} 0 180 0 0 {name=p7 lab=VBPJ}
C {ipin.sym} 0 210 0 0 {name=p8 lab=VBPC}
C {ipin.sym} 0 240 0 0 {name=p9 lab=VBNC}
C {ipin.sym} 0 270 0 0 {name=p10 lab=PH1}
C {ipin.sym} 0 300 0 0 {name=p11 lab=PH2}
C {ipin.sym} 0 330 0 0 {name=p12 lab=PH1D}
C {ipin.sym} 0 360 0 0 {name=p13 lab=RSTI}
C {ipin.sym} 0 390 0 0 {name=p14 lab=D}
C {ipin.sym} 0 420 0 0 {name=p15 lab=DB}
C {iopin.sym} 0 450 0 0 {name=p16 lab=Y1}
C {iopin.sym} 0 480 0 0 {name=p17 lab=Y2}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MRIP w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l2 lab=RSTI}
C {lab_pin.sym} 420 30 0 1 {name=l3 lab=rsti_n}
C {lab_pin.sym} 420 0 0 1 {name=l4 lab=VDD}
T {control logic at minimum size, loads under 20 fF} 470 -45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 0 0 0 {name=MRIN w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 -30 0 1 {name=l5 lab=rsti_n}
C {lab_pin.sym} 800 0 0 0 {name=l6 lab=RSTI}
C {lab_pin.sym} 840 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 840 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 0 0 0 {name=MSAP1 w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 1220 0 0 0 {name=l10 lab=PH1}
C {lab_pin.sym} 1260 30 0 1 {name=l11 lab=msa_stack1}
C {lab_pin.sym} 1260 0 0 1 {name=l12 lab=VDD}
T {logic at minimum length} 1310 -45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 0 0 0 {name=MSAP2 w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 -30 0 1 {name=l13 lab=msa_stack1}
C {lab_pin.sym} 1640 0 0 0 {name=l14 lab=RSTI}
C {lab_pin.sym} 1680 30 0 1 {name=l15 lab=sample_a_n}
C {lab_pin.sym} 1680 0 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 0 0 0 {name=MSAN1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 1 {name=l17 lab=sample_a_n}
C {lab_pin.sym} 2060 0 0 0 {name=l18 lab=PH1}
C {lab_pin.sym} 2100 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 2100 0 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 0 0 0 {name=MSAN2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 1 {name=l21 lab=sample_a_n}
C {lab_pin.sym} 2480 0 0 0 {name=l22 lab=RSTI}
C {lab_pin.sym} 2520 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 2520 0 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MSAIP w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 380 200 0 0 {name=l26 lab=sample_a_n}
C {lab_pin.sym} 420 230 0 1 {name=l27 lab=sample_a}
C {lab_pin.sym} 420 200 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 200 0 0 {name=MSAIN w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 170 0 1 {name=l29 lab=sample_a}
C {lab_pin.sym} 800 200 0 0 {name=l30 lab=sample_a_n}
C {lab_pin.sym} 840 230 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 840 200 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 200 0 0 {name=MSBP1 w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 170 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1220 200 0 0 {name=l34 lab=PH2}
C {lab_pin.sym} 1260 230 0 1 {name=l35 lab=msb_stack1}
C {lab_pin.sym} 1260 200 0 1 {name=l36 lab=VDD}
T {logic at minimum length} 1310 155 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 200 0 0 {name=MSBP2 w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 170 0 1 {name=l37 lab=msb_stack1}
C {lab_pin.sym} 1640 200 0 0 {name=l38 lab=RSTI}
C {lab_pin.sym} 1680 230 0 1 {name=l39 lab=sample_b_n}
C {lab_pin.sym} 1680 200 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 200 0 0 {name=MSBN1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 170 0 1 {name=l41 lab=sample_b_n}
C {lab_pin.sym} 2060 200 0 0 {name=l42 lab=PH2}
C {lab_pin.sym} 2100 230 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 2100 200 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 200 0 0 {name=MSBN2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 170 0 1 {name=l45 lab=sample_b_n}
C {lab_pin.sym} 2480 200 0 0 {name=l46 lab=RSTI}
C {lab_pin.sym} 2520 230 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 2520 200 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=MSBIP w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 380 400 0 0 {name=l50 lab=sample_b_n}
C {lab_pin.sym} 420 430 0 1 {name=l51 lab=sample_b}
C {lab_pin.sym} 420 400 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 400 0 0 {name=MSBIN w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 370 0 1 {name=l53 lab=sample_b}
C {lab_pin.sym} 800 400 0 0 {name=l54 lab=sample_b_n}
C {lab_pin.sym} 840 430 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 840 400 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 400 0 0 {name=MIPP1 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 370 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 1220 400 0 0 {name=l58 lab=PH1D}
C {lab_pin.sym} 1260 430 0 1 {name=l59 lab=inject_p_n}
C {lab_pin.sym} 1260 400 0 1 {name=l60 lab=VDD}
T {logic at minimum length} 1310 355 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 400 0 0 {name=MIPP2 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 370 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 1640 400 0 0 {name=l62 lab=DB}
C {lab_pin.sym} 1680 430 0 1 {name=l63 lab=inject_p_n}
C {lab_pin.sym} 1680 400 0 1 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 400 0 0 {name=MIPP3 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 370 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 2060 400 0 0 {name=l66 lab=rsti_n}
C {lab_pin.sym} 2100 430 0 1 {name=l67 lab=inject_p_n}
C {lab_pin.sym} 2100 400 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 400 0 0 {name=MIPN1 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 370 0 1 {name=l69 lab=inject_p_n}
C {lab_pin.sym} 2480 400 0 0 {name=l70 lab=PH1D}
C {lab_pin.sym} 2520 430 0 1 {name=l71 lab=mip_stack1}
C {lab_pin.sym} 2520 400 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MIPN2 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l73 lab=mip_stack1}
C {lab_pin.sym} 380 600 0 0 {name=l74 lab=DB}
C {lab_pin.sym} 420 630 0 1 {name=l75 lab=mip_stack2}
C {lab_pin.sym} 420 600 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 600 0 0 {name=MIPN3 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 570 0 1 {name=l77 lab=mip_stack2}
C {lab_pin.sym} 800 600 0 0 {name=l78 lab=rsti_n}
C {lab_pin.sym} 840 630 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 840 600 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 600 0 0 {name=MICP1 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 570 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 1220 600 0 0 {name=l82 lab=PH1D}
C {lab_pin.sym} 1260 630 0 1 {name=l83 lab=inject_c_n}
C {lab_pin.sym} 1260 600 0 1 {name=l84 lab=VDD}
T {logic at minimum length} 1310 555 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 600 0 0 {name=MICP2 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 570 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 1640 600 0 0 {name=l86 lab=D}
C {lab_pin.sym} 1680 630 0 1 {name=l87 lab=inject_c_n}
C {lab_pin.sym} 1680 600 0 1 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 600 0 0 {name=MICP3 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 570 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 2060 600 0 0 {name=l90 lab=rsti_n}
C {lab_pin.sym} 2100 630 0 1 {name=l91 lab=inject_c_n}
C {lab_pin.sym} 2100 600 0 1 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 600 0 0 {name=MICN1 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 570 0 1 {name=l93 lab=inject_c_n}
C {lab_pin.sym} 2480 600 0 0 {name=l94 lab=PH1D}
C {lab_pin.sym} 2520 630 0 1 {name=l95 lab=mic_stack1}
C {lab_pin.sym} 2520 600 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=MICN2 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l97 lab=mic_stack1}
C {lab_pin.sym} 380 800 0 0 {name=l98 lab=D}
C {lab_pin.sym} 420 830 0 1 {name=l99 lab=mic_stack2}
C {lab_pin.sym} 420 800 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 800 0 0 {name=MICN3 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 770 0 1 {name=l101 lab=mic_stack2}
C {lab_pin.sym} 800 800 0 0 {name=l102 lab=rsti_n}
C {lab_pin.sym} 840 830 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 840 800 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 800 0 0 {name=MICIP w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 770 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 1220 800 0 0 {name=l106 lab=inject_c_n}
C {lab_pin.sym} 1260 830 0 1 {name=l107 lab=inject_c}
C {lab_pin.sym} 1260 800 0 1 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 800 0 0 {name=MICIN w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 770 0 1 {name=l109 lab=inject_c}
C {lab_pin.sym} 1640 800 0 0 {name=l110 lab=inject_c_n}
C {lab_pin.sym} 1680 830 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1680 800 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 800 0 0 {name=MIYP1 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 770 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 2060 800 0 0 {name=l114 lab=PH1D}
C {lab_pin.sym} 2100 830 0 1 {name=l115 lab=inject_y_n}
C {lab_pin.sym} 2100 800 0 1 {name=l116 lab=VDD}
T {logic at minimum length} 2150 755 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 800 0 0 {name=MIYP2 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 770 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 2480 800 0 0 {name=l118 lab=rsti_n}
C {lab_pin.sym} 2520 830 0 1 {name=l119 lab=inject_y_n}
C {lab_pin.sym} 2520 800 0 1 {name=l120 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=MIYN1 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 1 {name=l121 lab=inject_y_n}
C {lab_pin.sym} 380 1000 0 0 {name=l122 lab=PH1D}
C {lab_pin.sym} 420 1030 0 1 {name=l123 lab=miy_stack1}
C {lab_pin.sym} 420 1000 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 1000 0 0 {name=MIYN2 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 970 0 1 {name=l125 lab=miy_stack1}
C {lab_pin.sym} 800 1000 0 0 {name=l126 lab=rsti_n}
C {lab_pin.sym} 840 1030 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 840 1000 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 1000 0 0 {name=MIYIP w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 970 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 1220 1000 0 0 {name=l130 lab=inject_y_n}
C {lab_pin.sym} 1260 1030 0 1 {name=l131 lab=inject_y}
C {lab_pin.sym} 1260 1000 0 1 {name=l132 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 1000 0 0 {name=MIYIN w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 970 0 1 {name=l133 lab=inject_y}
C {lab_pin.sym} 1640 1000 0 0 {name=l134 lab=inject_y_n}
C {lab_pin.sym} 1680 1030 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 1680 1000 0 1 {name=l136 lab=VSS}
C {aubsit_copier.sym} 2080 1000 0 0 {name=XA }
C {lab_pin.sym} 2230 960 0 1 {name=l137 lab=VDD}
C {lab_pin.sym} 2230 980 0 1 {name=l138 lab=VSS}
C {lab_pin.sym} 2230 1000 0 1 {name=l139 lab=node}
C {lab_pin.sym} 2230 1020 0 1 {name=l140 lab=gate_a}
C {lab_pin.sym} 1930 960 0 0 {name=l141 lab=sample_a}
C {lab_pin.sym} 1930 980 0 0 {name=l142 lab=sample_a_n}
C {lab_pin.sym} 1930 1000 0 0 {name=l143 lab=VBPJ}
C {lab_pin.sym} 2230 1040 0 1 {name=l144 lab=rgc_a}
C {lab_pin.sym} 1930 1020 0 0 {name=l145 lab=rgc_a}
T {cell A, samples during PH1} 1980 940 0 0 0.18 0.18 {}
C {aubsit_copier.sym} 2500 1000 0 0 {name=XB }
C {lab_pin.sym} 2650 960 0 1 {name=l146 lab=VDD}
C {lab_pin.sym} 2650 980 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 2650 1000 0 1 {name=l148 lab=node}
C {lab_pin.sym} 2650 1020 0 1 {name=l149 lab=gate_b}
C {lab_pin.sym} 2350 960 0 0 {name=l150 lab=sample_b}
C {lab_pin.sym} 2350 980 0 0 {name=l151 lab=sample_b_n}
C {lab_pin.sym} 2350 1000 0 0 {name=l152 lab=VBPJ}
C {lab_pin.sym} 2650 1040 0 1 {name=l153 lab=rgc_b}
C {lab_pin.sym} 2350 1020 0 0 {name=l154 lab=rgc_b}
T {cell B, samples during PH2} 2400 940 0 0 0.18 0.18 {}
C {lab_pin.sym} 1930 1040 0 0 {name=l901 lab=VBPC}
C {lab_pin.sym} 2350 1040 0 0 {name=l902 lab=VBPC}
C {sg13g2_pr/cap_cmim.sym} 400 1200 0 0 {name=C1 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 400 1170 0 1 {name=l1001 lab=gate_a}
C {lab_pin.sym} 400 1230 0 1 {name=l1002 lab=VSS}
T {2 pF: 30 ns at the lowest memory current, fast corner; noise here is shaped by the first integrator} 470 1155 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 820 1200 0 0 {name=C2 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l1003 lab=gate_b}
C {lab_pin.sym} 820 1230 0 1 {name=l1004 lab=VSS}
T {equal to cell A} 890 1155 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 1200 0 0 {name=MJ1 w=64u l=2u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 1170 0 1 {name=l1005 lab=VDD}
C {lab_pin.sym} 1220 1200 0 0 {name=l1006 lab=VBPJ}
C {lab_pin.sym} 1260 1230 0 1 {name=l1007 lab=j_mid}
C {lab_pin.sym} 1260 1200 0 1 {name=l1008 lab=VDD}
T {2 J2, four J units: 9 uA a cell against a peak state of 3.2 uA} 1310 1155 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 1200 0 0 {name=MJ2 w=64u l=0.5u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 1170 0 1 {name=l1009 lab=j_mid}
C {lab_pin.sym} 1640 1200 0 0 {name=l1010 lab=VBPC}
C {lab_pin.sym} 1680 1230 0 1 {name=l1011 lab=node}
C {lab_pin.sym} 1680 1200 0 1 {name=l1012 lab=VDD}
T {cascode of the J units} 1730 1155 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 1200 0 0 {name=MP1 w=8u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 1170 0 1 {name=l1013 lab=VDD}
C {lab_pin.sym} 2060 1200 0 0 {name=l1014 lab=VPB}
C {lab_pin.sym} 2100 1230 0 1 {name=l1015 lab=dac_p_mid}
C {lab_pin.sym} 2100 1200 0 1 {name=l1016 lab=VDD}
T {one I_P unit: DAC2 span I_P + w I_C, half of DAC1} 2150 1155 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 1200 0 0 {name=MP2 w=8u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 1170 0 1 {name=l1017 lab=dac_p_mid}
C {lab_pin.sym} 2480 1200 0 0 {name=l1018 lab=VPBC}
C {lab_pin.sym} 2520 1230 0 1 {name=l1019 lab=dac_p}
C {lab_pin.sym} 2520 1200 0 1 {name=l1020 lab=VDD}
T {unit cascode} 2570 1155 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1400 0 0 {name=MC1 w=8u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1370 0 1 {name=l1021 lab=dac_c_mid}
C {lab_pin.sym} 380 1400 0 0 {name=l1022 lab=VNC}
C {lab_pin.sym} 420 1430 0 1 {name=l1023 lab=VSS}
C {lab_pin.sym} 420 1400 0 1 {name=l1024 lab=VSS}
T {one w I_C unit} 470 1355 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 1400 0 0 {name=MC2 w=8u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 1370 0 1 {name=l1025 lab=dac_c}
C {lab_pin.sym} 800 1400 0 0 {name=l1026 lab=VNCC}
C {lab_pin.sym} 840 1430 0 1 {name=l1027 lab=dac_c_mid}
C {lab_pin.sym} 840 1400 0 1 {name=l1028 lab=VSS}
T {unit cascode} 890 1355 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 1400 0 0 {name=MS1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 1370 0 1 {name=l1029 lab=dac_p}
C {lab_pin.sym} 1220 1400 0 0 {name=l1030 lab=inject_p_n}
C {lab_pin.sym} 1260 1430 0 1 {name=l1031 lab=node}
C {lab_pin.sym} 1260 1400 0 1 {name=l1032 lab=VDD}
T {steers I_P in when d = 0, during PH1D} 1310 1355 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 1400 0 0 {name=MS2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 1370 0 1 {name=l2001 lab=dac_p}
C {lab_pin.sym} 1640 1400 0 0 {name=l2002 lab=inject_p}
C {lab_pin.sym} 1680 1430 0 1 {name=l2003 lab=dump}
C {lab_pin.sym} 1680 1400 0 1 {name=l2004 lab=VDD}
T {dumps I_P otherwise; a PMOS as MS1, because an NMOS with its source on a dump at the node level cannot pass I_P at the slow corner} 1730 1355 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1400 0 0 {name=MS3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 1370 0 1 {name=l1037 lab=node}
C {lab_pin.sym} 2060 1400 0 0 {name=l1038 lab=inject_c}
C {lab_pin.sym} 2100 1430 0 1 {name=l1039 lab=dac_c}
C {lab_pin.sym} 2100 1400 0 1 {name=l1040 lab=VSS}
T {steers w I_C out when d = 1, during PH1D} 2150 1355 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1400 0 0 {name=MS4 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 1370 0 1 {name=l1041 lab=dump}
C {lab_pin.sym} 2480 1400 0 0 {name=l1042 lab=inject_c_n}
C {lab_pin.sym} 2520 1430 0 1 {name=l1043 lab=dac_c}
C {lab_pin.sym} 2520 1400 0 1 {name=l1044 lab=VSS}
T {dumps w I_C otherwise} 2570 1355 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1600 0 0 {name=MY1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1570 0 1 {name=l1045 lab=node}
C {lab_pin.sym} 380 1600 0 0 {name=l1046 lab=inject_y}
C {lab_pin.sym} 420 1630 0 1 {name=l1047 lab=Y1}
C {lab_pin.sym} 420 1600 0 1 {name=l1048 lab=VSS}
T {steers the first integrator's copy in during PH1D} 470 1555 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 1600 0 0 {name=MY2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 1570 0 1 {name=l1049 lab=dump}
C {lab_pin.sym} 800 1600 0 0 {name=l1050 lab=inject_y_n}
C {lab_pin.sym} 840 1630 0 1 {name=l1051 lab=Y1}
C {lab_pin.sym} 840 1600 0 1 {name=l1052 lab=VSS}
T {dumps it otherwise} 890 1555 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 1600 0 0 {name=MK1 w=20u l=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 1570 0 1 {name=l1053 lab=VDD}
C {lab_pin.sym} 1220 1600 0 0 {name=l1054 lab=VBPJ}
C {lab_pin.sym} 1260 1630 0 1 {name=l1055 lab=k_mid}
C {lab_pin.sym} 1260 1600 0 1 {name=l1056 lab=VDD}
T {J1/4 from 1.25 J units takes the bias out of the copy} 1310 1555 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 1600 0 0 {name=MK2 w=20u l=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 1570 0 1 {name=l1057 lab=k_mid}
C {lab_pin.sym} 1640 1600 0 0 {name=l1058 lab=VBPC}
C {lab_pin.sym} 1680 1630 0 1 {name=l1059 lab=k_out}
C {lab_pin.sym} 1680 1600 0 1 {name=l1060 lab=VDD}
T {cascode} 1730 1555 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 1600 0 0 {name=MK3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 1570 0 1 {name=l1061 lab=k_out}
C {lab_pin.sym} 2060 1600 0 0 {name=l1062 lab=inject_y_n}
C {lab_pin.sym} 2100 1630 0 1 {name=l1063 lab=node}
C {lab_pin.sym} 2100 1600 0 1 {name=l1064 lab=VDD}
T {steers it in with the copy} 2150 1555 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 1600 0 0 {name=MK4 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 1570 0 1 {name=l2021 lab=k_out}
C {lab_pin.sym} 2480 1600 0 0 {name=l2022 lab=inject_y}
C {lab_pin.sym} 2520 1630 0 1 {name=l2023 lab=dump}
C {lab_pin.sym} 2520 1600 0 1 {name=l2024 lab=VDD}
T {dumps it otherwise, a PMOS as MK3 for the same reason as MS2} 2570 1555 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1800 0 0 {name=MDS w=20u l=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1770 0 1 {name=l1069 lab=VDD}
C {lab_pin.sym} 380 1800 0 0 {name=l1070 lab=VBPJ}
C {lab_pin.sym} 420 1830 0 1 {name=l1071 lab=dump_mid}
C {lab_pin.sym} 420 1800 0 1 {name=l1072 lab=VDD}
T {1.25 J units into the dump: w I_C and the copy's net a1/4 need at most 1.05 J} 470 1755 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 1800 0 0 {name=MDC w=20u l=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 1770 0 1 {name=l1073 lab=dump_mid}
C {lab_pin.sym} 800 1800 0 0 {name=l1074 lab=VBPC}
C {lab_pin.sym} 840 1830 0 1 {name=l1075 lab=dump}
C {lab_pin.sym} 840 1800 0 1 {name=l1076 lab=VDD}
T {cascode, so no swinging drain sits on VBPJ} 890 1755 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1800 0 0 {name=MDA w=0.5u l=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 1770 0 1 {name=l1077 lab=dump_sense}
C {lab_pin.sym} 1220 1800 0 0 {name=l1078 lab=dump}
C {lab_pin.sym} 1260 1830 0 1 {name=l1079 lab=VSS}
C {lab_pin.sym} 1260 1800 0 1 {name=l1080 lab=VSS}
T {sense pair at the memory current density, about 0.5 uA at the node level at every corner} 1310 1755 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 1800 0 0 {name=MDB w=0.5u l=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 1770 0 1 {name=l1081 lab=dump_drive}
C {lab_pin.sym} 1640 1800 0 0 {name=l1082 lab=node}
C {lab_pin.sym} 1680 1830 0 1 {name=l1083 lab=VSS}
C {lab_pin.sym} 1680 1800 0 1 {name=l1084 lab=VSS}
T {other half of the sense pair, on the integrator node} 1730 1755 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 1800 0 0 {name=MDM1 w=0.5u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 1770 0 1 {name=l1085 lab=VDD}
C {lab_pin.sym} 2060 1800 0 0 {name=l1086 lab=dump_sense}
C {lab_pin.sym} 2100 1830 0 1 {name=l1087 lab=dump_sense}
C {lab_pin.sym} 2100 1800 0 1 {name=l1088 lab=VDD}
T {mirror load, small so its pole sits well above the loop bandwidth} 2150 1755 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 1800 0 0 {name=MDM2 w=0.5u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 1770 0 1 {name=l1089 lab=VDD}
C {lab_pin.sym} 2480 1800 0 0 {name=l1090 lab=dump_sense}
C {lab_pin.sym} 2520 1830 0 1 {name=l1091 lab=dump_drive}
C {lab_pin.sym} 2520 1800 0 1 {name=l1092 lab=VDD}
T {mirror load} 2570 1755 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2000 0 0 {name=MDO w=1u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1970 0 1 {name=l1093 lab=dump}
C {lab_pin.sym} 380 2000 0 0 {name=l1094 lab=dump_drive}
C {lab_pin.sym} 420 2030 0 1 {name=l1095 lab=VSS}
C {lab_pin.sym} 420 2000 0 1 {name=l1096 lab=VSS}
T {sinks what the dump does not source, 1 to 12 uA; W/L 0.5 keeps its gate, the sense pair's drain, above 0.45 V, where the pair stays saturated at the fast corner} 470 1955 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 820 2000 0 0 {name=CD model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 820 1970 0 1 {name=l1097 lab=dump_drive}
C {lab_pin.sym} 820 2030 0 1 {name=l1098 lab=dump}
T {Miller capacitor, 490 fF: about 1 MHz of loop bandwidth, so the dump reaches the node within the phase but does not follow the node's jump at each phase start, whose kick on VNCC through the DAC cascodes moved J} 890 1955 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 2000 0 0 {name=MZ1 w=2u l=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 1970 0 1 {name=l1099 lab=z_mid}
C {lab_pin.sym} 1220 2000 0 0 {name=l1100 lab=gate_a}
C {lab_pin.sym} 1260 2030 0 1 {name=l1101 lab=VSS}
C {lab_pin.sym} 1260 2000 0 1 {name=l1102 lab=VSS}
T {output copy of cell A at half the memory, for the comparator, which needs only its sign} 1310 1955 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 2000 0 0 {name=MZ2 w=4u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 1970 0 1 {name=l1103 lab=Y2}
C {lab_pin.sym} 1640 2000 0 0 {name=l1104 lab=VBNC}
C {lab_pin.sym} 1680 2030 0 1 {name=l1105 lab=z_mid}
C {lab_pin.sym} 1680 2000 0 1 {name=l1106 lab=VSS}
T {cascode holds the copy drain near the memory drain, 2.9 to 6.1 uA} 1730 1955 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 2000 0 0 {name=MZ3 w=16u l=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 1970 0 1 {name=l1107 lab=VDD}
C {lab_pin.sym} 2060 2000 0 0 {name=l1108 lab=VBPJ}
C {lab_pin.sym} 2100 2030 0 1 {name=l1109 lab=z_p}
C {lab_pin.sym} 2100 2000 0 1 {name=l1110 lab=VDD}
T {J2/2 from one J unit takes the bias out of the copy} 2150 1955 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 2000 0 0 {name=MZ4 w=16u l=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 1970 0 1 {name=l1111 lab=z_p}
C {lab_pin.sym} 2480 2000 0 0 {name=l1112 lab=VBPC}
C {lab_pin.sym} 2520 2030 0 1 {name=l1113 lab=Y2}
C {lab_pin.sym} 2520 2000 0 1 {name=l1114 lab=VDD}
T {cascode} 2570 1955 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2400 0 0 {name=MIPIP w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2370 0 1 {name=l2011 lab=VDD}
C {lab_pin.sym} 380 2400 0 0 {name=l2012 lab=inject_p_n}
C {lab_pin.sym} 420 2430 0 1 {name=l2013 lab=inject_p}
C {lab_pin.sym} 420 2400 0 1 {name=l2014 lab=VDD}
T {inverter for the PMOS dump switch, logic at minimum length} 470 2355 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 2400 0 0 {name=MIPIN w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 2370 0 1 {name=l2015 lab=inject_p}
C {lab_pin.sym} 800 2400 0 0 {name=l2016 lab=inject_p_n}
C {lab_pin.sym} 840 2430 0 1 {name=l2017 lab=VSS}
C {lab_pin.sym} 840 2400 0 1 {name=l2018 lab=VSS}
