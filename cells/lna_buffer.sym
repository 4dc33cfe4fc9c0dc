v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -60 100 -60 {}
L 4 100 -60 100 60 {}
L 4 100 60 -100 60 {}
L 4 -100 60 -100 -60 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=z dir=in sim_pinnumber=1}
L 4 -120 -20 -100 -20 {}
T {z} -95 -26 0 0 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=rf_out dir=out sim_pinnumber=2}
L 4 100 -20 120 -20 {}
T {rf_out} 95 -26 0 1 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=ibias dir=in sim_pinnumber=3}
L 4 -120 20 -100 20 {}
T {ibias} -95 14 0 0 0.2 0.2 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vcc dir=inout sim_pinnumber=4}
L 4 0 -80 0 -60 {}
T {vcc} 4 -57 0 0 0.2 0.2 {}
B 5 -2.5 77.5 2.5 82.5 {name=gnd dir=inout sim_pinnumber=5}
L 4 0 80 0 60 {}
T {gnd} 4 42 0 0 0.2 0.2 {}
T {@symname} -100 85 0 0 0.25 0.25 {}
T {@name} -100 -90 0 0 0.25 0.25 {}
