Divnotch lna_dac testbench
.csparam level = {vdd}

* bias the DAC from the reference, set in its started state
vsupply vcc 0 dc {vdd}
xreference ibias1 ibias2 ibias3 iref vcc 0 lna_reference
xdac iref trim0 trim1 trim2 trim3 itrim vcc 0 lna_dac
.nodeset v(xreference.pgate)={vdd-0.95} v(xreference.ngate)=0.8

* Self-heating is off in the bench HBTs. ngspice's VBIC can pass NaN to its
* temperature limiter after a long time step and stop the run, and the few
* millivolts of VBE that self-heating moves do not matter to a current source.

* load with stage 2 through its mirror input, on a supply of its own so the bias figure stays apart
vmeter itrim mirror2 0
vmeter2 ibias2 mirror2 0
vsecond vcc_second 0 dc {vdd}
xsecond vcc_second vcc_second 0 vcc_second vcc_second vcc_second vcc_second mirror2 vcc_second 0 lna_second

* Start y a VBE under the supply, near its operating point: from ngspice's own
* start, one mismatch sample at ss_hot once found no operating point in Q4
.nodeset v(xsecond.y)={vdd-0.8}

* load the other outputs with the stage-1 mirror diode and the buffer replica
vmeter1 ibias1 diode1 0
xdiode1 diode1 diode1 0 0 npn13G2 Nx=1 selft=0
vmeter3 ibias3 replica 0
xreplica replica replica emitter 0 npn13G2 Nx=1 selft=0
xemitter emitter 0 0 rppd w=1e-6 l=5.5e-6 m=1 b=0

* static trim pins through 1 kOhm
vtrim0 drive0 0 dc 0
vtrim1 drive1 0 dc 0
vtrim2 drive2 0 dc 0
vtrim3 drive3 0 dc 0
rtrim0 drive0 trim0 1k
rtrim1 drive1 trim1 1k
rtrim2 drive2 trim2 1k
rtrim3 drive3 trim3 1k

.control
set num_threads=1

* Start each operating point with gmin stepping. From ngspice's own start every
* HBT thermal node sits at zero rise, and the plain Newton steps that it tries
* first give a thermal node that is not a number before they give up.
option noopiter

* read the DAC current and the supplies at each code
let current = vector(16)
let second = vector(16)
let supply = vector(16)
let delivered = vector(16)
let reference = vector(16)
let code = 0
while code < 16
  let level0 = level * (code - 2 * floor(code / 2))
  let level1 = level * (floor(code / 2) - 2 * floor(code / 4))
  let level2 = level * (floor(code / 4) - 2 * floor(code / 8))
  let level3 = level * floor(code / 8)
  alter vtrim0 dc = level0
  alter vtrim1 dc = level1
  alter vtrim2 dc = level2
  alter vtrim3 dc = level3
  op
  let current[code] = i(vmeter)
  let second[code] = -i(vsecond)
  let supply[code] = -i(vsupply)
  let delivered[code] = i(vmeter1) + i(vmeter2) + i(vmeter3) + i(vmeter)
  let reference[code] = i(vmeter2)
  let code = code + 1
end

* find the smallest step in end-point LSBs
let lsb = (current[15] - current[0]) / 15
let step_min = current[1] - current[0]
let code = 1
while code < 15
  let step = current[code + 1] - current[code]
  if step < step_min
    let step_min = step
  end
  let code = code + 1
end
* A reference that never started gives no LSB, and the step is then held below the row
if lsb > 1e-6
  let step_min_lsb = step_min / lsb
else
  let step_min_lsb = -1
end
let lsb_ua = lsb * 1e6
let zero_ua = current[0] * 1e6
let full_scale_ua = current[15] * 1e6

* take the supply of reference and DAC at code 15, less what they deliver
let supply_ua = (supply[15] - delivered[15]) * 1e6
print step_min_lsb lsb_ua zero_ua full_scale_ua supply_ua

* take stage 2's current at each code against the mirrors' value, 24 x (100 uA + 10 uA x code)
* scaled by the reference's own output into the mirror
let ratio_min = 100
let ratio_max = 0
let code = 0
while code < 16
  let ratio = second[code] / (24 * reference[code] * (1 + 0.1 * code))
  if ratio < ratio_min
    let ratio_min = ratio
  end
  if ratio > ratio_max
    let ratio_max = ratio
  end
  let code = code + 1
end
let stage2_ratio_min = ratio_min
let stage2_ratio_max = ratio_max
print stage2_ratio_min stage2_ratio_max

* take stage 2's current at code 7 against one code's worth
let second_code7_ma = second[7] * 1e3
let second_step_ma = 24 * lsb * 1e3
print second_code7_ma second_step_ma
.endc

.end
