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
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 -1370 0 1 {name=l2 sig_type=std_logic lab=INB}
C {lab_pin.sym} 120 -1430 0 1 {name=l3 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 80 -1400 0 0 {name=l4 sig_type=std_logic lab=IN}
C {lab_pin.sym} 120 -1400 0 1 {name=l5 sig_type=std_logic lab=DVDD}
T {HV PMOS has 1.08 V of drive; wide to load the latch gate in under 1 ns} 250 -1460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -1230 0 0 {name=MNI
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 -1260 0 1 {name=l7 sig_type=std_logic lab=INB}
C {lab_pin.sym} 120 -1200 0 1 {name=l8 sig_type=std_logic lab=DVSS}
C {lab_pin.sym} 80 -1230 0 0 {name=l9 sig_type=std_logic lab=IN}
C {lab_pin.sym} 120 -1230 0 1 {name=l10 sig_type=std_logic lab=AVSS}
T {half of MPI} 250 -1290 0 0 0.25 0.25 {}
T {latch} 580 -1490 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 -1400 0 0 {name=MN1
l=0.45u
w=6u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 640 -1430 0 1 {name=l12 sig_type=std_logic lab=A}
C {lab_pin.sym} 640 -1370 0 1 {name=l13 sig_type=std_logic lab=DVSS}
C {lab_pin.sym} 600 -1400 0 0 {name=l14 sig_type=std_logic lab=IN}
C {lab_pin.sym} 640 -1400 0 1 {name=l15 sig_type=std_logic lab=AVSS}
T {wins against the fully-on PMOS with 1.08 V of gate drive at -40 C} 770 -1460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 -1230 0 0 {name=MN2
l=0.45u
w=6u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 640 -1260 0 1 {name=l17 sig_type=std_logic lab=B}
C {lab_pin.sym} 640 -1200 0 1 {name=l18 sig_type=std_logic lab=DVSS}
C {lab_pin.sym} 600 -1230 0 0 {name=l19 sig_type=std_logic lab=INB}
C {lab_pin.sym} 640 -1230 0 1 {name=l20 sig_type=std_logic lab=AVSS}
T {same as MN1} 770 -1290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 -1060 0 0 {name=MP1
l=1u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 640 -1030 0 1 {name=l22 sig_type=std_logic lab=A}
C {lab_pin.sym} 640 -1090 0 1 {name=l23 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 600 -1060 0 0 {name=l24 sig_type=std_logic lab=B}
C {lab_pin.sym} 640 -1060 0 1 {name=l25 sig_type=std_logic lab=AVDD}
T {long and narrow so the NMOS pull-down wins} 770 -1120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 -890 0 0 {name=MP2
l=1u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 640 -860 0 1 {name=l27 sig_type=std_logic lab=B}
C {lab_pin.sym} 640 -920 0 1 {name=l28 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 600 -890 0 0 {name=l29 sig_type=std_logic lab=A}
C {lab_pin.sym} 640 -890 0 1 {name=l30 sig_type=std_logic lab=AVDD}
T {same as MP1} 770 -950 0 0 0.25 0.25 {}
C {capa.sym} 620 -720 0 0 {name=Cw1
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 620 -750 0 1 {name=l32 sig_type=std_logic lab=A}
C {lab_pin.sym} 620 -690 0 1 {name=l33 sig_type=std_logic lab=AVSS}
T {wire load estimate} 770 -780 0 0 0.25 0.25 {}
C {capa.sym} 620 -550 0 0 {name=Cw2
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 620 -580 0 1 {name=l35 sig_type=std_logic lab=B}
C {lab_pin.sym} 620 -520 0 1 {name=l36 sig_type=std_logic lab=AVSS}
T {wire load estimate} 770 -610 0 0 0.25 0.25 {}
T {output buffers} 1100 -1490 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 -1400 0 0 {name=MP3
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1160 -1370 0 1 {name=l38 sig_type=std_logic lab=BB}
C {lab_pin.sym} 1160 -1430 0 1 {name=l39 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1120 -1400 0 0 {name=l40 sig_type=std_logic lab=B}
C {lab_pin.sym} 1160 -1400 0 1 {name=l41 sig_type=std_logic lab=AVDD}
T {small first stage keeps the latch load low} 1290 -1460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 -1230 0 0 {name=MN3
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1160 -1260 0 1 {name=l43 sig_type=std_logic lab=BB}
C {lab_pin.sym} 1160 -1200 0 1 {name=l44 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1120 -1230 0 0 {name=l45 sig_type=std_logic lab=B}
C {lab_pin.sym} 1160 -1230 0 1 {name=l46 sig_type=std_logic lab=AVSS}
T {half of MP3} 1290 -1290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 -1060 0 0 {name=MP4
l=0.45u
w=3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1160 -1030 0 1 {name=l48 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1160 -1090 0 1 {name=l49 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1120 -1060 0 0 {name=l50 sig_type=std_logic lab=BB}
C {lab_pin.sym} 1160 -1060 0 1 {name=l51 sig_type=std_logic lab=AVDD}
T {about 1.5 ns edges into 0.3 pF at 2.7 V} 1290 -1120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 -890 0 0 {name=MN4
l=0.45u
w=1.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1160 -920 0 1 {name=l53 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1160 -860 0 1 {name=l54 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1120 -890 0 0 {name=l55 sig_type=std_logic lab=BB}
C {lab_pin.sym} 1160 -890 0 1 {name=l56 sig_type=std_logic lab=AVSS}
T {half of MP4, equal edges} 1290 -950 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 -720 0 0 {name=MP5
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1160 -690 0 1 {name=l58 sig_type=std_logic lab=AB}
C {lab_pin.sym} 1160 -750 0 1 {name=l59 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1120 -720 0 0 {name=l60 sig_type=std_logic lab=A}
C {lab_pin.sym} 1160 -720 0 1 {name=l61 sig_type=std_logic lab=AVDD}
T {as MP3} 1290 -780 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 -550 0 0 {name=MN5
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1160 -580 0 1 {name=l63 sig_type=std_logic lab=AB}
C {lab_pin.sym} 1160 -520 0 1 {name=l64 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1120 -550 0 0 {name=l65 sig_type=std_logic lab=A}
C {lab_pin.sym} 1160 -550 0 1 {name=l66 sig_type=std_logic lab=AVSS}
T {as MN3} 1290 -610 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 -380 0 0 {name=MP6
l=0.45u
w=3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1160 -350 0 1 {name=l68 sig_type=std_logic lab=OUT_B}
C {lab_pin.sym} 1160 -410 0 1 {name=l69 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1120 -380 0 0 {name=l70 sig_type=std_logic lab=AB}
C {lab_pin.sym} 1160 -380 0 1 {name=l71 sig_type=std_logic lab=AVDD}
T {as MP4} 1290 -440 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 -210 0 0 {name=MN6
l=0.45u
w=1.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1160 -240 0 1 {name=l73 sig_type=std_logic lab=OUT_B}
C {lab_pin.sym} 1160 -180 0 1 {name=l74 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1120 -210 0 0 {name=l75 sig_type=std_logic lab=AB}
C {lab_pin.sym} 1160 -210 0 1 {name=l76 sig_type=std_logic lab=AVSS}
T {as MN4} 1290 -270 0 0 0.25 0.25 {}
