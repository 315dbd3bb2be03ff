* snorra power-down current and wake-up at code 15
.include spice/snorra.spice

* TIMING
* pd rises once the start-up has settled at ss_cold, the currents are read
* 1 ms later, and the run ends as long after pd falls as pd_rise is after
* the ramp, so the settling left in both readings is alike.
.param ramp = 10u
.param pd_rise = 410u
.param pd_read = {pd_rise + 1m}
.param pd_fall = {pd_read + 50u}
.param pd_stop = {pd_fall + 400u}
.param edge = 10n

* SUPPLY AND DUT
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
xdut vdd 0 iout1 iout2 iout3 iout4 t0 t1 t2 t3 t4 th cmp_en cmp_rst cmp_out pd ptat snorra
ccmp_out cmp_out 0 2f

* DRAINS
* 0.9 V in run, and 1.5 V while pd is high and the outputs are off
vout1 iout1 0 pwl(0 0 {ramp} 0.9 {pd_rise + 10u} 0.9 {pd_rise + 20u} 1.5 {pd_read + 10u} 1.5 {pd_read + 20u} 0.9)
vout2 iout2 0 pwl(0 0 {ramp} 0.9 {pd_rise + 10u} 0.9 {pd_rise + 20u} 1.5 {pd_read + 10u} 1.5 {pd_read + 20u} 0.9)
vout3 iout3 0 pwl(0 0 {ramp} 0.9 {pd_rise + 10u} 0.9 {pd_rise + 20u} 1.5 {pd_read + 10u} 1.5 {pd_read + 20u} 0.9)
vout4 iout4 0 pwl(0 0 {ramp} 0.9 {pd_rise + 10u} 0.9 {pd_rise + 20u} 1.5 {pd_read + 10u} 1.5 {pd_read + 20u} 0.9)

* CODE 15 AND PD THROUGH 1 KOHM DRIVERS
* The drivers have their own source, so their current stays out of the
* supply reading.
vdrive drive_high 0 pwl(0 0 {ramp} {vdd})
rt0 drive_high t0 1k
rt1 drive_high t1 1k
rt2 drive_high t2 1k
rt3 drive_high t3 1k
rt4 t4 0 1k
rth th 0 1k
ren cmp_en 0 1k
rrst cmp_rst 0 1k
vpd pd_drive 0 pwl(0 0 {pd_rise} 0 {pd_rise + edge} {vdd} {pd_fall} {vdd} {pd_fall + edge} 0)
rpd pd_drive pd 1k
* ptat from the row's at (0 flat, 1 PTAT), through 1 kOhm from a level that
* follows the supply, as a strap to either rail would.
.param ptat = 0
eptat ptat_level 0 vdd 0 {ptat}
rptat ptat_level ptat 1k

* Gear integration, as in the start-up bench, keeps ringing out of the
* settled outputs.
.option method=gear
.csparam rise_time = {pd_rise}
.csparam read_time = {pd_read}
.csparam fall_time = {pd_fall}
.csparam stop_time = {pd_stop}

.save i(vsupply) i(vout1) i(vout2) i(vout3) i(vout4)

.control
tran 2u $&stop_time uic
let end_time = stop_time - 1u

* SUPPLY UNDER POWER-DOWN
let supply = -i(vsupply)
meas tran supply_off find supply at=$&read_time
let pd_idd_na = 1e9 * supply_off

* EACH OUTPUT
* The band is 5 % about the output before pd rose. The last sample outside
* it after pd falls is found from the vectors, and the crossing that
* follows it is interpolated. A meas from that sample would start a rounded
* time after it and miss the crossing.
let after_fall = time gt fall_time
let samples = length(time)
let sample = vector(samples)
let pd_iout_na = 0
let wake_time_us = 0
let wake_peak = 0
let wake_repeat_pct = 0
foreach output 1 2 3 4
  let out$output = -i(vout$output)
  meas tran before$output find out$output at=$&rise_time
  meas tran off$output find out$output at=$&read_time
  meas tran final$output find out$output at=$&end_time
  meas tran peak$output max out$output from=$&fall_time to=$&end_time
  if before$output lt 1e-9
    echo "error: output $output carries no current before pd rises"
    quit 1
  end
  if final$output lt 1e-9
    echo "error: output $output carries no current after pd falls"
    quit 1
  end

  let deviation = abs(out$output / before$output - 1)
  let outside = (deviation gt 0.05) * after_fall
  let last = vecmax(outside * sample)
  let settle = 0
  if last ge samples - 1
    let settle = stop_time - fall_time
  end
  if last gt 0
    if last lt samples - 1
      let share = (deviation[last] - 0.05) / (deviation[last] - deviation[last + 1])
      let settle = time[last] + share * (time[last + 1] - time[last]) - fall_time
    end
  end

  let leak_na = 1e9 * abs(off$output)
  let ratio = peak$output / final$output
  let repeat = 100 * abs(final$output / before$output - 1)
  let settle_us = 1e6 * settle
  let before_na = 1e9 * before$output
  echo "out$output: before_na = $&before_na, leak_na = $&leak_na, settle_us = $&settle_us, peak = $&ratio, repeat_pct = $&repeat"
  if leak_na gt pd_iout_na
    let pd_iout_na = leak_na
  end
  if settle_us gt wake_time_us
    let wake_time_us = settle_us
  end
  if ratio gt wake_peak
    let wake_peak = ratio
  end
  if repeat gt wake_repeat_pct
    let wake_repeat_pct = repeat
  end
end

echo "pd_idd_na = $&pd_idd_na"
echo "pd_iout_na = $&pd_iout_na"
echo "wake_time_us = $&wake_time_us"
echo "wake_peak = $&wake_peak"
echo "wake_repeat_pct = $&wake_repeat_pct"
.endc
.end
