Divnotch lna_dac testbench

* bias the DAC from the reference
vsupply vcc 0 pwl(0 0 1u {vdd})
xreference ibias1 ibias2 ibias3 iref vcc 0 lna_reference
xdac iref trim0 trim1 trim2 trim3 itrim vcc 0 lna_dac

* Self-heating is off in the bench HBTs. ngspice's VBIC can pass NaN to its
* temperature limiter after a long time step and stop the run, and the few
* millivolts of VBE that self-heating moves do not matter to a current source.

* load with stage 2 through its mirror input, on a supply of its own so the bias figure stays apart
vmeter itrim mirror2 0
vmeter2 ibias2 mirror2 0
vsecond vcc_second 0 pwl(0 0 1u {vdd})
xsecond vcc_second vcc_second 0 vcc_second vcc_second vcc_second vcc_second mirror2 vcc_second 0 lna_second

* load the other outputs with the stage-1 mirror diode and the buffer replica
vmeter1 ibias1 diode1 0
xdiode1 diode1 diode1 0 0 npn13G2 Nx=1 selft=0
vmeter3 ibias3 replica 0
xreplica replica replica emitter 0 npn13G2 Nx=1 selft=0
xemitter emitter 0 0 rppd w=1e-6 l=5.5e-6 m=1 b=0

* step the code from 0 to 15, 1 us a code from 6 us on, through 1 kOhm
vtrim0 drive0 0 pwl(0 0 7u 0 7.01u {vdd} 8u {vdd} 8.01u 0 9u 0 9.01u {vdd} 10u {vdd} 10.01u 0 11u 0
+ 11.01u {vdd} 12u {vdd} 12.01u 0 13u 0 13.01u {vdd} 14u {vdd} 14.01u 0 15u 0 15.01u {vdd} 16u {vdd}
+ 16.01u 0 17u 0 17.01u {vdd} 18u {vdd} 18.01u 0 19u 0 19.01u {vdd} 20u {vdd} 20.01u 0 21u 0
+ 21.01u {vdd})
vtrim1 drive1 0 pwl(0 0 8u 0 8.01u {vdd} 10u {vdd} 10.01u 0 12u 0 12.01u {vdd} 14u {vdd} 14.01u 0 16u 0
+ 16.01u {vdd} 18u {vdd} 18.01u 0 20u 0 20.01u {vdd})
vtrim2 drive2 0 pwl(0 0 10u 0 10.01u {vdd} 14u {vdd} 14.01u 0 18u 0 18.01u {vdd})
vtrim3 drive3 0 pwl(0 0 14u 0 14.01u {vdd})
rtrim0 drive0 trim0 1k
rtrim1 drive1 trim1 1k
rtrim2 drive2 trim2 1k
rtrim3 drive3 trim3 1k

.control
set num_threads=1
option method=gear
tran 100n 22u

* read the DAC current 50 ns before each code ends
let current = vector(16)
let code = 0
while code < 16
  let sample_time = 6.95u + 1u * code
  meas tran reading find i(vmeter) at=$&sample_time
  let current[code] = reading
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
let step_min_lsb = step_min / lsb
let lsb_ua = lsb * 1e6
let zero_ua = current[0] * 1e6
let full_scale_ua = current[15] * 1e6

* take the supply of reference and DAC at code 15, less what they deliver
meas tran supply find i(vsupply) at=21.95u
meas tran delivered1 find i(vmeter1) at=21.95u
meas tran delivered2 find i(vmeter2) at=21.95u
meas tran delivered3 find i(vmeter3) at=21.95u
let supply_ua = (-supply - delivered1 - delivered2 - delivered3 - current[15]) * 1e6
print step_min_lsb lsb_ua zero_ua full_scale_ua supply_ua

* take stage 2's current at code 7 against one code's worth
meas tran second_code7 find i(vsecond) at=13.95u
let second_code7_ma = -second_code7 * 1e3
let second_step_ma = 24 * lsb * 1e3
print second_code7_ma second_step_ma
.endc

.end
