v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Charge-redistribution PGA} 160 40 0 0 0.4 0.4 {}
C {iopin.sym} 60 120 0 0 {name=p0 lab=AVDD}
C {iopin.sym} 60 160 0 0 {name=p1 lab=AVSS}
C {ipin.sym} 60 200 0 0 {name=p2 lab=IBIAS}
C {ipin.sym} 60 240 0 0 {name=p3 lab=VREF}
C {ipin.sym} 60 280 0 0 {name=p4 lab=IN}
C {opin.sym} 60 320 0 0 {name=p5 lab=OUT}
C {ipin.sym} 60 360 0 0 {name=p6 lab=RST}
C {ipin.sym} 60 400 0 0 {name=p7 lab=RST_B}
C {ipin.sym} 60 440 0 0 {name=p8 lab=CC}
C {ipin.sym} 60 480 0 0 {name=p9 lab=CC_B}
C {ipin.sym} 60 520 0 0 {name=p10 lab=U0_OUT}
C {ipin.sym} 60 560 0 0 {name=p11 lab=U0_OUT_B}
C {ipin.sym} 60 600 0 0 {name=p12 lab=U1_OUT}
C {ipin.sym} 60 640 0 0 {name=p13 lab=U1_OUT_B}
C {ipin.sym} 60 680 0 0 {name=p14 lab=U2_OUT}
C {ipin.sym} 60 720 0 0 {name=p15 lab=U2_OUT_B}
C {ipin.sym} 60 760 0 0 {name=p16 lab=U3_OUT}
C {ipin.sym} 60 800 0 0 {name=p17 lab=U3_OUT_B}
C {ipin.sym} 60 840 0 0 {name=p18 lab=U0_REF}
C {ipin.sym} 60 880 0 0 {name=p19 lab=U0_REF_B}
C {ipin.sym} 60 920 0 0 {name=p20 lab=U1_REF}
C {ipin.sym} 60 960 0 0 {name=p21 lab=U1_REF_B}
C {ipin.sym} 60 1000 0 0 {name=p22 lab=U2_REF}
C {ipin.sym} 60 1040 0 0 {name=p23 lab=U2_REF_B}
C {ipin.sym} 60 1080 0 0 {name=p24 lab=U3_REF}
C {ipin.sym} 60 1120 0 0 {name=p25 lab=U3_REF_B}
T {bias} 180 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 200 0 0 {name=MB0
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 640 170 0 0 {name=l2 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 640 230 0 0 {name=l3 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 600 200 0 0 {name=l4 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 640 200 0 0 {name=l5 sig_type=std_logic lab=AVSS}
T {input diode, 5 uA, long L for matching} 660 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 200 0 0 {name=MB1
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 170 0 0 {name=l8 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1060 230 0 0 {name=l9 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1020 200 0 0 {name=l10 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1060 200 0 0 {name=l11 sig_type=std_logic lab=AVSS}
T {5 uA for VBP} 1080 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 200 0 0 {name=MB2
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1480 170 0 0 {name=l14 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1480 230 0 0 {name=l15 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1440 200 0 0 {name=l16 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1480 200 0 0 {name=l17 sig_type=std_logic lab=AVSS}
T {5 uA for VCP} 1500 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 200 0 0 {name=MPB1
l=2u
w=17.1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1900 230 0 0 {name=l20 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1900 170 0 0 {name=l21 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1860 200 0 0 {name=l22 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1900 200 0 0 {name=l23 sig_type=std_logic lab=AVDD}
T {1/7 of the folding sources} 1920 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 200 0 0 {name=MPB2
l=1u
w=7u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2320 230 0 0 {name=l26 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 2320 170 0 0 {name=l27 sig_type=std_logic lab=RCP}
C {lab_pin.sym} 2280 200 0 0 {name=l28 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 2320 200 0 0 {name=l29 sig_type=std_logic lab=AVDD}
T {1/3 of the PMOS cascode, same density} 2340 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2720 200 0 0 {name=RCP
w=1u
l=269u
model=rppd
body=AVSS
spiceprefix=X
b=0
m=1
value=\"expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )\"
}
C {lab_pin.sym} 2720 170 0 0 {name=l32 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2720 230 0 0 {name=l33 sig_type=std_logic lab=RCP}
T {70 kohm, 0.35 V across the folding sources} 2750 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3140 200 0 0 {name=MPB3
l=2u
w=17.1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3160 230 0 0 {name=l36 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 3160 170 0 0 {name=l37 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 3120 200 0 0 {name=l38 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 3160 200 0 0 {name=l39 sig_type=std_logic lab=AVDD}
T {5 uA for VCN} 3180 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 460 0 0 {name=MNB3
l=2u
w=6.7u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 430 0 0 {name=l42 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 220 490 0 0 {name=l43 sig_type=std_logic lab=RCN}
C {lab_pin.sym} 180 460 0 0 {name=l44 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 220 460 0 0 {name=l45 sig_type=std_logic lab=AVSS}
T {1/3 of the NMOS cascode, same density} 240 500 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 620 460 0 0 {name=RCN
w=1u
l=269u
model=rppd
body=AVSS
spiceprefix=X
b=0
m=1
value=\"expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )\"
}
C {lab_pin.sym} 620 430 0 0 {name=l48 sig_type=std_logic lab=RCN}
C {lab_pin.sym} 620 490 0 0 {name=l49 sig_type=std_logic lab=AVSS}
T {70 kohm, 0.35 V across the sinks} 650 500 0 0 0.2 0.2 {}
T {OTA} 1020 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 460 0 0 {name=MT
l=2u
w=32u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1480 430 0 0 {name=l53 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1480 490 0 0 {name=l54 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1440 460 0 0 {name=l55 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1480 460 0 0 {name=l56 sig_type=std_logic lab=AVSS}
T {tail 40 uA, 8 x MB0} 1500 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 460 0 0 {name=M1
l=1u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1900 430 0 0 {name=l59 sig_type=std_logic lab=F1}
C {lab_pin.sym} 1900 490 0 0 {name=l60 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1860 460 0 0 {name=l61 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1900 460 0 0 {name=l62 sig_type=std_logic lab=AVSS}
T {input, 20 uA, gm near 250 uS} 1920 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 460 0 0 {name=M2
l=1u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2320 430 0 0 {name=l65 sig_type=std_logic lab=F2}
C {lab_pin.sym} 2320 490 0 0 {name=l66 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 2280 460 0 0 {name=l67 sig_type=std_logic lab=S}
C {lab_pin.sym} 2320 460 0 0 {name=l68 sig_type=std_logic lab=AVSS}
T {input, 20 uA, gm near 250 uS} 2340 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2720 460 0 0 {name=MP1
l=2u
w=120u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2740 490 0 0 {name=l71 sig_type=std_logic lab=F1}
C {lab_pin.sym} 2740 430 0 0 {name=l72 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2700 460 0 0 {name=l73 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2740 460 0 0 {name=l74 sig_type=std_logic lab=AVDD}
T {folding source 35 uA, long L for gain} 2760 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3140 460 0 0 {name=MP2
l=2u
w=120u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3160 490 0 0 {name=l77 sig_type=std_logic lab=F2}
C {lab_pin.sym} 3160 430 0 0 {name=l78 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 3120 460 0 0 {name=l79 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 3160 460 0 0 {name=l80 sig_type=std_logic lab=AVDD}
T {folding source 35 uA, long L for gain} 3180 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 720 0 0 {name=MP3
l=1u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 750 0 0 {name=l83 sig_type=std_logic lab=X}
C {lab_pin.sym} 220 690 0 0 {name=l84 sig_type=std_logic lab=F1}
C {lab_pin.sym} 180 720 0 0 {name=l85 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 220 720 0 0 {name=l86 sig_type=std_logic lab=AVDD}
T {cascode 15 uA} 240 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 720 0 0 {name=MP4
l=1u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 640 750 0 0 {name=l89 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 640 690 0 0 {name=l90 sig_type=std_logic lab=F2}
C {lab_pin.sym} 600 720 0 0 {name=l91 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 640 720 0 0 {name=l92 sig_type=std_logic lab=AVDD}
T {cascode 15 uA} 660 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 720 0 0 {name=MN3
l=2u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 690 0 0 {name=l95 sig_type=std_logic lab=X}
C {lab_pin.sym} 1060 750 0 0 {name=l96 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1020 720 0 0 {name=l97 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1060 720 0 0 {name=l98 sig_type=std_logic lab=AVSS}
T {mirror cascode, long L for gain} 1080 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 720 0 0 {name=MN4
l=2u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1480 690 0 0 {name=l101 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1480 750 0 0 {name=l102 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1440 720 0 0 {name=l103 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1480 720 0 0 {name=l104 sig_type=std_logic lab=AVSS}
T {mirror cascode, long L for gain} 1500 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 720 0 0 {name=MN1
l=2u
w=24u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1900 690 0 0 {name=l107 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1900 750 0 0 {name=l108 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1860 720 0 0 {name=l109 sig_type=std_logic lab=X}
C {lab_pin.sym} 1900 720 0 0 {name=l110 sig_type=std_logic lab=AVSS}
T {wide-swing mirror, wide for a low Vdsat} 1920 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 720 0 0 {name=MN2
l=2u
w=24u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2320 690 0 0 {name=l113 sig_type=std_logic lab=N2}
C {lab_pin.sym} 2320 750 0 0 {name=l114 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 2280 720 0 0 {name=l115 sig_type=std_logic lab=X}
C {lab_pin.sym} 2320 720 0 0 {name=l116 sig_type=std_logic lab=AVSS}
T {wide-swing mirror, wide for a low Vdsat} 2340 760 0 0 0.2 0.2 {}
T {VREF decoupling} 2700 680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3140 720 0 0 {name=CREF
model=cap_cmim
w=81.6u
l=81.6u
m=1
spiceprefix=X}
C {lab_pin.sym} 3140 690 0 0 {name=l120 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 3140 750 0 0 {name=l121 sig_type=std_logic lab=AVSS}
T {10 pF takes the unit charge in amplify} 3170 760 0 0 0.2 0.2 {}
T {output load} 3500 680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3540 720 0 0 {name=COUT
model=cap_cmim
w=36.5u
l=36.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 3540 690 0 0 {name=l900 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 3540 750 0 0 {name=l901 sig_type=std_logic lab=AVSS}
T {2 pF keeps the x1 amplify loop near 80 deg, since the S/H input resistor hides the S/H's own 2 pF} 3570 760 0 0 0.2 0.2 {}
T {Cc, 8 x 0.5 pF} 180 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 980 0 0 {name=CC0
model=cap_cmim
w=18.2u
l=18.2u
m=1
spiceprefix=X}
C {lab_pin.sym} 620 950 0 0 {name=l125 sig_type=std_logic lab=S}
C {lab_pin.sym} 620 1010 0 0 {name=l126 sig_type=std_logic lab=A}
T {0.5 pF unit, summing node on the top plate} 650 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 980 0 0 {name=CC1
model=cap_cmim
w=18.2u
l=18.2u
m=1
spiceprefix=X}
C {lab_pin.sym} 1040 950 0 0 {name=l129 sig_type=std_logic lab=S}
C {lab_pin.sym} 1040 1010 0 0 {name=l130 sig_type=std_logic lab=A}
T {0.5 pF unit, summing node on the top plate} 1070 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1460 980 0 0 {name=CC2
model=cap_cmim
w=18.2u
l=18.2u
m=1
spiceprefix=X}
C {lab_pin.sym} 1460 950 0 0 {name=l133 sig_type=std_logic lab=S}
C {lab_pin.sym} 1460 1010 0 0 {name=l134 sig_type=std_logic lab=A}
T {0.5 pF unit, summing node on the top plate} 1490 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1880 980 0 0 {name=CC3
model=cap_cmim
w=18.2u
l=18.2u
m=1
spiceprefix=X}
C {lab_pin.sym} 1880 950 0 0 {name=l137 sig_type=std_logic lab=S}
C {lab_pin.sym} 1880 1010 0 0 {name=l138 sig_type=std_logic lab=A}
T {0.5 pF unit, summing node on the top plate} 1910 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2300 980 0 0 {name=CC4
model=cap_cmim
w=18.2u
l=18.2u
m=1
spiceprefix=X}
C {lab_pin.sym} 2300 950 0 0 {name=l141 sig_type=std_logic lab=S}
C {lab_pin.sym} 2300 1010 0 0 {name=l142 sig_type=std_logic lab=A}
T {0.5 pF unit, summing node on the top plate} 2330 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2720 980 0 0 {name=CC5
model=cap_cmim
w=18.2u
l=18.2u
m=1
spiceprefix=X}
C {lab_pin.sym} 2720 950 0 0 {name=l145 sig_type=std_logic lab=S}
C {lab_pin.sym} 2720 1010 0 0 {name=l146 sig_type=std_logic lab=A}
T {0.5 pF unit, summing node on the top plate} 2750 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3140 980 0 0 {name=CC6
model=cap_cmim
w=18.2u
l=18.2u
m=1
spiceprefix=X}
C {lab_pin.sym} 3140 950 0 0 {name=l149 sig_type=std_logic lab=S}
C {lab_pin.sym} 3140 1010 0 0 {name=l150 sig_type=std_logic lab=A}
T {0.5 pF unit, summing node on the top plate} 3170 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 1240 0 0 {name=CC7
model=cap_cmim
w=18.2u
l=18.2u
m=1
spiceprefix=X}
C {lab_pin.sym} 200 1210 0 0 {name=l153 sig_type=std_logic lab=S}
C {lab_pin.sym} 200 1270 0 0 {name=l154 sig_type=std_logic lab=A}
T {0.5 pF unit, summing node on the top plate} 230 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 1240 0 0 {name=MSCN
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 640 1210 0 0 {name=l157 sig_type=std_logic lab=IN}
C {lab_pin.sym} 640 1270 0 0 {name=l158 sig_type=std_logic lab=A}
C {lab_pin.sym} 600 1240 0 0 {name=l159 sig_type=std_logic lab=CC}
C {lab_pin.sym} 640 1240 0 0 {name=l160 sig_type=std_logic lab=AVSS}
T {small, charge lands on Cc when it opens} 660 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1240 0 0 {name=MSCP
l=0.45u
w=6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 1270 0 0 {name=l163 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1060 1210 0 0 {name=l164 sig_type=std_logic lab=A}
C {lab_pin.sym} 1020 1240 0 0 {name=l165 sig_type=std_logic lab=CC_B}
C {lab_pin.sym} 1060 1240 0 0 {name=l166 sig_type=std_logic lab=VREF}
T {3 x NMOS to balance injection, well at VREF for low leakage} 1080 1280 0 0 0.2 0.2 {}
T {feedback units} 1440 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1880 1240 0 0 {name=CU0_0
model=cap_cmim
w=18.2u
l=18.2u
m=1
spiceprefix=X}
C {lab_pin.sym} 1880 1210 0 0 {name=l170 sig_type=std_logic lab=S}
C {lab_pin.sym} 1880 1270 0 0 {name=l171 sig_type=std_logic lab=B0}
T {0.5 pF unit} 1910 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 1240 0 0 {name=MUON0
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2320 1210 0 0 {name=l174 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2320 1270 0 0 {name=l175 sig_type=std_logic lab=B0}
C {lab_pin.sym} 2280 1240 0 0 {name=l176 sig_type=std_logic lab=u0_out_d}
C {lab_pin.sym} 2320 1240 0 0 {name=l177 sig_type=std_logic lab=AVSS}
T {scaled with the unit count} 2340 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2720 1240 0 0 {name=MUOP0
l=0.45u
w=3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2740 1270 0 0 {name=l180 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2740 1210 0 0 {name=l181 sig_type=std_logic lab=B0}
C {lab_pin.sym} 2700 1240 0 0 {name=l182 sig_type=std_logic lab=u0_out_b_d}
C {lab_pin.sym} 2740 1240 0 0 {name=l183 sig_type=std_logic lab=AVDD}
T {scaled with the unit count} 2760 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3140 1240 0 0 {name=MURN0
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3160 1210 0 0 {name=l186 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 3160 1270 0 0 {name=l187 sig_type=std_logic lab=B0}
C {lab_pin.sym} 3120 1240 0 0 {name=l188 sig_type=std_logic lab=u0_ref_d}
C {lab_pin.sym} 3160 1240 0 0 {name=l189 sig_type=std_logic lab=AVSS}
T {scaled with the unit count} 3180 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1500 0 0 {name=MURP0
l=0.45u
w=3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 1530 0 0 {name=l192 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 220 1470 0 0 {name=l193 sig_type=std_logic lab=B0}
C {lab_pin.sym} 180 1500 0 0 {name=l194 sig_type=std_logic lab=u0_ref_b_d}
C {lab_pin.sym} 220 1500 0 0 {name=l195 sig_type=std_logic lab=AVDD}
T {scaled with the unit count} 240 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 1500 0 0 {name=CU1_0
model=cap_cmim
w=18.2u
l=18.2u
m=1
spiceprefix=X}
C {lab_pin.sym} 620 1470 0 0 {name=l198 sig_type=std_logic lab=S}
C {lab_pin.sym} 620 1530 0 0 {name=l199 sig_type=std_logic lab=B1}
T {0.5 pF unit} 650 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1500 0 0 {name=MUON1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 1470 0 0 {name=l202 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1060 1530 0 0 {name=l203 sig_type=std_logic lab=B1}
C {lab_pin.sym} 1020 1500 0 0 {name=l204 sig_type=std_logic lab=u1_out_d}
C {lab_pin.sym} 1060 1500 0 0 {name=l205 sig_type=std_logic lab=AVSS}
T {scaled with the unit count} 1080 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 1500 0 0 {name=MUOP1
l=0.45u
w=3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1480 1530 0 0 {name=l208 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1480 1470 0 0 {name=l209 sig_type=std_logic lab=B1}
C {lab_pin.sym} 1440 1500 0 0 {name=l210 sig_type=std_logic lab=u1_out_b_d}
C {lab_pin.sym} 1480 1500 0 0 {name=l211 sig_type=std_logic lab=AVDD}
T {scaled with the unit count} 1500 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 1500 0 0 {name=MURN1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1900 1470 0 0 {name=l214 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1900 1530 0 0 {name=l215 sig_type=std_logic lab=B1}
C {lab_pin.sym} 1860 1500 0 0 {name=l216 sig_type=std_logic lab=u1_ref_d}
C {lab_pin.sym} 1900 1500 0 0 {name=l217 sig_type=std_logic lab=AVSS}
T {scaled with the unit count} 1920 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 1500 0 0 {name=MURP1
l=0.45u
w=3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2320 1530 0 0 {name=l220 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 2320 1470 0 0 {name=l221 sig_type=std_logic lab=B1}
C {lab_pin.sym} 2280 1500 0 0 {name=l222 sig_type=std_logic lab=u1_ref_b_d}
C {lab_pin.sym} 2320 1500 0 0 {name=l223 sig_type=std_logic lab=AVDD}
T {scaled with the unit count} 2340 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2720 1500 0 0 {name=CU2_0
model=cap_cmim
w=18.2u
l=18.2u
m=1
spiceprefix=X}
C {lab_pin.sym} 2720 1470 0 0 {name=l226 sig_type=std_logic lab=S}
C {lab_pin.sym} 2720 1530 0 0 {name=l227 sig_type=std_logic lab=B2}
T {0.5 pF unit} 2750 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3140 1500 0 0 {name=CU2_1
model=cap_cmim
w=18.2u
l=18.2u
m=1
spiceprefix=X}
C {lab_pin.sym} 3140 1470 0 0 {name=l230 sig_type=std_logic lab=S}
C {lab_pin.sym} 3140 1530 0 0 {name=l231 sig_type=std_logic lab=B2}
T {0.5 pF unit} 3170 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1760 0 0 {name=MUON2
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 1730 0 0 {name=l234 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 220 1790 0 0 {name=l235 sig_type=std_logic lab=B2}
C {lab_pin.sym} 180 1760 0 0 {name=l236 sig_type=std_logic lab=u2_out_d}
C {lab_pin.sym} 220 1760 0 0 {name=l237 sig_type=std_logic lab=AVSS}
T {scaled with the unit count} 240 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 1760 0 0 {name=MUOP2
l=0.45u
w=6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 640 1790 0 0 {name=l240 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 640 1730 0 0 {name=l241 sig_type=std_logic lab=B2}
C {lab_pin.sym} 600 1760 0 0 {name=l242 sig_type=std_logic lab=u2_out_b_d}
C {lab_pin.sym} 640 1760 0 0 {name=l243 sig_type=std_logic lab=AVDD}
T {scaled with the unit count} 660 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1760 0 0 {name=MURN2
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 1730 0 0 {name=l246 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1060 1790 0 0 {name=l247 sig_type=std_logic lab=B2}
C {lab_pin.sym} 1020 1760 0 0 {name=l248 sig_type=std_logic lab=u2_ref_d}
C {lab_pin.sym} 1060 1760 0 0 {name=l249 sig_type=std_logic lab=AVSS}
T {scaled with the unit count} 1080 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 1760 0 0 {name=MURP2
l=0.45u
w=6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1480 1790 0 0 {name=l252 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1480 1730 0 0 {name=l253 sig_type=std_logic lab=B2}
C {lab_pin.sym} 1440 1760 0 0 {name=l254 sig_type=std_logic lab=u2_ref_b_d}
C {lab_pin.sym} 1480 1760 0 0 {name=l255 sig_type=std_logic lab=AVDD}
T {scaled with the unit count} 1500 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1880 1760 0 0 {name=CU3_0
model=cap_cmim
w=18.2u
l=18.2u
m=1
spiceprefix=X}
C {lab_pin.sym} 1880 1730 0 0 {name=l258 sig_type=std_logic lab=S}
C {lab_pin.sym} 1880 1790 0 0 {name=l259 sig_type=std_logic lab=B3}
T {0.5 pF unit} 1910 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2300 1760 0 0 {name=CU3_1
model=cap_cmim
w=18.2u
l=18.2u
m=1
spiceprefix=X}
C {lab_pin.sym} 2300 1730 0 0 {name=l262 sig_type=std_logic lab=S}
C {lab_pin.sym} 2300 1790 0 0 {name=l263 sig_type=std_logic lab=B3}
T {0.5 pF unit} 2330 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2720 1760 0 0 {name=CU3_2
model=cap_cmim
w=18.2u
l=18.2u
m=1
spiceprefix=X}
C {lab_pin.sym} 2720 1730 0 0 {name=l266 sig_type=std_logic lab=S}
C {lab_pin.sym} 2720 1790 0 0 {name=l267 sig_type=std_logic lab=B3}
T {0.5 pF unit} 2750 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3140 1760 0 0 {name=CU3_3
model=cap_cmim
w=18.2u
l=18.2u
m=1
spiceprefix=X}
C {lab_pin.sym} 3140 1730 0 0 {name=l270 sig_type=std_logic lab=S}
C {lab_pin.sym} 3140 1790 0 0 {name=l271 sig_type=std_logic lab=B3}
T {0.5 pF unit} 3170 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 2020 0 0 {name=MUON3
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 1990 0 0 {name=l274 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 220 2050 0 0 {name=l275 sig_type=std_logic lab=B3}
C {lab_pin.sym} 180 2020 0 0 {name=l276 sig_type=std_logic lab=u3_out_d}
C {lab_pin.sym} 220 2020 0 0 {name=l277 sig_type=std_logic lab=AVSS}
T {scaled with the unit count} 240 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 2020 0 0 {name=MUOP3
l=0.45u
w=12u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 640 2050 0 0 {name=l280 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 640 1990 0 0 {name=l281 sig_type=std_logic lab=B3}
C {lab_pin.sym} 600 2020 0 0 {name=l282 sig_type=std_logic lab=u3_out_b_d}
C {lab_pin.sym} 640 2020 0 0 {name=l283 sig_type=std_logic lab=AVDD}
T {scaled with the unit count} 660 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 2020 0 0 {name=MURN3
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 1990 0 0 {name=l286 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1060 2050 0 0 {name=l287 sig_type=std_logic lab=B3}
C {lab_pin.sym} 1020 2020 0 0 {name=l288 sig_type=std_logic lab=u3_ref_d}
C {lab_pin.sym} 1060 2020 0 0 {name=l289 sig_type=std_logic lab=AVSS}
T {scaled with the unit count} 1080 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 2020 0 0 {name=MURP3
l=0.45u
w=12u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1480 2050 0 0 {name=l292 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1480 1990 0 0 {name=l293 sig_type=std_logic lab=B3}
C {lab_pin.sym} 1440 2020 0 0 {name=l294 sig_type=std_logic lab=u3_ref_b_d}
C {lab_pin.sym} 1480 2020 0 0 {name=l295 sig_type=std_logic lab=AVDD}
T {scaled with the unit count} 1500 2060 0 0 0.2 0.2 {}
T {reset} 1860 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 2020 0 0 {name=MRP
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2320 2050 0 0 {name=l299 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2320 1990 0 0 {name=l300 sig_type=std_logic lab=S}
C {lab_pin.sym} 2280 2020 0 0 {name=l301 sig_type=std_logic lab=release}
C {lab_pin.sym} 2320 2020 0 0 {name=l302 sig_type=std_logic lab=VREF}
T {PMOS only, S sits at VREF in reset} 2340 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2720 2020 0 0 {name=MRDP
l=0.45u
w=5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2740 2050 0 0 {name=l305 sig_type=std_logic lab=S}
C {lab_pin.sym} 2740 1990 0 0 {name=l306 sig_type=std_logic lab=S}
C {lab_pin.sym} 2700 2020 0 0 {name=l307 sig_type=std_logic lab=rst_late}
C {lab_pin.sym} 2740 2020 0 0 {name=l308 sig_type=std_logic lab=VREF}
T {dummy takes the channel charge, sized on the settle bench offset} 2760 2060 0 0 0.2 0.2 {}
C {capa.sym} 3140 2020 0 0 {name=Cw1
m=1
value=20f}
C {lab_pin.sym} 3140 1990 0 0 {name=l311 sig_type=std_logic lab=S}
C {lab_pin.sym} 3140 2050 0 0 {name=l312 sig_type=std_logic lab=AVSS}
T {wire load estimate} 3170 2060 0 0 0.2 0.2 {}
C {capa.sym} 200 2280 0 0 {name=Cw2
m=1
value=30f}
C {lab_pin.sym} 200 2250 0 0 {name=l315 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 200 2310 0 0 {name=l316 sig_type=std_logic lab=AVSS}
T {wire load estimate} 230 2320 0 0 0.2 0.2 {}
C {capa.sym} 620 2280 0 0 {name=Cw3
m=1
value=10f}
C {lab_pin.sym} 620 2250 0 0 {name=l319 sig_type=std_logic lab=A}
C {lab_pin.sym} 620 2310 0 0 {name=l320 sig_type=std_logic lab=AVSS}
T {wire load estimate} 650 2320 0 0 0.2 0.2 {}
T {Unit switch drivers. One long inverter on every control, so that the reset switch opens about 3 ns before any unit plate moves; with all three on one edge the output at gain 8 moved by 8 mV. The edges that move the units at the release draw from drive_up and drive_down, which the delayed release turns on.} 4200 100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 200 0 0 {name=MDP0O
l=3u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4220 170 0 1 {name=ldp1s sig_type=std_logic lab=drive_up}
C {lab_pin.sym} 4180 200 0 0 {name=ldp1g sig_type=std_logic lab=U0_OUT_B}
C {lab_pin.sym} 4220 230 0 1 {name=ldp1d sig_type=std_logic lab=u0_out_d}
C {lab_pin.sym} 4220 200 0 1 {name=ldp1b sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 320 0 0 {name=MDN0O
l=3u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4220 290 0 1 {name=ldn1d sig_type=std_logic lab=u0_out_d}
C {lab_pin.sym} 4180 320 0 0 {name=ldn1g sig_type=std_logic lab=U0_OUT_B}
C {lab_pin.sym} 4220 350 0 1 {name=ldn1s sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 4220 320 0 1 {name=ldn1b sig_type=std_logic lab=AVSS}
T {3 ns, inverts U0_OUT_B} 4140 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4620 200 0 0 {name=MDP0OB
l=3u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4640 170 0 1 {name=ldp2s sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 4600 200 0 0 {name=ldp2g sig_type=std_logic lab=U0_OUT}
C {lab_pin.sym} 4640 230 0 1 {name=ldp2d sig_type=std_logic lab=u0_out_b_d}
C {lab_pin.sym} 4640 200 0 1 {name=ldp2b sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 4620 320 0 0 {name=MDN0OB
l=3u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4640 290 0 1 {name=ldn2d sig_type=std_logic lab=u0_out_b_d}
C {lab_pin.sym} 4600 320 0 0 {name=ldn2g sig_type=std_logic lab=U0_OUT}
C {lab_pin.sym} 4640 350 0 1 {name=ldn2s sig_type=std_logic lab=drive_down}
C {lab_pin.sym} 4640 320 0 1 {name=ldn2b sig_type=std_logic lab=AVSS}
T {3 ns, inverts U0_OUT} 4560 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5040 200 0 0 {name=MDP0R
l=3u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 5060 170 0 1 {name=ldp3s sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 5020 200 0 0 {name=ldp3g sig_type=std_logic lab=U0_REF_B}
C {lab_pin.sym} 5060 230 0 1 {name=ldp3d sig_type=std_logic lab=u0_ref_d}
C {lab_pin.sym} 5060 200 0 1 {name=ldp3b sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 5040 320 0 0 {name=MDN0R
l=3u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 5060 290 0 1 {name=ldn3d sig_type=std_logic lab=u0_ref_d}
C {lab_pin.sym} 5020 320 0 0 {name=ldn3g sig_type=std_logic lab=U0_REF_B}
C {lab_pin.sym} 5060 350 0 1 {name=ldn3s sig_type=std_logic lab=drive_down}
C {lab_pin.sym} 5060 320 0 1 {name=ldn3b sig_type=std_logic lab=AVSS}
T {3 ns, inverts U0_REF_B} 4980 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5460 200 0 0 {name=MDP0RB
l=3u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 5480 170 0 1 {name=ldp4s sig_type=std_logic lab=drive_up}
C {lab_pin.sym} 5440 200 0 0 {name=ldp4g sig_type=std_logic lab=U0_REF}
C {lab_pin.sym} 5480 230 0 1 {name=ldp4d sig_type=std_logic lab=u0_ref_b_d}
C {lab_pin.sym} 5480 200 0 1 {name=ldp4b sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 5460 320 0 0 {name=MDN0RB
l=3u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 5480 290 0 1 {name=ldn4d sig_type=std_logic lab=u0_ref_b_d}
C {lab_pin.sym} 5440 320 0 0 {name=ldn4g sig_type=std_logic lab=U0_REF}
C {lab_pin.sym} 5480 350 0 1 {name=ldn4s sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 5480 320 0 1 {name=ldn4b sig_type=std_logic lab=AVSS}
T {3 ns, inverts U0_REF} 5400 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 500 0 0 {name=MDP1O
l=3u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4220 470 0 1 {name=ldp5s sig_type=std_logic lab=drive_up}
C {lab_pin.sym} 4180 500 0 0 {name=ldp5g sig_type=std_logic lab=U1_OUT_B}
C {lab_pin.sym} 4220 530 0 1 {name=ldp5d sig_type=std_logic lab=u1_out_d}
C {lab_pin.sym} 4220 500 0 1 {name=ldp5b sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 620 0 0 {name=MDN1O
l=3u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4220 590 0 1 {name=ldn5d sig_type=std_logic lab=u1_out_d}
C {lab_pin.sym} 4180 620 0 0 {name=ldn5g sig_type=std_logic lab=U1_OUT_B}
C {lab_pin.sym} 4220 650 0 1 {name=ldn5s sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 4220 620 0 1 {name=ldn5b sig_type=std_logic lab=AVSS}
T {3 ns, inverts U1_OUT_B} 4140 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4620 500 0 0 {name=MDP1OB
l=3u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4640 470 0 1 {name=ldp6s sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 4600 500 0 0 {name=ldp6g sig_type=std_logic lab=U1_OUT}
C {lab_pin.sym} 4640 530 0 1 {name=ldp6d sig_type=std_logic lab=u1_out_b_d}
C {lab_pin.sym} 4640 500 0 1 {name=ldp6b sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 4620 620 0 0 {name=MDN1OB
l=3u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4640 590 0 1 {name=ldn6d sig_type=std_logic lab=u1_out_b_d}
C {lab_pin.sym} 4600 620 0 0 {name=ldn6g sig_type=std_logic lab=U1_OUT}
C {lab_pin.sym} 4640 650 0 1 {name=ldn6s sig_type=std_logic lab=drive_down}
C {lab_pin.sym} 4640 620 0 1 {name=ldn6b sig_type=std_logic lab=AVSS}
T {3 ns, inverts U1_OUT} 4560 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5040 500 0 0 {name=MDP1R
l=3u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 5060 470 0 1 {name=ldp7s sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 5020 500 0 0 {name=ldp7g sig_type=std_logic lab=U1_REF_B}
C {lab_pin.sym} 5060 530 0 1 {name=ldp7d sig_type=std_logic lab=u1_ref_d}
C {lab_pin.sym} 5060 500 0 1 {name=ldp7b sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 5040 620 0 0 {name=MDN1R
l=3u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 5060 590 0 1 {name=ldn7d sig_type=std_logic lab=u1_ref_d}
C {lab_pin.sym} 5020 620 0 0 {name=ldn7g sig_type=std_logic lab=U1_REF_B}
C {lab_pin.sym} 5060 650 0 1 {name=ldn7s sig_type=std_logic lab=drive_down}
C {lab_pin.sym} 5060 620 0 1 {name=ldn7b sig_type=std_logic lab=AVSS}
T {3 ns, inverts U1_REF_B} 4980 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5460 500 0 0 {name=MDP1RB
l=3u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 5480 470 0 1 {name=ldp8s sig_type=std_logic lab=drive_up}
C {lab_pin.sym} 5440 500 0 0 {name=ldp8g sig_type=std_logic lab=U1_REF}
C {lab_pin.sym} 5480 530 0 1 {name=ldp8d sig_type=std_logic lab=u1_ref_b_d}
C {lab_pin.sym} 5480 500 0 1 {name=ldp8b sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 5460 620 0 0 {name=MDN1RB
l=3u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 5480 590 0 1 {name=ldn8d sig_type=std_logic lab=u1_ref_b_d}
C {lab_pin.sym} 5440 620 0 0 {name=ldn8g sig_type=std_logic lab=U1_REF}
C {lab_pin.sym} 5480 650 0 1 {name=ldn8s sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 5480 620 0 1 {name=ldn8b sig_type=std_logic lab=AVSS}
T {3 ns, inverts U1_REF} 5400 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 800 0 0 {name=MDP2O
l=3u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4220 770 0 1 {name=ldp9s sig_type=std_logic lab=drive_up}
C {lab_pin.sym} 4180 800 0 0 {name=ldp9g sig_type=std_logic lab=U2_OUT_B}
C {lab_pin.sym} 4220 830 0 1 {name=ldp9d sig_type=std_logic lab=u2_out_d}
C {lab_pin.sym} 4220 800 0 1 {name=ldp9b sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 920 0 0 {name=MDN2O
l=3u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4220 890 0 1 {name=ldn9d sig_type=std_logic lab=u2_out_d}
C {lab_pin.sym} 4180 920 0 0 {name=ldn9g sig_type=std_logic lab=U2_OUT_B}
C {lab_pin.sym} 4220 950 0 1 {name=ldn9s sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 4220 920 0 1 {name=ldn9b sig_type=std_logic lab=AVSS}
T {3 ns, inverts U2_OUT_B} 4140 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4620 800 0 0 {name=MDP2OB
l=3u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4640 770 0 1 {name=ldp10s sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 4600 800 0 0 {name=ldp10g sig_type=std_logic lab=U2_OUT}
C {lab_pin.sym} 4640 830 0 1 {name=ldp10d sig_type=std_logic lab=u2_out_b_d}
C {lab_pin.sym} 4640 800 0 1 {name=ldp10b sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 4620 920 0 0 {name=MDN2OB
l=3u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4640 890 0 1 {name=ldn10d sig_type=std_logic lab=u2_out_b_d}
C {lab_pin.sym} 4600 920 0 0 {name=ldn10g sig_type=std_logic lab=U2_OUT}
C {lab_pin.sym} 4640 950 0 1 {name=ldn10s sig_type=std_logic lab=drive_down}
C {lab_pin.sym} 4640 920 0 1 {name=ldn10b sig_type=std_logic lab=AVSS}
T {3 ns, inverts U2_OUT} 4560 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5040 800 0 0 {name=MDP2R
l=3u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 5060 770 0 1 {name=ldp11s sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 5020 800 0 0 {name=ldp11g sig_type=std_logic lab=U2_REF_B}
C {lab_pin.sym} 5060 830 0 1 {name=ldp11d sig_type=std_logic lab=u2_ref_d}
C {lab_pin.sym} 5060 800 0 1 {name=ldp11b sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 5040 920 0 0 {name=MDN2R
l=3u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 5060 890 0 1 {name=ldn11d sig_type=std_logic lab=u2_ref_d}
C {lab_pin.sym} 5020 920 0 0 {name=ldn11g sig_type=std_logic lab=U2_REF_B}
C {lab_pin.sym} 5060 950 0 1 {name=ldn11s sig_type=std_logic lab=drive_down}
C {lab_pin.sym} 5060 920 0 1 {name=ldn11b sig_type=std_logic lab=AVSS}
T {3 ns, inverts U2_REF_B} 4980 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5460 800 0 0 {name=MDP2RB
l=3u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 5480 770 0 1 {name=ldp12s sig_type=std_logic lab=drive_up}
C {lab_pin.sym} 5440 800 0 0 {name=ldp12g sig_type=std_logic lab=U2_REF}
C {lab_pin.sym} 5480 830 0 1 {name=ldp12d sig_type=std_logic lab=u2_ref_b_d}
C {lab_pin.sym} 5480 800 0 1 {name=ldp12b sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 5460 920 0 0 {name=MDN2RB
l=3u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 5480 890 0 1 {name=ldn12d sig_type=std_logic lab=u2_ref_b_d}
C {lab_pin.sym} 5440 920 0 0 {name=ldn12g sig_type=std_logic lab=U2_REF}
C {lab_pin.sym} 5480 950 0 1 {name=ldn12s sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 5480 920 0 1 {name=ldn12b sig_type=std_logic lab=AVSS}
T {3 ns, inverts U2_REF} 5400 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 1100 0 0 {name=MDP3O
l=3u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4220 1070 0 1 {name=ldp13s sig_type=std_logic lab=drive_up}
C {lab_pin.sym} 4180 1100 0 0 {name=ldp13g sig_type=std_logic lab=U3_OUT_B}
C {lab_pin.sym} 4220 1130 0 1 {name=ldp13d sig_type=std_logic lab=u3_out_d}
C {lab_pin.sym} 4220 1100 0 1 {name=ldp13b sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 1220 0 0 {name=MDN3O
l=3u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4220 1190 0 1 {name=ldn13d sig_type=std_logic lab=u3_out_d}
C {lab_pin.sym} 4180 1220 0 0 {name=ldn13g sig_type=std_logic lab=U3_OUT_B}
C {lab_pin.sym} 4220 1250 0 1 {name=ldn13s sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 4220 1220 0 1 {name=ldn13b sig_type=std_logic lab=AVSS}
T {3 ns, inverts U3_OUT_B} 4140 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4620 1100 0 0 {name=MDP3OB
l=3u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4640 1070 0 1 {name=ldp14s sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 4600 1100 0 0 {name=ldp14g sig_type=std_logic lab=U3_OUT}
C {lab_pin.sym} 4640 1130 0 1 {name=ldp14d sig_type=std_logic lab=u3_out_b_d}
C {lab_pin.sym} 4640 1100 0 1 {name=ldp14b sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 4620 1220 0 0 {name=MDN3OB
l=3u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4640 1190 0 1 {name=ldn14d sig_type=std_logic lab=u3_out_b_d}
C {lab_pin.sym} 4600 1220 0 0 {name=ldn14g sig_type=std_logic lab=U3_OUT}
C {lab_pin.sym} 4640 1250 0 1 {name=ldn14s sig_type=std_logic lab=drive_down}
C {lab_pin.sym} 4640 1220 0 1 {name=ldn14b sig_type=std_logic lab=AVSS}
T {3 ns, inverts U3_OUT} 4560 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5040 1100 0 0 {name=MDP3R
l=3u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 5060 1070 0 1 {name=ldp15s sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 5020 1100 0 0 {name=ldp15g sig_type=std_logic lab=U3_REF_B}
C {lab_pin.sym} 5060 1130 0 1 {name=ldp15d sig_type=std_logic lab=u3_ref_d}
C {lab_pin.sym} 5060 1100 0 1 {name=ldp15b sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 5040 1220 0 0 {name=MDN3R
l=3u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 5060 1190 0 1 {name=ldn15d sig_type=std_logic lab=u3_ref_d}
C {lab_pin.sym} 5020 1220 0 0 {name=ldn15g sig_type=std_logic lab=U3_REF_B}
C {lab_pin.sym} 5060 1250 0 1 {name=ldn15s sig_type=std_logic lab=drive_down}
C {lab_pin.sym} 5060 1220 0 1 {name=ldn15b sig_type=std_logic lab=AVSS}
T {3 ns, inverts U3_REF_B} 4980 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5460 1100 0 0 {name=MDP3RB
l=3u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 5480 1070 0 1 {name=ldp16s sig_type=std_logic lab=drive_up}
C {lab_pin.sym} 5440 1100 0 0 {name=ldp16g sig_type=std_logic lab=U3_REF}
C {lab_pin.sym} 5480 1130 0 1 {name=ldp16d sig_type=std_logic lab=u3_ref_b_d}
C {lab_pin.sym} 5480 1100 0 1 {name=ldp16b sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 5460 1220 0 0 {name=MDN3RB
l=3u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 5480 1190 0 1 {name=ldn16d sig_type=std_logic lab=u3_ref_b_d}
C {lab_pin.sym} 5440 1220 0 0 {name=ldn16g sig_type=std_logic lab=U3_REF}
C {lab_pin.sym} 5480 1250 0 1 {name=ldn16s sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 5480 1220 0 1 {name=ldn16b sig_type=std_logic lab=AVSS}
T {3 ns, inverts U3_REF} 5400 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 2280 0 0 {name=MSCDN
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 2250 0 0 {name=l321 sig_type=std_logic lab=A}
C {lab_pin.sym} 1060 2310 0 0 {name=l322 sig_type=std_logic lab=A}
C {lab_pin.sym} 1020 2280 0 0 {name=l323 sig_type=std_logic lab=CC_B}
C {lab_pin.sym} 1060 2280 0 0 {name=l324 sig_type=std_logic lab=AVSS}
T {half-size dummy of MSCN takes back its channel charge when Cc opens} 1080 2320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 2280 0 0 {name=MSCDP
l=0.45u
w=3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1480 2250 0 0 {name=l325 sig_type=std_logic lab=A}
C {lab_pin.sym} 1480 2310 0 0 {name=l326 sig_type=std_logic lab=A}
C {lab_pin.sym} 1440 2280 0 0 {name=l327 sig_type=std_logic lab=CC}
C {lab_pin.sym} 1480 2280 0 0 {name=l328 sig_type=std_logic lab=VREF}
T {half-size dummy of MSCP, whose charge grows with the level above its threshold} 1500 2320 0 0 0.2 0.2 {}
T {Reset release delay. The reset switch opens and the units move a few ns after the integrator's units float, which leave the sequencer on the same edge. The delay copies the float driver's with more resistance, so that the two track.} 4200 1450 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 1600 0 0 {name=MDLP1
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4220 1630 0 1 {name=lrd1d sig_type=std_logic lab=rel_fast}
C {lab_pin.sym} 4180 1600 0 0 {name=lrd1g sig_type=std_logic lab=RST}
C {lab_pin.sym} 4220 1570 0 1 {name=lrd1s sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 4220 1600 0 1 {name=lrd1b sig_type=std_logic lab=AVDD}
T {inverter, sized as in the float driver} 4140 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4620 1600 0 0 {name=MDLN1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4640 1570 0 1 {name=lrd2d sig_type=std_logic lab=rel_fast}
C {lab_pin.sym} 4600 1600 0 0 {name=lrd2g sig_type=std_logic lab=RST}
C {lab_pin.sym} 4640 1630 0 1 {name=lrd2s sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 4640 1600 0 1 {name=lrd2b sig_type=std_logic lab=AVSS}
T {inverter} 4560 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5040 1600 0 0 {name=RDL
w=0.5u
l=84.7u
model=rppd
body=AVSS
spiceprefix=X
b=0
m=1
value=\"expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )\"
}
C {lab_pin.sym} 5040 1570 0 0 {name=lrd3a sig_type=std_logic lab=rel_fast}
C {lab_pin.sym} 5040 1630 0 0 {name=lrd3b sig_type=std_logic lab=rel_rc}
T {44 kohm, 2.2 times the float driver's 20 kohm} 4980 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5460 1600 0 0 {name=CDL
model=cap_cmim
w=14u
l=14u
m=1
spiceprefix=X}
C {lab_pin.sym} 5460 1570 0 0 {name=lrd4a sig_type=std_logic lab=rel_rc}
C {lab_pin.sym} 5460 1630 0 0 {name=lrd4b sig_type=std_logic lab=AVSS}
T {0.3 pF, as in the float driver} 5400 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 1860 0 0 {name=MDLP2
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4220 1890 0 1 {name=lrd5d sig_type=std_logic lab=rst_late}
C {lab_pin.sym} 4180 1860 0 0 {name=lrd5g sig_type=std_logic lab=rel_rc}
C {lab_pin.sym} 4220 1830 0 1 {name=lrd5s sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 4220 1860 0 1 {name=lrd5b sig_type=std_logic lab=AVDD}
T {inverter} 4140 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4620 1860 0 0 {name=MDLN2
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4640 1830 0 1 {name=lrd6d sig_type=std_logic lab=rst_late}
C {lab_pin.sym} 4600 1860 0 0 {name=lrd6g sig_type=std_logic lab=rel_rc}
C {lab_pin.sym} 4640 1890 0 1 {name=lrd6s sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 4640 1860 0 1 {name=lrd6b sig_type=std_logic lab=AVSS}
T {inverter} 4560 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5040 1860 0 0 {name=MDLP3
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 5060 1890 0 1 {name=lrd7d sig_type=std_logic lab=release}
C {lab_pin.sym} 5020 1860 0 0 {name=lrd7g sig_type=std_logic lab=rst_late}
C {lab_pin.sym} 5060 1830 0 1 {name=lrd7s sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 5060 1860 0 1 {name=lrd7b sig_type=std_logic lab=AVDD}
T {inverter, drives the reset switch} 4980 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5460 1860 0 0 {name=MDLN3
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 5480 1830 0 1 {name=lrd8d sig_type=std_logic lab=release}
C {lab_pin.sym} 5440 1860 0 0 {name=lrd8g sig_type=std_logic lab=rst_late}
C {lab_pin.sym} 5480 1890 0 1 {name=lrd8s sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 5480 1860 0 1 {name=lrd8b sig_type=std_logic lab=AVSS}
T {inverter, drives the reset switch} 5400 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 2120 0 0 {name=MHEAD
l=0.4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4220 2150 0 1 {name=lrd9d sig_type=std_logic lab=drive_up}
C {lab_pin.sym} 4180 2120 0 0 {name=lrd9g sig_type=std_logic lab=rst_late}
C {lab_pin.sym} 4220 2090 0 1 {name=lrd9s sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 4220 2120 0 1 {name=lrd9b sig_type=std_logic lab=AVDD}
T {header of eight long inverters} 4140 2170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4620 2120 0 0 {name=MFOOT
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4640 2090 0 1 {name=lrd10d sig_type=std_logic lab=drive_down}
C {lab_pin.sym} 4600 2120 0 0 {name=lrd10g sig_type=std_logic lab=release}
C {lab_pin.sym} 4640 2150 0 1 {name=lrd10s sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 4640 2120 0 1 {name=lrd10b sig_type=std_logic lab=AVSS}
T {footer of eight long inverters} 4560 2170 0 0 0.2 0.2 {}
