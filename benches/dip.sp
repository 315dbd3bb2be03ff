* snorra recovery from supply dips at code 15
.include spice/snorra.spice

* DIP SEQUENCE
* The supply falls in turn to depth (0 V unless set), 0.3, 0.6 and 1.2 V,
* each held for hold. dips = 1 stops the run after the first dip. Each return
* is followed by window before the next dip, long enough to time a recovery
* of 400 us.
.param dips = 4
.param depth = 0
.param hold = 1m
.param ramp = 10u
.param settle = 400u
.param fall = 10u
.param rise = 10u
.param window = 500u

.param depth1 = {depth}
.param depth2 = 0.3
.param depth3 = 0.6
.param depth4 = 1.2
.param period = {fall + hold + rise + window}
.param start1 = {ramp + settle}
.param start2 = {start1 + period}
.param start3 = {start2 + period}
.param start4 = {start3 + period}

* SUPPLY AND DUT
* The output drains follow the supply in proportion, reaching 0.9 V at the
* corner's supply, as a load on the same rail would.
.param drain = {0.9 / vdd}
vsupply vdd 0 pwl(0 0 {ramp} {vdd}
+ {start1} {vdd} {start1 + fall} {depth1} {start1 + fall + hold} {depth1} {start1 + fall + hold + rise} {vdd}
+ {start2} {vdd} {start2 + fall} {depth2} {start2 + fall + hold} {depth2} {start2 + fall + hold + rise} {vdd}
+ {start3} {vdd} {start3 + fall} {depth3} {start3 + fall + hold} {depth3} {start3 + fall + hold + rise} {vdd}
+ {start4} {vdd} {start4 + fall} {depth4} {start4 + fall + hold} {depth4} {start4 + fall + hold + rise} {vdd})
vdrain drain 0 pwl(0 0 {ramp} 0.9
+ {start1} 0.9 {start1 + fall} {drain * depth1} {start1 + fall + hold} {drain * depth1} {start1 + fall + hold + rise} 0.9
+ {start2} 0.9 {start2 + fall} {drain * depth2} {start2 + fall + hold} {drain * depth2} {start2 + fall + hold + rise} 0.9
+ {start3} 0.9 {start3 + fall} {drain * depth3} {start3 + fall + hold} {drain * depth3} {start3 + fall + hold + rise} 0.9
+ {start4} 0.9 {start4 + fall} {drain * depth4} {start4 + fall + hold} {drain * depth4} {start4 + fall + hold + rise} 0.9)
xdut vdd 0 iout1 iout2 iout3 iout4 t0 t1 t2 t3 t4 th cmp_en cmp_rst cmp_out pd ptat snorra
vout1 drain iout1 0
vout2 drain iout2 0
vout3 drain iout3 0
vout4 drain iout4 0
ccmp_out cmp_out 0 2f

* CODE 15 THROUGH 1 KOHM DRIVERS
rt0 vdd t0 1k
rt1 vdd t1 1k
rt2 vdd t2 1k
rt3 vdd t3 1k
rt4 t4 0 1k
rth th 0 1k
ren cmp_en 0 1k
rrst cmp_rst 0 1k
rpd pd 0 1k
* ptat from the row's at (0 flat, 1 PTAT), through 1 kOhm from a level that
* follows the supply, as a strap to either rail would.
.param ptat = 0
eptat ptat_level 0 vdd 0 {ptat}
rptat ptat_level ptat 1k

.option method=gear
.csparam dip_count = {dips}
.csparam hold_time = {hold}
.csparam fall_time = {fall}
.csparam rise_time = {rise}
.csparam window_time = {window}
.csparam first_start = {start1}
.csparam dip_period = {period}

.save i(vout1) i(vout2) i(vout3) i(vout4)
.save @m.xdut.xcore.xmp2a.msky130_fd_pr__pfet_01v8[id]

.control
* The print step also caps the time step, so a recovery is read to within
* one step. It is 1 us, or a 6500th of a run longer than 6.5 ms.
let stop_time = first_start + dip_count * dip_period
let print_step = stop_time / 6500
let print_step = print_step * (print_step gt 1u) + 1u * (print_step le 1u)
tran $&print_step $&stop_time uic

