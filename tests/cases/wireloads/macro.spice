* macro, as an extraction gives it
.subckt snorra vdd vss iout1 pd ptat
C0 vbp vss 30f
C1 vbp vbn 2f
C2 vbs vss 1.2e-13
C3 imaster vbs 3f
C4 imaster vss 9f
C5 iout1 vss 4.7f
C6 pd vss 1f
C7 ptat pd 4f
C8 ptat vss 2.5f
.ends snorra
