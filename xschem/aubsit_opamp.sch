v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {aubsit_opamp: two-stage Miller op-amp} 0 -200 0 0 0.5 0.5 {}
T {NMOS input pair into a PMOS mirror, PMOS second stage, Miller capacitor with a nulling resistor.} 0 -120 0 0 0.25 0.25 {}
T {IBN sinks the bias current (0.2 to 0.4 uA) into the diode M8. The output rises when INP rises above INN.} 0 -95 0 0 0.25 0.25 {}
T {Input common mode 0.5 to 0.72 V. The same subcircuit serves aubsit_ptat and aubsit_vber.} 0 -70 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/lab_pin.sym} -400 0 0 1 {name=l1 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/lab_pin.sym} -400 40 0 1 {name=l2 lab=VSS}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=INP}
C {devices/lab_pin.sym} -400 80 0 1 {name=l3 lab=INP}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=INN}
C {devices/lab_pin.sym} -400 120 0 1 {name=l4 lab=INN}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=OUT}
C {devices/lab_pin.sym} -400 160 0 1 {name=l5 lab=OUT}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=IBN}
C {devices/lab_pin.sym} -400 200 0 1 {name=l6 lab=IBN}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 150 0 0 {name=M1
w=30u
l=10u
ng=6
m=1}
C {devices/lab_pin.sym} 220 120 0 0 {name=l7 lab=x}
C {devices/lab_pin.sym} 180 150 0 1 {name=l8 lab=INP}
C {devices/lab_pin.sym} 220 180 0 0 {name=l9 lab=tail}
C {devices/lab_pin.sym} 220 150 0 0 {name=l10 lab=VSS}
T {input pair, 300 um2 each, 0.23 mV (1 sigma) per device, weak inversion, long channel} 270 105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 150 0 0 {name=M2
w=30u
l=10u
ng=6
m=1}
C {devices/lab_pin.sym} 1720 120 0 0 {name=l11 lab=y}
C {devices/lab_pin.sym} 1680 150 0 1 {name=l12 lab=INN}
C {devices/lab_pin.sym} 1720 180 0 0 {name=l13 lab=tail}
C {devices/lab_pin.sym} 1720 150 0 0 {name=l14 lab=VSS}
T {input pair, matched to M1} 1770 105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 150 0 0 {name=M3
w=4u
l=16u
ng=1
m=1}
C {devices/lab_pin.sym} 3220 180 0 0 {name=l15 lab=y}
C {devices/lab_pin.sym} 3180 150 0 1 {name=l16 lab=y}
C {devices/lab_pin.sym} 3220 120 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 3220 150 0 0 {name=l18 lab=VDD}
T {mirror load, 64 um2 and strongly inverted, so its offset referred to the input is below 0.1 mV} 3270 105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 150 0 0 {name=M4
w=4u
l=16u
ng=1
m=1}
C {devices/lab_pin.sym} 4720 180 0 0 {name=l19 lab=x}
C {devices/lab_pin.sym} 4680 150 0 1 {name=l20 lab=y}
C {devices/lab_pin.sym} 4720 120 0 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 4720 150 0 0 {name=l22 lab=VDD}
T {mirror load, matched to M3} 4770 105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 370 0 0 {name=M5
w=2u
l=16u
ng=1
m=1}
C {devices/lab_pin.sym} 220 340 0 0 {name=l23 lab=tail}
C {devices/lab_pin.sym} 180 370 0 1 {name=l24 lab=IBN}
C {devices/lab_pin.sym} 220 400 0 0 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 220 370 0 0 {name=l26 lab=VSS}
T {tail, 1:1 with M8, long so that its saturation holds with the input at 0.5 V} 270 325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 370 0 0 {name=M8
w=2u
l=16u
ng=1
m=1}
C {devices/lab_pin.sym} 1720 340 0 0 {name=l27 lab=IBN}
C {devices/lab_pin.sym} 1680 370 0 1 {name=l28 lab=IBN}
C {devices/lab_pin.sym} 1720 400 0 0 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 1720 370 0 0 {name=l30 lab=VSS}
T {bias diode, takes the 0.25 to 0.3 uA from IBN} 1770 325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 370 0 0 {name=M6
w=16u
l=8u
ng=8
m=1}
C {devices/lab_pin.sym} 3220 400 0 0 {name=l31 lab=OUT}
C {devices/lab_pin.sym} 3180 370 0 1 {name=l32 lab=x}
C {devices/lab_pin.sym} 3220 340 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 3220 370 0 0 {name=l34 lab=VDD}
T {second stage, 1 uA, W/L 8 times M4 so that x sits at the level of y} 3270 325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 370 0 0 {name=M7
w=7.25u
l=16u
ng=2
m=1}
C {devices/lab_pin.sym} 4720 340 0 0 {name=l35 lab=OUT}
C {devices/lab_pin.sym} 4680 370 0 1 {name=l36 lab=IBN}
C {devices/lab_pin.sym} 4720 400 0 0 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 4720 370 0 0 {name=l38 lab=VSS}
T {second-stage sink, W 3.6 times M8, set for under 80 uV of systematic offset in the PTAT loop} 4770 325 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 590 0 0 {name=R1
w=0.5u
l=280u
m=1
b=0
body=VSS}
C {devices/lab_pin.sym} 200 560 0 0 {name=l39 lab=x}
C {devices/lab_pin.sym} 200 620 0 0 {name=l40 lab=z}
T {nulling resistor, 144 kOhm, twice 1/gm of M6, so its zero adds phase near the vber crossover} 270 545 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 590 0 0 {name=C1
w=45u
l=45u
m=1}
C {devices/lab_pin.sym} 1700 560 0 0 {name=l41 lab=z}
C {devices/lab_pin.sym} 1700 620 0 0 {name=l42 lab=OUT}
T {Miller capacitor, 3.0 pF, PTAT loop crossover 90 to 300 kHz, vber 190 to 320 kHz} 1770 545 0 0 0.2 0.2 {}
