v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 77.5 -32.5 82.5 -27.5 {name=ibias1 dir=inout}
B 5 77.5 -12.5 82.5 -7.5 {name=ibias2 dir=inout}
B 5 77.5 7.5 82.5 12.5 {name=ibias3 dir=inout}
B 5 77.5 27.5 82.5 32.5 {name=iref dir=inout}
B 5 -2.5 -72.5 2.5 -67.5 {name=vcc dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=gnd dir=inout}
P 4 5 -60 -50 60 -50 60 50 -60 50 -60 -50 {}
L 4 60 -30 80 -30 {}
T {ibias1} 55 -36 0 1 0.2 0.2 {}
L 4 60 -10 80 -10 {}
T {ibias2} 55 -16 0 1 0.2 0.2 {}
L 4 60 10 80 10 {}
T {ibias3} 55 4 0 1 0.2 0.2 {}
L 4 60 30 80 30 {}
T {iref} 55 24 0 1 0.2 0.2 {}
L 4 0 -70 0 -50 {}
T {vcc} 5 -68 0 0 0.2 0.2 {}
L 4 0 70 0 50 {}
T {gnd} 5 54 0 0 0.2 0.2 {}
T {@symname} -40 54 0 0 0.25 0.25 {}
T {@name} -40 -74 0 0 0.25 0.25 {}
