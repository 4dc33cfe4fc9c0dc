two tones summed by a resistive network
* v(out) = (v(a) + v(b))/2, so the tones arrive at 0.5 V and 10 mV peak.
* The 2 ns window holds 49 periods of 24.5 GHz and 51 periods of 25.5 GHz.
Va a 0 dc 0 sin(0 1 24.5e9)
Vb b 0 dc 0 sin(0 0.02 25.5e9)
Ra a out 1k
Rb b out 1k
.control
set num_threads=1
tran 1p 3n 0 1.5p
wrdata two_tone_sum.txt v(out)
.endc
.end
