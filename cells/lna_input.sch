v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {lna_input: stage 1 cascode} -300 -1040 0 0 0.5 0.5 {}
C {ipin.sym} -260 -900 0 0 {name=p1 lab=rf_in}
C {iopin.sym} -260 -860 0 0 {name=p2 lab=lb_a}
C {iopin.sym} -260 -820 0 0 {name=p3 lab=b1}
C {iopin.sym} -260 -780 0 0 {name=p4 lab=e1}
C {opin.sym} -260 -740 0 0 {name=p5 lab=x}
C {iopin.sym} -260 -700 0 0 {name=p6 lab=vl}
C {iopin.sym} -260 -540 0 0 {name=p10 lab=b2}
C {iopin.sym} -260 -500 0 0 {name=p11 lab=cb1}
C {ipin.sym} -260 -660 0 0 {name=p7 lab=ibias}
C {iopin.sym} -260 -620 0 0 {name=p8 lab=vcc}
C {iopin.sym} -260 -580 0 0 {name=p9 lab=gnd}
L 4 -80 -980 960 -980 {dash=5}
L 4 960 -980 960 -470 {dash=5}
L 4 960 -470 -80 -470 {dash=5}
L 4 -80 -470 -80 -980 {dash=5}
T {signal path} -70 -975 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 0 -560 3 0 {name=CIN
model=cap_cmim
w=23.8e-6
l=23.8e-6
m=1
spiceprefix=X
hide_texts=true}
N -30 -560 -50 -560 {lab=rf_in}
C {lab_pin.sym} -50 -560 0 0 {name=l17 sig_type=std_logic lab=rf_in}
N 30 -560 100 -560 {lab=lb_a}
C {lab_pin.sym} 100 -560 0 1 {name=l19 sig_type=std_logic lab=lb_a}
T {CIN 0.85 pF (23.8 um square):
sets the 50 ohm match
with LB, LE1 and Q1} -70 -535 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 400 -560 0 0 {name=Q1[19:0]
model=npn13G2
spiceprefix=X
Nx=1}
N 380 -560 360 -560 {lab=b1}
C {lab_pin.sym} 360 -560 0 0 {name=l23 sig_type=std_logic lab=b1}
N 420 -530 420 -510 {lab=e1}
C {lab_pin.sym} 420 -510 0 1 {name=l25 sig_type=std_logic lab=e1}
N 420 -560 440 -560 {lab=gnd}
C {lab_pin.sym} 440 -560 0 1 {name=l27 sig_type=std_logic lab=gnd}
T {20 units at 0.29 mA:
fT near 185 GHz,
VBC 0.35 V at ss_cold} 560 -590 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 400 -720 0 0 {name=Q2[19:0]
model=npn13G2
spiceprefix=X
Nx=1}
N 420 -750 420 -770 {lab=x}
C {lab_pin.sym} 420 -770 0 1 {name=l31 sig_type=std_logic lab=x}
N 420 -720 440 -720 {lab=gnd}
C {lab_pin.sym} 440 -720 0 1 {name=l33 sig_type=std_logic lab=gnd}
N 420 -690 420 -640 {lab=casc1}
N 420 -640 420 -590 {lab=casc1}
C {lab_pin.sym} 420 -640 0 0 {name=l36 sig_type=std_logic lab=casc1}
T {20 units as Q1,
VCE about 0.51 V with vl
0.32 V under vcc} 560 -750 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 240 -840 0 0 {name=RCB1
w=4e-6
l=1e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
hide_texts=true}
N 240 -870 240 -890 {lab=vcc}
C {lab_pin.sym} 240 -890 0 1 {name=l40 sig_type=std_logic lab=vcc}
T {RCB1 82 ohm (4 x 1 um):
cascode base feed
under 100 ohm} 60 -955 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 240 -700 0 0 {name=CCB1
model=cap_cmim
w=36e-6
l=36e-6
m=1
spiceprefix=X}
N 240 -670 240 -650 {lab=gnd}
C {lab_pin.sym} 240 -650 0 1 {name=l44 sig_type=std_logic lab=gnd}
T {1.95 pF: cascode
base AC ground} 100 -620 0 0 0.25 0.25 {}
N 240 -810 240 -770 {lab=cb1}
N 240 -770 240 -730 {lab=cb1}
N 240 -770 320 -770 {lab=cb1}
N 320 -720 380 -720 {lab=b2}
C {lab_pin.sym} 320 -720 0 0 {name=l52 sig_type=std_logic lab=b2}
C {lab_pin.sym} 320 -770 0 1 {name=l51 sig_type=std_logic lab=cb1}
C {sg13g2_pr/rppd.sym} 780 -840 0 0 {name=RVL
w=16e-6
l=3.2e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
hide_texts=true}
N 780 -870 780 -890 {lab=vcc}
C {lab_pin.sym} 780 -890 0 1 {name=l54 sig_type=std_logic lab=vcc}
T {RVL 56 ohm (16 x 3.2 um):
5.7 mA puts vl
0.32 V under vcc} 700 -955 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 780 -660 0 0 {name=CVL
model=cap_cmim
w=45e-6
l=45e-6
m=1
spiceprefix=X}
N 780 -630 780 -610 {lab=gnd}
C {lab_pin.sym} 780 -610 0 1 {name=l58 sig_type=std_logic lab=gnd}
T {3.0 pF: vl AC ground,
above 2 pF} 720 -590 0 0 0.25 0.25 {}
N 780 -810 780 -750 {lab=vl}
N 780 -750 780 -690 {lab=vl}
N 780 -750 860 -750 {lab=vl}
C {lab_pin.sym} 860 -750 0 1 {name=l63 sig_type=std_logic lab=vl}
L 4 -80 -450 960 -450 {dash=5}
L 4 960 -450 960 -120 {dash=5}
L 4 960 -120 -80 -120 {dash=5}
L 4 -80 -120 -80 -450 {dash=5}
T {bias} -70 -445 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/npn13G2.sym} 120 -260 0 0 {name=QD1
model=npn13G2
spiceprefix=X
Nx=1}
N 140 -230 140 -210 {lab=gnd}
C {lab_pin.sym} 140 -210 0 1 {name=l71 sig_type=std_logic lab=gnd}
N 140 -260 160 -260 {lab=gnd}
C {lab_pin.sym} 160 -260 0 1 {name=l73 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 40 -320 0 0 {name=RBD1
w=0.5e-6
l=39.1e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
hide_texts=true}
N 40 -290 40 -260 {lab=bd}
N 40 -260 100 -260 {lab=bd}
N -20 -380 40 -380 {lab=ibias}
N 40 -380 140 -380 {lab=ibias}
N 140 -380 300 -380 {lab=ibias}
N 40 -350 40 -380 {lab=ibias}
N 140 -290 140 -380 {lab=ibias}
C {sg13g2_pr/rppd.sym} 300 -350 0 0 {name=RB1
w=0.5e-6
l=1.69e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
hide_texts=true}
N 300 -320 300 -300 {lab=b1}
C {lab_pin.sym} 300 -300 0 1 {name=l84 sig_type=std_logic lab=b1}
C {lab_pin.sym} -20 -380 0 0 {name=l85 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 40 -260 0 0 {name=l86 sig_type=std_logic lab=bd1}
T {RBD1 20 k (0.5 x 39.1 um)
= 20 x RB1: base drops
match at 1:20} -70 -220 0 0 0.25 0.25 {}
T {QD1 mirror diode:
300 uA gives
5.7 mA in Q1} 190 -300 0 0 0.25 0.25 {}
T {RB1 1.0 k (0.5 x 1.69 um):
base feed} 330 -430 0 0 0.25 0.25 {}
