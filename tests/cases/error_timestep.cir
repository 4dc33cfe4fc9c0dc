capacitor charged by a runaway exponential current
* The voltage reaches infinity in finite time, so the time step collapses
C1 x 0 1p
B1 0 x I = 1e-3*exp(10*v(x))
.control
set num_threads=1
tran 1p 10n
.endc
.end
