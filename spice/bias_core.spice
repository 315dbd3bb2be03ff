* HIGH_PO SEGMENTS
* Every resistor of the core is built from one segment (w = 0.35, l = 20,
* about 20.9 kOhm) so that R_P and R_C share sheet, corner and tempco.
.subckt bias_core_hpo4 a b vss
xr1 a n1 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr2 n1 n2 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr3 n2 n3 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr4 n3 b vss sky130_fd_pr__res_high_po w=0.35 l=20
.ends bias_core_hpo4

.subckt bias_core_hpo40 a b vss
x1 a n1 vss bias_core_hpo4
x2 n1 n2 vss bias_core_hpo4
x3 n2 n3 vss bias_core_hpo4
x4 n3 n4 vss bias_core_hpo4
x5 n4 n5 vss bias_core_hpo4
x6 n5 n6 vss bias_core_hpo4
x7 n6 n7 vss bias_core_hpo4
x8 n7 n8 vss bias_core_hpo4
x9 n8 n9 vss bias_core_hpo4
x10 n9 b vss bias_core_hpo4
.ends bias_core_hpo40

.subckt bias_core vdd vss vbp vbn vbs pd ptat

* BETA MULTIPLIER
* NMOS unit w = 4, l = 4 at 50 nA, each under a w = 16, l = 0.5 top on the
* same gate. The self-cascode holds the bottom drain still, because a lone
* nfet_01v8 in weak inversion gains about 5 % over 0.4 V of drain at any L.
xmn1a n1 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn1b n1 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn1ta vbn vbn n1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn1tb vbn vbn n1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

xmn2a n2 g2 s2 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2b n2 g2 s2 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2c n2 g2 s2 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2d n2 g2 s2 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2e n2 g2 s2 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2f n2 g2 s2 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2g n2 g2 s2 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2h n2 g2 s2 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2i n2 g2 s2 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2j n2 g2 s2 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2k n2 g2 s2 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2l n2 g2 s2 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2m n2 g2 s2 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2n n2 g2 s2 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2o n2 g2 s2 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2p n2 g2 s2 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

xmn2ta vbp g2 n2 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn2tb vbp g2 n2 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn2tc vbp g2 n2 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn2td vbp g2 n2 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn2te vbp g2 n2 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn2tf vbp g2 n2 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn2tg vbp g2 n2 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn2th vbp g2 n2 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn2ti vbp g2 n2 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn2tj vbp g2 n2 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn2tk vbp g2 n2 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn2tl vbp g2 n2 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn2tm vbp g2 n2 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn2tn vbp g2 n2 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn2to vbp g2 n2 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn2tp vbp g2 n2 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* PMOS mirror unit, also copied by the comparator: w = 2, l = 16 as two l = 8
xmp1a vdd vbp p1 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp1b p1 vbp vbn vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp2a vdd vbp p2 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp2b p2 vbp vbp vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* R_P, 31 segments (647 kOhm). The 8:1 pair sits in moderate inversion, so
* it holds about 2.6 U_T rather than U_T ln 8, and I_P is 105 nA.
xrp1 s2 r1 vss bias_core_hpo4
xrp2 r1 r2 vss bias_core_hpo4
xrp3 r2 r3 vss bias_core_hpo4
xrp4 r3 r4 vss bias_core_hpo4
xrp5 r4 r5 vss bias_core_hpo4
xrp6 r5 r6 vss bias_core_hpo4
xrp7 r6 r7 vss bias_core_hpo4
xrp8 r7 r8 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrp9 r8 r9 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrp10 r9 vss vss sky130_fd_pr__res_high_po w=0.35 l=20

* Loop-gain injection point (bench source across vbn and g2)
xrl2 vbn g2 sky130_fd_pr__res_generic_po w=0.33 l=2

* CTAT BRANCH
* 10 nA copy of I_P: ten mirror units' length in series
xmp3a vdd vbp p3a vdd sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp3b p3a vbp p3b vdd sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp3c p3b vbp p3c vdd sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp3d p3c vbp p3d vdd sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp3e p3d vbp p3e vdd sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp3f p3e vbp p3f vdd sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp3g p3f vbp p3g vdd sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp3h p3g vbp p3h vdd sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp3i p3h vbp p3i vdd sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp3j p3i vbp d3 vdd sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

xmn3 d3 x vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn4 m4 g4 x vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Loop-gain injection point (bench source across d3 and g4)
xrl4 d3 g4 sky130_fd_pr__res_generic_po w=0.33 l=2

