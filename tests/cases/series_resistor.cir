50 ohm series resistor between two 50 ohm ports
V1 in 0 dc 0 ac 1 portnum 1 z0 50
V2 out 0 dc 0 ac 1 portnum 2 z0 50
R1 in out 50
.control
set num_threads=1
sp lin 11 10e9 50e9
let Rbase=50
wrs2p series_resistor.s2p
.endc
.end
