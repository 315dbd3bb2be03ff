* snorra output change with the supply from 1.6 to 2.0 V at code 15
.include spice/snorra.spice

* SUPPLY AND DUT
vsupply vdd 0 {vdd}
xdut vdd 0 iout1 iout2 iout3 iout4 t0 t1 t2 t3 t4 th cmp_en cmp_rst cmp_out pd ptat snorra
vout1 iout1 0 0.9
vout2 iout2 0 0.9
vout3 iout3 0 0.9
vout4 iout4 0 0.9
ccmp_out cmp_out 0 2f

* CODE 15 THROUGH 1 KOHM DRIVERS
* The high code pins hang from vdd so that they follow the sweep.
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

.control
* The 1.8 V point is the 9th of the sweep.
dc vsupply 1.6 2.0 0.025
let line_pct = 0
foreach output 1 2 3 4
  let current = -i(vout{$output})
  let change = 100 * (vecmax(current) - vecmin(current)) / current[8]
  if change gt line_pct
    let line_pct = change
  end
end
echo "line_pct = $&line_pct"
.endc
.end
