v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=iref dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=trim0 dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=trim1 dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=trim2 dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=trim3 dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=itrim dir=inout}
B 5 -2.5 -82.5 2.5 -77.5 {name=vcc dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=gnd dir=inout}
P 4 5 -60 -60 60 -60 60 60 -60 60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
T {iref} -55 -46 0 0 0.2 0.2 {}
L 4 -80 -20 -60 -20 {}
T {trim0} -55 -26 0 0 0.2 0.2 {}
L 4 -80 0 -60 0 {}
T {trim1} -55 -6 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
T {trim2} -55 14 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
T {trim3} -55 34 0 0 0.2 0.2 {}
L 4 60 -40 80 -40 {}
T {itrim} 55 -46 0 1 0.2 0.2 {}
L 4 0 -80 0 -60 {}
T {vcc} 5 -78 0 0 0.2 0.2 {}
L 4 0 80 0 60 {}
T {gnd} 5 64 0 0 0.2 0.2 {}
T {@symname} -40 64 0 0 0.25 0.25 {}
T {@name} -40 -84 0 0 0.25 0.25 {}
