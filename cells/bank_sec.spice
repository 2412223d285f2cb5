* bank_sec: the secondary's switched cap_mim_m3_1 bank, across the secondary (rfout to vss).
* Coding as the primary: 1200 MHz no bit, 900 MHz bit a, 700 MHz bits a and b.
* One nfet_g5v0d10v5 a switch; its off node is held at vsoff, 0.62 vdd from bias_gen (1.86-2.23 V, review
* R4), and swings 0.73 of the port's swing about it. The largest swing is at ss_cold with vdd 3.6 V: the
* port 3.4 V peak at 1200 MHz, its node -0.12 to 4.74 V against a gate line within 0.19 V of vss
* (stress 0.937 at every phase of drv_en, sim pa_start ss_cold/1200 at 3.6 V: the driver's soft start
* adds nothing over the settled swing), and its trough -0.18 V in the first cycles of a wake-up, when
* the node still sits under vsoff (sim wake, the same corner, CI run of a087cc5), within the junction
* row's 0.4 V (design notes, "The secondary's off nodes at ss_cold and 3.6 V", "The driver's start at
* ss_cold and 3.6 V").
* Off-node bias (review R11): each bit has a small inverter supplied from vsoff, driven by the bit
* itself, and 2.2 kohm from its output to the off node. An off bit's node charges to vsoff through
* about 2.5 kohm (inverter and resistor) on 12-18 pF (section plus switch) within the BIAS and CASC
* steps. With 3 kohm and a 60 um p device the extracted core's nodes were 105-127 mV short of vsoff
* at drv_en at ss_hot and ss_cold 1200 MHz (vsoff 2.08 V, little overdrive on the p device; clean-clone
* CI run of step 2); with these, 41-53 mV (sim wake ss_hot/900, ss_hot/1200, ss_cold/1200, extracted).
* An on bit's inverter output is at vss like its node, so no DC flows. In power-down vsoff is off and
* the nodes rest near vss.
.subckt bank_sec out a b vsoff vdd vss
* Fixed section: 4.92 pF (l 20.2). 4.28 pF (l 17.6) put the 1200 MHz secondary at 1.15 f0 once the drawn off
* nodes (0.95 pF on xa, 1.42 pF on xb, extracted, to vss) and the port's wiring were counted (sim zd
* tt/1200); 0.72 pF more here (l 20.6), with 0.36 pF more on the primary's fixed section, set the network
* a little low for H3 and ff_cold's H2 (bank_pri; design notes, "H3 and H2 at the fast corners and the
* network placed for the drawn core"): zd2 0.241 at ss_cold 1200 MHz against 0.25. The 400 um gate-line
* buffers (review R20) then gave zd2 0.2526 / 0.2504 at ss_cold / ss_hot 1200 MHz; l 19.6 (0.24 pF less)
* gives 0.238 / 0.236 (sim zd ss_cold,ss_hot/1200, extracted), and ss_cold 1200 MHz H2 -25.05 dBc
* (from -24.77), for ff_hot 1200 MHz H3 -20.07 dBc (from -20.39; sim pa ss_cold,ff_hot/1200). l 19.0
* gave zd2 0.231 but H3 -19.90 there (design notes, "short2 at 1200 MHz after the gate-line buffers").
* With the driver's split rails and the continuous bias laws merged, l 19.6 left H3 -19.92 dBc at both
* ff_cold 900 MHz and ff_hot 1200 MHz; l 20.2 gives -20.02 and -20.11 dBc there, zd2 0.242 at ss_cold
* 1200 MHz, H2 -26.12 dBc at ss_cold 1200 MHz, 16.01 dBm at ss_hot 1200 MHz and PAE 20.4 % at ff_hot
* 700 MHz (sim pa and zd at those corners, extracted; design notes, "H3 at the fast corners after the
* merge"). A cold sink of 40 um in bias_gen instead gave H3 -20.11 / -20.12 dBc but PAE 19.1 % at
* ff_hot 700 MHz.
* Step 5 (MIM trim, review R22; design notes, "The MIM trim"): re-centred to 0.303 of the value the
* comment above gives (l from the kit's area and perimeter terms), so that with the trim cell's
* steps at code 3 and its off steps counted every band's network is where it was at nominal MIM.
XCf out vss sky130_fd_pr__cap_mim_m3_1 w=30 l=6.01 m=4
* Bit a section: 10.24 pF brings the secondary to 1.16 f0 at 900 MHz (sim zd tt/900, extracted), 1 %
* above 1.15 f0 like the primary, for the MIM corners.
* Step 5 (MIM trim, review R22; design notes, "The MIM trim"): re-centred to 0.915 of the value the
* comment above gives (l from the kit's area and perimeter terms), so that with the trim cell's
* steps at code 3 and its off steps counted every band's network is where it was at nominal MIM.
XCa out xa sky130_fd_pr__cap_mim_m3_1 w=30 l=25.74 m=6
* Bit a switch: 6400 um; 0.34 ohm against the section's 17 ohm gives a branch Q near 45 at 900 MHz.
XSa xa ag vss vss sky130_fd_pr__nfet_g5v0d10v5 w=800 l=0.5 nf=53 m=8 ad=116 as=116 pd=832 ps=832
* Off-node bias of bit a: 2.2 kohm (8.3 um of high poly; 2.6 kohm at ss_hot) against the node's
* 30 ohm of reactance at 700 MHz costs about 0.7 mW at full swing (0.5 mW at 3 kohm): sim pa
* ss_hot/1200 (both bits off) 14.918 dBm and PAE 16.92 % against 14.936 dBm and 17.00 % with 3 kohm,
* sim pa tt/900 18.690 against 18.695 dBm; 1.5 kohm cost twice that (14.895 dBm, 16.82 %) for 25 mV
* at ss_hot/1200. The inverter's p device (165 um, 11 fingers of 15 um, about 0.3 kohm at Vsg 2.1 V:
* this thick-oxide pfet has only about 1 V of overdrive there; 20 um left the node 0.4 V short at the
* end of the BIAS step) passes vsoff; its n device holds the far end at vss while the bit is on.
XPva va a vsoff vdd sky130_fd_pr__pfet_g5v0d10v5 w=165 l=0.5 nf=11 ad=23.9 as=23.9 pd=170 ps=170
XNva va a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRa xa va vss sky130_fd_pr__res_high_po w=1.41 l=8.3
* Bit b section: 14.9 pF (l 27.3: 0.35 pF off the 15.25 pF that put the secondary 1.5 % above 1.15 f0
* at 700 MHz, sim zd tt/700, extracted), handing back part of the fixed section's added capacitance at
* 700 MHz, as the primary's bit b does.
* Step 5 (MIM trim, review R22; design notes, "The MIM trim"): re-centred to 0.909 of the value the
* comment above gives (l from the kit's area and perimeter terms): 4 % above the re-centring that puts
* the 700 MHz network where it was at nominal MIM, for H3 at 700 MHz at ss_cold (-20.32 against -19.85
* dBc; design notes, "H3 at 700 MHz with the trimmed network").
XCb out xb sky130_fd_pr__cap_mim_m3_1 w=30 l=24.80 m=9
* Bit b switch: 9550 um, scaled with its section.
XSb xb bg vss vss sky130_fd_pr__nfet_g5v0d10v5 w=796 l=0.5 nf=53 m=12 ad=115 as=115 pd=828 ps=828
* Off-node bias of bit b: as bit a's.
XPvb vb b vsoff vdd sky130_fd_pr__pfet_g5v0d10v5 w=165 l=0.5 nf=11 ad=23.9 as=23.9 pd=170 ps=170
XNvb vb b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRb xb vb vss sky130_fd_pr__res_high_po w=1.41 l=8.3
* Local buffers: two inverters per bit; the second drives 6.4-9.6 mm of gate (about 13-19 pF), slowly,
* which is fine since the band changes only in idle. Its n device is wide (400 um, about 5.5 ohm)
* because an off switch's gate capacitance to its swinging node returns to vss through it: at 40 um
* the all-off bank's Q fell to 30, and at 200 um (11 ohm) the port's swing still bounced the gate line
* 0.41-0.44 V below vss at 1200 MHz (tt, ff_hot), forward-biasing this device's drain junction (review
* R20; sim pa tt,ff_hot/1200, extracted: 0.413 and 0.435 V). At 400 um: 0.263 and 0.288 V, with
* ff_hot 1200 MHz H3 -20.53 dBc against -20.21 and PAE 21.9 % against 21.6 %; the held gate gives
* the off switch its full Vgs swing (stress 0.905 against 0.878 there, bit a's switch).
XIa1n ab a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIa1p ab a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XIa2n ag ab vss vss sky130_fd_pr__nfet_g5v0d10v5 w=400 l=0.5 nf=28 ad=58 as=58 pd=458 ps=458
XIa2p ag ab vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=8 ad=14.5 as=14.5 pd=113 ps=113
XIb1n bb b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIb1p bb b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XIb2n bg bb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=400 l=0.5 nf=28 ad=58 as=58 pd=458 ps=458
XIb2p bg bb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=8 ad=14.5 as=14.5 pd=113 ps=113
.ends bank_sec
