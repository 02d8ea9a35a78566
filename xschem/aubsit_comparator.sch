v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -800 0 0 {name=p0 lab=VDD}
C {iopin.sym} -200 -770 0 0 {name=p1 lab=VSS}
C {ipin.sym} -200 -740 0 0 {name=p2 lab=VBPJ}
C {ipin.sym} -200 -710 0 0 {name=p3 lab=VBPC}
C {ipin.sym} -200 -680 0 0 {name=p4 lab=VBNC}
C {iopin.sym} -200 -650 0 0 {name=p5 lab=Y2}
C {ipin.sym} -200 -620 0 0 {name=p6 lab=PH1}
C {ipin.sym} -200 -590 0 0 {name=p7 lab=PH1B}
C {ipin.sym} -200 -560 0 0 {name=p8 lab=PH2}
C {ipin.sym} -200 -530 0 0 {name=p9 lab=PH2B}
C {ipin.sym} -200 -500 0 0 {name=p10 lab=RSTI}
C {opin.sym} -200 -470 0 0 {name=p11 lab=D}
C {opin.sym} -200 -440 0 0 {name=p12 lab=DB}
C {opin.sym} -200 -410 0 0 {name=p13 lab=BS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=MJ l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -570 0 0 {name=l1 sig_type=std_logic lab=jc}
C {lab_pin.sym} -20 -600 0 0 {name=l2 sig_type=std_logic lab=VBPJ}
C {lab_pin.sym} 20 -630 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -600 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {unit current source J, size set by the bias block} -20 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -600 0 0 {name=MJC l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -570 0 0 {name=l5 sig_type=std_logic lab=gate}
C {lab_pin.sym} 240 -600 0 0 {name=l6 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 280 -630 0 0 {name=l7 sig_type=std_logic lab=jc}
C {lab_pin.sym} 280 -600 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {cascode of J, high gain at the gate node} 240 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -600 0 0 {name=MA l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -630 0 0 {name=l9 sig_type=std_logic lab=gate}
C {lab_pin.sym} 500 -600 0 0 {name=l10 sig_type=std_logic lab=Y2}
C {lab_pin.sym} 540 -570 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 -600 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {amplifier; W/L sets Y2 near 0.6 V at J} 500 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -600 0 0 {name=MN l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -630 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 760 -600 0 0 {name=l14 sig_type=std_logic lab=gate}
C {lab_pin.sym} 800 -570 0 0 {name=l15 sig_type=std_logic lab=Y2}
C {lab_pin.sym} 800 -600 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {sources current out of Y2; wide for a low VGS at 4 uA} 760 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -600 0 0 {name=MP l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -570 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 -600 0 0 {name=l18 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1060 -630 0 0 {name=l19 sig_type=std_logic lab=Y2}
C {lab_pin.sym} 1060 -600 0 0 {name=l20 sig_type=std_logic lab=Y2}
T {sinks current into Y2; own well on Y2 removes body effect} 1020 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -600 0 0 {name=MNTKA l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -630 0 0 {name=l21 sig_type=std_logic lab=take}
C {lab_pin.sym} 1280 -600 0 0 {name=l22 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1320 -570 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 -600 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {replica of MA at a quarter of its current density ratio} 1280 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 -600 0 0 {name=MPTKA l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 -570 0 0 {name=l29 sig_type=std_logic lab=takec}
C {lab_pin.sym} 1800 -600 0 0 {name=l30 sig_type=std_logic lab=VBPJ}
C {lab_pin.sym} 1840 -630 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1840 -600 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {a quarter of J, the replica load; cascoded below so that its drain stays still} 1800 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -380 0 0 {name=MNTR l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -410 0 0 {name=l37 sig_type=std_logic lab=hold}
C {lab_pin.sym} 240 -380 0 0 {name=l38 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 280 -350 0 0 {name=l39 sig_type=std_logic lab=RSTI}
C {lab_pin.sym} 280 -380 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {near minimum size, low charge injection into the latch node} 240 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -380 0 0 {name=MPTR l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -350 0 0 {name=l41 sig_type=std_logic lab=hold}
C {lab_pin.sym} 500 -380 0 0 {name=l42 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 540 -410 0 0 {name=l43 sig_type=std_logic lab=RSTI}
C {lab_pin.sym} 540 -380 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {near minimum size, low charge injection into the latch node} 500 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -380 0 0 {name=MNR l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -410 0 0 {name=l45 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 760 -380 0 0 {name=l46 sig_type=std_logic lab=hold}
C {lab_pin.sym} 800 -350 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 -380 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {near minimum size, it drives one or two gates} 760 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -380 0 0 {name=MPR l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -350 0 0 {name=l49 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 1020 -380 0 0 {name=l50 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1060 -410 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 -380 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {twice the NMOS width to balance the edges} 1020 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -380 0 0 {name=MNRK l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -410 0 0 {name=l53 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1280 -380 0 0 {name=l54 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 1320 -350 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 -380 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {weak keeper, overdriven by the RSTI buffer} 1280 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -380 0 0 {name=MPRK l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -350 0 0 {name=l57 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1540 -380 0 0 {name=l58 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 1580 -410 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 -380 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {weak keeper, overdriven by the RSTI buffer} 1540 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 -380 0 0 {name=MNTM l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 -410 0 0 {name=l61 sig_type=std_logic lab=master}
C {lab_pin.sym} 1800 -380 0 0 {name=l62 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 1840 -350 0 0 {name=l63 sig_type=std_logic lab=decision}
C {lab_pin.sym} 1840 -380 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {near minimum size, low charge injection into the latch node} 1800 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -160 0 0 {name=MNM l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -190 0 0 {name=l69 sig_type=std_logic lab=masterb}
C {lab_pin.sym} 240 -160 0 0 {name=l70 sig_type=std_logic lab=master}
C {lab_pin.sym} 280 -130 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 -160 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {near minimum size, it drives one or two gates} 240 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -160 0 0 {name=MPM l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -130 0 0 {name=l73 sig_type=std_logic lab=masterb}
C {lab_pin.sym} 500 -160 0 0 {name=l74 sig_type=std_logic lab=master}
C {lab_pin.sym} 540 -190 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 -160 0 0 {name=l76 sig_type=std_logic lab=VDD}
T {twice the NMOS width to balance the edges} 500 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -160 0 0 {name=MNMF l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -190 0 0 {name=l77 sig_type=std_logic lab=masterf}
C {lab_pin.sym} 760 -160 0 0 {name=l78 sig_type=std_logic lab=masterb}
C {lab_pin.sym} 800 -130 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 -160 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {near minimum size, it drives one or two gates} 760 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -160 0 0 {name=MPMF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -130 0 0 {name=l81 sig_type=std_logic lab=masterf}
C {lab_pin.sym} 1020 -160 0 0 {name=l82 sig_type=std_logic lab=masterb}
C {lab_pin.sym} 1060 -190 0 0 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 -160 0 0 {name=l84 sig_type=std_logic lab=VDD}
T {twice the NMOS width to balance the edges} 1020 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -160 0 0 {name=MNTMF l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -190 0 0 {name=l85 sig_type=std_logic lab=master}
C {lab_pin.sym} 1280 -160 0 0 {name=l86 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 1320 -130 0 0 {name=l87 sig_type=std_logic lab=masterf}
C {lab_pin.sym} 1320 -160 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {near minimum size, low charge injection into the latch node} 1280 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -160 0 0 {name=MPTMF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -130 0 0 {name=l89 sig_type=std_logic lab=master}
C {lab_pin.sym} 1540 -160 0 0 {name=l90 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 1580 -190 0 0 {name=l91 sig_type=std_logic lab=masterf}
C {lab_pin.sym} 1580 -160 0 0 {name=l92 sig_type=std_logic lab=VDD}
T {near minimum size, low charge injection into the latch node} 1540 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 60 0 0 {name=MNS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 30 0 0 {name=l101 sig_type=std_logic lab=slaveb}
C {lab_pin.sym} 240 60 0 0 {name=l102 sig_type=std_logic lab=slave}
C {lab_pin.sym} 280 90 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 60 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {near minimum size, it drives one or two gates} 240 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 60 0 0 {name=MPS l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 90 0 0 {name=l105 sig_type=std_logic lab=slaveb}
C {lab_pin.sym} 500 60 0 0 {name=l106 sig_type=std_logic lab=slave}
C {lab_pin.sym} 540 30 0 0 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 60 0 0 {name=l108 sig_type=std_logic lab=VDD}
T {twice the NMOS width to balance the edges} 500 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 60 0 0 {name=MNSK l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 30 0 0 {name=l109 sig_type=std_logic lab=slavef}
C {lab_pin.sym} 760 60 0 0 {name=l110 sig_type=std_logic lab=slaveb}
C {lab_pin.sym} 800 90 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 60 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {feedback inverter of the slave, clocked below} 760 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 60 0 0 {name=MPSK l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 90 0 0 {name=l113 sig_type=std_logic lab=slavef}
C {lab_pin.sym} 1020 60 0 0 {name=l114 sig_type=std_logic lab=slaveb}
C {lab_pin.sym} 1060 30 0 0 {name=l115 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 60 0 0 {name=l116 sig_type=std_logic lab=VDD}
T {feedback inverter of the slave} 1020 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 60 0 0 {name=MNOUTA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 30 0 0 {name=l117 sig_type=std_logic lab=D}
C {lab_pin.sym} 1280 60 0 0 {name=l118 sig_type=std_logic lab=slave}
C {lab_pin.sym} 1320 90 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 60 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {drives the DAC switches of two integrators} 1280 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 60 0 0 {name=MNOUTB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 30 0 0 {name=l121 sig_type=std_logic lab=D}
C {lab_pin.sym} 1540 60 0 0 {name=l122 sig_type=std_logic lab=RSTI}
C {lab_pin.sym} 1580 90 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 60 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {drives the DAC switches of two integrators} 1540 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 60 0 0 {name=MPOUTA l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 90 0 0 {name=l125 sig_type=std_logic lab=n_out}
C {lab_pin.sym} 1800 60 0 0 {name=l126 sig_type=std_logic lab=slave}
C {lab_pin.sym} 1840 30 0 0 {name=l127 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1840 60 0 0 {name=l128 sig_type=std_logic lab=VDD}
T {drives the DAC switches of two integrators} 1800 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 280 0 0 {name=MPOUTB l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 310 0 0 {name=l129 sig_type=std_logic lab=D}
C {lab_pin.sym} -20 280 0 0 {name=l130 sig_type=std_logic lab=RSTI}
C {lab_pin.sym} 20 250 0 0 {name=l131 sig_type=std_logic lab=n_out}
C {lab_pin.sym} 20 280 0 0 {name=l132 sig_type=std_logic lab=VDD}
T {drives the DAC switches of two integrators} -20 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 280 0 0 {name=MNDB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 250 0 0 {name=l133 sig_type=std_logic lab=DB}
C {lab_pin.sym} 240 280 0 0 {name=l134 sig_type=std_logic lab=D}
C {lab_pin.sym} 280 310 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 280 0 0 {name=l136 sig_type=std_logic lab=VSS}
T {drives the DAC switches of two integrators} 240 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 280 0 0 {name=MPDB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 310 0 0 {name=l137 sig_type=std_logic lab=DB}
C {lab_pin.sym} 500 280 0 0 {name=l138 sig_type=std_logic lab=D}
C {lab_pin.sym} 540 250 0 0 {name=l139 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 280 0 0 {name=l140 sig_type=std_logic lab=VDD}
T {drives the DAC switches of two integrators} 500 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 280 0 0 {name=MNBS l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 250 0 0 {name=l141 sig_type=std_logic lab=BS}
C {lab_pin.sym} 760 280 0 0 {name=l142 sig_type=std_logic lab=DB}
C {lab_pin.sym} 800 310 0 0 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 280 0 0 {name=l144 sig_type=std_logic lab=VSS}
T {drives one flip-flop input and the bridge} 760 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 280 0 0 {name=MPBS l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 310 0 0 {name=l145 sig_type=std_logic lab=BS}
C {lab_pin.sym} 1020 280 0 0 {name=l146 sig_type=std_logic lab=DB}
C {lab_pin.sym} 1060 250 0 0 {name=l147 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 280 0 0 {name=l148 sig_type=std_logic lab=VDD}
T {drives one flip-flop input and the bridge} 1020 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MNDECA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l901 sig_type=std_logic lab=decision}
C {lab_pin.sym} -20 500 0 0 {name=l902 sig_type=std_logic lab=take}
C {lab_pin.sym} 20 530 0 0 {name=l903 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 500 0 0 {name=l904 sig_type=std_logic lab=VSS}
T {NOR of take and hold: d = 1 when int2 sinks from Y2, forced 0 in reset} -20 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 500 0 0 {name=MNDECB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 470 0 0 {name=l905 sig_type=std_logic lab=decision}
C {lab_pin.sym} 240 500 0 0 {name=l906 sig_type=std_logic lab=hold}
C {lab_pin.sym} 280 530 0 0 {name=l907 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 500 0 0 {name=l908 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 500 0 0 {name=MPDECA l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 470 0 0 {name=l909 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 500 0 0 {name=l910 sig_type=std_logic lab=take}
C {lab_pin.sym} 540 530 0 0 {name=l911 sig_type=std_logic lab=n_decision}
C {lab_pin.sym} 540 500 0 0 {name=l912 sig_type=std_logic lab=VDD}
T {stacked PMOS twice as wide} 500 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 500 0 0 {name=MPDECB l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 470 0 0 {name=l913 sig_type=std_logic lab=n_decision}
C {lab_pin.sym} 760 500 0 0 {name=l914 sig_type=std_logic lab=hold}
C {lab_pin.sym} 800 530 0 0 {name=l915 sig_type=std_logic lab=decision}
C {lab_pin.sym} 800 500 0 0 {name=l916 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 500 0 0 {name=MNSF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 470 0 0 {name=l917 sig_type=std_logic lab=slave}
C {lab_pin.sym} 1020 500 0 0 {name=l918 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 1060 530 0 0 {name=l919 sig_type=std_logic lab=slavef}
C {lab_pin.sym} 1060 500 0 0 {name=l920 sig_type=std_logic lab=VSS}
T {closes the slave loop outside PH1, so the slave holds statically} 1020 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 500 0 0 {name=MPSF l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 470 0 0 {name=l921 sig_type=std_logic lab=slave}
C {lab_pin.sym} 1280 500 0 0 {name=l922 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 1320 530 0 0 {name=l923 sig_type=std_logic lab=slavef}
C {lab_pin.sym} 1320 500 0 0 {name=l924 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -160 0 0 {name=MPTM l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l65 sig_type=std_logic lab=master}
C {lab_pin.sym} -20 -160 0 0 {name=l66 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 20 -190 0 0 {name=l67 sig_type=std_logic lab=decision}
C {lab_pin.sym} 20 -160 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {near minimum size, low charge injection into the latch node} -20 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 -600 0 0 {name=MPTKC l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 -570 0 0 {name=l25 sig_type=std_logic lab=take}
C {lab_pin.sym} 2060 -600 0 0 {name=l26 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 2100 -630 0 0 {name=l27 sig_type=std_logic lab=takec}
C {lab_pin.sym} 2100 -600 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {cascode of the quarter J, a quarter of J's cascode; take swings at every decision} 2060 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 720 0 0 {name=MPSI l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 690 0 0 {name=l925 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 720 0 0 {name=l926 sig_type=std_logic lab=master}
C {lab_pin.sym} 1580 750 0 0 {name=l927 sig_type=std_logic lab=slavep}
C {lab_pin.sym} 1580 720 0 0 {name=l928 sig_type=std_logic lab=VDD}
T {clocked inverter into the slave, gate on the master so no charge flows back; twice the NMOS width} 1540 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 720 0 0 {name=MPSC l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 690 0 0 {name=l929 sig_type=std_logic lab=slavep}
C {lab_pin.sym} 1800 720 0 0 {name=l930 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 1840 750 0 0 {name=l931 sig_type=std_logic lab=slave}
C {lab_pin.sym} 1840 720 0 0 {name=l932 sig_type=std_logic lab=VDD}
T {clock device beside the output, twice the NMOS width; drives the 4 um output PMOS in under 1 ns} 1800 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 720 0 0 {name=MNSC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 690 0 0 {name=l933 sig_type=std_logic lab=slave}
C {lab_pin.sym} 2060 720 0 0 {name=l934 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 2100 750 0 0 {name=l935 sig_type=std_logic lab=slaven}
C {lab_pin.sym} 2100 720 0 0 {name=l936 sig_type=std_logic lab=VSS}
T {clock device beside the output; overdrives the slave keeper of 0.15 um} 2060 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 720 0 0 {name=MNSI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 690 0 0 {name=l937 sig_type=std_logic lab=slaven}
C {lab_pin.sym} 2320 720 0 0 {name=l938 sig_type=std_logic lab=master}
C {lab_pin.sym} 2360 750 0 0 {name=l939 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2360 720 0 0 {name=l940 sig_type=std_logic lab=VSS}
T {input device next to the rail; 0.5 um writes the slave in under 1 ns} 2320 770 0 0 0.2 0.2 {}
