unknown control command
V1 a 0 dc 1
R1 a 0 1k
.control
set num_threads=1
op
frobnicate 3
.endc
.end
