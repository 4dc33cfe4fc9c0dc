Divnotch lna_input bench
.include spice/coil.spice

* Ramp the supply and the ideal bias currents
vsupply vcc 0 dc {vdd} pwl(0 0 20n {vdd})
vstage1 vcc vcc_input dc 0
ibias1 vcc bias1 dc 300u pwl(0 0 20n 300u)
ibias2 vcc bias2 dc 210u pwl(0 0 20n 210u)
ibias3 vcc bias3 dc 200u pwl(0 0 20n 200u)

* Terminate both ports behind the pads
vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_out 0 dc 0 ac 0 portnum 2 z0 50
xpad_in rf_in 0 cparasitic c=30f
xpad_out rf_out 0 cparasitic c=30f

* Place stage 1 with its input coils
xinput rf_in lb_a b1 e1 x vl b2 cb1 bias1 vcc_input 0 lna_input
lwire_b2 b2 cb1 8p
xlb lb_a b1_coil 0 coil l=263p
lwire_b1 b1_coil b1 6.6p
xle1 e1_coil 0 0 coil l=43p
lwire_e1 e1 e1_coil 2.2p

* Load X with the dual-band coils
xl3 x j 0 coil l=72p
xl1 j vl 0 coil l=72p
xl2 j fb 0 coil l=350p

* Follow with stage 2 and the buffer
xsecond x fb e3 z vz b4 cb2 bias2 vcc 0 lna_second
lwire_b4 b4 cb2 10p
xle2 e3 0 0 coil l=20p
xl4 z vz 0 coil l=160p

* The tilt bank at its middle code, 4, with its pins through 1 k
xtilt ttrim0 ttrim1 ttrim2 z 0 lna_tilt
rttrim0 ttrim0 0 1k
rttrim1 ttrim1 0 1k
rttrim2 vcc ttrim2 1k
xbuffer z rf_out bias3 vcc 0 lna_buffer

.control
* Settle the stage-1 current
tran 0.2n 200n 0 1n
let stage1_ma = i(vstage1) * 1000
meas tran input_ma avg stage1_ma from=150n to=200n

* Step 0.5 GHz, because a two-point lin sweep returns only one point
sp lin 25 24.5g 36.5g
let s11_db = db(S_1_1)
meas sp s11_low_db find s11_db at=24.5g
meas sp s11_high_db find s11_db at=36.5g
.endc
.end
