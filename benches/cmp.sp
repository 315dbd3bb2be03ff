* snorra trim comparator resolution at code 15
* BLOCKS
* A block's own configuration swaps in its extracted netlist and keeps the
* other blocks as schematics.
.include spice/bias_core.spice
.include spice/startup.spice
.include spice/trim_dac.spice
.include spice/out_mirrors.spice
.include spice/trim_cmp.spice
.include spice/snorra.spice

.param tester = 100n
.param step = 1n
.param sign = 1

* SUPPLY AND DUT
vsupply vdd 0 {vdd}
xdut vdd 0 iout1 iout2 iout3 iout4 t0 t1 t2 t3 t4 th cmp_en cmp_rst cmp_out pd ptat snorra
vout2 iout2 0 0.9
vout3 iout3 0 0.9
vout4 iout4 0 0.9

* TESTER ON THE IOUT1 PAD
itester 0 iout1 {tester + sign * step}
cpad iout1 0 2p

* CODE 15 WITH TH, THROUGH 1 KOHM DRIVERS
vhigh code_high 0 {vdd}
rt0 code_high t0 1k
rt1 code_high t1 1k
rt2 code_high t2 1k
rt3 code_high t3 1k
rt4 t4 0 1k
rth code_high th 1k
ren code_high cmp_en 1k

* RESET AND INTEGRATE AT 10 KHZ
* Reset for the first 50 us of each period, so the operating point is the
* reset state. Decisions are read at 99 us and 199 us.
vrst rst_drive 0 pulse({vdd} 0 50u 20n 20n 50u 100u)
rrst rst_drive cmp_rst 1k
rpd pd 0 1k
* ptat from the row's at (0 flat, 1 PTAT), through 1 kOhm from a level that
* follows the supply, as a strap to either rail would.
.param ptat = 0
eptat ptat_level 0 vdd 0 {ptat}
rptat ptat_level ptat 1k

* DECISION BUFFER
xbuf cmp_out 0 0 vdd vdd decision sky130_fd_sc_hd__buf_2
* wire-load estimate
cdecision decision 0 5f

.control
* OUTPUT 1 AT THE RESET VOLTAGE
* The current of output 1 comes from the pad's slope over most of one
* integrate half, because a branch current read from the transient is only
* good to about 1 nA here. The second pass puts the tester at the first
* estimate, so the pad stays within millivolts of the reset voltage.
setplot const
let tester_a = 100e-9
let pass = 0
alterparam step = 0
while pass < 2
  alterparam tester = $&tester_a
  reset
  tran 0.2u 100u
  meas tran rest_level find v(iout1) at=49u
  meas tran pad_start find v(iout1) at=55u
  meas tran pad_end find v(iout1) at=95u
  let slope_a = 2e-12 * (pad_end - pad_start) / 40e-6
  set slope_a = "$&slope_a"
  set rest_v = "$&rest_level"
  setplot const
  let tester_a = tester_a - $slope_a
  let pass = pass + 1
end
let iout1_na = tester_a * 1e9
echo "iout1_na = $&iout1_na"
echo "rest_v = $rest_v"
alterparam tester = $&tester_a

* STEP LADDER
* Largest step first. The resolution is the smallest step that, with every
* larger one, gives a full logic level of the right sign at both decisions.
* A value of 8 means that not even 4 nA was resolved.
setplot const
let ladder = vector(5)
let ladder[0] = 4
let ladder[1] = 2
let ladder[2] = 1
let ladder[3] = 0.5
let ladder[4] = 0.25
let resolution = 8
let still_resolved = 1
let rung = 0
while rung < 5
  let step_na = ladder[rung]
  let step_a = step_na * 1e-9
  alterparam step = $&step_a

  alterparam sign = 1
  reset
  tran 0.2u 200u
  meas tran high_first find v(decision) at=99u
  meas tran high_second find v(decision) at=199u
  meas tran supply find v(vdd) at=199u
  let up_ok = (high_first gt 0.9 * supply) and (high_second gt 0.9 * supply)
  set up_ok = "$&up_ok"

  alterparam sign = -1
  reset
  tran 0.2u 200u
  meas tran low_first find v(decision) at=99u
  meas tran low_second find v(decision) at=199u
  meas tran supply find v(vdd) at=199u
  let down_ok = (low_first lt 0.1 * supply) and (low_second lt 0.1 * supply)
  set down_ok = "$&down_ok"

  setplot const
  echo "step $&step_na nA: rising $up_ok, falling $down_ok"
  let still_resolved = still_resolved and $up_ok and $down_ok
  if still_resolved
    let resolution = step_na
  end
  let rung = rung + 1
end

echo "resolution_na = $&resolution"
.endc
.end
