Divnotch lna_second bench
.include spice/coil.spice
.param trim_current=0

* Ramp the supply and the ideal bias currents
vsupply vcc 0 dc {vdd} pwl(0 0 20n {vdd})
ibias2 vcc bias2 dc 120u pwl(0 0 20n 120u)
itrim vcc bias2 dc {trim_current} pwl(0 0 20n {trim_current})
ibias3 vcc bias3 dc 200u pwl(0 0 20n 200u)

* Drive X and ground fb, so C2 only loads Y and the notch stays out of the gain
vx x 0 dc 0 ac 1
vfb fb 0 dc 0

* Place stage 2 with its coils, the buffer and the output load
xsecond x fb e3 z vz b4 cb2 bias2 vcc 0 lna_second
lwire_b4 b4 cb2 10p
xle2 e3 e3_return 0 coil l=20p
vstack e3_return 0 dc 0
xl4 z vz 0 coil l=261.5p
xbuffer z rf_out bias3 vcc 0 lna_buffer
rload rf_out 0 50
xpad_out rf_out 0 cparasitic c=30f

.control
* Run with 120 uA into ibias alone
tran 0.2n 200n 0 1n
let stack_ma = i(vstack) * 1000
meas tran second_low_ma avg stack_ma from=150n to=200n
ac lin 5 29g 31g
let gain_db = db(v(z) / v(x))
meas ac second_gain_db find gain_db at=30g

* Add 150 uA of trim current for 270 uA
alterparam trim_current=150u
reset
tran 0.2n 200n 0 1n
let stack_ma = i(vstack) * 1000
meas tran second_high_ma avg stack_ma from=150n to=200n
ac lin 5 29g 31g
let gain_db = db(v(z) / v(x))
meas ac second_gain_db find gain_db at=30g
.endc
.end
