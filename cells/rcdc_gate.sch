v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MPDN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=pd_n}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pd}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=avss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=avss}
T {pd inverter, DVDD side of the shifter} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MPDP l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l5 lab=pd_n}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=pd}
C {lab_pin.sym} 420 -30 0 1 {name=l7 lab=dvdd}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=dvdd}
T {hv throughout, sleep leakage} 440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MS2N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=sel2_n}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=sel2}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=avss}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=avss}
T {DVDD-side complement} 840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MS2P l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l13 lab=sel2_n}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=sel2}
C {lab_pin.sym} 1220 -30 0 1 {name=l15 lab=dvdd}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=dvdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MS1N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=sel1_n}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=sel1}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=avss}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=MS1P l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 1 {name=l21 lab=sel1_n}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=sel1}
C {lab_pin.sym} 2020 -30 0 1 {name=l23 lab=dvdd}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=dvdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 0 0 0 {name=MS0N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l25 lab=sel0_n}
C {lab_pin.sym} 2380 0 0 0 {name=l26 lab=sel0}
C {lab_pin.sym} 2420 30 0 1 {name=l27 lab=avss}
C {lab_pin.sym} 2420 0 0 1 {name=l28 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 0 0 0 {name=MS0P l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 30 0 1 {name=l29 lab=sel0_n}
C {lab_pin.sym} 2780 0 0 0 {name=l30 lab=sel0}
C {lab_pin.sym} 2820 -30 0 1 {name=l31 lab=dvdd}
C {lab_pin.sym} 2820 0 0 1 {name=l32 lab=dvdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MPDLA l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l33 lab=pd_qn}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=pd}
C {lab_pin.sym} 20 230 0 1 {name=l35 lab=avss}
C {lab_pin.sym} 20 200 0 1 {name=l36 lab=avss}
T {pull-down wins over the pmos at ss, DVDD 1.08 V, AVDD 1.32 V} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=MPDLB l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l37 lab=pd_q}
C {lab_pin.sym} 380 200 0 0 {name=l38 lab=pd_n}
C {lab_pin.sym} 420 230 0 1 {name=l39 lab=avss}
C {lab_pin.sym} 420 200 0 1 {name=l40 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 200 0 0 {name=MPDLC l=0.9u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 230 0 1 {name=l41 lab=pd_q}
C {lab_pin.sym} 780 200 0 0 {name=l42 lab=pd_qn}
C {lab_pin.sym} 820 170 0 1 {name=l43 lab=avdd}
C {lab_pin.sym} 820 200 0 1 {name=l44 lab=avdd}
T {weak cross-coupled load, no static path} 840 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 200 0 0 {name=MPDLD l=0.9u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l45 lab=pd_qn}
C {lab_pin.sym} 1180 200 0 0 {name=l46 lab=pd_q}
C {lab_pin.sym} 1220 170 0 1 {name=l47 lab=avdd}
C {lab_pin.sym} 1220 200 0 1 {name=l48 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 200 0 0 {name=MS2LA l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l49 lab=s2_qn}
C {lab_pin.sym} 1580 200 0 0 {name=l50 lab=sel2}
C {lab_pin.sym} 1620 230 0 1 {name=l51 lab=avss}
C {lab_pin.sym} 1620 200 0 1 {name=l52 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 200 0 0 {name=MS2LB l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=l53 lab=s2_q}
C {lab_pin.sym} 1980 200 0 0 {name=l54 lab=sel2_n}
C {lab_pin.sym} 2020 230 0 1 {name=l55 lab=avss}
C {lab_pin.sym} 2020 200 0 1 {name=l56 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 200 0 0 {name=MS2LC l=0.9u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 230 0 1 {name=l57 lab=s2_q}
C {lab_pin.sym} 2380 200 0 0 {name=l58 lab=s2_qn}
C {lab_pin.sym} 2420 170 0 1 {name=l59 lab=avdd}
C {lab_pin.sym} 2420 200 0 1 {name=l60 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 200 0 0 {name=MS2LD l=0.9u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 230 0 1 {name=l61 lab=s2_qn}
C {lab_pin.sym} 2780 200 0 0 {name=l62 lab=s2_q}
C {lab_pin.sym} 2820 170 0 1 {name=l63 lab=avdd}
C {lab_pin.sym} 2820 200 0 1 {name=l64 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MS1LA l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l65 lab=s1_qn}
C {lab_pin.sym} -20 400 0 0 {name=l66 lab=sel1}
C {lab_pin.sym} 20 430 0 1 {name=l67 lab=avss}
C {lab_pin.sym} 20 400 0 1 {name=l68 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 400 0 0 {name=MS1LB l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l69 lab=s1_q}
C {lab_pin.sym} 380 400 0 0 {name=l70 lab=sel1_n}
C {lab_pin.sym} 420 430 0 1 {name=l71 lab=avss}
C {lab_pin.sym} 420 400 0 1 {name=l72 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 400 0 0 {name=MS1LC l=0.9u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 430 0 1 {name=l73 lab=s1_q}
C {lab_pin.sym} 780 400 0 0 {name=l74 lab=s1_qn}
C {lab_pin.sym} 820 370 0 1 {name=l75 lab=avdd}
C {lab_pin.sym} 820 400 0 1 {name=l76 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 400 0 0 {name=MS1LD l=0.9u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 430 0 1 {name=l77 lab=s1_qn}
C {lab_pin.sym} 1180 400 0 0 {name=l78 lab=s1_q}
C {lab_pin.sym} 1220 370 0 1 {name=l79 lab=avdd}
C {lab_pin.sym} 1220 400 0 1 {name=l80 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 400 0 0 {name=MS0LA l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=l81 lab=s0_qn}
C {lab_pin.sym} 1580 400 0 0 {name=l82 lab=sel0}
C {lab_pin.sym} 1620 430 0 1 {name=l83 lab=avss}
C {lab_pin.sym} 1620 400 0 1 {name=l84 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 400 0 0 {name=MS0LB l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 1 {name=l85 lab=s0_q}
C {lab_pin.sym} 1980 400 0 0 {name=l86 lab=sel0_n}
C {lab_pin.sym} 2020 430 0 1 {name=l87 lab=avss}
C {lab_pin.sym} 2020 400 0 1 {name=l88 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 400 0 0 {name=MS0LC l=0.9u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 430 0 1 {name=l89 lab=s0_q}
C {lab_pin.sym} 2380 400 0 0 {name=l90 lab=s0_qn}
C {lab_pin.sym} 2420 370 0 1 {name=l91 lab=avdd}
C {lab_pin.sym} 2420 400 0 1 {name=l92 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 400 0 0 {name=MS0LD l=0.9u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 430 0 1 {name=l93 lab=s0_qn}
C {lab_pin.sym} 2780 400 0 0 {name=l94 lab=s0_q}
C {lab_pin.sym} 2820 370 0 1 {name=l95 lab=avdd}
C {lab_pin.sym} 2820 400 0 1 {name=l96 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MPDBN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l97 lab=pd_a}
C {lab_pin.sym} -20 600 0 0 {name=l98 lab=pd_qn}
C {lab_pin.sym} 20 630 0 1 {name=l99 lab=avss}
C {lab_pin.sym} 20 600 0 1 {name=l100 lab=avss}
T {pd into six NOR inputs} 40 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 600 0 0 {name=MPDBP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 630 0 1 {name=l101 lab=pd_a}
C {lab_pin.sym} 380 600 0 0 {name=l102 lab=pd_qn}
C {lab_pin.sym} 420 570 0 1 {name=l103 lab=avdd}
C {lab_pin.sym} 420 600 0 1 {name=l104 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 600 0 0 {name=MB2TN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l105 lab=s2}
C {lab_pin.sym} 780 600 0 0 {name=l106 lab=s2_qn}
C {lab_pin.sym} 820 630 0 1 {name=l107 lab=avss}
C {lab_pin.sym} 820 600 0 1 {name=l108 lab=avss}
T {literal into up to four NAND inputs} 840 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 600 0 0 {name=MB2TP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 1 {name=l109 lab=s2}
C {lab_pin.sym} 1180 600 0 0 {name=l110 lab=s2_qn}
C {lab_pin.sym} 1220 570 0 1 {name=l111 lab=avdd}
C {lab_pin.sym} 1220 600 0 1 {name=l112 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 600 0 0 {name=MB2CN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l113 lab=s2_n}
C {lab_pin.sym} 1580 600 0 0 {name=l114 lab=s2_q}
C {lab_pin.sym} 1620 630 0 1 {name=l115 lab=avss}
C {lab_pin.sym} 1620 600 0 1 {name=l116 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 600 0 0 {name=MB2CP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 630 0 1 {name=l117 lab=s2_n}
C {lab_pin.sym} 1980 600 0 0 {name=l118 lab=s2_q}
C {lab_pin.sym} 2020 570 0 1 {name=l119 lab=avdd}
C {lab_pin.sym} 2020 600 0 1 {name=l120 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 600 0 0 {name=MB1TN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 570 0 1 {name=l121 lab=s1}
C {lab_pin.sym} 2380 600 0 0 {name=l122 lab=s1_qn}
C {lab_pin.sym} 2420 630 0 1 {name=l123 lab=avss}
C {lab_pin.sym} 2420 600 0 1 {name=l124 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 600 0 0 {name=MB1TP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 630 0 1 {name=l125 lab=s1}
C {lab_pin.sym} 2780 600 0 0 {name=l126 lab=s1_qn}
C {lab_pin.sym} 2820 570 0 1 {name=l127 lab=avdd}
C {lab_pin.sym} 2820 600 0 1 {name=l128 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MB1CN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l129 lab=s1_n}
C {lab_pin.sym} -20 800 0 0 {name=l130 lab=s1_q}
C {lab_pin.sym} 20 830 0 1 {name=l131 lab=avss}
C {lab_pin.sym} 20 800 0 1 {name=l132 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 800 0 0 {name=MB1CP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 830 0 1 {name=l133 lab=s1_n}
C {lab_pin.sym} 380 800 0 0 {name=l134 lab=s1_q}
C {lab_pin.sym} 420 770 0 1 {name=l135 lab=avdd}
C {lab_pin.sym} 420 800 0 1 {name=l136 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 800 0 0 {name=MB0TN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=l137 lab=s0}
C {lab_pin.sym} 780 800 0 0 {name=l138 lab=s0_qn}
C {lab_pin.sym} 820 830 0 1 {name=l139 lab=avss}
C {lab_pin.sym} 820 800 0 1 {name=l140 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 800 0 0 {name=MB0TP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 830 0 1 {name=l141 lab=s0}
C {lab_pin.sym} 1180 800 0 0 {name=l142 lab=s0_qn}
C {lab_pin.sym} 1220 770 0 1 {name=l143 lab=avdd}
C {lab_pin.sym} 1220 800 0 1 {name=l144 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 800 0 0 {name=MB0CN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 770 0 1 {name=l145 lab=s0_n}
C {lab_pin.sym} 1580 800 0 0 {name=l146 lab=s0_q}
C {lab_pin.sym} 1620 830 0 1 {name=l147 lab=avss}
C {lab_pin.sym} 1620 800 0 1 {name=l148 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 800 0 0 {name=MB0CP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 830 0 1 {name=l149 lab=s0_n}
C {lab_pin.sym} 1980 800 0 0 {name=l150 lab=s0_q}
C {lab_pin.sym} 2020 770 0 1 {name=l151 lab=avdd}
C {lab_pin.sym} 2020 800 0 1 {name=l152 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 800 0 0 {name=MD0NA l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 770 0 1 {name=l153 lab=nand0}
C {lab_pin.sym} 2380 800 0 0 {name=l154 lab=s2_n}
C {lab_pin.sym} 2420 830 0 1 {name=l155 lab=nand0_a}
C {lab_pin.sym} 2420 800 0 1 {name=l156 lab=avss}
T {series stack of three} 2440 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 800 0 0 {name=MD0NB l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 770 0 1 {name=l157 lab=nand0_a}
C {lab_pin.sym} 2780 800 0 0 {name=l158 lab=s1_n}
C {lab_pin.sym} 2820 830 0 1 {name=l159 lab=nand0_b}
C {lab_pin.sym} 2820 800 0 1 {name=l160 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=MD0NC l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l161 lab=nand0_b}
C {lab_pin.sym} -20 1000 0 0 {name=l162 lab=s0_n}
C {lab_pin.sym} 20 1030 0 1 {name=l163 lab=avss}
C {lab_pin.sym} 20 1000 0 1 {name=l164 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1000 0 0 {name=MD0PD l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1030 0 1 {name=l165 lab=nand0}
C {lab_pin.sym} 380 1000 0 0 {name=l166 lab=s2_n}
C {lab_pin.sym} 420 970 0 1 {name=l167 lab=avdd}
C {lab_pin.sym} 420 1000 0 1 {name=l168 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1000 0 0 {name=MD0PE l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1030 0 1 {name=l169 lab=nand0}
C {lab_pin.sym} 780 1000 0 0 {name=l170 lab=s1_n}
C {lab_pin.sym} 820 970 0 1 {name=l171 lab=avdd}
C {lab_pin.sym} 820 1000 0 1 {name=l172 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1000 0 0 {name=MD0PF l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1030 0 1 {name=l173 lab=nand0}
C {lab_pin.sym} 1180 1000 0 0 {name=l174 lab=s0_n}
C {lab_pin.sym} 1220 970 0 1 {name=l175 lab=avdd}
C {lab_pin.sym} 1220 1000 0 1 {name=l176 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1000 0 0 {name=MK0N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 970 0 1 {name=l177 lab=pick0}
C {lab_pin.sym} 1580 1000 0 0 {name=l178 lab=nand0}
C {lab_pin.sym} 1620 1030 0 1 {name=l179 lab=avss}
C {lab_pin.sym} 1620 1000 0 1 {name=l180 lab=avss}
T {pick into 30 fF and a mux input} 1640 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1000 0 0 {name=MK0P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1030 0 1 {name=l181 lab=pick0}
C {lab_pin.sym} 1980 1000 0 0 {name=l182 lab=nand0}
C {lab_pin.sym} 2020 970 0 1 {name=l183 lab=avdd}
C {lab_pin.sym} 2020 1000 0 1 {name=l184 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1000 0 0 {name=ME0NA l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 970 0 1 {name=l185 lab=en0}
C {lab_pin.sym} 2380 1000 0 0 {name=l186 lab=pd_a}
C {lab_pin.sym} 2420 1030 0 1 {name=l187 lab=avss}
C {lab_pin.sym} 2420 1000 0 1 {name=l188 lab=avss}
T {en into 30 fF and a drive pair} 2440 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 1000 0 0 {name=ME0NB l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 970 0 1 {name=l189 lab=en0}
C {lab_pin.sym} 2780 1000 0 0 {name=l190 lab=nand0}
C {lab_pin.sym} 2820 1030 0 1 {name=l191 lab=avss}
C {lab_pin.sym} 2820 1000 0 1 {name=l192 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=ME0PA l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l193 lab=en0_m}
C {lab_pin.sym} -20 1200 0 0 {name=l194 lab=pd_a}
C {lab_pin.sym} 20 1170 0 1 {name=l195 lab=avdd}
C {lab_pin.sym} 20 1200 0 1 {name=l196 lab=avdd}
T {series pair, twice the inverter width} 40 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1200 0 0 {name=ME0PB l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1230 0 1 {name=l197 lab=en0}
C {lab_pin.sym} 380 1200 0 0 {name=l198 lab=nand0}
C {lab_pin.sym} 420 1170 0 1 {name=l199 lab=en0_m}
C {lab_pin.sym} 420 1200 0 1 {name=l200 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1200 0 0 {name=MD1NA l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l201 lab=nand1}
C {lab_pin.sym} 780 1200 0 0 {name=l202 lab=s2_n}
C {lab_pin.sym} 820 1230 0 1 {name=l203 lab=nand1_a}
C {lab_pin.sym} 820 1200 0 1 {name=l204 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1200 0 0 {name=MD1NB l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l205 lab=nand1_a}
C {lab_pin.sym} 1180 1200 0 0 {name=l206 lab=s1_n}
C {lab_pin.sym} 1220 1230 0 1 {name=l207 lab=nand1_b}
C {lab_pin.sym} 1220 1200 0 1 {name=l208 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1200 0 0 {name=MD1NC l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=l209 lab=nand1_b}
C {lab_pin.sym} 1580 1200 0 0 {name=l210 lab=s0}
C {lab_pin.sym} 1620 1230 0 1 {name=l211 lab=avss}
C {lab_pin.sym} 1620 1200 0 1 {name=l212 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1200 0 0 {name=MD1PD l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1230 0 1 {name=l213 lab=nand1}
C {lab_pin.sym} 1980 1200 0 0 {name=l214 lab=s2_n}
C {lab_pin.sym} 2020 1170 0 1 {name=l215 lab=avdd}
C {lab_pin.sym} 2020 1200 0 1 {name=l216 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 1200 0 0 {name=MD1PE l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1230 0 1 {name=l217 lab=nand1}
C {lab_pin.sym} 2380 1200 0 0 {name=l218 lab=s1_n}
C {lab_pin.sym} 2420 1170 0 1 {name=l219 lab=avdd}
C {lab_pin.sym} 2420 1200 0 1 {name=l220 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 1200 0 0 {name=MD1PF l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1230 0 1 {name=l221 lab=nand1}
C {lab_pin.sym} 2780 1200 0 0 {name=l222 lab=s0}
C {lab_pin.sym} 2820 1170 0 1 {name=l223 lab=avdd}
C {lab_pin.sym} 2820 1200 0 1 {name=l224 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1400 0 0 {name=MK1N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l225 lab=pick1}
C {lab_pin.sym} -20 1400 0 0 {name=l226 lab=nand1}
C {lab_pin.sym} 20 1430 0 1 {name=l227 lab=avss}
C {lab_pin.sym} 20 1400 0 1 {name=l228 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1400 0 0 {name=MK1P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1430 0 1 {name=l229 lab=pick1}
C {lab_pin.sym} 380 1400 0 0 {name=l230 lab=nand1}
C {lab_pin.sym} 420 1370 0 1 {name=l231 lab=avdd}
C {lab_pin.sym} 420 1400 0 1 {name=l232 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1400 0 0 {name=ME1NA l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1370 0 1 {name=l233 lab=en1}
C {lab_pin.sym} 780 1400 0 0 {name=l234 lab=pd_a}
C {lab_pin.sym} 820 1430 0 1 {name=l235 lab=avss}
C {lab_pin.sym} 820 1400 0 1 {name=l236 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1400 0 0 {name=ME1NB l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 1 {name=l237 lab=en1}
C {lab_pin.sym} 1180 1400 0 0 {name=l238 lab=nand1}
C {lab_pin.sym} 1220 1430 0 1 {name=l239 lab=avss}
C {lab_pin.sym} 1220 1400 0 1 {name=l240 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1400 0 0 {name=ME1PA l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1430 0 1 {name=l241 lab=en1_m}
C {lab_pin.sym} 1580 1400 0 0 {name=l242 lab=pd_a}
C {lab_pin.sym} 1620 1370 0 1 {name=l243 lab=avdd}
C {lab_pin.sym} 1620 1400 0 1 {name=l244 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1400 0 0 {name=ME1PB l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1430 0 1 {name=l245 lab=en1}
C {lab_pin.sym} 1980 1400 0 0 {name=l246 lab=nand1}
C {lab_pin.sym} 2020 1370 0 1 {name=l247 lab=en1_m}
C {lab_pin.sym} 2020 1400 0 1 {name=l248 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1400 0 0 {name=MD2NA l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1370 0 1 {name=l249 lab=nand2}
C {lab_pin.sym} 2380 1400 0 0 {name=l250 lab=s2_n}
C {lab_pin.sym} 2420 1430 0 1 {name=l251 lab=nand2_a}
C {lab_pin.sym} 2420 1400 0 1 {name=l252 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 1400 0 0 {name=MD2NB l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1370 0 1 {name=l253 lab=nand2_a}
C {lab_pin.sym} 2780 1400 0 0 {name=l254 lab=s1}
C {lab_pin.sym} 2820 1430 0 1 {name=l255 lab=nand2_b}
C {lab_pin.sym} 2820 1400 0 1 {name=l256 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1600 0 0 {name=MD2NC l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l257 lab=nand2_b}
C {lab_pin.sym} -20 1600 0 0 {name=l258 lab=s0_n}
C {lab_pin.sym} 20 1630 0 1 {name=l259 lab=avss}
C {lab_pin.sym} 20 1600 0 1 {name=l260 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1600 0 0 {name=MD2PD l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1630 0 1 {name=l261 lab=nand2}
C {lab_pin.sym} 380 1600 0 0 {name=l262 lab=s2_n}
C {lab_pin.sym} 420 1570 0 1 {name=l263 lab=avdd}
C {lab_pin.sym} 420 1600 0 1 {name=l264 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1600 0 0 {name=MD2PE l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1630 0 1 {name=l265 lab=nand2}
C {lab_pin.sym} 780 1600 0 0 {name=l266 lab=s1}
C {lab_pin.sym} 820 1570 0 1 {name=l267 lab=avdd}
C {lab_pin.sym} 820 1600 0 1 {name=l268 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1600 0 0 {name=MD2PF l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1630 0 1 {name=l269 lab=nand2}
C {lab_pin.sym} 1180 1600 0 0 {name=l270 lab=s0_n}
C {lab_pin.sym} 1220 1570 0 1 {name=l271 lab=avdd}
C {lab_pin.sym} 1220 1600 0 1 {name=l272 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1600 0 0 {name=MK2N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1570 0 1 {name=l273 lab=pick2}
C {lab_pin.sym} 1580 1600 0 0 {name=l274 lab=nand2}
C {lab_pin.sym} 1620 1630 0 1 {name=l275 lab=avss}
C {lab_pin.sym} 1620 1600 0 1 {name=l276 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1600 0 0 {name=MK2P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1630 0 1 {name=l277 lab=pick2}
C {lab_pin.sym} 1980 1600 0 0 {name=l278 lab=nand2}
C {lab_pin.sym} 2020 1570 0 1 {name=l279 lab=avdd}
C {lab_pin.sym} 2020 1600 0 1 {name=l280 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1600 0 0 {name=ME2NA l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1570 0 1 {name=l281 lab=en2}
C {lab_pin.sym} 2380 1600 0 0 {name=l282 lab=pd_a}
C {lab_pin.sym} 2420 1630 0 1 {name=l283 lab=avss}
C {lab_pin.sym} 2420 1600 0 1 {name=l284 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 1600 0 0 {name=ME2NB l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1570 0 1 {name=l285 lab=en2}
C {lab_pin.sym} 2780 1600 0 0 {name=l286 lab=nand2}
C {lab_pin.sym} 2820 1630 0 1 {name=l287 lab=avss}
C {lab_pin.sym} 2820 1600 0 1 {name=l288 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1800 0 0 {name=ME2PA l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1830 0 1 {name=l289 lab=en2_m}
C {lab_pin.sym} -20 1800 0 0 {name=l290 lab=pd_a}
C {lab_pin.sym} 20 1770 0 1 {name=l291 lab=avdd}
C {lab_pin.sym} 20 1800 0 1 {name=l292 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1800 0 0 {name=ME2PB l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1830 0 1 {name=l293 lab=en2}
C {lab_pin.sym} 380 1800 0 0 {name=l294 lab=nand2}
C {lab_pin.sym} 420 1770 0 1 {name=l295 lab=en2_m}
C {lab_pin.sym} 420 1800 0 1 {name=l296 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1800 0 0 {name=MD3NA l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1770 0 1 {name=l297 lab=nand3}
C {lab_pin.sym} 780 1800 0 0 {name=l298 lab=s2_n}
C {lab_pin.sym} 820 1830 0 1 {name=l299 lab=nand3_a}
C {lab_pin.sym} 820 1800 0 1 {name=l300 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1800 0 0 {name=MD3NB l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 1 {name=l301 lab=nand3_a}
C {lab_pin.sym} 1180 1800 0 0 {name=l302 lab=s1}
C {lab_pin.sym} 1220 1830 0 1 {name=l303 lab=nand3_b}
C {lab_pin.sym} 1220 1800 0 1 {name=l304 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1800 0 0 {name=MD3NC l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1770 0 1 {name=l305 lab=nand3_b}
C {lab_pin.sym} 1580 1800 0 0 {name=l306 lab=s0}
C {lab_pin.sym} 1620 1830 0 1 {name=l307 lab=avss}
C {lab_pin.sym} 1620 1800 0 1 {name=l308 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1800 0 0 {name=MD3PD l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1830 0 1 {name=l309 lab=nand3}
C {lab_pin.sym} 1980 1800 0 0 {name=l310 lab=s2_n}
C {lab_pin.sym} 2020 1770 0 1 {name=l311 lab=avdd}
C {lab_pin.sym} 2020 1800 0 1 {name=l312 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 1800 0 0 {name=MD3PE l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1830 0 1 {name=l313 lab=nand3}
C {lab_pin.sym} 2380 1800 0 0 {name=l314 lab=s1}
C {lab_pin.sym} 2420 1770 0 1 {name=l315 lab=avdd}
C {lab_pin.sym} 2420 1800 0 1 {name=l316 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 1800 0 0 {name=MD3PF l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1830 0 1 {name=l317 lab=nand3}
C {lab_pin.sym} 2780 1800 0 0 {name=l318 lab=s0}
C {lab_pin.sym} 2820 1770 0 1 {name=l319 lab=avdd}
C {lab_pin.sym} 2820 1800 0 1 {name=l320 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2000 0 0 {name=MK3N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l321 lab=pick3}
C {lab_pin.sym} -20 2000 0 0 {name=l322 lab=nand3}
C {lab_pin.sym} 20 2030 0 1 {name=l323 lab=avss}
C {lab_pin.sym} 20 2000 0 1 {name=l324 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2000 0 0 {name=MK3P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2030 0 1 {name=l325 lab=pick3}
C {lab_pin.sym} 380 2000 0 0 {name=l326 lab=nand3}
C {lab_pin.sym} 420 1970 0 1 {name=l327 lab=avdd}
C {lab_pin.sym} 420 2000 0 1 {name=l328 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2000 0 0 {name=ME3NA l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1970 0 1 {name=l329 lab=en3}
C {lab_pin.sym} 780 2000 0 0 {name=l330 lab=pd_a}
C {lab_pin.sym} 820 2030 0 1 {name=l331 lab=avss}
C {lab_pin.sym} 820 2000 0 1 {name=l332 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2000 0 0 {name=ME3NB l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1970 0 1 {name=l333 lab=en3}
C {lab_pin.sym} 1180 2000 0 0 {name=l334 lab=nand3}
C {lab_pin.sym} 1220 2030 0 1 {name=l335 lab=avss}
C {lab_pin.sym} 1220 2000 0 1 {name=l336 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 2000 0 0 {name=ME3PA l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2030 0 1 {name=l337 lab=en3_m}
C {lab_pin.sym} 1580 2000 0 0 {name=l338 lab=pd_a}
C {lab_pin.sym} 1620 1970 0 1 {name=l339 lab=avdd}
C {lab_pin.sym} 1620 2000 0 1 {name=l340 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 2000 0 0 {name=ME3PB l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2030 0 1 {name=l341 lab=en3}
C {lab_pin.sym} 1980 2000 0 0 {name=l342 lab=nand3}
C {lab_pin.sym} 2020 1970 0 1 {name=l343 lab=en3_m}
C {lab_pin.sym} 2020 2000 0 1 {name=l344 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 2000 0 0 {name=MD4NA l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1970 0 1 {name=l345 lab=nand4}
C {lab_pin.sym} 2380 2000 0 0 {name=l346 lab=s2}
C {lab_pin.sym} 2420 2030 0 1 {name=l347 lab=nand4_a}
C {lab_pin.sym} 2420 2000 0 1 {name=l348 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 2000 0 0 {name=MD4NB l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1970 0 1 {name=l349 lab=nand4_a}
C {lab_pin.sym} 2780 2000 0 0 {name=l350 lab=s1_n}
C {lab_pin.sym} 2820 2030 0 1 {name=l351 lab=nand4_b}
C {lab_pin.sym} 2820 2000 0 1 {name=l352 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2200 0 0 {name=MD4NC l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l353 lab=nand4_b}
C {lab_pin.sym} -20 2200 0 0 {name=l354 lab=s0_n}
C {lab_pin.sym} 20 2230 0 1 {name=l355 lab=avss}
C {lab_pin.sym} 20 2200 0 1 {name=l356 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2200 0 0 {name=MD4PD l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2230 0 1 {name=l357 lab=nand4}
C {lab_pin.sym} 380 2200 0 0 {name=l358 lab=s2}
C {lab_pin.sym} 420 2170 0 1 {name=l359 lab=avdd}
C {lab_pin.sym} 420 2200 0 1 {name=l360 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 2200 0 0 {name=MD4PE l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2230 0 1 {name=l361 lab=nand4}
C {lab_pin.sym} 780 2200 0 0 {name=l362 lab=s1_n}
C {lab_pin.sym} 820 2170 0 1 {name=l363 lab=avdd}
C {lab_pin.sym} 820 2200 0 1 {name=l364 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2200 0 0 {name=MD4PF l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2230 0 1 {name=l365 lab=nand4}
C {lab_pin.sym} 1180 2200 0 0 {name=l366 lab=s0_n}
C {lab_pin.sym} 1220 2170 0 1 {name=l367 lab=avdd}
C {lab_pin.sym} 1220 2200 0 1 {name=l368 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 2200 0 0 {name=MK4N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2170 0 1 {name=l369 lab=pick4}
C {lab_pin.sym} 1580 2200 0 0 {name=l370 lab=nand4}
C {lab_pin.sym} 1620 2230 0 1 {name=l371 lab=avss}
C {lab_pin.sym} 1620 2200 0 1 {name=l372 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 2200 0 0 {name=MK4P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2230 0 1 {name=l373 lab=pick4}
C {lab_pin.sym} 1980 2200 0 0 {name=l374 lab=nand4}
C {lab_pin.sym} 2020 2170 0 1 {name=l375 lab=avdd}
C {lab_pin.sym} 2020 2200 0 1 {name=l376 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 2200 0 0 {name=ME4NA l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 2170 0 1 {name=l377 lab=en4}
C {lab_pin.sym} 2380 2200 0 0 {name=l378 lab=pd_a}
C {lab_pin.sym} 2420 2230 0 1 {name=l379 lab=avss}
C {lab_pin.sym} 2420 2200 0 1 {name=l380 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 2200 0 0 {name=ME4NB l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 2170 0 1 {name=l381 lab=en4}
C {lab_pin.sym} 2780 2200 0 0 {name=l382 lab=nand4}
C {lab_pin.sym} 2820 2230 0 1 {name=l383 lab=avss}
C {lab_pin.sym} 2820 2200 0 1 {name=l384 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2400 0 0 {name=ME4PA l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2430 0 1 {name=l385 lab=en4_m}
C {lab_pin.sym} -20 2400 0 0 {name=l386 lab=pd_a}
C {lab_pin.sym} 20 2370 0 1 {name=l387 lab=avdd}
C {lab_pin.sym} 20 2400 0 1 {name=l388 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2400 0 0 {name=ME4PB l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2430 0 1 {name=l389 lab=en4}
C {lab_pin.sym} 380 2400 0 0 {name=l390 lab=nand4}
C {lab_pin.sym} 420 2370 0 1 {name=l391 lab=en4_m}
C {lab_pin.sym} 420 2400 0 1 {name=l392 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2400 0 0 {name=MD5NA l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2370 0 1 {name=l393 lab=nand5}
C {lab_pin.sym} 780 2400 0 0 {name=l394 lab=s2}
C {lab_pin.sym} 820 2430 0 1 {name=l395 lab=nand5_a}
C {lab_pin.sym} 820 2400 0 1 {name=l396 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2400 0 0 {name=MD5NB l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 1 {name=l397 lab=nand5_a}
C {lab_pin.sym} 1180 2400 0 0 {name=l398 lab=s1_n}
C {lab_pin.sym} 1220 2430 0 1 {name=l399 lab=nand5_b}
C {lab_pin.sym} 1220 2400 0 1 {name=l400 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 2400 0 0 {name=MD5NC l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2370 0 1 {name=l401 lab=nand5_b}
C {lab_pin.sym} 1580 2400 0 0 {name=l402 lab=s0}
C {lab_pin.sym} 1620 2430 0 1 {name=l403 lab=avss}
C {lab_pin.sym} 1620 2400 0 1 {name=l404 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 2400 0 0 {name=MD5PD l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2430 0 1 {name=l405 lab=nand5}
C {lab_pin.sym} 1980 2400 0 0 {name=l406 lab=s2}
C {lab_pin.sym} 2020 2370 0 1 {name=l407 lab=avdd}
C {lab_pin.sym} 2020 2400 0 1 {name=l408 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 2400 0 0 {name=MD5PE l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 2430 0 1 {name=l409 lab=nand5}
C {lab_pin.sym} 2380 2400 0 0 {name=l410 lab=s1_n}
C {lab_pin.sym} 2420 2370 0 1 {name=l411 lab=avdd}
C {lab_pin.sym} 2420 2400 0 1 {name=l412 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 2400 0 0 {name=MD5PF l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 2430 0 1 {name=l413 lab=nand5}
C {lab_pin.sym} 2780 2400 0 0 {name=l414 lab=s0}
C {lab_pin.sym} 2820 2370 0 1 {name=l415 lab=avdd}
C {lab_pin.sym} 2820 2400 0 1 {name=l416 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2600 0 0 {name=MK5N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 1 {name=l417 lab=pick5}
C {lab_pin.sym} -20 2600 0 0 {name=l418 lab=nand5}
C {lab_pin.sym} 20 2630 0 1 {name=l419 lab=avss}
C {lab_pin.sym} 20 2600 0 1 {name=l420 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2600 0 0 {name=MK5P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2630 0 1 {name=l421 lab=pick5}
C {lab_pin.sym} 380 2600 0 0 {name=l422 lab=nand5}
C {lab_pin.sym} 420 2570 0 1 {name=l423 lab=avdd}
C {lab_pin.sym} 420 2600 0 1 {name=l424 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2600 0 0 {name=ME5NA l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2570 0 1 {name=l425 lab=en5}
C {lab_pin.sym} 780 2600 0 0 {name=l426 lab=pd_a}
C {lab_pin.sym} 820 2630 0 1 {name=l427 lab=avss}
C {lab_pin.sym} 820 2600 0 1 {name=l428 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2600 0 0 {name=ME5NB l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2570 0 1 {name=l429 lab=en5}
C {lab_pin.sym} 1180 2600 0 0 {name=l430 lab=nand5}
C {lab_pin.sym} 1220 2630 0 1 {name=l431 lab=avss}
C {lab_pin.sym} 1220 2600 0 1 {name=l432 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 2600 0 0 {name=ME5PA l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2630 0 1 {name=l433 lab=en5_m}
C {lab_pin.sym} 1580 2600 0 0 {name=l434 lab=pd_a}
C {lab_pin.sym} 1620 2570 0 1 {name=l435 lab=avdd}
C {lab_pin.sym} 1620 2600 0 1 {name=l436 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 2600 0 0 {name=ME5PB l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2630 0 1 {name=l437 lab=en5}
C {lab_pin.sym} 1980 2600 0 0 {name=l438 lab=nand5}
C {lab_pin.sym} 2020 2570 0 1 {name=l439 lab=en5_m}
C {lab_pin.sym} 2020 2600 0 1 {name=l440 lab=avdd}
C {sg13g2_pr/rppd.sym} 2400 2600 0 0 {name=RV1 w=0.5e-6 l=34e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 2570 0 1 {name=l441 lab=avdd}
C {lab_pin.sym} 2400 2630 0 1 {name=l442 lab=vref}
T {unit of 17.5k, rppd for a flat current over temperature} 2440 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 2600 0 0 {name=RV2 w=0.5e-6 l=34e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 2570 0 1 {name=l443 lab=vref}
C {lab_pin.sym} 2800 2630 0 1 {name=l444 lab=vref_a}
T {same unit, so the ratio is 4/5} 2840 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2800 0 0 {name=RV3 w=0.5e-6 l=34e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2770 0 1 {name=l445 lab=vref_a}
C {lab_pin.sym} 0 2830 0 1 {name=l446 lab=vref_b}
C {sg13g2_pr/rppd.sym} 400 2800 0 0 {name=RV4 w=0.5e-6 l=34e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 2770 0 1 {name=l447 lab=vref_b}
C {lab_pin.sym} 400 2830 0 1 {name=l448 lab=vref_c}
C {sg13g2_pr/rppd.sym} 800 2800 0 0 {name=RV5 w=0.5e-6 l=34e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 2770 0 1 {name=l449 lab=vref_c}
C {lab_pin.sym} 800 2830 0 1 {name=l450 lab=vref_bottom}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2800 0 0 {name=MVSW l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2770 0 1 {name=l451 lab=vref_bottom}
C {lab_pin.sym} 1180 2800 0 0 {name=l452 lab=vref_on}
C {lab_pin.sym} 1220 2830 0 1 {name=l453 lab=avss}
C {lab_pin.sym} 1220 2800 0 1 {name=l454 lab=avss}
T {divider switch at the bottom} 1240 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 3000 0 0 {name=MVONN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2970 0 1 {name=l455 lab=vref_on}
C {lab_pin.sym} 380 3000 0 0 {name=l456 lab=pd_a}
C {lab_pin.sym} 420 3030 0 1 {name=l457 lab=avss}
C {lab_pin.sym} 420 3000 0 1 {name=l458 lab=avss}
T {The switch's on-resistance is part of the ratio, so its gate swings to AVDD, not DVDD.} 440 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 3000 0 0 {name=MVONP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 3030 0 1 {name=l459 lab=vref_on}
C {lab_pin.sym} 780 3000 0 0 {name=l460 lab=pd_a}
C {lab_pin.sym} 820 2970 0 1 {name=l461 lab=avdd}
C {lab_pin.sym} 820 3000 0 1 {name=l462 lab=avdd}
T {into the 10u switch gate} 840 3040 0 0 0.2 0.2 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=pd}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=sel2}
C {iopin.sym} -400 -560 0 0 {name=p3 lab=sel1}
C {iopin.sym} -400 -540 0 0 {name=p4 lab=sel0}
C {iopin.sym} -400 -520 0 0 {name=p5 lab=en0}
C {iopin.sym} -400 -500 0 0 {name=p6 lab=en1}
C {iopin.sym} -400 -480 0 0 {name=p7 lab=en2}
C {iopin.sym} -400 -460 0 0 {name=p8 lab=en3}
C {iopin.sym} -400 -440 0 0 {name=p9 lab=en4}
C {iopin.sym} -400 -420 0 0 {name=p10 lab=en5}
C {iopin.sym} -400 -400 0 0 {name=p11 lab=pick0}
C {iopin.sym} -400 -380 0 0 {name=p12 lab=pick1}
C {iopin.sym} -400 -360 0 0 {name=p13 lab=pick2}
C {iopin.sym} -400 -340 0 0 {name=p14 lab=pick3}
C {iopin.sym} -400 -320 0 0 {name=p15 lab=pick4}
C {iopin.sym} -400 -300 0 0 {name=p16 lab=pick5}
C {iopin.sym} -400 -280 0 0 {name=p17 lab=vref}
C {iopin.sym} -400 -240 0 0 {name=p19 lab=avdd}
C {iopin.sym} -400 -220 0 0 {name=p20 lab=dvdd}
C {iopin.sym} -400 -200 0 0 {name=p21 lab=avss}
T {vref rests at AVDD in power-down and falls to 0.8 AVDD on release, because the divider switch sits at its bottom.} -400 -800 0 0 0.25 0.25 {}
