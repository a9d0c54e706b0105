v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 1 {name=p1 lab=node}
C {iopin.sym} -400 -100 0 1 {name=p2 lab=avdd}
C {iopin.sym} -400 0 0 1 {name=p3 lab=avss}
N -400 -200 -340 -200 {lab=node}
N -400 -100 -340 -100 {lab=avdd}
N -400 0 -340 0 {lab=avss}
C {lab_pin.sym} -340 -200 0 1 {name=l1 sig_type=std_logic lab=node}
C {lab_pin.sym} -340 -100 0 1 {name=l2 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -340 0 0 1 {name=l3 sig_type=std_logic lab=avss}
C {sg13g2_pr/npn13G2.sym} 140 0 0 0 {name=Q1 model="npn13G2 selft=0" spiceprefix=X Nx=1}
N 120 0 120 -30 {lab=avss}
N 120 -30 160 -30 {lab=avss}
C {lab_pin.sym} 160 -30 0 1 {name=l4 sig_type=std_logic lab=avss}
C {lab_pin.sym} 160 30 0 1 {name=l5 sig_type=std_logic lab=lower1}
C {lab_pin.sym} 160 0 0 1 {name=l6 sig_type=std_logic lab=avss}
C {sg13g2_pr/npn13G2.sym} 380 0 0 0 {name=Q2 model="npn13G2 selft=0" spiceprefix=X Nx=1}
N 360 0 360 -30 {lab=lower1}
N 360 -30 400 -30 {lab=lower1}
C {lab_pin.sym} 400 -30 0 1 {name=l7 sig_type=std_logic lab=lower1}
C {lab_pin.sym} 400 30 0 1 {name=l8 sig_type=std_logic lab=lower2}
C {lab_pin.sym} 400 0 0 1 {name=l9 sig_type=std_logic lab=avss}
C {sg13g2_pr/npn13G2.sym} 620 0 0 0 {name=Q3 model="npn13G2 selft=0" spiceprefix=X Nx=1}
N 600 0 600 -30 {lab=lower2}
N 600 -30 640 -30 {lab=lower2}
C {lab_pin.sym} 640 -30 0 1 {name=l10 sig_type=std_logic lab=lower2}
C {lab_pin.sym} 640 30 0 1 {name=l11 sig_type=std_logic lab=node}
C {lab_pin.sym} 640 0 0 1 {name=l12 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 0 0 0 {name=M1 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 840 0 840 30 {lab=upper1}
N 840 30 880 30 {lab=upper1}
C {lab_pin.sym} 880 -30 0 1 {name=l13 sig_type=std_logic lab=node}
C {lab_pin.sym} 880 30 0 1 {name=l14 sig_type=std_logic lab=upper1}
C {lab_pin.sym} 880 0 0 1 {name=l15 sig_type=std_logic lab=upper1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 0 0 0 {name=M2 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1080 0 1080 30 {lab=upper2}
N 1080 30 1120 30 {lab=upper2}
C {lab_pin.sym} 1120 -30 0 1 {name=l16 sig_type=std_logic lab=upper1}
C {lab_pin.sym} 1120 30 0 1 {name=l17 sig_type=std_logic lab=upper2}
C {lab_pin.sym} 1120 0 0 1 {name=l18 sig_type=std_logic lab=upper2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1340 0 0 0 {name=M3 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1320 0 1320 30 {lab=upper3}
N 1320 30 1360 30 {lab=upper3}
C {lab_pin.sym} 1360 -30 0 1 {name=l19 sig_type=std_logic lab=upper2}
C {lab_pin.sym} 1360 30 0 1 {name=l20 sig_type=std_logic lab=upper3}
C {lab_pin.sym} 1360 0 0 1 {name=l21 sig_type=std_logic lab=upper3}
C {sg13g2_pr/sg13_hv_pmos.sym} 1580 0 0 0 {name=M4 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1560 0 1560 30 {lab=upper4}
N 1560 30 1600 30 {lab=upper4}
C {lab_pin.sym} 1600 -30 0 1 {name=l22 sig_type=std_logic lab=upper3}
C {lab_pin.sym} 1600 30 0 1 {name=l23 sig_type=std_logic lab=upper4}
C {lab_pin.sym} 1600 0 0 1 {name=l24 sig_type=std_logic lab=upper4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 0 0 0 {name=M5 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1800 0 1800 30 {lab=upper5}
N 1800 30 1840 30 {lab=upper5}
C {lab_pin.sym} 1840 -30 0 1 {name=l25 sig_type=std_logic lab=upper4}
C {lab_pin.sym} 1840 30 0 1 {name=l26 sig_type=std_logic lab=upper5}
C {lab_pin.sym} 1840 0 0 1 {name=l27 sig_type=std_logic lab=upper5}
C {sg13g2_pr/sg13_hv_pmos.sym} 2060 0 0 0 {name=M6 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2040 0 2040 30 {lab=avdd}
N 2040 30 2080 30 {lab=avdd}
C {lab_pin.sym} 2080 -30 0 1 {name=l28 sig_type=std_logic lab=upper5}
C {lab_pin.sym} 2080 30 0 1 {name=l29 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 2080 0 0 1 {name=l30 sig_type=std_logic lab=avdd}
T {lower stack, avss up to the node} 120 -120 0 0 0.3 0.3 {}
T {Q1 to Q3: npn13G2, base on collector, so no junction has gain into the substrate} 120 80 0 0 0.22 0.22 {}
T {Q3's collector leaks from the substrate at the bottom of the swing, so Q3 takes} 120 100 0 0 0.22 0.22 {}
T {about half of |node| + nVt ln(leak / Is) whatever the count: 0.209 V at -0.25 V, ff} 120 120 0 0 0.22 0.22 {}
T {selft=0: the self-heating node stalled the DC at 27 C, and picoamperes heat nothing} 120 140 0 0 0.22 0.22 {}
T {upper stack, node to avdd} 840 -120 0 0 0.3 0.3 {}
T {M1 to M6: hv pmos, gate and drain on the device's own n-well} 840 80 0 0 0.22 0.22 {}
T {alike and in series, so in a slow DC sweep each takes a sixth of the excess over avdd} 840 100 0 0 0.22 0.22 {}
T {(0.18 V at 2.4 V, ff); in operation the wells lag the node's steps and M1 sees more} 840 120 0 0 0.22 0.22 {}
T {w 1 um, l 4 um: 0.79 nA at 2.4 V, ff, 125 C; the DC sweep did not converge at l = 8 um} 840 140 0 0 0.22 0.22 {}
T {the node faces only M1's p+, whose well stays 12 mV above the substrate at -0.25 V} 840 160 0 0 0.22 0.22 {}
