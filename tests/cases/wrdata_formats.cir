wrdata formats of an RC low-pass
* The pole is at 1/(2*pi*R1*C1) = 1.59 GHz
V1 in 0 dc 0 ac 1 sin(0 1 1e9)
R1 in out 1k
C1 out 0 0.1p
.control
set num_threads=1
ac lin 3 1e9 3e9
wrdata ac_plain.txt v(out) v(in)
set wr_vecnames
wrdata ac_names.txt v(out) v(in)
set wr_singlescale
wrdata ac_single_names.txt v(out) v(in)
unset wr_vecnames
wrdata ac_single.txt v(out) v(in)
tran 10p 1n
wrdata tran_single.txt v(out) v(in)
.endc
.end
