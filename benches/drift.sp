* snorra drift and PTAT tracking of the trimmed outputs from 0 to 70 C, and DNL of the code sweep
.include spice/snorra.spice

* SUPPLY AND DUT
vsupply vdd 0 {vdd}
xdut vdd 0 iout1 iout2 iout3 iout4 t0 t1 t2 t3 t4 th cmp_en cmp_rst cmp_out pd ptat snorra
vout1 iout1 0 0.9
vout2 iout2 0 0.9
vout3 iout3 0 0.9
vout4 iout4 0 0.9
ccmp_out cmp_out 0 2f

* CODE SOURCES THROUGH 1 KOHM
vhigh code_high 0 {vdd}
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
rt0 c0 t0 1k
rt1 c1 t1 1k
rt2 c2 t2 1k
rt3 c3 t3 1k
rt4 c4 t4 1k
rth th 0 1k
ren cmp_en 0 1k
rrst cmp_rst 0 1k
rpd pd 0 1k
* ptat from the row's at (0 flat, 1 PTAT), through 1 kOhm from a level that
* follows the supply, as a strap to either rail would.
.param ptat = 0
eptat ptat_level 0 vdd 0 {ptat}
rptat ptat_level ptat 1k

.control
* The results live in the first plot, and every later operating point is
* destroyed once read, so the loops keep one plot of their own.
set temp = 27
op
let high = v(code_high)
let sweep = vector(32)
let hot = vector(4)
let cold = vector(4)
let room = vector(4)
setplot const
let high = op1.high

* CODE SWEEP AT 27 C
let code = 0
while code lt 32
  let level0 = high * (code - 2 * floor(code / 2))
  let level1 = high * (floor(code / 2) - 2 * floor(code / 4))
  let level2 = high * (floor(code / 4) - 2 * floor(code / 8))
  let level3 = high * (floor(code / 8) - 2 * floor(code / 16))
  let level4 = high * floor(code / 16)
  alter vc0 dc = $&level0
  alter vc1 dc = $&level1
  alter vc2 dc = $&level2
  alter vc3 dc = $&level3
  alter vc4 dc = $&level4
  op
  let reading = -i(vout1)
  let op1.sweep[code] = reading
  destroy
  let code = code + 1
end

* NEAREST CODE AND DNL
setplot op1
let best = 0
let code = 1
while code lt 32
  if abs(sweep[code] - 100n) lt abs(sweep[best] - 100n)
    let best = code
  end
  let code = code + 1
end
let lsb = (sweep[31] - sweep[0]) / 31
let dnl_lsb = 0
let code = 0
while code lt 31
  let step_error = abs((sweep[code + 1] - sweep[code]) / lsb - 1)
  if step_error gt dnl_lsb
    let dnl_lsb = step_error
  end
  let code = code + 1
end

* OUTPUTS AT THE NEAREST CODE, 0, 27 AND 70 C
let level0 = high * (best - 2 * floor(best / 2))
let level1 = high * (floor(best / 2) - 2 * floor(best / 4))
let level2 = high * (floor(best / 4) - 2 * floor(best / 8))
let level3 = high * (floor(best / 8) - 2 * floor(best / 16))
let level4 = high * floor(best / 16)
alter vc0 dc = $&level0
alter vc1 dc = $&level1
alter vc2 dc = $&level2
alter vc3 dc = $&level3
alter vc4 dc = $&level4
setplot const
foreach point 0 27 70
  set temp = $point
  op
  let reading = -vector(4)
  let reading[0] = i(vout1)
  let reading[1] = i(vout2)
  let reading[2] = i(vout3)
  let reading[3] = i(vout4)
  if $point eq 0
    let op1.cold = -reading
  end
  if $point eq 27
    let op1.room = -reading
  end
  if $point eq 70
    let op1.hot = -reading
  end
  destroy
end
setplot op1
let drift_pct = 100 * vecmax(abs(cold / room - 1))
let drift_hot = 100 * vecmax(abs(hot / room - 1))
if drift_hot gt drift_pct
  let drift_pct = drift_hot
end

* PTAT TRACKING
* Each output against I(27 C) T / 300.15 K. Flat mode prints it too, where it
* reads about 12 % by design.
let tracking_pct = 100 * vecmax(abs(cold / room * 300.15 / 273.15 - 1))
let tracking_hot = 100 * vecmax(abs(hot / room * 300.15 / 343.15 - 1))
if tracking_hot gt tracking_pct
  let tracking_pct = tracking_hot
end

echo "code = $&best"
echo "drift_pct = $&drift_pct"
echo "dnl_lsb = $&dnl_lsb"
echo "tracking_pct = $&tracking_pct"
.endc
.end
