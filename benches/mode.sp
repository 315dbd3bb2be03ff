* snorra output mode switched on a running macro at code 15
.include spice/snorra.spice

* TIMING
* ptat rises once the start-up has settled at ss_cold, as pd does in the
* power-down bench, and falls a window later. A window has room for a
* settling of up to 300 us followed by hold, in which the outputs must stay
* inside their band.
.param ramp = 10u
.param switch_rise = 410u
.param window = 400u
.param hold = 100u
.param switch_fall = {switch_rise + window}
.param switch_stop = {switch_fall + window}
.param edge = 10n

* SUPPLY AND DUT
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
xdut vdd 0 iout1 iout2 iout3 iout4 t0 t1 t2 t3 t4 th cmp_en cmp_rst cmp_out pd ptat snorra
vout1 iout1 0 pwl(0 0 {ramp} 0.9)
vout2 iout2 0 pwl(0 0 {ramp} 0.9)
vout3 iout3 0 pwl(0 0 {ramp} 0.9)
vout4 iout4 0 pwl(0 0 {ramp} 0.9)
ccmp_out cmp_out 0 2f

* CODE 15, PD AND PTAT THROUGH 1 KOHM DRIVERS
vdrive drive_high 0 pwl(0 0 {ramp} {vdd})
rt0 drive_high t0 1k
rt1 drive_high t1 1k
rt2 drive_high t2 1k
rt3 drive_high t3 1k
rt4 t4 0 1k
rth th 0 1k
ren cmp_en 0 1k
rrst cmp_rst 0 1k
rpd pd 0 1k
vptat ptat_drive 0 pwl(0 0 {switch_rise} 0 {switch_rise + edge} {vdd} {switch_fall} {vdd} {switch_fall + edge} 0)
rptat ptat_drive ptat 1k

* Gear integration, as in the start-up bench, keeps ringing out of the
* settled outputs.
.option method=gear
.csparam rise_time = {switch_rise}
.csparam fall_time = {switch_fall}
.csparam stop_time = {switch_stop}
.csparam hold_time = {hold}

.save i(vout1) i(vout2) i(vout3) i(vout4)

.control
tran 1u $&stop_time uic
let high_end = fall_time - 1u
let flat_end = stop_time - 1u

* EACH OUTPUT AND EDGE
* The band is 1 % about the value at the end of the new mode's window. The
* last sample outside it is found from the vectors and the crossing that
* follows it is interpolated, as in the power-down bench. An output that
* enters the band only within hold of the window's end has not been seen to
* settle, so the run stops without a figure.
let samples = length(time)
let sample = vector(samples)
let in_high = (time gt rise_time) * (time lt fall_time)
let in_flat = time gt fall_time
let switch_time_us = 0
let switch_peak = 0
foreach output 1 2 3 4
  let out$output = -i(vout$output)
  meas tran before$output find out$output at=$&rise_time
  meas tran high$output find out$output at=$&high_end
  meas tran flat$output find out$output at=$&flat_end
  meas tran peak$output max out$output from=$&rise_time to=$&flat_end
  if high$output lt 1e-9
    echo "error: output $output carries no current with ptat high"
    quit 1
  end
  if flat$output lt 1e-9
    echo "error: output $output carries no current after ptat falls"
    quit 1
  end

  let settled = vector(2)
  let settled[0] = high$output
  let settled[1] = flat$output
  let window_mask = in_high
  let start_time = rise_time
  let end_time = high_end
  foreach mode 0 1
    if $mode eq 1
      let window_mask = in_flat
      let start_time = fall_time
      let end_time = flat_end
    end
    let deviation = abs(out$output / settled[$mode] - 1)
    let outside = (deviation gt 0.01) * window_mask
    let last = vecmax(outside * sample)
    let settle = 0
    if last gt 0
      let share = (deviation[last] - 0.01) / (deviation[last] - deviation[last + 1])
      let settle = time[last] + share * (time[last + 1] - time[last]) - start_time
    end
    if start_time + settle gt end_time - hold_time
      if $mode eq 0
        echo "error: output $output has not settled within 1 % after ptat rises"
      else
        echo "error: output $output has not settled within 1 % after ptat falls"
      end
      quit 1
    end
    let settle_us = 1e6 * settle
    if settle_us gt switch_time_us
      let switch_time_us = settle_us
    end
    if $mode eq 0
      let rise_us = settle_us
    else
      let fall_us = settle_us
    end
  end

  let larger = vecmax(settled)
  let ratio = peak$output / larger
  let before_na = 1e9 * before$output
  let high_na = 1e9 * high$output
  let flat_na = 1e9 * flat$output
  echo "out$output: before_na = $&before_na, high_na = $&high_na, flat_na = $&flat_na, rise_us = $&rise_us, fall_us = $&fall_us, peak = $&ratio"
  if ratio gt switch_peak
    let switch_peak = ratio
  end
end

echo "switch_time_us = $&switch_time_us"
echo "switch_peak = $&switch_peak"
.endc
.end
