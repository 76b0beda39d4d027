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
T {Shaper: Cin 6 x 5 fF into a folded-cascode OTA with Cfsh 4 x 5 fF, gain -1.5. VREF_SH 0.75 V: OUT 0.317-0.75 V. Output noise kT n F NG / C_L,eff at a fixed closed-loop tau, so gm1, F and the load are sized together. Baseline holder: OUT against VREF_SH through a 0.1 uA amplifier into a 16 nA pair, whose bank side is divided down to pA into SUM against a fixed pA sink; the current it can move stays at the pA level it carries at rest.} -400 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.5u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=F1}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {input pair, 2.8 uA each, gm/ID 28, gm1 80 uS. Input noise 4kT(n gm1 + 2 gm_eq,fold + 2 gm_eq,mirror)/gm1^2, about 35 nV/rtHz at 1 to 10 MHz; noise gain 3.1. Four 3 um fingers each, drawn interdigitated A B B A} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=M2 l=0.5u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -30 0 1 {name=l5 sig_type=std_logic lab=F2}
C {lab_pin.sym} 220 0 0 0 {name=l6 sig_type=std_logic lab=VREF_SH}
C {lab_pin.sym} 260 30 0 1 {name=l7 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 260 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=MT l=1u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l9 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 460 0 0 0 {name=l10 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 500 30 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {tail 5.6 uA, five 1u fingers like the bias-cell reference} 520 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=MP1 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l13 sig_type=std_logic lab=S1}
C {lab_pin.sym} 700 0 0 0 {name=l14 sig_type=std_logic lab=VBPL}
C {lab_pin.sym} 740 30 0 1 {name=l15 sig_type=std_logic lab=F1}
C {lab_pin.sym} 740 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {fold sources 3.9 uA, V_SD 0.11 V at ss_cold. The kit PMOS makes 1.5 to 4 times its weak-inversion thermal noise (gm_eq 65 uS at 4 uA undegenerated), so the 12 kOhm degeneration is the largest noise cut left within the headroom} 760 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=MP2 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l17 sig_type=std_logic lab=S2}
C {lab_pin.sym} 940 0 0 0 {name=l18 sig_type=std_logic lab=VBPL}
C {lab_pin.sym} 980 30 0 1 {name=l19 sig_type=std_logic lab=F2}
C {lab_pin.sym} 980 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rhigh.sym} 1200 0 0 0 {name=RD1 w=1e-6 l=9e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 30 0 1 {name=l22 sig_type=std_logic lab=S1}
T {fold degeneration, 12 kOhm, 45 mV} 1240 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1440 0 0 0 {name=RD2 w=1e-6 l=9e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 -30 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1440 30 0 1 {name=l24 sig_type=std_logic lab=S2}
C {sg13g2_pr/rhigh.sym} 1680 0 0 0 {name=RDD w=0.5e-6 l=36e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 -30 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1680 30 0 1 {name=l26 sig_type=std_logic lab=SD}
T {replica degeneration, 8 x RD1} 1720 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=MC1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l27 sig_type=std_logic lab=F1}
C {lab_pin.sym} -20 240 0 0 {name=l28 sig_type=std_logic lab=VCPL}
C {lab_pin.sym} 20 270 0 1 {name=l29 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 20 240 0 1 {name=l30 sig_type=std_logic lab=VDD}
T {PMOS cascodes 1.2 uA} 40 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 240 0 0 {name=MC2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 210 0 1 {name=l31 sig_type=std_logic lab=F2}
C {lab_pin.sym} 220 240 0 0 {name=l32 sig_type=std_logic lab=VCPL}
C {lab_pin.sym} 260 270 0 1 {name=l33 sig_type=std_logic lab=X2}
C {lab_pin.sym} 260 240 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 240 0 0 {name=MNC1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 210 0 1 {name=l35 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 460 240 0 0 {name=l36 sig_type=std_logic lab=VCNL}
C {lab_pin.sym} 500 270 0 1 {name=l37 sig_type=std_logic lab=B1}
C {lab_pin.sym} 500 240 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {NMOS cascodes 1.2 uA} 520 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 240 0 0 {name=MNC2 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 210 0 1 {name=l39 sig_type=std_logic lab=X2}
C {lab_pin.sym} 700 240 0 0 {name=l40 sig_type=std_logic lab=VCNL}
C {lab_pin.sym} 740 270 0 1 {name=l41 sig_type=std_logic lab=B2}
C {lab_pin.sym} 740 240 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 240 0 0 {name=MN1 l=1u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 210 0 1 {name=l43 sig_type=std_logic lab=B1}
C {lab_pin.sym} 940 240 0 0 {name=l44 sig_type=std_logic lab=X2}
C {lab_pin.sym} 980 270 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 240 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {mirror 1.2 uA; 1.5u/1u keeps its pole near 100 MHz} 1000 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 240 0 0 {name=MN2 l=1u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 210 0 1 {name=l47 sig_type=std_logic lab=B2}
C {lab_pin.sym} 1180 240 0 0 {name=l48 sig_type=std_logic lab=X2}
C {lab_pin.sym} 1220 270 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 240 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 240 0 0 {name=MSF1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 210 0 1 {name=l51 sig_type=std_logic lab=VBPL}
C {lab_pin.sym} 1420 240 0 0 {name=l52 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1460 270 0 1 {name=l53 sig_type=std_logic lab=SF1}
C {lab_pin.sym} 1460 240 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {local fold reference, two tail fingers in series, about 0.5 uA} 1480 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 240 0 0 {name=MSF2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 210 0 1 {name=l55 sig_type=std_logic lab=SF1}
C {lab_pin.sym} 1660 240 0 0 {name=l56 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1700 270 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 240 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=MCD l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l59 sig_type=std_logic lab=FD}
C {lab_pin.sym} -20 480 0 0 {name=l60 sig_type=std_logic lab=VCPL}
C {lab_pin.sym} 20 510 0 1 {name=l61 sig_type=std_logic lab=VBPL}
C {lab_pin.sym} 20 480 0 1 {name=l62 sig_type=std_logic lab=VDD}
T {replica of MC1, so MPD sees the V_SD of MP1} 40 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 480 0 0 {name=MPD l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 450 0 1 {name=l63 sig_type=std_logic lab=SD}
C {lab_pin.sym} 220 480 0 0 {name=l64 sig_type=std_logic lab=VBPL}
C {lab_pin.sym} 260 510 0 1 {name=l65 sig_type=std_logic lab=FD}
C {lab_pin.sym} 260 480 0 1 {name=l66 sig_type=std_logic lab=VDD}
T {replica of MP1 at 1/8 width with 8 x its degeneration: I_fold = 8 x I(MSF)} 280 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 480 0 0 {name=MSN1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 450 0 1 {name=l67 sig_type=std_logic lab=VCPL}
C {lab_pin.sym} 460 480 0 0 {name=l68 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 500 510 0 1 {name=l69 sig_type=std_logic lab=SN1}
C {lab_pin.sym} 500 480 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {PMOS cascode bias from VBN, two tail fingers in series. Fed from the mirror, it had a second, zero-current solution} 520 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 480 0 0 {name=MSN2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 450 0 1 {name=l71 sig_type=std_logic lab=SN1}
C {lab_pin.sym} 700 480 0 0 {name=l72 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 740 510 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 480 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 480 0 0 {name=MDP l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 450 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 480 0 0 {name=l76 sig_type=std_logic lab=VCPL}
C {lab_pin.sym} 980 510 0 1 {name=l77 sig_type=std_logic lab=VCPL}
C {lab_pin.sym} 980 480 0 1 {name=l78 sig_type=std_logic lab=VDD}
T {PMOS diode 0.5u/4u: F1 about 0.9 V at ss_cold} 1000 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 480 0 0 {name=MSP l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 450 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 480 0 0 {name=l80 sig_type=std_logic lab=VBPL}
C {lab_pin.sym} 1220 510 0 1 {name=l81 sig_type=std_logic lab=VCNL}
C {lab_pin.sym} 1220 480 0 1 {name=l82 sig_type=std_logic lab=VDD}
T {NMOS cascode bias from the fold reference} 1240 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 480 0 0 {name=MDN l=4u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 450 0 1 {name=l83 sig_type=std_logic lab=VCNL}
C {lab_pin.sym} 1420 480 0 0 {name=l84 sig_type=std_logic lab=VCNL}
C {lab_pin.sym} 1460 510 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 480 0 1 {name=l86 sig_type=std_logic lab=VSS}
T {NMOS diode 0.25u/4u: leaves the mirror about 0.2 V} 1480 410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 480 0 0 {name=CIN1 model=cap_cmim w=1.826e-6 l=1.826e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1680 450 0 1 {name=l87 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1680 510 0 1 {name=l88 sig_type=std_logic lab=SUM}
T {Cin, 6 x 5 fF units. MINUS on SUM: the model puts 55 mOhm in series with PLUS, and on SUM that stops the operating point of the pA holder} 1720 410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 720 0 0 {name=CIN2 model=cap_cmim w=1.826e-6 l=1.826e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 690 0 1 {name=l89 sig_type=std_logic lab=IN}
C {lab_pin.sym} 0 750 0 1 {name=l90 sig_type=std_logic lab=SUM}
C {sg13g2_pr/cap_cmim.sym} 240 720 0 0 {name=CIN3 model=cap_cmim w=1.826e-6 l=1.826e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 690 0 1 {name=l91 sig_type=std_logic lab=IN}
C {lab_pin.sym} 240 750 0 1 {name=l92 sig_type=std_logic lab=SUM}
C {sg13g2_pr/cap_cmim.sym} 480 720 0 0 {name=CIN4 model=cap_cmim w=1.826e-6 l=1.826e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 690 0 1 {name=l93 sig_type=std_logic lab=IN}
C {lab_pin.sym} 480 750 0 1 {name=l94 sig_type=std_logic lab=SUM}
C {sg13g2_pr/cap_cmim.sym} 720 720 0 0 {name=CIN5 model=cap_cmim w=1.826e-6 l=1.826e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 690 0 1 {name=l95 sig_type=std_logic lab=IN}
C {lab_pin.sym} 720 750 0 1 {name=l96 sig_type=std_logic lab=SUM}
C {sg13g2_pr/cap_cmim.sym} 960 720 0 0 {name=CIN6 model=cap_cmim w=1.826e-6 l=1.826e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 690 0 1 {name=l97 sig_type=std_logic lab=IN}
C {lab_pin.sym} 960 750 0 1 {name=l98 sig_type=std_logic lab=SUM}
C {sg13g2_pr/cap_cmim.sym} 1200 720 0 0 {name=CF1 model=cap_cmim w=1.826e-6 l=1.826e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 690 0 1 {name=l99 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1200 750 0 1 {name=l100 sig_type=std_logic lab=SUM}
T {Cfsh, 4 x 5 fF units: gain -1.5} 1240 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 720 0 0 {name=CF2 model=cap_cmim w=1.826e-6 l=1.826e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 690 0 1 {name=l101 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1440 750 0 1 {name=l102 sig_type=std_logic lab=SUM}
C {sg13g2_pr/cap_cmim.sym} 1680 720 0 0 {name=CF3 model=cap_cmim w=1.826e-6 l=1.826e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1680 690 0 1 {name=l103 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1680 750 0 1 {name=l104 sig_type=std_logic lab=SUM}
C {sg13g2_pr/cap_cmim.sym} 0 960 0 0 {name=CF4 model=cap_cmim w=1.826e-6 l=1.826e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 930 0 1 {name=l105 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 0 990 0 1 {name=l106 sig_type=std_logic lab=SUM}
C {sg13g2_pr/cap_cmim.sym} 720 960 0 0 {name=CL model=cap_cmim w=3.16u l=3.16u m=1 spiceprefix=X}
C {lab_pin.sym} 720 930 0 1 {name=l111 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 720 990 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {load 15 fF: with the comparator and wire it sets the noise bandwidth, kT/C at the output} 760 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 960 0 0 {name=MHA1 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 930 0 1 {name=l113 sig_type=std_logic lab=HD}
C {lab_pin.sym} 940 960 0 0 {name=l114 sig_type=std_logic lab=VREF_SH}
C {lab_pin.sym} 980 990 0 1 {name=l115 sig_type=std_logic lab=HT}
C {lab_pin.sym} 980 960 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {holder amplifier, 0.1 uA, gain about 100; the 0.5u input keeps the load on OUT small} 1000 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 960 0 0 {name=MHA2 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 930 0 1 {name=l117 sig_type=std_logic lab=HO}
C {lab_pin.sym} 1180 960 0 0 {name=l118 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1220 990 0 1 {name=l119 sig_type=std_logic lab=HT}
C {lab_pin.sym} 1220 960 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 960 0 0 {name=MHL1 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {amplifier mirror, 1u/4u PMOS at 50 nA a side: long L for the gain of about 100} 1480 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 930 0 1 {name=l121 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 960 0 0 {name=l122 sig_type=std_logic lab=HD}
C {lab_pin.sym} 1460 990 0 1 {name=l123 sig_type=std_logic lab=HD}
C {lab_pin.sym} 1460 960 0 1 {name=l124 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 960 0 0 {name=MHL2 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 930 0 1 {name=l125 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 960 0 0 {name=l126 sig_type=std_logic lab=HD}
C {lab_pin.sym} 1700 990 0 1 {name=l127 sig_type=std_logic lab=HO}
C {lab_pin.sym} 1700 960 0 1 {name=l128 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MHT l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l129 sig_type=std_logic lab=HT}
C {lab_pin.sym} -20 1200 0 0 {name=l130 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 1230 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1200 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {amplifier tail, 1u/10u from VBN} 40 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1200 0 0 {name=MHPA l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1170 0 1 {name=l133 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 1200 0 0 {name=l134 sig_type=std_logic lab=HO}
C {lab_pin.sym} 260 1230 0 1 {name=l135 sig_type=std_logic lab=HTN}
C {lab_pin.sym} 260 1200 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {holder pair at 16 nA, so no node of the loop but SUM runs at pA} 280 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1200 0 0 {name=MHPB l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1170 0 1 {name=l137 sig_type=std_logic lab=HM}
C {lab_pin.sym} 460 1200 0 0 {name=l138 sig_type=std_logic lab=HD}
C {lab_pin.sym} 500 1230 0 1 {name=l139 sig_type=std_logic lab=HTN}
C {lab_pin.sym} 500 1200 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1200 0 0 {name=MHN1 l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1170 0 1 {name=l141 sig_type=std_logic lab=HTN}
C {lab_pin.sym} 700 1200 0 0 {name=l142 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 740 1230 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 1200 0 1 {name=l144 sig_type=std_logic lab=VSS}
T {pair tail, 0.15u/40u from VBN: 16 nA, flat over corners} 760 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1200 0 0 {name=MIP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1170 0 1 {name=l145 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 1200 0 0 {name=l146 sig_type=std_logic lab=RST}
C {lab_pin.sym} 980 1230 0 1 {name=l147 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 980 1200 0 1 {name=l148 sig_type=std_logic lab=VDD}
T {RST inverter} 1000 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MIN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l149 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1180 1200 0 0 {name=l150 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1220 1230 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1200 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1200 0 0 {name=MGP l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1170 0 1 {name=l153 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1420 1200 0 0 {name=l154 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1460 1230 0 1 {name=l155 sig_type=std_logic lab=GB}
C {lab_pin.sym} 1460 1200 0 1 {name=l156 sig_type=std_logic lab=VSS}
T {reset boost gate: VBN while RST is high, VSS otherwise. Switching the gates leaves no floating node between a long device and an open switch, which stopped Newton at reltol 1e-5} 1480 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1200 0 0 {name=MGD l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1170 0 1 {name=l157 sig_type=std_logic lab=GB}
C {lab_pin.sym} 1660 1200 0 0 {name=l158 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1700 1230 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 1200 0 1 {name=l160 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1440 0 0 {name=MHNB l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1410 0 1 {name=l161 sig_type=std_logic lab=HTN}
C {lab_pin.sym} -20 1440 0 0 {name=l162 sig_type=std_logic lab=GB}
C {lab_pin.sym} 20 1470 0 1 {name=l163 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1440 0 1 {name=l164 sig_type=std_logic lab=VSS}
T {reset boost of the pair tail, about x5 of the source range into SUM while RST is high} 40 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1440 0 0 {name=MHQB l=200u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1410 0 1 {name=l165 sig_type=std_logic lab=VGL}
C {lab_pin.sym} 220 1440 0 0 {name=l166 sig_type=std_logic lab=GB}
C {lab_pin.sym} 260 1470 0 1 {name=l167 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 1440 0 1 {name=l168 sig_type=std_logic lab=VSS}
T {reset boost of the sink reference, 0.15u/200u, about x5 like the pair tail, so the balance point stays when RST falls} 280 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1440 0 0 {name=MHM l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1410 0 1 {name=l169 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 1440 0 0 {name=l170 sig_type=std_logic lab=HM}
C {lab_pin.sym} 500 1470 0 1 {name=l171 sig_type=std_logic lab=HM}
C {lab_pin.sym} 500 1440 0 1 {name=l172 sig_type=std_logic lab=VDD}
T {source bank: the bank side of the pair, divided by about 300 into SUM} 520 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1440 0 0 {name=MHS l=13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1410 0 1 {name=l173 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 1440 0 0 {name=l174 sig_type=std_logic lab=HM}
C {lab_pin.sym} 740 1470 0 1 {name=l175 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 740 1440 0 1 {name=l176 sig_type=std_logic lab=VDD}
T {source into SUM, 0.15u/13u: three times the first cut range, which the input gate-drain leakage (2.5 pA at ff_hot with OUT low) cannot hold at a rail} 760 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1440 0 0 {name=MHQ1 l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1410 0 1 {name=l177 sig_type=std_logic lab=VGL}
C {lab_pin.sym} 940 1440 0 0 {name=l178 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 980 1470 0 1 {name=l179 sig_type=std_logic lab=NG1}
C {lab_pin.sym} 980 1440 0 1 {name=l180 sig_type=std_logic lab=VSS}
T {sink reference, 12 units in series} 1000 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1440 0 0 {name=MHQ2 l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1410 0 1 {name=l181 sig_type=std_logic lab=NG1}
C {lab_pin.sym} 1180 1440 0 0 {name=l182 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1220 1470 0 1 {name=l183 sig_type=std_logic lab=NG2}
C {lab_pin.sym} 1220 1440 0 1 {name=l184 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1440 0 0 {name=MHQ3 l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1410 0 1 {name=l185 sig_type=std_logic lab=NG2}
C {lab_pin.sym} 1420 1440 0 0 {name=l186 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1460 1470 0 1 {name=l187 sig_type=std_logic lab=NG3}
C {lab_pin.sym} 1460 1440 0 1 {name=l188 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1440 0 0 {name=MHQ4 l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1410 0 1 {name=l189 sig_type=std_logic lab=NG3}
C {lab_pin.sym} 1660 1440 0 0 {name=l190 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1700 1470 0 1 {name=l191 sig_type=std_logic lab=NG4}
C {lab_pin.sym} 1700 1440 0 1 {name=l192 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1680 0 0 {name=MHQ5 l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1650 0 1 {name=l193 sig_type=std_logic lab=NG4}
C {lab_pin.sym} -20 1680 0 0 {name=l194 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 1710 0 1 {name=l195 sig_type=std_logic lab=NG5}
C {lab_pin.sym} 20 1680 0 1 {name=l196 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1680 0 0 {name=MHQ6 l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1650 0 1 {name=l197 sig_type=std_logic lab=NG5}
C {lab_pin.sym} 220 1680 0 0 {name=l198 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 260 1710 0 1 {name=l199 sig_type=std_logic lab=NG6}
C {lab_pin.sym} 260 1680 0 1 {name=l200 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1680 0 0 {name=MHQ7 l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1650 0 1 {name=l201 sig_type=std_logic lab=NG6}
C {lab_pin.sym} 460 1680 0 0 {name=l202 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 500 1710 0 1 {name=l203 sig_type=std_logic lab=NG7}
C {lab_pin.sym} 500 1680 0 1 {name=l204 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1680 0 0 {name=MHQ8 l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1650 0 1 {name=l205 sig_type=std_logic lab=NG7}
C {lab_pin.sym} 700 1680 0 0 {name=l206 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 740 1710 0 1 {name=l207 sig_type=std_logic lab=NG8}
C {lab_pin.sym} 740 1680 0 1 {name=l208 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1680 0 0 {name=MHQ9 l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1650 0 1 {name=l209 sig_type=std_logic lab=NG8}
C {lab_pin.sym} 940 1680 0 0 {name=l210 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 980 1710 0 1 {name=l211 sig_type=std_logic lab=NG9}
C {lab_pin.sym} 980 1680 0 1 {name=l212 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1680 0 0 {name=MHQ10 l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1650 0 1 {name=l213 sig_type=std_logic lab=NG9}
C {lab_pin.sym} 1180 1680 0 0 {name=l214 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1220 1710 0 1 {name=l215 sig_type=std_logic lab=NG10}
C {lab_pin.sym} 1220 1680 0 1 {name=l216 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1680 0 0 {name=MHQ11 l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1650 0 1 {name=l217 sig_type=std_logic lab=NG10}
C {lab_pin.sym} 1420 1680 0 0 {name=l218 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1460 1710 0 1 {name=l219 sig_type=std_logic lab=NG11}
C {lab_pin.sym} 1460 1680 0 1 {name=l220 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1680 0 0 {name=MHQ12 l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1650 0 1 {name=l221 sig_type=std_logic lab=NG11}
C {lab_pin.sym} 1660 1680 0 0 {name=l222 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1700 1710 0 1 {name=l223 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 1680 0 1 {name=l224 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1920 0 0 {name=MHG l=2u w=32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1890 0 1 {name=l225 sig_type=std_logic lab=VREF_SH}
C {lab_pin.sym} -20 1920 0 0 {name=l226 sig_type=std_logic lab=VGL}
C {lab_pin.sym} 20 1950 0 1 {name=l227 sig_type=std_logic lab=VGL}
C {lab_pin.sym} 20 1920 0 1 {name=l228 sig_type=std_logic lab=VDD}
T {sink bank with its source on VREF_SH, where SUM sits} 40 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1920 0 0 {name=MHK1 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 1890 0 1 {name=l229 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 220 1920 0 0 {name=l230 sig_type=std_logic lab=VGL}
C {lab_pin.sym} 260 1950 0 1 {name=l231 sig_type=std_logic lab=NK1}
C {lab_pin.sym} 260 1920 0 1 {name=l232 sig_type=std_logic lab=VDD}
T {sink from SUM, 0.15u/80u, three times the first cut range: the short first unit keeps the gate capacitance of the long one off SUM} 280 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1920 0 0 {name=MHK2 l=80u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1890 0 1 {name=l233 sig_type=std_logic lab=NK1}
C {lab_pin.sym} 460 1920 0 0 {name=l234 sig_type=std_logic lab=VGL}
C {lab_pin.sym} 500 1950 0 1 {name=l235 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 1920 0 1 {name=l236 sig_type=std_logic lab=VDD}
