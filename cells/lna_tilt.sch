v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_tilt} -400 -900 0 0 0.6 0.6 {}
T {The kit's sg13_hv model computes junction areas and perimeters from w and ng while as=0 (before layout), so the symbol defaults stand.} -400 -840 0 0 0.25 0.25 {}
C {devices/iopin.sym} -380 -760 0 0 {name=p1 lab=z}
C {devices/ipin.sym} -380 -730 0 0 {name=p2 lab=ttrim0}
C {devices/ipin.sym} -380 -700 0 0 {name=p3 lab=ttrim1}
C {devices/ipin.sym} -380 -670 0 0 {name=p4 lab=ttrim2}
C {devices/iopin.sym} -380 -640 0 0 {name=p5 lab=gnd}
T {bit 0 (LSB): 24 fF MIM over a 22 um switch, drawn about 9 fF off and 18 fF on at 30 GHz, Q 2.4 on at tt} 0 -800 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 20 -640 0 0 {name=CT0[0:0]
model=cap_cmim
w=4.0e-6
l=4.0e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 20 -670 0 1 {name=l1 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 20 -610 0 1 {name=l2 sig_type=std_logic lab=d0}
T {4.0 um square, 24 fF: once drawn the switch is simulated finger by finger, which nearly doubles its off capacitance, so the unit is larger than the 3.37 um that a single device asked for} 60 -650 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -500 0 0 {name=MT0[0:0]
l=0.45u
w=22u
ng=22
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l3 sig_type=std_logic lab=d0}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l4 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l5 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l6 sig_type=std_logic lab=gnd}
T {1 um fingers: Ron 58 ohm per 40 um at ss, -20 C;
thick oxide, because the pins sit at the supply} 60 -520 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} -100 -400 0 0 {name=RG0
w=0.5e-6
l=20e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} -100 -430 0 0 {name=l7 sig_type=std_logic lab=ttrim0}
C {devices/lab_pin.sym} -100 -370 0 0 {name=l8 sig_type=std_logic lab=g0}
C {sg13g2_pr/rppd.sym} 100 -400 0 0 {name=RH0
w=0.5e-6
l=20e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 100 -430 0 1 {name=l9 sig_type=std_logic lab=d0}
C {devices/lab_pin.sym} 100 -370 0 1 {name=l10 sig_type=std_logic lab=gnd}
T {RG, RH: rppd 0.5 x 20 um, 10.3 kohm at 260 ohm/sq, one straight bar each
RG: 95 times the 108 ohm of bit 2's four off gates (49 fF) at 30 GHz, so the gates float
RH: holds the off drain at 0 V, about 20 times the reactance of the off LSB switch;
a longer bar adds substrate capacitance on the drain, which costs more span than its Q gains} -100 -340 0 0 0.2 0.2 {layer=8}
T {bit 1: two LSB units in parallel} 500 -800 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 520 -640 0 0 {name=CT1[1:0]
model=cap_cmim
w=4.0e-6
l=4.0e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 520 -670 0 1 {name=l11 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 520 -610 0 1 {name=l12 sig_type=std_logic lab=d1}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -500 0 0 {name=MT1[1:0]
l=0.45u
w=22u
ng=22
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 520 -530 0 1 {name=l13 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 480 -500 0 0 {name=l14 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 520 -470 0 1 {name=l15 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 520 -500 0 1 {name=l16 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 400 -400 0 0 {name=RG1
w=0.5e-6
l=20e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 400 -430 0 0 {name=l17 sig_type=std_logic lab=ttrim1}
C {devices/lab_pin.sym} 400 -370 0 0 {name=l18 sig_type=std_logic lab=g1}
C {sg13g2_pr/rppd.sym} 600 -400 0 0 {name=RH1
w=0.5e-6
l=20e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 600 -430 0 1 {name=l19 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 600 -370 0 1 {name=l20 sig_type=std_logic lab=gnd}
T {bit 2: four LSB units in parallel} 1000 -800 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1020 -640 0 0 {name=CT2[3:0]
model=cap_cmim
w=4.0e-6
l=4.0e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1020 -670 0 1 {name=l21 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 1020 -610 0 1 {name=l22 sig_type=std_logic lab=d2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -500 0 0 {name=MT2[3:0]
l=0.45u
w=22u
ng=22
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1020 -530 0 1 {name=l23 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 980 -500 0 0 {name=l24 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 1020 -470 0 1 {name=l25 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1020 -500 0 1 {name=l26 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 900 -400 0 0 {name=RG2
w=0.5e-6
l=20e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 900 -430 0 0 {name=l27 sig_type=std_logic lab=ttrim2}
C {devices/lab_pin.sym} 900 -370 0 0 {name=l28 sig_type=std_logic lab=g2}
C {sg13g2_pr/rppd.sym} 1100 -400 0 0 {name=RH2
w=0.5e-6
l=20e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1100 -430 0 1 {name=l29 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1100 -370 0 1 {name=l30 sig_type=std_logic lab=gnd}
