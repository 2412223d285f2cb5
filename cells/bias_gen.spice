* bias_gen: the mirror bias of the power cell, the cascode gate and the secondary bank's off-node level.
* Inputs bias_en, fc and cas_en are at vdd level (from the level shifters).
* vgb: a mirror. A reference current (a pfet diode into a poly resistor) is buffered onto a bias line and
* fed into a diode-connected replica of the cell's bottom device (nfet_g5v0d10v5, L 0.5 um, like the
* cell), so vgb carries the corner's drive strength; the replica node vr reaches the gate through a large
* resistor (1 kohm) that keeps RF off the replica. There is no switch across that resistor: vgb's mean
* equals vr's whatever the gate swings (review R9). The corner study found that no current law of one
* reference lands on its curve at both cold corners (ff_cold must sit near 0.85 V, ss_cold at 1.0 V or
* more: the fast device needs the lower bias, against its lower threshold); so a cold-fast detector, a pnp's
* Veb on a cell-type nfet, widens the replica forty-fold when the corner's devices are cold and fast: the
* same current then sits at a fortieth of the density and vgb falls by about 0.28 V (corner study,
* findings 4 and 10).
* vcas: at vdd through a switch, or, at a fast corner (the cold-fast or a hot-fast detector), from a
* replica stack of two cell-type nfet diodes fed by mirrors: about 2.3 V at ff_hot and 1.96 V at ff_cold.
* Fast charge (fc high, BIAS step): a fourfold current and a fourfold replica come in together, so vr
* holds its value while the gate's 25 pF charges through the large resistor (25 ns).
* Power-down pulls vgb and vcas down through RC paths of at least 20 ns (review R5); every branch is off.
* vsoff: 0.7 vdd from switched dividers, on with bias_en and strong while fc is high (review R11).
* Open (review R15, R16): both corner flags are one-step comparators, not latched; between the corners
* the bias steps (ff, 3.6 V, 5-15 C) and the hot-fast flag follows the supply. Three scratch tries at
* continuous laws missed the corner study's curve (design note 28); the rows between the corners and
* beside the trips are the project's, and their misses are on the pending list.
.subckt bias_gen vgb vcas vsoff bias_en fc cas_en vdd vss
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
* 150 ns to recover, and the hot-fast flag dropped meanwhile: sim of bias_gen alone, ff_hot).
XMPb nb pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNB nb nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNB2 pg2 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPB2 pg2 pg2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=2 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
XPoff2 pg2 bias_en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNoff2 nb bb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Cold-fast detector: a pnp's Veb (process-flat, -1.9 mV/K) on a cell-type nfet of 10 um against a
* threshold current mirrored from the reference: cold raises Veb faster than the nfet's threshold, and ff
* lowers the threshold, so only at ff_cold does the nfet win (c 0.7 V there, sim of bias_gen alone;
* at ff_hot it sits at 2.975 V on 3.6 V, 0.6 V under vdd, by the design review, "Review of steps 2 and 3"). c low =
* cold-fast. It is a comparator and it is not latched: at ff and 3.6 V it crosses mid-rail between 5 and
* 15 C, where vgb steps 0.82 -> 1.06 V and vcas 1.88 -> 2.38 V (review R15); the continuous laws that
* would replace it are not built (design note 28), and the rows beside its trip stay on the pending list.
XMPq e3 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=2 ad=0.244 as=0.244 pd=2.26 ps=2.26
XQ3 vss vss e3 sky130_fd_pr__pnp_05v5_W3p40L3p40
XMS c e3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPth c pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.28 l=2 ad=0.371 as=0.371 pd=3.14 ps=3.14
XNc c bb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIkn cfn c vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIkp cfn c vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
*
* Replica feed: 220 um at L 2 on the bias line (2.75 times its diode), about 0.5 mA at tt into
* the 40 um replica: vgb 1.055 V at tt, 1.03 at ss_hot, 1.11 at ss_cold, 1.01 at ff_hot (sim bias, each
* corner/900). Its own line, so it mismatches apart.
XMPm vr pg2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=220 l=2 nf=10 ad=31.9 as=31.9 pd=225.8 ps=225.8
* Fast charge: four times the feed into vr, switched in while fc is high at a normal corner (c high).
XMPfm nfm pg2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=220 l=2 nf=10 m=4 ad=31.9 as=31.9 pd=225.8 ps=225.8
XSfm vr gfm nfm vdd sky130_fd_pr__pfet_g5v0d10v5 w=220 l=0.5 nf=10 m=2 ad=31.9 as=31.9 pd=225.8 ps=225.8
* fcc = fc and c
XIqn fcc gfm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIqp fcc gfm vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* gfm = nand(fc, c)
XGn1 gfm fc ng1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGn2 ng1 c vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGp1 gfm fc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGp2 gfm c vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Cold-fast replica extension: 1700 um more of the cell's device, gated to vr when c is low, pulled to vss
* otherwise. At ff_cold the full feed then sits near 0.5 uA/um: vgb 0.82 V (sim pa ff_cold/1200: at 0.84 V
* H3 was -19.9 dBc, at 0.82 V -20.0), and vr stays a stiff node, which a cut-down current would not (a 40 uA floor took
* several hundred ns to recover the gate's kick when the driver started).
XMrc vr gcf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=425 l=0.5 nf=10 m=4 ad=61.625 as=61.625 pd=430.8 ps=430.8
XMcp vr cfn gcf vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcd gcf c vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Replica: 40 um of the cell's bottom device (L 0.5), diode-connected: a ratio of 56 to the 2.25 mm cell.
* A separate line from the cell and from each extension, so each mismatches on its own.
XMr vr vr vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* Fast-charge replica extension, gated with the fast-charge current (fc and c): 152 um (3.8 times, a little
* under four: the gate's load draws the rest of the extra current), so vr during BIAS is within about
* 10 mV of its value in ON.
XMrf vr gfc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=152 l=0.5 nf=10 ad=22.04 as=22.04 pd=157.8 ps=157.8
XMgp vr fcc gfc vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMgd gfc gfm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Large resistor: 1 kohm against the gate's 60 ohm reactance keeps RF off the replica; with the 23 pF at
* the gate it sets a 23 ns time constant: the power-down fall of vgb (review R5) and the settling in BIAS.
XRg vr vgb vss sky130_fd_pr__res_high_po w=1.41 l=3.4
* Replica node decoupling: 5 pF shunts what RF passes the large resistor.
XCr vr vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3
* Keepers of the switched mirrors' drains (nfm, nv1, nv2), on in power-down: when bias_en falls, pg2
* rises to vdd and its gate-drain capacitance kicked these floating drains 0.42 V above vdd, forward-
* biasing the mirrors' drain junctions (review R20; sim wake tt/1200, the junction figure). 4 um each
* holds them at vdd; with bias_en high they are off.
XKfm nfm bias_en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKv1 nv1 bias_en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKv2 nv2 bias_en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Inner nodes of the flag logic's nand gates (ng1, nf1, nu, ns, nh1): a level shifter's fast edge on the
* upper device's gate kicked each, a few fF, 0.25-0.42 V below vss when bias_en and cas_en fell (review
* R20; sim wake tt/1200: nu 0.424 V forward). 32 fF of MIM on each shares the kick.
XCk1 ng1 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCk2 nf1 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCk3 nu vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCk4 ns vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCk5 nh1 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* Power-down of the replica node: vgb follows through the large resistor.
XMpg vr bb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
*
* Hot-fast detector (review R16: it reads the supply more than the process; it trips above about -10 C
* at ff 3.6 V, 82 C at ff 3.0 V, 18 C at tt 3.6 V and 58 C at ss 3.6 V, by the design review, "Review of steps 2 and 3"):
* vdd divided to vfx (0.75 V at tt; 0.82 V at 3.6 V, 0.68 V at 3.0 V) on a 10 um
* cell-type nfet against a threshold current from the reference: it was meant to trip at ff_hot alone
* (low threshold, high vdd), but it trips at 3.6 V on every process once warm enough (above), and at ff
* 3.0 V only near 105 C. c2 low = hot-fast. Not replaced yet (design note 28).
XPdv ndv bb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRfa ndv vfx vss sky130_fd_pr__res_high_po w=0.35 l=300
XRfb vfx vss vss sky130_fd_pr__res_high_po w=0.35 l=88
XMD2 c2 vfx vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPth2 c2 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3.34 l=2 ad=0.969 as=0.969 pd=7.26 ps=7.26
XNc2 c2 bb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ffm = nand(c, c2): high at a fast corner; f = not ffm.
XFn1 ffm c nf1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFn2 nf1 c2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFp1 ffm c vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFp2 ffm c2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIgn f ffm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIgp f ffm vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* up_n = nand(cas_en, f); st_n = nand(cas_en, ffm); st = not st_n
XNu1 upn cas_en nu vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNu2 nu f vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPu1 upn cas_en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPu2 upn f vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNs1 stn cas_en ns vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNs2 ns ffm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPs1 stn cas_en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPs2 stn ffm vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIsn st stn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIsp st stn vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
*
* Cascode gate at a normal corner: 80 um of pfet and 500 ohm from vdd charge the cell's 20 pF within the
* CASC step (vcas within 20 mV of vdd at its end, sim bias ss_hot/900).
XPc nc1 upn vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.5 nf=8 ad=11.6 as=11.6 pd=90 ps=90
XRc nc1 vcas vss sky130_fd_pr__res_high_po w=1.41 l=2
* Fast-corner feed of the vcas stack: 120 um always (the cold-fast level, 1.96 V at ff_cold), 720 um more
* unless cold-fast (2.29 V at ff_hot with the stack's foot resistor, sim bias ff_hot/900); both switched
* by st (cas_en and a fast corner).
XMPv1 nv1 pg2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=120 l=2 nf=10 ad=17.4 as=17.4 pd=125.8 ps=125.8
XSv1 vcas stn nv1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 nf=10 ad=8.7 as=8.7 pd=65.8 ps=65.8
XMPv2 nv2 pg2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=720 l=2 nf=10 ad=104.4 as=104.4 pd=725.8 ps=725.8
XSv2 vcas gv2 nv2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=360 l=0.5 nf=10 ad=52.2 as=52.2 pd=365.8 ps=365.8
* gv2 = nand(st, c)
XHn1 gv2 st nh1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHn2 nh1 c vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHp1 gv2 st vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHp2 gv2 c vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Replica stack: two diode-connected cell-type devices of 200 um (the upper one with its body at vss), so
* vcas follows the corner's drive; its foot switch opens at a normal corner.
XMS1 vcas vcas m1 vss sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=8 ad=29 as=29 pd=204.64 ps=204.64
XMS2 m1 m1 m3 vss sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=8 ad=29 as=29 pd=204.64 ps=204.64
* Stack foot resistor: two 5.73 x 0.72 um poly in parallel. The hot-fast feed's current lifts vcas at
* ff_hot by 0.16 V (2.13 -> 2.29 V, sim bias ff_hot/900), where the drain then swings further for the
* same stress and PAE at 700 MHz rises past 20 %; the cold-fast feed, a seventh of it, lifts ff_cold by
* 0.02 V only (1.94 -> 1.96 V). One lever on ff_hot alone, with no switch (design notes, "H3 and H2 at
* the fast corners and the network placed for the drawn core").
XRst m3 m2 vss sky130_fd_pr__res_high_po w=5.73 l=0.72 m=2
XMSw m2 st vss vss sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=8 ad=29 as=29 pd=204.64 ps=204.64
* Cascode power-down: 2 kohm to vss with the 20 pF falls with a 40 ns time constant (review R5).
XMpc nc2 cb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XRpc vcas nc2 vss sky130_fd_pr__res_high_po w=1.41 l=8.3
*
* vsoff (review R4, R11): the secondary bank's off-node level, 0.7 vdd (2.1-2.5 V over the supply
* range), from two dividers of one poly type, so their ratio holds over process and temperature:
* a weak one (10 kohm, 0.33 mA at 3.3 V) while bias_en is high, and a strong one (4 kohm, Thevenin
* 0.84 kohm) while fc is high, which charges the off nodes (up to 36 pF at 1200 MHz) within the BIAS
* step; the weak one (Thevenin 2.1 kohm) finishes within CASC. Both have the same ratio (0.693 and
* 0.696, scratch op at tt), so vsoff does not step when fc falls; a 300 kohm weak divider left vsoff
* 0.3 V low at drv_en (sim wake tt/1200), the nodes having drained the strong one's charge. A diode stack (step 1) held a fixed level
* but could source only 30 uA: the off nodes took 5-8 us to charge (review R11).
* Weak divider: 3 k over 7 k; its switches (about 100 and 60 ohm) keep the ratio within 1 %.
XPsw nv_s1 bb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=5.8 pd=46 ps=46
XRsw1 nv_s1 vsoff vss sky130_fd_pr__res_high_po w=1.41 l=12.1
XRsw2 vsoff nv_s2 vss sky130_fd_pr__res_high_po w=1.41 l=29.9
XNsw nv_s2 bias_en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
* Strong divider: 1.2 k over 2.8 k; 100 um of p switch (about 40 ohm) and 40 um of n (about 30 ohm)
* keep the ratio within 1 %. It draws about 0.9 mA for the 187 ns of the BIAS step.
XPss nv_s3 fcn vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=8 ad=14.5 as=14.5 pd=113 ps=113
XRss1 nv_s3 vsoff vss sky130_fd_pr__res_high_po w=1.41 l=4.0
XRss2 vsoff nv_s4 vss sky130_fd_pr__res_high_po w=1.41 l=11.2
XNss nv_s4 fc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=5.8 pd=46 ps=46
* Decoupling: 10 pF holds vsoff against the off nodes' RF current through their inverter and resistor
* (about 2.5 kohm, about 0.8 mA peak): about 16 mV of ripple, scaled from 10 mV at 4 kohm (not a
* separate run).
XCs vsoff vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=5
.ends bias_gen