* SETTLED CURRENTS BEFORE THE FIRST DIP
* The macro has one running state at a given corner, so every dip is judged
* against the currents that start-up reached.
let ref_time = first_start - 1u
let out1 = i(vout1)
let out2 = i(vout2)
let out3 = i(vout3)
let out4 = i(vout4)
meas tran ref1 find out1 at=$&ref_time
meas tran ref2 find out2 at=$&ref_time
meas tran ref3 find out3 at=$&ref_time
meas tran ref4 find out4 at=$&ref_time

* A macro that never started gives no band to judge against, so the deck
* prints no figure and the rows fail. 50 nA is the start-up rows' own floor.
let started = (ref1 gt 50n) * (ref2 gt 50n) * (ref3 gt 50n) * (ref4 gt 50n)
if started = 0
  echo "Error: an output carries under 50 nA before the first dip"
else

  * OUTSIDE THE 5 PERCENT BAND
  let outside = (out1 lt 0.95 * ref1) + (out1 gt 1.05 * ref1)
  let outside = outside + (out2 lt 0.95 * ref2) + (out2 gt 1.05 * ref2)
  let outside = outside + (out3 lt 0.95 * ref3) + (out3 gt 1.05 * ref3)
  let outside = outside + (out4 lt 0.95 * ref4) + (out4 gt 1.05 * ref4)
  let outside = outside gt 0
  let ratio = out1 / ref1
  let ratio = ratio * (ratio ge (out2 / ref2)) + (out2 / ref2) * ((out2 / ref2) gt ratio)
  let ratio = ratio * (ratio ge (out3 / ref3)) + (out3 / ref3) * ((out3 / ref3) gt ratio)
  let ratio = ratio * (ratio ge (out4 / ref4)) + (out4 / ref4) * ((out4 / ref4) gt ratio)

  * EACH DIP
  * Recovery runs from the supply's return to the first time step after the
  * last one outside the band, so it reads high by less than a step. An output
  * still outside at the window's end gives the whole window.
  let recovery = vector(4) * 0
  let peak = vector(4) * 0
  let core = vector(4) * 0
  let dip = 0
  while dip < dip_count
    let hold_end = first_start + dip * dip_period + fall_time + hold_time
    let back = hold_end + rise_time
    let window_end = back + window_time
    let inside_window = (time ge back) * (time le window_end)
    let last_outside = vecmax(time * outside * inside_window)
    let after = vecmin(time + (time le last_outside) + (time gt window_end))
    let late = (after lt window_end) * after + (after ge window_end) * window_end
    let late = (last_outside ge back) * late + (last_outside lt back) * back
    let recovery[dip] = 1e6 * (late - back)
    let peak[dip] = vecmax(ratio * inside_window)
    meas tran core_pmos find @m.xdut.xcore.xmp2a.msky130_fd_pr__pfet_01v8[id] at=$&hold_end
    let core[dip] = 1e9 * abs(core_pmos)
    let dip = dip + 1
  end

  * WORST DIP
  let dip_recovery_us = vecmax(recovery)
  let dip_peak = vecmax(peak)
  echo "dip_recovery_us = $&dip_recovery_us"
  echo "dip_peak = $&dip_peak"

  if dip_count = 1
    let core_hold_na = core[0]
    echo "core_hold_na = $&core_hold_na"
  else
    let recovery_0v0_us = recovery[0]
    let recovery_0v3_us = recovery[1]
    let recovery_0v6_us = recovery[2]
    let recovery_1v2_us = recovery[3]
    let core_0v0_na = core[0]
    let core_0v3_na = core[1]
    let core_0v6_na = core[2]
    let core_1v2_na = core[3]
    echo "recovery_0v0_us = $&recovery_0v0_us"
    echo "recovery_0v3_us = $&recovery_0v3_us"
    echo "recovery_0v6_us = $&recovery_0v6_us"
    echo "recovery_1v2_us = $&recovery_1v2_us"
    echo "core_0v0_na = $&core_0v0_na"
    echo "core_0v3_na = $&core_0v3_na"
    echo "core_0v6_na = $&core_0v6_na"
    echo "core_1v2_na = $&core_1v2_na"
  end
end
.endc
.end
