v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=IN}
C {opin.sym} -400 -340 0 0 {name=p4 lab=OUT}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=VREF_SH}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=RST}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=VBP}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=VCP}
C {ipin.sym} -400 -240 0 0 {name=p9 lab=VBN}
C {ipin.sym} -400 -220 0 0 {name=p10 lab=VCN}
T {Shaper: Cin 3 x 5 fF into a folded-cascode OTA with Cfsh 2 x 5 fF, gain -1.5. VREF_SH 0.75 V: OUT 0.317-0.75 V. OTA and local biases 4.8-5.6 uA (ss..ff).} -400 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=F1}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {input pair, 1.5 uA each, gm/ID about 24; NMOS as the inputs sit at VREF_SH; 4 um2 gate sets 1/f and the series-noise share} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=M2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -30 0 1 {name=l5 sig_type=std_logic lab=F2}
C {lab_pin.sym} 220 0 0 0 {name=l6 sig_type=std_logic lab=VREF_SH}
C {lab_pin.sym} 260 30 0 1 {name=l7 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 260 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=MT l=1u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l9 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 460 0 0 0 {name=l10 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 500 30 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {tail 3 uA: fingers of 1u, the width of the bias-cell reference} 520 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=MP1 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 0 0 0 {name=l14 sig_type=std_logic lab=VBPL}
C {lab_pin.sym} 740 30 0 1 {name=l15 sig_type=std_logic lab=F1}
C {lab_pin.sym} 740 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {folding sources 2.5 uA (VBP density x 10 at L=1u), V_SD held near 0.12 V by VCPL} 760 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=MP2 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 0 0 0 {name=l18 sig_type=std_logic lab=VBPL}
C {lab_pin.sym} 980 30 0 1 {name=l19 sig_type=std_logic lab=F2}
C {lab_pin.sym} 980 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MC1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l21 sig_type=std_logic lab=F1}
C {lab_pin.sym} 1180 0 0 0 {name=l22 sig_type=std_logic lab=VCPL}
C {lab_pin.sym} 1220 30 0 1 {name=l23 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1220 0 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {PMOS cascodes 1 uA, weak inversion (V_dsat ~0.1 V), L=2u for gm*ro} 1240 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=MC2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=l25 sig_type=std_logic lab=F2}
C {lab_pin.sym} 1420 0 0 0 {name=l26 sig_type=std_logic lab=VCPL}
C {lab_pin.sym} 1460 30 0 1 {name=l27 sig_type=std_logic lab=X2}
C {lab_pin.sym} 1460 0 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MNC1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l29 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1660 0 0 0 {name=l30 sig_type=std_logic lab=VCNL}
C {lab_pin.sym} 1700 30 0 1 {name=l31 sig_type=std_logic lab=B1}
C {lab_pin.sym} 1700 0 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {NMOS cascodes 1 uA, weak inversion, L=2u for gm*ro} 1720 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=MNC2 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l33 sig_type=std_logic lab=X2}
C {lab_pin.sym} -20 240 0 0 {name=l34 sig_type=std_logic lab=VCNL}
C {lab_pin.sym} 20 270 0 1 {name=l35 sig_type=std_logic lab=B2}
C {lab_pin.sym} 20 240 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 240 0 0 {name=MN1 l=2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 210 0 1 {name=l37 sig_type=std_logic lab=B1}
C {lab_pin.sym} 220 240 0 0 {name=l38 sig_type=std_logic lab=X2}
C {lab_pin.sym} 260 270 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 240 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {wide-swing mirror 1 uA, L=4u for output resistance} 280 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 240 0 0 {name=MN2 l=2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 210 0 1 {name=l41 sig_type=std_logic lab=B2}
C {lab_pin.sym} 460 240 0 0 {name=l42 sig_type=std_logic lab=X2}
C {lab_pin.sym} 500 270 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 240 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 240 0 0 {name=MSF1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 210 0 1 {name=l45 sig_type=std_logic lab=VBPL}
C {lab_pin.sym} 700 240 0 0 {name=l46 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 740 270 0 1 {name=l47 sig_type=std_logic lab=SF1}
C {lab_pin.sym} 740 240 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {local fold reference: 2 tail fingers (1u/1u) in series, so I_fold/I_tail is an NMOS unit ratio} 760 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 240 0 0 {name=MSF2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 210 0 1 {name=l49 sig_type=std_logic lab=SF1}
C {lab_pin.sym} 940 240 0 0 {name=l50 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 980 270 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 240 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 240 0 0 {name=MCD l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 210 0 1 {name=l53 sig_type=std_logic lab=FD}
C {lab_pin.sym} 1180 240 0 0 {name=l54 sig_type=std_logic lab=VCPL}
C {lab_pin.sym} 1220 270 0 1 {name=l55 sig_type=std_logic lab=VBPL}
C {lab_pin.sym} 1220 240 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {replica of MC: puts MPD at the V_SD of MP1/MP2} 1240 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 240 0 0 {name=MPD l=1u w=1.86u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 210 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 240 0 0 {name=l58 sig_type=std_logic lab=VBPL}
C {lab_pin.sym} 1460 270 0 1 {name=l59 sig_type=std_logic lab=FD}
C {lab_pin.sym} 1460 240 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {replica of MP1/MP2 at 1/4 width: I_fold = 4 x I(MSF)} 1480 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 240 0 0 {name=MSN l=2u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 210 0 1 {name=l61 sig_type=std_logic lab=VCPL}
C {lab_pin.sym} 1660 240 0 0 {name=l62 sig_type=std_logic lab=X2}
C {lab_pin.sym} 1700 270 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 240 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {local PMOS cascode bias: a 1/4 copy of the mirror MN2, so it tracks the cascode current} 1720 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=MDP l=2u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 480 0 0 {name=l66 sig_type=std_logic lab=VCPL}
C {lab_pin.sym} 20 510 0 1 {name=l67 sig_type=std_logic lab=VCPL}
C {lab_pin.sym} 20 480 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {dense PMOS diode: VSG(MDP) - VSG(MC) leaves MP about 0.12 V} 40 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 480 0 0 {name=MSP l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 450 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 480 0 0 {name=l70 sig_type=std_logic lab=VBPL}
C {lab_pin.sym} 260 510 0 1 {name=l71 sig_type=std_logic lab=VCNL}
C {lab_pin.sym} 260 480 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {local NMOS cascode bias: a 1/16 copy of the fold source MP2} 280 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 480 0 0 {name=MDN l=8u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 450 0 1 {name=l73 sig_type=std_logic lab=VCNL}
C {lab_pin.sym} 460 480 0 0 {name=l74 sig_type=std_logic lab=VCNL}
C {lab_pin.sym} 500 510 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 480 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {dense NMOS diode: VGS(MDN) - VGS(MNC) leaves MN about 0.12 V} 520 410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 480 0 0 {name=CIN1 model=cap_cmim w=1.826e-6 l=1.826e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 450 0 1 {name=l77 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 720 510 0 1 {name=l78 sig_type=std_logic lab=IN}
T {Cin, 3 x 5 fF unit caps} 760 410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 480 0 0 {name=CIN2 model=cap_cmim w=1.826e-6 l=1.826e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 450 0 1 {name=l79 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 960 510 0 1 {name=l80 sig_type=std_logic lab=IN}
C {sg13g2_pr/cap_cmim.sym} 1200 480 0 0 {name=CIN3 model=cap_cmim w=1.826e-6 l=1.826e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 450 0 1 {name=l81 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 1200 510 0 1 {name=l82 sig_type=std_logic lab=IN}
C {sg13g2_pr/cap_cmim.sym} 1440 480 0 0 {name=CF1 model=cap_cmim w=1.826e-6 l=1.826e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 450 0 1 {name=l83 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 1440 510 0 1 {name=l84 sig_type=std_logic lab=OUT}
T {Cfsh, 2 x 5 fF unit caps: gain -1.5} 1480 410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 480 0 0 {name=CF2 model=cap_cmim w=1.826e-6 l=1.826e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1680 450 0 1 {name=l85 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 1680 510 0 1 {name=l86 sig_type=std_logic lab=OUT}
C {sg13g2_pr/cap_cpara.sym} 0 720 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 690 0 1 {name=l87 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 0 750 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {wire estimate, summing node} 40 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 240 720 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 240 690 0 1 {name=l89 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 240 750 0 1 {name=l90 sig_type=std_logic lab=VSS}
T {wire estimate, output} 280 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 720 0 0 {name=MDC1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 690 0 1 {name=l91 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 460 720 0 0 {name=l92 sig_type=std_logic lab=VGDC}
C {lab_pin.sym} 500 750 0 1 {name=l93 sig_type=std_logic lab=D1}
C {lab_pin.sym} 500 720 0 1 {name=l94 sig_type=std_logic lab=VDD}
T {slow DC path (pass 1), 4 in series; holds OUT only to I_leak x R (mV): the servo replaces it} 520 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 720 0 0 {name=MDC2 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 690 0 1 {name=l95 sig_type=std_logic lab=D1}
C {lab_pin.sym} 700 720 0 0 {name=l96 sig_type=std_logic lab=VGDC}
C {lab_pin.sym} 740 750 0 1 {name=l97 sig_type=std_logic lab=D2}
C {lab_pin.sym} 740 720 0 1 {name=l98 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 720 0 0 {name=MDC3 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 690 0 1 {name=l99 sig_type=std_logic lab=D2}
C {lab_pin.sym} 940 720 0 0 {name=l100 sig_type=std_logic lab=VGDC}
C {lab_pin.sym} 980 750 0 1 {name=l101 sig_type=std_logic lab=D3}
C {lab_pin.sym} 980 720 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 720 0 0 {name=MDC4 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 690 0 1 {name=l103 sig_type=std_logic lab=D3}
C {lab_pin.sym} 1180 720 0 0 {name=l104 sig_type=std_logic lab=VGDC}
C {lab_pin.sym} 1220 750 0 1 {name=l105 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1220 720 0 1 {name=l106 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 720 0 0 {name=MRP l=10u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 690 0 1 {name=l107 sig_type=std_logic lab=VREF_SH}
C {lab_pin.sym} 1420 720 0 0 {name=l108 sig_type=std_logic lab=VGDC}
C {lab_pin.sym} 1460 750 0 1 {name=l109 sig_type=std_logic lab=VGDC}
C {lab_pin.sym} 1460 720 0 1 {name=l110 sig_type=std_logic lab=VDD}
T {replica: sets VGDC from VREF_SH, about 66 pA} 1480 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 720 0 0 {name=MGNO l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 690 0 1 {name=l111 sig_type=std_logic lab=VGDC}
C {lab_pin.sym} 1660 720 0 0 {name=l112 sig_type=std_logic lab=NB2}
C {lab_pin.sym} 1700 750 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 720 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=MGND l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l115 sig_type=std_logic lab=NB2}
C {lab_pin.sym} -20 960 0 0 {name=l116 sig_type=std_logic lab=NB2}
C {lab_pin.sym} 20 990 0 1 {name=l117 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 960 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 960 0 0 {name=MGPO l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 930 0 1 {name=l119 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 960 0 0 {name=l120 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 260 990 0 1 {name=l121 sig_type=std_logic lab=NB2}
C {lab_pin.sym} 260 960 0 1 {name=l122 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 960 0 0 {name=MGPD l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 930 0 1 {name=l123 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 960 0 0 {name=l124 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 500 990 0 1 {name=l125 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 500 960 0 1 {name=l126 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 960 0 0 {name=MGSK l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 930 0 1 {name=l127 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 700 960 0 0 {name=l128 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 740 990 0 1 {name=l129 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 960 0 1 {name=l130 sig_type=std_logic lab=VSS}
T {replica current from VBN} 760 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 960 0 0 {name=MSW l=0.13u w=0.17u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 930 0 1 {name=l131 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 940 960 0 0 {name=l132 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 980 990 0 1 {name=l133 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 980 960 0 1 {name=l134 sig_type=std_logic lab=VDD}
T {reset switch, complementary so the injected charges cancel (0.2 mV at tt)} 1000 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 960 0 0 {name=MSWN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 930 0 1 {name=l135 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1180 960 0 0 {name=l136 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1220 990 0 1 {name=l137 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 1220 960 0 1 {name=l138 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 960 0 0 {name=MIP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 930 0 1 {name=l139 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 960 0 0 {name=l140 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1460 990 0 1 {name=l141 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1460 960 0 1 {name=l142 sig_type=std_logic lab=VDD}
T {RST inverter} 1480 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 960 0 0 {name=MIN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 930 0 1 {name=l143 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1660 960 0 0 {name=l144 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1700 990 0 1 {name=l145 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 960 0 1 {name=l146 sig_type=std_logic lab=VSS}
