matched 6 dB T attenuator between two 50 ohm ports
* Voltage ratio k = 2 gives S21 = 0.5 exactly. A parameter must not be
* called z0, because ngspice substitutes it into the port keyword.
.param zref=50 k=2
V1 in 0 dc 0 ac 1 portnum 1 z0 50
V2 out 0 dc 0 ac 1 portnum 2 z0 50
Ra in mid {zref*(k-1)/(k+1)}
Rb mid out {zref*(k-1)/(k+1)}
Rc mid 0 {2*zref*k/(k*k-1)}
.control
set num_threads=1
sp lin 11 10e9 50e9
let Rbase=50
wrs2p attenuator_6db.s2p
.endc
.end
