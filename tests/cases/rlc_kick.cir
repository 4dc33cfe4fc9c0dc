series RLC kicked by a step at 1 ns
* The envelope time constant is 2*L/R = 0.4 ns and the ring is at 31.8 GHz
V1 in 0 pwl(0 0 1n 0 1.001n 0.1)
R1 in a 5
L1 a b 1n
C1 b 0 25f
.control
set num_threads=1
tran 1p 4.5n 0 1p
wrdata rlc_kick.txt v(b)
.endc
.end
