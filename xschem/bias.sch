v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=IREF}
C {opin.sym} -400 -340 0 0 {name=p4 lab=VBP}
C {opin.sym} -400 -320 0 0 {name=p5 lab=VCP}
C {opin.sym} -400 -300 0 0 {name=p6 lab=VBN}
C {opin.sym} -400 -280 0 0 {name=p7 lab=VCN}
C {opin.sym} -400 -260 0 0 {name=p8 lab=VBK}
C {opin.sym} -400 -240 0 0 {name=p9 lab=VBD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {series diode: keeps the bench pin off VBN and gives IREF a path while VDD ramps} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MN0 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 280 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {VBN reference: 1 uA at 1 uA/um, L=1u} 300 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MN3 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l9 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 540 30 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {0.5 uA into the VBP reference} 560 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=MP1 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 800 30 0 1 {name=l15 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 800 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {VBP reference: 0.5 uA at 1 uA per 4 um} 820 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MN5 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1020 0 0 0 {name=l18 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1060 30 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {0.5 uA for VCP} 1080 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MP4 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l21 sig_type=std_logic lab=NCP}
C {lab_pin.sym} 1280 0 0 0 {name=l22 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1320 30 0 1 {name=l23 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1320 0 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {cascode-density diode, VCP = VDD - 0.2 V - |VGS|} 1340 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 0 200 0 0 {name=RCP w=0.5e-6 l=110e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 230 0 1 {name=l26 sig_type=std_logic lab=NCP}
T {300 k: 0.2 V of |V_DS| for VBP sources} 40 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 200 0 0 {name=MP6 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 170 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 200 0 0 {name=l28 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 280 230 0 1 {name=l29 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 280 200 0 1 {name=l30 sig_type=std_logic lab=VDD}
T {0.5 uA for VCN} 300 240 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 520 200 0 0 {name=RCN w=0.5e-6 l=110e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 170 0 1 {name=l31 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 520 230 0 1 {name=l32 sig_type=std_logic lab=NCN}
T {300 k: 0.2 V of V_DS for VBN sources} 560 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 200 0 0 {name=MN7 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 170 0 1 {name=l33 sig_type=std_logic lab=NCN}
C {lab_pin.sym} 760 200 0 0 {name=l34 sig_type=std_logic lab=NCN}
C {lab_pin.sym} 800 230 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 200 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {cascode-density diode, VCN = VGS + 0.2 V} 820 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 200 0 0 {name=MNK1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l37 sig_type=std_logic lab=NK0}
C {lab_pin.sym} 1020 200 0 0 {name=l38 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1060 230 0 1 {name=l39 sig_type=std_logic lab=NK1}
C {lab_pin.sym} 1060 200 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {VBN units in series: 20 x (1u/1u) carries 44 nA (1 uA / 20 less the short-channel gain of the 1u reference)} 1080 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=MNK2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 1 {name=l41 sig_type=std_logic lab=NK1}
C {lab_pin.sym} 1280 200 0 0 {name=l42 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1320 230 0 1 {name=l43 sig_type=std_logic lab=NK2}
C {lab_pin.sym} 1320 200 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {series unit} 1340 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNK3 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l45 sig_type=std_logic lab=NK2}
C {lab_pin.sym} -20 400 0 0 {name=l46 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 430 0 1 {name=l47 sig_type=std_logic lab=NK3}
C {lab_pin.sym} 20 400 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {series unit} 40 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 400 0 0 {name=MNK4 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 370 0 1 {name=l49 sig_type=std_logic lab=NK3}
C {lab_pin.sym} 240 400 0 0 {name=l50 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 280 430 0 1 {name=l51 sig_type=std_logic lab=NK4}
C {lab_pin.sym} 280 400 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {series unit} 300 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 400 0 0 {name=MNK5 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 370 0 1 {name=l53 sig_type=std_logic lab=NK4}
C {lab_pin.sym} 500 400 0 0 {name=l54 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 540 430 0 1 {name=l55 sig_type=std_logic lab=NK5}
C {lab_pin.sym} 540 400 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {series unit} 560 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 400 0 0 {name=MNK6 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 370 0 1 {name=l57 sig_type=std_logic lab=NK5}
C {lab_pin.sym} 760 400 0 0 {name=l58 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 800 430 0 1 {name=l59 sig_type=std_logic lab=NK6}
C {lab_pin.sym} 800 400 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {series unit} 820 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 400 0 0 {name=MNK7 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 370 0 1 {name=l61 sig_type=std_logic lab=NK6}
C {lab_pin.sym} 1020 400 0 0 {name=l62 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1060 430 0 1 {name=l63 sig_type=std_logic lab=NK7}
C {lab_pin.sym} 1060 400 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {series unit} 1080 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 400 0 0 {name=MNK8 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 370 0 1 {name=l65 sig_type=std_logic lab=NK7}
C {lab_pin.sym} 1280 400 0 0 {name=l66 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1320 430 0 1 {name=l67 sig_type=std_logic lab=NK8}
C {lab_pin.sym} 1320 400 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {series unit} 1340 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNK9 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l69 sig_type=std_logic lab=NK8}
C {lab_pin.sym} -20 600 0 0 {name=l70 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 630 0 1 {name=l71 sig_type=std_logic lab=NK9}
C {lab_pin.sym} 20 600 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {series unit} 40 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 600 0 0 {name=MNK10 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 570 0 1 {name=l73 sig_type=std_logic lab=NK9}
C {lab_pin.sym} 240 600 0 0 {name=l74 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 280 630 0 1 {name=l75 sig_type=std_logic lab=NK10}
C {lab_pin.sym} 280 600 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {series unit} 300 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 600 0 0 {name=MNK11 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 570 0 1 {name=l77 sig_type=std_logic lab=NK10}
C {lab_pin.sym} 500 600 0 0 {name=l78 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 540 630 0 1 {name=l79 sig_type=std_logic lab=NK11}
C {lab_pin.sym} 540 600 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {series unit} 560 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 600 0 0 {name=MNK12 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 570 0 1 {name=l81 sig_type=std_logic lab=NK11}
C {lab_pin.sym} 760 600 0 0 {name=l82 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 800 630 0 1 {name=l83 sig_type=std_logic lab=NK12}
C {lab_pin.sym} 800 600 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {series unit} 820 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 600 0 0 {name=MNK13 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 570 0 1 {name=l85 sig_type=std_logic lab=NK12}
C {lab_pin.sym} 1020 600 0 0 {name=l86 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1060 630 0 1 {name=l87 sig_type=std_logic lab=NK13}
C {lab_pin.sym} 1060 600 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {series unit} 1080 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 600 0 0 {name=MNK14 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 570 0 1 {name=l89 sig_type=std_logic lab=NK13}
C {lab_pin.sym} 1280 600 0 0 {name=l90 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1320 630 0 1 {name=l91 sig_type=std_logic lab=NK14}
C {lab_pin.sym} 1320 600 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {series unit} 1340 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MNK15 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l93 sig_type=std_logic lab=NK14}
C {lab_pin.sym} -20 800 0 0 {name=l94 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 830 0 1 {name=l95 sig_type=std_logic lab=NK15}
C {lab_pin.sym} 20 800 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {series unit} 40 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 800 0 0 {name=MNK16 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 770 0 1 {name=l97 sig_type=std_logic lab=NK15}
C {lab_pin.sym} 240 800 0 0 {name=l98 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 280 830 0 1 {name=l99 sig_type=std_logic lab=NK16}
C {lab_pin.sym} 280 800 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {series unit} 300 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 800 0 0 {name=MNK17 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 770 0 1 {name=l101 sig_type=std_logic lab=NK16}
C {lab_pin.sym} 500 800 0 0 {name=l102 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 540 830 0 1 {name=l103 sig_type=std_logic lab=NK17}
C {lab_pin.sym} 540 800 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {series unit} 560 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 800 0 0 {name=MNK18 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 770 0 1 {name=l105 sig_type=std_logic lab=NK17}
C {lab_pin.sym} 760 800 0 0 {name=l106 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 800 830 0 1 {name=l107 sig_type=std_logic lab=NK18}
C {lab_pin.sym} 800 800 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {series unit} 820 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 800 0 0 {name=MNK19 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 770 0 1 {name=l109 sig_type=std_logic lab=NK18}
C {lab_pin.sym} 1020 800 0 0 {name=l110 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1060 830 0 1 {name=l111 sig_type=std_logic lab=NK19}
C {lab_pin.sym} 1060 800 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {series unit} 1080 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 800 0 0 {name=MNK20 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 770 0 1 {name=l113 sig_type=std_logic lab=NK19}
C {lab_pin.sym} 1280 800 0 0 {name=l114 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1320 830 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 800 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {series unit} 1340 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPK1 l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l117 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1000 0 0 {name=l118 sig_type=std_logic lab=NK0}
C {lab_pin.sym} 20 1030 0 1 {name=l119 sig_type=std_logic lab=NK0}
C {lab_pin.sym} 20 1000 0 1 {name=l120 sig_type=std_logic lab=VDD}
T {diode of the Ikrum chain} 40 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1000 0 0 {name=MPK2 l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 970 0 1 {name=l121 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 1000 0 0 {name=l122 sig_type=std_logic lab=NK0}
C {lab_pin.sym} 280 1030 0 1 {name=l123 sig_type=std_logic lab=VBK}
C {lab_pin.sym} 280 1000 0 1 {name=l124 sig_type=std_logic lab=VDD}
T {1:1 copy into the VBK reference} 300 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1000 0 0 {name=MN8 l=10u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 970 0 1 {name=l125 sig_type=std_logic lab=VBK}
C {lab_pin.sym} 500 1000 0 0 {name=l126 sig_type=std_logic lab=VBK}
C {lab_pin.sym} 540 1030 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 1000 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {VBK reference: 44 nA, W=1u copy gives Ikrum 11 nA} 560 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1000 0 0 {name=MP9 l=2.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 970 0 1 {name=l129 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 760 1000 0 0 {name=l130 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 800 1030 0 1 {name=l131 sig_type=std_logic lab=VBD}
C {lab_pin.sym} 800 1000 0 1 {name=l132 sig_type=std_logic lab=VDD}
T {100 nA for the trim DAC} 820 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1000 0 0 {name=MN9 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 970 0 1 {name=l133 sig_type=std_logic lab=VBD}
C {lab_pin.sym} 1020 1000 0 0 {name=l134 sig_type=std_logic lab=VBD}
C {lab_pin.sym} 1060 1030 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 1000 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {VBD reference: 100 nA} 1080 1040 0 0 0.15 0.15 {}
T {bias: cascode-bus references from IREF = 1 uA; about 2.6 uA in all} -400 -480 0 0 0.25 0.25 {}
