v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_reference} -400 -900 0 0 0.6 0.6 {}
T {The kit's sg13_hv model computes junction areas and perimeters from w and ng while as=0 (before layout), so the symbol defaults stand.} -400 -840 0 0 0.25 0.25 {}
C {devices/iopin.sym} -380 -760 0 0 {name=p1 lab=ibias1}
C {devices/iopin.sym} -380 -730 0 0 {name=p2 lab=ibias2}
C {devices/iopin.sym} -380 -700 0 0 {name=p3 lab=ibias3}
C {devices/iopin.sym} -380 -670 0 0 {name=p4 lab=iref}
C {devices/iopin.sym} -380 -640 0 0 {name=p5 lab=vcc}
C {devices/iopin.sym} -380 -610 0 0 {name=p6 lab=gnd}
T {beta multiplier} 0 -800 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -650 0 0 {name=MP3 w=100u l=2u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -620 0 1 {name=l7 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} -20 -650 0 0 {name=l8 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 20 -680 0 1 {name=l9 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 20 -650 0 1 {name=l10 sig_type=std_logic lab=vcc}
T {PMOS unit of 50 uA, W/L 50, saturated down to 0.25 V VSD} 110 -680 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -650 0 0 {name=MP4 w=100u l=2u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -620 0 1 {name=l11 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 580 -650 0 0 {name=l12 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 620 -680 0 1 {name=l13 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 620 -650 0 1 {name=l14 sig_type=std_logic lab=vcc}
T {diode of the PMOS gate line, same unit} 710 -680 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -450 0 0 {name=MN1 w=50u l=2u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -480 0 1 {name=l15 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} -20 -450 0 0 {name=l16 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 20 -420 0 1 {name=l17 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 20 -450 0 1 {name=l18 sig_type=std_logic lab=gnd}
T {NMOS unit of 50 uA in moderate inversion, five 10 um fingers} 110 -480 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -450 0 0 {name=MN2[3:0] w=50u l=2u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -480 0 1 {name=l19 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 580 -450 0 0 {name=l20 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 620 -420 0 1 {name=l21 sig_type=std_logic lab=core_sense}
C {devices/lab_pin.sym} 620 -450 0 1 {name=l22 sig_type=std_logic lab=gnd}
T {four units against one in MN1 set the core current with RCORE} 710 -480 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 600 -300 0 0 {name=RCORE w=2e-6 l=14.4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 -330 0 0 {name=l23 sig_type=std_logic lab=core_sense}
C {devices/lab_pin.sym} 600 -270 0 0 {name=l24 sig_type=std_logic lab=gnd}
T {1.9 kOhm for 50 uA a branch at 27 C, 2 um wide for matching} 710 -330 0 0 0.2 0.2 {layer=8}
T {start-up} 1200 -800 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -650 0 0 {name=MPULL w=0.3u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -620 0 1 {name=l25 sig_type=std_logic lab=startup_gate}
C {devices/lab_pin.sym} 1180 -650 0 0 {name=l26 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 1220 -680 0 1 {name=l27 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1220 -650 0 1 {name=l28 sig_type=std_logic lab=vcc}
T {weak pull-up, its gate on ngate leaves a few nA once the core runs} 1310 -680 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -450 0 0 {name=MDETECT w=0.3u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -480 0 1 {name=l29 sig_type=std_logic lab=startup_gate}
C {devices/lab_pin.sym} 1180 -450 0 0 {name=l30 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 1220 -420 0 1 {name=l31 sig_type=std_logic lab=startup_sense}
C {devices/lab_pin.sym} 1220 -450 0 1 {name=l32 sig_type=std_logic lab=gnd}
T {0.12 % of MN1, beats MPULL only once the core carries tens of uA} 1310 -480 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 1200 -300 0 0 {name=RSENSE w=0.5e-6 l=20e-6 model=rppd body=gnd spiceprefix=X b=1 m=1}
C {devices/lab_pin.sym} 1200 -330 0 0 {name=l33 sig_type=std_logic lab=startup_sense}
C {devices/lab_pin.sym} 1200 -270 0 0 {name=l34 sig_type=std_logic lab=gnd}
T {21 kOhm turns the settled leg current into a voltage on startup_sense} 1310 -330 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -450 0 0 {name=MKICK w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -480 0 1 {name=l35 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1780 -450 0 0 {name=l36 sig_type=std_logic lab=startup_gate}
C {devices/lab_pin.sym} 1820 -420 0 1 {name=l37 sig_type=std_logic lab=startup_kick}
C {devices/lab_pin.sym} 1820 -450 0 1 {name=l38 sig_type=std_logic lab=gnd}
T {pulls the PMOS gate line down until the core runs} 1910 -480 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 1800 -300 0 0 {name=RKICK w=0.5e-6 l=20e-6 model=rppd body=gnd spiceprefix=X b=1 m=1}
C {devices/lab_pin.sym} 1800 -330 0 0 {name=l39 sig_type=std_logic lab=startup_kick}
C {devices/lab_pin.sym} 1800 -270 0 0 {name=l40 sig_type=std_logic lab=gnd}
T {21 kOhm limits the kick to about 20 uA and shows it on startup_kick} 1910 -330 0 0 0.2 0.2 {layer=8}
T {outputs} 0 -150 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MOUT1[5:0] w=100u l=2u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l41 sig_type=std_logic lab=ibias1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l42 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l43 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 20 0 0 1 {name=l44 sig_type=std_logic lab=vcc}
T {six units, 300 uA into the stage-1 mirror diode} 110 -30 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MOUT2[1:0] w=100u l=2u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 1 {name=l45 sig_type=std_logic lab=ibias2}
C {devices/lab_pin.sym} 580 0 0 0 {name=l46 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l47 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 620 0 0 1 {name=l48 sig_type=std_logic lab=vcc}
T {two units, 100 uA: keeps the null inside the trim span} 710 -30 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MOUT3[3:0] w=100u l=2u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l49 sig_type=std_logic lab=ibias3}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l50 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l51 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l52 sig_type=std_logic lab=vcc}
T {four units, 200 uA into the buffer replica with 0.3 V of headroom} 1310 -30 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=MSINK w=10u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l53 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l54 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l55 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l56 sig_type=std_logic lab=gnd}
T {one finger of MN1, 10 uA out of the DAC diode} 1910 -30 0 0 0.2 0.2 {layer=8}
