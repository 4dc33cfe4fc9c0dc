Divnotch lna_dac block testbench
.csparam level = {vdd}

* sink one LSB out of the reference diode, as the reference's sink does
vsupply vcc 0 dc {vdd}
iref iref 0 dc 10u
xdac iref trim0 trim1 trim2 trim3 itrim vcc 0 lna_dac

* load with one stage-2 mirror diode, without self-heating as in the dac bench
vmeter itrim diode 0
xdiode diode diode 0 0 npn13G2 Nx=1 selft=0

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

* read the trim current at each code
let current = vector(16)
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
  let code = code + 1
end

* smallest step in units of the reference current
let step_min = current[1] - current[0]
let code = 1
while code < 15
  let step = current[code + 1] - current[code]
  if step < step_min
    let step_min = step
  end
  let code = code + 1
end
let unit_step_lsb = step_min / 10u
let unit_full_scale_ua = current[15] * 1e6
print unit_step_lsb unit_full_scale_ua
.endc

.end
