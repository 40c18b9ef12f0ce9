v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {1.2 V to AVDD level shifter, both outputs} 60 -1640 0 0 0.6 0.6 {}
C {iopin.sym} -200 -1560 0 0 {name=p1 lab=DVDD}
C {iopin.sym} -200 -1530 0 0 {name=p2 lab=DVSS}
C {iopin.sym} -200 -1500 0 0 {name=p3 lab=AVDD}
C {iopin.sym} -200 -1470 0 0 {name=p4 lab=AVSS}
C {ipin.sym} -200 -1440 0 0 {name=p5 lab=IN}
C {opin.sym} -100 -1410 0 0 {name=p6 lab=OUT}
C {opin.sym} -100 -1380 0 0 {name=p7 lab=OUT_B}
T {input inverter on DVDD} 60 -1490 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -1400 0 0 {name=MPI
l=0.45u
w=10u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 -1430 0 1 {name=l100 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 120 -1370 0 1 {name=l101 sig_type=std_logic lab=INB}
C {lab_pin.sym} 80 -1400 0 0 {name=l102 sig_type=std_logic lab=IN}
C {lab_pin.sym} 120 -1400 0 1 {name=l103 sig_type=std_logic lab=DVDD}
T {HV PMOS has 1.08 V of drive; 10 um switches the wide MN2 gate in about 1 ns} 250 -1460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -1230 0 0 {name=MNI
l=0.45u
w=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 -1260 0 1 {name=l104 sig_type=std_logic lab=INB}
C {lab_pin.sym} 120 -1200 0 1 {name=l105 sig_type=std_logic lab=DVSS}
C {lab_pin.sym} 80 -1230 0 0 {name=l106 sig_type=std_logic lab=IN}
C {lab_pin.sym} 120 -1230 0 1 {name=l107 sig_type=std_logic lab=AVSS}
T {half of MPI} 250 -1290 0 0 0.25 0.25 {}
T {latch} 580 -1490 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 -1400 0 0 {name=MN1
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 640 -1430 0 1 {name=l108 sig_type=std_logic lab=X}
C {lab_pin.sym} 640 -1370 0 1 {name=l109 sig_type=std_logic lab=DVSS}
C {lab_pin.sym} 600 -1400 0 0 {name=l110 sig_type=std_logic lab=IN}
C {lab_pin.sym} 640 -1400 0 1 {name=l111 sig_type=std_logic lab=AVSS}
T {X carries only the MP2 gate, so 4 um wins against MP1} 770 -1460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 -1230 0 0 {name=MP1
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 640 -1260 0 1 {name=l112 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 640 -1200 0 1 {name=l113 sig_type=std_logic lab=X}
C {lab_pin.sym} 600 -1230 0 0 {name=l114 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 640 -1230 0 1 {name=l115 sig_type=std_logic lab=AVDD}
T {narrowest width, only holds X high} 770 -1290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 -1060 0 0 {name=MN2
l=0.45u
w=50u
ng=5
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 640 -1090 0 1 {name=l116 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 640 -1030 0 1 {name=l117 sig_type=std_logic lab=DVSS}
C {lab_pin.sym} 600 -1060 0 0 {name=l118 sig_type=std_logic lab=INB}
C {lab_pin.sym} 640 -1060 0 1 {name=l119 sig_type=std_logic lab=AVSS}
T {five 10 um fingers that win against the fully-on MP2 with 1.08 V of gate drive, worst at ss, -40 C and 3.6 V} 770 -1120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 -890 0 0 {name=MP2
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 640 -920 0 1 {name=l120 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 640 -860 0 1 {name=l121 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 600 -890 0 0 {name=l122 sig_type=std_logic lab=X}
C {lab_pin.sym} 640 -890 0 1 {name=l123 sig_type=std_logic lab=AVDD}
T {sets the OUT rising edge, about 0.25 ns into 30 fF at tt} 770 -950 0 0 0.25 0.25 {}
C {capa.sym} 620 -720 0 0 {name=Cw1
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 620 -750 0 1 {name=l124 sig_type=std_logic lab=X}
C {lab_pin.sym} 620 -690 0 1 {name=l125 sig_type=std_logic lab=AVSS}
T {wire load estimate} 770 -780 0 0 0.25 0.25 {}
T {OUT_B inverter} 1100 -1490 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 -1400 0 0 {name=MP3
l=0.45u
w=5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1160 -1430 0 1 {name=l126 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1160 -1370 0 1 {name=l127 sig_type=std_logic lab=OUT_B}
C {lab_pin.sym} 1120 -1400 0 0 {name=l128 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1160 -1400 0 1 {name=l129 sig_type=std_logic lab=AVDD}
T {OUT_B edges as sharp as OUT edges, since slower ones moved the frame output by up to 1 mV more} 1290 -1460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 -1230 0 0 {name=MN3
l=0.45u
w=2.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1160 -1260 0 1 {name=l130 sig_type=std_logic lab=OUT_B}
C {lab_pin.sym} 1160 -1200 0 1 {name=l131 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1120 -1230 0 0 {name=l132 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1160 -1230 0 1 {name=l133 sig_type=std_logic lab=AVSS}
T {half of MP3} 1290 -1290 0 0 0.25 0.25 {}
