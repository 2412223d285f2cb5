* bank_pri: the primary's switched cap_mim_m3_1 bank, from the drain to vss (vdd is the primary's AC
* ground, so the bank may return to vss). Coding: 1200 MHz no bit, 900 MHz bit a, 700 MHz bits a and b.
* Each switch is two nfet_g5v0d10v5 in series (review R4): the upper gate sits at vdd, so with the off
* node swinging up to 2.2 vdd the upper Vgd stays within 5.0 V and the lower device sees at most vdd.
* The off node is pulled to vdd through a poly resistor from the bit's complement: when the bit is on,
* the complement is at vss and the on switch holds the node at vss too, so no DC flows in power-down
* with the bank latched (the plan's bank bias budget of 1 uA).
.subckt bank_pri drain a b vdd vss
* Fixed section: 1.09 pF. The 1200 MHz primary is this, the cell's drain and its wiring (about 0.93 pF
* extracted, the finger strips 0.46 pF) and the off sections, whose drawn off nodes (xa-ya 0.23 pF,
* xb-yb 0.33 pF) keep more than the schematic's 0.15 of each. 0.72 pF (l 11.8) put the primary at
* 1.58 f0 (sim zd tt/1200) but left H3 at 1200 MHz at -19.0 to -19.8 dBc at tt, ff_hot and ff_cold;
* with 0.36 pF more here and 0.72 pF more on the secondary's fixed section the network sits a little low
* (the 3 f0 current shunted by C1, the 2 f0 zero nearer 2 f0): H3 -22.1 / -20.2 / -20.4 dBc and ff_cold
* H2 -30.4 dBc at 1200 MHz, -27.0 dBc at 900 MHz, for 0.55 dB and 2.6 points of PAE at ss_hot 1200 MHz
* (cap high; design notes, "H3 and H2 at the fast corners and the network placed for the drawn core").
* Step 5 (MIM trim, review R22; design notes, "The MIM trim"): re-centred to 0.243 of the value the
* comment above gives (l from the kit's area and perimeter terms), so that with the trim cell's
* steps at code 3 and its off steps counted every band's network is where it was at nominal MIM.
XCf drain vss sky130_fd_pr__cap_mim_m3_1 w=30 l=4.20 m=1
* Bit a section: 3.49 pF (Magic adds about 4.5 % of metal4 over metal3 to each section) brings the
* primary to 1.61 f0 at 900 MHz (sim zd tt/900, extracted): 1 % above 1.6 f0, so that the MIM's
* +-11.5 % is shared between ss_hot (open3 3.66) and ff_cold (4.26).
* Step 5 (MIM trim, review R22; design notes, "The MIM trim"): re-centred to 0.906 of the value the
* comment above gives (l from the kit's area and perimeter terms), so that with the trim cell's
* steps at code 3 and its off steps counted every band's network is where it was at nominal MIM.
XCa drain xa sky130_fd_pr__cap_mim_m3_1 w=30 l=26.09 m=2
* Bit a switch: 1440 um each, so the off section keeps 0.15 of its capacitance (measured at tt on the
* schematic; the tuning range needs the off state small) while the stack's 3 ohm keeps the branch Q
* near 17 at 900 MHz.
XSua xa vdd ya vss sky130_fd_pr__nfet_g5v0d10v5 w=720 l=0.5 nf=48 m=2 ad=104 as=104 pd=749 ps=749
XSla ya ag vss vss sky130_fd_pr__nfet_g5v0d10v5 w=720 l=0.5 nf=48 m=2 ad=104 as=104 pd=749 ps=749
* Off-node pull-up: 50 kohm is far above the section's reactance (50 ohm), so it costs no Q, and it
* recovers the node's DC (which the upper device's conduction at the swing's troughs pumps) in
* 50 k x 4 pF = 0.2 us; at 200 kohm the 1200 MHz records were still drifting after 170 ns.
XRa xa ab vss sky130_fd_pr__res_high_po w=0.35 l=50
* Bit b section: 4.93 pF (l 27: 0.18 pF off the 5.09 pF that put the primary 2 % above 1.6 f0 at
* 700 MHz, sim zd tt/700, extracted), which hands back part of the fixed section's added capacitance at
* 700 MHz, where ss_hot's H2 was -25.0 dBc with it (open3 3.49 at ss_hot, 4.72 at ff_cold).
* Step 5 (MIM trim, review R22; design notes, "The MIM trim"): re-centred to 0.915 of the value the
* comment above gives (l from the kit's area and perimeter terms): 4 % above the re-centring that puts
* the 700 MHz network where it was at nominal MIM, for H3 at 700 MHz at ss_cold (-20.32 against -19.85
* dBc; design notes, "H3 at 700 MHz with the trimmed network").
XCb drain xb sky130_fd_pr__cap_mim_m3_1 w=30 l=24.70 m=3
* Bit b switch: 2144 um each, scaled with its section.
XSub xb vdd yb vss sky130_fd_pr__nfet_g5v0d10v5 w=715 l=0.5 nf=48 m=3 ad=104 as=104 pd=745 ps=745
XSlb yb bg vss vss sky130_fd_pr__nfet_g5v0d10v5 w=715 l=0.5 nf=48 m=3 ad=104 as=104 pd=745 ps=745
XRb xb bb vss sky130_fd_pr__res_high_po w=0.35 l=50
* Local buffers: a -> ab (the complement, for the pull-up) -> ag (drives 1440-2144 um of switch gate,
* about 3-5 pF, so the level shifter sees only a small inverter). Switching happens only in idle.
XIa1n ab a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIa1p ab a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XIa2n ag ab vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=2.9 pd=23 ps=23
XIa2p ag ab vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 nf=4 ad=7.25 as=7.25 pd=57 ps=57
XIb1n bb b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIb1p bb b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XIb2n bg bb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=2.9 pd=23 ps=23
XIb2p bg bb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 nf=4 ad=7.25 as=7.25 pd=57 ps=57
.ends bank_pri
