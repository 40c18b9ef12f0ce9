v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reference ladder} 60 -1640 0 0 0.6 0.6 {}
C {ipin.sym} -200 -1560 0 0 {name=p1 lab=VREF}
C {iopin.sym} -200 -1530 0 0 {name=p2 lab=AVSS}
C {opin.sym} -100 -1500 0 0 {name=p3 lab=VCMI}
C {opin.sym} -100 -1470 0 0 {name=p4 lab=VCMS}
C {opin.sym} -100 -1440 0 0 {name=p5 lab=VRC}
C {opin.sym} -100 -1410 0 0 {name=p6 lab=T1}
C {opin.sym} -100 -1380 0 0 {name=p7 lab=T2}
C {opin.sym} -100 -1350 0 0 {name=p8 lab=T3}
T {rppd string, 100 kohm} 60 -1490 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 100 -1400 0 0 {name=R1
w=1u
l=115.806u
model=rppd
body=AVSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 100 -1430 0 1 {name=l2 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 100 -1370 0 1 {name=l3 sig_type=std_logic lab=AVSS}
T {30 kohm with its 70 ohm of contacts} 250 -1460 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 100 -1230 0 0 {name=R2
w=1u
l=96.460u
model=rppd
body=AVSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 100 -1260 0 1 {name=l5 sig_type=std_logic lab=VCMS}
C {lab_pin.sym} 100 -1200 0 1 {name=l6 sig_type=std_logic lab=VCMI}
T {25 kohm with its 70 ohm of contacts} 250 -1290 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 100 -1060 0 0 {name=R3
w=1u
l=42.291u
model=rppd
body=AVSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 100 -1090 0 1 {name=l8 sig_type=std_logic lab=VRC}
C {lab_pin.sym} 100 -1030 0 1 {name=l9 sig_type=std_logic lab=VCMS}
T {11 kohm with its 70 ohm of contacts} 250 -1120 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 100 -890 0 0 {name=R4
w=1u
l=26.814u
model=rppd
body=AVSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 100 -920 0 1 {name=l11 sig_type=std_logic lab=T1}
C {lab_pin.sym} 100 -860 0 1 {name=l12 sig_type=std_logic lab=VRC}
T {7 kohm with its 70 ohm of contacts} 250 -950 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 100 -720 0 0 {name=R5
w=1u
l=51.964u
model=rppd
body=AVSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 100 -750 0 1 {name=l14 sig_type=std_logic lab=T2}
C {lab_pin.sym} 100 -690 0 1 {name=l15 sig_type=std_logic lab=T1}
T {13.5 kohm with its 70 ohm of contacts} 250 -780 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 100 -550 0 0 {name=R6
w=1u
l=25.846u
model=rppd
body=AVSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 100 -580 0 1 {name=l17 sig_type=std_logic lab=T3}
C {lab_pin.sym} 100 -520 0 1 {name=l18 sig_type=std_logic lab=T2}
T {6.75 kohm with its 70 ohm of contacts} 250 -610 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 100 -380 0 0 {name=R7
w=1u
l=25.846u
model=rppd
body=AVSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 100 -410 0 1 {name=l20 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 100 -350 0 1 {name=l21 sig_type=std_logic lab=T3}
T {6.75 kohm with its 70 ohm of contacts} 250 -440 0 0 0.25 0.25 {}
T {tap decoupling} 580 -1490 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 620 -1400 0 0 {name=C1
model=cap_cmim
w=36u
l=36u
m=1
spiceprefix=X}
C {lab_pin.sym} 620 -1430 0 1 {name=l23 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 620 -1370 0 1 {name=l24 sig_type=std_logic lab=AVSS}
T {2 pF, holds the tap while the 2 pF hold capacitor connects} 770 -1460 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 620 -1230 0 0 {name=C2
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X}
C {lab_pin.sym} 620 -1260 0 1 {name=l26 sig_type=std_logic lab=VCMS}
C {lab_pin.sym} 620 -1200 0 1 {name=l27 sig_type=std_logic lab=AVSS}
T {1 pF} 770 -1290 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 620 -1060 0 0 {name=C3
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X}
C {lab_pin.sym} 620 -1090 0 1 {name=l29 sig_type=std_logic lab=VRC}
C {lab_pin.sym} 620 -1030 0 1 {name=l30 sig_type=std_logic lab=AVSS}
T {1 pF against comparator kickback} 770 -1120 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 620 -890 0 0 {name=C4
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X}
C {lab_pin.sym} 620 -920 0 1 {name=l32 sig_type=std_logic lab=T1}
C {lab_pin.sym} 620 -860 0 1 {name=l33 sig_type=std_logic lab=AVSS}
T {as C3} 770 -950 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 620 -720 0 0 {name=C5
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X}
C {lab_pin.sym} 620 -750 0 1 {name=l35 sig_type=std_logic lab=T2}
C {lab_pin.sym} 620 -690 0 1 {name=l36 sig_type=std_logic lab=AVSS}
T {as C3} 770 -780 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 620 -550 0 0 {name=C6
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X}
C {lab_pin.sym} 620 -580 0 1 {name=l38 sig_type=std_logic lab=T3}
C {lab_pin.sym} 620 -520 0 1 {name=l39 sig_type=std_logic lab=AVSS}
T {as C3} 770 -610 0 0 0.25 0.25 {}
