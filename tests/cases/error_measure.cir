measurement that cannot be taken
V1 a 0 pulse(0 1 0 1n 1n 5n 10n)
R1 a 0 1k
.control
set num_threads=1
tran 0.1n 20n
meas tran crossing when v(a)=5 rise=1
.endc
.end
