v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 500 -560 500 -410 {lab=avdd}
N 700 -560 700 -410 {lab=avdd}
N 500 -350 500 -300 {lab=outn}
N 700 -350 700 -260 {lab=outp}
N 500 -170 500 -120 {lab=source1}
N 500 -120 600 -120 {lab=source1}
N 700 -120 700 -170 {lab=source1}
N 600 -120 600 -70 {lab=source1}
N 600 -10 600 460 {lab=avss}
N 560 -40 540 -40 {lab=tailgate}
N 540 -40 540 360 {lab=tailgate}
N -400 -200 460 -200 {lab=node}
N -400 -100 640 -100 {lab=vref}
N 640 -100 640 -200 {lab=vref}
N 640 -200 660 -200 {lab=vref}
N 1100 -560 1100 -410 {lab=avdd}
N 1300 -560 1300 -410 {lab=avdd}
N 1100 -350 1100 -300 {lab=middlep}
N 1300 -350 1300 -260 {lab=middlen}
N 1100 -170 1100 -120 {lab=source2}
N 1100 -120 1200 -120 {lab=source2}
N 1300 -120 1300 -170 {lab=source2}
N 1200 -120 1200 -70 {lab=source2}
N 1200 -10 1200 460 {lab=avss}
N 1160 -40 1140 -40 {lab=tailgate}
N 1140 -40 1140 360 {lab=tailgate}
N 500 -300 980 -300 {lab=outn}
N 980 -300 980 -200 {lab=outn}
N 980 -200 1060 -200 {lab=outn}
N 700 -260 1240 -260 {lab=outp}
N 1240 -260 1240 -200 {lab=outp}
N 1240 -200 1260 -200 {lab=outp}
N 1700 -560 1700 -410 {lab=avdd}
N 1900 -560 1900 -410 {lab=avdd}
N 1700 -350 1700 -300 {lab=right}
N 1660 -380 1640 -380 {lab=right}
N 1640 -380 1640 -300 {lab=right}
N 1640 -300 1700 -300 {lab=right}
N 1900 -350 1900 -320 {lab=left}
N 1860 -380 1840 -380 {lab=left}
N 1840 -380 1840 -320 {lab=left}
N 1840 -320 1900 -320 {lab=left}
N 1700 -170 1700 -120 {lab=source3}
N 1700 -120 1800 -120 {lab=source3}
N 1900 -120 1900 -170 {lab=source3}
N 1800 -120 1800 -70 {lab=source3}
N 1800 -10 1800 460 {lab=avss}
N 1760 -40 1740 -40 {lab=tailgate}
N 1740 -40 1740 360 {lab=tailgate}
N 1100 -300 1580 -300 {lab=middlep}
N 1580 -300 1580 -200 {lab=middlep}
N 1580 -200 1660 -200 {lab=middlep}
N 1300 -260 1840 -260 {lab=middlen}
N 1840 -260 1840 -200 {lab=middlen}
N 1840 -200 1860 -200 {lab=middlen}
N 1640 -380 1640 -460 {lab=right}
N 1640 -460 2040 -460 {lab=right}
N 2040 -460 2040 -380 {lab=right}
N 2040 -380 2060 -380 {lab=right}
N 1840 -380 1840 -500 {lab=left}
N 1840 -500 2240 -500 {lab=left}
N 2240 -500 2240 -380 {lab=left}
N 2240 -380 2260 -380 {lab=left}
N 2100 -350 2100 -220 {lab=fold}
N 2060 -140 2040 -140 {lab=fold}
N 2040 -140 2040 -220 {lab=fold}
N 2040 -220 2100 -220 {lab=fold}
N 2100 -220 2200 -220 {lab=fold}
N 2200 -220 2200 -140 {lab=fold}
N 2200 -140 2260 -140 {lab=fold}
N 2300 -350 2300 -260 {lab=c}
N 2100 -560 2100 -410 {lab=avdd}
N 2100 -110 2100 460 {lab=avss}
N 2300 -560 2300 -410 {lab=avdd}
N 2300 -110 2300 460 {lab=avss}
N 2300 -260 2500 -260 {lab=c}
N 2500 -260 2640 -260 {lab=c}
N 2500 -350 2500 -260 {lab=c}
N 2660 -380 2640 -380 {lab=c}
N 2640 -380 2640 -260 {lab=c}
N 2640 -140 2660 -140 {lab=c}
N 2700 -350 2700 -260 {lab=y}
N 2700 -260 2840 -260 {lab=y}
N 2860 -380 2840 -380 {lab=y}
N 2840 -380 2840 -260 {lab=y}
N 2840 -140 2860 -140 {lab=y}
N 2900 -350 2900 -260 {lab=cmp}
N 2900 -260 3100 -260 {lab=cmp}
N 3100 -260 3200 -260 {lab=cmp}
N 3100 -350 3100 -260 {lab=cmp}
N 2900 -110 2900 -50 {lab=stack}
N 2500 -560 2500 -410 {lab=avdd}
N 2700 -560 2700 -410 {lab=avdd}
N 2900 -560 2900 -410 {lab=avdd}
N 3100 -560 3100 -410 {lab=avdd}
N 2700 -110 2700 460 {lab=avss}
N 2900 10 2900 460 {lab=avss}
N -400 100 -220 100 {lab=en}
N -200 40 -220 40 {lab=en}
N -220 40 -220 100 {lab=en}
N -220 160 -200 160 {lab=en}
N -160 70 -160 100 {lab=en_n}
N -160 100 140 100 {lab=en_n}
N 140 100 140 200 {lab=en_n}
N 140 200 180 200 {lab=en_n}
N 140 200 140 300 {lab=en_n}
N 140 300 260 300 {lab=en_n}
N 260 300 260 390 {lab=en_n}
N 260 390 280 390 {lab=en_n}
N -160 10 -160 -560 {lab=avdd}
N -160 190 -160 460 {lab=avss}
N -400 0 80 0 {lab=nbias}
N 80 0 80 140 {lab=nbias}
N 80 140 220 140 {lab=nbias}
N 220 140 220 170 {lab=nbias}
N 80 230 80 360 {lab=tailgate}
N 220 230 220 360 {lab=tailgate}
N 80 360 220 360 {lab=tailgate}
N 320 420 320 460 {lab=avss}
N -400 -560 -160 -560 {lab=avdd}
N -400 460 -160 460 {lab=avss}
N 500 -300 500 -230 {lab=outn}
N 700 -260 700 -230 {lab=outp}
N 600 -120 700 -120 {lab=source1}
N 1100 -300 1100 -230 {lab=middlep}
N 1300 -260 1300 -230 {lab=middlen}
N 1200 -120 1300 -120 {lab=source2}
N 1700 -300 1700 -230 {lab=right}
N 1900 -320 1900 -230 {lab=left}
N 1800 -120 1900 -120 {lab=source3}
N 2100 -220 2100 -170 {lab=fold}
N 2300 -260 2300 -170 {lab=c}
N 2640 -260 2640 -140 {lab=c}
N 2700 -260 2700 -170 {lab=y}
N 2840 -260 2840 -140 {lab=y}
N 2900 -260 2900 -170 {lab=cmp}
N -220 100 -220 160 {lab=en}
N -160 100 -160 130 {lab=en_n}
N 80 140 80 170 {lab=nbias}
N 540 360 1140 360 {lab=tailgate}
N 220 360 320 360 {lab=tailgate}
N 500 -560 700 -560 {lab=avdd}
N -160 -560 500 -560 {lab=avdd}
N 600 460 1200 460 {lab=avss}
N -160 460 320 460 {lab=avss}
N 1140 360 1740 360 {lab=tailgate}
N 320 360 540 360 {lab=tailgate}
N 700 -560 1100 -560 {lab=avdd}
N 1200 460 1800 460 {lab=avss}
N 320 460 600 460 {lab=avss}
N 1100 -560 1300 -560 {lab=avdd}
N 1800 460 2100 460 {lab=avss}
N 1300 -560 1700 -560 {lab=avdd}
N 2100 460 2300 460 {lab=avss}
N 1700 -560 1900 -560 {lab=avdd}
N 2300 460 2700 460 {lab=avss}
N 1900 -560 2100 -560 {lab=avdd}
N 2700 460 2900 460 {lab=avss}
N 2100 -560 2300 -560 {lab=avdd}
N 2300 -560 2500 -560 {lab=avdd}
N 2500 -560 2700 -560 {lab=avdd}
N 2700 -560 2900 -560 {lab=avdd}
N 2900 -560 3100 -560 {lab=avdd}
C {sg13g2_pr/rhigh.sym} 500 -380 0 0 {name=R1 w=0.5e-6 l=48e-6 model=rhigh body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 700 -380 0 0 {name=R2 w=0.5e-6 l=48e-6 model=rhigh body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 -200 0 0 {name=M1 l=0.45u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 -200 0 0 {name=M2 l=0.45u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 -40 0 0 {name=MT1 l=2u w=40u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 1100 -380 0 0 {name=R3 w=0.5e-6 l=64e-6 model=rhigh body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1300 -380 0 0 {name=R4 w=0.5e-6 l=64e-6 model=rhigh body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -200 0 0 {name=M5 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -200 0 0 {name=M6 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 -40 0 0 {name=MT2 l=2u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -200 0 0 {name=M10 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 -200 0 0 {name=M9 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 -40 0 0 {name=MT3 l=2u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -380 0 0 {name=M14 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 -380 0 0 {name=M13 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 -380 0 0 {name=M16 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 -140 0 0 {name=M17 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 -380 0 0 {name=M15 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 -140 0 0 {name=M18 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 -380 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2680 -380 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 -140 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 -380 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 -140 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 -20 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3080 -380 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -180 40 0 0 {name=MEP l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -180 160 0 0 {name=MEN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 200 0 0 {name=MTN l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MTP l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 390 0 0 {name=MTD l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=node}
C {iopin.sym} -400 -100 0 0 {name=p2 lab=vref}
C {iopin.sym} -400 0 0 0 {name=p3 lab=nbias}
C {iopin.sym} -400 100 0 0 {name=p4 lab=en}
C {iopin.sym} 3200 -260 0 1 {name=p5 lab=cmp}
C {iopin.sym} -400 -560 0 0 {name=p6 lab=avdd}
C {iopin.sym} -400 460 0 0 {name=p7 lab=avss}
C {lab_pin.sym} 500 -200 0 1 {name=l1 sig_type=std_logic lab=avss}
C {lab_pin.sym} 700 -200 0 1 {name=l2 sig_type=std_logic lab=avss}
C {lab_pin.sym} 600 -40 0 1 {name=l3 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1100 -200 0 1 {name=l4 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1300 -200 0 1 {name=l5 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1200 -40 0 1 {name=l6 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1700 -200 0 1 {name=l7 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1900 -200 0 1 {name=l8 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1800 -40 0 1 {name=l9 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1700 -380 0 1 {name=l10 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1900 -380 0 1 {name=l11 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 2100 -380 0 1 {name=l12 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 2300 -380 0 1 {name=l13 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 2100 -140 0 1 {name=l14 sig_type=std_logic lab=avss}
C {lab_pin.sym} 2300 -140 0 1 {name=l15 sig_type=std_logic lab=avss}
C {lab_pin.sym} 2460 -380 0 0 {name=l16 sig_type=std_logic lab=en}
C {lab_pin.sym} 3060 -380 0 0 {name=l17 sig_type=std_logic lab=en}
C {lab_pin.sym} 2860 -20 0 0 {name=l18 sig_type=std_logic lab=en}
C {lab_pin.sym} 2500 -380 0 1 {name=l19 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 2700 -380 0 1 {name=l20 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 2900 -380 0 1 {name=l21 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 3100 -380 0 1 {name=l22 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 2700 -140 0 1 {name=l23 sig_type=std_logic lab=avss}
C {lab_pin.sym} 2900 -140 0 1 {name=l24 sig_type=std_logic lab=avss}
C {lab_pin.sym} 2900 -20 0 1 {name=l25 sig_type=std_logic lab=avss}
C {lab_pin.sym} 40 200 0 0 {name=l26 sig_type=std_logic lab=en}
C {lab_pin.sym} -160 40 0 1 {name=l27 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -160 160 0 1 {name=l28 sig_type=std_logic lab=avss}
C {lab_pin.sym} 80 200 0 1 {name=l29 sig_type=std_logic lab=avss}
C {lab_pin.sym} 220 200 0 1 {name=l30 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 320 390 0 1 {name=l31 sig_type=std_logic lab=avss}
C {lab_pin.sym} 500 -300 0 1 {name=l32 sig_type=std_logic lab=outn}
C {lab_pin.sym} 700 -260 0 1 {name=l33 sig_type=std_logic lab=outp}
C {lab_pin.sym} 600 -120 0 1 {name=l34 sig_type=std_logic lab=source1}
C {lab_pin.sym} 220 360 0 1 {name=l35 sig_type=std_logic lab=tailgate}
C {lab_pin.sym} 1100 -300 0 1 {name=l36 sig_type=std_logic lab=middlep}
C {lab_pin.sym} 1300 -260 0 1 {name=l37 sig_type=std_logic lab=middlen}
C {lab_pin.sym} 1200 -120 0 1 {name=l38 sig_type=std_logic lab=source2}
C {lab_pin.sym} 1640 -380 0 1 {name=l39 sig_type=std_logic lab=right}
C {lab_pin.sym} 1840 -380 0 1 {name=l40 sig_type=std_logic lab=left}
C {lab_pin.sym} 1800 -120 0 1 {name=l41 sig_type=std_logic lab=source3}
C {lab_pin.sym} 2100 -220 0 1 {name=l42 sig_type=std_logic lab=fold}
C {lab_pin.sym} 2300 -260 0 1 {name=l43 sig_type=std_logic lab=c}
C {lab_pin.sym} 2700 -260 0 1 {name=l44 sig_type=std_logic lab=y}
C {lab_pin.sym} 2900 -110 0 1 {name=l45 sig_type=std_logic lab=stack}
C {lab_pin.sym} -160 100 0 1 {name=l46 sig_type=std_logic lab=en_n}
T {48u rhigh, gain near 6 as a ratio to RB} 520 -340 0 0 0.2 0.2 {}
T {hv at the node, 16u wide so the tail keeps 70 mV cold} 420 -140 0 0 0.2 0.2 {}
T {matches M1} 720 -220 0 0 0.2 0.2 {}
T {40u/2u at the bias density, hv because its drain follows the node to 1.8 V} 620 0 0 0 0.2 0.2 {}
T {64u rhigh, gain near 4} 1120 -340 0 0 0.2 0.2 {}
T {small, keeps the second pole fast} 1020 -140 0 0 0.2 0.2 {}
T {32u/2u, four fifths of MT1} 1220 0 0 0 0.2 0.2 {}
T {small for speed} 1620 -140 0 0 0.2 0.2 {}
T {32u/2u like MT2} 1820 0 0 0 0.2 0.2 {}
T {diode loads} 1600 -440 0 0 0.2 0.2 {}
T {mirror to the nmos side} 2120 -320 0 0 0.2 0.2 {}
T {hv diode, an lv one leaks 50 nA at ff hot} 2020 -60 0 0 0.2 0.2 {}
T {c swings rail to rail} 2320 -320 0 0 0.2 0.2 {}
T {off when disabled} 2320 -80 0 0 0.2 0.2 {}
T {holds c high when disabled} 2520 -320 0 0 0.2 0.2 {}
T {into 10 fF of mux input} 2920 -130 0 0 0.2 0.2 {}
T {cmp high when disabled} 3120 -320 0 0 0.2 0.2 {}
T {hv, low leakage} -300 -10 0 0 0.2 0.2 {}
T {passes nbias, 0.5u long for leakage} 20 260 0 0 0.2 0.2 {}
T {tails off when disabled} 360 410 0 0 0.2 0.2 {}
T {The tails share one gate, switched from nbias, so no enable switch sits under the input pair.} -400 -760 0 0 0.2 0.2 {}
T {The bias holds gm constant against rhigh, so each gain is a ratio of rhigh lengths.} -400 -720 0 0 0.2 0.2 {}
