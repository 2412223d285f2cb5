* bias_gen: the mirror bias of the power cell, the cascode gate and the secondary bank's off-node level.
* Inputs bias_en, fc and cas_en are at vdd level (from the level shifters).
* vgb: a mirror. A reference current (a pfet diode into a poly resistor) is buffered onto a bias line and
* fed into a diode-connected replica of the cell's bottom device (nfet_g5v0d10v5, L 0.5 um, like the
* cell), so vgb carries the corner's drive strength; the replica node vr reaches the gate through a large
* resistor (1 kohm) that keeps RF off the replica. There is no switch across that resistor: vgb's mean
* equals vr's whatever the gate swings (review R9). No current law of one reference lands on the corner
* study's curve at both cold corners (ff_cold near 0.82-0.85 V, ss_cold at 1.0 V or more), so a replica
* extension of 3400 um is opened by degrees, with no switch and no comparator (review R15): a strength
* sensor (a pnp's Veb on a small cell-type nfet, strong when the silicon is fast and cold) steals a copy of
* the reference current; what it leaves sets how far the extension's gate sits under vr. Fully open, the
* same feed sits at a much lower density and vgb falls to about 0.8 V (ff_cold); closed, vgb is the
* replica's own (1.055 V at tt).
* vcas: a replica stack of two cell-type diodes (1.6 mm each) on a foot resistor, fed from vdd by a
* mirror of 240 um that drops into triode near vdd, at every corner (review R16). Two sinks pull the foot
* and so the stack's top: one from a divided Veb (0.94 Veb), whose current is nearly flat in temperature
* and steep in process (it tells fast from typical silicon), and one from Veb raised by the sensor's feed
* on a 35 um nfet, steep in temperature and rising with the supply (it limits the drain's swing cold and
* at a high supply). Slow silicon: vcas 2.85 V at ss, 3.0 V; typical 2.5-2.8 V at 3.0 V, 2.3-3.1 V at
* 3.6 V (cold to hot); fast 1.98 V at ff_cold, 2.25 V at ff_hot (DC sweep of bias_gen alone, design note
* 30). Continuous in temperature, supply and process.
* Fast charge (fc high, BIAS step): a fourfold current and a fourfold replica come in together, so vr
* holds its value while the gate's 25 pF charges through the large resistor (25 ns).
* Power-down pulls vgb and vcas down through RC paths of at least 20 ns (review R5); every branch is off.
* vsoff: 0.62 vdd from switched dividers, on with bias_en and strong while fc is high (review R11).
* vsofft: 0.63 vdd, a tap of the weak divider over vsoff, for the MIM trim's secondary off nodes.
.subckt bias_gen vgb vcas vsoff vsofft bias_en fc cas_en vdd vss
* Enable inverters.
XIbn bb bias_en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIbp bb bias_en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XIcn cb cas_en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIcp cb cas_en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XIfn fcn fc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIfp fcn fc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
*
* Reference: 40 uA at tt from a pfet diode (L 2 um) into 52 kohm of high poly; it rises with vdd and at
* hot (Vsg falls), so vgb stays near flat from ss_hot to ff_hot. The nfet switch opens it in power-down.
XMP1 pg pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRref pg nref vss sky130_fd_pr__res_high_po w=0.35 l=52
XNen nref bias_en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPoff pg bias_en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Bias line pg2 at five times the reference: the large mirrors hang on it, so the fast-charge branches
* switching off at the end of BIAS kick a stiff diode (200 uA) and not the reference (a 40 uA diode took
* 150 ns to recover: sim of bias_gen alone, ff_hot).
XMPb nb pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNB nb nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNB2 pg2 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPB2 pg2 pg2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=2 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
XPoff2 pg2 bias_en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNoff2 nb bb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Strength sensor: a pnp's Veb (process-flat, about -1.65 mV/K) fed with about 20 uA (8 um on pg2) through
* two poly resistors in series: qe = Veb, e3 = Veb + 20-30 mV, e4 = e3 + 13 kohm x the feed (Veb plus
* 0.22-0.33 V, for the cold sink, as before). Re is the kit's shortest high-poly resistor (0.5 um, about
* 0.5 kohm): with the vgb law's reference copy a true mirror (MPr below), the 3 kohm lift Re had (which
* rose 20 mV from 3.0 to 3.6 V) made the steal rise faster than the copy, so the extension opened at
* 3.6 V about 15 C warmer than at 3.0 V; at 0.5 kohm the two supplies open within about 5 C of each
* other (DC sweep of bias_gen alone, design note 32, "Attempts for ff at 3.0 V and 40 C"). Re2 took the
* 2.6 kohm Re gave up, so e4 and vcas are unchanged. e3 is pulled to vss in power-down, qe and e4 with it.
XMPq e4 pg2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRe2 e4 e3 vss sky130_fd_pr__res_high_po w=0.35 l=13.08
XRe e3 qe vss sky130_fd_pr__res_high_po w=0.35 l=0.5
XQ3 vss vss qe sky130_fd_pr__pnp_05v5_W3p40L3p40
XNe3 e3 bb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* vgb law: MPr gives nd a copy of the reference (about 6 uA at tt); Ms, a cell-type nfet on e3, steals
* from it. What is left flows in the diode Nd and, copied twice over by Nx, through 100 kohm from vr: the
* extension's gate gx sits that far under vr. Fast and cold, Ms takes it all, gx = vr and the extension
* is a full diode (vgb 0.79 V at ff 3.6 V -40 C); typical, slow or hot, gx sits 0.5-1.0 V under vr and the
* extension is shut. The law is flat in the supply because both sides scale with the reference:
* MPr 4 um at L 3 sits in the same kind of model bin as the bias line's diode (W 3 um or more), so its
* copy rises 35 % from 3.0 to 3.6 V like the reference; at 2.7 um and L 2 (the kit's narrow bin, W 1-3
* um) it rose 2.2 times (10.3 to 23 uA at ff 40 C: scratch op), so at 3.0 V the extension opened up to
* 40 C and more (vgb 0.80 V at ff 3.0 V 40 C, H2 -23.8 dBc at 700 MHz).
* Ms 4.5 um: ff runs vgb 0.79 / 0.82 / 0.93 / 1.01 V at -40 / -20 / 0 / 20 C at 3.6 V (as the 6 um steal
* did before) and 0.78 / 0.80 / 0.88 / 0.93 / 0.96 V at -40 / -20 / 0 / 20 / 40 C at 3.0 V, at most 31 mV
* per 5 C; 4.1 um held ff_cold at 0.794 V in place of 0.786 but gave no better H3 there (pa ff_cold/900
* -19.91 dBc, -19.95 at 4.5 um, -19.92 on the previous bias_gen) and a thinner H3 at ff 3.0 V 40 C
* 1200 MHz (-20.27 against -20.41 dBc); design note 32.
* Nx 8 um (twice Nd): with the copy a third of what the narrow MPr gave at 3.6 V, a 1:1 Nx never shut
* the extension on ff (vgb 0.84 V at ff 3.0 V 40 C, 0.93 V at ff 3.6 V 105 C) and took tt 20-50 mV low;
* twice puts gx 0.5 V or more under vr at every tt, ss and hot point (1:3 made the ff step 42-48 mV
* per 5 C).
* The 100 kohm draws under 1 % of the replica's feed.
XMPr nd pg2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMs nd e3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4.5 l=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58
XNd nd nd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNx gx nd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRx vr gx vss sky130_fd_pr__res_high_po w=0.35 l=104.48
*
* Replica feed: 220 um at L 2 on the bias line (2.75 times its diode), about 0.5 mA at tt into
* the 40 um replica: vgb 1.055 V at tt, 1.02 at ss_hot (sim bias, each corner/900). Its own line, so it
* mismatches apart.
XMPm vr pg2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=220 l=2 nf=10 ad=31.9 as=31.9 pd=225.8 ps=225.8
* Fast charge: four times the feed into vr, switched in while fc is high.
XMPfm nfm pg2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=220 l=2 nf=10 m=4 ad=31.9 as=31.9 pd=225.8 ps=225.8
XSfm vr fcn nfm vdd sky130_fd_pr__pfet_g5v0d10v5 w=220 l=0.5 nf=10 m=2 ad=31.9 as=31.9 pd=225.8 ps=225.8
* Replica extension: 3400 um of the cell's device (four lines of 850 um, under the models' 1.01 mm), its
* gate gx set by the law above. Fully open at ff_cold the feed sits near 0.15 uA/um: vgb 0.79 V, the
* cell's quiescent current about a tenth of ss_hot's (sim bias), and vr stays a stiff node, which a
* cut-down current would not (a 40 uA floor took several hundred ns to recover the gate's kick when the
* driver started).
XMx vr gx vss vss sky130_fd_pr__nfet_g5v0d10v5 w=850 l=0.5 nf=10 m=4 ad=246.5 as=246.5 pd=1706 ps=1706
* Replica: 40 um of the cell's bottom device (L 0.5), diode-connected: a ratio of 56 to the 2.25 mm cell.
* A separate line from the cell and from each extension, so each mismatches on its own.
XMr vr vr vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* Fast-charge replica extension, gated with the fast-charge current (fc): 152 um (3.8 times, a little
* under four: the gate's load draws the rest of the extra current), so vr during BIAS is within about
* 10 mV of its value in ON.
XMrf vr gfc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=152 l=0.5 nf=10 ad=22.04 as=22.04 pd=157.8 ps=157.8
XMgp vr fc gfc vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMgd gfc fcn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Large resistor: 1 kohm against the gate's 60 ohm reactance keeps RF off the replica; with the 23 pF at
* the gate it sets a 23 ns time constant: the power-down fall of vgb (review R5) and the settling in BIAS.
XRg vr vgb vss sky130_fd_pr__res_high_po w=1.41 l=3.4
* Replica node decoupling: 5 pF shunts what RF passes the large resistor.
XCr vr vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3
* Keepers of the switched mirrors' drains (nfm, nv1), on in power-down: when bias_en falls, pg2 rises to
* vdd and its gate-drain capacitance kicked these floating drains 0.42 V above vdd, forward-biasing the
* mirrors' drain junctions (review R20; sim wake tt/1200, the junction figure). 4 um each holds them at
* vdd; with bias_en high they are off.
XKfm nfm bias_en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKv1 nv1 bias_en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Power-down of the replica node: vgb follows through the large resistor.
XMpg vr bb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
*
* Cascode gate. Feed: 240 um at L 2 on the bias line (about 0.6 mA at tt) through a 480 um switch on cb
* (cas_en). Where the sinks draw little it sits in triode and vcas is within 0.15-0.3 V of vdd; 480 um of
* switch in place of 120 um gains 10-20 mV there. With 360 um of feed the sinks had to be half as wide
* again for the same fast-corner levels and drew more at tt (DC sweeps, design note 32).
XMPv nv1 pg2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=240 l=2 nf=10 ad=69.6 as=69.6 pd=485.8 ps=485.8
XSv vcas cb nv1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=480 l=0.5 nf=10 ad=139.2 as=139.2 pd=965.8 ps=965.8
* Replica stack: two diode-connected cell-type devices of 1.6 mm (two lines of 800 um each; the upper one
* with its body at vss), so the floor of vcas follows the corner's drive: about 1.9 V on fast silicon.
XMS1 vcas vcas m1 vss sky130_fd_pr__nfet_g5v0d10v5 w=800 l=0.5 nf=8 m=2 ad=232 as=232 pd=1605 ps=1605
XMS2 m1 m1 ft vss sky130_fd_pr__nfet_g5v0d10v5 w=800 l=0.5 nf=8 m=2 ad=232 as=232 pd=1605 ps=1605
* Foot resistor: 23 kohm (1.41 x 94 um of high poly). Where the sinks take less than the feed, the rest
* lifts the foot and vcas with it.
XRf ft vss vss sky130_fd_pr__res_high_po w=1.41 l=94.00
* Process sink: 1.75 mm of cell-type nfet on g3 = 0.94 Veb (12 k over 188 k). Near threshold its current
* is nearly flat in temperature and about 2.5 times larger on fast than on typical silicon, so it pulls
* ff to about 2 V at every temperature and typical and slow silicon only 0.15-0.3 V under vdd. Four
* lines of 875 um (3.5 mm) took ff to 2.14-2.23 V but tt at 3.0 V to 2.68-2.81 V; two lines with the
* cold sink below keep ss at 3.0 V at 2.85 V (ss_hot 900 MHz: 16.30 dBm, sim pa ss_hot/900).
XRda qe g3 vss sky130_fd_pr__res_high_po w=0.35 l=12.54
XRdb g3 vss vss sky130_fd_pr__res_high_po w=0.35 l=196.42
XMsk ft g3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=875 l=0.5 nf=10 m=2 ad=253.7 as=253.7 pd=1756 ps=1756
* Cold sink: 35 um on e4 (Veb plus about 0.26 V): strongly inverted, its current falls about threefold
* from -40 to 105 C and rises with the supply, so it lowers vcas cold and at 3.6 V on every process:
* ff 1.98 V at -40 C and 2.25 V at 105 C; tt at 3.6 V 2.26 V at -40 C (pa tt/700 and tt/1200 at 3.6 V,
* -40 C: H3 -20.1 dBc, stress 0.983), 2.56 V at 20 C. 30 um left ff_cold at 2.02 V; 40 um took ff_hot
* to 2.10 V (pa ff_hot/700 at 2.01 V: PAE 18.6 %; at 2.25 V: 20.8 %). Steps of vcas up to 38 mV per 5 C
* at tt 3.6 V (design note 32).
XMskc ft e4 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=35 l=0.5 nf=10 ad=10.15 as=10.15 pd=75.8 ps=75.8
* Cascode power-down: 2 kohm to vss with the 20 pF falls with a 40 ns time constant (review R5).
XMpc nc2 cb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XRpc vcas nc2 vss sky130_fd_pr__res_high_po w=1.41 l=8.3
*
* vsoff (review R4, R11): the secondary bank's off-node level, 0.62 vdd (1.86-2.23 V over the supply
* range), from two dividers of one poly type, so their ratio holds over process and temperature:
* a weak one (10 kohm, 0.33 mA at 3.3 V) while bias_en is high, and a strong one (4 kohm, Thevenin
* 0.96 kohm) while fc is high, which charges the off nodes (up to 36 pF at 1200 MHz) within the BIAS
* step; the weak one (Thevenin 2.4 kohm) finishes within CASC. Both have one ratio by their lengths, so vsoff does
* not step when fc falls; a 300 kohm weak divider left vsoff 0.3 V low at drv_en (sim wake tt/1200),
* the nodes having drained the strong one's charge. A diode stack (step 1) held a fixed level but
* could source only 30 uA: the off nodes took 5-8 us to charge (review R11).
* The level (design notes, "The secondary's off nodes at ss_cold and 3.6 V"): an off node's window is
* the switch's 5.0 V of gate rating above its gate line and the junction row's 0.4 V under vss, and its
* swing (bank_sec's comment) nearly fills it at ss_cold with vdd 3.6 V; 0.62 vdd puts the peak at the
* gate rating there, and no lower, since at 3.0 V, where the swing is small, a lower level costs PAE.
* Weak divider: 3.8 k over 6.3 k; its switches (about 100 and 60 ohm) keep the ratio within 1 %. Its
* upper leg is split 3.7 k over 0.1 k, and vsofft (0.63 vdd) is the tap above vsoff.
XPsw nv_s1 bb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=5.8 pd=46 ps=46
XRsw1 nv_s1 vsofft vss sky130_fd_pr__res_high_po w=1.41 l=15.3
XRsw2 vsofft vsoff vss sky130_fd_pr__res_high_po w=1.41 l=0.5 m=4
XRsw3 vsoff nv_s2 vss sky130_fd_pr__res_high_po w=1.41 l=26.9
XNsw nv_s2 bias_en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
* Strong divider: 1.5 k over 2.5 k; 100 um of p switch (about 40 ohm) and 40 um of n (about 30 ohm)
* keep the ratio within 1 %. It draws about 0.9 mA for the 187 ns of the BIAS step.
XPss nv_s3 fcn vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=8 ad=14.5 as=14.5 pd=113 ps=113
XRss1 nv_s3 vsoff vss sky130_fd_pr__res_high_po w=1.41 l=5.38
XRss2 vsoff nv_s4 vss sky130_fd_pr__res_high_po w=1.41 l=9.82
XNss nv_s4 fc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=5.8 pd=46 ps=46
* Decoupling: 10 pF holds vsoff against the off nodes' RF current through their inverter and resistor
* (about 2.5 kohm, about 0.8 mA peak): about 16 mV of ripple, scaled from 10 mV at 4 kohm (not a
* separate run).
XCs vsoff vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=5
*
* vsofft (design notes, "The trim's off switches at ss_cold and 3.6 V" and "The secondary's off nodes
* at ss_cold and 3.6 V"): trim_sec's off steps keep 0.2 of their capacitance, so their nodes swing 0.8
* of the port's swing, 5.0-5.2 V peak to peak at ss_cold with vdd 3.6 V, with their gates held hard at
* vss (review R20). At 0.63 vdd (2.27 V there) the largest step's node spans -0.17 to 4.86 V at 1200
* MHz (stress 0.967 at every phase of drv_en, sim pa_start ss_cold/1200 at 3.6 V; at 700 MHz -0.25 to
* 4.88 V, stress at most 0.974), which fills most of the window of 5.0 V of gate rating and the
* junction row's 0.4 V: the node has no room for an overshoot of the port's swing, which the driver's
* soft start avoids (design notes, "The driver's start at ss_cold and 3.6 V").
* Estimated, not separately run: Thevenin about 2.4 kohm (0.8 kohm while fc holds vsoff), so the trim's
* off nodes (under 10 pF, each through its 10 kohm) charge in the BIAS and CASC steps; 5.4 pF holds the
* nodes' RF current through their resistors (under 0.3 mA each) to a few tens of mV of ripple. The tap
* reads 0.630 vdd and vsoff 0.621 vdd (sim pa ss_cold/1200 at 3.6 V, means over the settled window).
XCst vsofft vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3
.ends bias_gen