* Compensation, 0.2 pF. A larger one slows start-up at ss_cold, where
* MN3 charges it with 8 nA.
xcc d3 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* R_C, 420 segments (8.8 MOhm)
* The mix is set for the flattest I_S from 0 to 70 C. I_P rises about
* +2600 ppm/K and I_C = V_GS3/R_C falls about -2900 ppm/K, so the CTAT part
* is kept a little under half (47 nA of 99 nA). R_C/R_P = 13.5 with k = 0.5
* leaves a parabola under 0.3 % at typical and both process corners.
xrc1 x c1 vss bias_core_hpo40
xrc2 c1 c2 vss bias_core_hpo40
xrc3 c2 c3 vss bias_core_hpo40
xrc4 c3 c4 vss bias_core_hpo40
xrc5 c4 c5 vss bias_core_hpo40
xrc6 c5 c6 vss bias_core_hpo40
xrc7 c6 c7 vss bias_core_hpo40
xrc8 c7 c8 vss bias_core_hpo40
xrc9 c8 c9 vss bias_core_hpo40
xrc10 c9 c10 vss bias_core_hpo40
xrc11 c10 c11 vss bias_core_hpo4
xrc12 c11 c12 vss bias_core_hpo4
xrc13 c12 c13 vss bias_core_hpo4
xrc14 c13 c14 vss bias_core_hpo4
xrc15 c14 vss vss bias_core_hpo4

* PTAT SHARE
* Half a copy of I_P. The cascode gate on d3 (vss-referred) holds its drain
* near vbn, so vbs, which follows vdd, does not reach the copy.
xmn5 n5 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn5t d5 vbn n5 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn5c vbs d3 d5 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PTAT MODE
* ptat high makes I_S = I_P: MN6, a second half copy of I_P built as MN5, joins
* vbs, and MN4's drain, which carries I_C, is steered from vbs to vdd. The CTAT
* loop keeps running, so the change is set by vbs alone. One net, ptat_on_b,
* low only with ptat high and pd low, drives every mode switch, so pd also
* turns the mode off.
xmn6 n6 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn6t d6 vbn n6 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* MN6's switch is its cascode's gate. Off, g6 sits at vss, MN6c has no
* channel and d3 sees only the pass pfet's junction, not the 33 fF of an
* inverted w = 1, l = 4 gate that a drain switch would leave on d3.
xmn6c vbs g6 d6 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* d3 sits 0.7 to 1.3 V up, at least 0.7 V under vdd, so a lone pfet passes it.
* l = 0.5 holds the off leakage between d3 and vss to picoamps at ff and 70 C.
xmp6s g6 ptat_on_b d3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn6s g6 ptat_on_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* MN4's steering pair. vbs falls to about 0.64 V at ss_cold, too little V_SG
* for a pfet, so the vbs side is an nfet; w = 1 drops about a millivolt of
* MN4's 0.15 V of headroom there. The vdd side sees the full supply and is a
* pfet. Both at l = 0.5, so the off one leaks picoamps at ff and 70 C.
xms4v vbs ptat_on_b m4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms4d m4 ptat_on_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ptat_on_b = NAND(ptat, pd_b), at l = 0.5 as the pd inverter, because one
* device of it is off across the supply in either state.
xmpa1 ptat_on_b ptat vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpa2 ptat_on_b pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmna1 ptat_on_b ptat na vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmna2 na pd_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* SLEW ASSIST ON VBS
* The DAC hangs tens of pF of gate on vbs, and I_S alone needs over 200 us to
* pull it from vdd after power-up. MNB adds a pull of 2G (I_T - I_U), where I_U
* is one DAC unit's copy of I_S (1.9 nA at the end) and I_T a copy of I_P near
* 0.7 nA. It is proportional and has no trip point, so nothing rests at
* mid-rail. It is bounded by 2G I_T and zero while the reference is dead. It
* fades out with a few tens of millivolts of vbs still to go, which I_S
* settles alone, so vbs is never driven past its final value.
* Both currents reach ak doubled. The charge and fade times of ak scale with
* its capacitance over these currents, while their ratio, which sets where the
* assist stops and how far ak rests from vss, is unchanged.
* Unit copy I_U, as one DAC unit, mirrored twice onto ak
xmpkb pk vbs vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmpkt au vbs pk vdd sky130_fd_pr__pfet_01v8 w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmnu au au vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnm ak au vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58      ; two fingers of xmnu's size
* Copy 2 I_T: 1/80 of MN1's bottom W/L, so that I_T stays well under I_U at
* every corner and temperature, else MNB would stay on and shift I_S
xmti at vbn nt vss sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmti2 nt vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmpt at at vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmpm ak at vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
* 2 (I_T - I_U) into a w/l = 0.42/33.6 diode, which MNB copies G = 1440
* times, so the largest pull is as before. Minimum width keeps the diode's
* gate small for its W/L. Once I_U wins, xmnm holds ak within 30 mV of vss
* and MNB is off.
xmnk ak ak nk vss sky130_fd_pr__nfet_01v8 w=0.42 l=16.8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnk2 nk ak vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16.8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* l = 0.5 keeps the gate on ak near 40 fF, so MNB fades within a few us of
* I_U passing I_T
xmnb vbs ak vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58

* POWER-DOWN
* pd sends every gate of the core to its off rail. Every switch here sits on a
* node that carries a 100 nA branch (10 nA on d3) in run, and is drawn at
* l = 0.5 so that its leakage stays in the picoamps at ff and 70 C. The
* inverter's pfet is off across the supply under pd and gets the same length.
xmpi pd_b pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmni pd_b pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpd_vbp vbp pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpd_vbs vbs pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpd_vbn vbn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpd_d3 d3 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ak would rest some 70 mV up at ff and 70 C, where MNB then leaks 0.2 nA
* from the clamped vbs.
xmpd_ak ak pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends bias_core
