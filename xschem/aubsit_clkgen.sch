v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -800 0 0 {name=p0 lab=VDD}
C {iopin.sym} -200 -770 0 0 {name=p1 lab=VSS}
C {ipin.sym} -200 -740 0 0 {name=p2 lab=CLK}
C {opin.sym} -200 -710 0 0 {name=p3 lab=PH1}
C {opin.sym} -200 -680 0 0 {name=p4 lab=PH1B}
C {opin.sym} -200 -650 0 0 {name=p5 lab=PH2}
C {opin.sym} -200 -620 0 0 {name=p6 lab=PH2B}
C {opin.sym} -200 -590 0 0 {name=p7 lab=PH1D}
C {opin.sym} -200 -560 0 0 {name=p8 lab=PH2D}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -600 0 0 {name=MNIN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 0 {name=l1 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -20 -600 0 0 {name=l2 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 -570 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -600 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {input inverter, small load on the 1 kOhm pin} -20 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -600 0 0 {name=MPIN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -630 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 -600 0 0 {name=l6 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 280 -570 0 0 {name=l7 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 280 -600 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {input inverter, small load on the 1 kOhm pin} 240 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -600 0 0 {name=MNIN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -630 0 0 {name=l9 sig_type=std_logic lab=clkbuf}
C {lab_pin.sym} 500 -600 0 0 {name=l10 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 540 -570 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 -600 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {restores CLK polarity for the PH2 gate} 500 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -600 0 0 {name=MPIN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -630 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 760 -600 0 0 {name=l14 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 800 -570 0 0 {name=l15 sig_type=std_logic lab=clkbuf}
C {lab_pin.sym} 800 -600 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {restores CLK polarity for the PH2 gate} 760 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -600 0 0 {name=MNPH1A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -630 0 0 {name=l17 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 1020 -600 0 0 {name=l18 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1060 -570 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 -600 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {NOR pull-down, near minimum size for a gate load} 1020 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -600 0 0 {name=MNPH1B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -630 0 0 {name=l21 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 1280 -600 0 0 {name=l22 sig_type=std_logic lab=late2}
C {lab_pin.sym} 1320 -570 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 -600 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {NOR pull-down, near minimum size for a gate load} 1280 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -600 0 0 {name=MPPH1A l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -630 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 -600 0 0 {name=l26 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1580 -570 0 0 {name=l27 sig_type=std_logic lab=n_ph1}
C {lab_pin.sym} 1580 -600 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {NOR series pull-up, twice the inverter width} 1540 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 -600 0 0 {name=MPPH1B l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 -630 0 0 {name=l29 sig_type=std_logic lab=n_ph1}
C {lab_pin.sym} 1800 -600 0 0 {name=l30 sig_type=std_logic lab=late2}
C {lab_pin.sym} 1840 -570 0 0 {name=l31 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 1840 -600 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {NOR series pull-up, twice the inverter width} 1800 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -380 0 0 {name=MNPH2A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -410 0 0 {name=l33 sig_type=std_logic lab=gate2}
C {lab_pin.sym} -20 -380 0 0 {name=l34 sig_type=std_logic lab=clkbuf}
C {lab_pin.sym} 20 -350 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -380 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {NOR pull-down, near minimum size for a gate load} -20 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -380 0 0 {name=MNPH2B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -410 0 0 {name=l37 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 240 -380 0 0 {name=l38 sig_type=std_logic lab=late1}
C {lab_pin.sym} 280 -350 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 -380 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {NOR pull-down, near minimum size for a gate load} 240 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -380 0 0 {name=MPPH2A l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -410 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 -380 0 0 {name=l42 sig_type=std_logic lab=clkbuf}
C {lab_pin.sym} 540 -350 0 0 {name=l43 sig_type=std_logic lab=n_ph2}
C {lab_pin.sym} 540 -380 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {NOR series pull-up, twice the inverter width} 500 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -380 0 0 {name=MPPH2B l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -410 0 0 {name=l45 sig_type=std_logic lab=n_ph2}
C {lab_pin.sym} 760 -380 0 0 {name=l46 sig_type=std_logic lab=late1}
C {lab_pin.sym} 800 -350 0 0 {name=l47 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 800 -380 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {NOR series pull-up, twice the inverter width} 760 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -380 0 0 {name=MNB1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -410 0 0 {name=l49 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 1020 -380 0 0 {name=l50 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 1060 -350 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 -380 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {drives 150 fF with a sub-ns edge at ss} 1020 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -380 0 0 {name=MPB1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -410 0 0 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 -380 0 0 {name=l54 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 1320 -350 0 0 {name=l55 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 1320 -380 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {drives 150 fF with a sub-ns edge at ss} 1280 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -380 0 0 {name=MND1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -410 0 0 {name=l57 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 1540 -380 0 0 {name=l58 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 1580 -350 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 -380 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {drives 150 fF with a sub-ns edge at ss} 1540 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 -380 0 0 {name=MPD1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 -410 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1800 -380 0 0 {name=l62 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 1840 -350 0 0 {name=l63 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 1840 -380 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {drives 150 fF with a sub-ns edge at ss} 1800 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -160 0 0 {name=MNB2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -190 0 0 {name=l65 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} -20 -160 0 0 {name=l66 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 20 -130 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -160 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {drives 150 fF with a sub-ns edge at ss} -20 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -160 0 0 {name=MPB2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -190 0 0 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 -160 0 0 {name=l70 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 280 -130 0 0 {name=l71 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 280 -160 0 0 {name=l72 sig_type=std_logic lab=VDD}
T {drives 150 fF with a sub-ns edge at ss} 240 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -160 0 0 {name=MND2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -190 0 0 {name=l73 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 500 -160 0 0 {name=l74 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 540 -130 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 -160 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {drives 150 fF with a sub-ns edge at ss} 500 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -160 0 0 {name=MPD2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -190 0 0 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 760 -160 0 0 {name=l78 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 800 -130 0 0 {name=l79 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 800 -160 0 0 {name=l80 sig_type=std_logic lab=VDD}
T {drives 150 fF with a sub-ns edge at ss} 760 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -160 0 0 {name=MNL11 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -190 0 0 {name=l81 sig_type=std_logic lab=delay1_1}
C {lab_pin.sym} 1020 -160 0 0 {name=l82 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 1060 -130 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 -160 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {long channel sets about 0.5 ns a stage} 1020 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -160 0 0 {name=MPL11 l=1u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -190 0 0 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 -160 0 0 {name=l86 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 1320 -130 0 0 {name=l87 sig_type=std_logic lab=delay1_1}
C {lab_pin.sym} 1320 -160 0 0 {name=l88 sig_type=std_logic lab=VDD}
T {long channel sets about 0.5 ns a stage} 1280 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -160 0 0 {name=MNL12 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -190 0 0 {name=l89 sig_type=std_logic lab=delay1_2}
C {lab_pin.sym} 1540 -160 0 0 {name=l90 sig_type=std_logic lab=delay1_1}
C {lab_pin.sym} 1580 -130 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 -160 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {delay stage, 1 um channel} 1540 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 -160 0 0 {name=MPL12 l=1u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 -190 0 0 {name=l93 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1800 -160 0 0 {name=l94 sig_type=std_logic lab=delay1_1}
C {lab_pin.sym} 1840 -130 0 0 {name=l95 sig_type=std_logic lab=delay1_2}
C {lab_pin.sym} 1840 -160 0 0 {name=l96 sig_type=std_logic lab=VDD}
T {delay stage, 1 um channel} 1800 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MNL13 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l97 sig_type=std_logic lab=late1}
C {lab_pin.sym} -20 60 0 0 {name=l98 sig_type=std_logic lab=delay1_2}
C {lab_pin.sym} 20 90 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 60 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {third stage ends the gap delay} -20 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 60 0 0 {name=MPL13 l=1u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 30 0 0 {name=l101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 60 0 0 {name=l102 sig_type=std_logic lab=delay1_2}
C {lab_pin.sym} 280 90 0 0 {name=l103 sig_type=std_logic lab=late1}
C {lab_pin.sym} 280 60 0 0 {name=l104 sig_type=std_logic lab=VDD}
T {third stage ends the gap delay} 240 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 60 0 0 {name=MNL14 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 30 0 0 {name=l105 sig_type=std_logic lab=delay1_4}
C {lab_pin.sym} 500 60 0 0 {name=l106 sig_type=std_logic lab=late1}
C {lab_pin.sym} 540 90 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 60 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {delay stage, 1 um channel} 500 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 60 0 0 {name=MPL14 l=1u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 30 0 0 {name=l109 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 760 60 0 0 {name=l110 sig_type=std_logic lab=late1}
C {lab_pin.sym} 800 90 0 0 {name=l111 sig_type=std_logic lab=delay1_4}
C {lab_pin.sym} 800 60 0 0 {name=l112 sig_type=std_logic lab=VDD}
T {delay stage, 1 um channel} 760 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 60 0 0 {name=MNL15 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 30 0 0 {name=l113 sig_type=std_logic lab=wide1}
C {lab_pin.sym} 1020 60 0 0 {name=l114 sig_type=std_logic lab=delay1_4}
C {lab_pin.sym} 1060 90 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 60 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {fifth stage sets the window delay} 1020 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 60 0 0 {name=MPL15 l=1u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 30 0 0 {name=l117 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 60 0 0 {name=l118 sig_type=std_logic lab=delay1_4}
C {lab_pin.sym} 1320 90 0 0 {name=l119 sig_type=std_logic lab=wide1}
C {lab_pin.sym} 1320 60 0 0 {name=l120 sig_type=std_logic lab=VDD}
T {fifth stage sets the window delay} 1280 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 60 0 0 {name=MNL16 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 30 0 0 {name=l121 sig_type=std_logic lab=wideb1}
C {lab_pin.sym} 1540 60 0 0 {name=l122 sig_type=std_logic lab=wide1}
C {lab_pin.sym} 1580 90 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 60 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {lags WIDE, so PH1D and PH2D overlap} 1540 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 60 0 0 {name=MPL16 l=1u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 30 0 0 {name=l125 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1800 60 0 0 {name=l126 sig_type=std_logic lab=wide1}
C {lab_pin.sym} 1840 90 0 0 {name=l127 sig_type=std_logic lab=wideb1}
C {lab_pin.sym} 1840 60 0 0 {name=l128 sig_type=std_logic lab=VDD}
T {lags WIDE, so PH1D and PH2D overlap} 1800 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 280 0 0 {name=MNL21 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 0 {name=l129 sig_type=std_logic lab=delay2_1}
C {lab_pin.sym} -20 280 0 0 {name=l130 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 20 310 0 0 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 280 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {long channel sets about 0.5 ns a stage} -20 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 280 0 0 {name=MPL21 l=1u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 250 0 0 {name=l133 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 280 0 0 {name=l134 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 280 310 0 0 {name=l135 sig_type=std_logic lab=delay2_1}
C {lab_pin.sym} 280 280 0 0 {name=l136 sig_type=std_logic lab=VDD}
T {long channel sets about 0.5 ns a stage} 240 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 280 0 0 {name=MNL22 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 250 0 0 {name=l137 sig_type=std_logic lab=delay2_2}
C {lab_pin.sym} 500 280 0 0 {name=l138 sig_type=std_logic lab=delay2_1}
C {lab_pin.sym} 540 310 0 0 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 280 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {delay stage, 1 um channel} 500 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 280 0 0 {name=MPL22 l=1u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 250 0 0 {name=l141 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 760 280 0 0 {name=l142 sig_type=std_logic lab=delay2_1}
C {lab_pin.sym} 800 310 0 0 {name=l143 sig_type=std_logic lab=delay2_2}
C {lab_pin.sym} 800 280 0 0 {name=l144 sig_type=std_logic lab=VDD}
T {delay stage, 1 um channel} 760 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 280 0 0 {name=MNL23 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 250 0 0 {name=l145 sig_type=std_logic lab=late2}
C {lab_pin.sym} 1020 280 0 0 {name=l146 sig_type=std_logic lab=delay2_2}
C {lab_pin.sym} 1060 310 0 0 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 280 0 0 {name=l148 sig_type=std_logic lab=VSS}
T {third stage ends the gap delay} 1020 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 280 0 0 {name=MPL23 l=1u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 250 0 0 {name=l149 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 280 0 0 {name=l150 sig_type=std_logic lab=delay2_2}
C {lab_pin.sym} 1320 310 0 0 {name=l151 sig_type=std_logic lab=late2}
C {lab_pin.sym} 1320 280 0 0 {name=l152 sig_type=std_logic lab=VDD}
T {third stage ends the gap delay} 1280 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 280 0 0 {name=MNL24 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 250 0 0 {name=l153 sig_type=std_logic lab=delay2_4}
C {lab_pin.sym} 1540 280 0 0 {name=l154 sig_type=std_logic lab=late2}
C {lab_pin.sym} 1580 310 0 0 {name=l155 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 280 0 0 {name=l156 sig_type=std_logic lab=VSS}
T {delay stage, 1 um channel} 1540 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 280 0 0 {name=MPL24 l=1u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 250 0 0 {name=l157 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1800 280 0 0 {name=l158 sig_type=std_logic lab=late2}
C {lab_pin.sym} 1840 310 0 0 {name=l159 sig_type=std_logic lab=delay2_4}
C {lab_pin.sym} 1840 280 0 0 {name=l160 sig_type=std_logic lab=VDD}
T {delay stage, 1 um channel} 1800 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MNL25 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l161 sig_type=std_logic lab=wide2}
C {lab_pin.sym} -20 500 0 0 {name=l162 sig_type=std_logic lab=delay2_4}
C {lab_pin.sym} 20 530 0 0 {name=l163 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 500 0 0 {name=l164 sig_type=std_logic lab=VSS}
T {fifth stage sets the window delay} -20 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 500 0 0 {name=MPL25 l=1u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 470 0 0 {name=l165 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 500 0 0 {name=l166 sig_type=std_logic lab=delay2_4}
C {lab_pin.sym} 280 530 0 0 {name=l167 sig_type=std_logic lab=wide2}
C {lab_pin.sym} 280 500 0 0 {name=l168 sig_type=std_logic lab=VDD}
T {fifth stage sets the window delay} 240 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 500 0 0 {name=MNL26 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 470 0 0 {name=l169 sig_type=std_logic lab=wideb2}
C {lab_pin.sym} 500 500 0 0 {name=l170 sig_type=std_logic lab=wide2}
C {lab_pin.sym} 540 530 0 0 {name=l171 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 500 0 0 {name=l172 sig_type=std_logic lab=VSS}
T {lags WIDE, so PH1D and PH2D overlap} 500 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 500 0 0 {name=MPL26 l=1u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 470 0 0 {name=l173 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 760 500 0 0 {name=l174 sig_type=std_logic lab=wide2}
C {lab_pin.sym} 800 530 0 0 {name=l175 sig_type=std_logic lab=wideb2}
C {lab_pin.sym} 800 500 0 0 {name=l176 sig_type=std_logic lab=VDD}
T {lags WIDE, so PH1D and PH2D overlap} 760 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 500 0 0 {name=MNT1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 470 0 0 {name=l177 sig_type=std_logic lab=select1}
C {lab_pin.sym} 1020 500 0 0 {name=l178 sig_type=std_logic lab=clkbuf}
C {lab_pin.sym} 1060 530 0 0 {name=l179 sig_type=std_logic lab=wide1}
C {lab_pin.sym} 1060 500 0 0 {name=l180 sig_type=std_logic lab=VSS}
T {passes WIDE1 while CLK is high} 1020 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 500 0 0 {name=MPT1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 470 0 0 {name=l181 sig_type=std_logic lab=wide1}
C {lab_pin.sym} 1280 500 0 0 {name=l182 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1320 530 0 0 {name=l183 sig_type=std_logic lab=select1}
C {lab_pin.sym} 1320 500 0 0 {name=l184 sig_type=std_logic lab=VDD}
T {passes WIDE1 while CLK is high} 1280 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 500 0 0 {name=MNT2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 470 0 0 {name=l185 sig_type=std_logic lab=select1}
C {lab_pin.sym} 1540 500 0 0 {name=l186 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1580 530 0 0 {name=l187 sig_type=std_logic lab=wideb2}
C {lab_pin.sym} 1580 500 0 0 {name=l188 sig_type=std_logic lab=VSS}
T {passes WIDEB2 while CLK is low} 1540 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 500 0 0 {name=MPT2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 470 0 0 {name=l189 sig_type=std_logic lab=wideb2}
C {lab_pin.sym} 1800 500 0 0 {name=l190 sig_type=std_logic lab=clkbuf}
C {lab_pin.sym} 1840 530 0 0 {name=l191 sig_type=std_logic lab=select1}
C {lab_pin.sym} 1840 500 0 0 {name=l192 sig_type=std_logic lab=VDD}
T {passes WIDEB2 while CLK is low} 1800 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=MNT3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l193 sig_type=std_logic lab=select2}
C {lab_pin.sym} -20 720 0 0 {name=l194 sig_type=std_logic lab=clkbuf}
C {lab_pin.sym} 20 750 0 0 {name=l195 sig_type=std_logic lab=wideb1}
C {lab_pin.sym} 20 720 0 0 {name=l196 sig_type=std_logic lab=VSS}
T {passes WIDEB1 while CLK is high} -20 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 720 0 0 {name=MPT3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 690 0 0 {name=l197 sig_type=std_logic lab=wideb1}
C {lab_pin.sym} 240 720 0 0 {name=l198 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 280 750 0 0 {name=l199 sig_type=std_logic lab=select2}
C {lab_pin.sym} 280 720 0 0 {name=l200 sig_type=std_logic lab=VDD}
T {passes WIDEB1 while CLK is high} 240 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 720 0 0 {name=MNT4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 690 0 0 {name=l201 sig_type=std_logic lab=select2}
C {lab_pin.sym} 500 720 0 0 {name=l202 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 540 750 0 0 {name=l203 sig_type=std_logic lab=wide2}
C {lab_pin.sym} 540 720 0 0 {name=l204 sig_type=std_logic lab=VSS}
T {passes WIDE2 while CLK is low} 500 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 720 0 0 {name=MPT4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 690 0 0 {name=l205 sig_type=std_logic lab=wide2}
C {lab_pin.sym} 760 720 0 0 {name=l206 sig_type=std_logic lab=clkbuf}
C {lab_pin.sym} 800 750 0 0 {name=l207 sig_type=std_logic lab=select2}
C {lab_pin.sym} 800 720 0 0 {name=l208 sig_type=std_logic lab=VDD}
T {passes WIDE2 while CLK is low} 760 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 720 0 0 {name=MNW1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 690 0 0 {name=l209 sig_type=std_logic lab=windowb}
C {lab_pin.sym} 1020 720 0 0 {name=l210 sig_type=std_logic lab=select1}
C {lab_pin.sym} 1060 750 0 0 {name=l211 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 720 0 0 {name=l212 sig_type=std_logic lab=VSS}
T {restores the selected level} 1020 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 720 0 0 {name=MPW1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 690 0 0 {name=l213 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 720 0 0 {name=l214 sig_type=std_logic lab=select1}
C {lab_pin.sym} 1320 750 0 0 {name=l215 sig_type=std_logic lab=windowb}
C {lab_pin.sym} 1320 720 0 0 {name=l216 sig_type=std_logic lab=VDD}
T {restores the selected level} 1280 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 720 0 0 {name=MNW2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 690 0 0 {name=l217 sig_type=std_logic lab=window}
C {lab_pin.sym} 1540 720 0 0 {name=l218 sig_type=std_logic lab=select2}
C {lab_pin.sym} 1580 750 0 0 {name=l219 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 720 0 0 {name=l220 sig_type=std_logic lab=VSS}
T {restores the selected level} 1540 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 720 0 0 {name=MPW2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 690 0 0 {name=l221 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1800 720 0 0 {name=l222 sig_type=std_logic lab=select2}
C {lab_pin.sym} 1840 750 0 0 {name=l223 sig_type=std_logic lab=window}
C {lab_pin.sym} 1840 720 0 0 {name=l224 sig_type=std_logic lab=VDD}
T {restores the selected level} 1800 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 940 0 0 {name=MNO1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 910 0 0 {name=l225 sig_type=std_logic lab=PH1D}
C {lab_pin.sym} -20 940 0 0 {name=l226 sig_type=std_logic lab=windowb}
C {lab_pin.sym} 20 970 0 0 {name=l227 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 940 0 0 {name=l228 sig_type=std_logic lab=VSS}
T {drives 150 fF with a sub-ns edge at ss} -20 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 940 0 0 {name=MPO1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 910 0 0 {name=l229 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 940 0 0 {name=l230 sig_type=std_logic lab=windowb}
C {lab_pin.sym} 280 970 0 0 {name=l231 sig_type=std_logic lab=PH1D}
C {lab_pin.sym} 280 940 0 0 {name=l232 sig_type=std_logic lab=VDD}
T {drives 150 fF with a sub-ns edge at ss} 240 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 940 0 0 {name=MNO2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 910 0 0 {name=l233 sig_type=std_logic lab=PH2D}
C {lab_pin.sym} 500 940 0 0 {name=l234 sig_type=std_logic lab=window}
C {lab_pin.sym} 540 970 0 0 {name=l235 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 940 0 0 {name=l236 sig_type=std_logic lab=VSS}
T {drives 150 fF with a sub-ns edge at ss} 500 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 940 0 0 {name=MPO2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 910 0 0 {name=l237 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 760 940 0 0 {name=l238 sig_type=std_logic lab=window}
C {lab_pin.sym} 800 970 0 0 {name=l239 sig_type=std_logic lab=PH2D}
C {lab_pin.sym} 800 940 0 0 {name=l240 sig_type=std_logic lab=VDD}
T {drives 150 fF with a sub-ns edge at ss} 760 990 0 0 0.2 0.2 {}
