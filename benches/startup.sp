* Divnotch startup bench
.include spice/coil.spice
.include spice/divnotch.spice
.csparam level = {vdd}

* nominal RCORE and RSENSE (equal to RKICK); their ratio holds at every resistor corner
.csparam r_core=1901
.csparam r_sense=21067

* supply ramps from zero; op alone takes the dc value
vdd vcc 0 dc {vdd} pwl(0 0 1u {vdd})
xdut rf_in rf_out trim0 trim1 trim2 trim3 ttrim0 ttrim1 ttrim2 vcc 0 divnotch
xpad_in rf_in 0 cparasitic c=30f
xpad_out rf_out 0 cparasitic c=30f
rsource rf_in 0 50
rload rf_out 0 50

* code 15: trim pins to the supply through 1 k
rtrim0 vcc trim0 1k
rtrim1 vcc trim1 1k
rtrim2 vcc trim2 1k
rtrim3 vcc trim3 1k

* tilt code 7: every switch of the tilt bank on, through 1 k; the bank draws no DC
rttrim0 vcc ttrim0 1k
rttrim1 vcc ttrim1 1k
rttrim2 vcc ttrim2 1k

* started reference, forced for the operating point only
.nodeset v(xdut.xreference.pgate)={vdd-0.95} v(xdut.xreference.ngate)=0.8

* Start the other bias nodes near their values, as the command benches do. From
* ngspice's zero start an HBT thermal node turns NaN at 85 C, and gmin stepping
* then settles stage 2 in a state that draws 72 mA at ss_hot.
.include benches/bias_start.spice

.control

* forced state
op
let forced_ma = -1000*i(vdd)
set forced = "$&forced_ma"
echo "forced_ma = $forced"

* 1 us ramp
tran 5n 6u 0 20n
meas tran fast_ma avg i(vdd) from=5u to=6u
set fast_ratio = "$&fast_ma"

* 100 us ramp
alter @vdd[pwl] = [ 0 0 100u $&level ]
tran 200n 120u 0 200n
meas tran slow_ma avg i(vdd) from=115u to=120u
set slow_ratio = "$&slow_ma"

* worse of the two ramps
let fast_ratio = -1000*$fast_ratio/$forced
let slow_ratio = -1000*$slow_ratio/$forced
if abs(fast_ratio - 1) > abs(slow_ratio - 1)
  let supply_ratio = fast_ratio
else
  let supply_ratio = slow_ratio
end
echo "supply_ratio = $&supply_ratio"
let power_mw = -1000*slow_ma*level
echo "power_mw = $&power_mw"

* start-up leg against the core, both read across rppd to ground
meas tran core_v avg v(xdut.xreference.core_sense) from=115u to=120u
meas tran sense_v avg v(xdut.xreference.startup_sense) from=115u to=120u
meas tran kick_v avg v(xdut.xreference.startup_kick) from=115u to=120u
let startup_leg_pct = 100 * (sense_v + kick_v) / r_sense / (core_v / r_core)
echo "startup_leg_pct = $&startup_leg_pct"
meas tran pgate_v avg v(xdut.xreference.pgate) from=115u to=120u
meas tran ngate_v avg v(xdut.xreference.ngate) from=115u to=120u

* settled base-collector voltage of every HBT
let vbc_q1_wave = v(xdut.b1) - v(xdut.xinput.casc1)
meas tran vbc_q1 avg vbc_q1_wave from=115u to=120u
let vbc_q2_wave = v(xdut.b2) - v(xdut.x)
meas tran vbc_q2 avg vbc_q2_wave from=115u to=120u
let vbc_qd1_wave = v(xdut.xinput.bd1) - v(xdut.ibias1)
meas tran vbc_qd1 avg vbc_qd1_wave from=115u to=120u
let vbc_q3_wave = v(xdut.xsecond.b3) - v(xdut.xsecond.y)
meas tran vbc_q3 avg vbc_q3_wave from=115u to=120u
let vbc_q4_wave = v(xdut.b4) - v(xdut.z)
meas tran vbc_q4 avg vbc_q4_wave from=115u to=120u
let vbc_qd2_wave = v(xdut.xsecond.bd2) - v(xdut.mirror2)
meas tran vbc_qd2 avg vbc_qd2_wave from=115u to=120u
let vbc_q5_wave = v(xdut.xbuffer.b5) - v(xdut.xbuffer.c5)
meas tran vbc_q5 avg vbc_q5_wave from=115u to=120u
let vbc_qr_wave = v(xdut.xbuffer.br) - v(xdut.ibias3)
meas tran vbc_qr avg vbc_qr_wave from=115u to=120u
let vbc_max_v = vbc_q1
foreach name vbc_q2 vbc_qd1 vbc_q3 vbc_q4 vbc_qd2 vbc_q5 vbc_qr
  if $name > vbc_max_v
    let vbc_max_v = $name
  end
end
echo "vbc_max_v = $&vbc_max_v"
.endc
.end
