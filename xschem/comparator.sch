v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=IN}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=VTHR}
C {iopin.sym} -400 -520 0 0 {name=p5 lab=TRIMP}
C {iopin.sym} -400 -500 0 0 {name=p6 lab=TRIMN}
C {opin.sym} -400 -480 0 0 {name=p7 lab=HIT}
C {ipin.sym} -400 -460 0 0 {name=p8 lab=VBP}
C {ipin.sym} -400 -440 0 0 {name=p9 lab=VBN}
T {Continuous-time comparator: NMOS weak-inversion preamp with PMOS diode loads and a cross-coupled pair at 0.2 of their width, NMOS second stage, level restorer, inverters.} -400 -800 0 0 0.3 0.3 {}
T {HIT is high while IN is below VTHR; TRIMP/TRIMN sink the trim DAC currents from the preamp outputs.} -400 -770 0 0 0.3 0.3 {}
T {About 2.0 / 2.4 / 2.9 uA (ss_cold / tt / ff_hot, HIT high) at 1.08-1.32 V, 0-70 C, with VTHR from 0.32 V to 0.80 V; hysteresis 5-7.5 mV, delay at 5 mV overdrive below 20 ns.} -400 -740 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.75u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input, 0.5 uA, weak inversion; W/L 10.7 keeps V_GS near 0.26 V at ss_cold, so the tail stays near saturation with VTHR at 0.32 V; 6 um2 for sigma(dVth) 2.3 mV and about 11 fF at IN} 60 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=TRIMP}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=M2 l=0.75u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {threshold side, matched to M1, separate instance} 420 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 -30 0 1 {name=l5 sig_type=std_logic lab=TRIMN}
C {lab_pin.sym} 340 0 0 0 {name=l6 sig_type=std_logic lab=VTHR}
C {lab_pin.sym} 380 30 0 1 {name=l7 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 380 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=M0 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {preamp tail 1 uA, the VBN reference unit; gm1 about 12 uS sets the trim step and the hysteresis together with their own VBN and VBD currents} 780 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 -30 0 1 {name=l9 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 700 0 0 0 {name=l10 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 740 30 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 0 0 0 {name=M3 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {diode load, about 0.45 uA at balance; 1.25 um2 for matching, its gate is most of the preamp output load} 1140 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 -30 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 0 0 0 {name=l14 sig_type=std_logic lab=TRIMP}
C {lab_pin.sym} 1100 30 0 1 {name=l15 sig_type=std_logic lab=TRIMP}
C {lab_pin.sym} 1100 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=M4 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {diode load, matched to M3} 1500 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 -30 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 0 0 0 {name=l18 sig_type=std_logic lab=TRIMN}
C {lab_pin.sym} 1460 30 0 1 {name=l19 sig_type=std_logic lab=TRIMN}
C {lab_pin.sym} 1460 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=M3X l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cross-coupled load at 0.2 of the diode: preamp gain about 2.5 at a low output time constant; a larger ratio raised the gain but lifted the off side to VDD and put a Miller peak of 60-80 fF at IN} 1860 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 -30 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 0 0 0 {name=l22 sig_type=std_logic lab=TRIMN}
C {lab_pin.sym} 1820 30 0 1 {name=l23 sig_type=std_logic lab=TRIMP}
C {lab_pin.sym} 1820 0 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 0 0 0 {name=M4X l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cross-coupled load, matched to M3X} 2220 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 2180 -30 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2140 0 0 0 {name=l26 sig_type=std_logic lab=TRIMP}
C {lab_pin.sym} 2180 30 0 1 {name=l27 sig_type=std_logic lab=TRIMN}
C {lab_pin.sym} 2180 0 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 0 0 0 {name=M5 l=0.8u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {second stage pair, 0.5 uA each; small, since its drain-gate overlap sees the whole OUT2 swing (Miller) and set most of the delay at 3u/1u} 2580 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 2540 -30 0 1 {name=l29 sig_type=std_logic lab=OUT2}
C {lab_pin.sym} 2500 0 0 0 {name=l30 sig_type=std_logic lab=TRIMP}
C {lab_pin.sym} 2540 30 0 1 {name=l31 sig_type=std_logic lab=T2}
C {lab_pin.sym} 2540 0 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M6 l=0.8u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {second stage pair, matched to M5} 60 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 230 0 1 {name=l33 sig_type=std_logic lab=NP}
C {lab_pin.sym} -20 260 0 0 {name=l34 sig_type=std_logic lab=TRIMN}
C {lab_pin.sym} 20 290 0 1 {name=l35 sig_type=std_logic lab=T2}
C {lab_pin.sym} 20 260 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 260 0 0 {name=M9 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {second stage tail 1 uA from VBN, sets the OUT2 slew} 420 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 230 0 1 {name=l37 sig_type=std_logic lab=T2}
C {lab_pin.sym} 340 260 0 0 {name=l38 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 380 290 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 260 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 260 0 0 {name=M7 l=0.6u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror diode, small for the OUT2 load} 780 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 230 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 260 0 0 {name=l42 sig_type=std_logic lab=NP}
C {lab_pin.sym} 740 290 0 1 {name=l43 sig_type=std_logic lab=NP}
C {lab_pin.sym} 740 260 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 260 0 0 {name=M8 l=0.6u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror output} 1140 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 230 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 260 0 0 {name=l46 sig_type=std_logic lab=NP}
C {lab_pin.sym} 1100 290 0 1 {name=l47 sig_type=std_logic lab=OUT2}
C {lab_pin.sym} 1100 260 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 260 0 0 {name=M15 l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {level restorer, trips when OUT2 falls about 0.35 V (0.45 V at ss_cold) below VDD; small gate on OUT2} 1500 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 230 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 260 0 0 {name=l50 sig_type=std_logic lab=OUT2}
C {lab_pin.sym} 1460 290 0 1 {name=l51 sig_type=std_logic lab=Z}
C {lab_pin.sym} 1460 260 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 260 0 0 {name=M16 l=1.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {level restorer sink, 0.22 uA from VBN, flows only while HIT is high} 1860 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 230 0 1 {name=l53 sig_type=std_logic lab=Z}
C {lab_pin.sym} 1780 260 0 0 {name=l54 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1820 290 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 260 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 260 0 0 {name=M17 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {inverter} 2220 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 2180 230 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2140 260 0 0 {name=l58 sig_type=std_logic lab=Z}
C {lab_pin.sym} 2180 290 0 1 {name=l59 sig_type=std_logic lab=ZB}
C {lab_pin.sym} 2180 260 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 260 0 0 {name=M18 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inverter} 2580 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 2540 230 0 1 {name=l61 sig_type=std_logic lab=ZB}
C {lab_pin.sym} 2500 260 0 0 {name=l62 sig_type=std_logic lab=Z}
C {lab_pin.sym} 2540 290 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2540 260 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=M14 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {output inverter, full swing} 60 480 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 490 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 520 0 0 {name=l66 sig_type=std_logic lab=ZB}
C {lab_pin.sym} 20 550 0 1 {name=l67 sig_type=std_logic lab=HIT}
C {lab_pin.sym} 20 520 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 520 0 0 {name=M10 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {output inverter} 420 480 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 490 0 1 {name=l69 sig_type=std_logic lab=HIT}
C {lab_pin.sym} 340 520 0 0 {name=l70 sig_type=std_logic lab=ZB}
C {lab_pin.sym} 380 550 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 520 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 520 0 0 {name=M11 l=14u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {hysteresis current about 60 nA from VBN, 6 % of the tail: I_h/gm1 is 5.3-7.1 mV over corners and VTHR. One long device, since a series chain of VBN units left high-impedance nodes that stalled source stepping} 780 480 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 490 0 1 {name=l73 sig_type=std_logic lab=HX}
C {lab_pin.sym} 700 520 0 0 {name=l74 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 740 550 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 520 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 520 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {HIT high: hysteresis current taken from the VTHR side} 1140 480 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 490 0 1 {name=l77 sig_type=std_logic lab=TRIMN}
C {lab_pin.sym} 1060 520 0 0 {name=l78 sig_type=std_logic lab=HIT}
C {lab_pin.sym} 1100 550 0 1 {name=l79 sig_type=std_logic lab=HX}
C {lab_pin.sym} 1100 520 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 520 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {HIT low: hysteresis current taken from VDD} 1500 480 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 490 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 520 0 0 {name=l82 sig_type=std_logic lab=ZB}
C {lab_pin.sym} 1460 550 0 1 {name=l83 sig_type=std_logic lab=HX}
C {lab_pin.sym} 1460 520 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 980 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
T {wire estimate} 40 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 950 0 1 {name=l85 sig_type=std_logic lab=TRIMP}
C {lab_pin.sym} 0 1010 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 360 980 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
T {wire estimate} 400 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 360 950 0 1 {name=l87 sig_type=std_logic lab=TRIMN}
C {lab_pin.sym} 360 1010 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 720 980 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
T {wire estimate} 760 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 950 0 1 {name=l89 sig_type=std_logic lab=OUT2}
C {lab_pin.sym} 720 1010 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1080 980 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
T {wire estimate} 1120 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 1080 950 0 1 {name=l91 sig_type=std_logic lab=HIT}
C {lab_pin.sym} 1080 1010 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1440 980 0 0 {name=C5 model=cparasitic C=1f spiceprefix=X}
T {wire estimate} 1480 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 1440 950 0 1 {name=l93 sig_type=std_logic lab=Z}
C {lab_pin.sym} 1440 1010 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1800 980 0 0 {name=CBN model=cap_cmim w=18.26e-6 l=18.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 950 0 1 {name=l95 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1800 1010 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {0.5 pF on VBN: HIT edges kick the tail gates, and the kick would reach every block bias through the line} 1840 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1240 0 0 {name=CL1 model=cap_cmim w=1.826e-6 l=1.826e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1210 0 1 {name=l101 sig_type=std_logic lab=IN}
C {lab_pin.sym} 0 1270 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 360 1240 0 0 {name=CL2 model=cap_cmim w=1.826e-6 l=1.826e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 1210 0 1 {name=l103 sig_type=std_logic lab=IN}
C {lab_pin.sym} 360 1270 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 720 1240 0 0 {name=CL3 model=cap_cmim w=1.826e-6 l=1.826e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 1210 0 1 {name=l105 sig_type=std_logic lab=IN}
C {lab_pin.sym} 720 1270 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1080 1240 0 0 {name=CL4 model=cap_cmim w=1.826e-6 l=1.826e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1080 1210 0 1 {name=l107 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1080 1270 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {fixed load at IN, four 5 fF units as separate instances: the input pair alone gives 12 to 24 fF that follows IN - VTHR, and the shaper's peak follows its load, so the INL moved with VTHR (linearity bench at ff_hot with VTHR at the 30,000 e- level: 1.02 % without this load, 0.80 % with it)} 1440 1200 0 0 0.2 0.2 {}
