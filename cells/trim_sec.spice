* trim_sec: the MIM trim of the secondary bank (design review R22), across the secondary like bank_sec.
* As trim_pri: three binary steps for each of bank_sec's sections (f, a, b), each 3.3 % of its section's
* re-centred MIM (bank_sec's sections are 0.9085 of nominal; code 3 gives 0.998), on the same nine
* band-qualified lines from the sequencer, latched in IDLE and LOAD, level-shifted to vdd.
* Each step is bank_sec's bit scaled down: one nfet_g5v0d10v5 switch at about 640 um per pF of section
* (bank_sec's 625-641: branch Q near 45), its off node held at vsoff (review R4, R11) through a small
* vsoff inverter driven by the line and 10 kohm of high poly (w 1.41, l 37.7): the largest step's node
* (1.8 pF of section and about 1.7 pF of switch) charges with about 40 ns, like bank_sec's 2.2 kohm on
* 12-18 pF, within the BIAS and CASC steps; the smaller ones faster. 10 kohm against the node's
* reactance (over 90 ohm at 700 MHz for the largest step) costs less than bank_sec's 2.2 kohm does.
* Gate drivers: the second inverter's n device holds the off switch's gate against the port's swing
* coupled through its Cgd (review R20): 1/16 of the switch as bank_sec's (400 um for 6400 um), so
* 72 um for the three steps of 570 um and more, 24 um for the others.
* Caps: f: 147.3 fF (w 8, l 8.87); a: 307.3 fF (w 12, l 12.47); b: 447.1 fF (w 15, l 14.58): 3.3 % of
*   4.465, 9.311 and 13.548 pF; m = 1, 2, 4 units for steps 0, 1, 2.
.subckt trim_sec out f0 f1 f2 a0 a1 a2 b0 b1 b2 vsoff vdd vss
* Step f0 beside the fixed section: 1 unit(s), switch 90 um.
XCf0 out xf0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8.87 m=1
XSf0 xf0 gf0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=90 l=0.5 nf=6 ad=13.05 as=13.05 pd=94.76 ps=94.76
XPf0 vf0 f0 vsoff vdd sky130_fd_pr__pfet_g5v0d10v5 w=30 l=0.5 nf=2 ad=4.35 as=4.35 pd=32.36 ps=32.36
XNf0 vf0 f0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.29 as=0.29 pd=3.24 ps=3.24
XRf0 xf0 vf0 vss sky130_fd_pr__res_high_po w=1.41 l=37.7
XIf01n cf0 f0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=0.58 as=0.58 pd=5.32 ps=5.32
XIf01p cf0 f0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=11.56 ps=11.56
XIf02n gf0 cf0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 nf=2 ad=3.48 as=3.48 pd=26.12 ps=26.12
XIf02p gf0 cf0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=1.16 as=1.16 pd=9.48 ps=9.48
* Step f1 beside the fixed section: 2 unit(s), switch 180 um.
XCf1 out xf1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8.87 m=2
XSf1 xf1 gf1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=180 l=0.5 nf=12 ad=26.1 as=26.1 pd=188.36 ps=188.36
XPf1 vf1 f1 vsoff vdd sky130_fd_pr__pfet_g5v0d10v5 w=30 l=0.5 nf=2 ad=4.35 as=4.35 pd=32.36 ps=32.36
XNf1 vf1 f1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.29 as=0.29 pd=3.24 ps=3.24
XRf1 xf1 vf1 vss sky130_fd_pr__res_high_po w=1.41 l=37.7
XIf11n cf1 f1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=0.58 as=0.58 pd=5.32 ps=5.32
XIf11p cf1 f1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=11.56 ps=11.56
XIf12n gf1 cf1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 nf=2 ad=3.48 as=3.48 pd=26.12 ps=26.12
XIf12p gf1 cf1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=1.16 as=1.16 pd=9.48 ps=9.48
* Step f2 beside the fixed section: 4 unit(s), switch 360 um.
XCf2 out xf2 sky130_fd_pr__cap_mim_m3_1 w=8 l=8.87 m=4
XSf2 xf2 gf2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=360 l=0.5 nf=24 ad=52.2 as=52.2 pd=375.56 ps=375.56
XPf2 vf2 f2 vsoff vdd sky130_fd_pr__pfet_g5v0d10v5 w=30 l=0.5 nf=2 ad=4.35 as=4.35 pd=32.36 ps=32.36
XNf2 vf2 f2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.29 as=0.29 pd=3.24 ps=3.24
XRf2 xf2 vf2 vss sky130_fd_pr__res_high_po w=1.41 l=37.7
XIf21n cf2 f2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=0.58 as=0.58 pd=5.32 ps=5.32
XIf21p cf2 f2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=11.56 ps=11.56
XIf22n gf2 cf2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 nf=2 ad=3.48 as=3.48 pd=26.12 ps=26.12
XIf22p gf2 cf2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=1.16 as=1.16 pd=9.48 ps=9.48
* Step a0 beside bit a: 1 unit(s), switch 195 um.
XCa0 out xa0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12.47 m=1
XSa0 xa0 ga0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=195 l=0.5 nf=13 ad=28.27 as=28.27 pd=203.96 ps=203.96
XPa0 va0 a0 vsoff vdd sky130_fd_pr__pfet_g5v0d10v5 w=30 l=0.5 nf=2 ad=4.35 as=4.35 pd=32.36 ps=32.36
XNa0 va0 a0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.29 as=0.29 pd=3.24 ps=3.24
XRa0 xa0 va0 vss sky130_fd_pr__res_high_po w=1.41 l=37.7
XIa01n ca0 a0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=0.58 as=0.58 pd=5.32 ps=5.32
XIa01p ca0 a0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=11.56 ps=11.56
XIa02n ga0 ca0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 nf=2 ad=3.48 as=3.48 pd=26.12 ps=26.12
XIa02p ga0 ca0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=1.16 as=1.16 pd=9.48 ps=9.48
* Step a1 beside bit a: 2 unit(s), switch 390 um.
XCa1 out xa1 sky130_fd_pr__cap_mim_m3_1 w=12 l=12.47 m=2
XSa1 xa1 ga1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=390 l=0.5 nf=26 ad=56.55 as=56.55 pd=406.76 ps=406.76
XPa1 va1 a1 vsoff vdd sky130_fd_pr__pfet_g5v0d10v5 w=30 l=0.5 nf=2 ad=4.35 as=4.35 pd=32.36 ps=32.36
XNa1 va1 a1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.29 as=0.29 pd=3.24 ps=3.24
XRa1 xa1 va1 vss sky130_fd_pr__res_high_po w=1.41 l=37.7
XIa11n ca1 a1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=0.58 as=0.58 pd=5.32 ps=5.32
XIa11p ca1 a1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=11.56 ps=11.56
XIa12n ga1 ca1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 nf=2 ad=3.48 as=3.48 pd=26.12 ps=26.12
XIa12p ga1 ca1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=1.16 as=1.16 pd=9.48 ps=9.48
* Step a2 beside bit a: 4 unit(s), switch 780 um.
XCa2 out xa2 sky130_fd_pr__cap_mim_m3_1 w=12 l=12.47 m=4
XSa2 xa2 ga2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=780 l=0.5 nf=52 ad=113.1 as=113.1 pd=812.36 ps=812.36
XPa2 va2 a2 vsoff vdd sky130_fd_pr__pfet_g5v0d10v5 w=30 l=0.5 nf=2 ad=4.35 as=4.35 pd=32.36 ps=32.36
XNa2 va2 a2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.29 as=0.29 pd=3.24 ps=3.24
XRa2 xa2 va2 vss sky130_fd_pr__res_high_po w=1.41 l=37.7
XIa21n ca2 a2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=0.58 as=0.58 pd=5.32 ps=5.32
XIa21p ca2 a2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=11.56 ps=11.56
XIa22n ga2 ca2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=72 l=0.5 nf=6 ad=10.44 as=10.44 pd=76.04 ps=76.04
XIa22p ga2 ca2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 nf=2 ad=3.48 as=3.48 pd=26.12 ps=26.12
* Step b0 beside bit b: 1 unit(s), switch 285 um.
XCb0 out xb0 sky130_fd_pr__cap_mim_m3_1 w=15 l=14.58 m=1
XSb0 xb0 gb0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=285 l=0.5 nf=19 ad=41.32 as=41.32 pd=297.56 ps=297.56
XPb0 vb0 b0 vsoff vdd sky130_fd_pr__pfet_g5v0d10v5 w=30 l=0.5 nf=2 ad=4.35 as=4.35 pd=32.36 ps=32.36
XNb0 vb0 b0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.29 as=0.29 pd=3.24 ps=3.24
XRb0 xb0 vb0 vss sky130_fd_pr__res_high_po w=1.41 l=37.7
XIb01n cb0 b0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=0.58 as=0.58 pd=5.32 ps=5.32
XIb01p cb0 b0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=11.56 ps=11.56
XIb02n gb0 cb0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 nf=2 ad=3.48 as=3.48 pd=26.12 ps=26.12
XIb02p gb0 cb0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=1.16 as=1.16 pd=9.48 ps=9.48
* Step b1 beside bit b: 2 unit(s), switch 570 um.
XCb1 out xb1 sky130_fd_pr__cap_mim_m3_1 w=15 l=14.58 m=2
XSb1 xb1 gb1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=570 l=0.5 nf=38 ad=82.65 as=82.65 pd=593.96 ps=593.96
XPb1 vb1 b1 vsoff vdd sky130_fd_pr__pfet_g5v0d10v5 w=30 l=0.5 nf=2 ad=4.35 as=4.35 pd=32.36 ps=32.36
XNb1 vb1 b1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.29 as=0.29 pd=3.24 ps=3.24
XRb1 xb1 vb1 vss sky130_fd_pr__res_high_po w=1.41 l=37.7
XIb11n cb1 b1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=0.58 as=0.58 pd=5.32 ps=5.32
XIb11p cb1 b1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=11.56 ps=11.56
XIb12n gb1 cb1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=72 l=0.5 nf=6 ad=10.44 as=10.44 pd=76.04 ps=76.04
XIb12p gb1 cb1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 nf=2 ad=3.48 as=3.48 pd=26.12 ps=26.12
* Step b2 beside bit b: 4 unit(s), switch 1140 um.
XCb2 out xb2 sky130_fd_pr__cap_mim_m3_1 w=15 l=14.58 m=4
XSb2 xb2 gb2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1140 l=0.5 nf=76 ad=165.3 as=165.3 pd=1186.76 ps=1186.76
XPb2 vb2 b2 vsoff vdd sky130_fd_pr__pfet_g5v0d10v5 w=30 l=0.5 nf=2 ad=4.35 as=4.35 pd=32.36 ps=32.36
XNb2 vb2 b2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.29 as=0.29 pd=3.24 ps=3.24
XRb2 xb2 vb2 vss sky130_fd_pr__res_high_po w=1.41 l=37.7
XIb21n cb2 b2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=0.58 as=0.58 pd=5.32 ps=5.32
XIb21p cb2 b2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=11.56 ps=11.56
XIb22n gb2 cb2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=72 l=0.5 nf=6 ad=10.44 as=10.44 pd=76.04 ps=76.04
XIb22p gb2 cb2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 nf=2 ad=3.48 as=3.48 pd=26.12 ps=26.12
.ends trim_sec
