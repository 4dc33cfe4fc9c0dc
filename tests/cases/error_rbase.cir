two-port written without a reference resistance
V1 in 0 dc 0 ac 1 portnum 1 z0 50
V2 out 0 dc 0 ac 1 portnum 2 z0 50
R1 in out 50
.control
set num_threads=1
sp lin 3 10e9 30e9
wrs2p no_rbase.s2p
.endc
.end
