v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -400 -100 -260 -100 {lab=pd}
N -240 -220 -260 -220 {lab=pd}
N -260 -220 -260 -100 {lab=pd}
N -260 -20 -240 -20 {lab=pd}
N -200 -190 -200 -100 {lab=pd_n}
N -200 -100 -60 -100 {lab=pd_n}
N -40 -220 -60 -220 {lab=pd_n}
N -60 -220 -60 -100 {lab=pd_n}
N -60 -20 -40 -20 {lab=pd_n}
N 0 -190 0 -100 {lab=pd_a}
N 0 -100 100 -100 {lab=pd_a}
N -200 -460 -200 -250 {lab=avdd}
N -200 10 -200 300 {lab=avss}
N 0 -460 0 -250 {lab=avdd}
N 0 10 0 300 {lab=avss}
N 300 -460 300 -350 {lab=avdd}
N 300 -290 300 -160 {lab=start}
N 300 -160 500 -160 {lab=start}
N 500 -160 500 -90 {lab=start}
N 500 -160 660 -160 {lab=start}
N 300 -30 300 300 {lab=avss}
N 500 -30 500 300 {lab=avss}
N 700 -130 700 300 {lab=avss}
N 700 -190 700 -260 {lab=pgate}
N 700 -260 900 -260 {lab=pgate}
N 900 -350 900 -300 {lab=pgate}
N 860 -380 840 -380 {lab=pgate}
N 840 -380 840 -300 {lab=pgate}
N 840 -300 900 -300 {lab=pgate}
N 900 -300 1000 -300 {lab=pgate}
N 1000 -300 1120 -300 {lab=pgate}
N 1120 -300 1120 -380 {lab=pgate}
N 1120 -380 1160 -380 {lab=pgate}
N 1000 -350 1000 -300 {lab=pgate}
N 900 -130 900 -70 {lab=rs}
N 900 -10 900 300 {lab=avss}
N 1200 -350 1200 -270 {lab=nbias}
N 1160 -160 1140 -160 {lab=nbias}
N 1140 -160 1140 -230 {lab=nbias}
N 1140 -240 1200 -240 {lab=nbias}
N 860 -160 820 -160 {lab=nbias}
N 820 -160 820 -230 {lab=nbias}
N 820 -230 1140 -230 {lab=nbias}
N 1200 -270 1400 -270 {lab=nbias}
N 1400 -270 1400 -190 {lab=nbias}
N 1400 -270 1600 -270 {lab=nbias}
N 1200 -130 1200 300 {lab=avss}
N 1400 -130 1400 300 {lab=avss}
N 900 -460 900 -410 {lab=avdd}
N 1000 -460 1000 -410 {lab=avdd}
N 1200 -460 1200 -410 {lab=avdd}
N -400 -460 -200 -460 {lab=avdd}
N -400 300 -200 300 {lab=avss}
N -260 -100 -260 -20 {lab=pd}
N -200 -100 -200 -50 {lab=pd_n}
N -60 -100 -60 -20 {lab=pd_n}
N 0 -100 0 -50 {lab=pd_a}
N 300 -160 300 -90 {lab=start}
N 900 -300 900 -260 {lab=pgate}
N 1200 -270 1200 -240 {lab=nbias}
N 1140 -230 1140 -240 {lab=nbias}
N -200 -460 0 -460 {lab=avdd}
N -200 300 0 300 {lab=avss}
N 900 -260 900 -190 {lab=pgate}
N 1200 -240 1200 -190 {lab=nbias}
N 0 -460 300 -460 {lab=avdd}
N 0 300 300 300 {lab=avss}
N 300 -460 900 -460 {lab=avdd}
N 300 300 500 300 {lab=avss}
N 900 -460 1000 -460 {lab=avdd}
N 500 300 700 300 {lab=avss}
N 1000 -460 1200 -460 {lab=avdd}
N 700 300 900 300 {lab=avss}
N 900 300 1200 300 {lab=avss}
N 1200 300 1400 300 {lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} -220 -220 0 0 {name=MI1P l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -220 -20 0 0 {name=MI1N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -220 0 0 {name=MI2P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 -20 0 0 {name=MI2N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 -320 0 0 {name=MSP l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 -60 0 0 {name=MSN l=2u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 -60 0 0 {name=MSPD l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -160 0 0 {name=MST l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -380 0 0 {name=MP2 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 -380 0 0 {name=MP1 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 -380 0 0 {name=MPPD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 -160 0 0 {name=MN2 l=2u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 900 -40 0 0 {name=RB w=0.5e-6 l=10e-6 model=rhigh body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 -160 0 0 {name=MN1 l=2u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 -160 0 0 {name=MNPD l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {iopin.sym} -400 -100 0 0 {name=p1 lab=pd}
C {iopin.sym} 1600 -270 0 1 {name=p2 lab=nbias}
C {iopin.sym} -400 -460 0 0 {name=p3 lab=avdd}
C {iopin.sym} -400 300 0 0 {name=p4 lab=avss}
C {lab_pin.sym} 100 -100 0 1 {name=l1 sig_type=std_logic lab=pd_a}
C {lab_pin.sym} 260 -320 0 0 {name=l2 sig_type=std_logic lab=pd_a}
C {lab_pin.sym} 460 -60 0 0 {name=l3 sig_type=std_logic lab=pd_a}
C {lab_pin.sym} 260 -60 0 0 {name=l4 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 960 -380 0 0 {name=l5 sig_type=std_logic lab=pd_n}
C {lab_pin.sym} 1360 -160 0 0 {name=l6 sig_type=std_logic lab=pd_a}
C {lab_pin.sym} -200 -220 0 1 {name=l7 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 0 -220 0 1 {name=l8 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 300 -320 0 1 {name=l9 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 900 -380 0 1 {name=l10 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1200 -380 0 1 {name=l11 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1000 -380 0 1 {name=l12 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -200 -20 0 1 {name=l13 sig_type=std_logic lab=avss}
C {lab_pin.sym} 0 -20 0 1 {name=l14 sig_type=std_logic lab=avss}
C {lab_pin.sym} 300 -60 0 1 {name=l15 sig_type=std_logic lab=avss}
C {lab_pin.sym} 500 -60 0 1 {name=l16 sig_type=std_logic lab=avss}
C {lab_pin.sym} 700 -160 0 1 {name=l17 sig_type=std_logic lab=avss}
C {lab_pin.sym} 900 -160 0 1 {name=l18 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1200 -160 0 1 {name=l19 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1400 -160 0 1 {name=l20 sig_type=std_logic lab=avss}
C {lab_pin.sym} -200 -100 0 1 {name=l21 sig_type=std_logic lab=pd_n}
C {lab_pin.sym} 300 -160 0 1 {name=l22 sig_type=std_logic lab=start}
C {lab_pin.sym} 900 -300 0 1 {name=l23 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 900 -130 0 1 {name=l24 sig_type=std_logic lab=rs}
T {hv, pd comes from DVDD} -380 -280 0 0 0.2 0.2 {}
T {pd at AVDD} 10 -280 0 0 0.2 0.2 {}
T {weak trickle, 10u long} 260 -410 0 0 0.2 0.2 {}
T {as MN1, sinks the trickle once running} 80 10 0 0 0.2 0.2 {}
T {start low in power-down} 510 10 0 0 0.2 0.2 {}
T {lv, pulls pgate until nbias is up} 710 -100 0 0 0.2 0.2 {}
T {4u/2u, long for the 1:1 ratio} 740 -430 0 0 0.2 0.2 {}
T {off in power-down} 970 -450 0 0 0.2 0.2 {}
T {four times MN1, so gm of MN1 is about 0.85/RB} 650 -60 0 0 0.2 0.2 {}
T {rhigh like the loads, so the gains are length ratios} 920 30 0 0 0.2 0.2 {}
T {the tails copy it at its density} 1220 -100 0 0 0.2 0.2 {}
T {nbias low in power-down} 1420 -150 0 0 0.2 0.2 {}
T {MN1 and MN2 run in weak inversion, so gm of MN1 times RB holds near constant over temperature and process.} -400 -640 0 0 0.2 0.2 {}
T {The start-up pulls pgate down until nbias is up, and power-down holds it off.} -400 -600 0 0 0.2 0.2 {}
