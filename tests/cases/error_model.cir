transistor with a model from no kit
V1 c 0 dc 1
Q1 c c 0 nokit_npn
.control
set num_threads=1
op
.endc
.end
