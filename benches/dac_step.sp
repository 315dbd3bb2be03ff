* trim_dac worst step over the 32 codes, th low
.include spice/out_mirrors.spice

* SUPPLY, REFERENCE AND LOAD
* The core pulls I_S out of vbs through NMOS current sinks (MN4 and the MN5
* cascode), so a 100 nA sink stands in for it. A real core in the deck made
* every op of the sweep start with gmin stepping, at 3 s an op.
vsupply vdd 0 {vdd}
isum vbs 0 100n
xdac vdd 0 vbs t0 t1 t2 t3 t4 th imaster_dac trim_dac
vmaster imaster_dac imaster 0
xmir 0 imaster iout1 iout2 iout3 iout4 pd out_mirrors
rpd pd 0 1k
vout1 iout1 0 0.9
vout2 iout2 0 0.9
vout3 iout3 0 0.9
vout4 iout4 0 0.9

* CODE PINS THROUGH 1 KOHM
vhigh high 0 {vdd}
vcode0 drive0 0 0
vcode1 drive1 0 0
vcode2 drive2 0 0
vcode3 drive3 0 0
vcode4 drive4 0 0
rt0 drive0 t0 1k
rt1 drive1 t1 1k
rt2 drive2 t2 1k
rt3 drive3 t3 1k
rt4 drive4 t4 1k
rth th 0 1k

.control
* Every op makes a new plot, so the sweep's own vectors live in const.
setplot const
let high = @vhigh[dc]
let level = vector(32)
let code = 0
while code < 32
  let rest = code
  foreach bit 0 1 2 3 4
    let on = rest - 2 * floor(rest / 2)
    let rest = floor(rest / 2)
    let pin = on * high
    alter vcode$bit dc = pin
  end
  op
  let level[code] = i(vmaster)
  let code = code + 1
end

* STEPS FROM THE MEAN STEP
* No current at code 0, or an output that does not rise, prints no figure,
* so the row cannot pass on a run that measured nothing.
let lsb = (level[31] - level[0]) / 31
let valid = 0
if level[0] > 0
  if lsb > 0
    let valid = 1
  end
end
if valid > 0
  let worst = 0
  let code = 0
  while code < 31
    let error = abs((level[code + 1] - level[code]) / lsb - 1)
    if error > worst
      let worst = error
    end
    let code = code + 1
  end
  let step_error_lsb = worst
  let lsb_na = lsb * 1e9
  let code0_na = level[0] * 1e9
  echo "lsb_na = $&lsb_na"
  echo "code0_na = $&code0_na"
  echo "step_error_lsb = $&step_error_lsb"
else
  echo "Error: no DAC output current, or none that rises with the code"
end
.endc
.end
