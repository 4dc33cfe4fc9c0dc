matched unilateral transconductance stage
* S11 = S22 = 0, S12 = 0 and S21 = -25*gm = -5
V1 in 0 dc 0 ac 1 portnum 1 z0 50
V2 out 0 dc 0 ac 1 portnum 2 z0 50
Rin in 0 50
G1 out 0 in 0 0.2
Rout out 0 50
.control
set num_threads=1
sp lin 5 10e9 50e9
let Rbase=50
wrs2p unilateral.s2p
.endc
.end
