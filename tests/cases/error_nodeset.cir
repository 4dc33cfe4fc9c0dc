nodeset on a node that is not in the circuit
V1 a 0 dc 1
R1 a 0 1k
.nodeset v(b)=0.5
.control
set num_threads=1
op
.endc
.end
