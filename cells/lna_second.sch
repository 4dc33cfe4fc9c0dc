v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {lna_second: stage 2 cascode and notch return} -300 -1040 0 0 0.5 0.5 {}
C {ipin.sym} -260 -900 0 0 {name=p1 lab=x}
C {iopin.sym} -260 -860 0 0 {name=p2 lab=fb}
C {iopin.sym} -260 -820 0 0 {name=p3 lab=e3}
C {opin.sym} -260 -780 0 0 {name=p4 lab=z}
C {iopin.sym} -260 -740 0 0 {name=p5 lab=vz}
C {iopin.sym} -260 -580 0 0 {name=p9 lab=b4}
C {iopin.sym} -260 -540 0 0 {name=p10 lab=cb2}
C {ipin.sym} -260 -700 0 0 {name=p6 lab=ibias}
C {iopin.sym} -260 -660 0 0 {name=p7 lab=vcc}
C {iopin.sym} -260 -620 0 0 {name=p8 lab=gnd}
L 4 -80 -980 1040 -980 {dash=5}
L 4 1040 -980 1040 -470 {dash=5}
L 4 1040 -470 -80 -470 {dash=5}
L 4 -80 -470 -80 -980 {dash=5}
T {signal path} -70 -975 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 0 -560 3 0 {name=CM2
model=cap_cmim
w=11.6e-6
l=11.6e-6
m=1
spiceprefix=X
hide_texts=true}
N -30 -560 -50 -560 {lab=x}
C {lab_pin.sym} -50 -560 0 0 {name=l16 sig_type=std_logic lab=x}
N 30 -560 220 -560 {lab=b3}
N 220 -560 380 -560 {lab=b3}
C {lab_pin.sym} 220 -560 0 1 {name=l19 sig_type=std_logic lab=b3}
T {CM2 202 fF (11.6 um square):
small, so X sees little of Q3
and the null sits mid-span} -70 -535 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 400 -560 0 0 {name=Q3[23:0]
model=npn13G2
spiceprefix=X
Nx=1}
N 420 -530 420 -510 {lab=e3}
C {lab_pin.sym} 420 -510 0 1 {name=l23 sig_type=std_logic lab=e3}
N 420 -560 440 -560 {lab=gnd}
C {lab_pin.sym} 440 -560 0 1 {name=l25 sig_type=std_logic lab=gnd}
T {Q3, Q4: 24 units each, one
current, 2.8 to 6.2 mA for
120 to 270 uA in: 0.26 mA per
unit at most, VBC 0.34 V
at ss_cold} 640 -600 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 400 -720 0 0 {name=Q4[23:0]
model=npn13G2
spiceprefix=X
Nx=1}
N 420 -750 420 -770 {lab=z}
C {lab_pin.sym} 420 -770 0 1 {name=l29 sig_type=std_logic lab=z}
N 420 -720 440 -720 {lab=gnd}
C {lab_pin.sym} 440 -720 0 1 {name=l31 sig_type=std_logic lab=gnd}
N 420 -690 420 -640 {lab=y}
N 420 -640 420 -590 {lab=y}
C {lab_pin.sym} 420 -640 0 0 {name=l34 sig_type=std_logic lab=y}
C {sg13g2_pr/cap_cmim.sym} 560 -640 1 0 {name=C2
model=cap_cmim
w=6.4e-6
l=6.4e-6
m=1
spiceprefix=X
hide_texts=true}
N 590 -640 610 -640 {lab=fb}
C {lab_pin.sym} 610 -640 0 1 {name=l37 sig_type=std_logic lab=fb}
N 530 -640 420 -640 {lab=y}
T {C2 62 fF (6.4 um square):
notch capacitor, returns the
stopband to Y; with L2 350 pH
it puts the peaks on the bands} 490 -720 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 240 -840 0 0 {name=RCB2
w=16e-6
l=1e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
hide_texts=true}
N 240 -870 240 -890 {lab=vcc}
C {lab_pin.sym} 240 -890 0 1 {name=l42 sig_type=std_logic lab=vcc}
T {RCB2 20 ohm (16 x 1 um):
stiff cascode base, so cb2
sags less in overdrive} 60 -955 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 240 -700 0 0 {name=CCB2
model=cap_cmim
w=36e-6
l=36e-6
m=1
spiceprefix=X}
N 240 -670 240 -650 {lab=gnd}
C {lab_pin.sym} 240 -650 0 1 {name=l46 sig_type=std_logic lab=gnd}
T {1.95 pF: cascode
base AC ground} 100 -620 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 400 -600 0 0 {name=RSNUB
w=7e-6
l=0.5e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
hide_texts=true}
N 400 -630 400 -650 {lab=b4}
C {lab_pin.sym} 400 -650 0 1 {name=l65 sig_type=std_logic lab=b4}
N 400 -570 400 -550 {lab=snub}
C {lab_pin.sym} 400 -550 0 1 {name=l66 sig_type=std_logic lab=snub}
C {sg13g2_pr/cap_cmim.sym} 400 -500 0 0 {name=CSNUB
model=cap_cmim
w=6e-6
l=20e-6
m=1
spiceprefix=X}
N 400 -530 400 -550 {lab=snub}
N 400 -470 400 -450 {lab=gnd}
C {lab_pin.sym} 400 -450 0 1 {name=l67 sig_type=std_logic lab=gnd}
T {RSNUB 28 ohm (7 x 0.5 um), CSNUB
0.2 pF: damp Q4's base bars, whose
inductance leaves the common-base
input ringing near 170 GHz at ff_cold} 440 -600 0 0 0.25 0.25 {}
N 240 -810 240 -770 {lab=cb2}
N 240 -770 240 -730 {lab=cb2}
N 240 -770 320 -770 {lab=cb2}
N 320 -720 380 -720 {lab=b4}
C {lab_pin.sym} 320 -720 0 0 {name=l64 sig_type=std_logic lab=b4}
C {lab_pin.sym} 320 -770 0 1 {name=l53 sig_type=std_logic lab=cb2}
C {sg13g2_pr/rppd.sym} 860 -840 2 0 {name=RL
w=2.0e-6
l=1e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
hide_texts=true}
N 860 -810 860 -790 {lab=z}
C {lab_pin.sym} 860 -790 0 1 {name=l56 sig_type=std_logic lab=z}
N 860 -870 860 -890 {lab=vz}
C {lab_pin.sym} 860 -890 0 1 {name=l58 sig_type=std_logic lab=vz}
T {RL 164 ohm (2.0 x 1 um) across L4:
sets the load Q with the drawn tilt bank's
loss, and carries no DC, so z rests at vz} 700 -955 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 960 -840 2 0 {name=RZ
w=12e-6
l=1e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
hide_texts=true}
N 960 -810 960 -790 {lab=vz}
C {lab_pin.sym} 960 -790 0 1 {name=l60 sig_type=std_logic lab=vz}
N 960 -870 960 -890 {lab=vcc}
C {lab_pin.sym} 960 -890 0 1 {name=l61 sig_type=std_logic lab=vcc}
C {sg13g2_pr/cap_cmim.sym} 960 -700 0 0 {name=CZ
model=cap_cmim
w=28e-6
l=28e-6
m=1
spiceprefix=X}
N 960 -730 960 -750 {lab=vz}
C {lab_pin.sym} 960 -750 0 1 {name=l62 sig_type=std_logic lab=vz}
N 960 -670 960 -650 {lab=gnd}
C {lab_pin.sym} 960 -650 0 1 {name=l63 sig_type=std_logic lab=gnd}
T {RZ 27 ohm (12 x 1 um), CZ 0.95 pF:
L4 returns to vz, 0.07 to 0.16 V
under vcc by code. CZ is small so
that vz drops with the rectified
current within the first cycles
of a large input, before Z rings up} 1000 -955 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 880 -560 0 0 {name=QC3[1:0]
model=npn13G2
spiceprefix=X
Nx=1}
N 900 -590 900 -610 {lab=y}
C {lab_pin.sym} 900 -610 0 1 {name=l90 sig_type=std_logic lab=y}
N 860 -560 840 -560 {lab=bc}
C {lab_pin.sym} 840 -560 0 0 {name=l91 sig_type=std_logic lab=bc}
N 900 -530 900 -510 {lab=e3}
C {lab_pin.sym} 900 -510 0 1 {name=l92 sig_type=std_logic lab=e3}
N 900 -560 920 -560 {lab=gnd}
C {lab_pin.sym} 920 -560 0 1 {name=l93 sig_type=std_logic lab=gnd}
T {QC3 clamp, two units as a VBE
multiplier, 1.3 VBE from y to e3:
off at rest up to 0.84 V at 1.6 V
and 85 C; holds Q3's VCE when Q4
cuts off and C2 drives y up} 930 -640 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 760 -620 0 0 {name=RC1
w=0.5e-6
l=5.8e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
hide_texts=true}
N 760 -650 760 -670 {lab=y}
C {lab_pin.sym} 760 -670 0 1 {name=l94 sig_type=std_logic lab=y}
N 760 -590 760 -570 {lab=bc}
C {lab_pin.sym} 760 -570 0 1 {name=l95 sig_type=std_logic lab=bc}
C {sg13g2_pr/rppd.sym} 760 -520 0 0 {name=RC2
w=0.5e-6
l=19e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
hide_texts=true}
N 760 -550 760 -570 {lab=bc}
N 760 -490 760 -470 {lab=gnd}
C {lab_pin.sym} 760 -470 0 1 {name=l96 sig_type=std_logic lab=gnd}
T {RC1 3.1 k (5.8 x 0.5 um),
RC2 9.8 k (19 x 0.5 um):
ratio sets 1.3 VBE, 60 uA} 780 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 680 -620 0 0 {name=CC1
model=cap_cmim
w=4e-6
l=4e-6
m=1
spiceprefix=X}
N 680 -650 680 -670 {lab=y}
C {lab_pin.sym} 680 -670 0 1 {name=l97 sig_type=std_logic lab=y}
N 680 -590 680 -570 {lab=bc}
C {lab_pin.sym} 680 -570 0 1 {name=l98 sig_type=std_logic lab=bc}
T {CC1 25 fF (4 um square):
speeds bc up with y, so the
clamp acts within a cycle} 560 -560 0 0 0.25 0.25 {}
L 4 -80 -450 1040 -450 {dash=5}
L 4 1040 -450 1040 -60 {dash=5}
L 4 1040 -60 -80 -60 {dash=5}
L 4 -80 -60 -80 -450 {dash=5}
T {bias} -70 -445 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/npn13G2.sym} 120 -260 0 0 {name=QD2
model=npn13G2
spiceprefix=X
Nx=1}
N 140 -230 140 -210 {lab=gnd}
C {lab_pin.sym} 140 -210 0 1 {name=l67 sig_type=std_logic lab=gnd}
N 140 -260 160 -260 {lab=gnd}
C {lab_pin.sym} 160 -260 0 1 {name=l69 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 40 -320 0 0 {name=RBD2
w=0.5e-6
l=47e-6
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
C {sg13g2_pr/rppd.sym} 300 -350 0 0 {name=RB2
w=0.5e-6
l=1.69e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
hide_texts=true}
N 300 -320 300 -300 {lab=b3}
C {lab_pin.sym} 300 -300 0 1 {name=l80 sig_type=std_logic lab=b3}
N -60 -380 -20 -380 {lab=ibias}
C {lab_pin.sym} -60 -380 0 0 {name=l82 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 40 -260 0 0 {name=l88 sig_type=std_logic lab=bd2}
T {RBD2 24 k (0.5 x 47 um)
= 24 x RB2} 40 -430 0 0 0.25 0.25 {}
T {QD2 mirror diode:
reference plus trim
current on ibias set
Q3 and Q4 near 23 x} 190 -300 0 0 0.25 0.25 {}
T {RB2 1.0 k (0.5 x 1.69 um):
base feed} 330 -430 0 0 0.25 0.25 {}
