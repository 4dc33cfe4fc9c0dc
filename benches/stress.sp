* Divnotch stress bench
.include spice/coil.spice
.include spice/divnotch.spice

vdd vcc 0 dc {vdd}
xdut rf_in rf_out trim0 trim1 trim2 trim3 vcc 0 divnotch
xpad_in rf_in 0 cparasitic c=30f
xpad_out rf_out 0 cparasitic c=30f
rload rf_out 0 50

* both tones and the blocker at -10 dBm each, 0.2 V peak EMF behind 50 ohm
vlow tone_low 0 dc 0 sin(0 0.2 24.5g)
vhigh tone_high tone_low dc 0 sin(0 0.2 36.5g)
vblock tone_all tone_high dc 0 sin(0 0.2 30g)
rsource tone_all rf_in 50

* code 15: trim pins to the supply through 1 k
rtrim0 vcc trim0 1k
rtrim1 vcc trim1 1k
rtrim2 vcc trim2 1k
rtrim3 vcc trim3 1k

.control
tran 0.25p 3n 0 0.25p

* collector-emitter peaks
let vce_q1 = vecmax(v(xdut.xinput.casc1) - v(xdut.e1))
let vce_q2 = vecmax(v(xdut.x) - v(xdut.xinput.casc1))
let vce_qd1 = vecmax(v(xdut.ibias1))
let vce_q3 = vecmax(v(xdut.xsecond.y) - v(xdut.e3))
let vce_q4 = vecmax(v(xdut.z) - v(xdut.xsecond.y))
let vce_qd2 = vecmax(v(xdut.mirror2))
let vce_q5 = vecmax(v(xdut.xbuffer.c5) - v(xdut.xbuffer.e5))
let vce_qr = vecmax(v(xdut.ibias3) - v(xdut.xbuffer.er))

* collector-base reverse peaks
let vcb_q1 = vecmax(v(xdut.xinput.casc1) - v(xdut.b1))
let vcb_q2 = vecmax(v(xdut.x) - v(xdut.xinput.cb1))
let vcb_qd1 = vecmax(v(xdut.ibias1) - v(xdut.xinput.bd1))
let vcb_q3 = vecmax(v(xdut.xsecond.y) - v(xdut.xsecond.b3))
let vcb_q4 = vecmax(v(xdut.z) - v(xdut.xsecond.cb2))
let vcb_qd2 = vecmax(v(xdut.mirror2) - v(xdut.xsecond.bd2))
let vcb_q5 = vecmax(v(xdut.xbuffer.c5) - v(xdut.xbuffer.b5))
let vcb_qr = vecmax(v(xdut.ibias3) - v(xdut.xbuffer.br))

* emitter-base reverse peaks
let veb_q1 = vecmax(v(xdut.e1) - v(xdut.b1))
let veb_q2 = vecmax(v(xdut.xinput.casc1) - v(xdut.xinput.cb1))
let veb_qd1 = vecmax(-v(xdut.xinput.bd1))
let veb_q3 = vecmax(v(xdut.e3) - v(xdut.xsecond.b3))
let veb_q4 = vecmax(v(xdut.xsecond.y) - v(xdut.xsecond.cb2))
let veb_qd2 = vecmax(-v(xdut.xsecond.bd2))
let veb_q5 = vecmax(v(xdut.xbuffer.e5) - v(xdut.xbuffer.b5))
let veb_qr = vecmax(v(xdut.xbuffer.er) - v(xdut.xbuffer.br))

* follower on its own
echo "vce_q5_v = $&vce_q5"

* worst device of each kind
foreach kind vce vcb veb
  set first = {$kind}_q1
  let worst = $first
  set worst_device = q1
  foreach device q2 qd1 q3 q4 qd2 q5 qr
    set name = {$kind}_{$device}
    let value = $name
    echo "# {$kind} of $device: $&value"
    if $name > worst
      let worst = $name
      set worst_device = $device
    end
  end
  echo "{$kind}_max_v = $&worst"
  echo "# worst {$kind} in $worst_device"
end
.endc
.end
