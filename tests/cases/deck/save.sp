* probe of a fingered device in a save
.include spice/core.spice
.include spice/top.spice
vsupply vdd 0 {vdd}
xdut vdd 0 top
.save @m.xdut.xcore.xmp2.msky130_fd_pr__pfet_01v8[id]
.control
tran 1u 10u
.endc
.end
