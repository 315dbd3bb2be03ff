# startup: model bin of the sense pull-up

The sense pull-up was first drawn as pfet_01v8 w = 0.42, l = 20. At the ss
corner ngspice stopped with a fatal model check (negative Pclm in the bin that
holds that size), so the start-up bench could not run at ss_cold.

We widened the device to w = 0.5, l = 20, which lands in a bin that checks
clean at tt, ss and ff. The start-up still begins from a dead supply at every
corner, and the pull-up passes about 15 fA at ff_hot once the reference runs.
