Divnotch lna_second bench
.include spice/coil.spice
.param trim_current=0
.csparam level = {vdd}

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
xl4 z vz 0 coil l=171.5p

* The tilt bank, its pins through 1 k
xtilt ttrim0 ttrim1 ttrim2 z 0 lna_tilt
vttrim0 tdrive0 0 dc 0
vttrim1 tdrive1 0 dc 0
vttrim2 tdrive2 0 dc 0
rttrim0 tdrive0 ttrim0 1k
rttrim1 tdrive1 ttrim1 1k
rttrim2 tdrive2 ttrim2 1k
xbuffer z rf_out bias3 vcc 0 lna_buffer
rload rf_out 0 50
xpad_out rf_out 0 cparasitic c=30f

.control
* Run with 120 uA into ibias alone
tran 0.2n 200n 0 1n
let stack_ma = i(vstack) * 1000
meas tran second_low_ma avg stack_ma from=150n to=200n

* Take the tilt code as the trim does, the best balance of the band centres.
* The loop state lives in shell variables, because each ac run makes a new plot.
set best_imbalance = 1000
set best_gain = none
set best_code = none
foreach code 0 1 2 3 4 5 6 7
  alter vttrim0 dc = level * ($code - 2 * floor($code / 2))
  alter vttrim1 dc = level * (floor($code / 2) - 2 * floor($code / 4))
  alter vttrim2 dc = level * floor($code / 4)
  ac lin 25 24.5g 36.5g
  let gain_db = db(v(z) / v(x))
  let gain_low = gain_db[0]
  let gain_30 = gain_db[11]
  let gain_high = gain_db[24]
  let imbalance = abs(gain_low - gain_high)
  echo "tilt code $code: $&gain_low dB at 24.5 GHz, $&gain_30 dB at 30 GHz, $&gain_high dB at 36.5 GHz"
  if imbalance < $best_imbalance
    set best_imbalance = "$&imbalance"
    set best_gain = "$&gain_30"
    set best_code = $code
  end
end
echo "second_gain_db = $best_gain"
echo "second_tilt_code = $best_code"

* Add 150 uA of trim current for 270 uA
alterparam trim_current=150u
reset
tran 0.2n 200n 0 1n
let stack_ma = i(vstack) * 1000
meas tran second_high_ma avg stack_ma from=150n to=200n

* Take the tilt code as the trim does, the best balance of the band centres.
* The loop state lives in shell variables, because each ac run makes a new plot.
set best_imbalance = 1000
set best_gain = none
set best_code = none
foreach code 0 1 2 3 4 5 6 7
  alter vttrim0 dc = level * ($code - 2 * floor($code / 2))
  alter vttrim1 dc = level * (floor($code / 2) - 2 * floor($code / 4))
  alter vttrim2 dc = level * floor($code / 4)
  ac lin 25 24.5g 36.5g
  let gain_db = db(v(z) / v(x))
  let gain_low = gain_db[0]
  let gain_30 = gain_db[11]
  let gain_high = gain_db[24]
  let imbalance = abs(gain_low - gain_high)
  echo "tilt code $code: $&gain_low dB at 24.5 GHz, $&gain_30 dB at 30 GHz, $&gain_high dB at 36.5 GHz"
  if imbalance < $best_imbalance
    set best_imbalance = "$&imbalance"
    set best_gain = "$&gain_30"
    set best_code = $code
  end
end
echo "second_gain_db = $best_gain"
echo "second_tilt_code = $best_code"
.endc
.end
