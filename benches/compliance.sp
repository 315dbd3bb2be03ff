* snorra output change with the drain from 0.4 to 1.5 V at code 15
.include spice/snorra.spice

* SUPPLY AND DUT
vsupply vdd 0 {vdd}
xdut vdd 0 iout1 iout2 iout3 iout4 t0 t1 t2 t3 t4 th cmp_en cmp_rst cmp_out pd ptat snorra

* DRAINS
* One sweep moves all four drains together, each through its own ammeter.
* The outputs share only the gate, which their drains do not reach at DC, and
* each operating point of the whole macro costs seconds of gmin stepping.
vdrain drain 0 0.9
vout1 drain iout1 0
vout2 drain iout2 0
vout3 drain iout3 0
vout4 drain iout4 0
ccmp_out cmp_out 0 2f

* CODE 15 THROUGH 1 KOHM DRIVERS
vhigh code_high 0 {vdd}
rt0 code_high t0 1k
rt1 code_high t1 1k
rt2 code_high t2 1k
rt3 code_high t3 1k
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

.control
* The sweep has 0.9 V as its 11th point, which is the reference.
dc vdrain 0.4 1.5 0.05
let compliance_pct = 0
foreach output 1 2 3 4
  let current = i(vout{$output})
  let change = 100 * (vecmax(current) - vecmin(current)) / current[10]
  if change gt compliance_pct
    let compliance_pct = change
  end
  echo "out{$output}_compliance_pct = $&change"
end
echo "compliance_pct = $&compliance_pct"
.endc
.end
