* bias_gen: the mirror bias of the power cell, the cascode gate and the secondary bank's off-node level.
* Inputs bias_en, fc and cas_en are at vdd level (from the level shifters).
* vgb: a poly-resistor reference current into a diode-connected replica of the bottom device, mirrored to
* the bottom gate through a large resistor that keeps RF off the replica; fc shorts that resistor so the
* gate charges within its sequencer step. vgb sets the conduction angle (review R1).
* vcas: from the supply through a resistor. Power-down pulls vgb and vcas down through RC paths of at
* least 20 ns (review R5), so the drain has rung down long before the cascode loses its gate.
* vsoff: 0.7 vdd from switched dividers, on with bias_en and strong while fc is high.
.subckt bias_gen vgb vcas vsoff bias_en fc cas_en vdd vss
* Enable inverters.
XIbn bb bias_en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIbp bb bias_en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XIcn cb cas_en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIcp cb cas_en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* Reference: switch and 7.6 kohm from vdd give about 300 uA into the replica, which puts vgb near 1.0 V
* at tt. The replica runs at Vds = Vgs (about 1 V) while the cell's bottom device sits near 2.3 V, and
* this device's drain dependence at L 0.5 um is strong, so the cell carries about three times the ratio;
* vgb, not the ratio, is what the reference sets (found by simulation, see the design notes).
XPr nr1 bb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XRr nr1 vr vss sky130_fd_pr__res_high_po w=1.41 l=31
* Replica: 80 um, a ratio of about 19. Its current (300 uA) sets its transconductance, and with it how
* fast vr recovers the charge that the gate's nonlinear capacitance pumps through the large resistor:
* at 38 uA (a 10 um replica) vr was still drifting 15 mV in 20 cycles after 180 ns; here the 28 pF
* hanging on vr settles with about 7 ns. A separate line, so it mismatches on its own.
XMr vr vr vss vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=0.5 nf=8 ad=11.6 as=11.6 pd=90 ps=90
* Large resistor: 1 kohm against the gate's 60 ohm reactance keeps RF off the replica; with the 23 pF
* at the gate it sets a 23 ns time constant: the power-down fall of vgb (at least 20 ns, review R5), and
* the recovery of the gate's average after the driver starts (its output steps from vss to mid-rail).
XRg vr vgb vss sky130_fd_pr__res_high_po w=1.41 l=3.4
* Replica node decoupling: 5 pF shunts what RF passes the large resistor, so the replica stays at DC.
XCr vr vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3
* Fast charge: 20 um of nfet shorts the large resistor while fc is high (vgb near 1 V, gate at vdd).
XMfc vr fc vgb vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=2.9 pd=23 ps=23
* Power-down of the replica node: vgb follows through the large resistor.
XMpg vr bb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Cascode gate: 1 kohm from vdd charges the cell's 20 pF decoupling in 60 ns (3 tau), inside its step.
XPc nc1 cb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=5.8 pd=46 ps=46
XRc nc1 vcas vss sky130_fd_pr__res_high_po w=1.41 l=4
* Cascode power-down: 2 kohm to vss with the 20 pF falls with a 40 ns time constant (review R5).
XMpc nc2 cb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XRpc vcas nc2 vss sky130_fd_pr__res_high_po w=1.41 l=8.3
* vsoff (review R4, R11): the secondary bank's off-node level, 0.7 vdd (2.1-2.5 V over the supply
* range), from two dividers of one poly type, so their ratio holds over process and temperature:
* a weak one (10 kohm, 0.33 mA at 3.3 V) while bias_en is high, and a strong one (4 kohm, Thevenin
* 0.84 kohm) while fc is high, which charges the off nodes (up to 36 pF at 1200 MHz) within the BIAS
* step; the weak one (Thevenin 2.1 kohm) finishes within CASC. Both have the same ratio (0.693 and
* 0.696, scratch op at tt), so vsoff does not step when fc falls; a 300 kohm weak divider left vsoff
* 0.3 V low at drv_en (sim wake tt/1200), the nodes having drained the strong one's charge. A diode stack (step 1) held a fixed level
* but could source only 30 uA: the off nodes took 5-8 us to charge (review R11).
* fb = not fc, for the strong divider's p switch.
XIfn fb fc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIfp fb fc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* Weak divider: 3 k over 7 k; its switches (about 100 and 60 ohm) keep the ratio within 1 %.
XPsw ns1 bb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=5.8 pd=46 ps=46
XRsw1 ns1 vsoff vss sky130_fd_pr__res_high_po w=1.41 l=12.1
XRsw2 vsoff ns2 vss sky130_fd_pr__res_high_po w=1.41 l=29.9
XNsw ns2 bias_en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
* Strong divider: 1.2 k over 2.8 k; 100 um of p switch (about 40 ohm) and 40 um of n (about 30 ohm)
* keep the ratio within 1 %. It draws about 0.9 mA for the 187 ns of the BIAS step.
XPss ns3 fb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=8 ad=14.5 as=14.5 pd=113 ps=113
XRss1 ns3 vsoff vss sky130_fd_pr__res_high_po w=1.41 l=4.0
XRss2 vsoff ns4 vss sky130_fd_pr__res_high_po w=1.41 l=11.2
XNss ns4 fc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=5.8 pd=46 ps=46
* Decoupling: 10 pF holds vsoff against the off nodes' RF current through their 4 kohm (about 0.5 mA
* peak): 10 mV of ripple at 700 MHz.
XCs vsoff vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=5
.ends bias_gen
