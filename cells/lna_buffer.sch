v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {lna_buffer: emitter follower} -300 -1040 0 0 0.5 0.5 {}
C {ipin.sym} -260 -900 0 0 {name=p1 lab=z}
C {opin.sym} -260 -860 0 0 {name=p2 lab=rf_out}
C {ipin.sym} -260 -820 0 0 {name=p3 lab=ibias}
C {iopin.sym} -260 -780 0 0 {name=p4 lab=vcc}
C {iopin.sym} -260 -740 0 0 {name=p5 lab=gnd}
L 4 -80 -980 1000 -980 {dash=5}
L 4 1000 -980 1000 -330 {dash=5}
L 4 1000 -330 -80 -330 {dash=5}
L 4 -80 -330 -80 -980 {dash=5}
T {signal path} -70 -975 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 0 -560 3 0 {name=CB
model=cap_cmim
w=16.3e-6
l=16.3e-6
m=1
spiceprefix=X
hide_texts=true}
N -30 -560 -50 -560 {lab=z}
C {lab_pin.sym} -50 -560 0 0 {name=l13 sig_type=std_logic lab=z}
N 30 -560 220 -560 {lab=b5}
N 220 -560 380 -560 {lab=b5}
C {lab_pin.sym} 220 -560 0 1 {name=l16 sig_type=std_logic lab=b5}
T {CB 0.40 pF (16.3 um square):
Q5 sees 0.91 of Z} -70 -535 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 400 -560 0 0 {name=Q5[7:0]
model=npn13G2
spiceprefix=X
Nx=1}
N 420 -560 440 -560 {lab=gnd}
C {lab_pin.sym} 440 -560 0 1 {name=l20 sig_type=std_logic lab=gnd}
T {8 units at 1.3 mA
into 50 ohm} 490 -645 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 420 -760 0 0 {name=RC5
w=20e-6
l=3.5e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
hide_texts=true}
N 420 -790 420 -810 {lab=vcc}
C {lab_pin.sym} 420 -810 0 1 {name=l24 sig_type=std_logic lab=vcc}
N 420 -730 420 -660 {lab=c5}
N 420 -660 420 -590 {lab=c5}
N 420 -660 700 -660 {lab=c5}
N 700 -660 700 -650 {lab=c5}
C {lab_pin.sym} 420 -660 0 0 {name=l29 sig_type=std_logic lab=c5}
T {RC5 49 ohm (20 x 3.5 um):
drops 0.5 V, so VCE stays under
1.4 V when c5 rises in the onset
of a full input} 460 -860 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 700 -620 0 0 {name=CC5
model=cap_cmim
w=36e-6
l=36e-6
m=1
spiceprefix=X}
N 700 -590 700 -570 {lab=gnd}
C {lab_pin.sym} 700 -570 0 1 {name=l33 sig_type=std_logic lab=gnd}
T {1.95 pF: collector
AC ground} 780 -700 0 0 0.25 0.25 {}
N 420 -530 420 -480 {lab=e5}
N 420 -480 570 -480 {lab=e5}
C {lab_pin.sym} 420 -480 0 0 {name=l37 sig_type=std_logic lab=e5}
C {sg13g2_pr/rppd.sym} 420 -420 0 0 {name=RE
w=20e-6
l=1.67e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
hide_texts=true}
N 420 -390 420 -370 {lab=gnd}
C {lab_pin.sym} 420 -370 0 1 {name=l40 sig_type=std_logic lab=gnd}
N 420 -450 420 -480 {lab=e5}
T {RE 25 ohm (20 x 1.67 um):
sinks 10 mA at 0.26 V} 460 -420 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 600 -480 3 0 {name=COUT
model=cap_cmim
w=23e-6
l=23e-6
m=1
spiceprefix=X
hide_texts=true}
N 630 -480 650 -480 {lab=rf_out}
C {lab_pin.sym} 650 -480 0 1 {name=l45 sig_type=std_logic lab=rf_out}
T {COUT 0.80 pF (23 um square):
8 ohm at 24.5 GHz} 640 -540 0 0 0.25 0.25 {}
L 4 -80 -310 1000 -310 {dash=5}
L 4 1000 -310 1000 60 {dash=5}
L 4 1000 60 -80 60 {dash=5}
L 4 -80 60 -80 -310 {dash=5}
T {replica bias} -70 -305 0 0 0.3 0.3 {layer=4}
N -20 -240 40 -240 {lab=ibias}
N 40 -240 140 -240 {lab=ibias}
N 140 -240 340 -240 {lab=ibias}
C {lab_pin.sym} -20 -240 0 0 {name=l55 sig_type=std_logic lab=ibias}
C {sg13g2_pr/npn13G2.sym} 120 -140 0 0 {name=QR
model=npn13G2
spiceprefix=X
Nx=1}
N 140 -140 160 -140 {lab=gnd}
C {lab_pin.sym} 160 -140 0 1 {name=l58 sig_type=std_logic lab=gnd}
N 140 -170 140 -240 {lab=ibias}
C {sg13g2_pr/rppd.sym} 40 -190 0 0 {name=RRB
w=0.5e-6
l=78.5e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
hide_texts=true}
N 40 -220 40 -240 {lab=ibias}
N 40 -160 40 -140 {lab=br}
N 40 -140 100 -140 {lab=br}
C {lab_pin.sym} 40 -140 0 0 {name=l64 sig_type=std_logic lab=br}
C {sg13g2_pr/rppd.sym} 140 -50 0 0 {name=RRER
w=0.5e-6
l=3.3e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
hide_texts=true}
N 140 -20 140 0 {lab=gnd}
C {lab_pin.sym} 140 0 0 1 {name=l67 sig_type=std_logic lab=gnd}
N 140 -110 140 -95 {lab=er}
N 140 -95 140 -80 {lab=er}
C {lab_pin.sym} 140 -95 0 1 {name=l70 sig_type=std_logic lab=er}
T {QR replica, 1 unit:
200 uA sets Q5
near 50 x} 200 -170 0 0 0.25 0.25 {}
T {RRB 40 k (0.5 x 78.5 um)
= 40 x RB5: base drops
nearly match} -70 -90 0 0 0.25 0.25 {}
T {RRER 1.84 k (0.5 x 3.3 um):
its 0.37 V stands for RE's
drop and the VBE step
between the densities} 200 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 340 -190 0 0 {name=RB5
w=0.5e-6
l=1.69e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
hide_texts=true}
N 340 -160 340 -140 {lab=b5}
C {lab_pin.sym} 340 -140 0 1 {name=l76 sig_type=std_logic lab=b5}
N 340 -220 340 -240 {lab=ibias}
T {RB5 1.0 k (0.5 x 1.69 um):
base feed} 380 -260 0 0 0.25 0.25 {}
