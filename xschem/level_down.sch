v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {AVDD to 1.2 V inverter} 60 -1640 0 0 0.6 0.6 {}
C {iopin.sym} -200 -1560 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -200 -1530 0 0 {name=p2 lab=AVSS}
C {iopin.sym} -200 -1500 0 0 {name=p3 lab=DVDD}
C {iopin.sym} -200 -1470 0 0 {name=p4 lab=DVSS}
C {ipin.sym} -200 -1440 0 0 {name=p5 lab=IN}
C {opin.sym} -100 -1410 0 0 {name=p6 lab=OUT}
T {inverter on DVDD} 60 -1490 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -1400 0 0 {name=MP1
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 -1370 0 1 {name=l2 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 120 -1430 0 1 {name=l3 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 80 -1400 0 0 {name=l4 sig_type=std_logic lab=IN}
C {lab_pin.sym} 120 -1400 0 1 {name=l5 sig_type=std_logic lab=DVDD}
T {1.08 V of drive at -40 C; 20 fF in about 1 ns} 250 -1460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -1230 0 0 {name=MN1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 -1260 0 1 {name=l7 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 120 -1200 0 1 {name=l8 sig_type=std_logic lab=DVSS}
C {lab_pin.sym} 80 -1230 0 0 {name=l9 sig_type=std_logic lab=IN}
C {lab_pin.sym} 120 -1230 0 1 {name=l10 sig_type=std_logic lab=AVSS}
T {driven from AVDD, so small} 250 -1290 0 0 0.25 0.25 {}
