v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Latched comparator: preamplifier, StrongARM latch, SR latch} 60 -1640 0 0 0.6 0.6 {}
C {iopin.sym} -200 -1560 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -200 -1530 0 0 {name=p2 lab=AVSS}
C {ipin.sym} -200 -1500 0 0 {name=p3 lab=IBIAS}
C {ipin.sym} -200 -1470 0 0 {name=p4 lab=INP}
C {ipin.sym} -200 -1440 0 0 {name=p5 lab=INN}
C {ipin.sym} -200 -1410 0 0 {name=p6 lab=CLK}
C {opin.sym} -100 -1380 0 0 {name=p7 lab=OUT}
C {opin.sym} -100 -1350 0 0 {name=p8 lab=OUT_B}
T {bias mirror} 60 -1490 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -1400 0 0 {name=MB1
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 -1430 0 1 {name=l2 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 120 -1370 0 1 {name=l3 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 80 -1400 0 0 {name=l4 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 120 -1400 0 1 {name=l5 sig_type=std_logic lab=AVSS}
T {diode unit, 1 uA; long for matching, 0.8 V at 5 uA} 250 -1460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -1230 0 0 {name=MB2
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 -1260 0 1 {name=l7 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 120 -1200 0 1 {name=l8 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 80 -1230 0 0 {name=l9 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 120 -1230 0 1 {name=l10 sig_type=std_logic lab=AVSS}
T {as MB1} 250 -1290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -1060 0 0 {name=MB3
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 -1090 0 1 {name=l12 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 120 -1030 0 1 {name=l13 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 80 -1060 0 0 {name=l14 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 120 -1060 0 1 {name=l15 sig_type=std_logic lab=AVSS}
T {as MB1} 250 -1120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -890 0 0 {name=MB4
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 -920 0 1 {name=l17 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 120 -860 0 1 {name=l18 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 80 -890 0 0 {name=l19 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 120 -890 0 1 {name=l20 sig_type=std_logic lab=AVSS}
T {as MB1} 250 -950 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -720 0 0 {name=MB5
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 -750 0 1 {name=l22 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 120 -690 0 1 {name=l23 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 80 -720 0 0 {name=l24 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 120 -720 0 1 {name=l25 sig_type=std_logic lab=AVSS}
T {as MB1} 250 -780 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -550 0 0 {name=MT1
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 -580 0 1 {name=l27 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 120 -520 0 1 {name=l28 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 80 -550 0 0 {name=l29 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 120 -550 0 1 {name=l30 sig_type=std_logic lab=AVSS}
T {tail unit; 3 uA with three units} 250 -610 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -380 0 0 {name=MT2
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 -410 0 1 {name=l32 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 120 -350 0 1 {name=l33 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 80 -380 0 0 {name=l34 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 120 -380 0 1 {name=l35 sig_type=std_logic lab=AVSS}
T {as MT1} 250 -440 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -210 0 0 {name=MT3
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 -240 0 1 {name=l37 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 120 -180 0 1 {name=l38 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 80 -210 0 0 {name=l39 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 120 -210 0 1 {name=l40 sig_type=std_logic lab=AVSS}
T {as MT1} 250 -270 0 0 0.25 0.25 {}
T {preamplifier} 580 -1490 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 -1400 0 0 {name=M1
l=2u
w=20u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 640 -1430 0 1 {name=l42 sig_type=std_logic lab=DN}
C {lab_pin.sym} 640 -1370 0 1 {name=l43 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 600 -1400 0 0 {name=l44 sig_type=std_logic lab=INP}
C {lab_pin.sym} 640 -1400 0 1 {name=l45 sig_type=std_logic lab=AVSS}
T {40 um2 for 1.6 mV offset sigma; weak inversion} 770 -1460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 -1230 0 0 {name=M2
l=2u
w=20u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 640 -1260 0 1 {name=l47 sig_type=std_logic lab=DP}
C {lab_pin.sym} 640 -1200 0 1 {name=l48 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 600 -1230 0 0 {name=l49 sig_type=std_logic lab=INN}
C {lab_pin.sym} 640 -1230 0 1 {name=l50 sig_type=std_logic lab=AVSS}
T {same as M1} 770 -1290 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 620 -1060 0 0 {name=R1
w=0.5u
l=96u
model=rppd
body=AVSS
spiceprefix=X
b=5
m=1
}
C {lab_pin.sym} 620 -1090 0 1 {name=l52 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 620 -1030 0 1 {name=l53 sig_type=std_logic lab=DN}
T {300 kohm, 0.45 V drop, keeps the pair saturated at 2 V CM} 770 -1120 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 620 -890 0 0 {name=R2
w=0.5u
l=96u
model=rppd
body=AVSS
spiceprefix=X
b=5
m=1
}
C {lab_pin.sym} 620 -920 0 1 {name=l55 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 620 -860 0 1 {name=l56 sig_type=std_logic lab=DP}
T {same as R1} 770 -950 0 0 0.25 0.25 {}
C {capa.sym} 620 -720 0 0 {name=Cw1
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 620 -750 0 1 {name=l58 sig_type=std_logic lab=DN}
C {lab_pin.sym} 620 -690 0 1 {name=l59 sig_type=std_logic lab=AVSS}
T {wire load estimate} 770 -780 0 0 0.25 0.25 {}
C {capa.sym} 620 -550 0 0 {name=Cw2
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 620 -580 0 1 {name=l61 sig_type=std_logic lab=DP}
C {lab_pin.sym} 620 -520 0 1 {name=l62 sig_type=std_logic lab=AVSS}
T {wire load estimate} 770 -610 0 0 0.25 0.25 {}
T {StrongARM latch} 1100 -1490 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 -1400 0 0 {name=MS0
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1160 -1430 0 1 {name=l64 sig_type=std_logic lab=TS}
C {lab_pin.sym} 1160 -1370 0 1 {name=l65 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1120 -1400 0 0 {name=l66 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1160 -1400 0 1 {name=l67 sig_type=std_logic lab=AVSS}
T {clocked tail} 1290 -1460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 -1230 0 0 {name=MS1
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1160 -1260 0 1 {name=l69 sig_type=std_logic lab=X1}
C {lab_pin.sym} 1160 -1200 0 1 {name=l70 sig_type=std_logic lab=TS}
C {lab_pin.sym} 1120 -1230 0 0 {name=l71 sig_type=std_logic lab=DP}
C {lab_pin.sym} 1160 -1230 0 1 {name=l72 sig_type=std_logic lab=AVSS}
T {input pair; its offset is divided by the preamp gain} 1290 -1290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 -1060 0 0 {name=MS2
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1160 -1090 0 1 {name=l74 sig_type=std_logic lab=X2}
C {lab_pin.sym} 1160 -1030 0 1 {name=l75 sig_type=std_logic lab=TS}
C {lab_pin.sym} 1120 -1060 0 0 {name=l76 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1160 -1060 0 1 {name=l77 sig_type=std_logic lab=AVSS}
T {same as MS1} 1290 -1120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 -890 0 0 {name=MS3
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1160 -920 0 1 {name=l79 sig_type=std_logic lab=L1}
C {lab_pin.sym} 1160 -860 0 1 {name=l80 sig_type=std_logic lab=X1}
C {lab_pin.sym} 1120 -890 0 0 {name=l81 sig_type=std_logic lab=L2}
C {lab_pin.sym} 1160 -890 0 1 {name=l82 sig_type=std_logic lab=AVSS}
T {regeneration} 1290 -950 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 -720 0 0 {name=MS4
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1160 -750 0 1 {name=l84 sig_type=std_logic lab=L2}
C {lab_pin.sym} 1160 -690 0 1 {name=l85 sig_type=std_logic lab=X2}
C {lab_pin.sym} 1120 -720 0 0 {name=l86 sig_type=std_logic lab=L1}
C {lab_pin.sym} 1160 -720 0 1 {name=l87 sig_type=std_logic lab=AVSS}
T {as MS3} 1290 -780 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 -550 0 0 {name=MS5
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1160 -520 0 1 {name=l89 sig_type=std_logic lab=L1}
C {lab_pin.sym} 1160 -580 0 1 {name=l90 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1120 -550 0 0 {name=l91 sig_type=std_logic lab=L2}
C {lab_pin.sym} 1160 -550 0 1 {name=l92 sig_type=std_logic lab=AVDD}
T {regeneration, rail to rail} 1290 -610 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 -380 0 0 {name=MS6
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1160 -350 0 1 {name=l94 sig_type=std_logic lab=L2}
C {lab_pin.sym} 1160 -410 0 1 {name=l95 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1120 -380 0 0 {name=l96 sig_type=std_logic lab=L1}
C {lab_pin.sym} 1160 -380 0 1 {name=l97 sig_type=std_logic lab=AVDD}
T {as MS5} 1290 -440 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 -210 0 0 {name=MR1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1160 -180 0 1 {name=l99 sig_type=std_logic lab=L1}
C {lab_pin.sym} 1160 -240 0 1 {name=l100 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1120 -210 0 0 {name=l101 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1160 -210 0 1 {name=l102 sig_type=std_logic lab=AVDD}
T {precharge while CLK is low} 1290 -270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 -40 0 0 {name=MR2
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1160 -10 0 1 {name=l104 sig_type=std_logic lab=L2}
C {lab_pin.sym} 1160 -70 0 1 {name=l105 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1120 -40 0 0 {name=l106 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1160 -40 0 1 {name=l107 sig_type=std_logic lab=AVDD}
T {as MR1} 1290 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 130 0 0 {name=MR3
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1160 160 0 1 {name=l109 sig_type=std_logic lab=X1}
C {lab_pin.sym} 1160 100 0 1 {name=l110 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1120 130 0 0 {name=l111 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1160 130 0 1 {name=l112 sig_type=std_logic lab=AVDD}
T {clears the internal nodes, no memory} 1290 70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 -1400 0 0 {name=MR4
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1680 -1370 0 1 {name=l114 sig_type=std_logic lab=X2}
C {lab_pin.sym} 1680 -1430 0 1 {name=l115 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1640 -1400 0 0 {name=l116 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1680 -1400 0 1 {name=l117 sig_type=std_logic lab=AVDD}
T {as MR3} 1810 -1460 0 0 0.25 0.25 {}
C {capa.sym} 1660 -1230 0 0 {name=Cw3
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1660 -1260 0 1 {name=l119 sig_type=std_logic lab=L1}
C {lab_pin.sym} 1660 -1200 0 1 {name=l120 sig_type=std_logic lab=AVSS}
T {wire load estimate} 1810 -1290 0 0 0.25 0.25 {}
C {capa.sym} 1660 -1060 0 0 {name=Cw4
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1660 -1090 0 1 {name=l122 sig_type=std_logic lab=L2}
C {lab_pin.sym} 1660 -1030 0 1 {name=l123 sig_type=std_logic lab=AVSS}
T {wire load estimate} 1810 -1120 0 0 0.25 0.25 {}
T {SR latch and drivers} 2140 -1490 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2180 -1400 0 0 {name=MI1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2200 -1370 0 1 {name=l125 sig_type=std_logic lab=S}
C {lab_pin.sym} 2200 -1430 0 1 {name=l126 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2160 -1400 0 0 {name=l127 sig_type=std_logic lab=L1}
C {lab_pin.sym} 2200 -1400 0 1 {name=l128 sig_type=std_logic lab=AVDD}
T {equal loads on L1 and L2} 2330 -1460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 -1230 0 0 {name=MI2
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2200 -1260 0 1 {name=l130 sig_type=std_logic lab=S}
C {lab_pin.sym} 2200 -1200 0 1 {name=l131 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 2160 -1230 0 0 {name=l132 sig_type=std_logic lab=L1}
C {lab_pin.sym} 2200 -1230 0 1 {name=l133 sig_type=std_logic lab=AVSS}
T {smallest, light load} 2330 -1290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2180 -1060 0 0 {name=MI3
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2200 -1030 0 1 {name=l135 sig_type=std_logic lab=R}
C {lab_pin.sym} 2200 -1090 0 1 {name=l136 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2160 -1060 0 0 {name=l137 sig_type=std_logic lab=L2}
C {lab_pin.sym} 2200 -1060 0 1 {name=l138 sig_type=std_logic lab=AVDD}
T {as MI1} 2330 -1120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 -890 0 0 {name=MI4
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2200 -920 0 1 {name=l140 sig_type=std_logic lab=R}
C {lab_pin.sym} 2200 -860 0 1 {name=l141 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 2160 -890 0 0 {name=l142 sig_type=std_logic lab=L2}
C {lab_pin.sym} 2200 -890 0 1 {name=l143 sig_type=std_logic lab=AVSS}
T {as MI2} 2330 -950 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2180 -720 0 0 {name=MQ1
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2200 -690 0 1 {name=l145 sig_type=std_logic lab=PQB}
C {lab_pin.sym} 2200 -750 0 1 {name=l146 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2160 -720 0 0 {name=l147 sig_type=std_logic lab=S}
C {lab_pin.sym} 2200 -720 0 1 {name=l148 sig_type=std_logic lab=AVDD}
T {NOR latch holds while S and R are low} 2330 -780 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2180 -550 0 0 {name=MQ2
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2200 -520 0 1 {name=l150 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2200 -580 0 1 {name=l151 sig_type=std_logic lab=PQB}
C {lab_pin.sym} 2160 -550 0 0 {name=l152 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2200 -550 0 1 {name=l153 sig_type=std_logic lab=AVDD}
T {series pair, twice the NMOS} 2330 -610 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 -380 0 0 {name=MQ3
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2200 -410 0 1 {name=l155 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2200 -350 0 1 {name=l156 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 2160 -380 0 0 {name=l157 sig_type=std_logic lab=S}
C {lab_pin.sym} 2200 -380 0 1 {name=l158 sig_type=std_logic lab=AVSS}
T {sets the latch} 2330 -440 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 -210 0 0 {name=MQ4
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2200 -240 0 1 {name=l160 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2200 -180 0 1 {name=l161 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 2160 -210 0 0 {name=l162 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2200 -210 0 1 {name=l163 sig_type=std_logic lab=AVSS}
T {holds} 2330 -270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2180 -40 0 0 {name=MQ5
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2200 -10 0 1 {name=l165 sig_type=std_logic lab=PQ}
C {lab_pin.sym} 2200 -70 0 1 {name=l166 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2160 -40 0 0 {name=l167 sig_type=std_logic lab=R}
C {lab_pin.sym} 2200 -40 0 1 {name=l168 sig_type=std_logic lab=AVDD}
T {as MQ1} 2330 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2180 130 0 0 {name=MQ6
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2200 160 0 1 {name=l170 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2200 100 0 1 {name=l171 sig_type=std_logic lab=PQ}
C {lab_pin.sym} 2160 130 0 0 {name=l172 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2200 130 0 1 {name=l173 sig_type=std_logic lab=AVDD}
T {as MQ2} 2330 70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 -1400 0 0 {name=MQ7
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2720 -1430 0 1 {name=l175 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2720 -1370 0 1 {name=l176 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 2680 -1400 0 0 {name=l177 sig_type=std_logic lab=R}
C {lab_pin.sym} 2720 -1400 0 1 {name=l178 sig_type=std_logic lab=AVSS}
T {as MQ3} 2850 -1460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 -1230 0 0 {name=MQ8
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2720 -1260 0 1 {name=l180 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2720 -1200 0 1 {name=l181 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 2680 -1230 0 0 {name=l182 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2720 -1230 0 1 {name=l183 sig_type=std_logic lab=AVSS}
T {as MQ4} 2850 -1290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 -1060 0 0 {name=MO1
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2720 -1030 0 1 {name=l185 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2720 -1090 0 1 {name=l186 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2680 -1060 0 0 {name=l187 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2720 -1060 0 1 {name=l188 sig_type=std_logic lab=AVDD}
T {drives a level_down and wire} 2850 -1120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 -890 0 0 {name=MO2
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2720 -920 0 1 {name=l190 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2720 -860 0 1 {name=l191 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 2680 -890 0 0 {name=l192 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2720 -890 0 1 {name=l193 sig_type=std_logic lab=AVSS}
T {half of MO1} 2850 -950 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 -720 0 0 {name=MO3
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2720 -690 0 1 {name=l195 sig_type=std_logic lab=OUT_B}
C {lab_pin.sym} 2720 -750 0 1 {name=l196 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2680 -720 0 0 {name=l197 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2720 -720 0 1 {name=l198 sig_type=std_logic lab=AVDD}
T {loads Q like MO1 loads QB} 2850 -780 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 -550 0 0 {name=MO4
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2720 -580 0 1 {name=l200 sig_type=std_logic lab=OUT_B}
C {lab_pin.sym} 2720 -520 0 1 {name=l201 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 2680 -550 0 0 {name=l202 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2720 -550 0 1 {name=l203 sig_type=std_logic lab=AVSS}
T {half of MO3} 2850 -610 0 0 0.25 0.25 {}
C {capa.sym} 2700 -380 0 0 {name=Cw5
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2700 -410 0 1 {name=l205 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2700 -350 0 1 {name=l206 sig_type=std_logic lab=AVSS}
T {wire load estimate} 2850 -440 0 0 0.25 0.25 {}
C {capa.sym} 2700 -210 0 0 {name=Cw6
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2700 -240 0 1 {name=l208 sig_type=std_logic lab=OUT_B}
C {lab_pin.sym} 2700 -180 0 1 {name=l209 sig_type=std_logic lab=AVSS}
T {wire load estimate} 2850 -270 0 0 0.25 0.25 {}
C {capa.sym} 3100 -1400 0 0 {name=Cw7
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 3100 -1430 0 1 {name=lw0a sig_type=std_logic lab=TS}
C {lab_pin.sym} 3100 -1370 0 1 {name=lw0b sig_type=std_logic lab=AVSS}
C {capa.sym} 3300 -1400 0 0 {name=Cw8
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 3300 -1430 0 1 {name=lw1a sig_type=std_logic lab=X1}
C {lab_pin.sym} 3300 -1370 0 1 {name=lw1b sig_type=std_logic lab=AVSS}
C {capa.sym} 3500 -1400 0 0 {name=Cw9
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 3500 -1430 0 1 {name=lw2a sig_type=std_logic lab=X2}
C {lab_pin.sym} 3500 -1370 0 1 {name=lw2b sig_type=std_logic lab=AVSS}
C {capa.sym} 3100 -1200 0 0 {name=Cw10
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 3100 -1230 0 1 {name=lw3a sig_type=std_logic lab=S}
C {lab_pin.sym} 3100 -1170 0 1 {name=lw3b sig_type=std_logic lab=AVSS}
C {capa.sym} 3300 -1200 0 0 {name=Cw11
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 3300 -1230 0 1 {name=lw4a sig_type=std_logic lab=R}
C {lab_pin.sym} 3300 -1170 0 1 {name=lw4b sig_type=std_logic lab=AVSS}
C {capa.sym} 3500 -1200 0 0 {name=Cw12
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 3500 -1230 0 1 {name=lw5a sig_type=std_logic lab=PQB}
C {lab_pin.sym} 3500 -1170 0 1 {name=lw5b sig_type=std_logic lab=AVSS}
C {capa.sym} 3100 -1000 0 0 {name=Cw13
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 3100 -1030 0 1 {name=lw6a sig_type=std_logic lab=QB}
C {lab_pin.sym} 3100 -970 0 1 {name=lw6b sig_type=std_logic lab=AVSS}
C {capa.sym} 3300 -1000 0 0 {name=Cw14
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 3300 -1030 0 1 {name=lw7a sig_type=std_logic lab=PQ}
C {lab_pin.sym} 3300 -970 0 1 {name=lw7b sig_type=std_logic lab=AVSS}
C {capa.sym} 3500 -1000 0 0 {name=Cw15
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 3500 -1030 0 1 {name=lw8a sig_type=std_logic lab=Q}
C {lab_pin.sym} 3500 -970 0 1 {name=lw8b sig_type=std_logic lab=AVSS}
T {wire load estimate on the latch and SR nodes} 3100 -1520 0 0 0.25 0.25 {}
