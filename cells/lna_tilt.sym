v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=ttrim0 dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=ttrim1 dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=ttrim2 dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=z dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=gnd dir=inout}
P 4 5 -60 -60 60 -60 60 60 -60 60 -60 -60 {}
L 4 -80 -30 -60 -30 {}
T {ttrim0} -55 -36 0 0 0.2 0.2 {}
L 4 -80 0 -60 0 {}
T {ttrim1} -55 -6 0 0 0.2 0.2 {}
L 4 -80 30 -60 30 {}
T {ttrim2} -55 24 0 0 0.2 0.2 {}
L 4 0 -80 0 -60 {}
T {z} 5 -78 0 0 0.2 0.2 {}
L 4 0 80 0 60 {}
T {gnd} 5 64 0 0 0.2 0.2 {}
T {@symname} -40 64 0 0 0.25 0.25 {}
T {@name} -40 -84 0 0 0.25 0.25 {}
