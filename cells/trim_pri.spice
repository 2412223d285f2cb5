* trim_pri: the MIM trim of the primary bank (design review R22), across the drain like bank_pri.
* Three binary steps beside each of bank_pri's sections: f0-f2 beside the fixed section, a0-a2 beside
* bit a, b0-b2 beside bit b. The sequencer gives each step its own line at vddd, already qualified by
* the band (fK = tune[K], aK = tune[K] and bit a, bK = tune[K] and bit b; rtl/seq.sv), latched in IDLE
* and LOAD with the band; each line passes a level shifter to vdd (cells/mirrortank.spice).
* Sizing (design notes, "The MIM trim"): a step's unit is 4.0 % of its section's nominal MIM (sigma);
* an off step still shows about 0.15 of its capacitance through its off switch (beta, measured on this
* cell: sim trimc tt, 900 MHz), so a code step moves a section by sigma (1 - beta) = 3.4 % of nominal,
* and 7 steps span the monitor's cap_low to cap_high (-11.75 to +12.1 %) with under 0.3 % left at
* either end. bank_pri's sections are re-centred so that code 3 gives the nominal network at nominal
* MIM in every band, with the off steps counted.
* Each step is bank_pri's bit scaled down: two nfet_g5v0d10v5 in series (upper gate at vdd, review R4),
* the off node pulled up through 50 kohm from the line's complement (no DC in any state), two local
* inverters. Switch width 380-430 um per pF of step for the a and b steps, as bank_pri's bits (413-435:
* branch Q near 17, off state about 0.15 of the step), in 15 um fingers. The f steps carry the fixed
* section's current at 1200 MHz too, where the drain swings most: at 345 um per pF their on node swung
* 0.55 V below vss (sim pa ff_hot/1200, code 7, extracted: f2's upper device's drain junction, review
* R20), so they have 690 um per pF (30 um a unit), which halves that swing.
* Caps: one unit for each section, m = 1, 2, 4 units for steps 0, 1, 2 (units matched to each other):
*   f: 43.4 fF (w 5, l 4.04); a: 139.8 fF (w 8, l 8.4); b: 196.6 fF (w 10, l 9.51): 4.0 % of bank_pri's
*   nominal 1.084, 3.495 and 4.916 pF. Buffers: 2/5 um first inverter (as bank_pri's) makes the
*   complement for the pull-up; a 4/10 um second inverter drives at most 300 um of switch gate (about
*   0.7 pF) in about a nanosecond: switching happens only in idle.
.subckt trim_pri drain f0 f1 f2 a0 a1 a2 b0 b1 b2 vdd vss
* Step f0 beside the fixed section: 1 unit(s), switch 30 um each.
XCf0 drain xf0 sky130_fd_pr__cap_mim_m3_1 w=5 l=4.04 m=1
XSuf0 xf0 vdd yf0 vss sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=2 ad=4.35 as=4.35 pd=32.36 ps=32.36
XSlf0 yf0 gf0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=2 ad=4.35 as=4.35 pd=32.36 ps=32.36
XRf0 xf0 cf0 vss sky130_fd_pr__res_high_po w=0.35 l=50
XIf01n cf0 f0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.29 as=0.29 pd=3.24 ps=3.24
XIf01p cf0 f0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=0.72 as=0.72 pd=6.36 ps=6.36
XIf02n gf0 cf0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=0.58 as=0.58 pd=5.32 ps=5.32
XIf02p gf0 cf0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=11.56 ps=11.56
* Step f1 beside the fixed section: 2 unit(s), switch 60 um each.
XCf1 drain xf1 sky130_fd_pr__cap_mim_m3_1 w=5 l=4.04 m=2
XSuf1 xf1 vdd yf1 vss sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 nf=4 ad=8.7 as=8.7 pd=63.56 ps=63.56
XSlf1 yf1 gf1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 nf=4 ad=8.7 as=8.7 pd=63.56 ps=63.56
XRf1 xf1 cf1 vss sky130_fd_pr__res_high_po w=0.35 l=50
XIf11n cf1 f1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.29 as=0.29 pd=3.24 ps=3.24
XIf11p cf1 f1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=0.72 as=0.72 pd=6.36 ps=6.36
XIf12n gf1 cf1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=0.58 as=0.58 pd=5.32 ps=5.32
XIf12p gf1 cf1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=11.56 ps=11.56
* Step f2 beside the fixed section: 4 unit(s), switch 120 um each.
XCf2 drain xf2 sky130_fd_pr__cap_mim_m3_1 w=5 l=4.04 m=4
XSuf2 xf2 vdd yf2 vss sky130_fd_pr__nfet_g5v0d10v5 w=120 l=0.5 nf=8 ad=17.4 as=17.4 pd=125.96 ps=125.96
XSlf2 yf2 gf2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=120 l=0.5 nf=8 ad=17.4 as=17.4 pd=125.96 ps=125.96
XRf2 xf2 cf2 vss sky130_fd_pr__res_high_po w=0.35 l=50
XIf21n cf2 f2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.29 as=0.29 pd=3.24 ps=3.24
XIf21p cf2 f2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=0.72 as=0.72 pd=6.36 ps=6.36
XIf22n gf2 cf2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=0.58 as=0.58 pd=5.32 ps=5.32
XIf22p gf2 cf2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=11.56 ps=11.56
* Step a0 beside bit a: 1 unit(s), switch 60 um each.
XCa0 drain xa0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8.4 m=1
XSua0 xa0 vdd ya0 vss sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 nf=4 ad=8.7 as=8.7 pd=63.56 ps=63.56
XSla0 ya0 ga0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 nf=4 ad=8.7 as=8.7 pd=63.56 ps=63.56
XRa0 xa0 ca0 vss sky130_fd_pr__res_high_po w=0.35 l=50
XIa01n ca0 a0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.29 as=0.29 pd=3.24 ps=3.24
XIa01p ca0 a0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=0.72 as=0.72 pd=6.36 ps=6.36
XIa02n ga0 ca0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=0.58 as=0.58 pd=5.32 ps=5.32
XIa02p ga0 ca0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=11.56 ps=11.56
* Step a1 beside bit a: 2 unit(s), switch 120 um each.
XCa1 drain xa1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8.4 m=2
XSua1 xa1 vdd ya1 vss sky130_fd_pr__nfet_g5v0d10v5 w=120 l=0.5 nf=8 ad=17.4 as=17.4 pd=125.96 ps=125.96
XSla1 ya1 ga1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=120 l=0.5 nf=8 ad=17.4 as=17.4 pd=125.96 ps=125.96
XRa1 xa1 ca1 vss sky130_fd_pr__res_high_po w=0.35 l=50
XIa11n ca1 a1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.29 as=0.29 pd=3.24 ps=3.24
XIa11p ca1 a1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=0.72 as=0.72 pd=6.36 ps=6.36
XIa12n ga1 ca1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=0.58 as=0.58 pd=5.32 ps=5.32
XIa12p ga1 ca1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=11.56 ps=11.56
* Step a2 beside bit a: 4 unit(s), switch 240 um each.
XCa2 drain xa2 sky130_fd_pr__cap_mim_m3_1 w=8 l=8.4 m=4
XSua2 xa2 vdd ya2 vss sky130_fd_pr__nfet_g5v0d10v5 w=240 l=0.5 nf=16 ad=34.8 as=34.8 pd=250.76 ps=250.76
XSla2 ya2 ga2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=240 l=0.5 nf=16 ad=34.8 as=34.8 pd=250.76 ps=250.76
XRa2 xa2 ca2 vss sky130_fd_pr__res_high_po w=0.35 l=50
XIa21n ca2 a2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.29 as=0.29 pd=3.24 ps=3.24
XIa21p ca2 a2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=0.72 as=0.72 pd=6.36 ps=6.36
XIa22n ga2 ca2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=0.58 as=0.58 pd=5.32 ps=5.32
XIa22p ga2 ca2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=11.56 ps=11.56
* Step b0 beside bit b: 1 unit(s), switch 75 um each.
XCb0 drain xb0 sky130_fd_pr__cap_mim_m3_1 w=10 l=9.51 m=1
XSub0 xb0 vdd yb0 vss sky130_fd_pr__nfet_g5v0d10v5 w=75 l=0.5 nf=5 ad=10.88 as=10.88 pd=79.16 ps=79.16
XSlb0 yb0 gb0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=75 l=0.5 nf=5 ad=10.88 as=10.88 pd=79.16 ps=79.16
XRb0 xb0 cb0 vss sky130_fd_pr__res_high_po w=0.35 l=50
XIb01n cb0 b0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.29 as=0.29 pd=3.24 ps=3.24
XIb01p cb0 b0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=0.72 as=0.72 pd=6.36 ps=6.36
XIb02n gb0 cb0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=0.58 as=0.58 pd=5.32 ps=5.32
XIb02p gb0 cb0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=11.56 ps=11.56
* Step b1 beside bit b: 2 unit(s), switch 150 um each.
XCb1 drain xb1 sky130_fd_pr__cap_mim_m3_1 w=10 l=9.51 m=2
XSub1 xb1 vdd yb1 vss sky130_fd_pr__nfet_g5v0d10v5 w=150 l=0.5 nf=10 ad=21.75 as=21.75 pd=157.16 ps=157.16
XSlb1 yb1 gb1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=150 l=0.5 nf=10 ad=21.75 as=21.75 pd=157.16 ps=157.16
XRb1 xb1 cb1 vss sky130_fd_pr__res_high_po w=0.35 l=50
XIb11n cb1 b1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.29 as=0.29 pd=3.24 ps=3.24
XIb11p cb1 b1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=0.72 as=0.72 pd=6.36 ps=6.36
XIb12n gb1 cb1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=0.58 as=0.58 pd=5.32 ps=5.32
XIb12p gb1 cb1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=11.56 ps=11.56
* Step b2 beside bit b: 4 unit(s), switch 300 um each.
XCb2 drain xb2 sky130_fd_pr__cap_mim_m3_1 w=10 l=9.51 m=4
XSub2 xb2 vdd yb2 vss sky130_fd_pr__nfet_g5v0d10v5 w=300 l=0.5 nf=20 ad=43.5 as=43.5 pd=313.16 ps=313.16
XSlb2 yb2 gb2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=300 l=0.5 nf=20 ad=43.5 as=43.5 pd=313.16 ps=313.16
XRb2 xb2 cb2 vss sky130_fd_pr__res_high_po w=0.35 l=50
XIb21n cb2 b2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.29 as=0.29 pd=3.24 ps=3.24
XIb21p cb2 b2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=0.72 as=0.72 pd=6.36 ps=6.36
XIb22n gb2 cb2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=0.58 as=0.58 pd=5.32 ps=5.32
XIb22p gb2 cb2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=11.56 ps=11.56
.ends trim_pri
