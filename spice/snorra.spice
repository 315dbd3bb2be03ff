* SNORRA TOP
.subckt snorra vdd vss iout1 iout2 iout3 iout4 t0 t1 t2 t3 t4 th cmp_en cmp_rst cmp_out pd ptat
xcore vdd vss vbp vbn vbs pd ptat bias_core
xstart vdd vss vbp vbn pd startup
xdac vdd vss vbs t0 t1 t2 t3 t4 th imaster trim_dac
xmir vss imaster iout1 iout2 iout3 iout4 pd out_mirrors
xcmp vdd vss vbp cmp_en cmp_rst iout1 cmp_out pd trim_cmp

* WIRE LOADS
* The straps between the blocks, from the macro's extraction less each
* block's own (python3 -m snorra.wireloads on signoff extract of
* signoff/snorra_macro.toml and of each block, 2026-12-26 09:42 UTC).
* Every bench of signoff/snorra.toml simulates the blocks' extractions, so
* these carry the rest of the macro's wiring.
cw_vbp vbp vss 46.0f
cw_vbn vbn vss 42.0f
cw_vbs vbs vss 20.8f
cw_imaster imaster vss 3.1f
cw_iout1 iout1 vss 1.9f
cw_pd pd vss 101.9f
cw_ptat ptat vss 40.0f
.ends snorra
