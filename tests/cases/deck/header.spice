.temp 27
.param vdd=1.8
.param load=3
