v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -360 0 0 1 {name=p1 lab=node}
C {iopin.sym} -360 -700 0 1 {name=p2 lab=avdd}
C {iopin.sym} -360 560 0 1 {name=p3 lab=avss}
N -360 -700 -300 -700 {
lab=avdd}
N -360 560 -300 560 {
lab=avss}
C {lab_pin.sym} -300 -700 0 1 {name=l1 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -300 560 0 1 {name=l2 sig_type=std_logic lab=avss}
N -360 0 20 0 {
lab=node}
N 20 0 300 0 {
lab=node}
N 300 0 460 0 {
lab=node}
N 20 -50 20 0 {
lab=node}
C {sg13g2_pr/pnpMPA.sym} 0 -80 2 1 {name=Q1 model=pnpMPA spiceprefix=X w=0.3e-6 l=0.68e-6 m=1}
C {lab_pin.sym} 20 -110 0 1 {name=l3 sig_type=std_logic lab=avss}
N -20 -80 -60 -80 {
lab=upper1}
N -60 -80 -60 -145 {
lab=upper1}
N -60 -145 20 -145 {
lab=upper1}
N 20 -145 20 -180 {
lab=upper1}
C {lab_pin.sym} -60 -80 0 0 {name=l4 sig_type=std_logic lab=upper1}
C {sg13g2_pr/pnpMPA.sym} 0 -210 2 1 {name=Q2 model=pnpMPA spiceprefix=X w=0.3e-6 l=0.68e-6 m=1}
C {lab_pin.sym} 20 -240 0 1 {name=l5 sig_type=std_logic lab=avss}
N -20 -210 -60 -210 {
lab=upper2}
N -60 -210 -60 -275 {
lab=upper2}
N -60 -275 20 -275 {
lab=upper2}
N 20 -275 20 -310 {
lab=upper2}
C {lab_pin.sym} -60 -210 0 0 {name=l6 sig_type=std_logic lab=upper2}
C {sg13g2_pr/pnpMPA.sym} 0 -340 2 1 {name=Q3 model=pnpMPA spiceprefix=X w=0.3e-6 l=0.68e-6 m=1}
C {lab_pin.sym} 20 -370 0 1 {name=l7 sig_type=std_logic lab=avss}
N -20 -340 -60 -340 {
lab=upper3}
N -60 -340 -60 -405 {
lab=upper3}
N -60 -405 20 -405 {
lab=upper3}
N 20 -405 20 -440 {
lab=upper3}
C {lab_pin.sym} -60 -340 0 0 {name=l8 sig_type=std_logic lab=upper3}
C {sg13g2_pr/pnpMPA.sym} 0 -470 2 1 {name=Q4 model=pnpMPA spiceprefix=X w=0.3e-6 l=0.68e-6 m=1}
C {lab_pin.sym} 20 -500 0 1 {name=l9 sig_type=std_logic lab=avss}
N -20 -470 -60 -470 {
lab=upper4}
N -60 -470 -60 -535 {
lab=upper4}
N -60 -535 20 -535 {
lab=upper4}
N 20 -535 20 -570 {
lab=upper4}
C {lab_pin.sym} -60 -470 0 0 {name=l10 sig_type=std_logic lab=upper4}
C {sg13g2_pr/pnpMPA.sym} 0 -600 2 1 {name=Q5 model=pnpMPA spiceprefix=X w=0.3e-6 l=0.68e-6 m=1}
C {lab_pin.sym} 20 -630 0 1 {name=l11 sig_type=std_logic lab=avss}
N -20 -600 -60 -600 {
lab=avdd}
C {lab_pin.sym} -60 -600 0 0 {name=l12 sig_type=std_logic lab=avdd}
T {Q1 to Q5: p+/n-well junctions, own wells} 60 -90 0 0 0.25 0.25 {}
T {pnpMPA, since each well's vertical pnp} 60 -70 0 0 0.25 0.25 {}
T {to the substrate is there in silicon} 60 -50 0 0 0.25 0.25 {}
T {emitter 0.3 x 0.68 um, the kit's smallest:} 60 -220 0 0 0.25 0.25 {}
T {the wells' substrate current comes from} 60 -200 0 0 0.25 0.25 {}
T {the node and scales with emitter area} 60 -180 0 0 0.25 0.25 {}
T {upper stack to avdd} -40 -660 0 0 0.3 0.3 {}
C {sg13g2_pr/dantenna.sym} 300 100 0 0 {name=D3 model=npwell_diode l=0.48u w=0.48u spiceprefix=X}
C {sg13g2_pr/dantenna.sym} 300 260 0 0 {name=D2 model=npwell_diode l=0.48u w=0.48u spiceprefix=X}
C {sg13g2_pr/dantenna.sym} 300 420 0 0 {name=D1 model=npwell_diode l=0.48u w=0.48u spiceprefix=X}
N 300 0 300 70 {
lab=node}
N 300 130 300 180 {
lab=lower2}
N 300 180 300 230 {
lab=lower2}
N 300 180 420 180 {
lab=lower2}
N 300 230 560 230 {
lab=lower2}
N 560 230 700 230 {
lab=lower2}
C {lab_pin.sym} 700 230 0 1 {name=l13 sig_type=std_logic lab=lower2}
N 300 290 300 340 {
lab=lower1}
N 300 340 300 390 {
lab=lower1}
N 300 340 660 340 {
lab=lower1}
N 300 390 800 390 {
lab=lower1}
C {lab_pin.sym} 800 390 0 1 {name=l14 sig_type=std_logic lab=lower1}
C {lab_pin.sym} 300 450 0 1 {name=l15 sig_type=std_logic lab=avss}
C {npn.sym} 440 180 2 1 {name=Q6 model=npn_isolated_well area=0.2304 m=1}
N 460 0 460 150 {
lab=node}
C {lab_pin.sym} 460 210 0 1 {name=l16 sig_type=std_logic lab=avdd}
C {npn.sym} 680 340 2 1 {name=Q7 model=npn_isolated_well area=0.2304 m=1}
N 700 310 700 230 {
lab=lower2}
C {lab_pin.sym} 700 370 0 1 {name=l17 sig_type=std_logic lab=avdd}
C {sg13g2_pr/dantenna.sym} 560 260 2 0 {name=D4 model=pwell_dnw_diode l=4u w=4u spiceprefix=X}
C {lab_pin.sym} 560 290 0 1 {name=l18 sig_type=std_logic lab=avdd}
C {sg13g2_pr/dantenna.sym} 800 420 2 0 {name=D5 model=pwell_dnw_diode l=4u w=4u spiceprefix=X}
C {lab_pin.sym} 800 450 0 1 {name=l19 sig_type=std_logic lab=avdd}
C {sg13g2_pr/dantenna.sym} 1000 100 0 0 {name=D6 model=dnw_substrate_diode l=4u w=4u spiceprefix=X}
C {lab_pin.sym} 1000 70 0 1 {name=l20 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1000 130 0 1 {name=l21 sig_type=std_logic lab=avss}
C {sg13g2_pr/dantenna.sym} 1100 100 0 0 {name=D7 model=dnw_substrate_diode l=4u w=4u spiceprefix=X}
C {lab_pin.sym} 1100 70 0 1 {name=l22 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1100 130 0 1 {name=l23 sig_type=std_logic lab=avss}
T {lower stack to avss} 200 540 0 0 0.3 0.3 {}
T {D1: n+ in the substrate} 330 470 0 0 0.25 0.25 {}
T {D2, D3: n+ each in an isolated p-well,} 330 490 0 0 0.25 0.25 {}
T {so nothing on the node touches the substrate} 330 510 0 0 0.25 0.25 {}
T {n+ 0.48 um square, the kit's smallest} 330 40 0 0 0.25 0.25 {}
T {Q6, Q7: vertical npn of each well} 740 150 0 0 0.25 0.25 {}
T {beta 2.75 at 27 C typical, see the models} 740 170 0 0 0.25 0.25 {}
T {D4, D5: p-well to deep n-well} 840 300 0 0 0.25 0.25 {}
T {4 um box: its 1.9 um inner well} 840 320 0 0 0.25 0.25 {}
T {holds the n+ and its p+ tap} 840 340 0 0 0.25 0.25 {}
T {D6, D7: deep n-well to substrate} 940 30 0 0 0.25 0.25 {}
C {devices/code_shown.sym} 1300 -700 0 0 {name=STANDINS only_toplevel=false
value="* Stand-ins for the isolated p-wells. The kit's isolbox is not used: with
* its p-well on 1 GOhm it settles at -9.1 V with 9 nA into the 1.32 V supply
* (4 um box, ff, 125 C), and at 4 mV once its three leakage diodes of
* emission coefficient 30 to 100 are taken out.
* A 'timestep too small' stop that names one of these junctions names only
* the last device loaded, see the design notes on convergence.
* n+/p-well junction: the kit's dantenna cards (darea, dperim, dcorner)
* without their breakdown terms. darea's soft breakdown (nbv=48.9) switches in
* at -3nVt and steps the current by four decades there (15 fA to 0.4 nA at
* 125 C), which stopped the clamp's operating points. It fits the reverse
* range to -15 V, far beyond this cell's 2.7 V.
.subckt npwell_diode anode cathode l=0.48u w=0.48u
darea anode cathode npwell_area area='l*w*1e12'
dperimeter anode cathode npwell_perimeter area='2*(l+w)*1e6'
dcorner anode cathode npwell_corner area=4
.model npwell_area d tnom=27 is=2.315e-19 n=1.009 ik=1.434e-7 rs=2.193e5
+ isr=7.413e-19 xti=5.039 cj0=9.371e-16 m=0.3036 vj=0.696 fc=0.5 tt=7.009e-7
.model npwell_perimeter d tnom=27 is=3.851e-21 n=1.022 ik=7.838e-8 rs=1.688e6
+ isr=1.011e-17 xti=3 cj0=1.821e-17 m=0.01923 vj=0.598 tt=7.009e-7
.model npwell_corner d tnom=27 is=6.502e-21 n=1 ik=1e-6 rs=4.857e5 xti=3
.ends npwell_diode
* p-well to deep n-well: the isolbox's dinner, dinneredge and dincaparea
* cards on its inner well, (l - 2.1 um)(w - 2.1 um) and 2(l + w) - 8.4 um,
* edge saturation currents summed, breakdown at 9.7 V left out
.subckt pwell_dnw_diode anode cathode l=4u w=4u
darea anode cathode pwell_dnw_area area='(l-2.1u)*(w-2.1u)*1e12'
dedge anode cathode pwell_dnw_edge area='(2*(l+w)-8.4u)*1e6'
.model pwell_dnw_area d tnom=27 is=1.5e-19 n=1.02 ik=1e-7 rs=5e5 xti=1.9
+ cj0=9.672e-16 m=0.3436 vj=0.7312
.model pwell_dnw_edge d tnom=27 is=1.1129e-19 n=1.01 ik=3e-6 rs=5e4 xti=1.529
+ isr=2e-17 cj0=4.36e-16 m=0.3234 vj=0.7036
.ends pwell_dnw_diode
* deep n-well to substrate: the isolbox's dsub and dsubedge0 cards on the
* whole box, breakdown left out
.subckt dnw_substrate_diode anode cathode l=4u w=4u
darea anode cathode dnw_substrate_area area='l*w*1e12'
dedge anode cathode dnw_substrate_edge area='2*(l+w)*1e6'
.model dnw_substrate_area d tnom=27 is=4.052e-18 n=1.01 ik=1.023e-9 rs=5e5
+ isr=8.6e-17 xti=2.112 cj0=7.013e-17 m=0.3874 vj=0.3357
.model dnw_substrate_edge d tnom=27 is=2.1312e-17 n=1.01 ik=1.023e-9 rs=1e4
+ isr=1e-17 xti=2.112
.ends dnw_substrate_diode
* Vertical npn of an isolated well, n+ emitter, p-well base, deep n-well
* collector, area in um2 of n+. The n+/p-well junction above is its base
* current, and this card adds only the collector current, beta times that
* of darea. Beta is pnpMPA's (1.10 at 27 C typical, its corner factor and
* xtb=2.44) times 2.5, the ratio of electron to hole diffusivity at well
* doping: 2.75 at 27 C typical, 6.8 at ff 125 C. xti and eg are darea's
* divided by its n, plus xtb, so the ratio holds at every temperature.
* The two npns form a cascade from avdd to the node, fed by the p-wells'
* leakage. The lower stack holds its budgets to 10x this beta (0.20 V and
* 0.19 nA, char/clamp.sp at ff_1p32V_125C with is scaled) but not at 100x
* (0.28 V and 18 nA).
.model npn_isolated_well npn level=1 tnom=27
+ is='2.75*sgp_mpa_bf*2.315e-19' nf=1.009 xti=7.434 eg=1.1001
+ bf=1e6 br=1e6"}
