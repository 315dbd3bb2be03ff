* probe test deck
.include spice/core.spice
.include spice/top.spice
.param load = 1
.param step = 2
vsupply vdd 0 {vdd}
xdut vdd 0 top
.control
op
let mirror = abs(@m.xdut.xcore.xmp2.msky130_fd_pr__pfet_01v8[id])
let diode = abs(@m.xdut.xcore.xmp1.msky130_fd_pr__pfet_01v8[id])
echo "mirror = $&mirror"
.endc
.end
