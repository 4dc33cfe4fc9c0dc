Divnotch lna_buffer bench
.include spice/coil.spice

* Ramp the supply and the replica current
vsupply vcc 0 dc {vdd} pwl(0 0 20n {vdd})
vfollower vcc vcc_buffer dc 0
ibias3 vcc bias3 dc 200u pwl(0 0 20n 200u)

* Drive Z with a current into the stage-2 load coil
iz 0 z dc 0 ac 1m
xl4 z vcc 0 coil l=220p

* Load the buffer with the pad and 50 ohm
xbuffer z rf_out bias3 vcc_buffer 0 lna_buffer
xpad_out rf_out 0 cparasitic c=30f
rload rf_out 0 50

.control
* Settle the follower current
tran 0.2n 200n 0 1n
let follower_ma = i(vfollower) * 1000
meas tran buffer_ma avg follower_ma from=150n to=200n

* Measure the gain at 30 GHz
ac lin 5 29g 31g
let gain_db = db(v(rf_out) / v(z))
meas ac buffer_gain_db find gain_db at=30g
.endc
.end
