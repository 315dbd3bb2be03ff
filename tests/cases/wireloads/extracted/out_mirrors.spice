.subckt out_mirrors vss imaster iout1 pd
C0 imaster vss 4f
.ends out_mirrors
