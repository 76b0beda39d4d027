v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=T4}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=T3}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=T2}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=T1}
C {ipin.sym} -400 -480 0 0 {name=p7 lab=T0}
C {ipin.sym} -400 -460 0 0 {name=p8 lab=VBD}
C {iopin.sym} -400 -440 0 0 {name=p9 lab=IOUTP}
C {iopin.sym} -400 -420 0 0 {name=p10 lab=IOUTN}
T {5-bit binary trim DAC: 32 NMOS units of about 6 nA from VBD (4.6 to 7.3 nA over the crossed and locked corners, trim DAC bench, commit 98d7125), steered by bit to IOUTP or IOUTN.} -400 -800 0 0 0.3 0.3 {}
T {IOUTP - IOUTN = (2 code - 32) units, I_LSB = 2 units per code step into the preamp loads, 11.4 nA at tt; 0.18 uA in all (trim DAC bench, commit 98d7125).} -400 -770 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MI4P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {T4 inverter, no static current} 60 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=T4}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=T4_B}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=MI4N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {T4 inverter} 420 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 -30 0 1 {name=l5 sig_type=std_logic lab=T4_B}
C {lab_pin.sym} 340 0 0 0 {name=l6 sig_type=std_logic lab=T4}
C {lab_pin.sym} 380 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=MS4P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 4 to IOUTP when T4 is high, triode at nA} 780 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 -30 0 1 {name=l9 sig_type=std_logic lab=IOUTP}
C {lab_pin.sym} 700 0 0 0 {name=l10 sig_type=std_logic lab=T4}
C {lab_pin.sym} 740 30 0 1 {name=l11 sig_type=std_logic lab=D4}
C {lab_pin.sym} 740 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 0 0 0 {name=MS4N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 4 to IOUTN when T4 is low} 1140 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 -30 0 1 {name=l13 sig_type=std_logic lab=IOUTN}
C {lab_pin.sym} 1060 0 0 0 {name=l14 sig_type=std_logic lab=T4_B}
C {lab_pin.sym} 1100 30 0 1 {name=l15 sig_type=std_logic lab=D4}
C {lab_pin.sym} 1100 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=MU4_0 l=102u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 4: 16 units of about 6 nA, separate instances; W=0.3u L=102u, long like the first cut's 46u so it tracks the VBD diode over corners} 1500 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 -30 0 1 {name=l17 sig_type=std_logic lab=D4}
C {lab_pin.sym} 1420 0 0 0 {name=l18 sig_type=std_logic lab=VBD}
C {lab_pin.sym} 1460 30 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MU4_1 l=102u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 4 unit} 1860 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 -30 0 1 {name=l21 sig_type=std_logic lab=D4}
C {lab_pin.sym} 1780 0 0 0 {name=l22 sig_type=std_logic lab=VBD}
C {lab_pin.sym} 1820 30 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 0 0 0 {name=MU4_2 l=102u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 4 unit} 2220 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 2180 -30 0 1 {name=l25 sig_type=std_logic lab=D4}
C {lab_pin.sym} 2140 0 0 0 {name=l26 sig_type=std_logic lab=VBD}
C {lab_pin.sym} 2180 30 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 0 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 0 0 0 {name=MU4_3 l=102u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 4 unit} 2580 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 2540 -30 0 1 {name=l29 sig_type=std_logic lab=D4}
C {lab_pin.sym} 2500 0 0 0 {name=l30 sig_type=std_logic lab=VBD}
C {lab_pin.sym} 2540 30 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2540 0 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MU4_4 l=102u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 4 unit} 60 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 230 0 1 {name=l33 sig_type=std_logic lab=D4}
C {lab_pin.sym} -20 260 0 0 {name=l34 sig_type=std_logic lab=VBD}
C {lab_pin.sym} 20 290 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 260 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 260 0 0 {name=MU4_5 l=102u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 4 unit} 420 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 230 0 1 {name=l37 sig_type=std_logic lab=D4}
C {lab_pin.sym} 340 260 0 0 {name=l38 sig_type=std_logic lab=VBD}
C {lab_pin.sym} 380 290 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 260 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 260 0 0 {name=MU4_6 l=102u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 4 unit} 780 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 230 0 1 {name=l41 sig_type=std_logic lab=D4}
C {lab_pin.sym} 700 260 0 0 {name=l42 sig_type=std_logic lab=VBD}
C {lab_pin.sym} 740 290 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 260 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 260 0 0 {name=MU4_7 l=102u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 4 unit} 1140 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 230 0 1 {name=l45 sig_type=std_logic lab=D4}
C {lab_pin.sym} 1060 260 0 0 {name=l46 sig_type=std_logic lab=VBD}
C {lab_pin.sym} 1100 290 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 260 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 260 0 0 {name=MU4_8 l=102u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 4 unit} 1500 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 230 0 1 {name=l49 sig_type=std_logic lab=D4}
C {lab_pin.sym} 1420 260 0 0 {name=l50 sig_type=std_logic lab=VBD}
C {lab_pin.sym} 1460 290 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 260 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 260 0 0 {name=MU4_9 l=102u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 4 unit} 1860 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 230 0 1 {name=l53 sig_type=std_logic lab=D4}
C {lab_pin.sym} 1780 260 0 0 {name=l54 sig_type=std_logic lab=VBD}
C {lab_pin.sym} 1820 290 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 260 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 260 0 0 {name=MU4_10 l=102u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 4 unit} 2220 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 2180 230 0 1 {name=l57 sig_type=std_logic lab=D4}
C {lab_pin.sym} 2140 260 0 0 {name=l58 sig_type=std_logic lab=VBD}
C {lab_pin.sym} 2180 290 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 260 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 260 0 0 {name=MU4_11 l=102u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 4 unit} 2580 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 2540 230 0 1 {name=l61 sig_type=std_logic lab=D4}
C {lab_pin.sym} 2500 260 0 0 {name=l62 sig_type=std_logic lab=VBD}
C {lab_pin.sym} 2540 290 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2540 260 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MU4_12 l=102u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 4 unit} 60 480 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 490 0 1 {name=l65 sig_type=std_logic lab=D4}
C {lab_pin.sym} -20 520 0 0 {name=l66 sig_type=std_logic lab=VBD}
C {lab_pin.sym} 20 550 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 520 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 520 0 0 {name=MU4_13 l=102u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 4 unit} 420 480 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 490 0 1 {name=l69 sig_type=std_logic lab=D4}
C {lab_pin.sym} 340 520 0 0 {name=l70 sig_type=std_logic lab=VBD}
C {lab_pin.sym} 380 550 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 520 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 520 0 0 {name=MU4_14 l=102u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 4 unit} 780 480 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 490 0 1 {name=l73 sig_type=std_logic lab=D4}
C {lab_pin.sym} 700 520 0 0 {name=l74 sig_type=std_logic lab=VBD}
C {lab_pin.sym} 740 550 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 520 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 520 0 0 {name=MU4_15 l=102u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 4 unit} 1140 480 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 490 0 1 {name=l77 sig_type=std_logic lab=D4}
C {lab_pin.sym} 1060 520 0 0 {name=l78 sig_type=std_logic lab=VBD}
C {lab_pin.sym} 1100 550 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 520 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 520 0 0 {name=MI3P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {T3 inverter, no static current} 1500 480 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 490 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 520 0 0 {name=l82 sig_type=std_logic lab=T3}
C {lab_pin.sym} 1460 550 0 1 {name=l83 sig_type=std_logic lab=T3_B}
C {lab_pin.sym} 1460 520 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 520 0 0 {name=MI3N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {T3 inverter} 1860 480 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 490 0 1 {name=l85 sig_type=std_logic lab=T3_B}
C {lab_pin.sym} 1780 520 0 0 {name=l86 sig_type=std_logic lab=T3}
C {lab_pin.sym} 1820 550 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 520 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 520 0 0 {name=MS3P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 3 to IOUTP when T3 is high, triode at nA} 2220 480 0 0 0.2 0.2 {}
C {lab_pin.sym} 2180 490 0 1 {name=l89 sig_type=std_logic lab=IOUTP}
C {lab_pin.sym} 2140 520 0 0 {name=l90 sig_type=std_logic lab=T3}
C {lab_pin.sym} 2180 550 0 1 {name=l91 sig_type=std_logic lab=D3}
C {lab_pin.sym} 2180 520 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 520 0 0 {name=MS3N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 3 to IOUTN when T3 is low} 2580 480 0 0 0.2 0.2 {}
C {lab_pin.sym} 2540 490 0 1 {name=l93 sig_type=std_logic lab=IOUTN}
C {lab_pin.sym} 2500 520 0 0 {name=l94 sig_type=std_logic lab=T3_B}
C {lab_pin.sym} 2540 550 0 1 {name=l95 sig_type=std_logic lab=D3}
C {lab_pin.sym} 2540 520 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MU3_0 l=102u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 3: 8 units of about 6 nA, separate instances; W=0.3u L=102u, long like the first cut's 46u so it tracks the VBD diode over corners} 60 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 750 0 1 {name=l97 sig_type=std_logic lab=D3}
C {lab_pin.sym} -20 780 0 0 {name=l98 sig_type=std_logic lab=VBD}
C {lab_pin.sym} 20 810 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 780 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 780 0 0 {name=MU3_1 l=102u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 3 unit} 420 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 750 0 1 {name=l101 sig_type=std_logic lab=D3}
C {lab_pin.sym} 340 780 0 0 {name=l102 sig_type=std_logic lab=VBD}
C {lab_pin.sym} 380 810 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 780 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 780 0 0 {name=MU3_2 l=102u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 3 unit} 780 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 750 0 1 {name=l105 sig_type=std_logic lab=D3}
C {lab_pin.sym} 700 780 0 0 {name=l106 sig_type=std_logic lab=VBD}
C {lab_pin.sym} 740 810 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 780 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 780 0 0 {name=MU3_3 l=102u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 3 unit} 1140 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 750 0 1 {name=l109 sig_type=std_logic lab=D3}
C {lab_pin.sym} 1060 780 0 0 {name=l110 sig_type=std_logic lab=VBD}
C {lab_pin.sym} 1100 810 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 780 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 780 0 0 {name=MU3_4 l=102u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 3 unit} 1500 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 750 0 1 {name=l113 sig_type=std_logic lab=D3}
C {lab_pin.sym} 1420 780 0 0 {name=l114 sig_type=std_logic lab=VBD}
C {lab_pin.sym} 1460 810 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 780 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 780 0 0 {name=MU3_5 l=102u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 3 unit} 1860 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 750 0 1 {name=l117 sig_type=std_logic lab=D3}
C {lab_pin.sym} 1780 780 0 0 {name=l118 sig_type=std_logic lab=VBD}
C {lab_pin.sym} 1820 810 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 780 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 780 0 0 {name=MU3_6 l=102u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 3 unit} 2220 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 2180 750 0 1 {name=l121 sig_type=std_logic lab=D3}
C {lab_pin.sym} 2140 780 0 0 {name=l122 sig_type=std_logic lab=VBD}
C {lab_pin.sym} 2180 810 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 780 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 780 0 0 {name=MU3_7 l=102u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 3 unit} 2580 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 2540 750 0 1 {name=l125 sig_type=std_logic lab=D3}
C {lab_pin.sym} 2500 780 0 0 {name=l126 sig_type=std_logic lab=VBD}
C {lab_pin.sym} 2540 810 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2540 780 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=MI2P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {T2 inverter, no static current} 60 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1010 0 1 {name=l129 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1040 0 0 {name=l130 sig_type=std_logic lab=T2}
C {lab_pin.sym} 20 1070 0 1 {name=l131 sig_type=std_logic lab=T2_B}
C {lab_pin.sym} 20 1040 0 1 {name=l132 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1040 0 0 {name=MI2N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {T2 inverter} 420 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 1010 0 1 {name=l133 sig_type=std_logic lab=T2_B}
C {lab_pin.sym} 340 1040 0 0 {name=l134 sig_type=std_logic lab=T2}
C {lab_pin.sym} 380 1070 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 1040 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1040 0 0 {name=MS2P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 2 to IOUTP when T2 is high, triode at nA} 780 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 1010 0 1 {name=l137 sig_type=std_logic lab=IOUTP}
C {lab_pin.sym} 700 1040 0 0 {name=l138 sig_type=std_logic lab=T2}
C {lab_pin.sym} 740 1070 0 1 {name=l139 sig_type=std_logic lab=D2}
C {lab_pin.sym} 740 1040 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1040 0 0 {name=MS2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 2 to IOUTN when T2 is low} 1140 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 1010 0 1 {name=l141 sig_type=std_logic lab=IOUTN}
C {lab_pin.sym} 1060 1040 0 0 {name=l142 sig_type=std_logic lab=T2_B}
C {lab_pin.sym} 1100 1070 0 1 {name=l143 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1100 1040 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1040 0 0 {name=MU2_0 l=102u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 2: 4 units of about 6 nA, separate instances; W=0.3u L=102u, long like the first cut's 46u so it tracks the VBD diode over corners} 1500 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 1010 0 1 {name=l145 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1420 1040 0 0 {name=l146 sig_type=std_logic lab=VBD}
C {lab_pin.sym} 1460 1070 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 1040 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1040 0 0 {name=MU2_1 l=102u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 2 unit} 1860 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 1010 0 1 {name=l149 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1780 1040 0 0 {name=l150 sig_type=std_logic lab=VBD}
C {lab_pin.sym} 1820 1070 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 1040 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 1040 0 0 {name=MU2_2 l=102u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 2 unit} 2220 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 2180 1010 0 1 {name=l153 sig_type=std_logic lab=D2}
C {lab_pin.sym} 2140 1040 0 0 {name=l154 sig_type=std_logic lab=VBD}
C {lab_pin.sym} 2180 1070 0 1 {name=l155 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 1040 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 1040 0 0 {name=MU2_3 l=102u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 2 unit} 2580 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 2540 1010 0 1 {name=l157 sig_type=std_logic lab=D2}
C {lab_pin.sym} 2500 1040 0 0 {name=l158 sig_type=std_logic lab=VBD}
C {lab_pin.sym} 2540 1070 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2540 1040 0 1 {name=l160 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=MI1P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {T1 inverter, no static current} 60 1260 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1270 0 1 {name=l161 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1300 0 0 {name=l162 sig_type=std_logic lab=T1}
C {lab_pin.sym} 20 1330 0 1 {name=l163 sig_type=std_logic lab=T1_B}
C {lab_pin.sym} 20 1300 0 1 {name=l164 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1300 0 0 {name=MI1N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {T1 inverter} 420 1260 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 1270 0 1 {name=l165 sig_type=std_logic lab=T1_B}
C {lab_pin.sym} 340 1300 0 0 {name=l166 sig_type=std_logic lab=T1}
C {lab_pin.sym} 380 1330 0 1 {name=l167 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 1300 0 1 {name=l168 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1300 0 0 {name=MS1P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 1 to IOUTP when T1 is high, triode at nA} 780 1260 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 1270 0 1 {name=l169 sig_type=std_logic lab=IOUTP}
C {lab_pin.sym} 700 1300 0 0 {name=l170 sig_type=std_logic lab=T1}
C {lab_pin.sym} 740 1330 0 1 {name=l171 sig_type=std_logic lab=D1}
C {lab_pin.sym} 740 1300 0 1 {name=l172 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1300 0 0 {name=MS1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 1 to IOUTN when T1 is low} 1140 1260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 1270 0 1 {name=l173 sig_type=std_logic lab=IOUTN}
C {lab_pin.sym} 1060 1300 0 0 {name=l174 sig_type=std_logic lab=T1_B}
C {lab_pin.sym} 1100 1330 0 1 {name=l175 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1100 1300 0 1 {name=l176 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1300 0 0 {name=MU1_0 l=102u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 1: 2 units of about 6 nA, separate instances; W=0.3u L=102u, long like the first cut's 46u so it tracks the VBD diode over corners} 1500 1260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 1270 0 1 {name=l177 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1420 1300 0 0 {name=l178 sig_type=std_logic lab=VBD}
C {lab_pin.sym} 1460 1330 0 1 {name=l179 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 1300 0 1 {name=l180 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1300 0 0 {name=MU1_1 l=102u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 1 unit} 1860 1260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 1270 0 1 {name=l181 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1780 1300 0 0 {name=l182 sig_type=std_logic lab=VBD}
C {lab_pin.sym} 1820 1330 0 1 {name=l183 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 1300 0 1 {name=l184 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 1300 0 0 {name=MI0P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {T0 inverter, no static current} 2220 1260 0 0 0.2 0.2 {}
C {lab_pin.sym} 2180 1270 0 1 {name=l185 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2140 1300 0 0 {name=l186 sig_type=std_logic lab=T0}
C {lab_pin.sym} 2180 1330 0 1 {name=l187 sig_type=std_logic lab=T0_B}
C {lab_pin.sym} 2180 1300 0 1 {name=l188 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 1300 0 0 {name=MI0N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {T0 inverter} 2580 1260 0 0 0.2 0.2 {}
C {lab_pin.sym} 2540 1270 0 1 {name=l189 sig_type=std_logic lab=T0_B}
C {lab_pin.sym} 2500 1300 0 0 {name=l190 sig_type=std_logic lab=T0}
C {lab_pin.sym} 2540 1330 0 1 {name=l191 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2540 1300 0 1 {name=l192 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1560 0 0 {name=MS0P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 0 to IOUTP when T0 is high, triode at nA} 60 1520 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1530 0 1 {name=l193 sig_type=std_logic lab=IOUTP}
C {lab_pin.sym} -20 1560 0 0 {name=l194 sig_type=std_logic lab=T0}
C {lab_pin.sym} 20 1590 0 1 {name=l195 sig_type=std_logic lab=D0}
C {lab_pin.sym} 20 1560 0 1 {name=l196 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1560 0 0 {name=MS0N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 0 to IOUTN when T0 is low} 420 1520 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 1530 0 1 {name=l197 sig_type=std_logic lab=IOUTN}
C {lab_pin.sym} 340 1560 0 0 {name=l198 sig_type=std_logic lab=T0_B}
C {lab_pin.sym} 380 1590 0 1 {name=l199 sig_type=std_logic lab=D0}
C {lab_pin.sym} 380 1560 0 1 {name=l200 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1560 0 0 {name=MU0_0 l=102u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 0: 1 units of about 6 nA, separate instances; W=0.3u L=102u, long like the first cut's 46u so it tracks the VBD diode over corners} 780 1520 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 1530 0 1 {name=l201 sig_type=std_logic lab=D0}
C {lab_pin.sym} 700 1560 0 0 {name=l202 sig_type=std_logic lab=VBD}
C {lab_pin.sym} 740 1590 0 1 {name=l203 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 1560 0 1 {name=l204 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1560 0 0 {name=MU_HALF l=102u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {one unit always on IOUTN, so code 10000 gives zero difference} 1140 1520 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 1530 0 1 {name=l205 sig_type=std_logic lab=IOUTN}
C {lab_pin.sym} 1060 1560 0 0 {name=l206 sig_type=std_logic lab=VBD}
C {lab_pin.sym} 1100 1590 0 1 {name=l207 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 1560 0 1 {name=l208 sig_type=std_logic lab=VSS}
