* trim_sec: the MIM trim of the secondary bank (design review R22), across the secondary like bank_sec.
* As trim_pri: three binary steps beside each of bank_sec's sections (f, a, b) on the same nine
* band-qualified lines from the sequencer, latched in IDLE and LOAD, level-shifted to vdd.
* Sizing (design notes, "The MIM trim"): a step's unit is 4.2 % of its section's nominal MIM; an off
* step here keeps about 0.2 of its capacitance (sim trimc tt, 900 MHz), so a code step moves a section
* by 3.4 % of nominal, as trim_pri's, and code 3 gives the nominal network at nominal MIM.
* Each step is bank_sec's bit scaled down: one nfet_g5v0d10v5 switch at about 580-650 um per pF of step
* (bank_sec's 625-641: branch Q near 45), in 15 um fingers; its off node held at the vsoff pin (review R4,
* R11; the top level gives it bias_gen's vsofft, 0.63 vdd: design notes, "The trim's off switches at
* ss_cold and 3.6 V") through a small vsoff inverter driven by the line and 10 kohm of high poly (w 1.41, l 37.7): the
* largest step's node (2.5 pF of step and about 2.4 pF of switch) charges with about 50 ns, within the
* BIAS and CASC steps (about 310 ns); the smaller ones faster. 10 kohm against the node's reactance
* (under 100 ohm at 700 MHz) costs less than bank_sec's 2.2 kohm does.
* Gate drivers: the second inverter's n device holds the off switch's gate against the port's swing
* coupled through its Cgd (review R20): about 1/16 of the switch, as bank_sec's 400 um for 6400 um:
* 100 um for the steps of 800 um and more, 48 um from 400 um, 24 um below.
* Caps: f: 206.4 fF (w 10, l 9.99); a: 430.5 fF (w 15, l 14.03); b: 626.4 fF (w 18, l 17.08): 4.2 % of
*   bank_sec's nominal 4.914, 10.249 and 14.912 pF; m = 1, 2, 4 units for steps 0, 1, 2.
.subckt trim_sec out f0 f1 f2 a0 a1 a2 b0 b1 b2 vsoff vdd vss
* Step f0 beside the fixed section: 1 unit(s), switch 120 um.
XCf0 out xf0 sky130_fd_pr__cap_mim_m3_1 w=10 l=9.99 m=1
XSf0 xf0 gf0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=120 l=0.5 nf=8 ad=17.4 as=17.4 pd=125.96 ps=125.96
XPf0 vf0 f0 vsoff vdd sky130_fd_pr__pfet_g5v0d10v5 w=30 l=0.5 nf=2 ad=4.35 as=4.35 pd=32.36 ps=32.36
XNf0 vf0 f0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.29 as=0.29 pd=3.24 ps=3.24
XRf0 xf0 vf0 vss sky130_fd_pr__res_high_po w=1.41 l=37.7
XIf01n cf0 f0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=0.58 as=0.58 pd=5.32 ps=5.32
XIf01p cf0 f0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=11.56 ps=11.56
XIf02n gf0 cf0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 nf=2 ad=3.48 as=3.48 pd=26.12 ps=26.12
XIf02p gf0 cf0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=1.16 as=1.16 pd=9.48 ps=9.48
* Step f1 beside the fixed section: 2 unit(s), switch 240 um.
XCf1 out xf1 sky130_fd_pr__cap_mim_m3_1 w=10 l=9.99 m=2
XSf1 xf1 gf1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=240 l=0.5 nf=16 ad=34.8 as=34.8 pd=250.76 ps=250.76
XPf1 vf1 f1 vsoff vdd sky130_fd_pr__pfet_g5v0d10v5 w=30 l=0.5 nf=2 ad=4.35 as=4.35 pd=32.36 ps=32.36
XNf1 vf1 f1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.29 as=0.29 pd=3.24 ps=3.24
XRf1 xf1 vf1 vss sky130_fd_pr__res_high_po w=1.41 l=37.7
XIf11n cf1 f1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=0.58 as=0.58 pd=5.32 ps=5.32
XIf11p cf1 f1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=11.56 ps=11.56
XIf12n gf1 cf1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 nf=2 ad=3.48 as=3.48 pd=26.12 ps=26.12
XIf12p gf1 cf1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=1.16 as=1.16 pd=9.48 ps=9.48
* Step f2 beside the fixed section: 4 unit(s), switch 480 um.
XCf2 out xf2 sky130_fd_pr__cap_mim_m3_1 w=10 l=9.99 m=4
XSf2 xf2 gf2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=480 l=0.5 nf=32 ad=69.6 as=69.6 pd=500.36 ps=500.36
XPf2 vf2 f2 vsoff vdd sky130_fd_pr__pfet_g5v0d10v5 w=30 l=0.5 nf=2 ad=4.35 as=4.35 pd=32.36 ps=32.36
XNf2 vf2 f2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.29 as=0.29 pd=3.24 ps=3.24
XRf2 xf2 vf2 vss sky130_fd_pr__res_high_po w=1.41 l=37.7
XIf21n cf2 f2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=0.58 as=0.58 pd=5.32 ps=5.32
XIf21p cf2 f2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=11.56 ps=11.56
XIf22n gf2 cf2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=0.5 nf=4 ad=6.96 as=6.96 pd=51.08 ps=51.08
XIf22p gf2 cf2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 ad=2.32 as=2.32 pd=17.8 ps=17.8
* Step a0 beside bit a: 1 unit(s), switch 270 um.
XCa0 out xa0 sky130_fd_pr__cap_mim_m3_1 w=15 l=14.03 m=1
XSa0 xa0 ga0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=270 l=0.5 nf=18 ad=39.15 as=39.15 pd=281.96 ps=281.96
XPa0 va0 a0 vsoff vdd sky130_fd_pr__pfet_g5v0d10v5 w=30 l=0.5 nf=2 ad=4.35 as=4.35 pd=32.36 ps=32.36
XNa0 va0 a0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.29 as=0.29 pd=3.24 ps=3.24
XRa0 xa0 va0 vss sky130_fd_pr__res_high_po w=1.41 l=37.7
XIa01n ca0 a0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=0.58 as=0.58 pd=5.32 ps=5.32
XIa01p ca0 a0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=11.56 ps=11.56
XIa02n ga0 ca0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 nf=2 ad=3.48 as=3.48 pd=26.12 ps=26.12
XIa02p ga0 ca0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=1.16 as=1.16 pd=9.48 ps=9.48
* Step a1 beside bit a: 2 unit(s), switch 540 um.
XCa1 out xa1 sky130_fd_pr__cap_mim_m3_1 w=15 l=14.03 m=2
XSa1 xa1 ga1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=540 l=0.5 nf=36 ad=78.3 as=78.3 pd=562.76 ps=562.76
XPa1 va1 a1 vsoff vdd sky130_fd_pr__pfet_g5v0d10v5 w=30 l=0.5 nf=2 ad=4.35 as=4.35 pd=32.36 ps=32.36
XNa1 va1 a1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.29 as=0.29 pd=3.24 ps=3.24
XRa1 xa1 va1 vss sky130_fd_pr__res_high_po w=1.41 l=37.7
XIa11n ca1 a1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=0.58 as=0.58 pd=5.32 ps=5.32
XIa11p ca1 a1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=11.56 ps=11.56
XIa12n ga1 ca1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=0.5 nf=4 ad=6.96 as=6.96 pd=51.08 ps=51.08
XIa12p ga1 ca1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 ad=2.32 as=2.32 pd=17.8 ps=17.8
* Step a2 beside bit a: 4 unit(s), switch 1080 um.
XCa2 out xa2 sky130_fd_pr__cap_mim_m3_1 w=15 l=14.03 m=4
XSa2 xa2 ga2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1080 l=0.5 nf=72 ad=156.6 as=156.6 pd=1124.36 ps=1124.36
XPa2 va2 a2 vsoff vdd sky130_fd_pr__pfet_g5v0d10v5 w=30 l=0.5 nf=2 ad=4.35 as=4.35 pd=32.36 ps=32.36
XNa2 va2 a2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.29 as=0.29 pd=3.24 ps=3.24
XRa2 xa2 va2 vss sky130_fd_pr__res_high_po w=1.41 l=37.7
XIa21n ca2 a2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=0.58 as=0.58 pd=5.32 ps=5.32
XIa21p ca2 a2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=11.56 ps=11.56
XIa22n ga2 ca2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=8 ad=14.5 as=14.5 pd=105.16 ps=105.16
XIa22p ga2 ca2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=32 l=0.5 nf=2 ad=4.64 as=4.64 pd=34.44 ps=34.44
* Step b0 beside bit b: 1 unit(s), switch 405 um.
XCb0 out xb0 sky130_fd_pr__cap_mim_m3_1 w=18 l=17.08 m=1
XSb0 xb0 gb0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=405 l=0.5 nf=27 ad=58.72 as=58.72 pd=422.36 ps=422.36
XPb0 vb0 b0 vsoff vdd sky130_fd_pr__pfet_g5v0d10v5 w=30 l=0.5 nf=2 ad=4.35 as=4.35 pd=32.36 ps=32.36
XNb0 vb0 b0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.29 as=0.29 pd=3.24 ps=3.24
XRb0 xb0 vb0 vss sky130_fd_pr__res_high_po w=1.41 l=37.7
XIb01n cb0 b0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=0.58 as=0.58 pd=5.32 ps=5.32
XIb01p cb0 b0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=11.56 ps=11.56
XIb02n gb0 cb0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=0.5 nf=4 ad=6.96 as=6.96 pd=51.08 ps=51.08
XIb02p gb0 cb0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 ad=2.32 as=2.32 pd=17.8 ps=17.8
* Step b1 beside bit b: 2 unit(s), switch 810 um.
XCb1 out xb1 sky130_fd_pr__cap_mim_m3_1 w=18 l=17.08 m=2
XSb1 xb1 gb1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=810 l=0.5 nf=54 ad=117.45 as=117.45 pd=843.56 ps=843.56
XPb1 vb1 b1 vsoff vdd sky130_fd_pr__pfet_g5v0d10v5 w=30 l=0.5 nf=2 ad=4.35 as=4.35 pd=32.36 ps=32.36
XNb1 vb1 b1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.29 as=0.29 pd=3.24 ps=3.24
XRb1 xb1 vb1 vss sky130_fd_pr__res_high_po w=1.41 l=37.7
XIb11n cb1 b1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=0.58 as=0.58 pd=5.32 ps=5.32
XIb11p cb1 b1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=11.56 ps=11.56
XIb12n gb1 cb1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=8 ad=14.5 as=14.5 pd=105.16 ps=105.16
XIb12p gb1 cb1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=32 l=0.5 nf=2 ad=4.64 as=4.64 pd=34.44 ps=34.44
* Step b2 beside bit b: 4 unit(s), switch 1620 um.
XCb2 out xb2 sky130_fd_pr__cap_mim_m3_1 w=18 l=17.08 m=4
XSb2 xb2 gb2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1620 l=0.5 nf=108 ad=234.9 as=234.9 pd=1685.96 ps=1685.96
XPb2 vb2 b2 vsoff vdd sky130_fd_pr__pfet_g5v0d10v5 w=30 l=0.5 nf=2 ad=4.35 as=4.35 pd=32.36 ps=32.36
XNb2 vb2 b2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.29 as=0.29 pd=3.24 ps=3.24
XRb2 xb2 vb2 vss sky130_fd_pr__res_high_po w=1.41 l=37.7
XIb21n cb2 b2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=0.58 as=0.58 pd=5.32 ps=5.32
XIb21p cb2 b2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=11.56 ps=11.56
XIb22n gb2 cb2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=8 ad=14.5 as=14.5 pd=105.16 ps=105.16
XIb22p gb2 cb2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=32 l=0.5 nf=2 ad=4.64 as=4.64 pd=34.44 ps=34.44
.ends trim_sec
