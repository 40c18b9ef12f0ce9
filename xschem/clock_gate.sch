v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clock gate for the flash comparators, CLK while both enables are high} 60 -1640 0 0 0.6 0.6 {}
C {iopin.sym} -200 -1560 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -200 -1530 0 0 {name=p2 lab=AVSS}
C {ipin.sym} -200 -1500 0 0 {name=p3 lab=CLK}
C {ipin.sym} -200 -1470 0 0 {name=p4 lab=ENABLE1}
C {ipin.sym} -200 -1440 0 0 {name=p5 lab=ENABLE2}
C {opin.sym} -100 -1410 0 0 {name=p6 lab=GATED}
T {three-input NAND} 60 -1490 0 0 0.4 0.4 {}
T {output inverter} 580 -1490 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -1400 0 0 {name=MP1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 -1370 0 1 {name=l1 sig_type=std_logic lab=GATED_B}
C {lab_pin.sym} 120 -1430 0 1 {name=l2 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 80 -1400 0 0 {name=l3 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 120 -1400 0 1 {name=l4 sig_type=std_logic lab=AVDD}
T {pull-up of a light internal node} 250 -1460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -1230 0 0 {name=MP2
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 -1200 0 1 {name=l5 sig_type=std_logic lab=GATED_B}
C {lab_pin.sym} 120 -1260 0 1 {name=l6 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 80 -1230 0 0 {name=l7 sig_type=std_logic lab=ENABLE1}
C {lab_pin.sym} 120 -1230 0 1 {name=l8 sig_type=std_logic lab=AVDD}
T {as MP1} 250 -1290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -1060 0 0 {name=MP3
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 -1030 0 1 {name=l9 sig_type=std_logic lab=GATED_B}
C {lab_pin.sym} 120 -1090 0 1 {name=l10 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 80 -1060 0 0 {name=l11 sig_type=std_logic lab=ENABLE2}
C {lab_pin.sym} 120 -1060 0 1 {name=l12 sig_type=std_logic lab=AVDD}
T {as MP1} 250 -1120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -890 0 0 {name=MN1
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 -920 0 1 {name=l13 sig_type=std_logic lab=GATED_B}
C {lab_pin.sym} 120 -860 0 1 {name=l14 sig_type=std_logic lab=STACK1}
C {lab_pin.sym} 80 -890 0 0 {name=l15 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 120 -890 0 1 {name=l16 sig_type=std_logic lab=AVSS}
T {clock on top of the stack, so the evaluate edge finds the stack discharged} 250 -950 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -720 0 0 {name=MN2
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 -750 0 1 {name=l17 sig_type=std_logic lab=STACK1}
C {lab_pin.sym} 120 -690 0 1 {name=l18 sig_type=std_logic lab=STACK2}
C {lab_pin.sym} 80 -720 0 0 {name=l19 sig_type=std_logic lab=ENABLE1}
C {lab_pin.sym} 120 -720 0 1 {name=l20 sig_type=std_logic lab=AVSS}
T {three in series, each twice MP1} 250 -780 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -550 0 0 {name=MN3
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 -580 0 1 {name=l21 sig_type=std_logic lab=STACK2}
C {lab_pin.sym} 120 -520 0 1 {name=l22 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 80 -550 0 0 {name=l23 sig_type=std_logic lab=ENABLE2}
C {lab_pin.sym} 120 -550 0 1 {name=l24 sig_type=std_logic lab=AVSS}
T {as MN2} 250 -610 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 -1400 0 0 {name=MP4
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 640 -1370 0 1 {name=l25 sig_type=std_logic lab=GATED}
C {lab_pin.sym} 640 -1430 0 1 {name=l26 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 600 -1400 0 0 {name=l27 sig_type=std_logic lab=GATED_B}
C {lab_pin.sym} 640 -1400 0 1 {name=l28 sig_type=std_logic lab=AVDD}
T {drives the three flash clocks, about 150 fF with wire, in under 1 ns} 770 -1460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 -1230 0 0 {name=MN4
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 640 -1260 0 1 {name=l29 sig_type=std_logic lab=GATED}
C {lab_pin.sym} 640 -1200 0 1 {name=l30 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 600 -1230 0 0 {name=l31 sig_type=std_logic lab=GATED_B}
C {lab_pin.sym} 640 -1230 0 1 {name=l32 sig_type=std_logic lab=AVSS}
T {half of MP4} 770 -1290 0 0 0.25 0.25 {}
