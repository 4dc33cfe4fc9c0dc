resistive divider that runs cleanly
V1 in 0 dc 1
R1 in out 1k
R2 out 0 3k
.control
set num_threads=1
op
print v(out)
.endc
.end
