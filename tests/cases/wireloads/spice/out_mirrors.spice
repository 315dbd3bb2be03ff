.subckt out_mirrors vss imaster iout1 pd
.ends out_mirrors
