Divnotch lna_tilt bench
.csparam level = {vdd}

* hold Z 0.11 V under the supply, as in the amplifier, and read the bank's current
vz z 0 dc {vdd-0.11} ac 1
xtilt ttrim0 ttrim1 ttrim2 z 0 lna_tilt

* static tilt pins through 1 kOhm
vttrim0 drive0 0 dc 0
vttrim1 drive1 0 dc 0
vttrim2 drive2 0 dc 0
rttrim0 drive0 ttrim0 1k
rttrim1 drive1 ttrim1 1k
rttrim2 drive2 ttrim2 1k

.control
set num_threads=1
let omega = 2 * pi * 30g
let cap = vector(8)
let quality = vector(8)

* read the admittance at 30 GHz at each code
foreach code 0 1 2 3 4 5 6 7
  let level0 = level * ($code - 2 * floor($code / 2))
  let level1 = level * (floor($code / 2) - 2 * floor($code / 4))
  let level2 = level * floor($code / 4)
  alter vttrim0 dc = level0
  alter vttrim1 dc = level1
  alter vttrim2 dc = level2
  ac lin 1 30g 30g
  let admittance = -i(vz)
  let cap_now = imag(admittance) / omega * 1e15
  let quality_now = imag(admittance) / real(admittance)
  let cap[$code] = cap_now
  let quality[$code] = quality_now
  echo "cap_code$code = $&cap_now"
  echo "q_code$code = $&quality_now"
end

* smallest step against the mean step, and the lowest Q
let step_mean = (cap[7] - cap[0]) / 7
let step_min = cap[1] - cap[0]
let q_min = quality[0]
foreach code 1 2 3 4 5 6 7
  if cap[$code] - cap[$code - 1] < step_min
    let step_min = cap[$code] - cap[$code - 1]
  end
  if quality[$code] < q_min
    let q_min = quality[$code]
  end
end
let cap_min_ff = cap[0]
let cap_max_ff = cap[7]
let cap_ratio = cap[7] / cap[0]
let step_min_lsb = step_min / step_mean

* count the figures that are not finite; a NaN fails every comparison, so it lands in the else branch
let unread = 0
foreach name cap_min_ff cap_max_ff cap_ratio step_min_lsb q_min
  if abs($name) < 1e30
  else
    let unread = unread + 1
  end
end
foreach code 0 1 2 3 4 5 6 7
  if abs(cap[$code] * quality[$code]) < 1e30
  else
    let unread = unread + 1
  end
end
if unread > 0
  echo "Error: tilt bench: $&unread figures are not finite numbers"
end

echo "cap_min_ff = $&cap_min_ff"
echo "cap_max_ff = $&cap_max_ff"
echo "cap_ratio = $&cap_ratio"
echo "step_min_lsb = $&step_min_lsb"
echo "q_min = $&q_min"
.endc

.end
