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
L 4 -100 -120 100 -120 {}
L 4 100 -120 100 120 {}
L 4 100 120 -100 120 {}
L 4 -100 120 -100 -120 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=rf_in dir=in sim_pinnumber=1}
L 4 -120 -80 -100 -80 {}
T {rf_in} -95 -86 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=lb_a dir=inout sim_pinnumber=2}
L 4 -120 -40 -100 -40 {}
T {lb_a} -95 -46 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=b1 dir=inout sim_pinnumber=3}
L 4 -120 0 -100 0 {}
T {b1} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=e1 dir=inout sim_pinnumber=4}
L 4 -120 40 -100 40 {}
T {e1} -95 34 0 0 0.2 0.2 {}
B 5 117.5 -82.5 122.5 -77.5 {name=x dir=out sim_pinnumber=5}
L 4 100 -80 120 -80 {}
T {x} 95 -86 0 1 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=vl dir=inout sim_pinnumber=6}
L 4 100 -40 120 -40 {}
T {vl} 95 -46 0 1 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=ibias dir=in sim_pinnumber=9}
L 4 -120 80 -100 80 {}
T {ibias} -95 74 0 0 0.2 0.2 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=vcc dir=inout sim_pinnumber=10}
L 4 0 -140 0 -120 {}
T {vcc} 4 -117 0 0 0.2 0.2 {}
B 5 -2.5 137.5 2.5 142.5 {name=gnd dir=inout sim_pinnumber=11}
L 4 0 140 0 120 {}
T {gnd} 4 102 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=b2 dir=inout sim_pinnumber=7}
L 4 100 0 120 0 {}
T {b2} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=cb1 dir=inout sim_pinnumber=8}
L 4 100 40 120 40 {}
T {cb1} 95 34 0 1 0.2 0.2 {}
T {@symname} -100 145 0 0 0.25 0.25 {}
T {@name} -100 -150 0 0 0.25 0.25 {}
