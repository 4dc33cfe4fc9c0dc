noise of matched resistive pads
* The source and load resistors are noiseless, so the output noise is the
* noise added by each pad. Both pads are simulated at T0 = 290 K.
.param zref=50 k6=2 k10={sqrt(10)}
.temp 16.85

V6 src6 0 dc 0 ac 1
Rs6 src6 in6 {zref} noisy=0
Ra6 in6 mid6 {zref*(k6-1)/(k6+1)}
Rb6 mid6 out6 {zref*(k6-1)/(k6+1)}
Rc6 mid6 0 {2*zref*k6/(k6*k6-1)}
Rl6 out6 0 {zref} noisy=0

V10 src10 0 dc 0 ac 1
Rs10 src10 in10 {zref} noisy=0
Ra10 in10 mid10 {zref*(k10-1)/(k10+1)}
Rb10 mid10 out10 {zref*(k10-1)/(k10+1)}
Rc10 mid10 0 {2*zref*k10/(k10*k10-1)}
Rl10 out10 0 {zref} noisy=0

.control
set num_threads=1
set sqrnoise
set wr_singlescale

* Each noise run leaves the integrated plot current, so name the spectrum plot
noise v(out6) V6 lin 5 20e9 40e9
wrdata pad6_noise.txt noise1.onoise_spectrum
noise v(out10) V10 lin 5 20e9 40e9
wrdata pad10_noise.txt noise3.onoise_spectrum
ac lin 5 20e9 40e9
wrdata pad_gain.txt v(out6) v(out10)

option temp=27
noise v(out6) V6 lin 5 20e9 40e9
wrdata pad6_noise_27c.txt noise5.onoise_spectrum
.endc
.end
