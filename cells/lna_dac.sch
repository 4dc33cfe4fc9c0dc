v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_dac} -400 -900 0 0 0.6 0.6 {}
T {The kit's sg13_hv model computes junction areas and perimeters from w and ng while as=0 (before layout), so the symbol defaults stand.} -400 -840 0 0 0.25 0.25 {}
C {devices/iopin.sym} -380 -760 0 0 {name=p1 lab=iref}
C {devices/ipin.sym} -380 -730 0 0 {name=p2 lab=trim0}
C {devices/ipin.sym} -380 -700 0 0 {name=p3 lab=trim1}
C {devices/ipin.sym} -380 -670 0 0 {name=p4 lab=trim2}
C {devices/ipin.sym} -380 -640 0 0 {name=p5 lab=trim3}
C {devices/iopin.sym} -380 -610 0 0 {name=p6 lab=itrim}
C {devices/iopin.sym} -380 -580 0 0 {name=p7 lab=vcc}
C {devices/iopin.sym} -380 -550 0 0 {name=p8 lab=gnd}
T {reference diode} 0 -800 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -650 0 0 {name=MSWD w=5u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -620 0 1 {name=l9 sig_type=std_logic lab=diode_source}
C {devices/lab_pin.sym} -20 -650 0 0 {name=l10 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 20 -680 0 1 {name=l11 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 20 -650 0 1 {name=l12 sig_type=std_logic lab=vcc}
T {always on, copies the switch drop of every unit} 110 -680 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -450 0 0 {name=MDIODE w=20u l=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -420 0 1 {name=l13 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} -20 -450 0 0 {name=l14 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 20 -480 0 1 {name=l15 sig_type=std_logic lab=diode_source}
C {devices/lab_pin.sym} 20 -450 0 1 {name=l16 sig_type=std_logic lab=vcc}
T {one unit, takes iref (10 uA)} 110 -480 0 0 0.2 0.2 {layer=8}
T {binary units} 600 -800 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -650 0 0 {name=MSW0[0:0] w=5u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -620 0 1 {name=l17 sig_type=std_logic lab=source0}
C {devices/lab_pin.sym} 580 -650 0 0 {name=l18 sig_type=std_logic lab=trim0_n}
C {devices/lab_pin.sym} 620 -680 0 1 {name=l19 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 620 -650 0 1 {name=l20 sig_type=std_logic lab=vcc}
T {bit 0 switches, one per unit on the source side (no body effect), 20 mV drop} 710 -680 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -450 0 0 {name=MU0[0:0] w=20u l=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -420 0 1 {name=l21 sig_type=std_logic lab=itrim}
C {devices/lab_pin.sym} 580 -450 0 0 {name=l22 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 620 -480 0 1 {name=l23 sig_type=std_logic lab=source0}
C {devices/lab_pin.sym} 620 -450 0 1 {name=l24 sig_type=std_logic lab=vcc}
T {1 unit of 10 uA, 40 um2 of gate each for matching} 710 -480 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -650 0 0 {name=MSW1[1:0] w=5u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -620 0 1 {name=l25 sig_type=std_logic lab=source1}
C {devices/lab_pin.sym} 1180 -650 0 0 {name=l26 sig_type=std_logic lab=trim1_n}
C {devices/lab_pin.sym} 1220 -680 0 1 {name=l27 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1220 -650 0 1 {name=l28 sig_type=std_logic lab=vcc}
T {bit 1 switches, one per unit on the source side (no body effect), 20 mV drop} 1310 -680 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -450 0 0 {name=MU1[1:0] w=20u l=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -420 0 1 {name=l29 sig_type=std_logic lab=itrim}
C {devices/lab_pin.sym} 1180 -450 0 0 {name=l30 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1220 -480 0 1 {name=l31 sig_type=std_logic lab=source1}
C {devices/lab_pin.sym} 1220 -450 0 1 {name=l32 sig_type=std_logic lab=vcc}
T {2 units of 10 uA, 40 um2 of gate each for matching} 1310 -480 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -650 0 0 {name=MSW2[3:0] w=5u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -620 0 1 {name=l33 sig_type=std_logic lab=source2}
C {devices/lab_pin.sym} 1780 -650 0 0 {name=l34 sig_type=std_logic lab=trim2_n}
C {devices/lab_pin.sym} 1820 -680 0 1 {name=l35 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1820 -650 0 1 {name=l36 sig_type=std_logic lab=vcc}
T {bit 2 switches, one per unit on the source side (no body effect), 20 mV drop} 1910 -680 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -450 0 0 {name=MU2[3:0] w=20u l=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -420 0 1 {name=l37 sig_type=std_logic lab=itrim}
C {devices/lab_pin.sym} 1780 -450 0 0 {name=l38 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1820 -480 0 1 {name=l39 sig_type=std_logic lab=source2}
C {devices/lab_pin.sym} 1820 -450 0 1 {name=l40 sig_type=std_logic lab=vcc}
T {4 units of 10 uA, 40 um2 of gate each for matching} 1910 -480 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -650 0 0 {name=MSW3[7:0] w=5u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -620 0 1 {name=l41 sig_type=std_logic lab=source3}
C {devices/lab_pin.sym} 2380 -650 0 0 {name=l42 sig_type=std_logic lab=trim3_n}
C {devices/lab_pin.sym} 2420 -680 0 1 {name=l43 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 2420 -650 0 1 {name=l44 sig_type=std_logic lab=vcc}
T {bit 3 switches, one per unit on the source side (no body effect), 20 mV drop} 2510 -680 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -450 0 0 {name=MU3[7:0] w=20u l=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -420 0 1 {name=l45 sig_type=std_logic lab=itrim}
C {devices/lab_pin.sym} 2380 -450 0 0 {name=l46 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 2420 -480 0 1 {name=l47 sig_type=std_logic lab=source3}
C {devices/lab_pin.sym} 2420 -450 0 1 {name=l48 sig_type=std_logic lab=vcc}
T {8 units of 10 uA, 40 um2 of gate each for matching} 2510 -480 0 0 0.2 0.2 {layer=8}
T {switch drivers} 0 -250 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=MINVP0 w=1u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l49 sig_type=std_logic lab=trim0_n}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l50 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l51 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l52 sig_type=std_logic lab=vcc}
T {twice the NMOS width, a high pin turns its switches on} 110 -130 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MINVN0 w=0.5u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l53 sig_type=std_logic lab=trim0_n}
C {devices/lab_pin.sym} -20 100 0 0 {name=l54 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} 20 130 0 1 {name=l55 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 20 100 0 1 {name=l56 sig_type=std_logic lab=gnd}
T {2 um long, so the switch gates move in tens of ns and kick the bias line less} 110 70 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -100 0 0 {name=MINVP1 w=1u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l57 sig_type=std_logic lab=trim1_n}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l58 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l59 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l60 sig_type=std_logic lab=vcc}
T {twice the NMOS width, a high pin turns its switches on} 710 -130 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 100 0 0 {name=MINVN1 w=0.5u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 1 {name=l61 sig_type=std_logic lab=trim1_n}
C {devices/lab_pin.sym} 580 100 0 0 {name=l62 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 620 130 0 1 {name=l63 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 620 100 0 1 {name=l64 sig_type=std_logic lab=gnd}
T {2 um long, so the switch gates move in tens of ns and kick the bias line less} 710 70 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -100 0 0 {name=MINVP2 w=1u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=l65 sig_type=std_logic lab=trim2_n}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l66 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l67 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=l68 sig_type=std_logic lab=vcc}
T {twice the NMOS width, a high pin turns its switches on} 1310 -130 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 100 0 0 {name=MINVN2 w=0.5u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 70 0 1 {name=l69 sig_type=std_logic lab=trim2_n}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l70 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l71 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l72 sig_type=std_logic lab=gnd}
T {2 um long, so the switch gates move in tens of ns and kick the bias line less} 1310 70 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -100 0 0 {name=MINVP3 w=1u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -70 0 1 {name=l73 sig_type=std_logic lab=trim3_n}
C {devices/lab_pin.sym} 1780 -100 0 0 {name=l74 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 1820 -130 0 1 {name=l75 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1820 -100 0 1 {name=l76 sig_type=std_logic lab=vcc}
T {twice the NMOS width, a high pin turns its switches on} 1910 -130 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 100 0 0 {name=MINVN3 w=0.5u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 70 0 1 {name=l77 sig_type=std_logic lab=trim3_n}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l78 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 1820 130 0 1 {name=l79 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1820 100 0 1 {name=l80 sig_type=std_logic lab=gnd}
T {2 um long, so the switch gates move in tens of ns and kick the bias line less} 1910 70 0 0 0.2 0.2 {layer=8}
