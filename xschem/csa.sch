v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Charge-sensitive amplifier: NMOS-input folded cascode, Cf = 4 x 5 fF, Krummenacher feedback (classic form, Ikrum 12 nA; the injector gate KG follows KD through a slow transconductance follower MF1/MF2 into CK, no series pseudo-resistor, so the DC op converges at reltol 1e-5). Local caps hold VBP, VBN, VCN, VCP. 13.5 uA from VDD at tt.} -400 -500 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=IN}
C {opin.sym} -400 -340 0 0 {name=p4 lab=OUT}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=VREF_CSA}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=RST}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=VBP}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=VCP}
C {ipin.sym} -400 -240 0 0 {name=p9 lab=VBN}
C {ipin.sym} -400 -220 0 0 {name=p10 lab=VCN}
C {ipin.sym} -400 -200 0 0 {name=p11 lab=VBK}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MIN w=6u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=NI}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=IN}
C {lab_pin.sym} 220 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {input, 12.0 uA, gm 239 uS (gm/ID 20); short L and small W lift V_GS to 0.45 V (0.38 V at ff_hot) so MK1 keeps V_DS >= 0.10 V; small gate keeps C at IN low} 260 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MINC w=10u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l5 sig_type=std_logic lab=FOLD}
C {lab_pin.sym} 580 0 0 0 {name=l6 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 620 30 0 1 {name=l7 sig_type=std_logic lab=NI}
C {lab_pin.sym} 620 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {input cascode at VCN, 1 uA/um, holds NI near 0.2 V, gain >= 72 dB} 660 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MPS w=46u l=1u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=l10 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1020 30 0 1 {name=l11 sig_type=std_logic lab=FOLD}
C {lab_pin.sym} 1020 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {fold source, 13.5 uA from the bias cell VBP (46u at 4 um/uA is 11.5 nominal); the csa budget is 14 uA} 1060 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MPC w=6u l=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l13 sig_type=std_logic lab=FOLD}
C {lab_pin.sym} 1380 0 0 0 {name=l14 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1420 30 0 1 {name=l15 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1420 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {fold cascode, 1.5 uA, FOLD 0.22 V below VDD; its gate held by CCP} 1460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MNC w=3u l=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l17 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1780 0 0 0 {name=l18 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1820 30 0 1 {name=l19 sig_type=std_logic lab=NS}
C {lab_pin.sym} 1820 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {output cascode, 1.5 uA; L=2u for gm/gds, gain >= 72 dB; ng=2 puts one drain strip on OUT} 1860 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 0 0 0 {name=MNS1 w=4u l=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 1 {name=l21 sig_type=std_logic lab=NS}
C {lab_pin.sym} 2180 0 0 0 {name=l22 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2220 30 0 1 {name=l23 sig_type=std_logic lab=NS2}
C {lab_pin.sym} 2220 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {output sink, two in series (4u/4u at VBN): 1.5 uA; L=2u for DC gain >= 72 dB at ss_cold} 2260 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=MNS2 w=4u l=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l25 sig_type=std_logic lab=NS2}
C {lab_pin.sym} 180 300 0 0 {name=l26 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 220 330 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 300 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {output sink} 260 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MKT1 w=4.36u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l29 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 580 300 0 0 {name=l30 sig_type=std_logic lab=VBK}
C {lab_pin.sym} 620 330 0 1 {name=l31 sig_type=std_logic lab=T1}
C {lab_pin.sym} 620 300 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {Ikrum tail, four in series: 12 nA, as wide as the VBK diode (narrow W carries less)} 660 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=MKT2 w=4.36u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l33 sig_type=std_logic lab=T1}
C {lab_pin.sym} 980 300 0 0 {name=l34 sig_type=std_logic lab=VBK}
C {lab_pin.sym} 1020 330 0 1 {name=l35 sig_type=std_logic lab=T2}
C {lab_pin.sym} 1020 300 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {Ikrum tail} 1060 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=MKT3 w=4.36u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 270 0 1 {name=l37 sig_type=std_logic lab=T2}
C {lab_pin.sym} 1380 300 0 0 {name=l38 sig_type=std_logic lab=VBK}
C {lab_pin.sym} 1420 330 0 1 {name=l39 sig_type=std_logic lab=T3}
C {lab_pin.sym} 1420 300 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {Ikrum tail} 1460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=MKT4 w=4.36u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 1 {name=l41 sig_type=std_logic lab=T3}
C {lab_pin.sym} 1780 300 0 0 {name=l42 sig_type=std_logic lab=VBK}
C {lab_pin.sym} 1820 330 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 300 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {Ikrum tail} 1860 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 300 0 0 {name=MK1 w=0.2u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 270 0 1 {name=l45 sig_type=std_logic lab=IN}
C {lab_pin.sym} 2180 300 0 0 {name=l46 sig_type=std_logic lab=VREF_CSA}
C {lab_pin.sym} 2220 330 0 1 {name=l47 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 2220 300 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {pair, 6 nA; narrow W lifts V_GS (0.27 V at ss_cold, limit 0.28) so MK1 stays saturated at ff_hot (V_DS 0.11 V)} 2260 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MK2 w=0.2u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l49 sig_type=std_logic lab=KD}
C {lab_pin.sym} 180 600 0 0 {name=l50 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 220 630 0 1 {name=l51 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 220 600 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {pair, matched to MK1; small gate loads OUT less} 260 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MKD w=0.15u l=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 600 0 0 {name=l54 sig_type=std_logic lab=KD}
C {lab_pin.sym} 620 630 0 1 {name=l55 sig_type=std_logic lab=KD}
C {lab_pin.sym} 620 600 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {M2 current sense, 6 nA, gm/ID 18} 660 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=MKI w=0.15u l=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 600 0 0 {name=l58 sig_type=std_logic lab=KG}
C {lab_pin.sym} 1020 630 0 1 {name=l59 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1020 600 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {injector, matched to MKD; gate area kept small, its tunnelling current loads KG} 1060 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=MF1 w=0.15u l=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 570 0 1 {name=l61 sig_type=std_logic lab=FA}
C {lab_pin.sym} 1380 600 0 0 {name=l62 sig_type=std_logic lab=KD}
C {lab_pin.sym} 1420 630 0 1 {name=l63 sig_type=std_logic lab=FT}
C {lab_pin.sym} 1420 600 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {follower input at KD, 0.12 nA, gm 4.0 nS (3.5 ss_cold, 4.6 ff_hot): tau = CK/gm 0.13 ms at tt; narrow and long for V_GS headroom} 1460 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=MF2 w=0.15u l=39.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=l65 sig_type=std_logic lab=KG}
C {lab_pin.sym} 1780 600 0 0 {name=l66 sig_type=std_logic lab=KG}
C {lab_pin.sym} 1820 630 0 1 {name=l67 sig_type=std_logic lab=FT}
C {lab_pin.sym} 1820 600 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {follower input at KG, as MF1 but 2 % shorter: MF2 is diode-connected, its V_DS (0.15 V) is half that of MF1 and it conducts 2 % less, which would hold KG 0.7 mV above KD; closes KG onto KD at DC, so the op has no floating resistor node and converges at reltol 1e-5} 1860 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 600 0 0 {name=MFP1 w=0.15u l=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 570 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2180 600 0 0 {name=l70 sig_type=std_logic lab=FA}
C {lab_pin.sym} 2220 630 0 1 {name=l71 sig_type=std_logic lab=FA}
C {lab_pin.sym} 2220 600 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {follower mirror diode, 0.12 nA; long L keeps its output conductance negligible} 2260 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 900 0 0 {name=MFP2 w=0.15u l=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 870 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 900 0 0 {name=l74 sig_type=std_logic lab=FA}
C {lab_pin.sym} 220 930 0 1 {name=l75 sig_type=std_logic lab=KG}
C {lab_pin.sym} 220 900 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {follower mirror output into KG, matched to MFP1; a full-scale pulse moves KG 0.2 mV at tt (22 pA at the injector)} 260 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=MFT1 w=0.5u l=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 1 {name=l77 sig_type=std_logic lab=FT}
C {lab_pin.sym} 580 900 0 0 {name=l78 sig_type=std_logic lab=VBK}
C {lab_pin.sym} 620 930 0 1 {name=l79 sig_type=std_logic lab=FT1}
C {lab_pin.sym} 620 900 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {follower tail, 8 in series at VBK: 0.24 nA tt, 0.20 ss_cold, 0.32 ff_hot (W=0.5u, 40u long: tracks VBK better than a narrow device; few, small gates so the tail settles well inside the 50 us of RST)} 660 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 900 0 0 {name=MFT2 w=0.5u l=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 870 0 1 {name=l81 sig_type=std_logic lab=FT1}
C {lab_pin.sym} 980 900 0 0 {name=l82 sig_type=std_logic lab=VBK}
C {lab_pin.sym} 1020 930 0 1 {name=l83 sig_type=std_logic lab=FT2}
C {lab_pin.sym} 1020 900 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {follower tail} 1060 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 900 0 0 {name=MFT3 w=0.5u l=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 870 0 1 {name=l85 sig_type=std_logic lab=FT2}
C {lab_pin.sym} 1380 900 0 0 {name=l86 sig_type=std_logic lab=VBK}
C {lab_pin.sym} 1420 930 0 1 {name=l87 sig_type=std_logic lab=FT3}
C {lab_pin.sym} 1420 900 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {follower tail} 1460 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 900 0 0 {name=MFT4 w=0.5u l=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 870 0 1 {name=l89 sig_type=std_logic lab=FT3}
C {lab_pin.sym} 1780 900 0 0 {name=l90 sig_type=std_logic lab=VBK}
C {lab_pin.sym} 1820 930 0 1 {name=l91 sig_type=std_logic lab=FT4}
C {lab_pin.sym} 1820 900 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {follower tail} 1860 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 900 0 0 {name=MFT5 w=0.5u l=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 870 0 1 {name=l93 sig_type=std_logic lab=FT4}
C {lab_pin.sym} 2180 900 0 0 {name=l94 sig_type=std_logic lab=VBK}
C {lab_pin.sym} 2220 930 0 1 {name=l95 sig_type=std_logic lab=FT5}
C {lab_pin.sym} 2220 900 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {follower tail} 2260 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=MFT6 w=0.5u l=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 1 {name=l97 sig_type=std_logic lab=FT5}
C {lab_pin.sym} 180 1200 0 0 {name=l98 sig_type=std_logic lab=VBK}
C {lab_pin.sym} 220 1230 0 1 {name=l99 sig_type=std_logic lab=FT6}
C {lab_pin.sym} 220 1200 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {follower tail} 260 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=MFT7 w=0.5u l=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 1 {name=l101 sig_type=std_logic lab=FT6}
C {lab_pin.sym} 580 1200 0 0 {name=l102 sig_type=std_logic lab=VBK}
C {lab_pin.sym} 620 1230 0 1 {name=l103 sig_type=std_logic lab=FT7}
C {lab_pin.sym} 620 1200 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {follower tail} 660 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1200 0 0 {name=MFT8 w=0.5u l=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 1 {name=l105 sig_type=std_logic lab=FT7}
C {lab_pin.sym} 980 1200 0 0 {name=l106 sig_type=std_logic lab=VBK}
C {lab_pin.sym} 1020 1230 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 1200 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {follower tail} 1060 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1200 0 0 {name=MKS w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 1 {name=l109 sig_type=std_logic lab=KD}
C {lab_pin.sym} 1380 1200 0 0 {name=l110 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1420 1230 0 1 {name=l111 sig_type=std_logic lab=KG}
C {lab_pin.sym} 1420 1200 0 1 {name=l112 sig_type=std_logic lab=VDD}
T {reset switch: KG = KD during RST; MK2 (up to Ikrum) slews CK through it at start-up} 1460 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1200 0 0 {name=MKSD w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 1 {name=l113 sig_type=std_logic lab=KG}
C {lab_pin.sym} 1780 1200 0 0 {name=l114 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1820 1230 0 1 {name=l115 sig_type=std_logic lab=KG}
C {lab_pin.sym} 1820 1200 0 1 {name=l116 sig_type=std_logic lab=VDD}
T {half-size dummy, cancels the switch charge} 1860 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1200 0 0 {name=MRN w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1170 0 1 {name=l117 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 2180 1200 0 0 {name=l118 sig_type=std_logic lab=RST}
C {lab_pin.sym} 2220 1230 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 1200 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {RST inverter} 2260 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1500 0 0 {name=MRP w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1470 0 1 {name=l121 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 1500 0 0 {name=l122 sig_type=std_logic lab=RST}
C {lab_pin.sym} 220 1530 0 1 {name=l123 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 220 1500 0 1 {name=l124 sig_type=std_logic lab=VDD}
T {RST inverter} 260 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 1500 0 0 {name=CF1 model=cap_cmim w=1.826e-6 l=1.826e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1470 0 1 {name=l125 sig_type=std_logic lab=IN}
C {lab_pin.sym} 600 1530 0 1 {name=l126 sig_type=std_logic lab=OUT}
T {Cf unit 5 fF} 660 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 1500 0 0 {name=CF2 model=cap_cmim w=1.826e-6 l=1.826e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1470 0 1 {name=l127 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1000 1530 0 1 {name=l128 sig_type=std_logic lab=OUT}
T {Cf unit 5 fF} 1060 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 1500 0 0 {name=CF3 model=cap_cmim w=1.826e-6 l=1.826e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 1470 0 1 {name=l129 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1400 1530 0 1 {name=l130 sig_type=std_logic lab=OUT}
T {Cf unit 5 fF} 1460 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 1500 0 0 {name=CF4 model=cap_cmim w=1.826e-6 l=1.826e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1470 0 1 {name=l131 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1800 1530 0 1 {name=l132 sig_type=std_logic lab=OUT}
T {Cf unit 5 fF} 1860 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 1500 0 0 {name=CK model=cap_cmim w=18.26e-6 l=18.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2200 1470 0 1 {name=l133 sig_type=std_logic lab=KG}
C {lab_pin.sym} 2200 1530 0 1 {name=l134 sig_type=std_logic lab=VDD}
T {KG hold 0.5 pF to VDD (the injector V_SG): tau = CK/gm(MF) about 0.13 ms at tt; during RST the switch MKS ties it to KD and MK2 slews it (1 pF would not settle in the 50 us of RST at ss_cold)} 2260 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 1800 0 0 {name=CBP model=cap_cmim w=25.82e-6 l=25.82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 1770 0 1 {name=l135 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 200 1830 0 1 {name=l136 sig_type=std_logic lab=VBP}
T {1 pF on VBP at MPS: with the bias cell's 67 k ohm a 2.4 MHz pole on the bias-line noise that MPS (gm 0.3 mS) puts into the fold} 260 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 1800 0 0 {name=CBN model=cap_cmim w=18.26e-6 l=18.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1770 0 1 {name=l137 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 600 1830 0 1 {name=l138 sig_type=std_logic lab=VSS}
T {0.5 pF on VBN at MNS1/MNS2: filters the bias-line noise of the output sink} 660 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 1800 0 0 {name=CCN model=cap_cmim w=18.26e-6 l=18.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1770 0 1 {name=l139 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1000 1830 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {0.5 pF on VCN at MINC/MNC: filters the cascode-bias noise (largest bias-line share)} 1060 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 1800 0 0 {name=CCP model=cap_cmim w=18.26e-6 l=18.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 1770 0 1 {name=l141 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 1830 0 1 {name=l142 sig_type=std_logic lab=VCP}
T {0.5 pF on VCP at MPC: holds the fold cascode gate, so the fold node does not bounce the bias line} 1460 1740 0 0 0.2 0.2 {}
